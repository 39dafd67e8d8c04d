"""Figures of the ringdown, chain, reject, comparator and gain_run testbenches, read from the waveforms that each deck writes.

python3 -m ustab.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The supply comes from $SIGNOFF_VDD, else --vdd.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ustab import fit, measure, solver

PERIOD_S = 5e-6
RATIO = 20
KICK_V = 0.35
FIT_CYCLES = 10 * RATIO + 10
POWER_CYCLES = 100
PRE_KICK_CYCLES = 15
# out's largest swing under the f0/2 tone falls in the first 40 cycles after the release and shrinks
# after (4.3, 3.9 and 3.1 mV at most in cycles 1 to 40, 41 to 150 and 151 to 220 at tt, reject at
# 3cf3030), so 150 cycles hold the worst of it
REJECT_CYCLES = 150
RELEASE_CYCLES = 40
GAIN_RUN_CYCLES = 1200

# out is read this long before the falling clk edge that ends ph1, and v1 before the rising edge
SAMPLE_MARGIN_S = 100e-9


def renamed(waves):
    """v(xdut.clr) becomes clr, and the supply's branch current i(vdd) becomes supply."""
    names = {name: "supply" if name == "i(vdd)" else re.sub(r"^v\((.*)\)$", r"\1", name).split(".")[-1] for name in waves}
    if len(set(names.values())) != len(names):
        raise ValueError(f"two vectors share a short name among {sorted(waves)}")
    return {names[name]: values for name, values in waves.items()}


def release_time(waves, vdd):
    falls = measure.edges(waves["time"], waves["clr"], vdd / 2, rising=False)
    if not falls.size:
        raise ValueError("the clear is never released")
    rises = measure.edges(waves["time"], waves["clr"], vdd / 2, rising=True)
    if falls.size > 1 or np.any(rises > falls[0]):
        raise ValueError(f"the clear is released {falls.size} times and set again {np.count_nonzero(rises > falls[0])} times")
    return float(falls[0])


def marker_time(waves):
    rises = measure.edges(waves["time"], waves["mark"], 0.5, rising=True)
    if rises.size != 1:
        raise ValueError(f"the bench marker rises {rises.size} times, expected once")
    return float(rises[0])


def realised_alphas():
    """Ratios of the drawn array with the wiring of its extraction (ustab/wiring_table.py) and OTA1's
    lag (solver.OTA1_LAG): the network whose difference equations ringdown, chain and gain_run set the
    extracted core against."""
    table = solver.capacitor_table()
    return solver.wired_alphas({entry.name: entry.value_ff for entry in table}, solver.extracted_wiring(),
                               solver.OTA1_LAG)


def vin_slopes(waves, instants):
    """vin's slope at each instant times the clock period, from vin an eighth of a period either side,
    where no phase edge falls (the kick's edges sit a quarter period after a rising edge)."""
    time, vin = waves["time"], waves["vin"]
    after = measure.sample_at(time, vin, instants + PERIOD_S / 8)
    before = measure.sample_at(time, vin, instants - PERIOD_S / 8)
    return (after - before) * 4


def ideal_response(waves, vdd, release_s):
    """Difference-equation response to vin as sampled at every rising clk edge after the release.

    Returns the rising edges, the falling edge that ends the ph1 after each, and the ideal out and
    v1 (from vcm) at those instants.
    """
    time = waves["time"]
    rises = measure.edges(time, waves["clk"], vdd / 2, rising=True)
    falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    rises = rises[rises > release_s]
    rises = rises[rises + PERIOD_S / 2 < time[-1]]
    following = falls[np.searchsorted(falls, rises)] if rises.size and falls.size and falls[-1] > rises[-1] else None
    if following is None or rises.size < 2:
        raise ValueError("the record holds no whole clock cycle after the release")
    vin = measure.sample_at(time, waves["vin"], rises) - vdd / 2
    trajectory = measure.biquad_trajectory(realised_alphas(), vin, vin_slopes(waves, rises))
    return rises, following, trajectory


