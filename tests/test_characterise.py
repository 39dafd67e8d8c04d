import math
from pathlib import Path

import numpy as np
import pytest

from ustab import characterise, solver

CASES = Path("tests/cases")


def read(name):
    return (CASES / name).read_text()


def test_opened_core_moves_only_the_input_gates():
    opened = characterise.opened_core(read("characterise_core.spice")).splitlines()
    assert opened[0].split()[:2] == [".subckt", "biquad_open"]
    assert opened[0].split()[-4:] == ["sum1", "sum2", "g1", "g2"]
    assert opened[-1] == ".ends biquad_open"
    gates = {line.split()[0]: line.split()[2] for line in opened[1:-1] if "sg13_lv_nmos" in line}
    assert gates == {"X1": "g1", "X2": "g1", "X3": "g2", "X4": "g2", "X5": "ph2e"}
    # the switch on sum1 keeps its drain there
    assert any(line.startswith("X5 sum1 ph2e") for line in opened)
    assert not any("comparator" in line for line in opened)


def test_core_without_a_gate_on_a_summing_node_fails():
    with pytest.raises(characterise.CharacteriseError, match="sum2"):
        characterise.opened_core(read("characterise_no_gate.spice"))


def test_missing_core_fails():
    with pytest.raises(characterise.CharacteriseError, match="no subcircuit biquad"):
        characterise.opened_core(".subckt ota inp inn out vbn vdd vss\n.ends\n")


def test_capacitor_units_by_group():
    units = characterise.capacitor_units(read("characterise_core.spice"))
    groups = {}
    for group, w, l in units:
        groups.setdefault(group, []).append((w, l))
    assert sorted(groups) == ["alpha1", "alpha23", "alpha4", "alpha5", "alpha6", "c_a", "c_b"]
    assert np.allclose(groups["c_a"], [(4.635, 4.635), (2.25, 2.25)])
    assert np.allclose(groups["alpha23"], [(1.815, 1.815)])
    # the continued line of alpha4, and neither the dummy nor the Miller capacitor
    assert np.allclose(groups["alpha4"], [(4.635, 4.635)])
    assert len(units) == 8


@pytest.mark.parametrize("name, message", [("characterise_no_alpha5.spice", "alpha5"),
                                           ("characterise_garbled.spice", "w and l")])
