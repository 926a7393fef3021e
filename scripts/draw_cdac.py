#!/usr/bin/env python3
# sar_cdac layout

from pathlib import Path

import klayout.db as db

MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

# Geometry in nm. A unit's metal3 must stay 1.34 um from the capm of a unit on another net,
# so that rule sets the pitch, not the 0.84 um capm spacing.
PITCH_X, PITCH_Y = 3300, 3030
CAP = 775            # half the 1.55 um unit
PLATE = 915          # metal3 bottom plate, 0.14 um round the capm
TAB = 1180           # metal3 tab that carries the via2 outside the capm
STRAP = 165          # half width of the metal4 top-plate strap
SHIELD = (875, 2450)  # metal2 under the strap across the gap right of each unit
TALL_CAP = 995       # top edge of the capm of the dummies that the straps cross
SPINE = 1500         # metal4 spine that joins the straps, right of the dummy column
VIAS = (-400, 0, 400)

COLUMNS, ROWS = 32, 16
GROUPS = [f"bot{k}" for k in range(9)] + ["botd"]

# Full columns of groups 8 to 5, mirrored about the array's centre line
HALF = "878687858786878"
# The two centre columns, bottom row first, hold groups 4 to 0 and the terminating unit (d)
CENTRE = "4342434" "01" "4342434"
TRACKS = {"bot4": -550, "bot3": -200, "bot2": 150, "bot1": 500, "bot0": 850, "botd": 850}

COLLECT_TOP = -2400  # centre of the first collection bus below the array
COLLECT_PITCH = 1000


def placement():
    """Net of each real unit, keyed by (column, row) from 1 to COLUMNS and ROWS."""
    kinds = list(HALF) + ["centre"]
    kinds += kinds[::-1]
    nets = {}
    for index, kind in enumerate(kinds):
        for row in range(ROWS):
            if kind != "centre":
                nets[index + 1, row + 1] = f"bot{kind}"
            elif index < COLUMNS // 2:
                nets[index + 1, row + 1] = f"bot{CENTRE[row]}"
            else:
                mirrored = CENTRE[ROWS - 1 - row]
                nets[index + 1, row + 1] = "botd" if mirrored == "0" else f"bot{mirrored}"
    return nets


def collect_y(net):
    return COLLECT_TOP - COLLECT_PITCH * (0 if net == "botd" else int(net[3:]) + 1)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sar_cdac")

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))


def draw_unit(drawing, x, y, top=CAP, via_y=0):
    drawing.box(CAPM, x - CAP, y - CAP, x + CAP, y + top)
    for dx in VIAS:
        drawing.square(VIA3, x + dx, y + via_y, 100)


def draw_real(drawing, x, y):
    draw_unit(drawing, x, y)
    drawing.box(MET3, x - PLATE, y - PLATE, x + PLATE, y + PLATE)
    drawing.box(MET3, x + PLATE, y - PLATE, x + TAB, y - 585)
    drawing.box(VIA2, x + 915, y - 850, x + 1115, y - 650)


def draw_dummies(drawing):
    """Each dummy's top plate is tied to the metal3 ring under it, so netgen drops it as shorted."""
    right = (COLUMNS + 1) * PITCH_X
    top = (ROWS + 1) * PITCH_Y

    # draw the ring of bottom plates, on botd
    drawing.box(MET3, -PLATE, -PLATE, right + 1205, PLATE)
    drawing.box(MET3, -PLATE, top - PLATE, right + 1205, top + PLATE)
    drawing.box(MET3, -PLATE, -PLATE, PLATE, top + PLATE)
    drawing.box(MET3, right - PLATE, -PLATE, right + PLATE, top + PLATE)

    # tie the top and bottom rows to the ring right of each capm
    for column in range(COLUMNS + 2):
        for y in (0, top):
            x = column * PITCH_X
            draw_unit(drawing, x, y)
            drawing.box(MET4, x - 565, y - STRAP, x + TAB, y + STRAP)
            drawing.square(VIA3, x + 1015, y, 100)

    # tie the side columns to the ring above each capm, clear of the straps
    for row in range(1, ROWS + 1):
        y = row * PITCH_Y
        draw_unit(drawing, 0, y)
        drawing.box(MET4, -565, y - STRAP, 565, y + STRAP)
        drawing.box(MET4, -STRAP, y, STRAP, y + TAB)
        drawing.square(VIA3, 0, y + 1015, 100)

        # The straps cross the right column, so its capm is taller and is contacted above the strap.
        draw_unit(drawing, right, y, top=TALL_CAP, via_y=700)
        drawing.box(MET4, right - 565, y + 535, right + 565, y + 865)
        drawing.box(MET4, right - STRAP, y + 535, right + STRAP, y + 1400)
        drawing.square(VIA3, right, y + 1235, 100)

    # link the ring to the botd collection bus
    drawing.box(MET3, -PLATE, collect_y("botd") - 250, -415, -PLATE)


