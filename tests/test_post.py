import math

import numpy as np
import pytest

from ustab import array, measure, post, solver

VDD = 1.2
T = post.PERIOD_S


def clock(time):
    return np.where((time % T) < T / 2, VDD, 0.0)


def ringing_waves(q=50.0, ratio=20.0, cycles=241, release=6.5 * T, kick_start=26.25 * T, sign=1.0):
    """Step-free held samples of a known ring: out changes at rising edges, v1 at falling edges."""
    time = np.arange(0, cycles * T, T / 200)
    w0 = 2 * math.pi / (ratio * T)
    decay = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))

    def ring(instants, amplitude, phase):
        held = np.floor(instants / T) * T
        after = np.clip(held - kick_start, 0, None)
        return np.where(held > kick_start, sign * amplitude * np.exp(-decay * after) * np.cos(wd * after + phase), 0.0)

    kick = np.where((time >= kick_start) & (time < kick_start + T), post.KICK_V, 0.0)
    return {
        "time": time,
        "clk": clock(time),
        "clr": np.where(time < release, VDD, 0.0),
        "vin_source": VDD / 2 + kick,
        "vin": VDD / 2 + kick,
        "out": VDD / 2 + 0.002 + ring(time, 2e-3, 0.3),
        "v1": VDD / 2 - 0.001 + ring(time + T / 2, 7e-3, 1.9),
    }


def test_ringdown_recovers_known_q_and_f0():
    figures = post.ringdown(ringing_waves(q=50.0), VDD)
    assert figures["q"] == pytest.approx(50.0, rel=0.01)
    assert abs(figures["f0_error_pct"]) < 0.1
    assert figures["offset_out_mv"] == pytest.approx(2.0, abs=0.05)


def test_ringdown_tells_half_q_and_shifted_f0():
    assert post.ringdown(ringing_waves(q=25.0), VDD)["q"] == pytest.approx(25.0, rel=0.01)
    assert post.ringdown(ringing_waves(ratio=19.0), VDD)["f0_error_pct"] == pytest.approx(100 * (20 / 19 - 1), abs=0.1)


def test_ringdown_sign_of_ring_does_not_matter_but_growth_does():
    assert post.ringdown(ringing_waves(sign=-1.0), VDD)["q"] == pytest.approx(50.0, rel=0.01)
    assert post.ringdown(ringing_waves(q=-50.0), VDD)["q"] < 0


def test_ringdown_needs_the_whole_record():
    waves = ringing_waves(cycles=160)
    with pytest.raises(ValueError, match="cycles after the kick"):
        post.ringdown(waves, VDD)


def test_ringdown_needs_one_kick():
    waves = ringing_waves()
    waves["vin_source"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ValueError, match="kick"):
        post.ringdown(waves, VDD)


def test_kicked_ring_needs_one_kick():
    waves = ringing_waves()
    second = (waves["time"] >= 100.25 * T) & (waves["time"] < 101.25 * T)
    waves["vin_source"] = np.where(second, VDD / 2 + post.KICK_V, waves["vin_source"])
    with pytest.raises(ValueError, match="starts 2 and ends 2 times"):
        post.kicked_ring(waves, VDD)


def slope(vin, instants, step=1e-12):
    """dvin/dt times the clock period, by a central difference over a picosecond."""
    return (vin(instants + step) - vin(instants - step)) / (2 * step) * T


def filter_waves(vin, cycles, release=8.5 * T, gain=1.0):
    """Held out and v1 of the difference equations for vin (a function of time), scaled by gain."""
    time = np.arange(0, cycles * T, T / 100)
    rises = np.arange(math.ceil(release / T), cycles) * T
    ideal = measure.biquad_trajectory(post.realised_alphas(), vin(rises), slope(vin, rises))
    out_index = np.clip(np.searchsorted(rises + T / 4, time, side="right") - 1, 0, None)
    v1_index = np.clip(np.searchsorted(rises - 3 * T / 4, time, side="right") - 1, 0, rises.size - 1)
    started = time >= rises[0] + T / 4
    return time, {
        "out": VDD / 2 + np.where(started, gain * ideal["out"][out_index], 0.0),
        "v1": VDD / 2 + gain * ideal["v1"][v1_index],
    }


def tone(start, amplitude=0.1, cycles=20):
    return lambda t: np.where(t >= start, amplitude * np.sin(2 * math.pi * (t - start) / (cycles * T)), 0.0)


