"""Figures of the real-number model of ustab4 (model/ustab4_model.sv) with parameters from block
simulations.

python3 -m ustab.model4 [FOLDER]

Runs under signoff as the command of bench model4: ustab.characterise simulates both sections in
place in the cascade at the run's corner and sample, Icarus runs the model, and the figures are
printed as name = value.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ustab import characterise, model

ROOT = model.ROOT
CASCADE = model.Testbench("ustab4_model_tb",
                          (ROOT / "model" / "biquad_model.sv", ROOT / "model" / "ustab4_model.sv",
                           ROOT / "rtl" / "hit_counter.sv", ROOT / "model" / "ustab4_model_tb.sv"),
                          ("v1_first", "mid", "v1", "out"))
SECTIONS = ("section1", "section2")
WINDOW_CYCLES = 20
# as the ringdown bench, 210 cycles fitted after a kick that ends at 27.25 periods
RINGDOWN_CYCLES = 241

# Out's envelope under the tone is 1 - (1 + n/tau) exp(-n/tau) with tau near 318 cycles, at 96% of its
# end after 1600 cycles and 99% after 2000, so the windows are taken between the two.
SETTLED_CYCLES = 1600
TONE_CYCLES = 2000

# The cascade's start transient dies as (1 + n/tau) exp(-n/tau), 1.3% after 2000 cycles, so the
# tones are read over the 400 cycles after that, as the model of one section reads its own.
SWEEP_CYCLES = model.SWEEP_CYCLES
SWEEP_WINDOW_CYCLES = model.SWEEP_WINDOW_CYCLES


def least_window_hits(record, tone_ns, first_cycle=SETTLED_CYCLES, last_cycle=TONE_CYCLES, window=WINDOW_CYCLES):
    """Least count of hits in any run of window rising edges among the first_cycle-th to the
    last_cycle-th after the tone's start (the k-th rising edge after it is cycle k)."""
    if not 1 <= first_cycle <= last_cycle - window + 1:
        raise ValueError(f"cycles {first_cycle} to {last_cycle} hold no window of {window}")
    rises = model.edges(record, True)
    hits = rises["hit"][rises["time_ns"] > tone_ns]
    if hits.size < last_cycle:
        raise ValueError(f"the record holds {hits.size} cycles after the tone, {last_cycle} are needed")
    chosen = hits[first_cycle - 1:last_cycle].astype(int)
    counts = np.convolve(chosen, np.ones(window, dtype=int), mode="valid")
    return int(counts.min())


def cascade_peak(frequencies_hz, gains):
    """Peak gain of two near-equal resonances in cascade, and its frequency, from gains about it:
    the square root of the cascade's gain is taken as one section's, whose peak model.peak_gain
    finds."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("the gains must be finite and positive")
    peak, at = model.peak_gain(frequencies_hz, np.sqrt(gains))
    return peak * peak, at


def section_ringdowns(folder, sections):
    """q and f0_error_pct of each section, each from the ring-down of ustab's model on its own
    parameters, as bench model takes them."""
    folder = Path(folder)
    stimulus = model.Stimulus(reset_ns=model.RINGDOWN_RESET_NS, kick_start_ns=model.KICK_START_NS,
                              kick_stop_ns=model.KICK_STOP_NS, kick_v=model.KICK_V)
    result = {}
    for name, parameters in zip(SECTIONS, sections):
        # ustab's model holds the comparator, which the ring-down does not read; section 1 lends it
        # section 2's trip point
        alone = dict(parameters)
        alone.setdefault("trip", sections[-1]["trip"])
        path = folder / f"{name}_alone.txt"
        characterise.write_parameters(alone, path)
        (record,) = model.run(folder, path, [stimulus], RINGDOWN_CYCLES, f"{name}_ringdown")
        for key, value in model.ringdown_figures(record, model.KICK_STOP_NS).items():
            result[f"{name}_{key}"] = value
    return result


def chain_figures(record, release_ns, tone_ns):
    """The chain's figures of model.chain_figures on out, the least window hits at full build-up,
    and the peaks of mid and of each section's v1 after the tone."""
    figures = model.chain_figures(record, release_ns, tone_ns)
    figures["v1_second_peak_mv"] = figures.pop("v1_peak_mv")
    figures["window_hits"] = least_window_hits(record, tone_ns)
    after = record["time_ns"] > tone_ns
    figures["mid_peak_mv"] = float(np.max(np.abs(record["mid"][after]))) * 1e3
    figures["v1_first_peak_mv"] = float(np.max(np.abs(record["v1_first"][after]))) * 1e3
    return figures


