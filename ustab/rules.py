"""Latch-up tie distance (LU.b) and wide-line spacing measured on a GDS.

python3 -m ustab.rules GDS [--cell NAME] [--netlist NETLIST]

Prints lu_b_violations and wide_space_violations, and one line a rule on stderr. NETLIST defaults to
$SIGNOFF_NETLIST; when one is given, the cell must be its first subcircuit and label all of its ports.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS numbers of tech/sg13g2.lyp in the kit's klayout folder (libs.tech/klayout)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 64

# (layers, line wider than, parallel run above, space at least), in um
WIDE_SPACING = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


def read_cell(path, name=None):
    if not os.path.isfile(path):
        raise ValueError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable layout: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius_dbu):
    # inscribed polygon, so the grown tie never reaches past the true distance
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, cell):
    """Parts of N+ active outside every well that lie further than 20 um from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    outside = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_plus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) - outside
    ties = (activ & region(layout, cell, PSD)) - outside
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    reach = ties.minkowski_sum(disc(TIE_DISTANCE_UM / layout.dbu))
    return n_plus - reach


def on_wide(edge, partner, wide, dbu):
    # step two grid points from the edge, away from its partner, and see whether that lies on a wide part
    middle = edge.p1 + (edge.p2 - edge.p1) * 0.5
    other = partner.p1 + (partner.p2 - partner.p1) * 0.5
    dx, dy = middle.x - other.x, middle.y - other.y
    length = math.hypot(dx, dy) or 1.0
    probe = db.Point(round(middle.x + 2 * dx / length), round(middle.y + 2 * dy / length))
    return not wide.interacting(db.Region(db.Box(probe.x - 1, probe.y - 1, probe.x + 1, probe.y + 1))).is_empty()


def wide_space(layout, cell, layer, width_um, run_um, space_um):
    """Edge pairs closer than space_um beside a part wider than width_um, over a run above run_um."""
    metal = region(layout, cell, METAL[layer])
    if metal.is_empty():
        return []
    half = round(width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space_um / layout.dbu), False, db.Metrics.Projection, None,
                              round(run_um / layout.dbu) + 1, None)
    return [pair for pair in pairs.each()
            if on_wide(pair.first, pair.second, wide, layout.dbu) or on_wide(pair.second, pair.first, wide, layout.dbu)]


def subcircuit(path):
    """Name and ports of the first subcircuit of a SPICE netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"netlist {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.lower().split()
        if tokens and tokens[0] == ".subckt" and len(tokens) > 1:
            return tokens[1], [token for token in tokens[2:] if "=" not in token]
    raise ValueError(f"netlist {path} has no subcircuit")


def check_against(layout, cell, netlist):
    name, ports = subcircuit(netlist)
    if cell.name.lower() != name:
        raise ValueError(f"the GDS cell {cell.name} is not the netlist's {name}")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    missing = [port for port in ports if port not in labels]
    if missing:
        raise ValueError(f"the GDS cell {cell.name} labels none of {' '.join(missing)}")


def measure(path, name=None, netlist=None):
    layout, cell = read_cell(path, name)
    if netlist:
        check_against(layout, cell, netlist)
    details = {"LU.b": lu_b(layout, cell).count()}
    total = 0
    for layers, width_um, run_um, space_um in WIDE_SPACING:
        for layer in layers:
            count = len(wide_space(layout, cell, layer, width_um, run_um, space_um))
            details[f"{layer} {space_um:g} um beside lines over {width_um:g} um"] = count
            total += count
    return {"lu_b_violations": details["LU.b"], "wide_space_violations": total}, details


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustab.rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    try:
        figures, details = measure(args.gds, args.cell, args.netlist)
    except ValueError as error:
        sys.stderr.write(f"ustab.rules: {error}\n")
        return 1
    for rule, count in details.items():
        sys.stderr.write(f"{rule}: {count}\n")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