def ringdown_samples(waves, vdd, kick_end_s, cycles):
    """out at the end of each ph1 and v1 at the end of each ph2, from the first full cycle after the kick."""
    time = waves["time"]
    rises = measure.edges(time, waves["clk"], vdd / 2, rising=True)
    falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    start = rises[rises > kick_end_s + PERIOD_S / 4]
    if start.size < cycles + 1:
        raise ValueError(f"the record holds {max(start.size - 1, 0)} cycles after the kick, {cycles} are needed")
    first = start[0]
    falls = falls[falls > first][:cycles]
    rises = rises[rises > first][:cycles]
    if falls.size < cycles or rises.size < cycles:
        raise ValueError("the record ends before the last sample")
    return {
        "out": measure.sample_at(time, waves["out"], falls - SAMPLE_MARGIN_S),
        "v1": measure.sample_at(time, waves["v1"], rises - SAMPLE_MARGIN_S),
    }


def kicked_ring(waves, vdd):
    """Start and end of the one kick, the samples of the FIT_CYCLES after it and their fit."""
    time = waves["time"]
    kick_start = measure.edges(time, waves["vin_source"], vdd / 2 + KICK_V / 2, rising=True)
    kick_end = measure.edges(time, waves["vin_source"], vdd / 2 + KICK_V / 2, rising=False)
    if kick_end.size != 1 or kick_start.size != 1:
        raise ValueError(f"the kick starts {kick_start.size} and ends {kick_end.size} times, expected once")
    samples = ringdown_samples(waves, vdd, float(kick_end[0]), FIT_CYCLES)
    return float(kick_start[0]), float(kick_end[0]), samples, fit.fit_ringdown(samples, PERIOD_S)


def ringdown(waves, vdd):
    time = waves["time"]
    kick_start, kick_end, _, result = kicked_ring(waves, vdd)
    release = release_time(waves, vdd)
    falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    after = falls[falls > release + PERIOD_S / 4]
    if not after.size or after[0] > kick_end - PERIOD_S:
        raise ValueError("no full cycle between the release of the clear and the kick")
    first_out = float(measure.sample_at(time, waves["out"], after[:1] - SAMPLE_MARGIN_S)[0])
    f0_nominal = 1 / (PERIOD_S * RATIO)

    # The release leaves a ring of its own with the same poles. It is fitted over the cycles before
    # the kick and taken off, so that the ring's amplitude is the kick's alone.
    rises = measure.edges(time, waves["clk"], vdd / 2, rising=True)
    first_fall = falls[falls > rises[rises > kick_end + PERIOD_S / 4][0]][0]
    before = after[1:][after[1:] - SAMPLE_MARGIN_S < kick_start]
    if before.size < PRE_KICK_CYCLES:
        raise ValueError(f"{before.size} cycles between the release and the kick, {PRE_KICK_CYCLES} are needed")
    _, release_ring = result.ring_phasor(measure.sample_at(time, waves["out"], before - SAMPLE_MARGIN_S),
                                         np.round((before - first_fall) / PERIOD_S))
    kick_ring = result.phasors["out"] - release_ring

    # the ideal ring comes from the same vin samples and goes through the same fit
    edges, _, ideal = ideal_response(waves, vdd, release)
    start = int(np.flatnonzero(edges > kick_end + PERIOD_S / 4)[0])
    if start + 1 + FIT_CYCLES > edges.size:
        raise ValueError("the record ends before the last ideal sample")
    ideal_fit = fit.fit_ringdown({"out": ideal["out"][start:start + FIT_CYCLES],
                                  "v1": ideal["v1"][start + 1:start + 1 + FIT_CYCLES]}, PERIOD_S)
    return {
        "f0_error_pct": (result.f0_hz / f0_nominal - 1) * 100,
        "q": result.q,
        "fit_residual_pct": result.relative_residual * 100,
        "ring_out_mv": abs(kick_ring) * 1e3,
        "ring_v1_mv": result.amplitudes["v1"] * 1e3,
        "release_ring_mv": abs(release_ring) * 1e3,
        "offset_out_mv": (result.offsets["out"] - vdd / 2) * 1e3,
        "startup_error_mv": abs(first_out - result.offsets["out"]) * 1e3,
        "ring_ideal_mv": ideal_fit.amplitudes["out"] * 1e3,
        "ring_gain_db": 20 * math.log10(abs(kick_ring) / ideal_fit.amplitudes["out"]),
    }


