import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "loop_known.sp"
BENCH = ROOT / "benches" / "ota_loop.sp"
SOURCE_LINE = "source $ROOT/benches/loop_gain.ctl"
CASES = ("high_margin", "low_margin", "positive_feedback", "half_gain")
FIGURES = {"ugf_hz": "ugf_{}_hz", "loop_phase_deg": "loop_phase_{}_deg", "beta_db": "beta_{}_db",
           "open_db": "open_{}_db", "pm_deg": "pm_deg", "gain_db": "gain_{}_db"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

# elements of tests/cases/loop_known.sp: amplifier gain, poles in Hz, cf, cs and cin in fF
LOOPS = {
    "high_margin": (-10e3, 100.0, 2e6, 600.0, 300.0, 100.0),
    "low_margin": (-10e3, 100.0, 500e3, 1900.0, 50.0, 50.0),
    "positive_feedback": (10e3, 100.0, 2e6, 600.0, 300.0, 100.0),
    "half_gain": (-5e3, 100.0, 2e6, 600.0, 300.0, 100.0),
}


# The 1 GH DC path is left out, because from 1 kHz up its admittance is below 1e-4 of cf's.
def closed_form(gain, pole1, pole2, cf, cs, cin):
    beta = cf / (cf + cs + cin)

    # |T|^2 = 1 is a quadratic in x = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - (gain * beta) ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    # a non-inverting amplifier closes a positive loop, which reads 180 degrees lower
    phase = -math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2)) - (180.0 if gain > 0 else 0.0)
    open_db = 20 * math.log10(abs(gain)) - 10 * math.log10((1 + 1 / pole1 ** 2) * (1 + 1 / pole2 ** 2))
    beta_db = 20 * math.log10(beta)
    return {"ugf_hz": ugf, "loop_phase_deg": phase, "beta_db": beta_db, "open_db": open_db,
            "pm_deg": 180 + phase, "gain_db": open_db + beta_db}


def simulate(text, folder):
    # an empty folder with its own home, so that no .spiceinit is read
    deck = folder / "loop_known.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK", "PDK_ROOT")}
    environment.update(HOME=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def checked(result):
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|failed", output, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed (exit {result.returncode}):\n{output}")
    return result.stdout


def parse_figures(text, cases=CASES):
    figures = {}
    case = None
    for line in text.splitlines():
        if line.strip() in cases:
            case = line.strip()
            if case in figures:
                raise ValueError(f"case {case} printed twice")
            figures[case] = {}
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if case is None:
            raise ValueError(f"figure before the first case: {line!r}")
        keys = {template.format(case): key for key, template in FIGURES.items()}
        if name not in keys:
            raise ValueError(f"unexpected figure in case {case}: {line!r}")
        if keys[name] in figures[case]:
            raise ValueError(f"{name} printed twice in case {case}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {line!r}")
        figures[case][keys[name]] = number
    if list(figures) != list(cases):
        raise ValueError(f"cases printed: {list(figures)}, expected {list(cases)}")
    for case, values in figures.items():
        missing = [key for key in FIGURES if key not in values]
        if missing:
            raise ValueError(f"case {case} lacks {', '.join(missing)}")
    return figures


def variant(old, new):
    text = DECK.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return parse_figures(checked(simulate(DECK.read_text(), tmp_path_factory.mktemp("loop_known"))))


@pytest.mark.parametrize("case", CASES)
def test_figures_match_closed_form(measured, case):
    expected = closed_form(*LOOPS[case])
    figures = measured[case]
    assert figures["ugf_hz"] == pytest.approx(expected["ugf_hz"], rel=0.005)
    assert figures["loop_phase_deg"] == pytest.approx(expected["loop_phase_deg"], abs=0.2)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.2)
    for key in ("beta_db", "open_db", "gain_db"):
        assert figures[key] == pytest.approx(expected[key], abs=0.02)


def test_known_margins_are_apart(measured):
    assert 70 < measured["high_margin"]["pm_deg"] < 78
    assert 35 < measured["low_margin"]["pm_deg"] < 45


def test_positive_feedback_reads_negative_margin(measured):
    assert measured["positive_feedback"]["pm_deg"] < 0
    assert measured["positive_feedback"]["pm_deg"] == pytest.approx(measured["high_margin"]["pm_deg"] - 180, abs=0.05)


