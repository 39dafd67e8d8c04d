"""Figures of the real-number model (model/ustab_model.sv) with parameters from block simulations.

python3 -m ustab.model [FOLDER]

Runs under signoff as the command of bench model: ustab.characterise simulates the blocks at the
run's corner and sample, Icarus runs the model, and the figures are printed as name = value.
"""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ustab import characterise, fit, post

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "biquad_model.sv", ROOT / "model" / "ustab_model.sv", ROOT / "rtl" / "hit_counter.sv",
           ROOT / "model" / "ustab_model_tb.sv"]

PERIOD_NS = post.PERIOD_S * 1e9
FS_HZ = 1e9 / PERIOD_NS
F0_HZ = FS_HZ / post.RATIO
FIT_CYCLES = post.FIT_CYCLES
TONE_V = 0.1
THRESHOLD_V = 0.03
# hits in the 20-cycle window that the datasheet recommends
HITS_NEEDED = 4

# ring-down as benches/ringdown.sp, without its supply ramp
RINGDOWN_RESET_NS = 5.75 * PERIOD_NS
KICK_START_NS = 26.25 * PERIOD_NS
KICK_STOP_NS = 27.25 * PERIOD_NS
KICK_V = post.KICK_V

# the chain's tone, as benches/chain.sp, run on through the tone's whole build-up
CHAIN_RESET_NS = 7.75 * PERIOD_NS
RELEASE_NS = 8.5 * PERIOD_NS
TONE_START_NS = 48.5 * PERIOD_NS
BUILD_UP_CYCLES = 2000

# tones for the peak gain and the attenuation, each read over the last cycles of its run
SWEEP_CYCLES = 2400
SWEEP_WINDOW_CYCLES = 400
SWEEP_POINTS = 5
NEVER_NS = 1e15


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Stimulus:
    reset_ns: float
    tone_start_ns: float = NEVER_NS
    tone_stop_ns: float = NEVER_NS
    tone_hz: float = 0.0
    tone_v: float = 0.0
    kick_start_ns: float = NEVER_NS
    kick_stop_ns: float = NEVER_NS
    kick_v: float = 0.0

    def row(self):
        return " ".join(f"{value:.9g}" for value in (self.reset_ns, self.tone_start_ns, self.tone_stop_ns, self.tone_hz,
                                                     self.tone_v, self.kick_start_ns, self.kick_stop_ns, self.kick_v))


