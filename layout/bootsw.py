# Bootstrap switch layout
import klayout.db as db

DEVICES = "build/gds/devices"
OUT = "build/gds/bootsw.gds"

LAYERS = {"m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "m2_label": (69, 5), "m2_pin": (69, 16),
          "m3_label": (70, 5), "m3_pin": (70, 16)}

# Rows from top to bottom, each with the edge that its devices align to, and each device as
# (instance, cell, gate, stripes left to right, body). A flipped device (instance marked with a
# trailing "!") has its gate at the bottom, so its stripes rise into the channel above. A number
# leaves that much extra room before the next device.
ROWS = [
    ("top", [
        ("xmi1p", "bs_pfet_1p4", "p1", ["vdd", "p1b"], "vdd"),
        ("xmi1n", "bs_nfet_0p7", "p1", ["p1b", "vss"], "vss"),
        ("xmi2n", "bs_nfet_0p5", "p1b", ["vss", "p1d"], "vss"),
        ("xmi2p", "bs_pfet_1", "p1b", ["p1d", "vdd"], "vdd"),
        ("xmi3p", "bs_pfet_1", "p1b", ["vdd", "p1x"], "vdd"),
        ("xmi3n", "bs_nfet_0p5", "p1b", ["p1x", "vss"], "vss"),
        ("xmi4n", "bs_nfet_1p5", "p1x", ["vss", "p1bl"], "vss"),
        ("xmi4p", "bs_pfet_3", "p1x", ["p1bl", "vdd"], "vdd")]),
    ("top", [
        ("xmf2n", "bs_nfet_0p5", "cal", ["fen", "vss"], "vss"),
        ("xmf1p", "bs_pfet_2", "cal", ["vdd", "fen_u"], "vdd"),
        ("xmf2p", "bs_pfet_2", "p1b", ["fen_u", "fen"], "vdd"),
        ("xmf1n", "bs_nfet_2", "p1b", ["fen", "vss"], "vss"),
        ("xmi5n", "bs_nfet_0p5", "fen", ["vss", "fenb"], "vss"),
        ("xmi5p", "bs_pfet_1", "fen", ["fenb", "vdd"], "vdd"),
        ("xmi6p", "bs_pfet_1", "fenb", ["vdd", "fenx"], "vdd"),
        ("xmi6n", "bs_nfet_0p5", "fenb", ["fenx", "vss"], "vss"),
        ("xmi7n", "bs_nfet_1p5", "fenx", ["vss", "fenbl"], "vss"),
        ("xmi7p", "bs_pfet_3", "fenx", ["fenbl", "vdd"], "vdd")]),
    ("bottom", [
        2.0,
        ("xma2", "bs_nfet_8", "fenbl", ["bot2", "vss"], "vss"),
        ("xmk2", "bs_nfet_1", "fen", ["bot2", "pg2"], "vss"),
        ("xmd2", "bs_nfet_2", "fenb", ["vss", "gx2"], "vss"),
        6.0,
        ("xmd1", "bs_nfet_4", "p1b", ["gx1", "vss"], "vss"),
        ("xmk1", "bs_nfet_1", "p1d", ["pg1", "bot1"], "vss"),
        ("xma1", "bs_nfet_16", "p1bl", ["bot1", "vss"], "vss")]),
    ("top", [
        ("xms", "bs_nfet_16", "gf", ["in", "bus"], "vss"),
        ("xmb2", "bs_nfet_3", "gf", ["in", "bot2"], "vss"),
        ("xmg2!", "bs_nfet_1", "gf", ["bot2", "pg2"], "vss"),
        ("xmu2!", "bs_pfet_0p5", "gf", ["pg2", "top2"], "top2"),
        ("xmt2", "bs_pfet_3", "pg2", ["top2", "gf"], "top2"),
        ("xmc2", "bs_pfet_1", "gf", ["top2", "vdd"], "top2"),
        ("xmcas2", "bs_nfet_6", "vdd", ["gf", "gx2"], "vss"),
        ("xmcas1", "bs_nfet_16", "vdd", ["gx1", "gate"], "vss"),
        ("xmc1", "bs_pfet_2", "gate", ["vdd", "top1"], "top1"),
        ("xmt1", "bs_pfet_6", "pg1", ["top1", "gate"], "top1"),
        ("xmu1!", "bs_pfet_0p5", "gate", ["top1", "pg1"], "top1"),
        ("xmg1!", "bs_nfet_1", "gate", ["pg1", "bot1"], "vss"),
        ("xmb1", "bs_nfet_6", "gate", ["bot1", "bus"], "vss")]),
]

