import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ustab import cascade

VDD = 1.2
T = cascade.PERIOD_S
FS = cascade.FS_HZ


def section(f0_hz, q, gain=1.0, sign=1.0):
    """a1, a2 and the numerator b (1 - z^-1) of a section with these poles and peak gain."""
    w0 = 2 * math.pi * f0_hz
    pole = cmath.exp(complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q))) / FS)
    a1, a2 = 2 * pole.real, -abs(pole) ** 2
    z = np.exp(-2j * np.pi * np.linspace(0, FS / 2, 200001)[1:-1] / FS)
    peak = np.max(np.abs((1 - z) / (1 - a1 * z - a2 * z * z)))
    return a1, a2, sign * gain / peak


def respond(mid, coefficients, offset=0.0):
    a1, a2, b = coefficients
    out = np.zeros_like(mid)
    for n in range(mid.size):
        previous = mid[n - 1] if n else 0.0
        out[n] = (a1 * out[n - 1] if n else 0.0) + (a2 * out[n - 2] if n > 1 else 0.0) + b * (mid[n] - previous)
    return out + offset


def burst(samples=cascade.IDENTIFY_CYCLES, amplitude=0.027):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * n / 20) * np.minimum(n / 40, 1)


@pytest.mark.parametrize("q", [50.0, 25.0, 62.0])
def test_identify_recovers_f0_q_and_gain(q):
    mid = burst()
    out = respond(mid, section(10.03e3, q, gain=0.8), offset=0.6012)
    found = cascade.identify(mid + 0.6, out)
    assert found.f0_hz == pytest.approx(10.03e3, rel=1e-6)
    assert found.q == pytest.approx(q, rel=1e-4)
    assert found.gain_db == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert found.residual_pct < 1e-6


def test_identify_tells_half_q_and_an_inverted_section():
    mid = burst()
    full = cascade.identify(mid, respond(mid, section(10e3, 50.0)))
    half = cascade.identify(mid, respond(mid, section(10e3, 25.0)))
    inverted = cascade.identify(mid, respond(mid, section(10e3, 50.0, sign=-1.0)))
    assert half.q == pytest.approx(full.q / 2, rel=1e-3)
    assert inverted.gain_db == pytest.approx(full.gain_db, abs=1e-6)
    assert abs(abs(inverted.phase_deg - full.phase_deg) - 180) < 1e-3


def test_identify_reads_a_growing_section_as_negative_q():
    mid = burst()
    assert cascade.identify(mid, respond(mid, section(10e3, -50.0))).q == pytest.approx(-50.0, rel=1e-4)


def noisy(out, share, seed=5):
    return out + share * np.std(out) * np.random.default_rng(seed).standard_normal(out.size)


def test_identify_holds_q_against_a_little_noise_and_shows_it_in_the_misfit():
    mid = burst()
    out = respond(mid, section(10e3, 50.0))
    quiet = cascade.identify(mid, noisy(out, 0.001))
    loud = cascade.identify(mid, noisy(out, 0.02))
    assert quiet.q == pytest.approx(50.0, rel=0.05)
    assert quiet.f0_hz == pytest.approx(10e3, rel=5e-4)
    assert 0.06 < quiet.residual_pct < 0.12
    assert 1.2 < loud.residual_pct < 2.4


@pytest.mark.parametrize("cut", ["short", "unequal", "nan", "still"])
def test_identify_refuses_a_truncated_or_garbled_record(cut):
    mid = burst()
    out = respond(mid, section(10e3, 50.0))
    if cut == "short":
        mid, out = mid[:cascade.MIN_SAMPLES - 1], out[:cascade.MIN_SAMPLES - 1]
    elif cut == "unequal":
        out = out[:-1]
    elif cut == "nan":
        out[30] = np.nan
    else:
        mid = np.zeros_like(mid)
    with pytest.raises(ValueError):
        cascade.identify(mid, out)


def test_identify_refuses_real_poles():
    mid = burst()
    out = respond(mid, (1.5, -0.56, 0.01))
    with pytest.raises(ValueError, match="real"):
        cascade.identify(mid, out)


