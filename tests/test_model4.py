import math
from pathlib import Path

import numpy as np
import pytest
from test_model import network_parameters, synthetic_record

from ustab import characterise, model, model4, solver

CASES = Path("tests/cases")
PERIOD_NS = model.PERIOD_NS


def write_sections(tmp_path, first, second):
    first = {name: value for name, value in first.items() if name != "trip"}
    files = {}
    for name, parameters in zip(model4.SECTIONS, (first, second)):
        files[name] = tmp_path / f"{name}.txt"
        characterise.write_parameters(parameters, files[name])
    return files


def drawn_network(frequency_hz, lag=0.0):
    values = {entry.name: entry.value_ff for entry in solver.capacitor_table()}
    alphas = solver.wired_alphas(values, solver.extracted_wiring(), lag)
    return solver.response(alphas), abs(complex(solver.frequency_response(alphas, frequency_hz)))


def steady_gains(record, frequency_hz, from_ns):
    falls = model.edges(record, False)
    read = falls["time_ns"] >= from_ns
    amplitude = {signal: model.tone_amplitude(falls["time_ns"][read], falls[signal][read], frequency_hz)
                 for signal in ("mid", "out")}
    return amplitude["mid"] / model.TONE_V, amplitude["out"] / amplitude["mid"]


def tone(frequency_hz):
    return model.Stimulus(reset_ns=model.CHAIN_RESET_NS, tone_start_ns=model.RELEASE_NS, tone_hz=frequency_hz,
                          tone_v=model.TONE_V)


# the cascade's start transient is below 0.1% of the tone after 3000 cycles
LONG_CYCLES = 3400


def test_section_2_passes_mid_as_section_1_passes_vin(tmp_path):
    files = write_sections(tmp_path, network_parameters(), network_parameters())
    (record,) = model.run(tmp_path, files, [tone(model.F0_HZ)], LONG_CYCLES, "cascade",
                          record_from_ns=(LONG_CYCLES - 400) * PERIOD_NS, testbench=model4.CASCADE)
    first, second = steady_gains(record, model.F0_HZ, (LONG_CYCLES - 400) * PERIOD_NS)
    assert 20 * math.log10(second / first) == pytest.approx(0, abs=0.02)
    _, expected = drawn_network(model.F0_HZ)
    assert first == pytest.approx(expected, rel=0.01)


def test_section_1_is_the_model_of_one_core(tmp_path):
    parameters = network_parameters(ota1_gbw_hz=solver.OTA1_GBW_HZ, ota1_offset=0.002, ota2_offset=-0.003)
    files = write_sections(tmp_path, parameters, network_parameters())
    single = tmp_path / "single.txt"
    characterise.write_parameters(parameters, single)
    stimuli = [tone(model.F0_HZ)]
    (cascade,) = model.run(tmp_path, files, stimuli, 300, "cascade", testbench=model4.CASCADE)
    (alone,) = model.run(tmp_path, single, stimuli, 300, "alone")
    assert np.array_equal(cascade["mid"], alone["out"])
    assert np.array_equal(cascade["v1_first"], alone["v1"])


def test_held_mid_gets_no_lag_correction_in_section_2(tmp_path):
    lagging = network_parameters(ota1_gbw_hz=solver.OTA1_GBW_HZ)
    files = write_sections(tmp_path, lagging, lagging)
    (record,) = model.run(tmp_path, files, [tone(model.F0_HZ)], LONG_CYCLES, "lagging",
                          record_from_ns=(LONG_CYCLES - 400) * PERIOD_NS, testbench=model4.CASCADE)
    first, second = steady_gains(record, model.F0_HZ, (LONG_CYCLES - 400) * PERIOD_NS)
    _, ideal = drawn_network(model.F0_HZ)
    _, corrected = drawn_network(model.F0_HZ, solver.OTA1_LAG)
    # section 1 reads vin's slope, section 2 reads mid held through ph2
    assert 20 * math.log10(first / corrected) == pytest.approx(0, abs=0.15)
    assert 20 * math.log10(second / ideal) == pytest.approx(0, abs=0.15)


