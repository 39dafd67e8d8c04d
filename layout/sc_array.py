"""Switch rows and unit-capacitor groups of the biquad core, drawn from the kit's PCells.

    $PYTHON_EXE layout/sc_array.py [build/gds/sc_array.gds]
"""

import os
import sys

import klayout.db as pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from ustab import solver  # noqa: E402

# layer numbers of tech/sg13g2.lyp and tech/sg13g2.map in the kit's klayout folder
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
              "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
               "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

PORTS = ("vin vcm v1 out sum1 sum2 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb "
         "vdd vss").split()
PHASES = PORTS[6:18]

# switch sizes, as in ustab/array.py
SWITCH_L = 0.5
SWITCH_NMOS_W = 0.5
SWITCH_PMOS_W = 1.0
SUMMING_PMOS_W = 0.55

# pitches (um)
LINE = 0.3
VIA = 0.19
TRACK_PITCH = 0.8
GATE_PITCH = 2.4
TAP_PITCH = 3.0
ROW_PITCH = 6.4
CHANNEL_LINE_PITCH = 0.55
EDGE_LINE_PITCH = 0.8

# vertical plan
PHASE_TRACK0 = 0.6
NMOS_Y = PHASE_TRACK0 + TRACK_PITCH * (len(PHASES) - 1) + 1.6
PMOS_Y = NMOS_Y + 2.8
NET_TRACK0 = PMOS_Y + 2.6
ARRAY_MARGIN = 1.2

# net tracks, bottom to top; a pair shares one track between the left and right halves
# Driven plates and summing-side plates are kept apart by a vss track, because a coupling from a
# driven plate to any summing-side plate of the same amplifier adds to that capacitor's ratio.
NET_TRACKS = [
    ("vss",), ("vdd",), ("vin",), ("out",), ("v1",),
    ("clear_a", "clear_b"), ("n6", "alpha23_l"), ("alpha1_l", "alpha4_l"), ("clear_a_v1", "alpha5_l"),
    ("vss_shield",),
    ("alpha1_r", "alpha23_r"), ("alpha4_r",), ("alpha5_r",),
    ("vcm",), ("sum1", "sum2"),
]

# transmission gates in drawing order: (name, drain, source, nmos gate, pmos gate)
LEFT_SUMMING = [
    ("clear_a_sum", "sum1", "clear_a", "clr", "clrb"),
    ("alpha1_r_sum1", "alpha1_r", "sum1", "ph2e", "ph2eb"),
    ("alpha1_r_vcm", "alpha1_r", "vcm", "ph1e", "ph1eb"),
]
LEFT_DRIVEN = [
    ("clear_a_hold", "clear_a", "vcm", "clrb", "clr"),
    ("clear_a_out", "clear_a_v1", "v1", "clr", "clrb"),
    ("alpha6_hold", "n6", "vcm", "clrd", "clrdb"),
    ("alpha6_in", "n6", "vin", "clrdb", "clrd"),
    ("alpha1_l_vcm", "alpha1_l", "vcm", "ph1", "ph1b"),
    ("alpha1_l_out", "alpha1_l", "out", "ph2", "ph2b"),
]
RIGHT_INPUT = [
    ("alpha23_l_v1", "alpha23_l", "v1", "ph2", "ph2b"),
    ("alpha4_l_vin", "alpha4_l", "vin", "ph2", "ph2b"),
]
RIGHT_DRIVEN = [
    ("alpha23_l_out", "alpha23_l", "out", "ph1", "ph1b"),
    ("alpha4_l_vcm", "alpha4_l", "vcm", "ph1", "ph1b"),
    ("alpha5_l_out", "alpha5_l", "out", "ph2", "ph2b"),
    ("alpha5_l_vcm", "alpha5_l", "vcm", "ph1", "ph1b"),
    ("clear_b_out", "clear_b", "out", "clr", "clrb"),
    ("clear_b_hold", "clear_b", "vcm", "clrb", "clr"),
]
RIGHT_SUMMING = [
    ("clear_b_sum", "sum2", "clear_b", "clr", "clrb"),
    ("alpha23_r_vcm", "alpha23_r", "vcm", "ph2e", "ph2eb"),
    ("alpha23_r_sum2", "alpha23_r", "sum2", "ph1e", "ph1eb"),
    ("alpha4_r_vcm", "alpha4_r", "vcm", "ph2e", "ph2eb"),
    ("alpha4_r_sum2", "alpha4_r", "sum2", "ph1e", "ph1eb"),
    ("alpha5_r_vcm", "alpha5_r", "vcm", "ph2e", "ph2eb"),
    ("alpha5_r_sum2", "alpha5_r", "sum2", "ph1e", "ph1eb"),
]

