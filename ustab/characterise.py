"""Block parameters of the real-number model, simulated in place in the extracted core.

The model and agreement benches call characterise() with signoff's header and netlist of the run,
and write_parameters() gives the parameter file of model/ustab_model.sv. characterise_cascade() does
the same for the two sections of ustab4, each in place in the cascade with its own devices.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from ustab import coupling, measure, table, wiring

ROOT = Path(__file__).resolve().parents[1]
TRIP_BENCH = ROOT / "benches" / "trip.sp"

CASES = ("ota1_ph1", "ota1_ph2", "ota2_ph1", "ota2_ph2")
AMPLIFIERS = ("ota1", "ota2")
# each amplifier is characterised in the phase in which it integrates
INTEGRATING = {"ota1": "ota1_ph2", "ota2": "ota2_ph1"}
# case prefixes of the two sections of ustab4
SECTIONS = ("s1_", "s2_")
# pin load on mid and on out, as the benches' load on out
PIN_LOAD = "0.5p"

# capacitor groups by their (top, bottom) plates; inner nets of the array carry the prefix
GROUPS = {
    ("sum1", "v1"): "c_a", ("alpha1_r", "alpha1_l"): "alpha1", ("sum1", "n6"): "alpha6",
    ("sum2", "out"): "c_b", ("alpha23_r", "alpha23_l"): "alpha23", ("alpha4_r", "alpha4_l"): "alpha4",
    ("alpha5_r", "alpha5_l"): "alpha5",
}
ARRAY_PREFIX = "xarray_"
# the model's names of the solver's capacitors (ustab.wiring)
WIRING_NAMES = {"c_a": "C_A", "alpha1": "alpha1", "alpha6": "alpha6", "c_b": "C_B", "alpha23": "alpha23",
                "alpha4": "alpha4", "alpha5": "alpha5"}
AC_START_HZ = 1.0
AC_STOP_HZ = 100e6
AC_POINTS_PER_DECADE = 10
# feedback factors and capacitances are read at this frequency, a point of the sweep
READ_HZ = 100e3

# the swing ends where the amplifier's incremental gain falls to a tenth of its value at vcm
SWING_GAIN_SHARE = 0.1
# the sweep stops this far inside the rails, where the operating point still converges
SWEEP_MARGIN_V = 0.06
SWEEP_STEP_V = 0.02

# the bench's references of a loop case: iref from its own supply, vcm and vin at vdd/2
REFERENCES = ["vsupply_ref supply_ref 0 {vdd}", "iref supply_ref iref 1u", "vcm_source vcm_source 0 {vdd/2}",
              "rcm vcm_source vcm 10k", "vin_source vin_source 0 {vdd/2}", "rin vin_source vin 1k"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\berror\b|timestep too small|source stepping failed|transient op|no such vector|"
                     r"not available", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


def subcircuit(text, name):
    """Lines of subcircuit name, from its .subckt line to its .ends."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise CharacteriseError(f"no subcircuit {name} in the netlist")
    for index in range(start + 1, len(lines)):
        words = lines[index].lower().split()
        if words and words[0] == ".ends":
            return lines[start:index + 1]
        if words and words[0] == ".subckt":
            break
    raise CharacteriseError(f"subcircuit {name} has no .ends")


def opened_core(text):
    """The extracted core as subcircuit biquad_open, with each amplifier's inverting gates apart from
    its summing node: sum1, sum2, g1 and g2 become ports, and every MOS gate on sum1 moves to g1 (sum2
    to g2). The loop of an amplifier is opened by driving its g from its s."""
    lines = subcircuit(text, "biquad")
    header = lines[0].split()
    if any(port in header[2:] for port in ("sum1", "sum2", "g1", "g2")):
        raise CharacteriseError("the core already has a port sum1, sum2, g1 or g2")
    result = [" ".join([".subckt", "biquad_open", *header[2:], "sum1", "sum2", "g1", "g2"])]
    moved = {"sum1": 0, "sum2": 0}
    for line in lines[1:]:
        tokens = line.split()
        if (len(tokens) >= 6 and tokens[0][0] in "xXmM" and tokens[5].lower().startswith("sg13_")
                and tokens[2] in moved):
            moved[tokens[2]] += 1
            tokens[2] = "g1" if tokens[2] == "sum1" else "g2"
            line = " ".join(tokens)
        if line.lower().split()[:1] == [".ends"]:
            line = ".ends biquad_open"
        result.append(line)
    for net, count in moved.items():
        if count == 0:
            raise CharacteriseError(f"no MOS gate on {net} in the core")
    return "\n".join(result) + "\n"


