# MDAC core layout
import klayout.db as db

DEVICES = "build/gds/devices"
OUT = "build/gds/mdac_core.gds"

LAYERS = {"m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
          "m2_label": (69, 5), "m2_pin": (69, 16), "m3_label": (70, 5), "m3_pin": (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
for name in ["unit", "cbw", "rload", "rref", "pair", "tail", "diode", "rstp", "rstn",
             "shp", "shn", "bufn", "bufp"]:
    layout.read(f"{DEVICES}/{name}.gds")
top = layout.create_cell("mdac_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, x1, y1, x2, y2, width):
    # square ends, so two wires meeting at a corner overlap fully
    half = width / 2
    rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# cut size and landing size of each via level
VIAS = {1: (0.15, 0.32), 2: (0.2, 0.4), 3: (0.2, 0.4), 4: (0.8, 1.6)}


def via(level, x, y):
    cut, land = VIAS[level]
    square(f"via{level}", x, y, cut)
    square(f"m{level}", x, y, land)
    square(f"m{level + 1}", x, y, land)


def label(metal, x, y, net):
    top.shapes(layer[metal + "_label"]).insert(db.DText(net, db.DTrans(x, y)))
    square(metal + "_pin", x, y, 0.1)


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), trans))
    shapes = layout.cell(cell).shapes(layer["m1"])
    return sorted((shape.dbbox().transformed(trans) for shape in shapes.each()), key=lambda box: box.left)


# capacitor array
PITCH_X, PITCH_Y, AXIS_GAP = 10.0, 6.5, 5.9
TRACKS = [2.05, 2.55, 3.55, 4.05, 4.55, 5.05]
EXIT_TRACK = 1
TOP_EDGE = 6 * PITCH_Y + 3.5
FEEDBACK = {(c, r) for c in (1, 2) for r in (1, 2, 3, 4)}
SAMPLING = [(c, r) for c in (0, 1, 2, 3) for r in range(6) if (c, r) not in FEEDBACK]


def column_x(side, column):
    return side * (AXIS_GAP + (3 - column) * PITCH_X)


def at(side, column, x):
    # the negative half is the positive half mirrored, so unit coordinates flip with the side
    return column_x(side, column) - side * x


# place the units, each half mirrored about the axis, and short every dummy
for side in (-1, 1):
    for column in range(-1, 4):
        for row in range(-1, 7):
            x, y = column_x(side, column), row * PITCH_Y
            place("unit", x, y, mirror=side > 0)
            if not (0 <= column <= 3 and 0 <= row <= 5):
                rect("m4", at(side, column, 1.3), y - 0.6, at(side, column, 3.0), y + 0.6)

# tie the dummy ring together on metal 4
for side in (-1, 1):
    x = at(side, -1, -0.73)
    rect("m4", x - 0.8, -PITCH_Y, x + 0.8, 6 * PITCH_Y)
for y in (-PITCH_Y, 6 * PITCH_Y):
    rect("m4", column_x(-1, -1), y - 0.6, column_x(1, -1), y + 0.6)

# route each sampling unit's bottom plate to the top edge on its own metal 2 track
for side, suffix in ((-1, "p"), (1, "n")):
    for number, (column, row) in enumerate(SAMPLING, start=1):
        x = column_x(side, column) - side * TRACKS[row]
        y = row * PITCH_Y
        rect("m3", column_x(side, column) - side * 3.0, y - 0.2, x + side * 0.2, y + 0.2)
        via(2, x, y)
        wire("m2", x, y, x, TOP_EDGE - 0.14, 0.28)
        label("m2", x, TOP_EDGE - 0.2, f"bp{number}{suffix}")

# join the feedback units and bring them below the array
COLLECT_Y = -PITCH_Y - 4.4
for side in (-1, 1):
    for column in (1, 2):
        x0 = column_x(side, column)
        for row in (1, 2, 3):
            rect("m3", x0 - side * 2.9, row * PITCH_Y, x0 - side * 3.35, (row + 1) * PITCH_Y)
        x = x0 - side * TRACKS[EXIT_TRACK]
        rect("m3", x0 - side * 3.0, PITCH_Y - 0.2, x + side * 0.2, PITCH_Y + 0.2)
        via(2, x, PITCH_Y)
        wire("m2", x, PITCH_Y, x, COLLECT_Y, 0.28)
        via(2, x, COLLECT_Y)
    for row in (2, 3):
        rect("m3", column_x(side, 1) - side * 3.0, row * PITCH_Y - 0.3, column_x(side, 2) + side * 3.0,
             row * PITCH_Y + 0.3)
    wire("m3", column_x(side, 1) - side * TRACKS[EXIT_TRACK], COLLECT_Y,
         column_x(side, 2) - side * TRACKS[EXIT_TRACK], COLLECT_Y, 0.4)

