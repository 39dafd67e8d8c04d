import math

import numpy as np
import pytest

from ustab import array, post, solver

VDD = 1.2
T = post.PERIOD_S


def clock(time):
    return np.where((time % T) < T / 2, VDD, 0.0)


def ringing_waves(q=50.0, ratio=20.0, cycles=240, release=8.5 * T, kick_start=12 * T, sign=1.0):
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
    waves = ringing_waves(cycles=150)
    with pytest.raises(ValueError, match="cycles after the kick"):
        post.ringdown(waves, VDD)


def test_ringdown_needs_one_kick():
    waves = ringing_waves()
    waves["vin_source"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ValueError, match="kick"):
        post.ringdown(waves, VDD)


def hit_waves(first_hit_edge, tone_edge=48, cycles=270, release=8.5 * T):
    time = np.arange(0, cycles * T, T / 100)
    hit = np.where(time >= first_hit_edge * T - T / 4, VDD, 0.0) if first_hit_edge else np.zeros_like(time)
    return {
        "time": time,
        "clk": clock(time),
        "clr": np.where(time < release, VDD, 0.0),
        "hit": hit,
        "mark": np.where(time >= tone_edge * T + T / 2, 1.0, 0.0),
        "supply": np.full_like(time, -5e-6),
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


def test_reject_counts_hits_after_release_only():
    waves = hit_waves(first_hit_edge=0)
    waves["hit"] = np.where((waves["time"] > 3 * T) & (waves["time"] < 7 * T), VDD, 0.0)
    assert post.reject(waves, VDD)["false_hits"] == 0
    waves["hit"] = np.where((waves["time"] > 30 * T) & (waves["time"] < 33.5 * T), VDD, 0.0)
    assert post.reject(waves, VDD)["false_hits"] == 3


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
    slow = (waves["time"] > 8.5 * T) & (waves["time"] < 10 * T)
    waves["out"] = np.where(slow, waves["out"] - 0.02, waves["out"])
    assert post.ringdown(waves, VDD)["startup_error_mv"] == pytest.approx(20.0, abs=0.05)
    waves["out"] = np.where(slow, waves["out"] + 0.04, waves["out"])
    assert post.ringdown(waves, VDD)["startup_error_mv"] == pytest.approx(20.0, abs=0.05)
