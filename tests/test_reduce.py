import pytest

from ustab import reduce
from ustab.coupling import spice_number

CASES = "tests/cases/"


def reduced(tmp_path, name):
    output = tmp_path / "reduced.spice"
    assert reduce.main([CASES + name, str(output)]) == 0
    return output.read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        params = dict(token.split("=") for token in tokens[1:] if "=" in token)
        found[tokens[0]] = (nodes, params)
    return found


def capacitance(text):
    return sum(spice_number(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


def test_fingers_merge_with_drain_and_source_in_both_orders(tmp_path):
    result = devices(reduced(tmp_path, "reduce_fingers.spice"))
    nodes, params = result["X1"]
    assert nodes == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert "X2" not in result
    assert spice_number(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert spice_number(params["ad"]) == pytest.approx(6e-12)
    assert spice_number(params["as"]) == pytest.approx(5e-12)
    assert spice_number(params["pd"]) == pytest.approx(24e-6)
    assert spice_number(params["ps"]) == pytest.approx(20e-6)


def test_other_length_nets_or_kind_stay_apart(tmp_path):
    result = devices(reduced(tmp_path, "reduce_fingers.spice"))
    assert set(result) == {"X1", "X3", "X4", "X5", "Cw0"}
    for name in ("X3", "X4", "X5"):
        assert spice_number(result[name][1]["w"]) == pytest.approx(2e-6)
        assert result[name][1]["ng"] == "1"


def test_chain_merges_and_inner_capacitor_moves_to_the_right_end(tmp_path):
    text = reduced(tmp_path, "reduce_chain.spice")
    result = devices(text)
    nodes, params = result["X1"]
    assert "X2" not in result
    assert nodes == ["a", "b", "vss", "rsil"]
    assert spice_number(params["l"]) == pytest.approx(40e-6)
    assert params["b"] == "0"
    assert params["w"] == "0.5u"
    assert result["Cw0"] == (["b", "vss", "2f"], {})
    assert result["Cw1"] == (["a", "b", "0.5f"], {})
    assert "X3" in result


def test_a_third_device_stops_the_chain(tmp_path):
    result = devices(reduced(tmp_path, "reduce_tap.spice"))
    assert result["X1"][0] == ["a", "n1", "vss", "rsil"]
    assert result["X2"][0] == ["n1", "b", "vss", "rsil"]
    assert result["Cw0"][0] == ["n1", "vss", "2f"]


def test_long_chain_keeps_its_capacitance(tmp_path):
    source = open(CASES + "reduce_long.spice").read()
    text = reduced(tmp_path, "reduce_long.spice")
    result = devices(text)
    rsil = [name for name, (nodes, _) in result.items() if "rsil" in nodes]
    assert len(rsil) == 1
    assert sorted(result[rsil[0]][0][:2]) == ["a", "b"]
    assert spice_number(result[rsil[0]][1]["l"]) == pytest.approx(200e-6)
    assert result["Cw0"][0][:2] == ["a", "vss"]
    assert result["Cw2"][0][:2] == ["b", "vss"]
    assert sorted(result["Cw3"][0][:2]) == ["a", "b"]
    assert result["Cw4"][0][0] == "body"
    assert "Rfloat0" in result
    assert capacitance(text) == pytest.approx(capacitance(source))
    assert capacitance(text) == pytest.approx(31e-15)


def test_no_inner_net_is_left(tmp_path):
    result = devices(reduced(tmp_path, "reduce_long.spice"))
    nets = {node for nodes, _ in result.values() for node in nodes[:-1]}
    assert not {"n1", "n2", "n3"} & nets


@pytest.mark.parametrize("name", ["reduce_garbled.spice", "reduce_unknown.spice", "reduce_bad_value.spice", "reduce_missing.spice"])
def test_bad_input_fails(tmp_path, capsys, name):
    output = tmp_path / "reduced.spice"
    assert reduce.main([CASES + name, str(output)]) == 1
    assert "reduce:" in capsys.readouterr().err
    assert not output.exists()


def test_rhigh_chain_merges_and_stops_at_another_model(tmp_path):
    text = reduced(tmp_path, "reduce_mixed_chain.spice")
    result = devices(text)
    rhigh = {name: nodes for name, (nodes, _) in result.items() if "rhigh" in nodes}
    assert len(rhigh) == 2
    merged = next(name for name, nodes in rhigh.items() if sorted(nodes[:2]) == ["a", "b"])
    assert spice_number(result[merged][1]["l"]) == pytest.approx(180e-6)
    assert result["X4"][0] == ["b", "n3", "vss", "rsil"]
    assert result["X5"][0] == ["n3", "c", "vss", "rhigh"]
    assert not {"n1", "n2"} & {node for nodes, _ in result.values() for node in nodes[:-1]}
    assert capacitance(text) == pytest.approx(4e-15)