def test_first_above_in_both_orders():
    cycles = np.arange(-2, 8)
    levels = np.full(cycles.size, 0.605)
    early = np.array([0.6, 0.6, 0.601, 0.606, 0.61, 0.62, 0.62, 0.62, 0.62, 0.62])
    late = np.array([0.6, 0.6, 0.6, 0.6, 0.6, 0.601, 0.602, 0.604, 0.6051, 0.607])
    assert cascade.first_above(cycles, early, levels) == 1
    assert cascade.first_above(cycles, late, levels) == 6
    assert cascade.first_above(cycles, late - 0.01, levels) is None
    with pytest.raises(ValueError):
        cascade.first_above(cycles, early[:-1], levels)


def test_hit_figures_tell_a_hit_on_out_from_one_on_mid():
    cycles = np.arange(1, 11)
    vth = np.full(cycles.size, 0.605)
    out = 0.6 + 0.001 * cycles
    mid = 0.6 + 0.004 * cycles
    decided = cascade.Decisions(cycles=cycles, out=out, mid=mid, vth=vth)
    on_out = cascade.hit_figures(decided, 6)
    on_mid = cascade.hit_figures(decided, 2)
    assert (on_out["mid_cross_cycles"], on_out["out_cross_cycles"]) == (2, 6)
    assert on_out["out_at_hit_mv"] == pytest.approx(1.0)
    assert on_mid["out_at_hit_mv"] == pytest.approx(-3.0)
    assert on_mid["mid_at_hit_mv"] == pytest.approx(3.0)

    # the other order: out ahead of mid
    swapped = cascade.Decisions(cycles=cycles, out=mid, mid=out, vth=vth)
    assert cascade.hit_figures(swapped, 2)["out_at_hit_mv"] == pytest.approx(3.0)
    assert cascade.hit_figures(swapped, 6)["mid_at_hit_mv"] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        cascade.hit_figures(decided, 40)


def clock(time):
    return np.where((time % T) < T / 2, VDD, 0.0)


def held(time, values, start):
    """values[j] from j T + start on, values[0] before."""
    index = np.clip(np.floor((time - start) / T).astype(int), 0, values.size - 1)
    return values[index]


def cascade_waves(cycles=130, q=50.0, hit_on="out", threshold=0.005, supply_ua=10.0):
    """A record as benches/cascade.sp writes it: the clear opens at 1.5 T, the burst starts at 1.75 T,
    mid and out change a quarter period after each rising edge and hold, and hit rises in the ph2
    after a decision above vth."""
    time = np.arange(0, cycles * T, T / 100)
    edges = int(cycles) + 2
    n = np.arange(edges)
    drive = np.where((n >= 2) & (n < 42), 0.3 * np.sin(2 * np.pi * (n - 1.75) / 20), 0.0)
    mid_seq = respond(drive, section(10e3, q))
    out_seq = respond(mid_seq, section(10e3, q))
    # mid_seq[j] is formed in the ph1 of cycle j - 1, out_seq[j] in that of cycle j
    mid = VDD / 2 + held(time, mid_seq, -0.75 * T)
    out = VDD / 2 + held(time, out_seq, 0.25 * T)
    vth = np.full(time.size, VDD / 2 + threshold)
    watched = out if hit_on == "out" else mid
    read = np.minimum(np.searchsorted(time, n * T + 0.4 * T), time.size - 1)
    decided = held(time, watched[read], 0.75 * T)
    hit = np.where((decided > VDD / 2 + threshold) & (time > 1.5 * T), VDD, 0.0)
    return {
        "time": time, "clk": clock(time), "clr": np.where(time < 1.5 * T, VDD, 0.0), "hit": hit,
        "vin_source": np.full(time.size, VDD / 2), "vcm": np.full(time.size, VDD / 2), "vth": vth,
        "mid": mid, "out": out, "supply": np.full(time.size, -supply_ua * 1e-6),
    }