def capacitor_units(text):
    """Every unit of each capacitor group in the core, as (group, w in um, l in um)."""
    lines = subcircuit(text, "biquad")

    def plain(net):
        return net[len(ARRAY_PREFIX):] if net.startswith(ARRAY_PREFIX) else net

    units = []
    for line in coupling.logical_lines("\n".join(lines[1:-1])):
        tokens = line.lower().split()
        if "cap_cmim" not in tokens:
            continue
        if tokens.index("cap_cmim") != 3:
            raise CharacteriseError(f"cap_cmim line without its two nets: {line}")
        values = dict(token.split("=", 1) for token in tokens[4:] if "=" in token)
        if "w" not in values or "l" not in values:
            raise CharacteriseError(f"cap_cmim line without w and l: {line}")
        group = GROUPS.get((plain(tokens[1]), plain(tokens[2])))
        if group is None:
            continue
        units.append((group, coupling.spice_number(values["w"]) * 1e6, coupling.spice_number(values["l"]) * 1e6))
    missing = sorted(set(GROUPS.values()) - {group for group, _, _ in units})
    if missing:
        raise CharacteriseError(f"no cap_cmim unit of {', '.join(missing)} in the core")
    return units


def supply(header):
    """vdd of the header's .param line."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            return coupling.spice_number(match.group(1))
    raise CharacteriseError(f"{header} sets no .param vdd")


def loop_circuit(header, netlist, opened, units):
    """The four loop cases and the capacitor units, without analyses."""
    vdd = supply(header)
    lines = ["model characterisation: amplifiers in place in the extracted core, capacitor units",
             f".include {header}", f".include {netlist}", opened.rstrip(),
             "",
             ".subckt model_core vdd p1 p1b p2 p2b g1 s1 g2 s2 v1 out vcm",
             *REFERENCES,
             "xbias iref vdd 0 bias",
             "xcore vin vcm iref p1 p1b p2 p2b p1 p1b p2 p2b 0 vdd 0 vdd out v1 vdd 0 s1 s2 g1 g2 biquad_open",
             "ldc1 v1 s1 1G",
             "ldc2 out s2 1G",
             "",
             "* comparator on out, held in precharge",
             "* In its decided state (inn at 0 V, as in ota_loop) the operating point of the extracted core",
             "* failed at tt. Its state moves no figure taken here: the feedback factors do not depend on",
             "* out's load, and OTA2's gain and bandwidth are taken in ph1, where it is in precharge anyway.",
             "rth vth_source vth 10k",
             "vth_source vth_source 0 {vdd/2+0.03}",
             "xcomparator out vth 0 hit vdd 0 comparator",
             ".ends model_core",
             "",
             "vdd vdd 0 {vdd}",
             ".options rshunt=1e12"]
    for case in CASES:
        amplifier, phase = case.split("_")
        held = "vdd vdd 0 0 vdd" if phase == "ph1" else "vdd 0 vdd vdd 0"
        if amplifier == "ota1":
            loops = f"g_{case} s_{case} sum2_{case} sum2_{case} o_{case} out_{case}"
        else:
            loops = f"sum1_{case} sum1_{case} g_{case} s_{case} v1_{case} o_{case}"
        lines += [f"x{case} {held} {loops} cm_{case} model_core",
                  f"vinj_{case} g_{case} j_{case} dc 0 ac 1",
                  f"vret_{case} j_{case} s_{case} dc 0",
                  f"iinj_{case} 0 j_{case} dc 0 ac 0"]

    return lines + unit_lines(units)


def unit_lines(units, prefix=""):
    lines = ["", "* capacitor units, each its own instance for its own mismatch"]
    groups = sorted({group for group, _, _ in units})
    counts = {group: 0 for group in groups}
    for group, w, l in units:
        lines.append(f"xunit_{prefix}{group}_{counts[group]} plate_{prefix}{group} 0 cap_cmim w={w:.4f}u l={l:.4f}u")
        counts[group] += 1
    lines += [f"vplate_{prefix}{group} plate_{prefix}{group} 0 dc 0 ac 1" for group in groups]
    return lines


def cascade_cases():
    return [prefix + case for prefix in SECTIONS for case in CASES]


def cascade_circuit(header, netlist, opened, units, cases=None):
    """The loop cases of both sections of ustab4 (or those named) and a set of capacitor units for
    each section, without analyses. Every case holds the whole cascade from bias4, and opens one
    amplifier of one section while the other three stay closed at DC, so that section 1's OTA2
    drives mid with section 2's input and the pin on it, and section 2 drives out with the
    comparator and the pin."""
    vdd = supply(header)
    lines = ["model characterisation of ustab4: amplifiers in place in the extracted cores, capacitor units",
             f".include {header}", f".include {netlist}", opened.rstrip(),
             "",
             ".subckt model_cascade vdd p1 p1b p2 p2b vcm g1a s1a g2a s2a v1a mid g1b s1b g2b s2b v1b out",
             *REFERENCES,
             "xbias iref vdd 0 bias4",
             "xcore1 vin vcm iref p1 p1b p2 p2b p1 p1b p2 p2b 0 vdd 0 vdd mid v1a vdd 0 s1a s2a g1a g2a biquad_open",
             "xcore2 mid vcm iref p1 p1b p2 p2b p1 p1b p2 p2b 0 vdd 0 vdd out v1b vdd 0 s1b s2b g1b g2b biquad_open",
             "ldc1a v1a s1a 1G",
             "ldc2a mid s2a 1G",
             "ldc1b v1b s1b 1G",
             "ldc2b out s2b 1G",
             f"cmid mid 0 {PIN_LOAD}",
             f"cout out 0 {PIN_LOAD}",
             "",
             "* comparator on out, held in precharge as in the cases of one core",
             "rth vth_source vth 10k",
             "vth_source vth_source 0 {vdd/2+0.03}",
             "xcomparator out vth 0 hit vdd 0 comparator",
             ".ends model_cascade",
             "",
             "vdd vdd 0 {vdd}",
             ".options rshunt=1e12"]
    for section, prefix in enumerate(SECTIONS):
        for case in CASES:
            amplifier, phase = case.split("_")
            name = prefix + case
            if cases is not None and name not in cases:
                continue
            held = "vdd vdd 0 0 vdd" if phase == "ph1" else "vdd 0 vdd vdd 0"
            # g1 s1 g2 s2 v1 out of each section; the amplifier under test gets g, s and o
            ports = [[f"{node}_{name}" for node in (f"sum1{side}", f"sum1{side}", f"sum2{side}", f"sum2{side}",
                                                     f"v1{side}", "mid" if side == "a" else "out")]
                     for side in ("a", "b")]
            tested = ports[section]
            if amplifier == "ota1":
                tested[0], tested[1], tested[4] = f"g_{name}", f"s_{name}", f"o_{name}"
            else:
                tested[2], tested[3], tested[5] = f"g_{name}", f"s_{name}", f"o_{name}"
            lines += [f"x{name} {held} cm_{name} {' '.join(ports[0])} {' '.join(ports[1])} model_cascade",
                      f"vinj_{name} g_{name} j_{name} dc 0 ac 1",
                      f"vret_{name} j_{name} s_{name} dc 0",
                      f"iinj_{name} 0 j_{name} dc 0 ac 0"]
    if units:
        for prefix in SECTIONS:
            lines += unit_lines(units, prefix)
    return lines


def operating_point_deck(circuit, vdd, cases=CASES, start=None):
    """The circuit's operating point, every node printed to operating_point.txt, from the node
    voltages start if given.

    With the clock low, the comparator's output latch has both inputs low, and its operating point
    lands on the latch's metastable point, where the four copies found none at ss_cold. Each latch
    is therefore started in the state of hit low. The precharged nodes start at vdd, because with an
    input pair of unequal widths gmin and source stepping found no operating point at ss_cold.
    """
    levels = (("held", 0), ("heldb", vdd), ("spare", vdd), ("outn", vdd), ("outp", vdd), ("left", vdd),
              ("right", vdd), ("tail", vdd))
    latches = " ".join(f"v(x{case}.xcomparator.{node})={level:g}" for case in cases for node, level in levels)
    lines = list(circuit) + [""]
    if start:
        lines += nodeset_lines(start)
    return "\n".join(lines + [f".nodeset {latches}", ".control", "op", "set width=1000",
                              "print all > operating_point.txt", ".endc", ".end"]) + "\n"


def nodeset_lines(nodes):
    entries = [f"v({name})={value:.10e}" for name, value in sorted(nodes.items())]
    return [(".nodeset " if index == 0 else "+ ") + " ".join(entries[index:index + 8])
            for index in range(0, len(entries), 8)]


def spread(nodes, case, cases):
    """Node voltages of one case's instance, and the top-level nodes named after the case, copied to
    every case of cases, as a start for their operating point; other nodes are kept as they are."""
    result = {}
    for name, value in nodes.items():
        if case not in name:
            result[name] = value
            continue
        for other in cases:
            result[name.replace(case, other)] = value
    return result


def node_voltages(path):
    """Circuit nodes and their voltages from ngspice's 'print all' of an operating point; branch
    currents and the models' inner nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no operating point {path}")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"{path}:{number}: not a line 'name = value'")
        name, value = match.groups()
        if "#" in name or name.startswith("n."):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value} is not a number") from None
        if not math.isfinite(nodes[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    if not nodes:
        raise ValueError(f"{path} holds no node voltage")
    return nodes


def loop_deck(circuit, vdd, nodes, prefixes=("",), swing=True):
    """The loop, capacitance and swing analyses, each starting from the operating point nodes, for the
    cases of every section prefix."""
    cases = [prefix + case for prefix in prefixes for case in CASES]
    groups = sorted({line.split()[1][len("plate_"):] for line in circuit if line.startswith("xunit_")})
    # every analysis solves its own operating point, which this makes a single step
    lines = list(circuit) + ["", "* the operating point of the first run"]
    lines += nodeset_lines(nodes)
    lines += ["", ".control", "op"]
    for prefix in prefixes:
        for amplifier, case in INTEGRATING.items():
            lines += [f"let offset = (v(o_{prefix}{case}) - v(cm_{prefix}{case})) * 1e3",
                      f'echo "{prefix}{amplifier}_offset_mv = $&offset"']
    voltages = " ".join(f"v({node}_{case})" for case in cases for node in ("g", "s", "o", "cm"))
    plates = " ".join(f"i(vplate_{group})" for group in groups)
    currents = " ".join(f"i({source}_{case})" for case in cases for source in ("vret", "vinj"))
    lines += ["set wr_singlescale", "set wr_vecnames",
              "", "* voltage injection", f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
              f"wrdata ac_voltage.txt {voltages} {plates}",
              "", "* current injection"]
    for case in cases:
        lines += [f"alter @vinj_{case}[acmag] = 0", f"alter @iinj_{case}[acmag] = 1"]
    lines += [f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}", f"wrdata ac_current.txt {currents}"]
    if swing:
        lines += swing_lines(vdd, [f"{prefix}{amplifier}" for prefix in prefixes for amplifier in AMPLIFIERS])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_lines(vdd, amplifiers, step_back=False):
    """DC sweeps of each amplifier (a section prefix and ota1 or ota2) in its ph1 case, each side
    from vcm outward, or with step_back from one step on the other side of vcm."""
    lines = ["", "* swing, each amplifier in ph1 with its loop closed through the inductor"]
    # each side is swept from vcm outward, so that every point starts from its neighbour
    limit = round((vdd / 2 - SWEEP_MARGIN_V) / SWEEP_STEP_V) * SWEEP_STEP_V
    for amplifier in amplifiers:
        swept = f"{amplifier}_ph1"
        for side, sign in (("low", 1), ("high", -1)):
            start = -sign * SWEEP_STEP_V if step_back else 0
            lines += [f"dc vinj_{swept} {start:g} {sign * limit:g} {sign * SWEEP_STEP_V:g}",
                      f"wrdata swing_{amplifier}_{side}.txt v(g_{swept}) v(o_{swept}) v(cm_{swept})"]
    return lines


def swing_deck(circuit, vdd, nodes, amplifier):
    """The swing sweeps of one amplifier in a circuit that holds its ph1 case alone, each side started
    one step on the other side of vcm (see swing_points)."""
    lines = list(circuit) + ["", "* the operating point of the loop cases"] + nodeset_lines(nodes)
    return "\n".join(lines + ["", ".control", "set wr_singlescale", "set wr_vecnames"]
                     + swing_lines(vdd, [amplifier], step_back=True) + [".endc", ".end"]) + "\n"


def swing_points(low, high):
    """Points of the two sweeps of a swing deck, each a dict of arrays, for swing(): the first point
    of each, one step on the other side of vcm, and the high side's point at vcm, which the low side holds, are dropped.

    A swing deck starts from the nodes of another mismatch draw, and at tt sample 1 the first point
    of a sweep landed 0.7 uV off the input error that the sweep through the same point gives, against
    0.57 uV a step at the amplifier's gain; both sweeps' points at vcm differ by some 10 nV, which two
    points of one level would turn into a gain of -1."""
    lengths = {len(values) for side in (low, high) for values in side.values()}
    if len(lengths) != 1 or lengths.pop() < 4:
        raise ValueError("each swing sweep needs at least four points of every vector")
    return {name: np.concatenate([low[name][1:], high[name][2:]]) for name in low}


def with_blocks(deck, header, netlist, blocks):
    """A bench deck with the signoff header and netlist in place of its run of blocks includes
    (.include ../ip/...), which must stand together, and $ROOT set."""
    lines = Path(deck).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".include ../ip/")]
    if len(found) != blocks or found != list(range(found[0], found[0] + blocks)):
        raise CharacteriseError(f"{deck} does not include its {blocks} blocks together")
    lines[found[0]:found[-1] + 1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def trip_deck(header, netlist):
    """benches/trip.sp with the signoff header and netlist in place of its own comparator."""
    return with_blocks(TRIP_BENCH, header, netlist, 1)


def figures(text):
    """name -> list of values of every 'name = number' line."""
    result = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        result.setdefault(match.group(1), []).append(value)
    return result


def single(found, name):
    values = found.get(name)
    if not values:
        raise CharacteriseError(f"no value of {name} was printed")
    if len(values) > 1:
        raise CharacteriseError(f"{name} was printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise CharacteriseError(f"{name} is not finite")
    return values[0]


def swing(gate, output, cm, share=SWING_GAIN_SHARE):
    """Output range about vcm (low, high, in V from vcm) over which the incremental gain -d(out)/d(in)
    stays above share of its value where the output crosses vcm. gate, output and cm are points of DC
    sweeps of the amplifier in unity feedback through a source at its inverting gate, in any order;
    a point repeated by two sweeps counts once. Each end is interpolated in log gain between the
    last interval above the floor and the first below it."""
    gate, output, cm = (np.asarray(values, dtype=float) for values in (gate, output, cm))
    if gate.ndim != 1 or gate.size < 5 or gate.shape != output.shape or gate.shape != cm.shape:
        raise ValueError("the sweep needs at least five points of gate, output and vcm")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(output)) and np.all(np.isfinite(cm))):
        raise ValueError("the sweep holds non-finite values")
    error, level = gate - cm, output - cm
    order = np.argsort(level, kind="stable")
    error, level = error[order], level[order]
    keep = np.concatenate([[True], np.diff(level) > 1e-9])
    error, level = error[keep], level[keep]
    if level.size < 5:
        raise ValueError("the sweep holds fewer than five distinct output levels")

    middle = 0.5 * (level[1:] + level[:-1])
    step = np.diff(error)
    gain = np.full(step.shape, np.inf)
    moved = step != 0
    gain[moved] = -np.diff(level)[moved] / step[moved]
    centre = int(np.argmin(np.abs(middle)))
    if not (0 < gain[centre] < np.inf) or not (level[centre] <= 0 <= level[centre + 1]):
        raise ValueError("the sweep does not cross vcm with a finite positive gain")
    floor = share * gain[centre]

    def end(direction):
        index = centre
        while 0 <= index + direction < gain.size and gain[index + direction] >= floor:
            index += direction
        outside = index + direction
        if not 0 <= outside < gain.size:
            raise ValueError("the gain stays up to the end of the sweep, so the swing is not bounded")
        if gain[outside] <= 0 or not np.isfinite(gain[index]):
            return float(middle[outside])
        fraction = math.log(gain[index] / floor) / math.log(gain[index] / gain[outside])
        return float(middle[index] + fraction * (middle[outside] - middle[index]))

    return end(-1), end(1)


