#!/usr/bin/env python3
# sar_comparator layout

import math
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

DIFF, TAP, POLY, LI, MET1 = (65, 20), (65, 44), (66, 20), (67, 20), (68, 20)
VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL = (64, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Ports and every inner net that a testbench probes, each written as a label on its own metal
PORTS = ["inp", "inn", "clk", "outp", "outn", "valid", "vdd", "vss"]
INNER = ["xp", "xn", "ap", "an", "tail", "bp", "bn", "sp", "sn", "qp", "qn", "qv"]
LABELS = PORTS + INNER

# Kit devices drawn by Magic's generator: kind, w, l, nf and the generator's options.
# Single-finger nfets keep their gate contact on top and pfets below, so that every pin
# faces the channel between the two rows and the supply stripe can run straight to its ring.
DEVICES = {
    "tail": ("nfet", 4, 0.15, 1, {"botc": 0, "viagb": 100}),
    "pair": ("nfet", 7, 0.15, 10, {"viagb": 100}),
    "cap": ("nfet", 0.5, 0.5, 1, {"botc": 0, "viagb": 100}),
    "latch_n": ("nfet", 2, 0.15, 1, {"botc": 0, "viagb": 100}),
    "latch_p": ("pfet", 2, 0.15, 1, {"topc": 0, "viagt": 100}),
    "reset_p": ("pfet", 1, 0.15, 1, {"topc": 0, "viagt": 100}),
    "buffer1_n": ("nfet", 0.42, 0.15, 1, {"botc": 0, "viagb": 100}),
    "buffer1_p": ("pfet", 0.84, 0.15, 1, {"topc": 0, "viagt": 100}),
    "buffer2_n": ("nfet", 0.65, 0.15, 1, {"botc": 0, "viagb": 100}),
    "gate_n": ("nfet", 1, 0.15, 1, {"botc": 0, "viagb": 100}),
}

# Width kept for a device in its row, where more than its cell. The drain capacitors keep the
# room of their earlier 2 x 2 um cells, because the pins beside them then clear those of the
# other row without spreading it, and the balanced wiring stays as it was.
ROOM = {"cap": 3.85}

# Rows beside the pair, left half from the axis outwards: device, gate, inner stripe, outer stripe.
# The right half is the mirror image with every p and n net exchanged. The valid gate is not
# symmetric, so its right-hand devices are listed apart.
LOWER_ROW = [
    ("latch_n", "an~", "ap", "xp"),
    ("cap", "xp", "vss", "vss"),
    ("buffer1_n", "ap", "bp", "vss"),
    ("buffer2_n", "bp", "sp", "vss"),
    ("gate_n", "sp", "outp", "qp"),
    ("gate_n", "outn", "qp", "vss"),
    ("gate_n", "sp", "valid", "qv"),
]
UPPER_ROW = [
    ("latch_p", "an~", "ap", "vdd"),
    ("reset_p", "clk", "ap", "vdd"),
    ("reset_p", "clk", "xp", "vdd"),
    ("buffer1_p", "ap", "bp", "vdd"),
    ("reset_p", "bp", "sp", "vdd"),
    ("reset_p", "sp", "outp", "vdd"),
    ("reset_p", "outn", "outp", "vdd"),
    ("reset_p", "sp", "valid", "vdd"),
]
RIGHT_VALID = {("lower", 6): ("gate_n", "sn", "qv", "vss"), ("upper", 7): ("reset_p", "sn", "valid", "vdd")}

# Input pair fingers from left to right (a: inp, b: inn, d: dummy) and the net of each stripe
FINGERS = "daabbbbaad"
STRIPES = ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"]

# Tracks of the channel between the rows, bottom first. A net that stays on its own side
# shares its track with its twin on the other side. The latch nodes cross the axis only on
# the short tracks ap~ and an~, which carry them to the gates of the opposite latch devices
# and are joined to the shared track by the stub of the innermost upper pin.
TRACKS = ["valid", "ap~", "an~", "qv", "outp", "outn", "clk", "qp qn", "xp xn", "bp bn", "ap an", "sp sn"]
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4

# The drain tracks above the pair and the latch crossing cannot be mirror images, so the
# lighter net of each pair gets this much more track (um), set from the extracted capacitance.
BALANCE = {"xn": 0.95, "an~": 0.55}

# Vertical links at each side of the pair, in um from the axis
INPUT_RISER = 4.0
DRAIN_RISER = 5.0
CLOCK_RISER = 6.0
GROUND_RISER = 7.0

GAP = 0.4          # between device cells, clear of the implant spacing
JOG = 0.75         # stripe pins are moved this far from the device centre
STUB = 0.15        # half width of a metal2 pin stub
CHANNEL_MARGIN = 0.9


def mirrored(net):
    twins = {"inp": "inn", "xp": "xn", "ap": "an", "ap~": "an~", "bp": "bn", "sp": "sn", "outp": "outn", "qp": "qn"}
    twins |= {value: key for key, value in twins.items()}
    return twins.get(net, net)


def nm(value):
    return int(round(value * 1000))


def generate_devices(folder):
    """Run Magic's device generator headless and return the GDS of the device cells."""
    script = ["load generator_scratch"]
    for name, (kind, width, length, fingers, options) in DEVICES.items():
        extra = " ".join(f"{key} {value}" for key, value in options.items())
        script += [
            "set before [cellname list children generator_scratch]",
            "box 0um 0um 0um 0um",
            f"magic::gencell sky130::sky130_fd_pr__{kind}_01v8 {name} w {width} l {length} nf {fingers} {extra}",
            "foreach cell [cellname list children generator_scratch] {",
            f"  if {{[lsearch $before $cell] < 0}} {{ cellname rename $cell comparator_{name} }}",
            "}",
        ]
    gds = folder / "devices.gds"
    script += [f"gds write {gds}", "quit -noprompt"]
    tcl = folder / "devices.tcl"
    tcl.write_text("\n".join(script) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not gds.exists():
        raise SystemExit(f"magic failed to generate the devices:\n{result.stdout}\n{result.stderr}")
    return gds


class Device:
    """One generated cell and the pieces of it that the wiring needs, in um about its origin."""

    def __init__(self, layout, name):
        self.cell = layout.cell(f"comparator_{name}")
        if self.cell is None:
            raise SystemExit(f"the generator wrote no cell for {name}")
        self.box = self.cell.dbbox()

        def boxes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return []
            return [shape.dbbox() for shape in self.cell.shapes(index).each()]

        diffusion = boxes(DIFF)[0]
        self.bottom, self.top = diffusion.bottom, diffusion.top
        metal = boxes(MET1)
        self.stripes = sorted((b for b in metal if b.bottom <= self.bottom + 1e-6 and b.top >= self.top - 1e-6),
                              key=lambda b: b.center().x)
        self.ring = [b for b in metal if b.width() > diffusion.width() and b.height() < 0.3]
        self.pads_above = sorted((b for b in metal if b.bottom > self.top and b not in self.ring),
                                 key=lambda b: b.center().x)
        self.pads_below = sorted((b for b in metal if b.top < self.bottom and b not in self.ring),
                                 key=lambda b: b.center().x)


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("sar_comparator")
        self.stubs = []
        self.links = []
        self.written = set()

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def place(self, device, x, y, mirror=False):
        # a mirror about the x axis turned by 180 degrees mirrors about the y axis
        transform = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), transform))

    def label(self, layer, text, x, y):
        if text not in LABELS:
            return
        self.written.add(text)
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))

    # vias with their landing pads
    def via1(self, x, y, wide_x=False):
        self.around(VIA1, x, y, 0.075, 0.075)
        self.around(MET1, x, y, 0.16 if wide_x else 0.13, 0.13 if wide_x else 0.16)
        self.around(MET2, x, y, 0.15, 0.16)

    def via2(self, x, y):
        self.around(VIA2, x, y, 0.1, 0.1)
        self.around(MET2, x, y, 0.15, 0.19)
        self.around(MET3, x, y, 0.2, 0.2)

    def via3(self, x, y):
        self.around(VIA3, x, y, 0.1, 0.1)
        self.around(MET3, x, y, 0.2, 0.2)
        self.around(MET4, x, y, 0.18, 0.18)

    def stack(self, x, y, to_metal4=True):
        """Stacked vias from a stripe to metal4, with a metal3 pad large enough for its area rule."""
        self.via1(x, y)
        self.via2(x, y)
        self.around(MET3, x, y, 0.21, 0.3)
        if to_metal4:
            self.via3(x, y)

    def stub(self, net, channel, x, y_from, y_to):
        self.box(MET2, x - STUB, y_from, x + STUB, y_to)
        self.stubs.append((channel, net, x, min(y_from, y_to), max(y_from, y_to)))


