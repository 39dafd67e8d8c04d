"""Capacitor ratios of the extracted array with the wiring capacitance that acts as part of them.

python3 -m ustab.wiring [NETLIST] [--prefix PREFIX]

NETLIST defaults to $SIGNOFF_NETLIST. PREFIX names the array's inner nets (xarray_ in the flat netlist
of the core, nothing in that of the array alone) and is found when not given.

A wiring capacitance counts where its charge moves as a capacitor of the network does. OTA2 is read at
the end of ph1 and OTA1 at the end of ph2, so:
- out to sum2 and out to any summing-side plate of OTA2 act as C_B;
- a driven plate of OTA2's group to any of its summing-side plates acts as part of that driven
  plate's capacitor, since all of them switch together;
- the driven plates of alpha23, alpha4 and alpha5 to sum2 are kept as couplings of their own
  (solver.DRIVEN_NAMES): in ph1 alpha23's acts as C_B, and in ph2 each of them moves out while sum2
  holds its charge, which solver.response solves from the cycle's charge equations;
- v1 to sum1 and v1 to alpha1's summing-side plate act as C_A, alpha1's own plates as alpha1, and
  n6 or vin to sum1 as alpha6.
Couplings that act on no single ratio (v1 to sum2, out and alpha1's driven plate to sum1, vin to sum2)
are printed apart, in aF.

    python3 -m ustab.wiring --table NETLIST > ustab/wiring_table.py

writes the wiring of each capacitor and the driven-plate couplings, in fF, as the table that
solver.capacitor_table sets delta against.
"""

import argparse
import os
import sys

from ustab import coupling, solver

GROUP_TWO = ("alpha23", "alpha4", "alpha5")
TOP_NETS = ("sum1", "sum2", "v1", "out", "vin", "vcm", "vdd", "vss")


def read(text):
    """Device capacitance by (top, bottom) net pair and wiring capacitance by net pair, in fF."""
    capacitors, nets = coupling.read_netlist(text)
    wiring = {}
    for first, second, farads in capacitors:
        if first != second:
            key = frozenset((first, second))
            wiring[key] = wiring.get(key, 0.0) + farads * 1e15
    devices = {}
    for line in coupling.logical_lines(text):
        tokens = line.lower().split()
        if not tokens[0].startswith("x") or "cap_cmim" not in tokens:
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        if "w" not in values or "l" not in values or tokens.index("cap_cmim") != 3:
            raise ValueError(f"cap_cmim line without its two nets, w and l: {line}")
        w = coupling.spice_number(values["w"]) * 1e6
        l = coupling.spice_number(values["l"]) * 1e6
        key = (tokens[1], tokens[2])
        devices[key] = devices.get(key, 0.0) + solver.cap_cmim_ff(w, l)
    return devices, wiring, nets


def values(devices, wiring, nets, prefix=""):
    """Drawn and wired capacitor values and the driven-plate couplings to sum2, all in fF."""
    def name(net):
        return net if net in TOP_NETS else prefix + net

    def device(top, bottom):
        value = devices.get((name(top), name(bottom)), 0.0)
        if value <= 0:
            raise ValueError(f"no cap_cmim from {name(top)} to {name(bottom)}")
        return value

    def wire(first, second):
        return wiring.get(frozenset((name(first), name(second))), 0.0)

    for net in ("sum1", "sum2", "v1", "out", "alpha1_l", "alpha1_r", "n6"):
        if name(net) not in nets:
            raise ValueError(f"net {name(net)} is not in the netlist")

    summing = [f"{cap}_r" for cap in GROUP_TWO]
    drawn = {cap: device(f"{cap}_r", f"{cap}_l") for cap in GROUP_TWO}
    drawn.update(C_B=device("sum2", "out"), C_A=device("sum1", "v1"),
                 alpha1=device("alpha1_r", "alpha1_l"), alpha6=device("sum1", "n6"))

    wired = dict(drawn)
    wired["C_B"] += wire("out", "sum2") + sum(wire("out", plate) for plate in summing)
    for cap in GROUP_TWO:
        wired[cap] += sum(wire(f"{cap}_l", plate) for plate in summing)
    wired["C_A"] += wire("v1", "sum1") + wire("v1", "alpha1_r")
    wired["alpha1"] += wire("alpha1_l", "alpha1_r")
    wired["alpha6"] += wire("n6", "sum1") + wire("vin", "sum1")

    driven = {f"{cap}_l_sum2": wire(f"{cap}_l", "sum2") for cap in GROUP_TWO}
    return drawn, wired, driven


