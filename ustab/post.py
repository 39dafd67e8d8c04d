"""Figures of the ringdown, chain and reject testbenches, read from the waveforms that each deck writes.

python3 -m ustab.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The supply comes from $SIGNOFF_VDD, else --vdd.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ustab import fit, measure

PERIOD_S = 5e-6
RATIO = 20
KICK_V = 0.35
FIT_CYCLES = 10 * RATIO + 10
TONE_CYCLES = 220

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
    return float(falls[0])


def marker_time(waves):
    rises = measure.edges(waves["time"], waves["mark"], 0.5, rising=True)
    if rises.size != 1:
        raise ValueError(f"the bench marker rises {rises.size} times, expected once")
    return float(rises[0])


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


def ringdown(waves, vdd):
    kick_end = measure.edges(waves["time"], waves["vin_source"], vdd / 2 + KICK_V / 2, rising=False)
    if kick_end.size != 1:
        raise ValueError(f"the kick ends {kick_end.size} times, expected once")
    samples = ringdown_samples(waves, vdd, float(kick_end[0]), FIT_CYCLES)
    result = fit.fit_ringdown(samples, PERIOD_S)
    release = release_time(waves, vdd)
    falls = measure.edges(waves["time"], waves["clk"], vdd / 2, rising=False)
    after = falls[falls > release + PERIOD_S / 4]
    if not after.size or after[0] > kick_end[0] - PERIOD_S:
        raise ValueError("no full cycle between the release of the clear and the kick")
    first_out = float(measure.sample_at(waves["time"], waves["out"], after[:1] - SAMPLE_MARGIN_S)[0])
    f0_nominal = 1 / (PERIOD_S * RATIO)
    return {
        "f0_error_pct": (result.f0_hz / f0_nominal - 1) * 100,
        "q": result.q,
        "fit_residual_pct": result.relative_residual * 100,
        "ring_out_mv": result.amplitudes["out"] * 1e3,
        "ring_v1_mv": result.amplitudes["v1"] * 1e3,
        "offset_out_mv": (result.offsets["out"] - vdd / 2) * 1e3,
        "startup_error_mv": abs(first_out - result.offsets["out"]) * 1e3,
    }


def chain(waves, vdd):
    time, release, tone = waves["time"], release_time(waves, vdd), marker_time(waves)
    first = measure.first_hit_cycle(time, waves["hit"], waves["clk"], vdd, release, tone, PERIOD_S)
    stop = tone + TONE_CYCLES * PERIOD_S
    figures = {
        "quiet_cycles": round((tone - release) / PERIOD_S, 2),
        "tone_hits": measure.hit_count(time, waves["hit"], waves["clk"], vdd, tone, stop),
        "power_uw": measure.mean_power(time, waves["supply"], vdd, tone, stop, source_branch=True) * 1e6,
    }
    if first is None:
        print("no comparator hit after the clear was released, so first_hit_cycles has no value")
    else:
        figures["first_hit_cycles"] = first
    return figures


def reject(waves, vdd):
    time, release = waves["time"], release_time(waves, vdd)
    return {"false_hits": measure.hit_count(time, waves["hit"], waves["clk"], vdd, release, float(time[-1]))}


BENCHES = {"ringdown": ringdown, "chain": chain, "reject": reject, "reject_release": reject}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.post", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("give the run folder and vdd, or run under signoff")
    try:
        waves = renamed(measure.load_waveforms(Path(args.folder) / f"{args.bench}.txt"))
        figures = BENCHES[args.bench](waves, float(args.vdd))
    except (OSError, KeyError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