def draw_pair(drawing, pair, y):
    """Input pair, tail and the wiring around them, centred on the axis with the pair's
    diffusion bottom at y. Returns the height of the pair's drain tracks."""
    drawing.place(pair, 0, y - pair.bottom)
    bottom, top = y, y + pair.top - pair.bottom
    stripes = [b.center().x for b in pair.stripes]
    fingers = [(stripes[i] + stripes[i + 1]) / 2 for i in range(len(FINGERS))]
    above = {round(b.center().x, 3): b for b in pair.pads_above}
    below = {round(b.center().x, 3): b for b in pair.pads_below}
    shift = -pair.bottom + y
    if len(stripes) != len(STRIPES):
        raise SystemExit(f"pair cell has {len(stripes)} stripes, expected {len(STRIPES)}")

    # tie each dummy to the tail stripes on both sides of it
    for index in (0, len(FINGERS) - 1):
        pads = above if round(fingers[index], 3) in above else below
        pad = pads[round(fingers[index], 3)]
        left, right = stripes[index] - 0.115, stripes[index + 1] + 0.115
        if pads is above:
            drawing.box(MET1, left, top - 0.01, right, pad.top + shift)
        else:
            drawing.box(MET1, left, bottom + 0.01, right, pad.bottom + shift)

    # gate pads: inp on metal2 above and metal3 below, inn the other way round
    bars = {"a": {}, "b": {}}
    for index, kind in enumerate(FINGERS):
        if kind == "d":
            continue
        x = fingers[index]
        if round(x, 3) in above:
            pad = above[round(x, 3)]
            edge = pad.bottom + shift
            drawing.box(MET1, pad.left, edge, pad.right, edge + 0.32)
            via_y = edge + 0.16
            side = "top"
        else:
            pad = below[round(x, 3)]
            edge = pad.top + shift
            drawing.box(MET1, pad.left, edge, pad.right, edge - 0.32)
            via_y = edge - 0.16
            side = "bottom"
        on_metal3 = (kind == "b") == (side == "top")
        drawing.via1(x, via_y)
        if on_metal3:
            drawing.via2(x, via_y)
        bars[kind].setdefault(side, []).append((x, via_y, on_metal3))

    outer_top = top + 1.0
    outer_bottom = bottom - 1.0
    for kind, sides in bars.items():
        # Each bar runs from its own riser to just short of the other one, so the two inputs
        # cross the same drain and tail wires.
        riser = -INPUT_RISER if kind == "a" else INPUT_RISER
        ends = {}
        for side, pins in sides.items():
            xs = [riser, -riser - math.copysign(0.8, -riser)]
            via_y, on_metal3 = pins[0][1], pins[0][2]
            if on_metal3:
                drawing.box(MET3, min(xs) - 0.2, via_y - 0.2, max(xs) + 0.2, via_y + 0.2)
                ends[side] = via_y
            else:
                bar_y = outer_top if side == "top" else outer_bottom
                for x, pin_y, _ in pins:
                    drawing.box(MET2, x - STUB, pin_y, x + STUB, bar_y)
                drawing.box(MET2, min(xs) - STUB, bar_y - 0.15, max(xs) + STUB, bar_y + 0.15)
                drawing.via2(riser, bar_y)
                ends[side] = bar_y
        drawing.box(MET3, riser - 0.2, ends["bottom"] - 0.2, riser + 0.2, ends["top"] + 0.2)
        name = "inp" if kind == "a" else "inn"
        drawing.label(MET3, name, riser, (ends["bottom"] + ends["top"]) / 2)

    # drains up on metal4 to their two tracks, both as long, each joined to its own track
    drain_tracks = {"xp": top + 2.6, "xn": top + 1.8}
    for index, net in enumerate(STRIPES):
        x = stripes[index]
        if net in drain_tracks:
            drawing.stack(x, top - 1.0)
            drawing.box(MET4, x - 0.18, top - 1.0, x + 0.18, top + 2.8)
            drawing.via3(x, drain_tracks[net])
    drawing.box(MET3, -DRAIN_RISER - 0.2, drain_tracks["xp"] - 0.2, stripes[8] + 0.2, drain_tracks["xp"] + 0.2)
    drawing.box(MET3, stripes[2] - 0.2 - BALANCE["xn"], drain_tracks["xn"] - 0.2, DRAIN_RISER + 0.2,
                drain_tracks["xn"] + 0.2)
    drawing.via3(-DRAIN_RISER, drain_tracks["xp"])
    drawing.via3(DRAIN_RISER, drain_tracks["xn"])

    # sources down on metal4 to the tail bar
    tail_y = outer_bottom - 1.0
    for index, net in enumerate(STRIPES):
        if net == "tail" and 0 < index < len(STRIPES) - 1:
            x = stripes[index]
            drawing.stack(x, bottom + 1.0)
            drawing.box(MET4, x - 0.18, tail_y - 0.18, x + 0.18, bottom + 1.0)
    drawing.box(MET4, stripes[1] - 0.18, tail_y - 0.18, stripes[-2] + 0.18, tail_y + 0.18)
    drawing.label(MET4, "tail", 0, tail_y)

    # pair ring to the ground risers
    ring = min(pair.ring, key=lambda b: b.bottom)
    ring_y = ring.center().y + shift
    drawing.box(MET1, -GROUND_RISER - 0.16, ring_y - 0.115, GROUND_RISER + 0.16, ring_y + 0.115)
    return drain_tracks, tail_y, ring_y