# join the top plates of each half on metal 4 and metal 5, over the bottom dummy row
SUM_X = 3.0
DROP_Y = -15.0
for side in (-1, 1):
    for column in range(4):
        x = at(side, column, -0.73)
        rect("m4", x - 1.75, 0, x + 1.75, 5 * PITCH_Y)
        via(4, x, 0)
        wire("m5", x, 0, x, -PITCH_Y, 1.6)
    wire("m5", at(side, 0, -0.73), -PITCH_Y, side * SUM_X, -PITCH_Y, 1.6)
    wire("m5", side * SUM_X, -PITCH_Y, side * SUM_X, DROP_Y, 1.6)
    via(4, side * SUM_X, DROP_Y)
    wire("m4", side * SUM_X, DROP_Y, side * SUM_X, DROP_Y - 1.5, 1.2)
    via(3, side * SUM_X, DROP_Y - 1.5)

# amplifier, switches and clock buffers in rows below the array
SPINES = {"sump": -SUM_X, "sumn": SUM_X, "outp": -(AXIS_GAP + 1.5 * PITCH_X - TRACKS[EXIT_TRACK]),
          "outn": AXIS_GAP + 1.5 * PITCH_X - TRACKS[EXIT_TRACK], "ampp": -8.0, "ampn": 8.0, "tail": 0.0, "bias": -5.5,
          "vdd": -19.5, "vss": column_x(-1, 0) + 3.1, "p1eb": -12.0, "p1ed": -10.5, "p1b": 10.5, "p1d": 12.0}
# each row: gate buses above, source and drain buses below, and its devices
# (cell, x, mirrored, (gate, stripes left to right, body))
ROWS = [
    (["p1eb", "p1ed"], ["vdd", "vss", "vcmi", "sump", "sumn"], [
        ("rstp", -9.0, False, ("p1eb", ["vcmi", "sump", "vcmi"], "vdd")),
        ("rstn", -5.5, False, ("p1ed", ["vcmi", "sump"], "vss")),
        ("rstn", 5.5, True, ("p1ed", ["sumn", "vcmi"], "vss")),
        ("rstp", 9.0, True, ("p1eb", ["vcmi", "sumn", "vcmi"], "vdd"))]),
    (["sump", "sumn"], ["tail", "ampp", "ampn", "vss"], [
        ("pair", -2.8, False, ("sump", ["tail", "ampp", "tail", "ampp", "tail"], "vss")),
        ("pair", 2.8, True, ("sumn", ["tail", "ampn", "tail", "ampn", "tail"], "vss"))]),
    (["sumn", "sump"], ["tail", "ampp", "ampn", "vss"], [
        ("pair", -2.8, False, ("sumn", ["tail", "ampn", "tail", "ampn", "tail"], "vss")),
        ("pair", 2.8, True, ("sump", ["tail", "ampp", "tail", "ampp", "tail"], "vss"))]),
    (["bias"], ["vss", "tail", "bias"], [
        ("diode", -8.0, False, ("bias", ["vss", "bias"], "vss")),
        ("tail", 2.5, False, ("bias", ["vss", "tail", "vss", "tail", "vss"], "vss"))]),
    (["p1b", "p1d"], ["vdd", "vss", "outp", "outn"], [
        ("shp", -4.0, False, ("p1b", ["outn", "outp", "outn", "outp", "outn"], "vdd")),
        ("shn", 4.0, False, ("p1d", ["outn", "outp"], "vss"))]),
    (["p1e", "p1eb", "p1", "p1b"], ["vss", "vdd", "p1eb", "p1ed", "p1b", "p1d"], [
        ("bufn", -14.4, False, ("p1e", ["vss", "p1eb"], "vss")),
        ("bufp", -10.8, False, ("p1e", ["vdd", "p1eb"], "vdd")),
        ("bufn", -7.2, False, ("p1eb", ["vss", "p1ed"], "vss")),
        ("bufp", -3.6, False, ("p1eb", ["vdd", "p1ed"], "vdd")),
        ("bufn", 3.6, False, ("p1", ["vss", "p1b"], "vss")),
        ("bufp", 7.2, False, ("p1", ["vdd", "p1b"], "vdd")),
        ("bufn", 10.8, False, ("p1b", ["vss", "p1d"], "vss")),
        ("bufp", 14.4, False, ("p1b", ["vdd", "p1d"], "vdd"))]),
]
BUS_PITCH = 0.7
spine_ends = {net: [DROP_Y - 1.5] for net in ("sump", "sumn")}
spine_ends.update({"outp": [COLLECT_Y], "outn": [COLLECT_Y], "vss": [-PITCH_Y - 2.0]})
bus_start = {}
centers = []
cursor = DROP_Y - 2.5