def hit_waves(first_hit_edge, tone_edge=48, cycles=200, release=8.5 * T, gain=1.0):
    start = tone_edge * T + T / 2
    time, filtered = filter_waves(tone(start), cycles, release, gain)
    hit = np.where(time >= first_hit_edge * T - T / 4, VDD, 0.0) if first_hit_edge else np.zeros_like(time)
    return {
        "time": time,
        "clk": clock(time),
        "clr": np.where(time < release, VDD, 0.0),
        "hit": hit,
        "mark": np.where(time >= start, 1.0, 0.0),
        "vin": VDD / 2 + tone(start)(time),
        "supply": np.full_like(time, -5e-6),
        **filtered,
    }


def test_chain_counts_cycles_from_the_tone():
    figures = post.chain(hit_waves(first_hit_edge=60), VDD)
    assert figures["first_hit_cycles"] == 12
    assert figures["power_uw"] == pytest.approx(6.0)
    assert figures["quiet_cycles"] == pytest.approx(40.0, abs=0.02)


def test_chain_hit_before_the_tone_is_negative():
    assert post.chain(hit_waves(first_hit_edge=20), VDD)["first_hit_cycles"] < 0


def test_chain_without_hit_prints_no_cycle_count():
    assert "first_hit_cycles" not in post.chain(hit_waves(first_hit_edge=0), VDD)