def load_records(path, channels, signals=("v1", "out")):
    """Lines 'channel clk time_ns v1 out hit detect' of the testbench, one at every clk edge, with the
    signals named in place of v1 and out. Returns one dict of arrays a channel, with rising (bool),
    time_ns, the signals, hit and detect."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no record file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5 + len(signals):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {5 + len(signals)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        if not values[0].is_integer() or not 0 <= values[0] < channels:
            raise ValueError(f"{path}:{number}: channel {fields[0]} is not one of 0 to {channels - 1}")
        if any(values[index] not in (0.0, 1.0) for index in (1, 3 + len(signals), 4 + len(signals))):
            raise ValueError(f"{path}:{number}: clk, hit and detect must be 0 or 1")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no records")
    table = np.array(rows)
    result = []
    for channel in range(channels):
        own = table[table[:, 0] == channel]
        if own.shape[0] < 2:
            raise ValueError(f"{path} holds no records of channel {channel}")
        if np.any(np.diff(own[:, 2]) <= 0):
            raise ValueError(f"{path}: the records of channel {channel} do not run forward in time")
        record = {"rising": own[:, 1] == 1, "time_ns": own[:, 2]}
        record.update({signal: own[:, 3 + index] for index, signal in enumerate(signals)})
        record.update({"hit": own[:, 3 + len(signals)] == 1, "detect": own[:, 4 + len(signals)] == 1})
        result.append(record)
    return result


@dataclass(frozen=True)
class Testbench:
    top: str
    sources: tuple
    signals: tuple


SINGLE = Testbench("ustab_model_tb", tuple(SOURCES), ("v1", "out"))


def run(folder, parameters, stimuli, cycles, name, record_from_ns=0.0, hits_needed=HITS_NEEDED, testbench=SINGLE):
    """Compiles and runs the testbench with one model a stimulus; returns the records. parameters is
    the parameter file, or a dict of plusarg name -> file for a top with one file a section."""
    folder = Path(folder)
    (folder / f"{name}_stimulus.txt").write_text("".join(stimulus.row() + "\n" for stimulus in stimuli))
    program = folder / f"{name}.vvp"
    files = parameters if isinstance(parameters, dict) else {"parameters": parameters}
    steps = [["iverilog", "-g2012", "-o", str(program), f"-P{testbench.top}.CHANNELS={len(stimuli)}",
              *map(str, testbench.sources)],
             ["vvp", "-n", str(program), *(f"+{key}={path}" for key, path in files.items()),
              f"+stimulus={name}_stimulus.txt",
              f"+records={name}_records.txt", f"+cycles={cycles}", f"+hits_needed={hits_needed}",
              f"+threshold={THRESHOLD_V}", f"+record_from={record_from_ns}"]]
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"{command[0]} stopped on the {name} run: {(result.stdout + result.stderr).strip()}")
    return load_records(folder / f"{name}_records.txt", len(stimuli), testbench.signals)


def edges(record, rising):
    chosen = record["rising"] == rising
    return {key: values[chosen] for key, values in record.items()}


def ringdown_samples(record, kick_stop_ns, cycles=FIT_CYCLES):
    """out at the end of each ph1 and v1 at the end of each ph2, as the ringdown bench takes them:
    from the first rising edge a quarter period after the kick, out at the next cycles falling
    edges and v1 at the next cycles rising edges."""
    rises, falls = edges(record, True), edges(record, False)
    start = rises["time_ns"][rises["time_ns"] > kick_stop_ns + PERIOD_NS / 4]
    if not start.size:
        raise ValueError("the record ends before the kick")
    first = start[0]
    out = falls["out"][falls["time_ns"] > first][:cycles]
    v1 = rises["v1"][rises["time_ns"] > first][:cycles]
    if out.size < cycles or v1.size < cycles:
        raise ValueError(f"the record holds {min(out.size, v1.size)} cycles after the kick, {cycles} are needed")
    return {"out": out, "v1": v1}


def ringdown_figures(record, kick_stop_ns, cycles=FIT_CYCLES):
    result = fit.fit_ringdown(ringdown_samples(record, kick_stop_ns, cycles), PERIOD_NS * 1e-9)
    return {"q": result.q, "f0_error_pct": (result.f0_hz / F0_HZ - 1) * 100}


def chain_figures(record, release_ns, tone_ns):
    """Hits at the rising edges between the release and the tone, the first hit and the first
    detect after the tone (the k-th rising edge after it gives k) and v1's peak after it."""
    rises = edges(record, True)
    time = rises["time_ns"]
    quiet = (time > release_ns) & (time <= tone_ns)
    after = time > tone_ns
    if not quiet.any() or not after.any():
        raise ValueError("the record holds no rising edge between the release and the tone, or none after it")
    figures = {"quiet_hits": int(np.count_nonzero(rises["hit"][quiet]))}
    hits = np.flatnonzero(rises["hit"][after])
    if hits.size:
        figures["first_hit_cycles"] = int(hits[0]) + 1
    detects = np.flatnonzero(rises["detect"][after])
    if detects.size:
        figures["latency_cycles"] = int(detects[0]) + 1
    everywhere = record["time_ns"] > tone_ns
    figures["v1_peak_mv"] = float(np.max(np.abs(record["v1"][everywhere]))) * 1e3
    return figures


def tone_amplitude(time_ns, samples, frequency_hz):
    """Amplitude of the component at frequency_hz in samples taken at time_ns, by a least-squares
    fit of an offset, a cosine and a sine."""
    time = np.asarray(time_ns, dtype=float) * 1e-9
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or time.shape != samples.shape or time.size < 4:
        raise ValueError("at least four samples with one time each are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(samples))):
        raise ValueError("samples and times must be finite")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency must be positive, got {frequency_hz}")
    phase = 2 * math.pi * frequency_hz * time
    basis = np.column_stack([np.ones(time.size), np.cos(phase), np.sin(phase)])
    (_, a, b), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(a, b))