def test_figures_of_a_known_cascade():
    waves = cascade_waves()
    result, missing = cascade.figures(waves, VDD)
    assert result["f0_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["q"] == pytest.approx(50.0, rel=1e-3)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["power_uw"] == pytest.approx(12.0, rel=1e-6)
    assert result["mid_cross_cycles"] < 10 < result["out_cross_cycles"]
    assert result["first_hit_cycles"] == result["out_cross_cycles"]
    assert 0 <= result["out_at_hit_mv"] < 1.5
    assert missing == []


def test_figures_of_a_comparator_on_mid_and_a_short_record():
    waves = cascade_waves(cycles=12, hit_on="mid")
    result, missing = cascade.figures(waves, VDD)
    assert result["first_hit_cycles"] == result["mid_cross_cycles"]
    assert result["out_at_hit_mv"] < -4
    assert "q" not in result and "power_uw" not in result
    assert any("f0_error_pct, q, gain_db" in line for line in missing)
    assert any("power_uw has no value" in line for line in missing)


def test_figures_need_the_clear_on_its_edge():
    waves = cascade_waves(cycles=20)
    waves["clr"] = np.where(waves["time"] < 3.5 * T, VDD, 0.0)
    with pytest.raises(ValueError, match="clear opened"):
        cascade.figures(waves, VDD)


def test_a_missing_or_garbled_waveform_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cascade.main(["--post", str(tmp_path)]) == 1
    assert "cascade.txt" in capsys.readouterr().err
    (tmp_path / "cascade.txt").write_text("time v(clk)\n0 0\n1e-9 garbled\n")
    assert cascade.main(["--post", str(tmp_path)]) == 1
    assert cascade.main(["--tone", str(tmp_path)]) == 1


def test_deck_takes_the_header_netlist_and_top():
    text = cascade.deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Ustab4 cascade")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3].startswith(".subckt ustab4 ")
    assert "../ip/" not in text
    assert text.count(".subckt") == 1


def test_analysis_seconds_reads_one_report():
    assert cascade.analysis_seconds("x\nTotal analysis time (seconds) = 123.5\n") == 123.5
    with pytest.raises(ValueError):
        cascade.analysis_seconds("no report")
    with pytest.raises(ValueError):
        cascade.analysis_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")


def tone_waves(cycles=175, first_hit=120, quiet_mid=0.0015):
    """A record as benches/chain4.sp writes it, reduced: the clear opens at 7.5 T, the tone starts at
    48.5 T, out rises by 0.1 mV a cycle from the tone start and mid swings 40 mV, and hit rises in the
    ph2 before the first_hit-th rising edge after the tone starts."""
    time = np.arange(0, cycles * T, T / 100)
    start = 48.5 * T
    after = np.clip(np.floor((time - start) / T), 0, None)
    mid = VDD / 2 + quiet_mid + np.where(time > start, 0.04 * np.sin(2 * np.pi * after / 20 + 0.5), 0.0)
    edge = (48 + first_hit) * T
    return {
        "time": time, "clk": clock(time), "clr": np.where(time < 7.5 * T, VDD, 0.0),
        "hit": np.where(time > edge - 0.3 * T, VDD, 0.0), "mark": np.where(time > start, 1.0, 0.0),
        "vin": np.full(time.size, VDD / 2), "vth": np.full(time.size, VDD / 2 + 0.03),
        "mid": mid, "out": VDD / 2 + 1e-4 * after, "supply": np.full(time.size, -12e-6),
    }


def test_tone_figures_of_a_known_record():
    result, missing = cascade.tone(tone_waves(), VDD)
    assert result["quiet_cycles"] == pytest.approx(41.0, abs=0.02)
    assert result["first_hit_cycles"] == 120
    assert result["power_uw"] == pytest.approx(14.4, rel=1e-6)
    # the decision before the 120th edge read out as the 118th cycle of the tone left it
    assert result["out_at_hit_mv"] == pytest.approx(118 * 0.1 - 30, abs=1e-6)
    assert result["mid_peak_mv"] == pytest.approx(40.0, rel=0.01)
    assert missing == []


def test_tone_without_a_hit_says_so_and_a_short_record_fails():
    result, missing = cascade.tone(tone_waves(first_hit=400), VDD)
    assert "first_hit_cycles" not in result and len(missing) == 1
    with pytest.raises(ValueError, match="power window"):
        cascade.tone(tone_waves(cycles=140), VDD)


def deck_values(path):
    """The .param values and the control's finish time of a deck, in seconds."""
    text = Path(path).read_text().replace("\n+", " ")
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)=(\S+)", line))
    finish = re.search(r"^let finish = (\S+) - 1n$", text, re.MULTILINE)
    stop = re.search(r"^\.tran \S+ \{(\w+)\}$|^\.tran \S+ \{([\d.]+)\*period\}$", text, re.MULTILINE)
    assert finish and stop, path
    periods = {name: float(match.group(1)) * T for name, value in values.items()
               if (match := re.fullmatch(r"\{([\d.]+)\*period\}", value))}
    periods["stop"] = periods[stop.group(1)] if stop.group(1) else float(stop.group(2)) * T
    return values, periods, float(finish.group(1))


