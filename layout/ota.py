import os
import sys

import pya

# device sizes of ip/ota.sp, in um
PAIR_BOTTOM_W = 8.0
PAIR_BOTTOM_L = 2.0
PAIR_TOP_W = 20.0
PAIR_TOP_L = 0.5
MIRROR_W = 8.0
MIRROR_L = 1.0
STAGE2_W = 32.0
STAGE2_L = 1.0
STAGE2_NG = 4
TAIL_UNIT_W = 4.0
TAIL_UNIT_L = 4.0
TAIL_CASCODE_W = 40.0
TAIL_CASCODE_L = 0.5
TAIL_NG = 2
SINK_UNIT_W = 8.0
SINK_UNIT_L = 4.0
SINK_CASCODE_W = 80.0
SINK_CASCODE_L = 0.5
SINK_NG = 4
MILLER_W = 25.0
MILLER_L = 26.0
OTA1_MILLER_L = 6.6
NULLING_W = 0.5
NULLING_L = 1750.0
NULLING_SEGMENTS = 35

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19
PAD = 0.39
GRID = 0.005


def load_kit():
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (base, os.path.join(base, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{value:.4g}u"


class Painter:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose == "pin":
            datatype = 2
        elif purpose == "text":
            datatype = 25
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, x1, y1, x2, y2, width=0.3):
        # a straight run between two points, ends padded to the width
        half = width / 2
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        return self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pad(self, name, x, y, size=PAD):
        x, y = snap(x), snap(y)
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        lo, hi = METALS.index(low), METALS.index(high)
        for level in range(lo, hi + 1):
            self.pad(METALS[level], x, y)
        for level in range(lo, hi):
            self.pad(CUTS[level], x, y, VIA)

    def top_via(self, x, y):
        # Metal5 to TopMetal1
        self.pad("Metal5", x, y, 0.62)
        self.pad("TopVia1", x, y, 0.42)
        self.pad("TopMetal1", x, y, 1.64)

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, name, text, box):
        self.cell.shapes(self.layer(name, "pin")).insert(box)
        self.cell.shapes(self.layer(name, "text")).insert(pya.DText(text, box.center().x, box.center().y))


def shapes_of(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    boxes = []
    if index is None:
        return boxes
    found = cell.begin_shapes_rec(index)
    while not found.at_end():
        boxes.append(found.shape().dbbox().transformed(found.dtrans()))
        found.next()
    return boxes


class Mos:
    """One kit transistor with its gates joined by a poly bar above the active area (local frame)."""

    def __init__(self, painter, kind, w, l, ng, x, y, flip=False):
        self.painter = painter
        self.trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))
        cell = painter.pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, self.trans)
        self.height = w / ng
        strips = {}
        for box in shapes_of(cell, "Metal1"):
            strips[round(box.left, 3)] = box
        self.strips = [strips[key] for key in sorted(strips)]
        gates = {}
        for box in shapes_of(cell, "GatPoly"):
            gates[round(box.left, 3)] = box
        self.gates = [gates[key] for key in sorted(gates)]

    def local(self, name, x1, y1, x2, y2):
        box = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        return self.painter.box(name, box.left, box.bottom, box.right, box.top)

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def strip_x(self, index):
        return self.trans * pya.DPoint(self.strips[index].center().x, 0)

    def gate_bar(self, left=None, right=None):
        # poly bar and contacts past the active end; returns the Metal1 bar in the global frame
        h = self.height
        for gate in self.gates:
            self.local("GatPoly", gate.left, h + 0.10, gate.right, h + 0.60)
            cx = gate.center().x
            self.local("Cont", cx - 0.08, h + 0.30, cx + 0.08, h + 0.46)
        x1 = self.gates[0].center().x - 0.13 if left is None else left - self.trans.disp.x
        x2 = self.gates[-1].center().x + 0.13 if right is None else right - self.trans.disp.x
        return self.local("Metal1", x1, h + 0.25, x2, h + 0.51)

    def gate_y(self):
        return self.point(0, self.height + 0.38).y

    def stretch(self, index, to_y):
        # extend a source or drain strip to a global height
        strip = self.strips[index].transformed(self.trans)
        x = strip.center().x
        if to_y > strip.top:
            return self.painter.box("Metal1", x - 0.08, strip.top, x + 0.08, to_y)
        return self.painter.box("Metal1", x - 0.08, to_y, x + 0.08, strip.bottom)

    def tap(self, index, y, high="Metal2"):
        x = self.strip_x(index).x
        self.painter.via(x, y, "Metal1", high)
        return x


def rails(painter, x1, x2, y, kind):
    # tie strip under a Metal1 rail 1.2 um tall
    painter.pcell(kind, {"w": um(x2 - x1), "l": um(1.0)}, pya.DTrans(pya.DVector(x1, y + 0.1)))
    return painter.box("Metal1", x1 - 0.2, y, x2 + 0.2, y + 1.2)


