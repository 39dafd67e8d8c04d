"""Coupling capacitance between net pairs of an extracted netlist.

python3 -m ustab.coupling [NETLIST]

NETLIST defaults to $SIGNOFF_NETLIST. Prints coupling_v1_sum2_af and coupling_out_sum1_af, and
coupling_alpha1_l_sum1_af for alpha1's driven plate, which carries out while sum1 integrates and so
acts on Q as out does.
"""

import argparse
import os
import re
import sys

PAIRS = (("v1", "sum2"), ("out", "sum1"))

# inner nets of the array, as named in the flat netlist of the core and of the array alone
DRIVEN_PLATE = ("xarray_alpha1_l", "alpha1_l")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text):
    """Capacitors as (net, net, farads), and every net that the netlist names."""
    capacitors, nets = [], set()
    subcircuits = 0
    for line in logical_lines(text):
        tokens = line.lower().split()
        head = tokens[0]
        if head == ".subckt":
            subcircuits += 1
            nets.update(token for token in tokens[2:] if "=" not in token)
        elif head.startswith("."):
            continue
        elif head.startswith("c"):
            if len(tokens) < 4:
                raise ValueError(f"capacitor line without a value: {line}")
            value = tokens[3].split("=", 1)[1] if tokens[3].startswith("c=") else tokens[3]
            capacitors.append((tokens[1], tokens[2], spice_number(value)))
            nets.update(tokens[1:3])
        elif head[0] in "xmrdlqvi":
            nets.update(token for token in tokens[1:] if "=" not in token)
        else:
            raise ValueError(f"unrecognised netlist line: {line}")
    if not subcircuits and not capacitors:
        raise ValueError("no subcircuit and no capacitor in the netlist")
    return capacitors, nets


def coupling(capacitors, nets, first, second):
    for net in (first, second):
        if net not in nets:
            raise ValueError(f"net {net} is not in the netlist")
    pair = {first, second}
    return sum(value for a, b, value in capacitors if {a, b} == pair and a != b)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.coupling", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise ValueError("no netlist given and SIGNOFF_NETLIST is not set")
        with open(args.netlist) as handle:
            capacitors, nets = read_netlist(handle.read())
        figures = {f"coupling_{first}_{second}_af": coupling(capacitors, nets, first, second) * 1e18
                   for first, second in PAIRS}
        plate = next((net for net in DRIVEN_PLATE if net in nets), None)
        if plate is None:
            raise ValueError(f"none of {' '.join(DRIVEN_PLATE)} is in the netlist")
        figures["coupling_alpha1_l_sum1_af"] = coupling(capacitors, nets, plate, "sum1") * 1e18
    except (OSError, ValueError) as error:
        sys.stderr.write(f"ustab.coupling: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