@dataclass(frozen=True)
class Buildup:
    """out from the tone start against the difference equations.

    rises are the rising clk edges after the release and falls the falling edges that end the ph1
    after each; after marks the rises after the tone starts. out is out at the end of each ph1 after
    the tone starts and ideal_out the same of the equations, gain_db their ratio over each f0 period
    and first_hit the cycle of the first hit (measure.first_hit_cycle, None without a hit).
    """

    release: float
    tone: float
    rises: np.ndarray
    falls: np.ndarray
    after: np.ndarray
    out: np.ndarray
    ideal_out: np.ndarray
    gain_db: np.ndarray
    first_hit: int | None


def buildup(waves, vdd):
    time, release, tone = waves["time"], release_time(waves, vdd), marker_time(waves)
    first = measure.first_hit_cycle(time, waves["hit"], waves["clk"], vdd, release, tone, PERIOD_S)
    rises, falls, ideal = ideal_response(waves, vdd, release)
    after = rises > tone
    out = measure.sample_at(time, waves["out"], falls[after] - SAMPLE_MARGIN_S)
    ideal_out = ideal["out"][after]
    return Buildup(release=release, tone=tone, rises=rises, falls=falls, after=after, out=out, ideal_out=ideal_out,
                   gain_db=measure.gain_ratios_db(out, ideal_out, RATIO), first_hit=first)


def chain(waves, vdd):
    """The record runs from the start until a few cycles after the first hit."""
    time = waves["time"]
    build = buildup(waves, vdd)
    stop = build.tone + POWER_CYCLES * PERIOD_S
    if stop > time[-1]:
        raise ValueError(f"the record ends {(time[-1] - build.tone) / PERIOD_S:.1f} cycles after the tone starts, "
                         f"{POWER_CYCLES} are needed for the power window")
    figures = {
        "quiet_cycles": round((build.tone - build.release) / PERIOD_S, 2),
        "power_uw": measure.mean_power(time, waves["supply"], vdd, build.tone, stop, source_branch=True) * 1e6,
        "gain_db": float(np.median(build.gain_db)),
        "gain_first_db": float(build.gain_db[0]),
        "gain_last_db": float(build.gain_db[-1]),
    }
    # out's offset before the tone, from which out_hit_mv is read
    rises, falls, after = build.rises, build.falls, build.after
    quiet = (rises > build.release + PERIOD_S) & ~after
    offset = float(np.mean(measure.sample_at(time, waves["out"], falls[quiet] - SAMPLE_MARGIN_S))) if quiet.any() else vdd / 2
    v1 = measure.sample_at(time, waves["v1"], np.concatenate([rises[after], falls[after]]) - SAMPLE_MARGIN_S)
    figures["v1_peak_mv"] = float(np.max(np.abs(v1 - vdd / 2))) * 1e3

    first = build.first_hit
    if first is None:
        print("no comparator hit after the clear was released, so first_hit_cycles has no value")
    else:
        figures["first_hit_cycles"] = first
        if first >= 2:
            # the decision sampled at the first-th edge was taken on out as the ph1 before it ended
            figures["out_hit_mv"] = float(build.out[first - 2] - offset) * 1e3
    return figures


def reject(waves, vdd):
    time, release = waves["time"], release_time(waves, vdd)
    stop = release + REJECT_CYCLES * PERIOD_S
    if stop > time[-1]:
        raise ValueError(f"the record ends {(time[-1] - release) / PERIOD_S:.1f} cycles after the release, "
                         f"{REJECT_CYCLES} are needed")
    return {
        "false_hits": measure.hit_count(time, waves["hit"], waves["clk"], vdd, release, stop),
        "release_hits": measure.hit_count(time, waves["hit"], waves["clk"], vdd, release,
                                          release + RELEASE_CYCLES * PERIOD_S),
    }