def test_tone_figures_of_the_drawn_network_squared(tmp_path):
    files = write_sections(tmp_path, network_parameters(), network_parameters())
    response, _ = drawn_network(model.F0_HZ)
    result = model4.tone_figures(tmp_path, files, response.f0_hz, response.q)
    _, half = drawn_network(model.F0_HZ / 2)
    assert result["gain_db"] == pytest.approx(2 * response.peak_gain_db, abs=0.15)
    assert result["atten_db"] == pytest.approx(2 * (response.peak_gain_db - 20 * math.log10(half)), abs=0.3)
    assert result["quiet_hits"] == 0
    assert 300 < result["first_hit_cycles"] < 600
    assert 4 <= result["window_hits"] <= 10


def test_each_section_rings_on_its_own_parameters(tmp_path):
    first = network_parameters()
    # a wider C_A lowers f0 by about half its step
    second = network_parameters(c_a=first["c_a"] * 1.02)
    result = model4.section_ringdowns(tmp_path, [{key: value for key, value in first.items() if key != "trip"}, second])
    expected, _ = drawn_network(model.F0_HZ)
    assert result["section1_f0_error_pct"] == pytest.approx((expected.f0_hz / model.F0_HZ - 1) * 100, abs=0.02)
    assert result["section2_f0_error_pct"] - result["section1_f0_error_pct"] == pytest.approx(-1.0, abs=0.1)
    assert result["section1_q"] == pytest.approx(expected.q, rel=0.003)


def test_section_files_must_be_whole_and_in_place(tmp_path):
    stimuli = [tone(model.F0_HZ)]
    files = write_sections(tmp_path, network_parameters(), network_parameters())
    with pytest.raises(model.ModelError, match="section2"):
        model.run(tmp_path, {"section1": files["section1"]}, stimuli, 5, "one", testbench=model4.CASCADE)
    # the trip point belongs to the section that drives the comparator
    with pytest.raises(model.ModelError, match="unknown parameter trip"):
        model.run(tmp_path, {"section1": files["section2"], "section2": files["section2"]}, stimuli, 5, "trip",
                  testbench=model4.CASCADE)
    with pytest.raises(model.ModelError, match="missing"):
        model.run(tmp_path, {"section1": files["section1"], "section2": files["section1"]}, stimuli, 5, "no_trip",
                  testbench=model4.CASCADE)


def hit_record(hit_cycles, cycles=2100):
    """A record with rising edges every period from 0 and hits at the given cycles after the chain's
    tone (the k-th rising edge after 48.5 periods is cycle k)."""
    record = synthetic_record(cycles=cycles)
    rising = np.flatnonzero(record["rising"])
    for cycle in hit_cycles:
        record["hit"][rising[48 + cycle]] = True
    return record


def periodic_hits(count, period=20, first=1, last=2050):
    return [cycle for cycle in range(first, last + 1) if (cycle - 1) % period < count]


def test_least_window_hits_known_answer():
    assert model4.least_window_hits(hit_record(periodic_hits(8)), model.TONE_START_NS) == 8
    assert model4.least_window_hits(hit_record(periodic_hits(3)), model.TONE_START_NS) == 3
    # one hit missing inside the run of windows lowers the least count, one just before it does not
    hits = periodic_hits(8)
    first_inside = min(cycle for cycle in hits if cycle >= model4.SETTLED_CYCLES)
    last_before = max(cycle for cycle in hits if cycle < model4.SETTLED_CYCLES)
    inside = [cycle for cycle in hits if cycle != first_inside]
    before = [cycle for cycle in hits if cycle != last_before]
    assert model4.least_window_hits(hit_record(inside), model.TONE_START_NS) == 7
    assert model4.least_window_hits(hit_record(before), model.TONE_START_NS) == 8


def test_least_window_hits_takes_the_worst_window_wherever_it_lies():
    for gap in (model4.SETTLED_CYCLES + 1, model4.TONE_CYCLES - 5):
        hits = [cycle for cycle in range(1, 2051) if not gap <= cycle < gap + 5]
        assert model4.least_window_hits(hit_record(hits), model.TONE_START_NS) == 15