def tone_figures(folder, files, f0_hz, q, sweep=True):
    """The chain's tone and the sweep in one run: five tones about the sections' pole, 1/(2Q) apart,
    and one at f0/2, each read on out over the last cycles. Without sweep, the chain's tone alone."""
    width = f0_hz / (2 * q)
    frequencies = [f0_hz + width * (index - (model.SWEEP_POINTS - 1) / 2) for index in range(model.SWEEP_POINTS)]
    frequencies.append(model.F0_HZ / 2)
    chain = model.Stimulus(reset_ns=model.CHAIN_RESET_NS, tone_start_ns=model.TONE_START_NS, tone_hz=model.F0_HZ,
                           tone_v=model.TONE_V)
    tones = [model.Stimulus(reset_ns=model.CHAIN_RESET_NS, tone_start_ns=model.RELEASE_NS, tone_hz=frequency,
                            tone_v=model.TONE_V) for frequency in frequencies]
    chain_cycles = int(model.TONE_START_NS / model.PERIOD_NS) + TONE_CYCLES + 1
    if not sweep:
        (record,) = model.run(folder, files, [chain], chain_cycles, "tones", testbench=CASCADE)
        return chain_figures(record, model.RELEASE_NS, model.TONE_START_NS)
    records = model.run(folder, files, [chain, *tones], max(SWEEP_CYCLES, chain_cycles), "tones", testbench=CASCADE)
    result = chain_figures(records[0], model.RELEASE_NS, model.TONE_START_NS)

    window_ns = (SWEEP_CYCLES - SWEEP_WINDOW_CYCLES) * model.PERIOD_NS
    gains = []
    for frequency, record in zip(frequencies, records[1:]):
        falls = model.edges(record, False)
        read = falls["time_ns"] >= window_ns
        gains.append(model.tone_amplitude(falls["time_ns"][read], falls["out"][read], frequency) / model.TONE_V)
    peak, _ = cascade_peak(frequencies[:model.SWEEP_POINTS], gains[:model.SWEEP_POINTS])
    result["gain_db"] = 20 * math.log10(peak)
    result["atten_db"] = 20 * math.log10(peak / gains[-1])
    return result


def figures(folder, sections, sweep=True):
    folder = Path(folder)
    files = {}
    for name, parameters in zip(SECTIONS, sections):
        files[name] = folder / f"{name}.txt"
        characterise.write_parameters(parameters, files[name])
    result = section_ringdowns(folder, sections)
    result["section2_f0_hz"] = model.F0_HZ * (1 + result["section2_f0_error_pct"] / 100)
    qs = [result[f"{name}_q"] for name in SECTIONS]
    # a ring that grows has no steady tone to measure
    if min(qs) > 0:
        f0_hz = model.F0_HZ * (1 + np.mean([result[f"{name}_f0_error_pct"] for name in SECTIONS]) / 100)
        result.update(tone_figures(folder, files, f0_hz, float(np.mean(qs)), sweep))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.model4", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (args.folder and header and netlist):
            raise model.ModelError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
        sections = characterise.characterise_cascade(args.folder, header, netlist)
        result = figures(args.folder, sections, sweep=not model.mismatch_sample())
    except (OSError, ValueError, characterise.CharacteriseError, model.ModelError) as error:
        sys.stderr.write(f"ustab.model4: {error}\n")
        return 1
    for name, parameters in zip(SECTIONS, sections):
        for key, value in parameters.items():
            print(f"{name}_{key} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if model.mismatch_sample():
        print("gain_db and atten_db are taken at the corners only, since no row reads them over the mismatch set")
    if "first_hit_cycles" not in result and "quiet_hits" not in result:
        print("a section's ring grows (Q below 0), so the tone figures have no value")
    else:
        if "first_hit_cycles" not in result:
            print("no comparator hit after the tone started, so first_hit_cycles has no value")
        if "latency_cycles" not in result:
            print(f"detect never rose after the tone started (hits_needed {model.HITS_NEEDED}), "
                  "so latency_cycles has no value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