def mos_width(ng, l):
    return ng * (l + 0.38) + 0.3


def draw(layout, name="ota", miller_l=MILLER_L):
    load_kit()
    cell = layout.create_cell(name)
    p = Painter(cell)
    pins = {}

    # current-source units on the vss rail, both cascodes over the tail unit
    sink_unit = Mos(p, "nmos", SINK_UNIT_W, SINK_UNIT_L, SINK_NG, 0.0, 2.0)
    tail_x0 = max(mos_width(SINK_NG, SINK_UNIT_L) + 1.0, 21.0)
    tail_unit = Mos(p, "nmos", TAIL_UNIT_W, TAIL_UNIT_L, TAIL_NG, tail_x0, 2.0)
    sink_cascode = Mos(p, "nmos", SINK_CASCODE_W, SINK_CASCODE_L, SINK_NG, tail_x0, 5.6)
    tail_cascode = Mos(p, "nmos", TAIL_CASCODE_W, TAIL_CASCODE_L, TAIL_NG,
                       tail_x0 + mos_width(SINK_NG, SINK_CASCODE_L) + 0.7, 5.6)
    if sink_cascode.height != tail_cascode.height:
        raise ValueError("the cascodes share one gate bar, so their fingers must be equally wide")
    right_edge = max(tail_x0 + mos_width(TAIL_NG, TAIL_UNIT_L),
                     tail_cascode.trans.disp.x + mos_width(TAIL_NG, TAIL_CASCODE_L))
    vbn_x = right_edge - 0.9
    inp_x = right_edge - 0.2
    out_x = right_edge + 0.6
    cascode_top = 5.6 + sink_cascode.height

    # substrate ties: bottom rail and a column each side of the nmos devices
    column_top = max(cascode_top, 25.6) + 0.4
    vss_rail = rails(p, -2.0, right_edge + 1.9, 0.3, "ptap1")
    for x in (-2.0, right_edge + 0.9):
        p.pcell("ptap1", {"w": um(1.0), "l": um(column_top - 1.9)}, pya.DTrans(pya.DVector(x, 1.9)))
        p.box("Metal1", x, 0.3, x + 1.0, column_top)
    pins["vss"] = [(vss_rail.to_itype(layout.dbu), "Metal1")]

    for device in (sink_unit, tail_unit):
        for index in range(0, len(device.strips), 2):
            device.stretch(index, 1.5)
    unit_bar = sink_unit.gate_bar(right=vbn_x + 0.2)
    tail_unit.gate_bar()
    for device in (sink_cascode, tail_cascode):
        for index in range(0, len(device.strips), 2):
            device.stretch(index, 5.30)
        last = len(device.strips) - 1 - (len(device.strips) - 1) % 2
        p.box("Metal1", device.strip_x(0).x - 0.08, 5.04, device.strip_x(last).x + 0.08, 5.30)
    cascode_bar = sink_cascode.gate_bar(right=vbn_x + 0.2)
    tail_cascode.gate_bar()

    # sink_x and tail_x, each from the unit's drains up onto its cascode's source bus
    drains = [sink_unit.tap(index, 3.1) for index in range(1, len(sink_unit.strips), 2)]
    x = (sink_cascode.strip_x(0).x + sink_cascode.strip_x(1).x) / 2
    p.wire("Metal2", drains[0], 3.1, x, 3.1)
    p.wire("Metal2", x, 3.1, x, 5.105)
    p.via(x, 5.105, "Metal1", "Metal2")
    start = tail_unit.tap(1, 2.4)
    x = (tail_cascode.strip_x(0).x + tail_cascode.strip_x(1).x) / 2
    p.wire("Metal2", start, 2.4, x, 2.4)
    p.wire("Metal2", x, 2.4, x, 5.105)
    p.via(x, 5.105, "Metal1", "Metal2")

    # vbn down the right side
    p.via(vbn_x, unit_bar.center().y, "Metal1", "Metal3")
    p.via(vbn_x, cascode_bar.center().y, "Metal1", "Metal3")

    # input pair: columns A B B A, self-cascoded, sources on one tail bus
    columns = [0.0, 4.6, 9.2, 13.8]
    sides = ["a", "b", "b", "a"]
    bottoms, tops = [], []
    for xc in columns:
        bottom = Mos(p, "nmos", PAIR_BOTTOM_W / 2, PAIR_BOTTOM_L, 1, xc, 6.0)
        joint = bottom.strips[1]
        top = Mos(p, "nmos", PAIR_TOP_W / 2, PAIR_TOP_L, 1, xc + joint.left - 0.07, 12.4)
        bottom.stretch(0, 5.70)
        p.box("Metal1", xc + joint.left, 6.0 + bottom.height, xc + joint.right, 12.4)
        bottom.gate_bar()
        top.gate_bar()
        bottoms.append(bottom)
        tops.append(top)
    p.box("Metal1", 0.07, 5.44, 19.7, 5.70)
    p.via(19.5, 5.57, "Metal1", "Metal2")
    p.wire("Metal2", 19.5, 5.57, 19.5, 6.5)
    p.wire("Metal2", 19.5, 6.5, tail_cascode.tap(1, 6.5), 6.5)

    # gates of the pair on Metal3 lines, one a column
    gate_lines = []
    for bottom, top in zip(bottoms, tops):
        gx = bottom.point(bottom.gates[0].center().x, 0).x
        tx = top.point(top.gates[0].center().x, 0).x
        p.via(gx, bottom.gate_y(), "Metal1", "Metal3")
        p.via(tx, top.gate_y(), "Metal1", "Metal2")
        p.wire("Metal2", tx, top.gate_y(), gx, top.gate_y())
        p.via(gx, top.gate_y(), "Metal2", "Metal3")
        gate_lines.append(gx)

    # x1 and x2 joints, then the drains onto mirror and first
    for side, y in (("a", 11.1), ("b", 11.7)):
        xs = [bottoms[i].strip_x(1).x for i in range(4) if sides[i] == side]
        for x in xs:
            p.via(x, y, "Metal1", "Metal2")
        p.wire("Metal2", xs[0], y, xs[-1], y)
    for side, y in (("a", 21.5), ("b", 20.8)):
        xs = [tops[i].tap(1, y) for i in range(4) if sides[i] == side]
        p.wire("Metal2", xs[0], y, xs[-1], y)
    first_x = tops[2].strip_x(1).x
    p.via(first_x, 20.8, "Metal2", "Metal3")
    mirror_x = 14.0
    p.via(mirror_x, 21.5, "Metal2", "Metal3")

    # inn joins the a columns and leaves at the bottom edge; inp joins the b columns
    inn_left, inn_right = gate_lines[0], gate_lines[3]
    p.wire("Metal3", inn_left, 0.0, inn_left, 23.6)
    p.wire("Metal3", inn_right, bottoms[3].gate_y(), inn_right, 23.6)
    for x in (inn_left, inn_right):
        p.via(x, 23.6, "Metal3", "Metal4")
    p.wire("Metal4", inn_left, 23.6, inn_right, 23.6)
    for x in (gate_lines[1], gate_lines[2]):
        p.wire("Metal3", x, bottoms[1].gate_y(), x, 24.4)
        p.via(x, 24.4, "Metal3", "Metal4")
    p.wire("Metal4", gate_lines[1], 24.4, inp_x, 24.4)
    p.via(inp_x, 24.4, "Metal3", "Metal4")

    # pmos band: mirror load and second stage, flipped so the sources face the vdd rail
    band = max(cascode_top, 25.6)
    pmos_bottom = band + 1.6
    bar_y = pmos_bottom - 0.38
    stage2_height = STAGE2_W / STAGE2_NG
    pmos_top = pmos_bottom + max(MIRROR_W / 2, stage2_height)
    rail_y = pmos_top + 0.8
    p.box("NWell", 2.0, band + 0.8, right_edge - 0.2, rail_y + 1.6)
    vdd_rail = rails(p, 2.5, right_edge - 0.7, rail_y, "ntap1")
    p.box("Metal1", -3.2, vdd_rail.bottom, vdd_rail.left, vdd_rail.top)
    pins["vdd"] = [(pya.DBox(-3.2, vdd_rail.bottom, -2.2, vdd_rail.top).to_itype(layout.dbu), "Metal1")]

    # mirror load, columns A B B A
    loads = []
    for xc in [3.0, 5.6, 8.2, 10.8]:
        load = Mos(p, "pmos", MIRROR_W / 2, MIRROR_L, 1, xc, pmos_bottom + MIRROR_W / 2, flip=True)
        load.gate_bar()
        load.stretch(0, rail_y)
        loads.append(load)
    left = loads[0].point(loads[0].gates[0].center().x, 0).x - 0.13
    mirror_bar = p.box("Metal1", left, bar_y - 0.13, mirror_x + 0.2, bar_y + 0.13)
    for i in (0, 3):
        loads[i].stretch(1, mirror_bar.top)
    xs = [loads[i].tap(1, pmos_bottom + 1.8) for i in (1, 2)]
    p.wire("Metal2", xs[0], pmos_bottom + 1.8, first_x, pmos_bottom + 1.8)
    p.via(first_x, pmos_bottom + 1.8, "Metal2", "Metal3")
    p.wire("Metal3", mirror_x, 21.5, mirror_x, bar_y)
    p.via(mirror_x, bar_y, "Metal1", "Metal3")

    # second stage
    stage2_x = right_edge - 2.2 - mos_width(STAGE2_NG, STAGE2_L)
    stage2 = Mos(p, "pmos", STAGE2_W, STAGE2_L, STAGE2_NG, stage2_x, pmos_bottom + stage2_height, flip=True)
    stage2.gate_bar(left=stage2_x - 0.5)
    for index in range(0, len(stage2.strips), 2):
        stage2.stretch(index, rail_y)
    tap_y = pmos_bottom + stage2_height - 2.2
    xs = [stage2.tap(index, tap_y) for index in range(1, len(stage2.strips), 2)]
    p.wire("Metal2", xs[0], tap_y, out_x, tap_y)
    out_strap = cascode_top - 1.1
    xs = [sink_cascode.tap(index, out_strap) for index in range(1, len(sink_cascode.strips), 2)]
    p.wire("Metal2", xs[0], out_strap, out_x, out_strap)
    for y in (tap_y, out_strap):
        p.via(out_x, y, "Metal2", "Metal3")
    p.wire("Metal3", out_x, 0.0, out_x, tap_y)

    # first: pair, mirror output, second-stage gate and the top plate
    p.via(first_x, bar_y, "Metal3", "Metal4")
    p.wire("Metal4", first_x, bar_y, stage2_x - 0.3, bar_y)
    p.via(stage2_x - 0.3, bar_y, "Metal1", "Metal4")

    # miller capacitor above the pmos band, top plate on first
    cap_y = rail_y + 3.0
    p.pcell("cmim", {"w": um(MILLER_W), "l": um(miller_l)}, pya.DTrans(pya.DVector(1.0, cap_y)))
    plate_right = 1.0 + MILLER_W + 0.6
    via_y = rail_y + 1.0
    p.wire("Metal3", first_x, 20.8, first_x, via_y)
    p.via(first_x, via_y, "Metal3", "Metal5")
    p.top_via(first_x, via_y)
    p.box("TopMetal1", first_x - 0.82, via_y, first_x + 0.82, cap_y + 1.0)

    # nulling resistor, straight segments joined at alternate ends
    pitch = 0.7
    length = round(NULLING_L / NULLING_SEGMENTS, 2)
    left = right_edge + 3.1
    for index in range(NULLING_SEGMENTS):
        x = left + pitch * index
        p.pcell("rsil", {"w": um(NULLING_W), "l": um(length)}, pya.DTrans(pya.DVector(x, 2.0)))
        if index + 1 < NULLING_SEGMENTS:
            y = 2.0 + length + 0.07 if index % 2 == 0 else 2.0 - 0.33
            p.box("Metal1", x + 0.02, y, x + pitch + 0.48, y + 0.26)
    comp_x = left + pitch * (NULLING_SEGMENTS - 1) + 0.25
    comp_y = 2.0 + length + 0.2 if NULLING_SEGMENTS % 2 == 1 else 2.0 - 0.2
    p.via(comp_x, comp_y, "Metal1", "Metal5")
    p.box("Metal5", plate_right - 0.6, comp_y - 0.3, comp_x + 0.2, comp_y + 0.3)
    plate_middle = cap_y + miller_l / 2
    p.box("Metal5", plate_right - 0.6, min(comp_y, plate_middle), plate_right, max(comp_y, plate_middle))
    out_end = left + 0.25
    p.via(out_end, 1.8, "Metal1", "Metal2")
    p.wire("Metal2", out_x, 1.8, out_end, 1.8)
    p.via(out_x, 1.8, "Metal2", "Metal3")

    # vbn and inp to the top edge, which stays where ota's is for any miller_l, so both
    # amplifiers share one set of pin places
    top_edge = max(cap_y + MILLER_L + 1.0, comp_y + 1.0)
    p.wire("Metal3", vbn_x, unit_bar.center().y, vbn_x, top_edge)
    p.wire("Metal3", inp_x, 24.4, inp_x, top_edge)

    def edge_pin(x, y, layer):
        return (pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15).to_itype(layout.dbu), layer)

    pins["inn"] = [edge_pin(inn_left, 0.15, "Metal3")]
    pins["out"] = [edge_pin(out_x, 0.15, "Metal3")]
    pins["vbn"] = [edge_pin(vbn_x, top_edge - 0.15, "Metal3")]
    pins["inp"] = [edge_pin(inp_x, top_edge - 0.15, "Metal3")]
    return cell, pins


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    painter = Painter(cell)
    for name, shapes in pins.items():
        box, layer = shapes[0]
        painter.label(layer, name, box.to_dtype(layout.dbu))
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/ota.gds")


if __name__ == "__main__":
    main()