def gain_run(waves, vdd):
    """The long tone run: out and v1 over 1200 cycles of the tone against the tone and the equations.

    out_over_vin_db is out's half peak-to-peak swing over the last f0 periods (the last 5%) against
    vin's over the same periods, and ideal_over_vin_db the same for the difference equations.
    """
    time = waves["time"]
    build = buildup(waves, vdd)
    tone_cycles = int(np.count_nonzero(build.after))
    if tone_cycles < GAIN_RUN_CYCLES:
        raise ValueError(f"the record holds {tone_cycles} cycles of the tone, {GAIN_RUN_CYCLES} are needed")
    edges = build.rises[build.after]
    vin = measure.sample_at(time, waves["vin"], edges)
    blocks = GAIN_RUN_CYCLES // RATIO
    tail = slice((blocks - blocks // 20) * RATIO, blocks * RATIO)
    swing = measure.period_amplitudes(vin[tail], RATIO)
    v1 = measure.sample_at(time, waves["v1"], edges - SAMPLE_MARGIN_S)
    figures = {
        "tone_cycles": tone_cycles,
        "out_over_vin_db": float(20 * np.log10(np.mean(measure.period_amplitudes(build.out[tail], RATIO))
                                               / np.mean(swing))),
        "ideal_over_vin_db": float(20 * np.log10(np.mean(measure.period_amplitudes(build.ideal_out[tail], RATIO))
                                                 / np.mean(swing))),
        "gain_db": float(np.median(build.gain_db)),
        "gain_last_db": float(build.gain_db[blocks - 1]),
        "v1_peak_mv": float(np.max(np.abs(v1 - vdd / 2))) * 1e3,
    }
    if build.first_hit is not None:
        figures["first_hit_cycles"] = build.first_hit
    return figures


RELEASE_CASES = ("release_early", "release_on", "release_late")


def release(waves, vdd):
    """Crossings of clr through 20% and 80% of vdd after rst_n rises, and the delay of its fall.

    A clean release crosses each level once, falling, and lands just after a falling clk edge.
    """
    time = waves["time"]
    rises = measure.edges(time, waves["rst_n"], vdd / 2, rising=True)
    if rises.size != 1:
        raise ValueError(f"rst_n rises {rises.size} times, expected once")
    after = time >= rises[0]
    if np.count_nonzero(after) < 2:
        raise ValueError("the record ends as rst_n rises")
    clear = waves["clr"][after]
    crossings = sum(measure.edges(time[after], clear, level * vdd, rising=rising).size
                    for level in (0.2, 0.8) for rising in (True, False))
    falls = measure.edges(time[after], clear, vdd / 2, rising=False)
    if not falls.size:
        raise ValueError("the clear is never released")
    clock_falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    before = clock_falls[clock_falls <= falls[0]]
    if not before.size:
        raise ValueError("the clear opens before the first falling clk edge")
    return {"release_crossings": crossings, "release_delay_ns": float(falls[0] - before[-1]) * 1e9}


def comparator(folder, vdd):
    figures = []
    for case in RELEASE_CASES:
        waves = renamed(measure.load_waveforms(Path(folder) / f"{case}.txt"))
        figures.append(release(waves, vdd))
    return figures


BENCHES = {"ringdown": ringdown, "chain": chain, "reject": reject, "gain_run": gain_run}
FOLDER_BENCHES = {"comparator": comparator}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.post", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted({**BENCHES, **FOLDER_BENCHES}))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("give the run folder and vdd, or run under signoff")
    try:
        if args.bench in FOLDER_BENCHES:
            groups = FOLDER_BENCHES[args.bench](args.folder, float(args.vdd))
        else:
            waves = renamed(measure.load_waveforms(Path(args.folder) / f"{args.bench}.txt"))
            groups = [BENCHES[args.bench](waves, float(args.vdd))]
    except (OSError, KeyError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for figures in groups:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