def draw_top_plate(drawing):
    right = (COLUMNS + 1) * PITCH_X
    spine = (right + SPINE, right + SPINE + 300)
    for row in range(1, ROWS + 1):
        y = row * PITCH_Y
        drawing.box(MET4, PLATE, y - STRAP, spine[1], y + STRAP)
    drawing.box(MET4, spine[0], PITCH_Y - STRAP, spine[1], ROWS * PITCH_Y + STRAP)
    drawing.label(MET4, "top", sum(spine) // 2, (ROWS + 1) * PITCH_Y // 2)


def draw_bottom_plates(drawing, nets):
    """Give each unit a metal2 shield of its own net under the strap in the gap to its right.

    The strap then couples to the unit's own bottom plate there, the same for every unit, and
    not to the substrate, which would cut the converter's range.
    """
    top_row = ROWS * PITCH_Y
    for column in range(1, COLUMNS + 1):
        x = column * PITCH_X
        column_nets = {nets[column, row] for row in range(1, ROWS + 1)}

        # join a full column on one metal2 bus, which is also every unit's shield
        if len(column_nets) == 1:
            net = column_nets.pop()
            bottom = collect_y(net)
            drawing.box(MET2, x + SHIELD[0], bottom - 250, x + SHIELD[1], top_row + 1445)
            for dx in (935, 1485, 2035):
                drawing.box(VIA2, x + dx, bottom - 100, x + dx + 200, bottom + 100)
            continue

        # give a centre column a shield for each unit and a metal1 track for each group
        highest = {}
        for row in range(1, ROWS + 1):
            y, net = row * PITCH_Y, nets[column, row]
            track = x + TRACKS[net]
            drawing.box(MET2, x + SHIELD[0], y - 1445, x + SHIELD[1], y + 1445)
            drawing.box(MET2, track - 160, y - 880, x + SHIELD[0], y - 620)
            drawing.square(VIA1, track, y - 750, 75)
            drawing.box(MET1, track - 130, y - 910, track + 130, y - 590)
            highest[net] = y - 750
        for net, y in highest.items():
            track, bottom = x + TRACKS[net], collect_y(net)
            drawing.box(MET1, track - 70, bottom, track + 70, y)
            drawing.box(MET1, track - 130, bottom - 160, track + 130, bottom + 160)
            drawing.square(VIA1, track, bottom, 75)
            drawing.box(MET2, track - 140, bottom - 185, track + 140, bottom + 185)
            drawing.square(VIA2, track, bottom, 100)

    # collect each group on a metal3 bus below the array
    for net in GROUPS:
        y = collect_y(net)
        drawing.box(MET3, -PLATE, y - 250, COLUMNS * PITCH_X + SHIELD[1], y + 250)
        drawing.label(MET3, net, -PLATE + 250, y)


def draw(nets):
    drawing = Drawing()
    for (column, row) in nets:
        draw_real(drawing, column * PITCH_X, row * PITCH_Y)
    draw_dummies(drawing)
    draw_top_plate(drawing)
    draw_bottom_plates(drawing, nets)
    return drawing


def check(nets):
    counts = {net: list(nets.values()).count(net) for net in GROUPS}
    wanted = {f"bot{k}": 2 ** k for k in range(9)} | {"botd": 1}
    if counts != wanted:
        raise SystemExit(f"unit counts {counts} differ from {wanted}")
    centre = ((COLUMNS + 1) / 2, (ROWS + 1) / 2)
    for net in GROUPS:
        places = [place for place, each in nets.items() if each == net]
        centroid = tuple(sum(axis) / len(places) for axis in zip(*places))
        offset = max(abs(a - b) for a, b in zip(centroid, centre))
        print(f"  {net}: {len(places)} units, centroid off the centre by {offset:g} pitch")


# layers of the picture, top first
PICTURE = [(MET4, 0x1f4fa0, 0), (CAPM, 0xb03060, 2), (MET3, 0xe0a040, 1), (MET2, 0x40a050, 3), (MET1, 0x6080e0, 3)]


def main():
    import layout_picture  # beside this script

    arguments = layout_picture.arguments("Draw the sar_cdac capacitor array.", "sar_cdac")

    # place the groups and check their counts and centroids
    nets = placement()
    print(f"placing {len(nets)} units in {COLUMNS} columns and {ROWS} rows")
    check(nets)

    # draw and write
    drawing = draw(nets)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(arguments.output))
    box = drawing.cell.dbbox()
    print(f"wrote {arguments.output}, {box.width():.2f} x {box.height():.2f} um")

    if arguments.png:
        layout_picture.render(drawing.layout, drawing.cell, PICTURE, arguments.png, 900, 560)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