def draw_tail(drawing, tail, tail_bar_y):
    """Tail device below the pair, its drain up to the tail bar and its gate out to the clock risers."""
    top = tail_bar_y - 1.2
    shift = top - tail.top
    drawing.place(tail, 0, shift)
    source, drain = tail.stripes[0].center().x, tail.stripes[1].center().x

    # drain to the tail bar
    drawing.stack(drain, top - 1.0)
    drawing.box(MET4, drain - 0.18, top - 1.0, drain + 0.18, tail_bar_y)

    # source stripe straight down to its ring
    ring = min(tail.ring, key=lambda b: b.bottom)
    stripe = tail.stripes[0]
    drawing.box(MET1, stripe.left, ring.top + shift, stripe.right, stripe.bottom + shift + 0.01)

    # gate to the clock bar
    pad = tail.pads_above[0]
    edge = pad.bottom + shift
    drawing.box(MET1, pad.left, edge, pad.right, edge + 0.32)
    clock_y = edge + 0.16
    drawing.via1(0, clock_y)
    drawing.box(MET2, -CLOCK_RISER - STUB, clock_y - 0.15, CLOCK_RISER + STUB, clock_y + 0.15)

    # ring to the ground risers
    ring_y = ring.center().y + shift
    drawing.box(MET1, -GROUND_RISER - 0.16, ring_y - 0.115, GROUND_RISER + 0.16, ring_y + 0.115)
    return clock_y, ring_y


