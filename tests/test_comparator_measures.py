"""Known answers for the comparator bench's measures (benches/comparator_measures.ctl), run by ngspice
on toy lines whose edges are placed by tests/cases/comparator_toy.sp."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "comparator_toy.sp"


def measure(tmp_path, hit_rise="13.169u", hit_rise_end="13.170u"):
    deck = (TOY.read_text().replace("ROOT", str(ROOT))
            .replace("HITRISE_END", hit_rise_end).replace("HITRISE", hit_rise))
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", result.stdout, re.M):
        figures.setdefault(name, []).append(value.strip())
    return figures


def numbers(figures, name):
    return [float(value) for value in figures[name]]


def test_known_edges(tmp_path):
    figures = measure(tmp_path)
    # each pair in the order the bench prints it; every pair is unequal, so a swap shows
    assert numbers(figures, "resolve_ns") == pytest.approx([44, 52], abs=0.01)
    assert numbers(figures, "gap_ns") == pytest.approx([48, 61], abs=0.01)
    assert numbers(figures, "early_ns") == pytest.approx([17, 23], abs=0.01)
    assert numbers(figures, "early_rise_ns") == pytest.approx([0.6], abs=0.01)
    assert numbers(figures, "phc_delay_ns") == pytest.approx([110], abs=0.01)
    assert numbers(figures, "phc_lead_ns") == pytest.approx([21.74], abs=0.01)
    assert numbers(figures, "phc_lag_ns") == pytest.approx([1.26], abs=0.01)
    assert numbers(figures, "clrd_delay_ns") == pytest.approx([750], abs=0.1)
    assert numbers(figures, "clrd_after_ph2_ns") == pytest.approx([5185], abs=0.1)
    # 1.2 V times 1.2 uA and 0.6 uA
    assert numbers(figures, "generator_power_uw") == pytest.approx([1.44], rel=1e-3)
    assert numbers(figures, "comparator_power_uw") == pytest.approx([0.72], rel=1e-3)


def test_missing_decision_prints_no_figure(tmp_path):
    # hit rises only after the end of the run: neither resolve time may come out as a number
    figures = measure(tmp_path, hit_rise="29u", hit_rise_end="30u")
    for value in figures.get("resolve_ns", []):
        with pytest.raises(ValueError):
            float(value)
