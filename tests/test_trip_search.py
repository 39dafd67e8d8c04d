"""Known answers for the comparator's trip-point search (benches/trip_search.ctl), run by ngspice on a
toy comparator whose trip point is set by the test."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "trip_toy.sp"


def search(tmp_path, trip_v):
    deck = TOY.read_text().replace("TRIP", repr(trip_v)).replace("ROOT", str(ROOT))
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(r"^trip_mv = (\S+)$", result.stdout, re.M)
    return [float(value) for value in found], result.stdout


@pytest.mark.parametrize("trip_mv", [2.5, -7.3, 0.4, 31.0])
def test_finds_a_known_trip_point(tmp_path, trip_mv):
    # the search halves 80 mV twelve times, to 0.02 mV
    found, _ = search(tmp_path, trip_mv * 1e-3)
    assert len(found) == 1
    assert found[0] == pytest.approx(trip_mv, abs=0.03)


@pytest.mark.parametrize("trip_mv", [45.0, -60.0])
def test_no_figure_at_the_bound(tmp_path, trip_mv):
    found, text = search(tmp_path, trip_mv * 1e-3)
    assert found == []
    assert "ended at its bound" in text