def load_complex(path):
    """An ngspice wrdata file of an ac run (wr_singlescale, wr_vecnames): frequency, then a real and
    an imaginary column under each vector's name. Returns name -> complex array, and frequency."""
    header, values = table.read_rows(path)
    if not header or header[0] != "frequency":
        raise ValueError(f"{path}: the first column is not frequency")
    names = header[1:]
    if len(names) % 2 or any(names[index] != names[index + 1] for index in range(0, len(names), 2)):
        raise ValueError(f"{path}: columns do not come in real and imaginary pairs")
    result = {"frequency": values[:, 0]}
    for index in range(0, len(names), 2):
        name = names[index]
        if name in result:
            raise ValueError(f"{path}: repeated vector {name}")
        result[name] = values[:, 1 + index] + 1j * values[:, 2 + index]
    return result


def _at(frequency, values, hz):
    index = np.flatnonzero(np.isclose(frequency, hz, rtol=1e-6))
    if index.size != 1:
        raise ValueError(f"the sweep has no point at {hz:g} Hz")
    return values[index[0]]


def loop_figures(voltage_run, current_run, case, read_hz=READ_HZ):
    """Open-loop gain at the sweep's lowest frequency, its unity-gain frequency and the feedback
    factor |T/A| at read_hz of one case. The open-loop gain is A = v(o)/(v(g) - v(cm)), and the loop
    gain T = (Tv Ti - 1)/(Tv + Ti + 2) comes from Tv = -v(s)/v(g) of the voltage injection and
    Ti = -i(vret)/i(vinj) of the current injection."""
    try:
        frequency = voltage_run["frequency"]
        gate, summing = voltage_run[f"v(g_{case})"], voltage_run[f"v(s_{case})"]
        output, common = voltage_run[f"v(o_{case})"], voltage_run[f"v(cm_{case})"]
        returned, injected = current_run[f"i(vret_{case})"], current_run[f"i(vinj_{case})"]
    except KeyError as error:
        raise ValueError(f"no vector {error} for case {case}") from None
    if not np.array_equal(frequency, current_run["frequency"]):
        raise ValueError("the two injections were swept over different frequencies")
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep needs at least three rising frequencies")
    open_loop = output / (gate - common)
    voltage_loop = -summing / gate
    current_loop = -returned / injected
    loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
    magnitude = np.abs(open_loop)
    if magnitude[0] <= 1:
        raise ValueError(f"case {case} has no gain at {frequency[0]:g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise ValueError(f"the open-loop gain of case {case} stays above 1 up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    # log-log interpolation of the crossing
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    beta = abs(_at(frequency, loop, read_hz) / _at(frequency, open_loop, read_hz))
    return {"gain": float(magnitude[0]), "gbw_hz": crossing, "beta": float(beta)}


def capacitance_ff(voltage_run, group, read_hz=READ_HZ):
    """Capacitance of a group of units driven by 1 V of ac from its source vplate_GROUP, in fF."""
    try:
        current = _at(voltage_run["frequency"], voltage_run[f"i(vplate_{group})"], read_hz)
    except KeyError:
        raise ValueError(f"no current of capacitor group {group}") from None
    # the source's branch current flows into its positive node, against the capacitor's
    value = -current.imag / (2 * math.pi * read_hz) * 1e15
    if not value > 0:
        raise ValueError(f"capacitor group {group} reads {value:g} fF")
    return value


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice stopped on {name}.sp with exit {result.returncode}")
    failed = [line for line in output.splitlines() if FAILURE.search(line)]
    if failed:
        raise CharacteriseError(f"ngspice reported on {name}.sp: {failed[0].strip()}")
    return output


def section_parameters(folder, text, voltage_run, current_run, found, prefix="", led=False):
    """Parameters of one core, name -> value, from the runs of the cases with the section prefix;
    led if its swing comes from a swing deck."""
    devices, wires, nets = wiring.read(text)
    drawn, wired, driven = wiring.values(devices, wires, nets, wiring.find_prefix(nets))
    apart = wiring.ratios(devices, wires, nets, wiring.find_prefix(nets))[2]
    parameters = {}
    for name in sorted(set(GROUPS.values())):
        extra = wired[WIRING_NAMES[name]] - drawn[WIRING_NAMES[name]]
        parameters[name] = capacitance_ff(voltage_run, prefix + name) + extra
    parameters["v1_sum2"] = apart["v1_sum2"] * 1e-3
    parameters["out_sum1"] = apart["out_sum1"] * 1e-3
    parameters["alpha1l_sum1"] = apart["alpha1_l_sum1"] * 1e-3
    for name in ("alpha23", "alpha4", "alpha5"):
        parameters[f"{name}l_sum2"] = driven[f"{name}_l_sum2"]
    loops = {case: loop_figures(voltage_run, current_run, prefix + case) for case in CASES}
    for amplifier, case in INTEGRATING.items():
        parameters[f"{amplifier}_gain"] = loops[case]["gain"]
        parameters[f"{amplifier}_gbw_hz"] = loops[case]["gbw_hz"]
        parameters[f"{amplifier}_offset"] = single(found, f"{prefix}{amplifier}_offset_mv") * 1e-3
        swept = f"{prefix}{amplifier}_ph1"
        names = [f"v(g_{swept})", f"v(o_{swept})", f"v(cm_{swept})"]
        sides = [measure.load_waveforms(Path(folder) / f"swing_{prefix}{amplifier}_{side}.txt", names)
                 for side in ("low", "high")]
        points = swing_points(*sides) if led else {name: np.concatenate([side[name] for side in sides])
                                                   for name in names}
        low, high = swing(*(points[name] for name in names))
        parameters[f"{amplifier}_swing_low"] = low
        parameters[f"{amplifier}_swing_high"] = high
    for case in CASES:
        parameters[f"{case}_beta"] = loops[case]["beta"]
    return parameters


def characterise(folder, header, netlist):
    """Parameters of the model, name -> value, from the run's header and extracted netlist."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    opened = opened_core(text)
    units = capacitor_units(text)

    vdd = supply(header)
    circuit = loop_circuit(header, netlist, opened, units)
    run_ngspice(operating_point_deck(circuit, vdd), folder, "operating_point")
    nodes = node_voltages(folder / "operating_point.txt")
    found = figures(run_ngspice(loop_deck(circuit, vdd, nodes), folder, "loop"))
    voltage_run = load_complex(folder / "ac_voltage.txt")
    current_run = load_complex(folder / "ac_current.txt")
    found.update(figures(run_ngspice(trip_deck(header, netlist), folder, "trip")))

    parameters = section_parameters(folder, text, voltage_run, current_run, found)
    parameters["trip"] = single(found, "trip_mv") * 1e-3
    return parameters


def characterise_cascade(folder, header, netlist):
    """Parameters of the two sections of ustab4, each a dict as characterise() gives; the trip point
    of the comparator goes with section 2, which drives it."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    opened = opened_core(text)
    units = capacitor_units(text)

    vdd = supply(header)
    cases = cascade_cases()
    circuit = cascade_circuit(header, netlist, opened, units)

    # The eight cases together found no operating point at tt by gmin or source stepping, while one
    # case alone does; its nodes start the others.
    first = cases[0]
    run_ngspice(operating_point_deck(cascade_circuit(header, netlist, opened, [], [first]), vdd, [first]), folder,
                "operating_point_first")
    start = spread(node_voltages(folder / "operating_point.txt"), first, cases)
    named = set(" ".join(circuit).split())
    start = {name: value for name, value in start.items() if "." in name or name in named}
    run_ngspice(operating_point_deck(circuit, vdd, cases, start), folder, "operating_point")
    nodes = node_voltages(folder / "operating_point.txt")
    found = figures(run_ngspice(loop_deck(circuit, vdd, nodes, SECTIONS, swing=False), folder, "loop"))
    voltage_run = load_complex(folder / "ac_voltage.txt")
    current_run = load_complex(folder / "ac_current.txt")

    # Each amplifier's swing is swept with its own case alone: a DC step of all eight cases cost
    # 18 of the loop deck's 26 s at tt.
    for prefix in SECTIONS:
        for amplifier in AMPLIFIERS:
            case = f"{prefix}{amplifier}_ph1"
            own = {name: value for name, value in nodes.items() if case in name or "_" not in name}
            run_ngspice(swing_deck(cascade_circuit(header, netlist, opened, [], [case]), vdd, own,
                                   prefix + amplifier), folder, f"swing_{prefix}{amplifier}")
    found.update(figures(run_ngspice(trip_deck(header, netlist), folder, "trip")))

    sections = [section_parameters(folder, text, voltage_run, current_run, found, prefix, led=True)
                for prefix in SECTIONS]
    sections[1]["trip"] = single(found, "trip_mv") * 1e-3
    return sections


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")