def test_least_window_hits_needs_the_whole_run():
    with pytest.raises(ValueError, match="cycles after the tone"):
        model4.least_window_hits(hit_record(periodic_hits(8, last=1800), cycles=1900), model.TONE_START_NS)
    with pytest.raises(ValueError, match="no window"):
        model4.least_window_hits(hit_record(periodic_hits(8)), model.TONE_START_NS, 1990, 2000)


def resonance(frequency, centre, q=50.0):
    detuning = 2 * q * (frequency - centre) / centre
    return 1 / np.abs(1 + 1j * detuning)


def test_cascade_peak_known_answer_in_both_orders():
    frequencies = np.linspace(9.82e3, 10.22e3, 5)
    fine = np.linspace(9.8e3, 10.25e3, 200001)
    for first, second, scale in ((10.02e3, 10.02e3, 1.0), (10.01e3, 10.03e3, 0.5)):
        gains = scale * resonance(frequencies, first) * resonance(frequencies, second)
        curve = scale * resonance(fine, first) * resonance(fine, second)
        peak, at = model4.cascade_peak(frequencies, gains)
        assert peak == pytest.approx(curve.max(), rel=0.01)
        assert at == pytest.approx(fine[np.argmax(curve)], abs=5)
        assert model4.cascade_peak(frequencies[::-1], gains[::-1])[0] == pytest.approx(peak, rel=1e-9)


def test_cascade_peak_rejects_bad_gains():
    frequencies = np.linspace(9.82e3, 10.22e3, 5)
    gains = resonance(frequencies, 10.02e3) ** 2
    for bad in (-gains, np.where(np.arange(5) == 2, np.nan, gains), gains[:4]):
        with pytest.raises(ValueError):
            model4.cascade_peak(frequencies, bad)