# Channels above, between and below the rows, each with its buses from top to bottom. The clock
# and enable nets stay in the channels above the switch drivers (third row) and the boosted nets
# in those below them. The last bus above the drivers is grounded, so that no clock bus runs
# beside a boosted drain.
CHANNELS = [
    ["vss", "fen", "fenx", "p1d", "cal", "p1x", "p1", "p1b"],
    ["vdd", "vss", "p1b", "p1d", "p1x", "p1bl", "cal", "p1b", "fen", "fenb", "fenx"],
    ["vdd", "vss", "fen_u", "fenx", "fenbl", "fen", "fenb", "p1b", "p1d", "p1bl", "vss"],
    ["gx2", "gx1", "bot2", "bot1", "vss", "pg2", "pg1", "top2", "top1", "gf", "vdd", "gate"],
    ["in", "bus", "vss", "vdd", "gx2", "gx1", "gf", "gate", "top2", "top1", "bot2", "bot1"],
]

# delay loads above the first channel (cell, top-plate net), bottom plates on vss
LOADS = [("bs_fen_load", "fen"), ("bs_delay_load", "fenx"), ("bs_delay_gate", "p1x"), ("bs_p1d_load", "p1d")]

# bootstrap capacitors below the last channel (cell, left edge, top-plate net, bottom-plate net)
BOOST = [("bs_boost_front", 0.0, "top2", "bot2"), ("bs_boost_gate", 15.0, "top1", "bot1")]

GAP = 1.5
BUS_PITCH = 0.7
PLATE_GAP = 2.0
SPINE_PITCH = 0.8

layout = db.Layout()
layout.dbu = 0.001
cells = {device[1] for align, row in ROWS for device in row if not isinstance(device, float)}
cells |= {load[0] for load in LOADS} | {cap[0] for cap in BOOST}
for name in sorted(cells):
    layout.read(f"{DEVICES}/{name}.gds")
top = layout.create_cell("bootsw")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


VIAS = {1: (0.15, 0.32), 2: (0.2, 0.4), 3: (0.2, 0.4)}


def via(level, x, y):
    cut, land = VIAS[level]
    square(f"via{level}", x, y, cut)
    square(f"m{level}", x, y, land)
    square(f"m{level + 1}", x, y, land)