def test_half_gain_nearly_halves_ugf(measured):
    ratio = measured["half_gain"]["ugf_hz"] / measured["high_margin"]["ugf_hz"]
    expected = closed_form(*LOOPS["half_gain"])["ugf_hz"] / closed_form(*LOOPS["high_margin"])["ugf_hz"]
    assert ratio == pytest.approx(expected, rel=0.005)
    assert 0.5 < ratio < 0.53


def test_deck_and_bench_use_the_shared_measurement():
    assert DECK.read_text().count(SOURCE_LINE) == 1
    bench = BENCH.read_text()
    assert bench.count(SOURCE_LINE) == 1
    assert "let loop_" not in bench and "cph(" not in bench


def test_missing_measurement_file_fails(tmp_path):
    text = variant(SOURCE_LINE, SOURCE_LINE.replace("loop_gain.ctl", "absent.ctl"))
    with pytest.raises(RuntimeError, match="absent.ctl"):
        checked(simulate(text, tmp_path))


def test_unknown_case_fails_without_a_stale_margin(tmp_path):
    result = simulate(variant("( high_margin low_margin", "( high_margin absent low_margin"), tmp_path)
    with pytest.raises(RuntimeError):
        checked(result)
    with pytest.raises(ValueError):
        parse_figures(result.stdout, ("high_margin", "absent", "low_margin", "positive_feedback", "half_gain"))

    # the failed case must not repeat the previous case's margin
    margins = [line.strip() for line in result.stdout.splitlines() if line.startswith("pm_deg")]
    assert len(margins) == 5
    assert margins[1] == "pm_deg ="


def test_loop_without_crossing_fails(tmp_path):
    text = variant("two_pole gain=-10k pole2=2meg", "two_pole gain=-1 pole2=2meg")
    with pytest.raises(RuntimeError, match="ugf_high_margin_hz"):
        checked(simulate(text, tmp_path))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("pm_deg = 39.5803", "pm_deg = "),
    lambda text: text.replace("ugf_low_margin_hz   =  6.052620e+05\n", ""),
    lambda text: text.replace("beta_half_gain_db   =  -4.436975e+00", "beta_half_gain_db   =  nan"),
    lambda text: text.replace("half_gain\n", ""),
    lambda text: text + "pm_deg = 50\n",
    lambda text: text.replace("gain_high_margin_db", "gain_low_margin_db"),
])
def test_garbled_output_fails(damage):
    damaged = damage(SAMPLE_OUTPUT)
    assert damaged != SAMPLE_OUTPUT
    with pytest.raises(ValueError):
        parse_figures(damaged)


def test_sample_output_parses():
    assert parse_figures(SAMPLE_OUTPUT)["low_margin"]["pm_deg"] == 39.5803


# printed by ngspice 45 for tests/cases/loop_known.sp
SAMPLE_OUTPUT = """high_margin
ugf_high_margin_hz  =  5.767287e+05
loop_phase_high_margin_deg=  -1.060748e+02
beta_high_margin_db =  -4.436975e+00
open_high_margin_db =  7.999957e+01
pm_deg = 73.9252
gain_high_margin_db = 75.5626
low_margin
ugf_low_margin_hz   =  6.052620e+05
loop_phase_low_margin_deg=  -1.404197e+02
beta_low_margin_db  =  -4.455279e-01
open_low_margin_db  =  7.999957e+01
pm_deg = 39.5803
gain_low_margin_db = 79.554
positive_feedback
ugf_positive_feedback_hz=  5.767287e+05
loop_phase_positive_feedback_deg=  -2.860748e+02
beta_positive_feedback_db=  -4.436975e+00
open_positive_feedback_db=  7.999957e+01
pm_deg = -106.075
gain_positive_feedback_db = 75.5626
half_gain
ugf_half_gain_hz    =  2.967947e+05
loop_phase_half_gain_deg=  -9.842158e+01
beta_half_gain_db   =  -4.436975e+00
open_half_gain_db   =  7.397897e+01
pm_deg = 81.5784
gain_half_gain_db = 69.542
"""
