import math

import numpy as np
import pytest

from ustab import characterise, model, solver

PERIOD_NS = model.PERIOD_NS


def network_parameters(**changes):
    """Model parameters of the solver's drawn array with its wiring table: near-ideal amplifiers with
    no offset, and each summing node holding its capacitors alone."""
    values = {entry.name: entry.value_ff for entry in solver.capacitor_table()}
    values["alpha23"] += values.pop("delta")
    wiring, driven = solver.extracted_wiring()
    wired = {name: value + wiring[name] for name, value in values.items()}
    parameters = {"c_a": wired["C_A"], "alpha1": wired["alpha1"], "alpha6": wired["alpha6"], "c_b": wired["C_B"],
                  "alpha23": wired["alpha23"], "alpha4": wired["alpha4"], "alpha5": wired["alpha5"],
                  "v1_sum2": 0.0, "out_sum1": 0.0, "alpha1l_sum1": 0.0,
                  "alpha23l_sum2": driven["alpha23_l_sum2"], "alpha4l_sum2": driven["alpha4_l_sum2"],
                  "alpha5l_sum2": driven["alpha5_l_sum2"], "trip": 0.0}
    for amplifier in ("ota1", "ota2"):
        parameters.update({f"{amplifier}_gain": 1e9, f"{amplifier}_gbw_hz": 1e12, f"{amplifier}_offset": 0.0,
                           f"{amplifier}_swing_low": -0.5, f"{amplifier}_swing_high": 0.5})
    parameters.update(changes)
    p = parameters
    summing1_ph1 = p["c_a"] + p["alpha6"] + p["out_sum1"] + p["alpha1l_sum1"]
    summing2_ph2 = p["c_b"] + p["alpha23l_sum2"] + p["alpha4l_sum2"] + p["alpha5l_sum2"] + p["v1_sum2"]
    parameters.setdefault("ota1_ph1_beta", p["c_a"] / summing1_ph1)
    parameters.setdefault("ota1_ph2_beta", p["c_a"] / (summing1_ph1 + p["alpha1"]))
    parameters.setdefault("ota2_ph1_beta", (p["c_b"] + p["alpha23"] + p["alpha23l_sum2"])
                          / (summing2_ph2 + p["alpha23"] + p["alpha4"] + p["alpha5"]))
    parameters.setdefault("ota2_ph2_beta", (p["c_b"] + p["alpha5l_sum2"]) / summing2_ph2)
    return parameters


def solver_response(lag=0.0):
    values = {entry.name: entry.value_ff for entry in solver.capacitor_table()}
    return solver.response(solver.wired_alphas(values, solver.extracted_wiring(), lag))


def write(tmp_path, parameters):
    path = tmp_path / "parameters.txt"
    characterise.write_parameters(parameters, path)
    return path


RINGDOWN = model.Stimulus(reset_ns=model.RINGDOWN_RESET_NS, kick_start_ns=model.KICK_START_NS,
                          kick_stop_ns=model.KICK_STOP_NS, kick_v=model.KICK_V)


def test_ring_down_of_ideal_amplifiers_matches_the_charge_equations(tmp_path):
    (record,) = model.run(tmp_path, write(tmp_path, network_parameters()), [RINGDOWN], 241, "ringdown")
    figures = model.ringdown_figures(record, model.KICK_STOP_NS)
    expected = solver_response()
    assert figures["q"] == pytest.approx(expected.q, rel=0.003)
    assert figures["f0_error_pct"] == pytest.approx((expected.f0_hz / model.F0_HZ - 1) * 100, abs=0.02)


def test_finite_gain_lowers_q(tmp_path):
    parameters = network_parameters(ota1_gain=4e3, ota2_gain=4e3)
    (record,) = model.run(tmp_path, write(tmp_path, parameters), [RINGDOWN], 241, "ringdown")
    q = model.ringdown_figures(record, model.KICK_STOP_NS)["q"]
    # about 200/A of droop
    assert 0.9 * solver_response().q < q < 0.97 * solver_response().q


def tone_gain(tmp_path, parameters, name):
    stimulus = model.Stimulus(reset_ns=model.CHAIN_RESET_NS, tone_start_ns=model.RELEASE_NS, tone_hz=model.F0_HZ,
                              tone_v=model.TONE_V)
    cycles = 2400
    (record,) = model.run(tmp_path, write(tmp_path, parameters), [stimulus], cycles, name,
                          record_from_ns=(cycles - 400) * PERIOD_NS)
    falls = model.edges(record, False)
    return model.tone_amplitude(falls["time_ns"], falls["out"], model.F0_HZ) / model.TONE_V


