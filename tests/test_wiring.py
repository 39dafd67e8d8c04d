import pytest

from ustab import solver, wiring

CASES = "tests/cases/"


def printed(capsys, name):
    assert wiring.main([CASES + name]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_known_answer(capsys):
    big = solver.cap_cmim_ff(10, 10)
    small = solver.cap_cmim_ff(5, 5)
    alpha5 = solver.cap_cmim_ff(4.8, 5)
    c_b = 2 * big + 1.0 + 3.0
    c_a = big + 1.6
    result = printed(capsys, "wiring_known.spice")
    assert result["alpha5_drawn"] == pytest.approx(alpha5 / (2 * big), abs=2e-6)
    assert result["alpha5_wired"] == pytest.approx((alpha5 + 0.75) / c_b, abs=2e-6)
    assert result["alpha2_wired"] == pytest.approx(small / c_b, abs=2e-6)
    assert result["alpha4_wired"] == pytest.approx(small / c_b, abs=2e-6)
    assert result["alpha1_wired"] == pytest.approx((big + 0.2) / c_a, abs=2e-6)
    assert result["alpha6_wired"] == pytest.approx((big + 0.4) / c_a, abs=2e-6)
    assert result["coupling_alpha1_l_sum1_af"] == pytest.approx(30.0)
    assert result["coupling_v1_sum2_af"] == pytest.approx(20.0)
    assert result["coupling_out_sum1_af"] == 0.0
    # alpha4's driven plate to sum2 stays out of every ratio and is printed as its own coupling
    assert result["coupling_alpha4_l_sum2_af"] == pytest.approx(2000.0)
    assert result["coupling_alpha23_l_sum2_af"] == 0.0


def test_driven_plate_of_alpha23_raises_wired_q():
    text = open(CASES + "wiring_known.spice").read()
    devices, wires, nets = wiring.read(text)
    _, wired, _ = wiring.ratios(devices, wires, nets)
    grown = dict(wires)
    grown[frozenset(("alpha23_l", "sum2"))] = 0.5
    _, more, _ = wiring.ratios(devices, grown, nets)
    assert more["alpha23_l_sum2"] > 0
    assert solver.response(more).q > solver.response(wired).q + 1
    # it is not counted into C_B as well
    assert more["alpha4"] == wired["alpha4"]


def test_table_is_python_with_the_wiring(capsys):
    assert wiring.main(["--table", CASES + "wiring_known.spice"]) == 0
    namespace = {}
    exec(capsys.readouterr().out, namespace)
    assert namespace["WIRING_FF"]["C_B"] == pytest.approx(4.0)
    assert namespace["WIRING_FF"]["alpha5"] == pytest.approx(0.75)
    assert namespace["WIRING_FF"]["C_A"] == pytest.approx(1.6)
    assert namespace["DRIVEN_FF"]["alpha4_l_sum2"] == pytest.approx(2.0)
    # the design point of the array that the table belongs to
    assert (namespace["DESIGN_Q"], namespace["DESIGN_RATIO"], namespace["DESIGN_GAIN_DB"]) == (50.0, 20.0, 0.0)
    assert namespace["DESIGN_UNIT_FF"] == solver.UNIT_FF


def test_wider_positive_feedback_raises_q():
    text = open(CASES + "wiring_known.spice").read()
    devices, wires, nets = wiring.read(text)
    drawn, wired, _ = wiring.ratios(devices, wires, nets)
    assert wired["alpha2"] - wired["alpha5"] < drawn["alpha2"] - drawn["alpha5"]
    grown = dict(wires)
    grown[frozenset(("alpha5_l", "alpha23_r"))] += 0.5
    _, more, _ = wiring.ratios(devices, grown, nets)
    assert more["alpha5"] > wired["alpha5"]


def test_prefix_of_the_core():
    text = open(CASES + "wiring_known.spice").read()
    for net in ("alpha1_r", "alpha1_l", "alpha23_r", "alpha23_l", "alpha4_r", "alpha4_l", "alpha5_r", "alpha5_l", "n6"):
        text = text.replace(f" {net} ", f" xarray_{net} ").replace(f" {net}\n", f" xarray_{net}\n")
    devices, wires, nets = wiring.read(text)
    assert wiring.find_prefix(nets) == "xarray_"
    drawn, wired, _ = wiring.ratios(devices, wires, nets, "xarray_")
    assert wired["alpha5"] > drawn["alpha5"]


@pytest.mark.parametrize("name", ["wiring_missing_device.spice", "wiring_no_width.spice", "wiring_garbled.spice",
                                  "coupling_truncated.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(name, capsys):
    assert wiring.main([CASES + name]) == 1
    assert capsys.readouterr().out == ""