# capacitor plates: (top plate, bottom plate); the top plate is cap_cmim's first terminal
PLATES = {
    "C_A": ("sum1", "v1"), "alpha1": ("alpha1_r", "alpha1_l"), "alpha6": ("sum1", "n6"),
    "C_B": ("sum2", "out"), "alpha23": ("alpha23_r", "alpha23_l"), "delta": ("alpha23_r", "alpha23_l"),
    "alpha4": ("alpha4_r", "alpha4_l"), "alpha5": ("alpha5_r", "alpha5_l"), "dummy": ("vss", "vss"),
}

# unit placement of each group inside its ring of dummies, bottom row first
# Every capacitor's units are point-symmetric about the group's centre.
# A dummy column keeps alpha1's driven plate, which carries out in ph2, away from sum1's units.
LEFT_PATTERN = [
    ["alpha1", "dummy", "C_A", "alpha6", "alpha6", "C_A", "dummy", "alpha1"],
    ["alpha1", "dummy", "C_A", "alpha6", "alpha6", "C_A", "dummy", "alpha1"],
]
# Each switched unit has only C_B units and dummies beside it, so every one meets the same neighbours.
RIGHT_PATTERN = [
    ["C_B", "alpha5", "C_B", "alpha23", "C_B", "alpha4", "C_B", "C_B"],
    ["C_B"] * 8,
    ["C_B", "C_B", "alpha4", "C_B", "alpha23", "C_B", "alpha5", "C_B"],
]
# lines up to the top edge, left to right, at the left edge, between the groups and at the right edge;
# each summing node comes up at the left of its own group, where its amplifier sits above
LEFT_EDGE = ["vdd", "vss", "v1", "vcm", "sum1"]
MIDDLE_EDGE = ["vcm", "vss", "vdd", "out", "vcm", "sum2"]
# both ends of C_A's clear resistor, which lies above the array between the amplifiers, come up at the
# left of the middle lines
CLEAR_EDGE = ["clear_a", "clear_a_v1"]
RIGHT_EDGE = ["vss", "vcm", "vdd"]


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def load_kit():
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (base, os.path.join(base, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not load")


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
        self.variants = {}
        # taps[net] = [(x, from_below)], for the extent of each track
        self.taps = {}
        self.track_y = {}
        self.pins = {port: [] for port in PORTS + CLEAR_EDGE}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, x, y, lower, upper):
        """Via stack from metal index lower to upper (1 = Metal1), with landing pads between."""
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
        for level in range(lower + 1, upper):
            self.square(METALS[level - 1], x, y, 0.4)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise RuntimeError(f"PCell {name} did not build")
            self.variants[key] = variant
        variant = self.variants[key]
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        return variant

    def extent(self, variant, layer):
        return variant.dbbox_per_layer(self.index[layer])

    def tap(self, net, x, y, from_below):
        """Vertical line from y to the net's track: Metal2 from below, Metal4 from above."""
        track = self.track_y[net]
        layer, lower, upper = ("Metal2", 2, 3) if from_below else ("Metal4", 3, 4)
        self.box(layer, x - LINE / 2, min(y, track) - 0.2, x + LINE / 2, max(y, track) + 0.2)
        self.via(x, track, lower, upper)
        self.taps.setdefault(net, []).append(x)


def plan_tracks(drawing):
    for index, phase in enumerate(PHASES):
        drawing.track_y[phase] = PHASE_TRACK0 + index * TRACK_PITCH
    for index, nets in enumerate(NET_TRACKS):
        for net in nets:
            drawing.track_y[net] = NET_TRACK0 + index * TRACK_PITCH
    return NET_TRACK0 + (len(NET_TRACKS) - 1) * TRACK_PITCH


def draw_gate(drawing, x0, gate, well):
    name, drain, source, on, off = gate
    pmos_w = SUMMING_PMOS_W if well == "vcm" else SWITCH_PMOS_W
    drawing.pcell("nmos", {"w": SWITCH_NMOS_W * 1e-6, "l": SWITCH_L * 1e-6, "ng": 1}, x0, NMOS_Y)
    drawing.pcell("pmos", {"w": pmos_w * 1e-6, "l": SWITCH_L * 1e-6, "ng": 1}, x0, PMOS_Y)

    # drain and source straps joining the two devices
    top = PMOS_Y + pmos_w + 0.45
    for offset, net in ((0.15, drain), (1.03, source)):
        drawing.box("Metal1", x0 + offset - 0.08, NMOS_Y, x0 + offset + 0.08, top)
        drawing.square("Metal1", x0 + offset, top, 0.32)
        drawing.via(x0 + offset, top, 1, 2)
        drawing.tap(net, x0 + offset, top, from_below=True)

    # nmos gate contact below the device
    drawing.box("GatPoly", x0 + 0.34, NMOS_Y - 0.88, x0 + 0.84, NMOS_Y)
    contact_y = NMOS_Y - 0.62
    drawing.square("Cont", x0 + 0.59, contact_y, 0.16)
    drawing.square("Metal1", x0 + 0.59, contact_y, 0.32)
    drawing.via(x0 + 0.59, contact_y, 1, 2)
    drawing.tap(on, x0 + 0.59, contact_y, from_below=True)

    # pmos gate contact between the rows, beside the drain strap
    contact_y = PMOS_Y - 0.75
    drawing.box("GatPoly", x0 + 0.34, PMOS_Y - 0.9, x0 + 0.84, PMOS_Y)
    drawing.box("GatPoly", x0 + 0.34, PMOS_Y - 0.9, x0 + 1.82, PMOS_Y - 0.6)
    drawing.square("Cont", x0 + 1.6, contact_y, 0.16)
    drawing.square("Metal1", x0 + 1.6, contact_y, 0.32)
    drawing.via(x0 + 1.6, contact_y, 1, 2)
    drawing.tap(off, x0 + 1.6, contact_y, from_below=True)


def draw_taps(drawing, x0, well):
    # substrate tie in the nmos row, well tie in the pmos row
    drawing.pcell("ptap1", {}, x0, NMOS_Y)
    drawing.via(x0 + 0.39, NMOS_Y + 0.39, 1, 2)
    drawing.tap("vss", x0 + 0.39, NMOS_Y + 0.39, from_below=True)

    tie_x = x0 + 1.4
    drawing.box("Activ", tie_x, PMOS_Y, tie_x + 0.78, PMOS_Y + 0.78)
    for dx in (0.14, 0.48):
        for dy in (0.14, 0.48):
            drawing.box("Cont", tie_x + dx, PMOS_Y + dy, tie_x + dx + 0.16, PMOS_Y + dy + 0.16)
    drawing.box("Metal1", tie_x + 0.14, PMOS_Y + 0.09, tie_x + 0.64, PMOS_Y + 0.69)
    drawing.via(tie_x + 0.39, PMOS_Y + 0.39, 1, 2)
    drawing.tap(well, tie_x + 0.39, PMOS_Y + 0.39, from_below=True)


def draw_well_group(drawing, x0, gates, well):
    """Taps, the gates and taps again, in one nwell; returns the x after the group."""
    start = x0
    draw_taps(drawing, x0, well)
    x = x0 + TAP_PITCH
    for gate in gates:
        draw_gate(drawing, x, gate, well)
        x += GATE_PITCH
    draw_taps(drawing, x, well)
    drawing.box("NWell", start + 1.0, PMOS_Y - 0.45, x + 2.6, PMOS_Y + SWITCH_PMOS_W + 0.45)
    return x + TAP_PITCH


def draw_switches(drawing, x0, groups):
    """Well groups side by side; returns the centre of the free column after each."""
    x = x0
    gaps = []
    for gates, well in groups:
        x = draw_well_group(drawing, x, gates, well)
        gaps.append(x + GATE_PITCH / 2)
        x += GATE_PITCH
    return gaps


class Group:
    """One unit group with its ring of dummies; slot (0, 0) is the lower left dummy."""

    def __init__(self, name, pattern, table, x0, y0):
        self.name = name
        self.rows = len(pattern) + 2
        self.columns = len(pattern[0]) + 2
        self.slots = [["dummy"] * self.columns for _ in range(self.rows)]
        for row, names in enumerate(pattern):
            for column, cap in enumerate(names):
                self.slots[row + 1][column + 1] = cap
        self.trims = {}
        self.attached = set()
        self.x0, self.y0 = x0, y0
        self.check_units(table)
        self.place_trims(table)
        self.channel_nets = [self.nets_of_column(column) for column in range(self.columns)]
        widest = max(len(nets) for nets in self.channel_nets)
        # first line clears the plate by the island's spacing; the last leaves room for its pad
        self.pitch = round(6.8 + CHANNEL_LINE_PITCH * (widest - 1), 1)

    def check_units(self, table):
        counts = {}
        for row in self.slots:
            for cap in row:
                counts[cap] = counts.get(cap, 0) + 1
        for entry in table:
            if entry.name in counts and counts[entry.name] != entry.units:
                raise ValueError(f"{self.name} places {counts[entry.name]} units of {entry.name}, "
                                 f"the capacitor table asks for {entry.units}")

    def place_trims(self, table):
        # each trim sits in the bottom dummy row under a column of its own capacitor, preferring one
        # whose unit is in the lowest row and then a column near the group's edge
        own = {"delta": "alpha23"}
        for entry in table:
            if not entry.trim_w_um:
                continue
            parent = own.get(entry.name, entry.name)
            candidates = []
            for column in range(self.columns):
                rows = [row for row in range(1, self.rows - 1) if self.slots[row][column] == parent]
                if rows and self.slots[0][column] == "dummy":
                    candidates.append((rows[0], min(column, self.columns - 1 - column), -column, column))
            if not candidates:
                if any(parent in row for row in self.slots):
                    raise ValueError(f"{self.name} has no free slot for the trim of {entry.name}")
                continue
            column = min(candidates)[-1]
            self.slots[0][column] = entry.name
            self.trims[(0, column)] = (entry.trim_w_um, entry.trim_l_um)
            if self.slots[1][column] == parent:
                self.attached.add((0, column))

    def nets_of_column(self, column):
        tops, bottoms = [], []
        for row in range(self.rows):
            top, bottom = PLATES[self.slots[row][column]]
            if bottom != "vss" and bottom not in bottoms:
                bottoms.append(bottom)
            if top != "vss" and top not in tops:
                tops.append(top)
        # Top plates come first, beside the column's own bottom plates, then an empty place, the
        # bottom plates and a vss shield beside the next column, so a summing-side line never runs
        # along another capacitor's driven plate. Dummies tie to the shield.
        return tops + ["space"] + bottoms + ["shield"]

    def width(self):
        return self.columns * self.pitch

    def height(self):
        return self.rows * ROW_PITCH

    def line_x(self, column, net):
        net = "shield" if net == "vss" else net
        return self.x0 + column * self.pitch + 6.3 + CHANNEL_LINE_PITCH * self.channel_nets[column].index(net)


def draw_attached_trim(drawing, group, row, column, size, unit):
    """A trim right below a unit of its own capacitor, on a common bottom plate.

    The trim's MIM ends the minimum MIM space below the unit's, so its TopMetal1 strap to the unit's
    plate is short and crosses little bottom plate outside the MIM.
    """
    w, l = size
    sx = group.x0 + column * group.pitch
    sy = group.y0 + row * ROW_PITCH
    above = sy + ROW_PITCH + 0.6
    x0 = grid(sx + 0.6 + (unit[0] - w) / 2)
    y0 = grid(above - 0.6 - l)
    variant = drawing.pcell("cmim", {"w": round(w * 1e-6, 12), "l": round(l * 1e-6, 12)}, x0, y0)
    plate = drawing.extent(variant, "Metal5").moved(x0, y0)
    pad = drawing.extent(variant, "TopMetal1").moved(x0, y0)
    drawing.box("Metal5", plate.left, plate.top - 0.1, plate.right, above)
    # the strap is at least as wide as the pad, which leaves no notch under the unit's pad
    half = max(0.82, pad.width() / 2)
    drawing.box("TopMetal1", pad.center().x - half, pad.bottom, pad.center().x + half, above + 0.425 + 0.5)


def draw_group(drawing, group, table):
    sizes = {entry.name: (entry.unit_w_um, entry.unit_l_um) for entry in table}
    unit = sizes["C_A"]
    reach = {}
    for row in range(group.rows):
        for column in range(group.columns):
            cap = group.slots[row][column]
            if (row, column) in group.attached:
                draw_attached_trim(drawing, group, row, column, group.trims[(row, column)], unit)
                continue
            w, l = group.trims.get((row, column), sizes.get(cap, unit))
            sx = group.x0 + column * group.pitch
            sy = group.y0 + row * ROW_PITCH

            # a trim on its own is centred on the unit's place and wired exactly as a unit is
            x0 = grid(sx + 0.6 + (unit[0] - w) / 2)
            y0 = grid(sy + 0.6 + (unit[1] - l) / 2)
            variant = drawing.pcell("cmim", {"w": round(w * 1e-6, 12), "l": round(l * 1e-6, 12)}, x0, y0)
            plate = drawing.extent(variant, "Metal5").moved(x0, y0)
            pad = drawing.extent(variant, "TopMetal1").moved(x0, y0)
            top, bottom = PLATES[cap]

            # bottom plate: a tab out to its line
            x_bottom = group.line_x(column, bottom)
            tab_y = sy + 0.5
            drawing.box("Metal5", plate.right - 0.5, tab_y - 0.25, plate.right, plate.bottom + 0.1)
            drawing.box("Metal5", plate.right - 0.5, tab_y - 0.25, x_bottom + 0.2, tab_y + 0.25)
            drawing.via(x_bottom, tab_y, 4, 5)
            reach[(column, bottom)] = max(reach.get((column, bottom), 0), tab_y)

            # top plate: a TopMetal1 stub to a TopVia1 on an island, then down to its line
            x_top = group.line_x(column, top)
            via_x = sx + 6.45
            centre_y = grid(sy + 0.6 + unit[1] / 2)
            drawing.box("TopMetal1", pad.left, centre_y - 0.82, via_x + 0.63, centre_y + 0.82)
            drawing.square("TopVia1", via_x, centre_y, 0.42)
            drawing.box("Metal5", via_x - 0.31, centre_y - 0.31, max(via_x + 0.31, x_top + 0.2), centre_y + 0.31)
            drawing.via(x_top, centre_y, 4, 5)
            reach[(column, top)] = max(reach.get((column, top), 0), centre_y)

    # shield lines the height of the group
    for column in range(group.columns):
        x = group.line_x(column, "shield")
        drawing.box("Metal4", x - LINE / 2, group.y0, x + LINE / 2, group.y0 + group.height())
        drawing.tap("vss", x, group.y0, from_below=False)

    # channel lines down to the tracks
    for (column, net), y in reach.items():
        x = group.line_x(column, net)
        drawing.box("Metal4", x - LINE / 2, y, x + LINE / 2, y + 0.2)
        drawing.tap(net, x, y, from_below=False)

    # Both plate tracks of every switched capacitor run the width of the group, so each line of
    # one capacitor crosses each track of another the same number of times.
    switched = {PLATES[cap] for row in group.slots for cap in row if PLATES[cap][0] not in ("sum1", "sum2", "vss")}
    if len(switched) > 1:
        for net in {net for plates in switched for net in plates}:
            drawing.taps[net] += [group.x0, group.x0 + group.width()]


def draw_edge_lines(drawing, x0, nets, top_y):
    """Lines from the tracks up to the top edge, where the amplifiers above reach them."""
    for index, net in enumerate(nets):
        x = x0 + index * EDGE_LINE_PITCH
        track = drawing.track_y[net]
        drawing.box("Metal4", x - LINE / 2, track, x + LINE / 2, top_y)
        drawing.tap(net, x, track, from_below=False)
        drawing.pins[net].append((pya.DBox(x - LINE / 2, top_y - 1.0, x + LINE / 2, top_y), "Metal4"))
        if net == "vss":
            drawing.via(x, drawing.track_y["vss_shield"], 3, 4)
            drawing.taps.setdefault("vss_shield", []).append(x)


def draw_tracks(drawing, left_limit):
    shared = {net for nets in NET_TRACKS if len(nets) == 1 for net in nets}
    for net, y in drawing.track_y.items():
        xs = drawing.taps.get(net)
        if not xs:
            if net in PHASES:
                raise ValueError(f"{net} drives no gate")
            continue
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if net in PHASES:
            left = 0.0
        if net not in shared and net not in PHASES and (left < left_limit < right):
            raise ValueError(f"track of {net} crosses into the other half")
        drawing.box("Metal3", left, y - LINE / 2, right, y + LINE / 2)
        if net in PHASES:
            drawing.pins[net].append((pya.DBox(0.0, y - LINE / 2, 1.0, y + LINE / 2), "Metal3"))


def draw(layout, table=None):
    """Draws cell sc_array in layout; returns (cell, pins), with pins of the ports and of the clear
    resistor's ends."""
    load_kit()
    table = solver.capacitor_table() if table is None else table
    cell = layout.create_cell("sc_array")
    drawing = Drawing(layout, cell)
    last_track = plan_tracks(drawing)

    array_y = last_track + ARRAY_MARGIN + 0.6
    left_x = 0.6 + len(LEFT_EDGE) * EDGE_LINE_PITCH
    left = Group("C_A group", LEFT_PATTERN, table, left_x, array_y)
    right = Group("C_B group", RIGHT_PATTERN, table, 0.0, array_y)
    middle_x = left_x + left.width() + 0.6
    middle_lines_x = middle_x + 0.3 + len(CLEAR_EDGE) * EDGE_LINE_PITCH
    right.x0 = middle_lines_x - 0.3 + len(MIDDLE_EDGE) * EDGE_LINE_PITCH + 0.6
    top_y = array_y + max(left.height(), right.height())

    gaps = draw_switches(drawing, left_x, [(LEFT_SUMMING, "vcm"), (LEFT_DRIVEN, "vdd")])

    # vin comes up from the bottom edge between the wells, clear of every summing-side line
    drawing.tap("vin", gaps[0], 0.2, from_below=True)
    drawing.pins["vin"].append((pya.DBox(gaps[0] - LINE / 2, 0.0, gaps[0] + LINE / 2, 1.0), "Metal2"))

    # v1 and vin enter the right half at its first gates, so no sum2 line crosses them
    draw_switches(drawing, right.x0, [(RIGHT_INPUT, "vdd"), (RIGHT_SUMMING, "vcm"), (RIGHT_DRIVEN, "vdd")])
    draw_group(drawing, left, table)
    draw_group(drawing, right, table)
    draw_edge_lines(drawing, 0.6, LEFT_EDGE, top_y)
    draw_edge_lines(drawing, middle_x + 0.3, CLEAR_EDGE, top_y)
    draw_edge_lines(drawing, middle_lines_x, MIDDLE_EDGE, top_y)
    draw_edge_lines(drawing, right.x0 + right.width() + 0.3, RIGHT_EDGE, top_y)
    draw_tracks(drawing, middle_lines_x + 0.9)

    missing = [port for port in PORTS + CLEAR_EDGE if not drawing.pins[port]]
    if missing:
        raise ValueError(f"ports without an access shape: {' '.join(missing)}")
    return cell, drawing.pins


def label(layout, cell, pins):
    for port in PORTS:
        shapes = pins[port]
        for box, layer in shapes:
            cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(box)
            text = pya.DText(port, pya.DTrans(box.center().x, box.center().y))
            cell.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(ROOT, "build", "gds", "sc_array.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    label(layout, cell, pins)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"sc_array {box.width():.2f} x {box.height():.2f} um, written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