def row_devices(row, kind):
    """The left and right halves of a row as (device, gate, inner, outer, side) from the axis out."""
    placed = []
    for index, (name, gate, inner, outer) in enumerate(row):
        placed.append((name, gate, inner, outer, -1))
        key = (kind, index)
        if key in RIGHT_VALID:
            placed.append((*RIGHT_VALID[key], 1))
        else:
            placed.append((name, mirrored(gate), mirrored(inner), mirrored(outer), 1))
    return placed


def base(net):
    return net.rstrip("~")


def pin_tracks(device, gate, inner, outer, upper, position, track_y):
    """Offset from the device centre (before any mirror), net and track heights of each stub."""
    pins = [(0.0, gate, [track_y[gate]], None)]
    for stripe, net in zip(device.stripes, (outer, inner)):
        if net in ("vss", "vdd"):
            continue
        ends = [track_y[net]]
        # the innermost upper pins also carry their net to its crossing track
        if upper and position < 2 and stripe is device.stripes[1] and net + "~" in track_y:
            ends.append(track_y[net + "~"])
        pins.append((JOG if stripe.center().x > 0 else -JOG, net, ends, stripe))
    return pins


def clear(drawing, net, x, low, high):
    return all((base(net) == base(other) and abs(x - other_x) < 0.005) or abs(x - other_x) >= 2 * STUB + 0.15
               or low >= other_high + 0.15 or other_low >= high + 0.15
               for _, other, other_x, other_low, other_high in drawing.stubs)


