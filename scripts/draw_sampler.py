#!/usr/bin/env python3
# sar_sampler layout

import os
import subprocess
import sys
import tempfile
from pathlib import Path

MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, LI, MCON = (70, 20), (70, 44), (71, 20), (67, 20), (67, 44)
LABEL = {MET3: (70, 5)}

PORTS = ["vin", "vout", "sample", "sample_b", "vdd", "vss"]
INNER = ["boost", "bottom", "delay1", "delay2", "delay3", "discharge", "gate", "igate", "middle", "pgate",
         "release", "stack"]
LABELS = PORTS + INNER

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# Devices left to right: the switch, the bootstrap devices, the boot capacitor (after xground),
# then the discharge inverter and the release chain.
# Each row is name, device, w, l, fingers, drain, gate, source, body.
DEVICES = [
    ("xsw", NFET, 8, 0.15, 2, "vout", "gate", "vin", "vss"),
    ("xinput", NFET, 0.42, 0.15, 1, "vin", "igate", "bottom", "vss"),
    ("xfollow", NFET, 0.42, 0.15, 1, "pgate", "igate", "bottom", "vss"),
    ("xkick", NFET, 0.42, 0.15, 1, "pgate", "sample", "bottom", "vss"),
    ("xpullup", PFET, 0.42, 0.15, 1, "pgate", "sample", "vdd", "vdd"),
    ("xipass", PFET, 0.42, 0.15, 1, "igate", "pgate", "boost", "boost"),
    ("xpass", PFET, 4, 0.15, 1, "gate", "pgate", "boost", "boost"),
    ("xcharge", PFET, 1, 0.15, 1, "boost", "gate", "vdd", "boost"),
    ("xcascode", NFET, 16, 0.15, 1, "gate", "vdd", "middle", "vss"),
    ("xicascode", NFET, 1, 0.15, 1, "igate", "vdd", "middle", "vss"),
    ("xhold", PFET, 0.42, 0.15, 1, "middle", "discharge", "vdd", "vdd"),
    ("xoff", NFET, 8, 0.15, 1, "middle", "discharge", "bottom", "vss"),
    ("xground", NFET, 8, 0.15, 1, "bottom", "release", "vss", "vss"),
    ("xdischargep", PFET, 1, 0.15, 1, "discharge", "sample", "vdd", "vdd"),
    ("xdischargen", NFET, 0.42, 0.15, 1, "discharge", "sample", "vss", "vss"),
    ("xreleasea", PFET, 1, 0.15, 1, "release", "sample", "vdd", "vdd"),
    ("xreleaseb", PFET, 1, 0.15, 1, "release", "delay3", "vdd", "vdd"),
    ("xreleasec", NFET, 1, 0.15, 1, "release", "delay3", "stack", "vss"),
    ("xreleased", NFET, 1, 0.15, 1, "stack", "sample", "vss", "vss"),
    ("xdelay3p", PFET, 0.42, 0.15, 1, "delay3", "delay2", "vdd", "vdd"),
    ("xdelay3n", NFET, 0.42, 0.15, 1, "delay3", "delay2", "vss", "vss"),
    ("xload3", NFET, 1, 1, 1, "vss", "delay3", "vss", "vss"),
    ("xdelay2p", PFET, 0.42, 0.15, 1, "delay2", "delay1", "vdd", "vdd"),
    ("xdelay2n", NFET, 0.42, 0.15, 1, "delay2", "delay1", "vss", "vss"),
    ("xload2", NFET, 1, 1, 1, "vss", "delay2", "vss", "vss"),
    ("xdelay1p", PFET, 0.42, 0.15, 1, "delay1", "sample_b", "vdd", "vdd"),
    ("xdelay1n", NFET, 0.42, 0.15, 1, "delay1", "sample_b", "vss", "vss"),
    ("xload1", NFET, 1, 1, 1, "vss", "delay1", "vss", "vss"),
]
CAP_AFTER = "xground"
BOOT = ("xboot", 16, 16, "boost", "bottom")

# Geometry in nm
GAP = 1500             # between device cells, clear of the 1.27 um well spacing
CHANNEL = 1000         # device edge to the first track
TRACK_PITCH = 1000     # 0.6 um between tracks keeps long neighbours apart
TRACK = 200            # half width of a metal3 track
STUB = 140             # half width of a metal2 stub
CAP_GAP = 2500

# The top plate takes its via stack straight above the switch's drain instead of a track, so that
# no stub of vin runs beside it.
LOCAL = ["vout"]
TOP_ORDER = ["vin"]


def magic_script(specs, folder):
    lines = []
    for name, (device, width, length, fingers) in specs.items():
        lines.append(f"load {name}")
        lines.append("box 0um 0um 0um 0um")
        if device == "cap":
            lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {name} w {width} l {length}")
        else:
            lines.append(f"magic::gencell sky130::{device} {name} w {width} l {length} nf {fingers} "
                         "guard 1 topc 0 botc 1")
        lines.append(f"gds write {folder / name}.gds")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def spec_name(device, width, length, fingers):
    kind = "cap" if device == "cap" else device.split("__")[1].split("_")[0]
    return f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")