def drop(box, y, upward=False, width=None):
    # run a metal 1 strap from a terminal to its bus and land on it
    x = box.center().x
    x1, x2 = (x - width / 2, x + width / 2) if width else (box.left, box.right)
    rect("m1", x1, box.top if upward else box.bottom, x2, y)
    via(1, x, y)
    return x


for above, below, devices in ROWS:
    heights = [layout.cell(device[0]).dbbox().height() for device in devices]
    up = {net: cursor - 0.5 - BUS_PITCH * i for i, net in enumerate(above)}
    center = cursor - 0.5 - BUS_PITCH * len(above) - 0.4 - max(heights) / 2
    centers.append(center)
    bottom = center - max(heights) / 2
    down = {net: bottom - 0.8 - BUS_PITCH * i for i, net in enumerate(below)}
    cursor = bottom - 0.8 - BUS_PITCH * len(below)
    reach = {}
    for cell, x, mirror, (gate, stripes, body) in devices:
        boxes = place(cell, x, center, mirror)
        guard = max(boxes, key=lambda box: box.height())
        pads = [box for box in boxes if box.height() < 0.4]
        fingers = [box for box in boxes if box is not guard and box not in pads]
        bar = db.DBox(min(p.left for p in pads), min(p.bottom for p in pads),
                      max(p.right for p in pads), max(p.top for p in pads) + 0.1)
        rect("m1", bar.left, bar.bottom, bar.right, bar.top)
        reach.setdefault(("up", gate), []).append(drop(bar, up[gate], True, 0.3))
        reach.setdefault(("down", body), []).append(drop(guard, down[body]))
        for net, finger in zip(stripes, fingers):
            reach.setdefault(("down", net), []).append(drop(finger, down[net]))
    for (direction, net), xs in reach.items():
        y = (up if direction == "up" else down)[net]
        if net in SPINES:
            xs = xs + [SPINES[net]]
            via(2, SPINES[net], y)
            spine_ends.setdefault(net, []).append(y)
        rect("m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)
        bus_start[net] = (min(xs), y)

# poly resistors beside the rows, each end lifted to metal 4 and run to its spine
RESISTORS = [("rload", -40.5, "ampp", "vdd"), ("rref", -37.0, "vdd", "bias"), ("rload", 40.5, "ampn", "vdd")]
for cell, x, upper_net, lower_net in RESISTORS:
    boxes = place(cell, x, round(centers[2], 1))
    for box, net in zip(sorted(boxes, key=lambda box: -box.top), (upper_net, lower_net)):
        y = round(box.center().y, 2)
        via(1, x, y + 0.6)
        wire("m2", x, y + 0.6, x, y, 0.4)
        via(2, x, y)
        wire("m3", x, y, x, y - 0.6, 0.4)
        via(3, x, y - 0.6)
        wire("m4", x, y - 0.6, SPINES[net], y - 0.6, 0.6)
        via(3, SPINES[net], y - 0.6)
        spine_ends[net].append(y - 0.6)

# noise-limiting capacitors beside the last rows, their plates crossed between the outputs
CAP_X = 41.8
cap_y = cursor + 6.0
for side, top_net, bottom_net, low in ((-1, "outp", "outn", cap_y - 8.2), (1, "outn", "outp", cap_y - 9.0)):
    x = side * CAP_X
    place("cbw", x, cap_y, mirror=side < 0)
    wire("m4", x - side * 6.9, cap_y, SPINES[top_net], cap_y, 0.6)
    via(3, SPINES[top_net], cap_y)
    strip = x + side * 7.21
    wire("m4", strip, cap_y - 6.6, strip, low, 0.4)
    wire("m4", strip, low, SPINES[bottom_net], low, 0.4)
    via(3, SPINES[bottom_net], low)
    spine_ends[top_net].append(cap_y)
    spine_ends[bottom_net].append(low)

# vertical metal 3 spines between the rows
for net, ends in spine_ends.items():
    wire("m3", SPINES[net], min(ends), SPINES[net], max(ends), 0.4)

# port labels
for net in ("sump", "sumn", "outp", "outn", "ampp", "ampn", "vdd", "vss"):
    label("m3", SPINES[net], min(spine_ends[net]) + 0.2, net)
for net in ("p1", "p1e", "vcmi"):
    label("m2", *bus_start[net], net)

layout.write(OUT)
print(f"wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
