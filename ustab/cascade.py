"""Second section of ustab4 identified in place, and the comparator's first hit on out.

python3 -m ustab.cascade [FOLDER]
python3 -m ustab.cascade --tone [FOLDER]

Runs under signoff as the command of bench cascade: it simulates benches/cascade.sp with the blocks
of $SIGNOFF_NETLIST and the top of ip/ustab4.sp, fits the second section's difference equation from
mid to out, and prints its f0 error, Q and peak gain, the power of ustab4 and the hit figures. With
--tone it is the post script of the long tone run (benches/chain4.sp), and reads chain4.txt and the
supply from $SIGNOFF_VDD.
"""

import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ustab import characterise, measure, model, model4, post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cascade.sp"
TOP = ROOT / "ip" / "ustab4.sp"

PERIOD_S = 5e-6
FS_HZ = 1 / PERIOD_S
F0_HZ = FS_HZ / 20

# benches/cascade.sp: the clear opens at 1.5 periods, and a burst of two f0 periods starts at 1.75
RESET_S = 0.75 * PERIOD_S
RELEASE_S = 1.5 * PERIOD_S
BURST_START_S = 1.75 * PERIOD_S
BURST_CYCLES = 40
BURST_V = 0.3
# The fit reads from the 10th cycle of the burst to the 60th after it. On the record of the bench at
# tt the first cycles after the release misfit the second-order network, and a fit over the burst and
# 40 cycles after it read Q 46.0 where cycles 5 to 100, 10 to 100 and 20 to 100 read 49.3, 49.5 and 50.0.
IDENTIFY_SKIP_CYCLES = 10
IDENTIFY_CYCLES = 90
IDENTIFY_END_CYCLES = IDENTIFY_SKIP_CYCLES + IDENTIFY_CYCLES
POWER_CYCLES = 80

# mid is read this long before the rising clk edge, where the second section samples it, and out and
# the decision levels as long before the falling edge that ends ph1
SAMPLE_MARGIN_S = 100e-9

# benches/chain4.sp: power over the first 100 cycles of the tone, mid's peak over the f0 period
# before the first hit
TONE_POWER_CYCLES = 100
RATIO = 20

# least samples of a fit, twice the eight parameters of the output fit
MIN_SAMPLES = 16
# singular values of the regression below this share of the largest leave the fit undetermined
RANK_SHARE = 1e-9
# grid of the peak search over (0, fs/2)
PEAK_POINTS = 200001
# the specification compares model and transistors at typical
AGREEMENT_CORNER = "tt"


@dataclass(frozen=True)
class Identified:
    """Second-order section fitted to out[n] = a1 out[n-1] + a2 out[n-2] + b0 mid[n] + b1 mid[n-1]
    + b2 mid[n-2] + c.

    f0_hz is |s|/2pi and q is |s| / (2 (-Re s)) for s = ln(p) fs of the upper pole p, so a growing
    section has a negative q. gain_db is the peak of |H| over (0, fs/2) at peak_hz, and phase_deg
    the phase of H there. residual_pct is the rms misfit over the rms of out about its mean.
    """

    f0_hz: float
    q: float
    gain_db: float
    peak_hz: float
    phase_deg: float
    residual_pct: float
    coefficients: tuple