def ratios(devices, wiring, nets, prefix=""):
    """Drawn and wired ratios, as two dicts of alpha1 to alpha6 (wired with the driven-plate
    couplings of solver.DRIVEN_NAMES), and the couplings apart in aF."""
    drawn, wired, driven = values(devices, wiring, nets, prefix)

    def wire(first, second):
        name = lambda net: net if net in TOP_NETS else prefix + net
        return wiring.get(frozenset((name(first), name(second))), 0.0)

    apart = {"v1_sum2": wire("v1", "sum2"), "out_sum1": wire("out", "sum1"),
             "alpha1_l_sum1": wire("alpha1_l", "sum1"), "vin_sum2": wire("vin", "sum2")}
    return solver.ratios(drawn), solver.ratios(wired, driven), {key: value * 1e3 for key, value in apart.items()}


def find_prefix(nets):
    for prefix in ("xarray_", ""):
        if prefix + "alpha5_l" in nets:
            return prefix
    raise ValueError("the array's inner nets (alpha5_l) are not in the netlist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.wiring", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--prefix")
    parser.add_argument("--table", action="store_true", help="write the wiring table for the solver")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise ValueError("no netlist given and SIGNOFF_NETLIST is not set")
        with open(args.netlist) as handle:
            devices, wiring, nets = read(handle.read())
        prefix = find_prefix(nets) if args.prefix is None else args.prefix
        drawn_ff, wired_ff, driven_ff = values(devices, wiring, nets, prefix)
        if args.table:
            sys.stdout.write(table_source(args.netlist, drawn_ff, wired_ff, driven_ff))
            return 0
        drawn, wired, apart = ratios(devices, wiring, nets, prefix)
        response = {label: solver.response(ratio) for label, ratio in (("drawn", drawn), ("wired", wired))}
    except (OSError, ValueError) as error:
        sys.stderr.write(f"ustab.wiring: {error}\n")
        return 1
    for key in ("alpha1", "alpha2", "alpha4", "alpha5", "alpha6"):
        print(f"{key}_drawn = {drawn[key]:.6f}")
        print(f"{key}_wired = {wired[key]:.6f}")
    for label, result in response.items():
        print(f"q_{label} = {result.q:.3f}")
        print(f"f0_{label}_hz = {result.f0_hz:.2f}")
        print(f"peak_{label}_db = {result.peak_gain_db:.3f}")
    for key, value in apart.items():
        print(f"coupling_{key}_af = {value:.3f}")
    for key, value in driven_ff.items():
        print(f"coupling_{key}_af = {value * 1e3:.3f}")
    return 0


def table_source(netlist, drawn, wired, driven):
    lines = [f"# generated by python3 -m ustab.wiring --table {netlist} (make wiring); do not edit",
             "# design point of the array (python3 -m ustab.array), which this table belongs to",
             f"DESIGN_Q = {solver.DESIGN_Q!r}",
             f"DESIGN_RATIO = {solver.DESIGN_RATIO!r}",
             f"DESIGN_GAIN_DB = {solver.DESIGN_GAIN_DB!r}",
             f"DESIGN_UNIT_FF = {solver.UNIT_FF!r}",
             "# wiring capacitance of the drawn array that acts as part of each capacitor, in fF",
             "WIRING_FF = {"]
    lines += [f'    "{key}": {wired[key] - drawn[key]:.4f},' for key in ("C_A", "alpha1", "alpha6", "C_B",
                                                                      "alpha23", "alpha4", "alpha5")]
    lines += ["}", "# driven plate to sum2, in fF (solver.DRIVEN_NAMES)", "DRIVEN_FF = {"]
    lines += [f'    "{key}": {value:.4f},' for key, value in driven.items()]
    lines += ["}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