def test_chain_gain_against_the_difference_equations():
    assert post.chain(hit_waves(first_hit_edge=160), VDD)["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert post.chain(hit_waves(first_hit_edge=160, gain=2.0), VDD)["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert post.chain(hit_waves(first_hit_edge=160, gain=0.5), VDD)["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_chain_out_at_first_hit_and_v1_peak():
    waves = hit_waves(first_hit_edge=160)
    figures = post.chain(waves, VDD)
    rises = np.arange(9, 200) * T
    ideal = measure.biquad_trajectory(post.realised_alphas(), tone(48.5 * T)(rises), slope(tone(48.5 * T), rises))
    # the hit read before the edge at 160 T was decided on out as the ph1 from 159 T ended
    assert figures["first_hit_cycles"] == 112
    assert figures["out_hit_mv"] == pytest.approx(1e3 * ideal["out"][159 - 9], abs=0.01)
    assert figures["v1_peak_mv"] == pytest.approx(1e3 * np.max(np.abs(ideal["v1"][rises > 48.5 * T])), rel=0.01)
    assert figures["v1_peak_mv"] > 3 * figures["out_hit_mv"]


def test_chain_needs_the_power_window():
    with pytest.raises(ValueError, match="power window"):
        post.chain(hit_waves(first_hit_edge=120, cycles=140), VDD)


def test_reject_counts_hits_after_release_only():
    waves = hit_waves(first_hit_edge=0, cycles=240)
    waves["hit"] = np.where((waves["time"] > 3 * T) & (waves["time"] < 7 * T), VDD, 0.0)
    assert post.reject(waves, VDD) == {"false_hits": 0, "release_hits": 0}
    waves["hit"] = np.where((waves["time"] > 30 * T) & (waves["time"] < 33.5 * T), VDD, 0.0)
    assert post.reject(waves, VDD) == {"false_hits": 3, "release_hits": 3}
    waves["hit"] = np.where((waves["time"] > 130 * T) & (waves["time"] < 131.5 * T), VDD, 0.0)
    assert post.reject(waves, VDD) == {"false_hits": 1, "release_hits": 0}


def test_reject_needs_its_cycles():
    assert post.REJECT_CYCLES == 150
    with pytest.raises(ValueError, match="cycles after the release"):
        post.reject(hit_waves(first_hit_edge=0, cycles=post.REJECT_CYCLES - 20), VDD)
    assert post.reject(hit_waves(first_hit_edge=0, cycles=post.REJECT_CYCLES + 20), VDD)["false_hits"] >= 0


def kicked_waves(gain=1.0, cycles=241, release=6.5 * T, kick_start=26.25 * T, release_ring=0.0):
    def kick(t):
        return np.where((t >= kick_start) & (t < kick_start + T), post.KICK_V, 0.0)
    time, filtered = filter_waves(kick, cycles, release, gain)
    # a ring of the same poles from the release, held over each cycle
    pole = solver.response(post.realised_alphas())
    n = np.floor((time - release) / T)
    ring = np.where(n >= 1, release_ring * pole.r ** n * np.cos(n * pole.theta + 0.7), 0.0)
    filtered["out"] = filtered["out"] + ring
    return {"time": time, "clk": clock(time), "clr": np.where(time < release, VDD, 0.0),
            "vin_source": VDD / 2 + kick(time), "vin": VDD / 2 + kick(time), **filtered}


def test_ring_gain_against_the_difference_equations():
    figures = post.ringdown(kicked_waves(), VDD)
    assert figures["ring_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["q"] == pytest.approx(solver.response(post.realised_alphas()).q, rel=1e-3)
    assert figures["ring_ideal_mv"] == pytest.approx(figures["ring_out_mv"], rel=1e-3)
    assert post.ringdown(kicked_waves(gain=2.0), VDD)["ring_gain_db"] == pytest.approx(6.02, abs=0.01)
    assert post.ringdown(kicked_waves(gain=0.5), VDD)["ring_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_ring_of_the_release_is_taken_off():
    figures = post.ringdown(kicked_waves(release_ring=1e-3), VDD)
    # the release ring is given at the first fitted sample, 21 cycles on
    assert figures["release_ring_mv"] == pytest.approx(solver.response(post.realised_alphas()).r ** 21, rel=0.01)
    assert figures["ring_gain_db"] == pytest.approx(0.0, abs=0.05)


def test_ring_needs_cycles_before_the_kick():
    with pytest.raises(ValueError, match="between the release and the kick"):
        post.ringdown(kicked_waves(kick_start=12.25 * T), VDD)


def release_waves(runt=False, delay=5e-9):
    time = np.arange(0, 16e-6, 0.5e-9)
    clk = np.where(((time - 0.5e-6) % T) < T / 2, VDD, 0.0) * (time >= 0.5e-6)
    rst_n = np.where(time >= 8.0e-6, VDD, 0.0)
    clear = np.where(time < 13.0e-6 + delay, VDD, 0.0)
    if runt:
        clear = np.where((time >= 8.01e-6) & (time < 8.03e-6), VDD / 2 - 0.1, clear)
    return {"time": time, "clk": clk, "rst_n": rst_n, "clr": clear}


def test_release_clean_and_on_its_edge():
    assert post.release(release_waves(), VDD) == {"release_crossings": 2, "release_delay_ns": pytest.approx(5.0, abs=0.6)}
    assert post.release(release_waves(delay=40e-9), VDD)["release_delay_ns"] == pytest.approx(40.0, abs=0.6)


def test_release_runt_is_counted():
    figures = post.release(release_waves(runt=True), VDD)
    assert figures["release_crossings"] == 4
    # the runt is the first fall, 10 ns after the clk edge at 8.0 us
    assert figures["release_delay_ns"] == pytest.approx(10.0, abs=0.6)


def test_release_needs_one_reset_edge():
    waves = release_waves()
    waves["rst_n"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="rst_n"):
        post.release(waves, VDD)


def test_clear_set_again_after_release_fails():
    waves = hit_waves(first_hit_edge=160)
    waves["clr"] = np.where((waves["time"] > 100 * T) & (waves["time"] < 101 * T), VDD, waves["clr"])
    with pytest.raises(ValueError, match="set again"):
        post.chain(waves, VDD)


def test_short_names():
    waves = post.renamed({"time": 0, "v(xdut.clr)": 1, "i(vdd)": 2, "v(out)": 3})
    assert waves == {"time": 0, "clr": 1, "supply": 2, "out": 3}
    with pytest.raises(ValueError):
        post.renamed({"v(a.clr)": 1, "v(b.clr)": 2})


def test_main_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert post.main(["chain", str(tmp_path), "--vdd", "1.2"]) == 1
    (tmp_path / "chain.txt").write_text(" time v(clk)\n 0 oops\n")
    assert post.main(["chain", str(tmp_path), "--vdd", "1.2"]) == 1


def test_committed_array_is_the_generated_one():
    with open("ip/sc_array.sp") as committed:
        assert committed.read() == array.netlist(solver.capacitor_table())


def test_drawn_array_has_no_wire_loads():
    assert "cparasitic" not in array.netlist(solver.capacitor_table())


def test_startup_error_is_the_first_sample_against_the_settled_offset():
    waves = ringing_waves()
    assert post.ringdown(waves, VDD)["startup_error_mv"] < 0.05
    slow = (waves["time"] > 6.5 * T) & (waves["time"] < 8 * T)
    waves["out"] = np.where(slow, waves["out"] - 0.02, waves["out"])
    assert post.ringdown(waves, VDD)["startup_error_mv"] == pytest.approx(20.0, abs=0.05)
    waves["out"] = np.where(slow, waves["out"] + 0.04, waves["out"])
    assert post.ringdown(waves, VDD)["startup_error_mv"] == pytest.approx(20.0, abs=0.05)


def test_vin_slopes_known_ramp_and_tone():
    time = np.arange(0, 10 * T, T / 50)
    instants = np.arange(1, 9) * T
    for rate in (2e3, -2e3, 4e3):
        waves = {"time": time, "vin": VDD / 2 + rate * time}
        assert post.vin_slopes(waves, instants) == pytest.approx(np.full(8, rate * T), rel=1e-9)
    # a tone at f0: slope A w T cos(w t), within the eighth-period difference's sin(x)/x
    w = 2 * math.pi / (20 * T)
    waves = {"time": time, "vin": VDD / 2 + 0.1 * np.sin(w * time)}
    assert post.vin_slopes(waves, instants) == pytest.approx(0.1 * w * T * np.cos(w * instants), abs=2e-5)


def test_vin_slopes_ignore_a_kick_inside_ph1():
    time = np.arange(0, 10 * T, T / 200)
    kick = np.where((time >= 3.25 * T) & (time < 4.25 * T), post.KICK_V, 0.0)
    slopes = post.vin_slopes({"time": time, "vin": VDD / 2 + kick}, np.arange(1, 9) * T)
    assert np.all(slopes == 0)


def test_vin_slopes_need_the_record_around_each_instant():
    time = np.arange(0, 10 * T, T / 50)
    with pytest.raises(ValueError, match="leave the record"):
        post.vin_slopes({"time": time, "vin": np.full_like(time, VDD / 2)}, np.array([T / 16, 5 * T]))
    with pytest.raises(ValueError):
        post.vin_slopes({"time": time, "vin": np.full(3, VDD / 2)}, np.array([5 * T]))


def test_trajectory_reads_the_slope_only_through_the_lag():
    vin = 0.1 * np.sin(2 * math.pi * np.arange(200) / 20)
    rates = 0.1 * 2 * math.pi / 20 * np.cos(2 * math.pi * np.arange(200) / 20)
    lagged = post.realised_alphas()
    plain = {name: value for name, value in lagged.items() if name != solver.LAG_NAME}
    assert np.array_equal(measure.biquad_trajectory(plain, vin, rates)["out"], measure.biquad_trajectory(plain, vin)["out"])
    # with the lag the build-up is larger, by about the twelfth that the gain coefficient gains
    grown = measure.biquad_trajectory(lagged, vin, rates)["out"]
    still = measure.biquad_trajectory(lagged, vin)["out"]
    assert 1.04 < np.max(np.abs(grown[-20:])) / np.max(np.abs(still[-20:])) < 1.14
    with pytest.raises(ValueError, match="slope"):
        measure.biquad_trajectory(lagged, vin, rates[:-1])
    with pytest.raises(ValueError, match="slope"):
        measure.biquad_trajectory(lagged, vin, np.where(np.arange(200) == 7, np.nan, rates))


def gain_waves(gain=1.0, cycles=1260, amplitude=0.1):
    start = 48 * T + T / 2
    time, filtered = filter_waves(tone(start, amplitude), cycles, 8.5 * T, gain)
    return {"time": time, "clk": clock(time), "clr": np.where(time < 8.5 * T, VDD, 0.0),
            "hit": np.where(time >= 170 * T - T / 4, VDD, 0.0), "mark": np.where(time >= start, 1.0, 0.0),
            "vin": VDD / 2 + tone(start, amplitude)(time), **filtered}


def test_gain_run_against_the_tone_and_the_equations():
    figures = post.gain_run(gain_waves(), VDD)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["out_over_vin_db"] == pytest.approx(figures["ideal_over_vin_db"], abs=0.01)
    # 1200 cycles is near four time constants, so the equations reach within about 0.2 dB of their peak
    assert -0.5 < figures["ideal_over_vin_db"] < 0.2
    assert figures["first_hit_cycles"] == 122
    doubled = post.gain_run(gain_waves(gain=2.0), VDD)
    assert doubled["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert doubled["out_over_vin_db"] == pytest.approx(figures["out_over_vin_db"] + 6.02, abs=0.01)
    assert doubled["v1_peak_mv"] == pytest.approx(2 * figures["v1_peak_mv"], rel=0.01)
    # half the tone: the same gain against the tone, half the swing of v1
    half = post.gain_run(gain_waves(amplitude=0.05), VDD)
    assert half["out_over_vin_db"] == pytest.approx(figures["out_over_vin_db"], abs=0.01)
    assert half["v1_peak_mv"] == pytest.approx(figures["v1_peak_mv"] / 2, rel=0.01)


def test_gain_run_needs_1200_cycles_of_the_tone():
    with pytest.raises(ValueError, match="1200 are needed"):
        post.gain_run(gain_waves(cycles=1200), VDD)
