import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ustab import solver

ROOT = Path(__file__).resolve().parents[1]
FS_HZ = 200e3


def run_solver(*arguments):
    return subprocess.run([sys.executable, "-m", "ustab.solver", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# paper's section 5, equation (16)
def test_paper_coefficients_to_printed_digits():
    coefficients = solver.pole_placement(50, 20, 0, places=6)
    assert f"{coefficients['kz']:.6f}" == "0.006187"
    assert f"{coefficients['alpha']:.6f}" == "1.896155"
    assert f"{coefficients['beta']:.6f}" == "0.993736"


# paper's Table 1 at Ks = 10 dB
def test_table1_minimum_ratios_to_printed_digits():
    coefficients = solver.pole_placement(50, 20, 10, places=6)
    fleischer, fleischer_groups = solver.fleischer_laker(coefficients)
    first, first_groups = solver.structure_1(coefficients)
    assert f"{min(v for v in fleischer.values() if v > 0):.6f}" == "0.006303"
    assert f"{min(v for v in first.values() if v > 0):.6f}" == "0.020084"
    assert solver.total_capacitance(first_groups) == pytest.approx(57.89, abs=0.01)
    assert solver.total_capacitance(fleischer_groups) == pytest.approx(180.36, abs=0.05)


def test_exact_placement_differs_from_six_places():
    exact = solver.pole_placement(50, 20, 0)
    assert f"{exact['alpha']:.6f}" == "1.896156"
    assert exact["beta"] == pytest.approx(math.exp(-2 * math.pi / 20 / 50), rel=1e-12)


def test_cli_prints_reference_numbers():
    result = run_solver()
    assert result.returncode == 0, result.stderr
    for number in ("0.006187", "1.896155", "0.993736", "0.006303", "0.020084"):
        assert number in result.stdout
    assert "Fleischer-Laker" in result.stdout and "structure 3" in result.stdout


def test_design_meets_pole_placement():
    alphas = solver.design()
    nominal = solver.response(alphas)
    assert nominal.q == pytest.approx(50, rel=1e-6)
    assert nominal.f0_hz == pytest.approx(FS_HZ / 20, rel=1e-6)
    assert nominal.peak_gain_db == pytest.approx(0, abs=1e-4)


def test_design_sits_near_trade_off_point():
    alphas = solver.design()
    assert alphas["max_sq_table2"] == pytest.approx(16.57, abs=0.01)
    assert 14 < alphas["total_capacitance"] < 16
    assert alphas["alpha2"] == alphas["alpha3"]
    assert 0 < alphas["delta"] < 0.01
    assert alphas["delta"] == pytest.approx(alphas["alpha2"] - alphas["alpha5"])


def test_design_equations_hold():
    alphas = solver.design()
    coefficients = solver.pole_placement(50, 20, 0)
    a1, a2, a3, a4, a5, a6 = (alphas[f"alpha{index}"] for index in range(1, 7))
    assert (a2 - a5) / (1 + a2) == pytest.approx(coefficients["epsilon"], rel=1e-9)
    assert a1 * a3 / (1 + a2) == pytest.approx(coefficients["sigma"], rel=1e-9)
    assert (a4 - a3 * a6) / (1 + a2) == pytest.approx(coefficients["kz"], rel=1e-9)


# an earlier ratio set, known to give Q 49.9, f0 fs/19.999 and +0.02 dB
def test_response_of_first_solution():
    first = {"alpha1": 0.9477, "alpha2": 0.1148, "alpha3": 0.1148, "alpha4": 0.1159, "alpha5": 0.1078,
             "alpha6": 0.9492}
    result = solver.response(first)
    assert round(result.q, 1) == 49.9
    assert round(FS_HZ / result.f0_hz, 3) == pytest.approx(19.999, abs=0.0015)
    assert round(result.peak_gain_db, 2) == 0.02


def test_response_tracks_q_and_sign():
    half = solver.fleischer_laker(solver.pole_placement(25, 20, 0))[0]
    assert solver.response(half).q == pytest.approx(25, rel=1e-6)

    growing = dict(solver.design(), alpha5=solver.design()["alpha2"] + 0.007)
    assert solver.response(growing).q < 0


def test_attenuation_at_half_f0():
    attenuation = -solver.magnitude_db(solver.design(), FS_HZ / 40)
    assert attenuation == pytest.approx(37.5, abs=0.1)


def test_capacitor_geometry():
    table = solver.capacitor_table(33.0)
    assert [entry.name for entry in table] == ["C_A", "alpha1", "alpha6", "C_B", "alpha23", "delta", "alpha4", "alpha5"]
    for entry in table:
        assert entry.unit_w_um == entry.unit_l_um
        value = entry.units * (1.5 * entry.unit_w_um ** 2 + 0.04 * 4 * entry.unit_w_um)
        if entry.trim_w_um is not None:
            assert min(entry.trim_w_um, entry.trim_l_um) >= 1.14
            for side in (entry.trim_w_um, entry.trim_l_um):
                assert side / 0.005 == pytest.approx(round(side / 0.005), abs=1e-6)
            value += 1.5 * entry.trim_w_um * entry.trim_l_um + 0.04 * 2 * (entry.trim_w_um + entry.trim_l_um)
        assert entry.value_ff == pytest.approx(value, rel=1e-12)
        assert entry.value_ff == pytest.approx(entry.target_ff, abs=0.02)
    unit = 1.5 * table[0].unit_w_um ** 2 + 0.16 * table[0].unit_w_um
    assert unit == pytest.approx(33, abs=0.1)


def test_trim_draws_the_squarest_close_shape():
    square = solver.cap_cmim_ff(2.25, 2.25)
    assert solver._trim(square) == (2.25, 2.25)
    # 2.245 x 2.255 is closer to this target, but the square is within the tolerance as well
    target = square - 0.0075
    assert abs(solver.cap_cmim_ff(2.245, 2.255) - target) < abs(square - target)
    assert solver._trim(target) == (2.25, 2.25)
    # a move of less than the tolerance can still change the shape: each width is tried with its
    # nearest length only, and 2.245 um is now the nearest for 2.25 um
    moved = square - 0.9 * solver.TRIM_TOLERANCE_FF
    assert abs(square - moved) < solver.TRIM_TOLERANCE_FF
    assert solver._trim(moved) == (2.245, 2.25)


def test_trim_without_a_close_shape_draws_the_closest():
    # no shape on the grid comes within the tolerance of 15.3259 fF; 3.095 x 3.195 um is 0.0101 fF off
    w, l = solver._trim(15.3259)
    assert (w, l) == (3.095, 3.195)
    assert solver.cap_cmim_ff(w, l) - 15.3259 == pytest.approx(0.0100875, abs=1e-7)


def test_delta_is_its_own_small_capacitor():
    entries = {entry.name: entry for entry in solver.capacitor_table(33.0)}
    assert entries["alpha23"].units == entries["alpha5"].units
    assert entries["alpha23"].trim_w_um == entries["alpha5"].trim_w_um
    assert entries["delta"].units == 0
    assert 3 < entries["delta"].value_ff < 6


def test_realised_network():
    table = solver.capacitor_table(33.0, wiring=None)
    realised = solver.response(solver.realised_alphas(table))
    assert realised.q == pytest.approx(50, rel=0.005)
    assert realised.f0_hz == pytest.approx(FS_HZ / 20, rel=5e-4)
    assert realised.peak_gain_db == pytest.approx(0, abs=0.1)


# a wiring table of the form of ustab/wiring_table.py, with figures near those of the drawn array
WIRING = ({"C_A": 5.5, "alpha1": 5.2, "alpha6": 5.1, "C_B": 23.3, "alpha23": 2.1, "alpha4": 2.1, "alpha5": 1.9},
          {"alpha23_l_sum2": 1.03, "alpha4_l_sum2": 1.03, "alpha5_l_sum2": 1.05})


def test_delta_and_alpha4_set_against_the_wiring():
    plain = {entry.name: entry for entry in solver.capacitor_table(33.0, wiring=None)}
    table = solver.capacitor_table(33.0, wiring=WIRING, lag=0.0)
    entries = {entry.name: entry for entry in table}
    wired = solver.response(solver.wired_alphas({name: entry.value_ff for name, entry in entries.items()}, WIRING))
    assert wired.q == pytest.approx(50, rel=0.005)
    assert wired.peak_gain_db == pytest.approx(0, abs=0.1)
    # the driven plates take damping away, so delta grows; the gain coefficient then needs more alpha4
    assert entries["delta"].value_ff > plain["delta"].value_ff + 0.5
    assert entries["alpha4"].value_ff > plain["alpha4"].value_ff
    for name in ("C_A", "alpha1", "alpha6", "C_B", "alpha23", "alpha5"):
        assert entries[name].value_ff == plain[name].value_ff
    # without the delta set against it, the same wiring raises Q by more than a fifth
    unset = solver.response(solver.wired_alphas({name: entry.value_ff for name, entry in plain.items()}, WIRING))
    assert unset.q > 60


def test_cycle_without_coupling_is_the_closed_form():
    alphas = solver.design()
    closed = solver.response(alphas)
    coupled = solver.response(dict(alphas, alpha23_l_sum2=1e-13))
    assert coupled.q == pytest.approx(closed.q, rel=1e-6)
    assert coupled.f0_hz == pytest.approx(closed.f0_hz, rel=1e-9)
    assert coupled.peak_gain_db == pytest.approx(closed.peak_gain_db, abs=1e-3)


def test_driven_coupling_of_alpha23_raises_q_in_proportion():
    # first order: the v1 feedback a1 c23 takes a1 c23 / 2 from 1 - r
    alphas = solver.design()
    base = solver.response(alphas)
    damping = [1 / solver.response(dict(alphas, alpha23_l_sum2=c)).q for c in (0.0005, 0.001)]
    assert damping[0] < 1 / base.q
    assert (1 / base.q - damping[1]) / (1 / base.q - damping[0]) == pytest.approx(2, rel=0.05)
    # a coupling of the other sign adds damping
    assert 1 / solver.response(dict(alphas, alpha23_l_sum2=-0.0005)).q > 1 / base.q
    # alpha5's driven plate only scales what alpha1 reads, and moves Q by far less
    shifted = solver.response(dict(alphas, alpha5_l_sum2=0.001)).q
    assert abs(shifted - base.q) < 0.3 * abs(solver.response(dict(alphas, alpha23_l_sum2=0.001)).q - base.q)


@pytest.mark.parametrize("c23, c5", [(0.001, 0.0), (0.001, 0.002), (0.0, 0.002)])
def test_driven_coupling_known_pole_radius(c23, c5):
    # r^2 is the determinant of the cycle map, written out from its charge equations:
    # (1 + c5 + a5) (1 + c23) / ((1 + c23 + a2) (1 + c5 - a1 c23))
    alphas = solver.design()
    a1, a2, a5 = alphas["alpha1"], alphas["alpha2"], alphas["alpha5"]
    coupled = solver.response(dict(alphas, alpha23_l_sum2=c23, alpha5_l_sum2=c5))
    determinant = (1 + c5 + a5) * (1 + c23) / ((1 + c23 + a2) * (1 + c5 - a1 * c23))
    assert coupled.r ** 2 == pytest.approx(determinant, rel=1e-9)


def test_realised_network_other_unit():
    table = solver.capacitor_table(50.0, wiring=None)
    realised = solver.response(solver.realised_alphas(table))
    assert realised.q == pytest.approx(50, rel=0.005)
    assert realised.f0_hz == pytest.approx(FS_HZ / 20, rel=5e-4)


@pytest.mark.parametrize("arguments", [
    ["--q", "0.5"], ["--q", "-3"], ["--ratio", "2"], ["--ratio", "1"], ["--gain-db", "nan"],
    ["--gain-db=inf"], ["--gain-db=-inf"], ["--unit-ff", "0"], ["--unit-ff", "-33"], ["--q", "abc"],
])
def test_bad_arguments_exit_with_one_line(arguments):
    result = run_solver(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_bad_arguments_in_api():
    with pytest.raises(ValueError):
        solver.design(q=0.5)
    with pytest.raises(ValueError):
        solver.design(ratio=2)
    with pytest.raises(ValueError):
        solver.design(gain_db=math.nan)
    with pytest.raises(ValueError):
        solver.capacitor_table(unit_ff=0)
    with pytest.raises(ValueError, match="lag"):
        solver.capacitor_table(wiring=None, lag=solver.OTA1_LAG)
    with pytest.raises(ValueError, match="missing"):
        solver.response({"alpha1": 1.0})


def test_lag_of_ota1_known_cycle():
    # a slope alone: sum1 sits off vcm by e = a6 lag slope; alpha1 leaves holding a1 e, and v1 at the
    # instant carries (1 + a1 + a6) e, which alpha23 passes on to out
    alphas = dict(solver.design(), ota1_lag=0.02)
    a1, a2, a3, a6 = (alphas[name] for name in ("alpha1", "alpha2", "alpha3", "alpha6"))
    error = a6 * 0.02 * 0.5
    charge, v1, out = solver.cycle(alphas, 0.0, 0.0, 0.0, slope=0.5)
    assert charge == pytest.approx(a1 * error, rel=1e-12)
    assert v1 == pytest.approx((1 + a1 + a6) * error, rel=1e-12)
    assert out == pytest.approx(a3 * v1 / (1 + a2), rel=1e-12)
    # the sign follows the slope, and without a lag the slope is not read
    assert solver.cycle(alphas, 0.0, 0.0, 0.0, slope=-0.5)[0] == pytest.approx(-a1 * error, rel=1e-12)
    assert solver.cycle(solver.design(), 0.0, 0.0, 0.0, slope=0.5) == (0.0, 0.0, 0.0)


# the lag of OTA1 with 2.19 MHz of gain-bandwidth, a known case near the design's
LAG = FS_HZ / (2 * math.pi * 2.19e6)


def test_lag_of_ota1_raises_the_gain_and_leaves_the_poles():
    base = solver.response(solver.design())
    lagged = solver.response(dict(solver.design(), ota1_lag=LAG))
    assert lagged.q == pytest.approx(base.q, rel=1e-9)
    assert lagged.f0_hz == pytest.approx(base.f0_hz, rel=1e-9)
    # alpha6 acts smaller by about a1 lag, which raises the gain coefficient alpha4 - alpha3 alpha6
    smaller = dict(solver.design())
    smaller["alpha6"] *= 1 - smaller["alpha1"] * LAG
    assert lagged.peak_gain_db == pytest.approx(solver.response(smaller).peak_gain_db, abs=0.15)
    assert 1.2 < lagged.peak_gain_db < 2.5
    # twice the lag, about twice the rise of the gain coefficient
    doubled = solver.response(dict(solver.design(), ota1_lag=2 * LAG))
    rise = [10 ** (response.peak_gain_db / 20) - 1 for response in (lagged, doubled)]
    assert rise[1] / rise[0] == pytest.approx(2, rel=0.1)
    with pytest.raises(ValueError, match="lag"):
        solver.response(dict(solver.design(), ota1_lag=-0.01))


def test_lag_frequency_response_against_the_cycle():
    # the steady peak of the cycle driven by a tone and its slope, against H(z) with B + j omega S
    alphas = dict(solver.design(), ota1_lag=LAG)
    response = solver.response(alphas)
    omega = 2 * math.pi * response.peak_hz / FS_HZ
    n = np.arange(4000)
    charge, out, outs = 0.0, 0.0, []
    for vin, rate in zip(np.sin(omega * n), omega * np.cos(omega * n)):
        charge, _, out = solver.cycle(alphas, charge, out, vin, rate)
        outs.append(out)
    tail = np.array(outs[-400:])
    assert 20 * math.log10((tail.max() - tail.min()) / 2) == pytest.approx(response.peak_gain_db, abs=0.01)


def test_alpha4_set_against_the_lag():
    without = {entry.name: entry for entry in solver.capacitor_table(33.0, wiring=WIRING, lag=0.0)}
    table = solver.capacitor_table(33.0, wiring=WIRING)
    entries = {entry.name: entry for entry in table}
    values = {name: entry.value_ff for name, entry in entries.items()}
    assert solver.ALPHA4_LAG == pytest.approx(solver.OTA1_LAG / 2)
    half = solver.response(solver.wired_alphas(values, WIRING, solver.ALPHA4_LAG))
    assert half.peak_gain_db == pytest.approx(0, abs=0.1)
    assert half.q == pytest.approx(50, rel=0.005)
    # the circuit's own lag and a held input sit about equally above and below 0 dB
    lagged = solver.response(solver.wired_alphas(values, WIRING, solver.OTA1_LAG)).peak_gain_db
    held = solver.response(solver.wired_alphas(values, WIRING)).peak_gain_db
    assert 0.15 < lagged < 0.6
    assert -0.6 < held < -0.15
    assert lagged + held == pytest.approx(2 * half.peak_gain_db, abs=0.05)
    # the lag raises the gain coefficient, so alpha4 comes down; nothing else moves
    assert entries["alpha4"].value_ff < without["alpha4"].value_ff - 0.1
    for name in ("C_A", "alpha1", "alpha6", "C_B", "alpha23", "alpha5", "delta"):
        assert entries[name].value_ff == without[name].value_ff


def test_frequency_response_of_a_known_lossy_integrator():
    # out = (out + vin) / 2 each cycle, so out / vin = 1 / (2 - z^-1)
    alphas = {"alpha1": 0.0, "alpha2": 1.0, "alpha3": 0.0, "alpha4": 1.0, "alpha5": 0.0, "alpha6": 0.0}
    assert solver.frequency_response(alphas, [FS_HZ / 4, FS_HZ / 2]) == pytest.approx([(2 - 1j) / 5, 1 / 3], abs=1e-12)


def test_frequency_response_against_the_closed_form_and_the_cycle():
    design = solver.design()
    frequency = np.array([FS_HZ / 40, FS_HZ / 20, FS_HZ / 10])
    gain_db = 20 * np.log10(np.abs(solver.frequency_response(design, frequency)))
    assert gain_db == pytest.approx(solver.magnitude_db(design, frequency), abs=1e-9)
    # with a driven plate and the lag, the steady phasor of the cycle driven by a tone at f0/2
    alphas = dict(design, alpha23_l_sum2=0.001, ota1_lag=solver.OTA1_LAG)
    omega = 2 * math.pi / 40
    n = np.arange(6000)
    charge, out, outs = 0.0, 0.0, []
    for vin, rate in zip(np.cos(omega * n), -omega * np.sin(omega * n)):
        charge, _, out = solver.cycle(alphas, charge, out, vin, rate)
        outs.append(out)
    basis = np.column_stack([np.cos(omega * n[-400:]), np.sin(omega * n[-400:])])
    (a, b), *_ = np.linalg.lstsq(basis, np.array(outs[-400:]), rcond=None)
    assert solver.frequency_response(alphas, FS_HZ / 40) == pytest.approx(a - 1j * b, rel=1e-6)


def test_wiring_table_applies_to_its_own_design_point_only():
    from ustab import wiring_table
    assert (wiring_table.DESIGN_Q, wiring_table.DESIGN_RATIO, wiring_table.DESIGN_GAIN_DB) == (50.0, 20.0, 0.0)
    assert solver.extracted_wiring(solver.design(), 33.0) == (wiring_table.WIRING_FF, wiring_table.DRIVEN_FF)
    for other, unit in (((30.0, 40.0, 0.0), 33.0), ((50.0, 21.0, 0.0), 33.0), ((50.0, 20.0, 3.0), 33.0),
                        ((50.0, 20.0, 0.0), 40.0)):
        with pytest.raises(solver.WiringMismatch, match="belongs to the array of Q 50, fs/f0 20"):
            solver.capacitor_table(unit, solver.design(*other))


def test_cli_at_another_design_point_leaves_the_wiring_out():
    result = run_solver("--q", "30", "--ratio", "40")
    assert result.returncode == 0, result.stderr
    assert "not to Q 30, fs/f0 40" in result.stdout
    assert "with the wiring" not in result.stdout
    realised = result.stdout.split("drawn capacitors alone")[1].splitlines()[1]
    assert "fs/39.99" in realised or "fs/40.00" in realised
    assert "with the wiring and OTA1's lag: Q 50.0" in run_solver().stdout


def test_wiring_table_without_a_design_point_fails(monkeypatch):
    from ustab import wiring_table
    monkeypatch.delattr(wiring_table, "DESIGN_RATIO")
    with pytest.raises(solver.WiringMismatch, match="DESIGN_RATIO"):
        solver.capacitor_table(33.0)
