import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import ota  # noqa: E402
import sc_array  # noqa: E402
from ustab import array  # noqa: E402  sc_array puts the project's root on the path

PORTS = "vin vcm vbn ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb out v1 vdd vss".split()

# channel between the array's top edge and the amplifiers, heights above that edge
SIGNAL_TRACK = 1.0
VDD_TRACK = 2.2
VSS_TRACK = 3.4
CHANNEL = 4.4

# supply and bias lines above the amplifiers
VCM_LINE = 1.5
VBN_LINE = 3.0

# clear resistor between the amplifiers, its segments joined at alternate ends; its leads run at
# these heights above the array's top edge, over the channel's tracks
CLEAR_SEGMENTS = 30
CLEAR_PITCH = 0.9
CLEAR_LEAD_LOW = 4.0
CLEAR_LEAD_HIGH = 4.6
CLEAR_BOTTOM = 5.5
# pSD, nSD and EXTBlock
CLEAR_COVER = ((14, 0), (7, 0), (111, 0))


def dbox(layout, box):
    return box if isinstance(box, pya.DBox) else box.to_dtype(layout.dbu)


def pin_of(layout, pins, name, trans=pya.DTrans()):
    box, layer = pins[name][0]
    return dbox(layout, box).transformed(trans), layer


def draw(layout):
    top = layout.create_cell("biquad")
    paint = ota.Painter(top)
    labels = []

    array_cell, array_pins = sc_array.draw(layout)
    top.insert(pya.DCellInstArray(array_cell.cell_index(), pya.DTrans()))
    edge = array_cell.dbbox().top

    def array_pin(name, index=0):
        box, layer = array_pins[name][index]
        return dbox(layout, box), layer

    # each amplifier sits with its inverting input right over its summing node
    # OTA1 differs from ota only in a shorter Miller capacitor, and its pins lie where ota's do
    ota1_cell, _ = ota.draw(layout, "ota1", ota.OTA1_MILLER_L)
    ota_cell, ota_pins = ota.draw(layout)
    inn, _ = pin_of(layout, ota_pins, "inn")
    base = edge + CHANNEL + 0.6
    placed = []
    for summing, cell in (("sum1", ota1_cell), ("sum2", ota_cell)):
        pin, _ = array_pin(summing)
        trans = pya.DTrans(pya.DVector(pin.center().x - inn.center().x, base))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        placed.append(trans)
    first, second = placed
    reach = ota_cell.dbbox().transformed(first)
    if reach.right + 2.0 > ota_cell.dbbox().transformed(second).left:
        raise ValueError("the amplifiers overlap: the array's summing nodes are too close")

    def rise(x, y_to, layer="Metal4"):
        # array pin line carried up into the channel
        paint.box(layer, x - 0.15, edge - 0.2, x + 0.15, y_to)

    # summing nodes: straight down from each inverting input
    for trans, summing in zip(placed, ("sum1", "sum2")):
        pin, _ = pin_of(layout, ota_pins, "inn", trans)
        x = pin.center().x
        y = edge + 0.5
        paint.box("Metal3", x - 0.15, y, x + 0.15, pin.top)
        rise(x, y + 0.2)
        paint.via(x, y, "Metal3", "Metal4")

    # outputs along the signal track, v1 on the left half and out on the right
    track = edge + SIGNAL_TRACK
    for trans, output in zip(placed, ("v1", "out")):
        pin, _ = pin_of(layout, ota_pins, "out", trans)
        target, _ = array_pin(output)
        x_ota, x_array = pin.center().x, target.center().x
        paint.box("Metal3", x_ota - 0.15, track, x_ota + 0.15, pin.top)
        paint.via(x_ota, track, "Metal2", "Metal3")
        paint.wire("Metal2", x_array, track, x_ota, track)
        rise(x_array, track)
        paint.via(x_array, track, "Metal2", "Metal4")
        labels.append((output, target, "Metal4"))

    # vdd track: each amplifier's rail end down its outer side
    track = edge + VDD_TRACK
    xs = []
    for trans in placed:
        pin, _ = pin_of(layout, ota_pins, "vdd", trans)
        x = pin.left + 0.5
        paint.via(x, pin.center().y, "Metal1", "Metal3")
        paint.box("Metal3", x - 0.15, track, x + 0.15, pin.center().y)
        paint.via(x, track, "Metal2", "Metal3")
        xs.append(x)
    for box, _ in array_pins["vdd"]:
        x = dbox(layout, box).center().x
        rise(x, track)
        paint.via(x, track, "Metal2", "Metal4")
        xs.append(x)
    paint.wire("Metal2", min(xs), track, max(xs), track)

    # vss track under the amplifiers' bottom rails, a shield between them and the array
    track = edge + VSS_TRACK
    xs = []
    for trans in placed:
        pin, _ = pin_of(layout, ota_pins, "vss", trans)
        for step in range(6):
            x = pin.left + 1.0 + step * (pin.width() - 2.0) / 5
            paint.box("Metal1", x - 0.2, track - 0.2, x + 0.2, pin.bottom + 0.2)
            paint.via(x, track, "Metal1", "Metal2")
            xs.append(x)
    for box, _ in array_pins["vss"]:
        x = dbox(layout, box).center().x
        rise(x, track)
        paint.via(x, track, "Metal2", "Metal4")
        xs.append(x)
    paint.wire("Metal2", min(xs), track, max(xs), track)
    labels.append(("vss", paint.box("Metal2", min(xs) - 0.15, track - 0.15, min(xs) + 0.15, track + 0.15), "Metal2"))
    labels.append(("vdd", paint.box("Metal2", min(xs) + 1.45, edge + VDD_TRACK - 0.15, min(xs) + 1.75, edge + VDD_TRACK + 0.15), "Metal2"))

    # vcm and vbn along the top, vcm down the gap between the amplifiers to the array's middle
    top_edge = max(pin_of(layout, ota_pins, "inp", trans)[0].top for trans in placed)
    lines = {}
    for name, pin_name, height in (("vcm", "inp", VCM_LINE), ("vbn", "vbn", VBN_LINE)):
        y = top_edge + height
        xs = []
        for trans in placed:
            pin, _ = pin_of(layout, ota_pins, pin_name, trans)
            x = pin.center().x
            paint.box("Metal3", x - 0.15, pin.bottom, x + 0.15, y)
            paint.via(x, y, "Metal3", "Metal4")
            xs.append(x)
        lines[name] = (min(xs), max(xs), y)
        paint.wire("Metal4", min(xs), y, max(xs), y, width=0.6)
        labels.append((name, pya.DBox(min(xs) - 0.3, y - 0.3, min(xs) + 0.3, y + 0.3), "Metal4"))

    gap = (reach.right + ota_cell.dbbox().transformed(second).left) / 2
    target = min((dbox(layout, box) for box, _ in array_pins["vcm"]), key=lambda box: abs(box.center().x - gap))
    x_array = target.center().x
    y_line = lines["vcm"][2]
    track = edge + SIGNAL_TRACK
    paint.wire("Metal4", lines["vcm"][1], y_line, gap, y_line, width=0.6)
    paint.via(gap, y_line, "Metal3", "Metal4")
    paint.box("Metal3", gap - 0.15, track, gap + 0.15, y_line)
    paint.via(gap, track, "Metal2", "Metal3")
    paint.wire("Metal2", x_array, track, gap, track)
    rise(x_array, track)
    paint.via(x_array, track, "Metal2", "Metal4")

    # C_A's clear resistor in the gap between the amplifiers
    # Both ends are at the bottom. The clear_a lead runs lower, under the v1 end's short lead.
    length = round(array.CLEAR_RESISTOR_L / CLEAR_SEGMENTS, 2)
    left = reach.right + 1.0
    right = ota_cell.dbbox().transformed(second).left - 1.0
    if left + CLEAR_PITCH * (CLEAR_SEGMENTS - 1) + 0.7 > right:
        raise ValueError("the clear resistor does not fit between the amplifiers")
    bottom = edge + CLEAR_BOTTOM
    for index in range(CLEAR_SEGMENTS):
        x = left + CLEAR_PITCH * index
        paint.pcell("rhigh", {"w": ota.um(array.CLEAR_RESISTOR_W), "l": ota.um(length)},
                    pya.DTrans(pya.DVector(x, bottom)))
        if index + 1 < CLEAR_SEGMENTS:
            y = bottom + length + 0.15 if index % 2 == 0 else bottom - 0.41
            paint.box("Metal1", x + 0.02, y, x + CLEAR_PITCH + 0.48, y + 0.26)
    # one implant and block region over all segments, which the segments' own would leave in slivers
    last = left + CLEAR_PITCH * (CLEAR_SEGMENTS - 1)
    for layer in CLEAR_COVER:
        top.shapes(layout.layer(*layer)).insert(pya.DBox(left - 0.2, bottom - 0.61, last + 0.7, bottom + length + 0.61))
    ends = {"clear_a": (left + 0.25, CLEAR_LEAD_LOW),
            "clear_a_v1": (last + 0.25, CLEAR_LEAD_HIGH)}
    for net, (x_end, height) in ends.items():
        pin, _ = array_pin(net)
        y = edge + height
        rise(pin.center().x, y)
        paint.wire("Metal4", x_end, y, pin.center().x, y)
        paint.via(x_end, y, "Metal1", "Metal4")
        paint.wire("Metal1", x_end, y, x_end, bottom - 0.2)

    # array ports on its left edge
    for name in ("vin", "ph1", "ph1b", "ph2", "ph2b", "ph1e", "ph1eb", "ph2e", "ph2eb", "clr", "clrb", "clrd", "clrdb"):
        box, layer = array_pin(name)
        labels.append((name, box, layer))

    for name, box, layer in labels:
        paint.label(layer, name, box)
    missing = set(PORTS) - {name for name, _, _ in labels}
    if missing:
        raise ValueError(f"ports without a label: {' '.join(sorted(missing))}")
    return top


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout)
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "biquad.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main()