def generate(folder):
    """Draw each distinct device once with Magic's generator and return its GDS files by name."""
    specs = {}
    for _, device, width, length, fingers, *_ in DEVICES:
        specs[spec_name(device, width, length, fingers)] = (device, width, length, fingers)
    specs[spec_name("cap", BOOT[1], BOOT[2], 1)] = ("cap", BOOT[1], BOOT[2], 1)
    script = folder / "devices.tcl"
    script.write_text(magic_script(specs, folder))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    files = {name: folder / f"{name}.gds" for name in specs}
    missing = [name for name, path in files.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        print(result.stdout[-3000:], result.stderr[-3000:], file=sys.stderr)
        raise SystemExit(f"magic did not write {missing or 'its devices'}")
    return files


class Drawing:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sar_sampler")
        self.devices = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(self.db.Box(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(self.db.Text(text, x, y))

    def device_cell(self, name, path):
        """Copy the generated device under its own name and return it."""
        if name not in self.devices:
            source = self.db.Layout()
            source.read(str(path))
            top = source.cell(name)
            child = source.cell(next(top.each_child_cell()))
            cell = self.layout.create_cell(child.name)
            cell.copy_tree(child)
            self.devices[name] = cell
        return self.devices[name]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def terminals(drawing, cell, row, x):
    """Via points of one placed device: (net, x, y, side), side 'up' or 'down'.

    Each source and drain stripe is taken up to the top channel, each gate contact below the
    device to the bottom channel and the upper gate contacts of a fingered device to the top
    channel. The guard ring is contacted on its left side and taken up.
    """
    name, device, width, length, fingers, drain, gate, source, body = row
    points = []
    metal = drawing.shapes(cell, MET1)
    stripes = sorted((box for box in metal if box.height() > 300), key=lambda box: box.left)
    contacts = sorted((box for box in metal if box.height() <= 300), key=lambda box: box.left)
    if len(stripes) != fingers + 1 or len(contacts) != fingers:
        raise SystemExit(f"{name}: found {len(stripes)} stripes and {len(contacts)} gate contacts")

    # widen each stripe under its via near the top
    for index, stripe in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        if fingers == 1:
            net = drain if index == 0 else source
        centre = x + stripe.center().x
        top = stripe.top
        drawing.box(MET1, centre - 130, top - 320, centre + 130, top)
        points.append((net, centre, top - 160, "up"))

    # pad each gate contact for its via, below a lower one and to the right of an upper one
    right_stripe = x + stripes[-1].center().x
    for contact in contacts:
        centre = x + contact.center().x
        if contact.center().y < 0:
            drawing.box(MET1, centre - 145, contact.top - 320, centre + 145, contact.top)
            points.append((gate, centre, contact.top - 160, "down"))
        else:
            via_x = right_stripe + 440
            drawing.box(MET1, x + contact.left, contact.bottom, via_x + 145, contact.bottom + 320)
            points.append((gate, via_x, contact.bottom + 160, "up"))

    # contact the guard ring's left side
    ring = min((box for box in drawing.shapes(cell, LI) if box.height() > box.width()), key=lambda box: box.left)
    ring_x = x + ring.center().x
    drawing.square(MCON, ring_x, 0, 85)
    drawing.box(MET1, ring_x - 145, -160, ring_x + 145, 160)
    points.append((body, ring_x, 0, "up"))
    return points


def place(drawing, files):
    """Place the devices in one row on y = 0 and return their via points, extent, gaps and capacitor."""
    db = drawing.db
    points, gaps = [], []
    x = 0
    extent = [0, 0]
    cap = cap_x = None
    for row in DEVICES:
        name, device, width, length, fingers = row[:5]
        key = spec_name(device, width, length, fingers)
        cell = drawing.device_cell(key, files[key])
        box = cell.bbox()
        centre = x - box.left
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(centre, 0)))
        points += terminals(drawing, cell, row, centre)
        extent = [min(extent[0], box.bottom), max(extent[1], box.top)]
        x = centre + box.right + GAP
        gaps.append(x - GAP // 2)

        # the boot capacitor, between the bootstrap devices and the release chain
        if name == CAP_AFTER:
            key = spec_name("cap", BOOT[1], BOOT[2], 1)
            cap = drawing.device_cell(key, files[key])
            box = cap.bbox()
            cap_x = x - GAP + CAP_GAP - box.left
            drawing.cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(cap_x, 0)))
            extent = [min(extent[0], box.bottom), max(extent[1], box.top)]
            x = cap_x + box.right + CAP_GAP
    return points, extent, gaps[:-1], cap, cap_x