def test_missing_group_or_garbled_unit_fails(name, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.capacitor_units(read(name))


def test_loop_deck_holds_every_unit_as_its_own_instance():
    text = read("characterise_core.spice")
    circuit = characterise.loop_circuit(CASES / "characterise_header.spice", "cells.spice",
                                        characterise.opened_core(text), characterise.capacitor_units(text))
    deck = characterise.loop_deck(circuit, 1.08, {"cm_ota1_ph1": 0.54, "xota1_ph1.xcore.sum2": 0.5399})
    units = [line for line in deck.splitlines() if line.startswith("xunit_")]
    assert len(units) == 8
    assert len({line.split()[0] for line in units}) == 8
    assert "xunit_c_a_1 plate_c_a 0 cap_cmim w=2.2500u l=2.2500u" in units
    assert "i(vplate_alpha23)" in deck
    assert ".nodeset v(cm_ota1_ph1)=5.4000000000e-01 v(xota1_ph1.xcore.sum2)=5.3990000000e-01" in deck
    # the swing sweeps stop 60 mV inside the rails of 1.08 V
    assert "dc vinj_ota1_ph1 0 0.48 0.02" in deck
    assert "dc vinj_ota2_ph1 0 -0.48 -0.02" in deck


def test_operating_point_deck_starts_each_latch_with_hit_low():
    deck = characterise.operating_point_deck(["title", "vdd vdd 0 1.2"], 1.2)
    assert "v(xota2_ph2.xcomparator.held)=0 v(xota2_ph2.xcomparator.heldb)=1.2" in deck
    assert "print all > operating_point.txt" in deck


def test_operating_point_deck_starts_the_precharged_nodes_at_vdd():
    deck = characterise.operating_point_deck(["title", "vdd vdd 0 1.08"], 1.08)
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset")).split()
    for case in ("ota1_ph1", "ota1_ph2", "ota2_ph1", "ota2_ph2"):
        for node in ("outn", "outp", "left", "right", "tail"):
            assert f"v(x{case}.xcomparator.{node})=1.08" in nodeset
        assert f"v(x{case}.xcomparator.held)=0" in nodeset


def test_node_voltages_keep_circuit_nodes_only(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("cm_ota1_ph1 = 5.3999991983e-01\nl.xota1_ph1.ldc1#branch = 7.9e-12\n"
                    "n.xota1_ph1.xbias.xmra.nsg13_lv_nmos#gp = 3.47e-01\nxota1_ph1.xcore.sum1 = 5.39e-01\n\n")
    assert characterise.node_voltages(path) == {"cm_ota1_ph1": 5.3999991983e-01, "xota1_ph1.xcore.sum1": 5.39e-01}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("cm_ota1_ph1 = 5.39e-01\nxota1_ph1.xcore.sum1 = fast\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("vinj_ota1_ph1#branch = 1e-12\n")
    for bad in (garbled, empty, tmp_path / "missing.txt"):
        with pytest.raises((ValueError, FileNotFoundError)):
            characterise.node_voltages(bad)


def test_supply_from_the_header():
    assert characterise.supply(CASES / "characterise_header.spice") == pytest.approx(1.08)
    with pytest.raises(characterise.CharacteriseError):
        characterise.supply(CASES / "characterise_core.spice")


def test_trip_deck_takes_the_header_and_netlist():
    deck = characterise.trip_deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice\n.include /run/cells.spice" in deck
    assert "../ip/comparator.sp" not in deck
    assert "$ROOT" not in deck
    assert deck.splitlines()[0] == "comparator trip point alone, for the mismatch set"


def test_blocks_must_stand_together_and_match_their_count(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../ip/bias.sp\n.include ../ip/comparator.sp\nr1 a 0 1k\n.end\n")
    swapped = characterise.with_blocks(deck, "/run/header.spice", "/run/cells.spice", 2)
    assert swapped.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert swapped.splitlines()[3] == "r1 a 0 1k"
    for blocks in (1, 3):
        with pytest.raises(characterise.CharacteriseError, match=f"its {blocks} blocks"):
            characterise.with_blocks(deck, "h", "n", blocks)
    deck.write_text("title\n.include ../ip/bias.sp\nr1 a 0 1k\n.include ../ip/comparator.sp\n.end\n")
    with pytest.raises(characterise.CharacteriseError, match="together"):
        characterise.with_blocks(deck, "h", "n", 2)
    with pytest.raises(FileNotFoundError):
        characterise.with_blocks(tmp_path / "absent.sp", "h", "n", 1)


def test_figures_parse_and_single_value():
    found = characterise.figures("ota1_offset_mv = -1.5\nnoise\ntrip_mv = 0.3\ntrip_mv = 0.4\nbad = fast\n")
    assert characterise.single(found, "ota1_offset_mv") == -1.5
    with pytest.raises(characterise.CharacteriseError, match="2 times"):
        characterise.single(found, "trip_mv")
    with pytest.raises(characterise.CharacteriseError, match="no value"):
        characterise.single(found, "bad")


def amplifier_sweep(low, high, gain=30e3, points=60, span=0.55):
    """A unity-feedback sweep of an amplifier whose output saturates smoothly at low and high."""
    output = np.linspace(-span, span, points)
    error = np.empty_like(output)
    # incremental gain gain / (1 + (v/edge)^16) on each side, integrated for the input error
    fine = np.linspace(-span, span, 20001)
    edge = np.where(fine < 0, -low, high)
    slope = (1 + (fine / edge) ** 16) / gain
    integral = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(fine))])
    integral -= np.interp(0.0, fine, integral)
    error = -np.interp(output, fine, integral)
    cm = np.full_like(output, 0.6)
    return error + cm, output + cm, cm


def expected_end(edge):
    # gain falls to a tenth where (v/edge)^16 = 9
    return edge * 9 ** (1 / 16)


def test_swing_known_answer():
    low, high = characterise.swing(*amplifier_sweep(-0.40, 0.45))
    assert low == pytest.approx(-expected_end(0.40), abs=0.01)
    assert high == pytest.approx(expected_end(0.45), abs=0.01)


def test_swing_catches_a_factor_of_two_and_swapped_ends():
    low, high = characterise.swing(*amplifier_sweep(-0.20, 0.40))
    assert low == pytest.approx(-expected_end(0.20), abs=0.01)
    assert high == pytest.approx(expected_end(0.40), abs=0.01)
    low, high = characterise.swing(*amplifier_sweep(-0.40, 0.20))
    assert low == pytest.approx(-expected_end(0.40), abs=0.01)
    assert high == pytest.approx(expected_end(0.20), abs=0.01)


def test_swing_takes_two_sweeps_from_vcm_in_any_order():
    gate, output, cm = amplifier_sweep(-0.40, 0.45, points=61)
    centre = 30
    parts = [np.concatenate([values[centre::-1], values[centre:]]) for values in (gate, output, cm)]
    assert characterise.swing(*parts) == pytest.approx(characterise.swing(gate, output, cm), abs=1e-9)


def test_swing_that_never_falls_or_garbled_sweep_fails():
    with pytest.raises(ValueError, match="not bounded"):
        characterise.swing(*amplifier_sweep(-0.9, 0.9))
    gate, output, cm = amplifier_sweep(-0.40, 0.45)
    output[5] = math.nan
    with pytest.raises(ValueError):
        characterise.swing(gate, output, cm)
    with pytest.raises(ValueError):
        characterise.swing(gate[:3], output[:3], cm[:3])


def loop_runs(gain=30e3, pole_hz=70.0, beta=0.3, ratio=0.2, case="ota1_ph2"):
    """Both injections of a one-pole amplifier A = -gain/(1 + jf/pole) in a loop of feedback factor
    beta, where the network's impedance over the gate's is ratio (Middlebrook's Tv and Ti)."""
    frequency = np.logspace(0, 8, 81)
    amplifier = -gain / (1 + 1j * frequency / pole_hz)
    loop = -amplifier * beta
    voltage_loop = loop * (1 + ratio) + ratio
    current_loop = loop * (1 + 1 / ratio) + 1 / ratio
    gate = np.ones_like(frequency, dtype=complex)
    voltage = {"frequency": frequency, f"v(g_{case})": gate, f"v(s_{case})": -voltage_loop * gate,
               f"v(o_{case})": amplifier * gate, f"v(cm_{case})": np.zeros_like(gate)}
    current = {"frequency": frequency, f"i(vinj_{case})": gate, f"i(vret_{case})": -current_loop * gate}
    return voltage, current


def test_loop_figures_known_answer():
    voltage, current = loop_runs()
    result = characterise.loop_figures(voltage, current, "ota1_ph2")
    assert result["gain"] == pytest.approx(30e3, rel=1e-3)
    assert result["gbw_hz"] == pytest.approx(30e3 * 70.0, rel=0.02)
    assert result["beta"] == pytest.approx(0.3, rel=1e-6)


def test_loop_figures_catch_a_factor_of_two():
    voltage, current = loop_runs(gain=15e3, beta=0.6)
    result = characterise.loop_figures(voltage, current, "ota1_ph2")
    assert result["gain"] == pytest.approx(15e3, rel=1e-3)
    assert result["gbw_hz"] == pytest.approx(15e3 * 70.0, rel=0.02)
    assert result["beta"] == pytest.approx(0.6, rel=1e-6)


def test_loop_figures_need_both_runs_of_the_case():
    voltage, current = loop_runs()
    with pytest.raises(ValueError, match="ota2_ph1"):
        characterise.loop_figures(voltage, current, "ota2_ph1")
    shifted = dict(current, frequency=current["frequency"] * 1.01)
    with pytest.raises(ValueError, match="different frequencies"):
        characterise.loop_figures(voltage, shifted, "ota1_ph2")


def test_capacitance_sign_and_value():
    frequency = np.array([1e3, 1e5, 1e6])
    # 100 fF from a 1 V source: the branch current is -j w C
    current = -1j * 2 * math.pi * frequency * 100e-15
    assert characterise.capacitance_ff({"frequency": frequency, "i(vplate_c_a)": current}, "c_a") == pytest.approx(100)
    with pytest.raises(ValueError):
        characterise.capacitance_ff({"frequency": frequency, "i(vplate_c_a)": -current}, "c_a")
    with pytest.raises(ValueError):
        characterise.capacitance_ff({"frequency": frequency, "i(vplate_c_a)": current}, "c_b")


def test_load_complex_reads_pairs_and_rejects_garbled_files(tmp_path):
    good = tmp_path / "ac.txt"
    good.write_text(" frequency v(a) v(a) i(v1) i(v1)\n 1e3 1 0 -1e-8 -6e-6\n 1e5 0.5 -0.5 0 -1e-4\n")
    runs = characterise.load_complex(good)
    assert runs["v(a)"][1] == pytest.approx(0.5 - 0.5j)
    assert runs["i(v1)"][0] == pytest.approx(-1e-8 - 6e-6j)
    unpaired = tmp_path / "unpaired.txt"
    unpaired.write_text(" frequency v(a) v(b)\n 1e3 1 0\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(a) v(a)\n 1e3 1 zero\n")
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(a) v(a)\n 1e3 1\n")
    for path in (unpaired, garbled, short, tmp_path / "missing.txt"):
        with pytest.raises((ValueError, FileNotFoundError)):
            characterise.load_complex(path)


def test_wired_values_add_the_extracted_wiring():
    # the groups are the solver's capacitors, each of which the wiring table knows
    assert set(characterise.WIRING_NAMES.values()) == {name for name, *_ in solver.NETWORK} - {"delta"}