def label(metal, x, y, net):
    top.shapes(layer[metal + "_label"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
    square(metal + "_pin", x, y, 0.1)


def place(cell, x, y, flipped=False):
    trans = db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(layout.cell(cell).cell_index(), trans))
    return trans


def shapes(cell, name, trans):
    boxes = [shape.dbbox().transformed(trans) for shape in layout.cell(cell).shapes(layer[name]).each()]
    return sorted(boxes, key=lambda box: box.left)


# metal 3 columns taken so far, so spines and via stacks never touch
columns = []


def free_column(x, y1, y2):
    candidates = sorted((snap(x + step * 0.05) for step in range(-400, 401)), key=lambda c: abs(c - x))
    for candidate in candidates:
        if all(abs(candidate - cx) >= SPINE_PITCH or y2 < cy1 - 0.5 or y1 > cy2 + 0.5
               for cx, cy1, cy2 in columns):
            columns.append((candidate, y1, y2))
            return candidate
    raise RuntimeError(f"no free metal 3 column near x = {x}")


# lay out the channels and rows from the top down
buses = {}
drops = {}
rows = []
cursor = 0.0
for index, nets in enumerate(CHANNELS):
    for offset, net in enumerate(nets):
        buses[(index, offset)] = cursor - BUS_PITCH * offset
        drops[(index, offset)] = []
    cursor -= BUS_PITCH * (len(nets) - 1)
    if index == len(ROWS):
        break
    height = max(layout.cell(device[1]).dbbox().height() for device in ROWS[index][1]
                 if not isinstance(device, float))
    rows.append((cursor - 0.6, cursor - 0.6 - height))
    cursor -= 0.6 + height + 0.8


def bus(channel, net, from_above):
    # a drop from above lands on the net's first bus in the channel, one from below on its last
    offsets = [offset for offset, name in enumerate(CHANNELS[channel]) if name == net]
    if not offsets:
        raise RuntimeError(f"channel {channel} has no bus for {net}")
    return (channel, offsets[0] if from_above else offsets[-1])


# metal 1 drawn by the drops, so that drops of different nets can be checked for clashes
metal1 = []


def drop(x, width, start, key, net):
    y = buses[key]
    rect("m1", x - width / 2, start, x + width / 2, y)
    via(1, x, y)
    drops[key].append(x)
    metal1.append((net, db.DBox(x - width / 2, min(start, y), x + width / 2, max(start, y))))
    metal1.append((net, db.DBox(x - 0.16, y - 0.16, x + 0.16, y + 0.16)))


# place each row's devices against its edge and drop their terminals to the buses
for index, (align, row) in enumerate(ROWS):
    row_top, row_bottom = rows[index]
    x = 0.0
    for device in row:
        if isinstance(device, float):
            x += device
            continue
        instance, cell, gate, stripes, body = device
        flipped = instance.endswith("!")
        box = layout.cell(cell).dbbox()
        height = box.height()
        y = row_top - height / 2 if align == "top" else row_bottom + height / 2
        trans = place(cell, x - box.left, y - (box.bottom + box.top) / 2 * (-1 if flipped else 1), flipped)
        x += box.width() + GAP
        metal = shapes(cell, "m1", trans)
        guard = max(metal, key=lambda item: item.height())
        pads = [item for item in metal if item.height() < 0.4]
        fingers = [item for item in metal if item is not guard and item not in pads]

        # drop the gate to the channel on its side
        bar = db.DBox(min(p.left for p in pads), min(p.bottom for p in pads) - (0.1 if flipped else 0),
                      max(p.right for p in pads), max(p.top for p in pads) + (0 if flipped else 0.1))
        rect("m1", bar.left, bar.bottom, bar.right, bar.top)
        if flipped:
            drop(bar.center().x, 0.3, bar.bottom, bus(index + 1, gate, True), gate)
        else:
            drop(bar.center().x, 0.3, bar.top, bus(index, gate, False), gate)

        # drop the stripes and body to the other channel
        for net, finger in [(body, guard)] + list(zip(stripes, fingers)):
            if flipped:
                drop(finger.center().x, finger.width(), finger.top, bus(index, net, False), net)
            else:
                drop(finger.center().x, finger.width(), finger.bottom, bus(index + 1, net, True), net)

# stop on drops of different nets that come too close
clashes = [f"{net_a} and {net_b} at {box_a.center()}"
           for first, (net_a, box_a) in enumerate(metal1) for net_b, box_b in metal1[first + 1:]
           if net_a != net_b and box_a.enlarged(0.139, 0.139).overlaps(box_b)]
if clashes:
    raise RuntimeError("drops clash: " + "; ".join(clashes))

# place the delay loads above the first channel
load_bottom = buses[(0, 0)] + PLATE_GAP
taps = []
x = 0.0
for cell, net in LOADS:
    box = layout.cell(cell).dbbox()
    trans = place(cell, x - box.left, load_bottom - box.bottom)
    x += box.width() + PLATE_GAP
    plate, strap = shapes(cell, "m4", trans)
    taps.append((bus(0, net, True), plate.center().x, plate.top, "m4"))
    taps.append((bus(0, "vss", True), strap.center().x, shapes(cell, "m3", trans)[0].bottom, "m3"))

# place the bootstrap capacitors below the last channel, with the shortest top-plate wires
last = len(CHANNELS) - 1
plate_top = buses[(last, len(CHANNELS[last]) - 1)] - PLATE_GAP
for cell, x, top_net, bottom_net in BOOST:
    box = layout.cell(cell).dbbox()
    trans = place(cell, x - box.left, plate_top - box.top)
    plate, strap = shapes(cell, "m4", trans)
    taps.append((bus(last, top_net, False), plate.center().x, plate.top, "m4"))
    taps.append((bus(last, bottom_net, False), strap.center().x, shapes(cell, "m3", trans)[0].top, "m3"))

left, right = top.dbbox().left, top.dbbox().right

# join the plates to their buses
for key, x, edge, metal in taps:
    y = buses[key]
    x = free_column(x, min(y, edge), max(y, edge))
    via(2, x, y)
    if metal == "m4":
        square("m3", x, y, 0.6)
        via(3, x, y)
        rect("m4", x - 0.3, y, x + 0.3, edge)
    else:
        rect("m3", x - 0.3, y, x + 0.3, edge)
    drops[key].append(x)

# run the edge ports out to the cell edge
edges = {"in": left, "bus": right, "gate": right}
for net, x in edges.items():
    drops[bus(last, net, True)].append(x)

# join every net's buses with a metal 3 spine near the middle of its drops
nets = {}
for channel, offset in buses:
    nets.setdefault(CHANNELS[channel][offset], []).append((channel, offset))
spines = {}
for net, keys in sorted(nets.items(), key=lambda item: -len(item[1])):
    if len(keys) < 2:
        continue
    ys = [buses[key] for key in keys]
    xs = sorted(x for key in keys for x in drops[key])
    x = free_column(xs[len(xs) // 2], min(ys), max(ys))
    rect("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for key in keys:
        via(2, x, buses[key])
        drops[key].append(x)
    spines[net] = (x, min(ys), max(ys))

# draw the buses
for key, xs in drops.items():
    if not xs:
        raise RuntimeError(f"bus {key} has no connection")
    y = buses[key]
    rect("m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

# label the ports
label("m2", left + 0.1, buses[bus(last, "in", True)], "in")
label("m2", right - 0.1, buses[bus(last, "bus", True)], "bus")
label("m2", right - 0.1, buses[bus(last, "gate", True)], "gate")
for net in ("p1", "cal"):
    label("m2", min(drops[bus(0, net, True)]), buses[bus(0, net, True)], net)
for net in ("vdd", "vss"):
    x, y1, y2 = spines[net]
    label("m3", x, y2, net)

layout.write(OUT)
print(f"wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