def tracks(points, extent):
    """Give each net a metal3 track in the channel above and below the devices that it uses."""
    levels = {}
    for side in ("up", "down"):
        nets = sorted({net for net, _, _, each in points if each == side and net not in LOCAL})
        if side == "up":
            nets = [net for net in TOP_ORDER if net in nets] + [net for net in nets if net not in TOP_ORDER]
        for level, net in enumerate(nets):
            if side == "up":
                levels[net, side] = extent[1] + CHANNEL + level * TRACK_PITCH
            else:
                levels[net, side] = extent[0] - CHANNEL - level * TRACK_PITCH
    return levels


def wire(drawing, points, levels, gaps, cap, cap_x):
    spans = {}
    labelled = set()
    for net, x, y, side in points:
        if net in LOCAL:
            pad = y + 400
            drawing.square(VIA1, x, y, 75)
            drawing.box(MET2, x - STUB, y - 160, x + STUB, pad + 185)
            drawing.square(VIA2, x, pad, 100)
            drawing.box(MET3, x - TRACK, pad - TRACK, x + TRACK, pad + 800)
            drawing.label(MET3, net, x, pad)
            labelled.add(net)
            continue
        track = levels[net, side]
        drawing.square(VIA1, x, y, 75)
        if side == "up":
            drawing.box(MET2, x - STUB, y - 160, x + STUB, track + 185)
        else:
            drawing.box(MET2, x - STUB, track - 185, x + STUB, y + 160)
        drawing.square(VIA2, x, track, 100)
        spans.setdefault((net, side), []).append(x)

    # join the two channels of a net on metal2 in the free gap nearest its devices
    both = sorted(net for net, side in levels if side == "up" and (net, "down") in levels)
    free = list(gaps)
    for net in both:
        xs = sorted(spans[net, "up"] + spans[net, "down"])
        middle = xs[len(xs) // 2]
        x = min(free, key=lambda gap: abs(gap - middle))
        free.remove(x)
        top, bottom = levels[net, "up"], levels[net, "down"]
        drawing.box(MET2, x - STUB, bottom - 185, x + STUB, top + 185)
        drawing.square(VIA2, x, top, 100)
        drawing.square(VIA2, x, bottom, 100)
        spans[net, "up"].append(x)
        spans[net, "down"].append(x)

    # take the capacitor's plates up to their tracks on metal4
    plates = sorted(drawing.shapes(cap, MET4), key=lambda box: box.width(), reverse=True)
    top_plate, bottom_contact = plates[0], plates[1]
    for net, plate, half in ((BOOT[3], top_plate, 500), (BOOT[4], bottom_contact, 240)):
        x = cap_x + plate.center().x
        track = levels[net, "up"]
        drawing.box(MET4, x - half, plate.top - 300, x + half, track + 200)
        drawing.square(VIA3, x, track, 100)
        spans[net, "up"].append(x)

    # draw the tracks and label each net once
    for (net, side), xs in sorted(spans.items()):
        y = levels[net, side]
        # A track with one via is lengthened to the metal3 minimum area.
        drawing.box(MET3, min(xs) - TRACK, y - TRACK, max(max(xs) + TRACK, min(xs) + 800), y + TRACK)
        if net not in labelled:
            drawing.label(MET3, net, min(xs), y)
            labelled.add(net)
    return labelled


def draw(folder):
    import klayout.db as db

    drawing = Drawing(db)
    files = generate(folder)
    points, extent, gaps, cap, cap_x = place(drawing, files)
    levels = tracks(points, extent)
    labelled = wire(drawing, points, levels, gaps, cap, cap_x)
    unlabelled = sorted(set(LABELS) - labelled)
    if unlabelled:
        raise SystemExit(f"no track carries {unlabelled}")
    return drawing


# layers of the picture, top first: metal4, MIM, metal3 to metal1, poly, diffusion, n-well
PICTURE = [((71, 20), 0x1f4fa0, 0), ((89, 44), 0xb03060, 2), ((70, 20), 0xe0a040, 1), ((69, 20), 0x40a050, 3),
           ((68, 20), 0x6080e0, 3), ((66, 20), 0xc03030, 0), ((65, 20), 0x30a030, 0), ((64, 20), 0xa0a0a0, 3)]


def main():
    import layout_picture  # beside this script

    arguments = layout_picture.arguments("Draw the sar_sampler bootstrapped switch.", "sar_sampler")

    # generate the devices in Magic, then place and wire them
    with tempfile.TemporaryDirectory() as folder:
        print(f"generating {len(DEVICES)} transistors and the boot capacitor in Magic")
        drawing = draw(Path(folder))

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(arguments.output))
    box = drawing.cell.dbbox()
    print(f"wrote {arguments.output}, {box.width():.2f} x {box.height():.2f} um, labels {', '.join(LABELS)}")

    if arguments.png:
        layout_picture.render(drawing.layout, drawing.cell, PICTURE, arguments.png, 900, 300)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