def test_cascade_deck_and_code_take_the_same_timing():
    values, periods, finish = deck_values(cascade.DECK)
    # the clear opens on the falling clk edge after rst_n rises
    assert (math.floor(periods["release_request"] / T - 0.5) + 1.5) * T == pytest.approx(cascade.RELEASE_S)
    assert periods["burst_start"] == pytest.approx(cascade.BURST_START_S)
    assert periods["burst_stop"] - periods["burst_start"] == pytest.approx(cascade.BURST_CYCLES * T)
    assert periods["release_request"] == pytest.approx(cascade.RESET_S)
    assert float(values["burst"]) == cascade.BURST_V and float(values["threshold"]) == 0.005
    assert periods["stop"] == pytest.approx(finish)
    assert finish > cascade.BURST_START_S + (cascade.IDENTIFY_END_CYCLES + 2) * T
    # a hit after the burst runs on to fit_end, past the falling edge after the last cycle fitted
    text = cascade.DECK.read_text()
    assert periods["fit_end"] > cascade.BURST_START_S + (cascade.IDENTIFY_END_CYCLES + 0.5) * T
    assert f"let least = 1e6 * {periods['fit_end'] / T:g} * 5u" in text
    assert f"if now > {periods['burst_stop'] / T:g} * 5u" in text


def test_tone_deck_runs_long_enough_for_its_power_window():
    values, periods, finish = deck_values(cascade.ROOT / "benches" / "chain4.sp")
    assert periods["stop"] == pytest.approx(finish)
    assert finish > periods["tone_start"] + cascade.TONE_POWER_CYCLES * T
    assert float(values["amplitude"]) == 0.1


def test_model_agreement_only_at_typical(tmp_path):
    result = {"q": 48.0}
    lines = cascade.model_agreement(tmp_path, "header.spice", "cells.spice", result, corner="ss_cold")
    assert "q_model" not in result and "tt only" in lines[0]
    lines = cascade.model_agreement(tmp_path, "header.spice", "cells.spice", {}, corner="tt")
    assert "not identified" in lines[0]


def test_model_agreement_fails_without_the_netlist(tmp_path):
    with pytest.raises(OSError):
        cascade.model_agreement(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", {"q": 48.0},
                                corner="tt")


def model_record(cycles):
    """A record of the model at every clk edge: rising edges every 5 us from 0, falling 2.5 us later,
    mid equal to the edge's index and out to minus it."""
    time = np.arange(2 * cycles) * 2500.0
    index = np.arange(2 * cycles, dtype=float)
    return {"rising": index % 2 == 0, "time_ns": time, "mid": index, "out": -index,
            "hit": np.zeros(2 * cycles, bool), "detect": np.zeros(2 * cycles, bool)}


def test_model_samples_take_mid_at_the_rise_and_out_at_the_fall_after(tmp_path):
    mid, out = cascade.model_samples(model_record(120), burst_s=8.75e-6, skip=3, cycles=5)
    # the first rise after 8.75 us is at 10 us (edge 4); three are skipped, so edge 10 onward
    assert list(mid) == [10, 12, 14, 16, 18]
    assert list(out) == [-11, -13, -15, -17, -19]


def test_model_samples_fail_on_a_short_record():
    with pytest.raises(ValueError, match="cycles that the fit reads"):
        cascade.model_samples(model_record(50), cycles=90)