def test_load_records_of_the_cascade(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0.002 1e-3 2e-3 3e-3 4e-3 0 0\n0 0 2500.002 1e-3 2e-3 3e-3 4e-3 1 0\n")
    (record,) = model.load_records(good, 1, model4.CASCADE.signals)
    assert record["mid"].tolist() == [2e-3, 2e-3]
    assert record["out"].tolist() == [4e-3, 4e-3]
    assert record["hit"].tolist() == [False, True]
    single = tmp_path / "single.txt"
    single.write_text("0 1 0.001 1e-3 2e-3 0 0\n0 0 2500.001 1e-3 2e-3 1 0\n")
    with pytest.raises(ValueError, match="expected 9"):
        model.load_records(single, 1, model4.CASCADE.signals)
    flag = tmp_path / "flag.txt"
    flag.write_text("0 1 0.002 1e-3 2e-3 3e-3 4e-3 0 0\n0 0 2500.002 1e-3 2e-3 3e-3 4e-3 0 0.5\n")
    with pytest.raises(ValueError, match="must be 0 or 1"):
        model.load_records(flag, 1, model4.CASCADE.signals)


def cascade_deck():
    text = (CASES / "characterise_core.spice").read_text()
    return characterise.cascade_circuit(CASES / "characterise_header.spice", "cells.spice",
                                        characterise.opened_core(text), characterise.capacitor_units(text))


def test_cascade_opens_one_amplifier_of_one_section_a_case():
    instances = [line.split() for line in cascade_deck() if line.startswith("xs")]
    assert [words[0] for words in instances] == [f"x{case}" for case in characterise.cascade_cases()]
    # ports: five clock and supply pins, vcm, then g1 s1 g2 s2 v1 out of section 1 and of section 2
    places = {"s1_ota1": (7, 8, 11), "s1_ota2": (9, 10, 12), "s2_ota1": (13, 14, 17), "s2_ota2": (15, 16, 18)}
    for words in instances:
        case = words[0][1:]
        tested = [index for index, word in enumerate(words) if word.split("_", 1)[0] in ("g", "s", "o")]
        assert tuple(tested) == places[case[:7]], case
        assert words[-1] == "model_cascade"
    held = {words[0]: words[1:6] for words in instances}
    assert held["xs2_ota2_ph1"] == ["vdd", "vdd", "0", "0", "vdd"]
    assert held["xs1_ota1_ph2"] == ["vdd", "0", "vdd", "vdd", "0"]


def test_cascade_holds_both_cores_on_bias4_with_their_pin_loads():
    deck = cascade_deck()
    assert "xbias iref vdd 0 bias4" in deck
    cores = [line.split() for line in deck if line.startswith("xcore")]
    assert [(words[1], words[16]) for words in cores] == [("vin", "mid"), ("mid", "out")]
    assert "cmid mid 0 0.5p" in deck and "cout out 0 0.5p" in deck
    assert "xcomparator out vth 0 hit vdd 0 comparator" in deck


def test_cascade_units_are_apart_for_each_section():
    units = [line.split()[0] for line in cascade_deck() if line.startswith("xunit_")]
    assert len(units) == 16 and len(set(units)) == 16
    assert "xunit_s1_c_a_1" in units and "xunit_s2_c_a_1" in units


def test_cascade_loop_deck_names_each_section():
    deck = characterise.loop_deck(cascade_deck(), 1.08, {"vdd": 1.08}, characterise.SECTIONS, swing=False)
    assert 'echo "s2_ota1_offset_mv = $&offset"' in deck
    assert "v(o_s2_ota2_ph1)" in deck and "i(vplate_s2_alpha4)" in deck
    assert "dc vinj" not in deck
    swing = characterise.swing_deck(cascade_deck(), 1.08, {"vdd": 1.08}, "s2_ota1")
    assert swing.count("dc vinj_") == 2
    assert "dc vinj_s2_ota1_ph1 -0.02 0.48 0.02" in swing
    assert "dc vinj_s2_ota1_ph1 0.02 -0.48 -0.02" in swing
    assert "wrdata swing_s2_ota1_high.txt v(g_s2_ota1_ph1) v(o_s2_ota1_ph1) v(cm_s2_ota1_ph1)" in swing


def test_spread_copies_one_case_to_the_others():
    nodes = {"vdd": 1.2, "g_s1_ota1_ph1": 0.6, "xs1_ota1_ph1.xcore2.sum1": 0.59}
    start = characterise.spread(nodes, "s1_ota1_ph1", ["s1_ota1_ph1", "s2_ota2_ph2"])
    assert start == {"vdd": 1.2, "g_s1_ota1_ph1": 0.6, "g_s2_ota2_ph2": 0.6, "xs1_ota1_ph1.xcore2.sum1": 0.59,
                     "xs2_ota2_ph2.xcore2.sum1": 0.59}


def test_operating_point_deck_starts_from_given_nodes():
    deck = characterise.operating_point_deck(["title"], 1.2, ["s1_ota1_ph1"], {"vdd": 1.2, "mid_x": 0.6})
    assert ".nodeset v(mid_x)=6.0000000000e-01 v(vdd)=1.2000000000e+00" in deck
    assert "v(xs1_ota1_ph1.xcomparator.held)=0" in deck


def test_swing_points_drop_the_first_and_the_second_point_at_vcm():
    step, gain, offset = 0.02, 3e4, -1e-3

    def sweep(sign, points=6):
        """A sweep started one step on the other side of vcm: the source at the gate, then output level and input error."""
        source = -sign * step + sign * step * np.arange(points)
        level = offset - source * gain / (gain + 1)
        return {"v(g)": 0.6 + level + source, "v(o)": 0.6 + level, "v(cm)": np.full(points, 0.6)}

    low, high = sweep(1), sweep(-1)
    # the first points land off the line, as from another draw's nodes
    low["v(g)"][0] += 7e-7
    high["v(g)"][0] -= 7e-7
    points = characterise.swing_points(low, high)
    level = points["v(o)"] - points["v(cm)"]
    error = points["v(g)"] - points["v(cm)"]
    assert np.allclose(np.sort(level), offset + step * gain / (gain + 1) * np.arange(-4, 5), atol=1e-12)
    assert np.allclose(error - offset, (offset - level) / gain, atol=1e-12)
    for bad in ({name: values[:3] for name, values in low.items()}, {**low, "v(cm)": low["v(cm)"][:-1]}):
        with pytest.raises(ValueError, match="four points"):
            characterise.swing_points(bad, high)