def draw_row(drawing, devices, row, upper, edge, first_x, track_y):
    """One row of single-finger devices, mirrored about the axis. Rings line up on edge (their
    bottom for the lower row, their top for the upper one) and every pin goes to its track.
    Each device moves outwards until its stubs are clear of the stubs already drawn."""
    x = {-1: -first_x, 1: first_x}
    rail = []
    for position, (name, gate, inner, outer, side) in enumerate(row_devices(row, "upper" if upper else "lower")):
        device = devices[name]
        width = max(device.box.width(), ROOM.get(name, 0))
        half = width / 2
        pins = pin_tracks(device, gate, inner, outer, upper, position, track_y)
        while True:
            centre = x[side] + side * half
            spans = [(net, centre - side * offset, min(ends) - 0.2 if upper else edge,
                      edge if upper else max(ends) + 0.2) for offset, net, ends, _ in pins]
            if all(clear(drawing, *span) for span in spans):
                break
            x[side] += side * 0.05
        x[side] += side * (width + GAP)
        shift_y = edge - (device.box.top if upper else device.box.bottom)
        drawing.place(device, centre, shift_y, mirror=side > 0)
        ring = (max if upper else min)(device.ring, key=lambda b: b.center().y)
        rail.append(ring.center().y + shift_y)

        # the right stripe of the cell faces the axis on both sides, since the right half is mirrored
        for stripe, net in zip(device.stripes, (outer, inner)):
            sx = centre - side * stripe.center().x
            left, right = sx - stripe.width() / 2, sx + stripe.width() / 2
            if net in ("vss", "vdd"):
                # supply stripe straight to its ring
                if upper:
                    drawing.box(MET1, left, device.top + shift_y - 0.01, right, ring.bottom + shift_y)
                else:
                    drawing.box(MET1, left, ring.top + shift_y, right, device.bottom + shift_y + 0.01)
                continue

            # move the pin clear of the gate and up or down to its track
            outward = 1 if sx > centre else -1
            pin_x = centre + outward * JOG
            end_y = device.bottom + shift_y if upper else device.top + shift_y
            pin_y = end_y + 0.16 if upper else end_y - 0.16
            drawing.box(MET1, sx - outward * stripe.width() / 2, pin_y - 0.16, pin_x + outward * 0.16, pin_y + 0.16)
            drawing.via1(pin_x, pin_y)
            ends = next(ends for _, _, ends, each in pins if each is stripe)
            if len(ends) > 1:
                drawing.links.append((net + "~", pin_x))
            drawing.stub(net, "middle", pin_x, pin_y, min(ends) if upper else max(ends))
            for end in ends:
                drawing.via2(pin_x, end)

        # gate pad, lengthened away from the diffusion for its via
        pads = device.pads_below if upper else device.pads_above
        pad = pads[0]
        if upper:
            edge_y = pad.top + shift_y
            drawing.box(MET1, centre - pad.width() / 2, edge_y - 0.32, centre + pad.width() / 2, edge_y)
            pin_y = edge_y - 0.16
        else:
            edge_y = pad.bottom + shift_y
            drawing.box(MET1, centre - pad.width() / 2, edge_y, centre + pad.width() / 2, edge_y + 0.32)
            pin_y = edge_y + 0.16
        drawing.via1(centre, pin_y)
        drawing.stub(gate, "middle", centre, pin_y, track_y[gate])
        drawing.via2(centre, track_y[gate])

    # supply rail along the rings
    rail_y = rail[0]
    if any(abs(y - rail_y) > 1e-6 for y in rail):
        raise SystemExit("device rings do not line up")
    drawing.box(MET1, x[-1], rail_y - 0.115, x[1], rail_y + 0.115)
    return rail_y, (x[-1], x[1])


def check_stubs(drawing):
    """Stop on metal2 stubs of different nets that would touch."""
    stubs = drawing.stubs
    for i, (channel, net, x, low, high) in enumerate(stubs):
        for other_channel, other_net, other_x, other_low, other_high in stubs[i + 1:]:
            if net == other_net or channel != other_channel:
                continue
            if abs(x - other_x) < 2 * STUB + 0.15 and low < other_high + 0.15 and other_low < high + 0.15:
                raise SystemExit(f"stubs of {net} and {other_net} collide near x = {x:.2f} um")