def test_lag_of_ota1_raises_the_gain_as_the_charge_equations_do(tmp_path):
    ideal = tone_gain(tmp_path, network_parameters(), "ideal")
    lagging = tone_gain(tmp_path, network_parameters(ota1_gbw_hz=solver.OTA1_GBW_HZ), "lagging")
    expected = solver_response(solver.OTA1_LAG).peak_gain_db - solver_response().peak_gain_db
    assert 20 * math.log10(lagging / ideal) == pytest.approx(expected, abs=0.15)


def test_offsets_move_v1_to_the_charge_balance_after_the_clear(tmp_path):
    offset1, offset2 = 0.002, 0.005
    parameters = network_parameters(ota1_offset=offset1, ota2_offset=offset2)
    quiet = model.Stimulus(reset_ns=model.CHAIN_RESET_NS)
    (record,) = model.run(tmp_path, write(tmp_path, parameters), [quiet], 2400, "quiet",
                          record_from_ns=2200 * PERIOD_NS)
    rises, falls = model.edges(record, True), model.edges(record, False)
    p = parameters
    v1 = offset1 - offset2 - (p["alpha4"] * offset2 + p["alpha5"] * (offset1 + offset2)) / p["alpha23"]
    assert np.mean(rises["v1"]) == pytest.approx(v1, rel=0.02)
    assert np.mean(falls["out"]) == pytest.approx(offset1, rel=0.02)


def test_clear_holds_the_offsets_until_its_release(tmp_path):
    parameters = network_parameters(ota1_offset=0.002, ota2_offset=0.005)
    quiet = model.Stimulus(reset_ns=model.CHAIN_RESET_NS)
    (record,) = model.run(tmp_path, write(tmp_path, parameters), [quiet], 20, "clear")
    held = record["time_ns"] < model.RELEASE_NS
    assert np.allclose(record["v1"][held], 0.002, rtol=1e-6)
    assert np.allclose(record["out"][held], 0.005, rtol=1e-6)
    assert not np.allclose(record["v1"][~held], 0.002, rtol=1e-3)


@pytest.mark.parametrize("trip, hits", [(-0.05, 40), (0.0, 0)])
def test_comparator_slices_out_against_vth_and_its_trip_point(tmp_path, trip, hits):
    parameters = network_parameters(trip=trip)
    chain = model.Stimulus(reset_ns=model.CHAIN_RESET_NS, tone_start_ns=model.TONE_START_NS, tone_hz=model.F0_HZ,
                           tone_v=model.TONE_V)
    (record,) = model.run(tmp_path, write(tmp_path, parameters), [chain], 300, "chain")
    figures = model.chain_figures(record, model.RELEASE_NS, model.TONE_START_NS)
    assert figures["quiet_hits"] == hits
    if hits == 0:
        assert 100 < figures["first_hit_cycles"] < 200
        assert figures["latency_cycles"] >= figures["first_hit_cycles"] + model.HITS_NEEDED - 1


def test_missing_or_unknown_parameter_stops_the_model(tmp_path):
    parameters = network_parameters()
    del parameters["trip"]
    with pytest.raises(model.ModelError, match="missing"):
        model.run(tmp_path, write(tmp_path, parameters), [RINGDOWN], 5, "missing")
    parameters = network_parameters(gain=3.0)
    with pytest.raises(model.ModelError, match="unknown parameter gain"):
        model.run(tmp_path, write(tmp_path, parameters), [RINGDOWN], 5, "unknown")


def test_feedback_factor_too_high_for_the_capacitors_stops_the_model(tmp_path):
    parameters = network_parameters(ota1_ph2_beta=0.5)
    with pytest.raises(model.ModelError, match="feedback factor"):
        model.run(tmp_path, write(tmp_path, parameters), [RINGDOWN], 5, "beta")


def synthetic_record(q=50.0, f0_hz=10e3, cycles=300, amplitude=2e-3, start_ns=0.0):
    """Edges of a record whose out and v1 ring from start_ns with the given poles."""
    time = np.arange(2 * cycles) * PERIOD_NS / 2
    rising = np.arange(2 * cycles) % 2 == 0
    omega = 2 * math.pi * f0_hz * 1e-9
    after = np.clip(time - start_ns, 0, None)
    envelope = np.exp(-omega / (2 * q) * after) * (time >= start_ns)
    ring = amplitude * envelope * np.cos(omega * math.sqrt(1 - 1 / (4 * q * q)) * after)
    zeros = np.zeros(time.size, dtype=bool)
    return {"rising": rising, "time_ns": time, "v1": 3.3 * ring + 0.001, "out": ring - 0.002,
            "hit": zeros.copy(), "detect": zeros.copy()}


@pytest.mark.parametrize("q, f0_hz", [(50.0, 10e3), (25.0, 10.1e3), (64.0, 9.9e3)])
def test_ringdown_figures_known_answer(q, f0_hz):
    record = synthetic_record(q, f0_hz, start_ns=model.KICK_STOP_NS - 100)
    figures = model.ringdown_figures(record, model.KICK_STOP_NS)
    assert figures["q"] == pytest.approx(q, rel=0.005)
    assert figures["f0_error_pct"] == pytest.approx((f0_hz / 10e3 - 1) * 100, abs=0.01)


