import pytest

from ustab import coupling

CASES = "tests/cases/"


def figures(capsys, name):
    assert coupling.main([CASES + name]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {key: float(value) for key, value in printed.items()}


def test_known_answer_in_both_node_orders(capsys):
    result = figures(capsys, "coupling_known.spice")
    assert result["coupling_v1_sum2_af"] == pytest.approx(42.5, abs=1e-6)
    assert result["coupling_out_sum1_af"] == pytest.approx(70.0, abs=1e-6)
    assert result["coupling_alpha1_l_sum1_af"] == pytest.approx(25.0, abs=1e-6)


def test_caps_to_a_third_net_and_inner_nets_are_ignored():
    capacitors, nets = coupling.read_netlist(open(CASES + "coupling_known.spice").read())
    assert coupling.coupling(capacitors, nets, "sum1", "vss") == pytest.approx(3e-15)
    assert coupling.coupling(capacitors, nets, "sum1", "out") == pytest.approx(7e-17)
    assert coupling.coupling(capacitors, nets, "sum2", "v1") == pytest.approx(4.25e-17)


def test_spice_numbers():
    assert coupling.spice_number("33f") == pytest.approx(33e-15)
    assert coupling.spice_number("2meg") == pytest.approx(2e6)
    assert coupling.spice_number("1.5e-18") == pytest.approx(1.5e-18)
    with pytest.raises(ValueError):
        coupling.spice_number("fast")


@pytest.mark.parametrize("name", ["coupling_missing_net.spice", "coupling_garbled.spice",
                                  "coupling_truncated.spice", "coupling_no_plate.spice",
                                  "no_such_netlist.spice"])
def test_missing_net_or_bad_netlist_fails(name, capsys):
    assert coupling.main([CASES + name]) == 1
    assert capsys.readouterr().out == ""


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    assert coupling.main([str(path)]) == 1