def draw(devices):
    drawing = Drawing(devices["pair"].cell.layout())
    pair = devices["pair"]

    # pair and tail on the axis
    drain_tracks, tail_bar_y, pair_ring_y = draw_pair(drawing, pair, 0.0)
    clock_y, tail_ring_y = draw_tail(drawing, devices["tail"], tail_bar_y)

    # rows and the channel between them
    pair_top = pair.top - pair.bottom
    lower_edge = pair_top + 3.4
    lower_top = lower_edge + max(devices[name].box.height() for name, *_ in LOWER_ROW)
    channel_bottom = lower_top + CHANNEL_MARGIN
    track_y = {net: channel_bottom + index * TRACK_PITCH for index, nets in enumerate(TRACKS) for net in nets.split()}
    upper_bottom = max(track_y.values()) + CHANNEL_MARGIN
    upper_edge = upper_bottom + max(devices[name].box.height() for name, *_ in UPPER_ROW)
    first_x = 1.0

    # clock risers from the tail gate to the channel, drawn first so that the rows keep clear
    for side in (-1, 1):
        x = side * CLOCK_RISER
        drawing.stub("clk", "middle", x, clock_y, track_y["clk"])
        drawing.via2(x, track_y["clk"])

    lower_rail, lower_span = draw_row(drawing, devices, LOWER_ROW, False, lower_edge, first_x, track_y)
    upper_rail, upper_span = draw_row(drawing, devices, UPPER_ROW, True, upper_edge, first_x, track_y)
    check_stubs(drawing)

    # tracks, each as long as its pins and risers need
    extent = {}
    for channel, net, x, low, high in drawing.stubs:
        extent.setdefault(net, []).append(x)
    for net, x in drawing.links:
        extent[net].append(x)
    extent["xp"].append(-DRAIN_RISER)
    extent["xn"].append(DRAIN_RISER)
    extent["clk"] += [-CLOCK_RISER, CLOCK_RISER]
    for net, xs in extent.items():
        if net in BALANCE:
            xs = xs + [min(xs) - BALANCE[net]]
        drawing.box(MET3, min(xs) - 0.2, track_y[net] - TRACK_WIDTH / 2, max(xs) + 0.2, track_y[net] + TRACK_WIDTH / 2)
        drawing.label(MET3, net, min(xs), track_y[net])

    # drain risers from the lower pair track to the channel, as long on both sides
    for side, net in ((-1, "xp"), (1, "xn")):
        x = side * DRAIN_RISER
        drawing.box(MET4, x - 0.18, min(drain_tracks.values()) - 0.18, x + 0.18, track_y[net] + 0.18)
        drawing.via3(x, track_y[net])


    # ground risers join the rings of the tail, the pair and the lower row
    for side in (-1, 1):
        x = side * GROUND_RISER
        for y in (tail_ring_y, pair_ring_y, lower_rail):
            drawing.via1(x, y, wide_x=True)
            drawing.via2(x, y)
        drawing.box(MET3, x - 0.2, tail_ring_y - 0.2, x + 0.2, lower_rail + 0.2)
    drawing.label(MET1, "vss", 0, lower_rail)
    drawing.label(MET1, "vdd", 0, upper_rail)

    if drawing.written != set(LABELS):
        raise SystemExit(f"labels without a net: {sorted(set(LABELS) - drawing.written)}")

    # one well over the whole upper row
    cells = [inst.dbbox() for inst in drawing.cell.each_inst()]
    wells = [box for box in cells if box.top > upper_bottom - 0.5]
    drawing.box(NWELL, min(b.left for b in wells), min(b.bottom for b in wells),
                max(b.right for b in wells), max(b.top for b in wells))
    return drawing


# layers of the picture, top first
PICTURE = [(MET4, 0x1f4fa0, 0), (MET3, 0xe0a040, 1), (MET2, 0x40a050, 3), (MET1, 0x6080e0, 3),
           (POLY, 0xb03060, 2), (DIFF, 0x30a030, 1), (NWELL, 0xc0c0c0, 2)]


def main():
    import layout_picture  # beside this script

    arguments = layout_picture.arguments("Draw the sar_comparator layout.", "sar_comparator")

    # generate the kit devices
    with tempfile.TemporaryDirectory() as folder:
        print(f"generating {len(DEVICES)} device cells with Magic")
        gds = generate_devices(Path(folder))
        layout = db.Layout()
        layout.read(str(gds))
    layout.delete_cell(layout.cell("generator_scratch").cell_index())
    devices = {name: Device(layout, name) for name in DEVICES}

    # place, wire and write
    drawing = draw(devices)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.output))
    box = drawing.cell.dbbox()
    print(f"wrote {arguments.output}, {box.width():.2f} x {box.height():.2f} um, {len(LABELS)} labels")

    if arguments.png:
        layout_picture.render(layout, drawing.cell, PICTURE, arguments.png, 700, 600)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
