"""Loop gain of each amplifier in place in the extracted core, in ph1, in ph2 and in the clear.

python3 -m ustab.core_loop [FOLDER]

Runs under signoff as the command of bench core_loop: the core's netlist of the run is opened at each
amplifier's inverting gates (ustab.characterise.opened_core) and benches/loop_gain.ctl measures each
case as in benches/ota_loop.sp. Each case prints its phase margin as pm_deg.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ustab import characterise

ROOT = Path(__file__).resolve().parents[1]
LOOP_SCRIPT = ROOT / "benches" / "loop_gain.ctl"

CASES = ("ota1_ph1", "ota1_ph2", "ota2_ph1", "ota2_ph2",
         "ota1_clear_ph1", "ota1_clear_ph2", "ota2_clear_ph1", "ota2_clear_ph2")
PIN_LOAD = "0.5p"
PM = re.compile(r"^\s*pm_deg\s*=\s*(\S+)\s*$")


def circuit(header, netlist, opened, cases=CASES):
    """The loop cases, each a whole core with the bias and the comparator, without analyses."""
    lines = ["core_loop: amplifiers in place in the extracted core, in each phase and in the clear",
             f".include {header}", f".include {netlist}", opened.rstrip(),
             "",
             ".subckt loop_core vdd p1 p1b p2 p2b c cb g1 s1 g2 s2 v1 out vcm",
             *characterise.REFERENCES,
             "xbias iref vdd 0 bias",
             "xcore vin vcm iref p1 p1b p2 p2b p1 p1b p2 p2b c cb c cb out v1 vdd 0 s1 s2 g1 g2 biquad_open",
             "ldc1 v1 s1 1G",
             "ldc2 out s2 1G",
             f"cload out 0 {PIN_LOAD}",
             "",
             "* comparator on out, held in precharge as in the characterisation",
             "rth vth_source vth 10k",
             "vth_source vth_source 0 {vdd/2+0.03}",
             "xcomparator out vth 0 hit vdd 0 comparator",
             ".ends loop_core",
             "",
             "vdd vdd 0 {vdd}",
             ".options rshunt=1e12"]
    for case in cases:
        parts = case.split("_")
        held = "vdd vdd 0 0 vdd" if parts[-1] == "ph1" else "vdd 0 vdd vdd 0"
        clear = "vdd 0" if "clear" in parts else "0 vdd"
        if parts[0] == "ota1":
            loops = f"g_{case} s_{case} sum2_{case} sum2_{case} o_{case} out_{case}"
        else:
            loops = f"sum1_{case} sum1_{case} g_{case} s_{case} v1_{case} o_{case}"
        lines += [f"x{case} {held} {clear} {loops} cm_{case} loop_core",
                  f"vinj_{case} g_{case} j_{case} dc 0 ac 1",
                  f"vret_{case} j_{case} s_{case} dc 0",
                  f"iinj_{case} 0 j_{case} dc 0 ac 0"]
    return lines


def loop_deck(lines, nodes, cases=CASES):
    """The circuit from the operating point nodes, measured by benches/loop_gain.ctl."""
    return "\n".join(list(lines) + ["", "* the operating point of the first run"]
                     + characterise.nodeset_lines(nodes)
                     + ["", ".control", f"set cases = ( {' '.join(cases)} )", f"source {LOOP_SCRIPT}",
                        ".endc", ".end"]) + "\n"


def margins(text, cases=CASES):
    """Phase margin of each case, case -> degrees, from the output of benches/loop_gain.ctl, which
    echoes each case's name before its figures."""
    found, case = {}, None
    for line in text.splitlines():
        if line.strip() in cases:
            case = line.strip()
            if case in found:
                raise ValueError(f"case {case} printed twice")
            continue
        match = PM.match(line)
        if not match:
            continue
        if case is None or case in found:
            raise ValueError(f"pm_deg without its case: {line.strip()!r}")
        try:
            found[case] = float(match.group(1))
        except ValueError:
            raise ValueError(f"case {case}: {match.group(1)!r} is not a number") from None
        if not math.isfinite(found[case]):
            raise ValueError(f"case {case}: pm_deg is not finite")
    missing = [case for case in cases if case not in found]
    if missing:
        raise ValueError(f"no pm_deg for {', '.join(missing)}")
    return found


def run(folder, header, netlist):
    folder = Path(folder)
    opened = characterise.opened_core(Path(netlist).read_text())
    vdd = characterise.supply(header)
    lines = circuit(header, netlist, opened)

    # The eight cases together found no operating point at ss_cold by gmin or source stepping, while
    # one case alone does; its nodes start the others.
    first = CASES[0]
    characterise.run_ngspice(characterise.operating_point_deck(circuit(header, netlist, opened, [first]), vdd,
                                                               [first]), folder, "operating_point_first")
    start = characterise.spread(characterise.node_voltages(folder / "operating_point.txt"), first, CASES)
    characterise.run_ngspice(characterise.operating_point_deck(lines, vdd, CASES, start), folder, "operating_point")
    nodes = characterise.node_voltages(folder / "operating_point.txt")
    return margins(characterise.run_ngspice(loop_deck(lines, nodes), folder, "loop"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.core_loop", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (args.folder and header and netlist):
            raise ValueError("run under signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
        found = run(args.folder, header, netlist)
    except (OSError, ValueError, characterise.CharacteriseError) as error:
        sys.stderr.write(f"ustab.core_loop: {error}\n")
        return 1
    for case, value in found.items():
        print(f"{case}_pm_deg = {value:.4g}")
    for value in found.values():
        print(f"pm_deg = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
