from pathlib import Path

import pytest

from ustab import characterise, core_loop

CASES = Path("tests/cases")

# benches/loop_gain.ctl's output for the eight cases, figures other than pm_deg shortened
OUTPUT = "\n".join(f"{case}\nugf_{case}_hz = 2e+06\npm_deg = {margin}\ngain_{case}_db = 80"
                   for case, margin in zip(core_loop.CASES, (70.5, 72.5, 74.3, 70.7, 67.5, 68.3, 62.7, 64.5))) + "\n"


def instances(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("x") and tokens[-1] == "loop_core":
            found[tokens[0][1:]] = tokens[1:-1]
    return found


@pytest.fixture
def lines():
    opened = characterise.opened_core((CASES / "characterise_core.spice").read_text())
    return core_loop.circuit("header.spice", "netlist.spice", opened)


def test_margins_of_every_case_in_order():
    found = core_loop.margins(OUTPUT)
    assert list(found) == list(core_loop.CASES)
    assert found["ota1_clear_ph2"] == 68.3
    assert found["ota2_clear_ph1"] == 62.7
    assert min(found, key=found.get) == "ota2_clear_ph1"


def test_margins_keep_each_value_with_its_case():
    swapped = OUTPUT.replace("pm_deg = 67.5", "pm_deg = X").replace("pm_deg = 62.7", "pm_deg = 67.5")
    found = core_loop.margins(swapped.replace("pm_deg = X", "pm_deg = 62.7"))
    assert found["ota1_clear_ph1"] == 62.7
    assert found["ota2_clear_ph1"] == 67.5


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("pm_deg = 68.3", "pm_deg = "),
    lambda text: text.replace("pm_deg = 68.3", "pm_deg = nan"),
    lambda text: text.replace("pm_deg = 68.3", "pm_deg = 6x.3"),
    lambda text: text.replace("ota2_clear_ph2\n", ""),
    lambda text: text + "ota1_ph1\npm_deg = 70\n",
    lambda text: "pm_deg = 50\n" + text,
    lambda text: text.replace("pm_deg = 64.5\n", "pm_deg = 64.5\npm_deg = 64.5\n"),
    lambda text: "",
])
def test_missing_or_garbled_output_fails(damage):
    damaged = damage(OUTPUT)
    assert damaged != OUTPUT
    with pytest.raises(ValueError):
        core_loop.margins(damaged)


def test_each_case_holds_its_phase_and_clear(lines):
    found = instances(lines)
    assert set(found) == set(core_loop.CASES)
    # vdd p1 p1b p2 p2b c cb
    levels = {case: ports[:7] for case, ports in found.items()}
    assert levels["ota1_ph1"] == ["vdd", "vdd", "0", "0", "vdd", "0", "vdd"]
    assert levels["ota2_ph2"] == ["vdd", "0", "vdd", "vdd", "0", "0", "vdd"]
    assert levels["ota1_clear_ph2"] == ["vdd", "0", "vdd", "vdd", "0", "vdd", "0"]
    assert levels["ota2_clear_ph1"] == ["vdd", "vdd", "0", "0", "vdd", "vdd", "0"]


def test_each_case_opens_its_own_amplifier(lines):
    found = instances(lines)
    # g1 s1 g2 s2 v1 out
    assert found["ota1_clear_ph1"][7:13] == ["g_ota1_clear_ph1", "s_ota1_clear_ph1", "sum2_ota1_clear_ph1",
                                            "sum2_ota1_clear_ph1", "o_ota1_clear_ph1", "out_ota1_clear_ph1"]
    assert found["ota2_ph2"][7:13] == ["sum1_ota2_ph2", "sum1_ota2_ph2", "g_ota2_ph2", "s_ota2_ph2", "v1_ota2_ph2",
                                      "o_ota2_ph2"]
    for case in core_loop.CASES:
        assert f"vinj_{case} g_{case} j_{case} dc 0 ac 1" in lines
        assert f"vret_{case} j_{case} s_{case} dc 0" in lines


def test_the_core_carries_the_clear_and_the_pin_load(lines):
    core = next(line for line in lines if line.startswith("xcore "))
    assert core.split()[12:16] == ["c", "cb", "c", "cb"]
    assert f"cload out 0 {core_loop.PIN_LOAD}" in lines


def test_the_deck_names_its_cases_and_the_shared_measurement(lines):
    deck = core_loop.loop_deck(lines, {"vdd": 1.2})
    assert f"set cases = ( {' '.join(core_loop.CASES)} )" in deck
    assert f"source {core_loop.LOOP_SCRIPT}" in deck
    assert core_loop.LOOP_SCRIPT.is_file()