def _record(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite samples")
    return array


def _equation_error(mid, out):
    """a1, a2 of the linear fit of out[n] to out[n-1], out[n-2], mid[n], mid[n-1], mid[n-2] and 1.

    Its misfit is out's error run through A(z), so at a high Q a little error in out pulls the poles
    far; it only starts the output fit.
    """
    regressors = np.column_stack([out[1:-1], out[:-2], mid[2:], mid[1:-1], mid[:-2], np.ones(out.size - 2)])
    singular = np.linalg.svd(regressors, compute_uv=False)
    if singular[-1] <= RANK_SHARE * singular[0]:
        raise ValueError("mid and out do not determine the six coefficients")
    solution, *_ = np.linalg.lstsq(regressors, out[2:], rcond=None)
    return float(solution[0]), float(solution[1])


def _through_poles(signal, a1, a2):
    """signal run through 1 / (1 - a1 z^-1 - a2 z^-2) from rest."""
    result = np.empty_like(signal)
    before, earlier = 0.0, 0.0
    for index, value in enumerate(signal):
        before, earlier = value + a1 * before + a2 * earlier, before
        result[index] = before
    return result


def _output_basis(mid, a1, a2):
    """out for unit b0, b1, b2 and c from rest, and the two free responses of the poles."""
    delayed = np.concatenate([[0.0], mid[:-1]])
    twice = np.concatenate([[0.0, 0.0], mid[:-2]])
    impulse = np.zeros(mid.size)
    impulse[0] = 1.0
    step = np.ones(mid.size)
    free = _through_poles(impulse, a1, a2)
    return np.column_stack([_through_poles(mid, a1, a2), _through_poles(delayed, a1, a2),
                            _through_poles(twice, a1, a2), _through_poles(step, a1, a2),
                            free, np.concatenate([[0.0], free[:-1]])])


def _pole_coefficients(parameters):
    log_r, theta = parameters
    r = math.exp(log_r)
    return 2 * r * math.cos(theta), -r * r


def _output_misfit(parameters, mid, out):
    basis = _output_basis(mid, *_pole_coefficients(parameters))
    solution, *_ = np.linalg.lstsq(basis, out, rcond=None)
    return out - basis @ solution, solution


def _output_fit(start, mid, out):
    """Poles (ln r, theta) that minimise out's own misfit, with the numerator, the constant and the
    starting state solved at each step (damped Gauss-Newton on the variable projection)."""
    parameters = np.array(start, dtype=float)
    residual, _ = _output_misfit(parameters, mid, out)
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(200):
        steps = 1e-7 * np.maximum(1e-3, np.abs(parameters))
        jacobian = np.empty((residual.size, 2))
        for index in range(2):
            shifted = parameters.copy()
            shifted[index] += steps[index]
            jacobian[:, index] = (_output_misfit(shifted, mid, out)[0] - residual) / steps[index]
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ residual
        improved, converged = False, False
        for _ in range(30):
            step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            trial = parameters + step
            trial_residual, _ = _output_misfit(trial, mid, out)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                converged = cost - trial_cost <= 1e-12 * cost
                parameters, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or converged:
            break
    return parameters


def identify(mid, out, fs_hz=FS_HZ):
    """Poles, peak gain and misfit of the section from its input mid and output out, one sample a
    cycle each, with out[n] formed from mid[n] and the samples before.

    The poles minimise out's own misfit (an output-error fit), which a little noise on out does not
    bias, starting from the linear fit of the difference equation.
    """
    mid, out = _record(mid, "mid"), _record(out, "out")
    if mid.size != out.size:
        raise ValueError(f"{mid.size} samples of mid against {out.size} of out")
    if out.size < MIN_SAMPLES:
        raise ValueError(f"{out.size} samples, at least {MIN_SAMPLES} are needed")

    # centred, so that the constant column is not nearly parallel to the others
    out_c, mid_c = out - out.mean(), mid - mid.mean()
    if not np.any(out_c):
        raise ValueError("out does not move")
    a1, a2 = _equation_error(mid_c, out_c)
    discriminant = a1 * a1 + 4 * a2
    if discriminant >= 0:
        raise ValueError(f"the fitted poles are real (a1 = {a1:.6g}, a2 = {a2:.6g})")
    start = complex(a1 / 2, math.sqrt(-discriminant) / 2)
    parameters = _output_fit((math.log(abs(start)), cmath.phase(start)), mid_c, out_c)
    a1, a2 = _pole_coefficients(parameters)
    misfit, solution = _output_misfit(parameters, mid_c, out_c)
    b0, b1, b2, c = (float(value) for value in solution[:4])

    s = complex(parameters[0], parameters[1]) * fs_hz
    f0_hz = abs(s) / (2 * math.pi)
    q = abs(s) / (-2 * s.real) if s.real != 0 else math.inf

    frequency = np.linspace(0, fs_hz / 2, PEAK_POINTS)[1:-1]
    z = np.exp(-2j * np.pi * frequency / fs_hz)
    response = (b0 + b1 * z + b2 * z * z) / (1 - a1 * z - a2 * z * z)
    peak = int(np.argmax(np.abs(response)))
    return Identified(
        f0_hz=f0_hz, q=q, gain_db=20 * math.log10(abs(response[peak])), peak_hz=float(frequency[peak]),
        phase_deg=math.degrees(cmath.phase(response[peak])),
        residual_pct=math.sqrt(float(np.mean(misfit ** 2))) / math.sqrt(float(np.mean(out_c ** 2))) * 100,
        coefficients=(a1, a2, b0, b1, b2, c))


def first_above(cycles, values, levels):
    """The first cycle whose value lies above its level, or None."""
    cycles, values, levels = (np.asarray(array) for array in (cycles, values, levels))
    if not (cycles.shape == values.shape == levels.shape) or cycles.ndim != 1:
        raise ValueError("cycles, values and levels must be records of the same length")
    above = np.flatnonzero(values > levels)
    return int(cycles[above[0]]) if above.size else None


@dataclass(frozen=True)
class Decisions:
    """For every rising clk edge after the release: its cycle, counted from the burst start as
    measure.first_hit_cycle counts, and out, mid and vth at the end of the ph1 before it, which the
    comparator's decision read out in that ph2."""

    cycles: np.ndarray
    out: np.ndarray
    mid: np.ndarray
    vth: np.ndarray


def decisions(waves, vdd, release_s, burst_s):
    time = waves["time"]
    rises = measure.edges(time, waves["clk"], vdd / 2, rising=True)
    falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    rises = rises[rises > release_s]
    cycles = np.array([np.count_nonzero((rises > burst_s) & (rises <= edge)) if edge > burst_s
                       else -np.count_nonzero((rises >= edge) & (rises <= burst_s)) for edge in rises], dtype=int)
    before = np.searchsorted(falls, rises) - 1
    kept = before >= 0
    if not kept.any():
        raise ValueError("no falling clk edge before the rising edges after the release")
    cycles, instants = cycles[kept], falls[before[kept]] - SAMPLE_MARGIN_S
    return Decisions(cycles=cycles, out=measure.sample_at(time, waves["out"], instants),
                     mid=measure.sample_at(time, waves["mid"], instants),
                     vth=measure.sample_at(time, waves["vth"], instants))


def hit_figures(decided, first_hit):
    """Cycles in which out and mid are first decided above vth, and out against vth in the decision
    of the first hit. Names without a value are left out."""
    figures = {}
    out_cross = first_above(decided.cycles, decided.out, decided.vth)
    mid_cross = first_above(decided.cycles, decided.mid, decided.vth)
    if out_cross is not None:
        figures["out_cross_cycles"] = out_cross
    if mid_cross is not None:
        figures["mid_cross_cycles"] = mid_cross
    if first_hit is not None:
        figures["first_hit_cycles"] = first_hit
        index = np.flatnonzero(decided.cycles == first_hit)
        if index.size != 1:
            raise ValueError(f"the first hit's cycle {first_hit} is not one decision of the record")
        figures["out_at_hit_mv"] = float(decided.out[index[0]] - decided.vth[index[0]]) * 1e3
        figures["mid_at_hit_mv"] = float(decided.mid[index[0]] - decided.vth[index[0]]) * 1e3
    return figures


def section_samples(waves, vdd, burst_s, cycles):
    """mid at the end of the ph2 before each of the first cycles rising clk edges after burst_s, and
    out at the end of the ph1 after each."""
    time = waves["time"]
    rises = measure.edges(time, waves["clk"], vdd / 2, rising=True)
    falls = measure.edges(time, waves["clk"], vdd / 2, rising=False)
    rises = rises[rises > burst_s][:cycles]
    if rises.size < cycles:
        return None
    following = np.searchsorted(falls, rises)
    if following[-1] >= falls.size or falls[following[-1]] > time[-1]:
        return None
    return (measure.sample_at(time, waves["mid"], rises - SAMPLE_MARGIN_S),
            measure.sample_at(time, waves["out"], falls[following] - SAMPLE_MARGIN_S))


def figures(waves, vdd):
    """Figures of a cascade record, and a line for each group of figures that the record holds no
    value for."""
    time = waves["time"]
    release = post.release_time(waves, vdd)
    if abs(release - RELEASE_S) > 0.1 * PERIOD_S:
        raise ValueError(f"the clear opened at {release * 1e6:.3f} us, not on the falling edge at "
                         f"{RELEASE_S * 1e6:.1f} us")
    result, missing = {}, []
    held = (time[-1] - BURST_START_S) / PERIOD_S

    samples = section_samples(waves, vdd, BURST_START_S + IDENTIFY_SKIP_CYCLES * PERIOD_S, IDENTIFY_CYCLES)
    if samples is None:
        missing.append(f"the record ends {held:.1f} cycles after the burst starts, before the {IDENTIFY_END_CYCLES} "
                       f"that the fit reads, so f0_error_pct, q, gain_db and fit_residual_pct have no value")
    else:
        section = identify(*samples)
        result.update({
            "f0_error_pct": (section.f0_hz / F0_HZ - 1) * 100,
            "q": section.q,
            "gain_db": section.gain_db,
            "phase_deg": section.phase_deg,
            "fit_residual_pct": section.residual_pct,
        })

    stop = BURST_START_S + POWER_CYCLES * PERIOD_S
    if stop > time[-1]:
        missing.append(f"the record ends {held:.1f} cycles after the burst starts, before the {POWER_CYCLES} "
                       f"that power is read over, so power_uw has no value")
    else:
        result["power_uw"] = measure.mean_power(time, waves["supply"], vdd, BURST_START_S, stop,
                                                source_branch=True) * 1e6

    first = measure.first_hit_cycle(time, waves["hit"], waves["clk"], vdd, release, BURST_START_S, PERIOD_S)
    result.update(hit_figures(decisions(waves, vdd, release, BURST_START_S), first))
    if first is None:
        missing.append("no comparator hit after the clear was released, so first_hit_cycles, out_at_hit_mv "
                       "and mid_at_hit_mv have no value")
    for name in ("out_cross_cycles", "mid_cross_cycles"):
        if name not in result:
            missing.append(f"{name.split('_')[0]} is never decided above vth, so {name} has no value")
    return result, missing


def tone(waves, vdd):
    """Figures of the long tone run, which stops a few cycles after the first hit."""
    time = waves["time"]
    release, start = post.release_time(waves, vdd), post.marker_time(waves)
    stop = start + TONE_POWER_CYCLES * PERIOD_S
    if stop > time[-1]:
        raise ValueError(f"the record ends {(time[-1] - start) / PERIOD_S:.1f} cycles after the tone starts, "
                         f"{TONE_POWER_CYCLES} are needed for the power window")
    result = {
        "quiet_cycles": round((start - release) / PERIOD_S, 2),
        "tone_cycles": round((time[-1] - start) / PERIOD_S, 2),
        "power_uw": measure.mean_power(time, waves["supply"], vdd, start, stop, source_branch=True) * 1e6,
    }
    missing = []
    first = measure.first_hit_cycle(time, waves["hit"], waves["clk"], vdd, release, start, PERIOD_S)
    decided = decisions(waves, vdd, release, start)
    result.update(hit_figures(decided, first))
    if first is None:
        missing.append("no comparator hit after the clear was released, so first_hit_cycles, out_at_hit_mv "
                       "and mid_at_hit_mv have no value")
    else:
        # mid's swing about its level in the quiet cycles, over the f0 period up to the hit
        quiet = decided.cycles < 0
        level = float(np.mean(decided.mid[quiet])) if quiet.any() else vdd / 2
        last = (decided.cycles <= first) & (decided.cycles > first - RATIO)
        result["mid_peak_mv"] = float(np.max(np.abs(decided.mid[last] - level))) * 1e3
    return result, missing


def analysis_seconds(log):
    """ngspice's total analysis time from the text of a log that holds its rusage report."""
    found = re.findall(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} reports of the total analysis time, expected one")
    return float(found[0])


def deck(header, netlist):
    """benches/cascade.sp with the signoff header and netlist in place of its include, and the top
    ustab4 of ip/ustab4.sp, whose blocks the netlist holds."""
    top = "\n".join(characterise.subcircuit(TOP.read_text(), "ustab4"))
    lines = characterise.with_blocks(DECK, header, netlist, 1).splitlines()
    netlist_line = lines.index(f".include {netlist}")
    lines[netlist_line + 1:netlist_line + 1] = top.splitlines()
    return "\n".join(lines) + "\n"


def model_samples(record, burst_s=BURST_START_S, skip=IDENTIFY_SKIP_CYCLES, cycles=IDENTIFY_CYCLES):
    """mid and out of a record of the model of ustab4 at the instants that section_samples takes on
    the transistors: mid at each rising clk edge from the skip-th after burst_s, out at the falling
    edge after each."""
    rises, falls = model.edges(record, True), model.edges(record, False)
    chosen = np.flatnonzero(rises["time_ns"] > burst_s * 1e9)[skip:skip + cycles]
    if chosen.size < cycles:
        raise ValueError(f"the model's record holds {chosen.size} of the {cycles} cycles that the fit reads")
    times = rises["time_ns"][chosen]
    following = np.searchsorted(falls["time_ns"], times)
    if following[-1] >= falls["time_ns"].size:
        raise ValueError("the model's record ends before the last falling edge that the fit reads")
    return rises["mid"][chosen], falls["out"][following]


def model_agreement(folder, header, netlist, result, corner=None):
    """At tt, the second section's Q identified alike on the model of ustab4 under the same burst, with
    both cores characterised in place (ustab.model4), against the Q identified here on transistors.
    Adds q_model, gain_model_db, q_model_error_pct and the model's ring-down Q of the section
    (q_model_ringdown) to result; returns the lines that say what has no value."""
    corner = os.environ.get("SIGNOFF_CORNER") if corner is None else corner
    if corner != AGREEMENT_CORNER:
        return [f"the model's second section is compared at {AGREEMENT_CORNER} only, so q_model has no value"]
    if "q" not in result:
        return ["the second section was not identified, so q_model has no value"]
    folder = Path(folder)
    sections = characterise.characterise_cascade(folder, header, netlist)
    files = {}
    for name, parameters in zip(model4.SECTIONS, sections):
        files[name] = folder / f"{name}.txt"
        characterise.write_parameters(parameters, files[name])
    stimulus = model.Stimulus(reset_ns=RESET_S * 1e9, tone_start_ns=BURST_START_S * 1e9,
                              tone_stop_ns=(BURST_START_S + BURST_CYCLES * PERIOD_S) * 1e9, tone_hz=F0_HZ,
                              tone_v=BURST_V)
    cycles = math.ceil(BURST_START_S / PERIOD_S) + IDENTIFY_END_CYCLES + 3
    (record,) = model.run(folder, files, [stimulus], cycles, "burst", testbench=model4.CASCADE)
    modelled = identify(*model_samples(record))
    result["q_model"] = modelled.q
    result["gain_model_db"] = modelled.gain_db
    result["q_model_error_pct"] = (modelled.q / result["q"] - 1) * 100
    result["q_model_ringdown"] = model4.section_ringdowns(folder, sections)["section2_q"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.cascade", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--post", action="store_true", help="read the folder's cascade.txt and cascade.log without simulating")
    mode.add_argument("--tone", action="store_true", help="read the folder's chain4.txt and run.log")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not args.folder:
            raise ValueError("give the run folder, or run under signoff")
        folder = Path(args.folder)
        if args.tone:
            vdd = float(os.environ["SIGNOFF_VDD"])
            waves = post.renamed(measure.load_waveforms(folder / "chain4.txt"))
            result, missing = tone(waves, vdd)
            result["analysis_cpu_minutes"] = analysis_seconds((folder / "run.log").read_text()) / 60
        else:
            if not args.post:
                if not (header and netlist):
                    raise ValueError("run under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
                characterise.run_ngspice(deck(header, netlist), folder, "cascade")
            vdd = characterise.supply(header) if header else float(os.environ["SIGNOFF_VDD"])
            waves = post.renamed(measure.load_waveforms(folder / "cascade.txt"))
            result, missing = figures(waves, vdd)
            result["analysis_cpu_minutes"] = analysis_seconds((folder / "cascade.log").read_text()) / 60
            if not args.post:
                missing += model_agreement(folder, header, netlist, result)
    except (OSError, KeyError, ValueError, characterise.CharacteriseError, model.ModelError) as error:
        sys.stderr.write(f"ustab.cascade: {error}\n")
        return 1
    for line in missing:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