def peak_gain(frequencies_hz, gains):
    """Peak of a resonance from gains at frequencies about it: 1/gain^2 is fitted by a parabola in
    frequency, whose least value gives the peak. The peak must lie inside the points."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 3:
        raise ValueError("at least three frequencies with one gain each are needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains)) and np.all(gains > 0)):
        raise ValueError("frequencies and gains must be finite and the gains positive")
    centre, scale = float(np.mean(frequencies)), float(np.ptp(frequencies))
    if scale <= 0:
        raise ValueError("the frequencies must differ")
    x = (frequencies - centre) / scale
    c2, c1, c0 = np.polyfit(x, 1 / gains ** 2, 2)
    if c2 <= 0:
        raise ValueError("the gains show no peak")
    at = -c1 / (2 * c2)
    if not x.min() <= at <= x.max():
        raise ValueError("the peak lies outside the frequencies swept")
    least = c0 - c1 * c1 / (4 * c2)
    if least <= 0:
        raise ValueError("the parabola through the gains falls to zero")
    return 1 / math.sqrt(least), centre + at * scale


def response_figures(folder, parameters, f0_hz, q):
    """Peak gain from tones about the ring-down's pole, and the gain at f0/2 against it."""
    width = f0_hz / (2 * q)
    frequencies = [f0_hz + width * (index - (SWEEP_POINTS - 1) / 2) for index in range(SWEEP_POINTS)] + [F0_HZ / 2]
    stimuli = [Stimulus(reset_ns=CHAIN_RESET_NS, tone_start_ns=RELEASE_NS, tone_hz=frequency, tone_v=TONE_V)
               for frequency in frequencies]
    window_ns = (SWEEP_CYCLES - SWEEP_WINDOW_CYCLES) * PERIOD_NS
    records = run(folder, parameters, stimuli, SWEEP_CYCLES, "sweep", record_from_ns=window_ns)
    gains = []
    for frequency, record in zip(frequencies, records):
        falls = edges(record, False)
        gains.append(tone_amplitude(falls["time_ns"], falls["out"], frequency) / TONE_V)
    peak, _ = peak_gain(frequencies[:SWEEP_POINTS], gains[:SWEEP_POINTS])
    return {"gain_db": 20 * math.log10(peak), "atten_db": 20 * math.log10(peak / gains[-1])}


def mismatch_sample():
    """True in a run of the mismatch set, where signoff sets the sample's seed."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def figures(folder, parameters, sweep=True):
    """Ring-down, chain and, with sweep, the tones about the pole for gain_db and atten_db."""
    ringdown = Stimulus(reset_ns=RINGDOWN_RESET_NS, kick_start_ns=KICK_START_NS, kick_stop_ns=KICK_STOP_NS,
                        kick_v=KICK_V)
    chain = Stimulus(reset_ns=CHAIN_RESET_NS, tone_start_ns=TONE_START_NS, tone_hz=F0_HZ, tone_v=TONE_V)
    cycles = int(TONE_START_NS / PERIOD_NS) + BUILD_UP_CYCLES + 1
    ringdown_record, chain_record = run(folder, parameters, [ringdown, chain], cycles, "tones")
    result = ringdown_figures(ringdown_record, KICK_STOP_NS)
    # a network whose ring grows has no steady tone to measure
    if sweep and result["q"] > 0:
        result.update(response_figures(folder, parameters, result["f0_error_pct"] / 100 * F0_HZ + F0_HZ,
                                       result["q"]))
    result.update(chain_figures(chain_record, RELEASE_NS, TONE_START_NS))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.model", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (args.folder and header and netlist):
            raise ModelError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
        folder = Path(args.folder)
        parameters = characterise.characterise(folder, header, netlist)
        characterise.write_parameters(parameters, folder / "parameters.txt")
        result = figures(folder, folder / "parameters.txt", sweep=not mismatch_sample())
    except (OSError, ValueError, characterise.CharacteriseError, ModelError) as error:
        sys.stderr.write(f"ustab.model: {error}\n")
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if mismatch_sample():
        print("gain_db and atten_db are taken at the corners only, since no row reads them over the mismatch set")
    elif "gain_db" not in result:
        print("the ring grows (Q below 0), so gain_db and atten_db have no value")
    if "first_hit_cycles" not in result:
        print("no comparator hit after the tone started, so first_hit_cycles has no value")
    if "latency_cycles" not in result:
        print(f"detect never rose after the tone started (hits_needed {HITS_NEEDED}), so latency_cycles has no value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