def test_ringdown_record_too_short_fails():
    with pytest.raises(ValueError, match="cycles after the kick"):
        model.ringdown_figures(synthetic_record(cycles=200), model.KICK_STOP_NS)


def test_chain_figures_count_from_the_tone():
    record = synthetic_record(cycles=120)
    rising_edges = np.flatnonzero(record["rising"])
    # rising edges at 0, 5000, 10000 ... ns; the tone starts at 48.5 periods
    hit_cycles = [20, 60, 61, 75]
    record["hit"][rising_edges[hit_cycles]] = True
    record["detect"][rising_edges[80]:] = True
    record["v1"][rising_edges[70]] = -0.25
    figures = model.chain_figures(record, model.RELEASE_NS, model.TONE_START_NS)
    assert figures["quiet_hits"] == 1
    assert figures["first_hit_cycles"] == 60 - 48
    assert figures["latency_cycles"] == 80 - 48
    assert figures["v1_peak_mv"] == pytest.approx(250)


def test_chain_without_a_hit_gives_no_first_hit():
    figures = model.chain_figures(synthetic_record(cycles=120), model.RELEASE_NS, model.TONE_START_NS)
    assert "first_hit_cycles" not in figures and "latency_cycles" not in figures
    assert figures["quiet_hits"] == 0


def test_tone_amplitude_known_answer_and_wrong_frequency():
    time = np.arange(400) * PERIOD_NS + 2500
    samples = 0.05 + 0.03 * np.sin(2 * math.pi * 10e3 * time * 1e-9 + 0.7) + 0.01 * np.cos(2 * math.pi * 5e3 * time * 1e-9)
    assert model.tone_amplitude(time, samples, 10e3) == pytest.approx(0.03, rel=1e-6)
    assert model.tone_amplitude(time, samples, 5e3) == pytest.approx(0.01, rel=1e-6)
    assert model.tone_amplitude(time, samples, 7e3) < 0.001
    with pytest.raises(ValueError):
        model.tone_amplitude(time, samples[:-1], 10e3)


def resonance(frequency, peak=1.2, centre=10.02e3, q=50.0):
    detuning = 2 * q * (frequency - centre) / centre
    return peak / np.sqrt(1 + detuning ** 2)


def test_peak_gain_known_answer_in_both_orders():
    frequencies = np.linspace(9.92e3, 10.12e3, 5)
    gain, at = model.peak_gain(frequencies, resonance(frequencies))
    assert gain == pytest.approx(1.2, rel=1e-6)
    assert at == pytest.approx(10.02e3, rel=1e-6)
    assert model.peak_gain(frequencies[::-1], resonance(frequencies[::-1]))[0] == pytest.approx(gain, rel=1e-9)
    half, _ = model.peak_gain(frequencies, resonance(frequencies, peak=0.6))
    assert half == pytest.approx(0.6, rel=1e-6)


def test_peak_outside_the_sweep_or_bad_gains_fail():
    frequencies = np.linspace(9.6e3, 9.8e3, 5)
    with pytest.raises(ValueError, match="outside"):
        model.peak_gain(frequencies, resonance(frequencies))
    with pytest.raises(ValueError):
        model.peak_gain(frequencies, -resonance(frequencies))


def test_load_records_rejects_garbled_or_missing_channels(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0.001 1e-3 2e-3 0 0\n0 0 2500.001 1e-3 2e-3 1 0\n")
    (record,) = model.load_records(good, 1)
    assert record["hit"].tolist() == [False, True]
    assert record["rising"].tolist() == [True, False]
    with pytest.raises(ValueError, match="channel 1"):
        model.load_records(good, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0.001 1e-3 2e-3 0 0\n0 0 2500.001 nan 2e-3 1 0\n")
    short = tmp_path / "short.txt"
    short.write_text("0 1 0.001 1e-3 2e-3 0\n")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1 2500.001 1e-3 2e-3 0 0\n0 0 0.001 1e-3 2e-3 1 0\n")
    half_channel = tmp_path / "half_channel.txt"
    half_channel.write_text("0 1 0.001 1e-3 2e-3 0 0\n0.5 0 2500.001 1e-3 2e-3 1 0\n0 0 2500.001 1e-3 2e-3 1 0\n")
    flag = tmp_path / "flag.txt"
    flag.write_text("0 1 0.001 1e-3 2e-3 0 0\n0 0 2500.001 1e-3 2e-3 7 0\n")
    for path in (garbled, short, backwards, half_channel, flag, tmp_path / "missing.txt"):
        with pytest.raises((ValueError, FileNotFoundError)):
            model.load_records(path, 1)


def test_mismatch_sample_follows_the_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert not model.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not model.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model.mismatch_sample()
