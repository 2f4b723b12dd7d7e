# MDAC switch slices layout
import klayout.db as db

DEVICES = "build/gds/devices"
OUT = "build/gds/mdac_switches.gds"
CELLS = ["sw_n2", "sw_n1p5", "sw_n1", "sw_n05", "sw_p4", "sw_p3", "sw_p2", "sw_p1",
         "sw_shn", "sw_shp", "sw_rfn", "sw_rfp"]

LAYERS = {"nwell": (64, 20), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "m2_label": (69, 5), "m2_pin": (69, 16), "m3_label": (70, 5), "m3_pin": (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
for name in CELLS:
    layout.read(f"{DEVICES}/{name}.gds")
top = layout.create_cell("mdac_switches")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width):
    half = width / 2
    rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# cut size and landing size of each via level
VIAS = {1: (0.15, 0.32), 2: (0.2, 0.4)}


def via(cell, level, x, y):
    cut, land = VIAS[level]
    wire(cell, f"via{level}", x, y, x, y, cut)
    wire(cell, f"m{level}", x, y, x, y, land)
    wire(cell, f"m{level + 1}", x, y, x, y, land)


def label(metal, x, y, net):
    top.shapes(layer[metal + "_label"]).insert(db.DText(net, db.DTrans(x, y)))
    wire(top, metal + "_pin", x, y, x, y, 0.1)


# rows from the core edge upwards: kind, straps below, straps above, and the
# device (cell, gate, stripes left to right, body) of the plain and the swap slice
ROWS = [
    ("n", ["vss"], ["prd", "u15_s", "u16_s"],
     ("sw_shn", "shortn", ["bp", "mid"], "vss"), ("sw_shn", "shortn", ["bp", "mid"], "vss")),
    ("p", ["vdd"], ["prb", "u15_sb", "u16_sb"],
     ("sw_shp", "shortp", ["bp", "mid"], "vdd"), ("sw_shp", "shortp", ["bp", "mid"], "vdd")),
    ("n", ["vss", "bus"], ["gate"],
     ("sw_n2", "gate", ["bp", "bus"], "vss"), ("sw_n2", "gate", ["bp", "bus"], "vss")),
    ("n", ["vss", "rline_n"], [],
     ("sw_n1", "dn", ["bp", "rline_n"], "vss"), ("sw_n1", "dng", ["bp", "rline_n"], "vss")),
    ("p", ["vdd", "rline_p"], [],
     ("sw_p2", "upb", ["bp", "rline_p"], "vdd"), ("sw_p2", "upl", ["bp", "rline_p"], "vdd")),
    ("p", ["vdd"], [],
     ("sw_p1", "up", ["upb", "vdd"], "vdd"), ("sw_p1", "dnl", ["dng", "vdd"], "vdd")),
    ("n", ["vss"], [],
     ("sw_n05", "up", ["upb", "vss"], "vss"), ("sw_n05", "dnl", ["dng", "vss"], "vss")),
    ("n", ["vss"], [], None, ("sw_n1", "dn", ["dnl", "gd_m"], "vss")),
    ("n", ["vss"], [], None, ("sw_n1", "en", ["gd_m", "vss"], "vss")),
    ("p", ["vdd"], [], None, ("sw_p1", "dn", ["dnl", "vdd"], "vdd")),
    ("p", ["vdd"], [], None, ("sw_p1", "en", ["dnl", "vdd"], "vdd")),
    ("p", ["vdd"], [], None, ("sw_p1", "en", ["upl", "vdd"], "vdd")),
    ("p", ["vdd"], [], None, ("sw_p1", "up", ["upl", "vdd"], "vdd")),
    ("n", ["vss"], [], None, ("sw_n1", "up", ["gu_m", "upl"], "vss")),
    ("n", ["vss"], ["swb", "swd"], None, ("sw_n1", "en", ["gu_m", "vss"], "vss")),
]

# which straps a slice's short gates and swap enable may land on
CHOICES = {"shortn": ["prd", "u15_s", "u16_s"], "shortp": ["prb", "u15_sb", "u16_sb"], "en": ["swb", "swd"]}

# nets of each slice, chosen in the top cell
SHORT_N = {k: "prd" for k in range(1, 15)}
SHORT_P = {k: "prb" for k in range(1, 15)}
SHORT_N[15], SHORT_P[15] = "u15_s", "u15_sb"
SHORT_N[16], SHORT_P[16] = "u16_s", "u16_sb"
SWAP_ENABLE = {15: "swb", 16: "swd"}

# reference switches on the axis, and the strap each one drives
RFP_STRAP = "rline_p"
RFN_STRAP = "rline_n"

# axis devices by row: (cell, x, gate, stripes, body)
AXIS = {
    0: [("sw_n05", -1.8, "u15_sb", ["u15_s", "vss"], "vss"), ("sw_n05", 1.8, "u16_sb", ["u16_s", "vss"], "vss")],
    1: [("sw_p4", x, "pr", ["prb", "vdd"], "vdd") for x in (-4.2, -1.4)]
       + [("sw_p3", x, "prb", ["prd", "vdd"], "vdd") for x in (1.4, 4.2)],
    2: [("sw_n2", x, "pr", ["prb", "vss"], "vss") for x in (-4.2, -1.4)]
       + [("sw_n1p5", x, "prb", ["prd", "vss"], "vss") for x in (1.4, 4.2)],
    3: [("sw_rfn", -1.8, "p2d", ["vrefn", RFN_STRAP], "vss"), ("sw_rfn", 1.8, "p2d", ["vrefn", RFN_STRAP], "vss")],
    4: [("sw_rfp", x, "p2b", ["vrefp", RFP_STRAP], "vdd") for x in (-4.2, -1.4, 1.4, 4.2)],
    5: [("sw_p1", -1.8, "u15_sb", ["u15_s", "vdd"], "vdd"), ("sw_p1", 1.8, "u16_sb", ["u16_s", "vdd"], "vdd")],
    6: [("sw_n05", -1.8, "p2", ["p2b", "vss"], "vss"), ("sw_n05", 1.8, "p2b", ["p2d", "vss"], "vss")],
    7: [("sw_n1", -1.8, "p2", ["u15_sb", "gs15_m"], "vss"), ("sw_n1", 1.8, "swd", ["gs15_m", "vss"], "vss")],
    8: [("sw_n1", -1.8, "p2", ["u16_sb", "gs16_m"], "vss"), ("sw_n1", 1.8, "swb", ["gs16_m", "vss"], "vss")],
    9: [("sw_p2", -3.0, "p2", ["gs15_u", "vdd"], "vdd"), ("sw_p2", 0.0, "swd", ["gs15_u", "vdd"], "vdd"),
        ("sw_p1", 3.0, "swap", ["swb", "vdd"], "vdd")],
    10: [("sw_p2", -1.8, "pr", ["u15_sb", "gs15_u"], "vdd"), ("sw_p2", 1.8, "pr", ["u16_sb", "gs16_u"], "vdd")],
    11: [("sw_p2", -3.0, "p2", ["gs16_u", "vdd"], "vdd"), ("sw_p2", 0.0, "swb", ["gs16_u", "vdd"], "vdd"),
         ("sw_p1", 3.0, "swb", ["swd", "vdd"], "vdd")],
    12: [("sw_p1", -1.8, "p2", ["p2b", "vdd"], "vdd"), ("sw_p1", 1.8, "p2b", ["p2d", "vdd"], "vdd")],
    13: [("sw_n05", -1.8, "pr", ["u15_sb", "vss"], "vss"), ("sw_n05", 1.8, "pr", ["u16_sb", "vss"], "vss")],
    14: [("sw_n05", -1.8, "swap", ["swb", "vss"], "vss"), ("sw_n05", 1.8, "swb", ["swd", "vss"], "vss")],
}
AXIS_PINS = ["p2", "pr", "swap", "vrefp", "vrefn"]

# floorplan
PITCH = 3.0
SLICE_COLUMNS = [-1.125, -0.375, 0.375, 1.125]
COLUMN_PITCH = 0.75
AXIS_HALF = 5.9
GAP = 1.2
LEVEL = 0.4
SPACE = 0.2
DEVICE_MARGIN = 0.35
WIDE = {"rline_p": 1.0, "rline_n": 1.0}
STRAP = 0.4
TRACK_PITCH = 0.6
SLICE_NETS = ["bp", "mid"]


def strap_width(net):
    return WIDE.get(net, STRAP)


def terminals(cell, x):
    # m1 of a device cell: the tallest box is the guard ring, the short ones gate pads
    boxes = [shape.dbbox().moved(db.DVector(x, 0)) for shape in layout.cell(cell).shapes(layer["m1"]).each()]
    guard = max(boxes, key=lambda box: box.height())
    pads = [box for box in boxes if box.height() < 0.4]
    fingers = sorted((box for box in boxes if box is not guard and box not in pads), key=lambda box: box.left)
    return guard, pads, fingers


def key(row, side):
    return 3 * row + (2 if side == "a" else 0)


def strap_sides(net):
    return [(row, side) for row, (_, below, above, *_) in enumerate(ROWS)
            for side, nets in (("b", below), ("a", above)) if net in nets]


class Group:
    """Devices that share local nets and columns: a slice, or the axis."""

    def __init__(self, name, devices, columns, choices, band_nets):
        self.name = name
        self.devices = devices
        self.columns = columns
        self.direct = []
        self.hops = {}
        for row, cell, x, gate, stripes, body in devices:
            guard, pads, fingers = terminals(cell, x)
            below, above = ROWS[row][1], ROWS[row][2]
            pins = [("a", gate, pad) for pad in pads] + [("b", body, guard)]
            pins += [("b", net, finger) for net, finger in zip(stripes, fingers)]
            for side, net, box in pins:
                if net in (above if side == "a" else below):
                    self.direct.append((row, side, net, box))
                else:
                    self.hops.setdefault((row, side, net), []).append(box)
        # each local net spans rows, and reaches its straps, the chosen ones or the band
        self.targets = {}
        self.spans = {}
        for (row, side, net) in self.hops:
            self.spans.setdefault(net, []).append(key(row, side))
        for net in self.spans:
            if net in choices:
                self.targets[net] = [(row, side, candidate) for candidate in choices[net]
                                     for row, side in strap_sides(candidate)]
            elif strap_sides(net):
                near = min(strap_sides(net), key=lambda place: min(abs(key(*place) - k) for k in self.spans[net]))
                self.targets[net] = [(*near, net)]
            for row, side, _ in self.targets.get(net, []):
                self.spans[net].append(key(row, side))
            if net in band_nets:
                self.spans[net].append(-1)
        # first-fit columns over the nets' row spans
        self.column = {}
        ends = [-10] * len(columns)
        for net in sorted(self.spans, key=lambda net: (min(self.spans[net]), net)):
            start, end = min(self.spans[net]), max(self.spans[net])
            free = [i for i, last in enumerate(ends) if last < start]
            if not free:
                raise SystemExit(f"{name}: no column left for {net}")
            self.column[net] = columns[free[0]]
            ends[free[0]] = end
        # first-fit levels for the metal 2 hops of each channel
        self.level = {}
        self.levels = {}
        for (row, side, net), boxes in sorted(self.hops.items(), key=lambda item: min(b.left for b in item[1])):
            xs = [box.center().x for box in boxes] + [self.column[net]]
            span = (min(xs) - LEVEL / 2, max(xs) + LEVEL / 2)
            taken = self.levels.setdefault((row, side), [])
            for index, spans in enumerate(taken):
                if all(span[0] > right + SPACE or span[1] < left - SPACE for left, right in spans):
                    spans.append(span)
                    break
            else:
                index = len(taken)
                taken.append([span])
            self.level[(row, side, net)] = index


def slice_devices(swap):
    return [(row, spec[4 if swap else 3][0], 0.0, *spec[4 if swap else 3][1:])
            for row, spec in enumerate(ROWS) if spec[4 if swap else 3]]


def axis_devices():
    return [(row, cell, x, gate, stripes, body) for row, devices in AXIS.items()
            for cell, x, gate, stripes, body in devices]


axis_columns = [-AXIS_HALF + 0.5 + COLUMN_PITCH * i for i in range(int((2 * AXIS_HALF - 1.0) / COLUMN_PITCH) + 1)]
groups = {
    "slice": Group("slice", slice_devices(False), SLICE_COLUMNS, CHOICES, SLICE_NETS),
    "slice_swap": Group("slice_swap", slice_devices(True), SLICE_COLUMNS, CHOICES, SLICE_NETS),
    "axis": Group("axis", axis_devices(), axis_columns, {}, []),
}

# stack the crossing tracks, then each row's channels and devices
UNITS = 16
cursor = 0.6
track_y = {}
for unit in range(1, UNITS + 1):
    track_y[unit] = cursor + 0.14
    cursor += TRACK_PITCH
band_top = cursor + 0.3
cursor = band_top
strap_y = {}
level_y = {}
center = {}
height = {}


def put(width):
    global cursor
    y = cursor + SPACE + width / 2
    cursor = y + width / 2
    return y


for row, (kind, below, above, *_) in enumerate(ROWS):
    for net in below:
        strap_y[(row, "b", net)] = put(max(strap_width(net), LEVEL))
    count = max(len(group.levels.get((row, "b"), [])) for group in groups.values())
    for index in reversed(range(count)):
        level_y[(row, "b", index)] = put(LEVEL)
    cells = [device[1] for group in groups.values() for device in group.devices if device[0] == row]
    height[row] = max(layout.cell(cell).dbbox().height() for cell in cells)
    cursor += DEVICE_MARGIN - SPACE
    center[row] = put(height[row])
    cursor += DEVICE_MARGIN - SPACE
    count = max(len(group.levels.get((row, "a"), [])) for group in groups.values())
    for index in range(count):
        level_y[(row, "a", index)] = put(LEVEL)
    for net in above:
        strap_y[(row, "a", net)] = put(max(strap_width(net), LEVEL))
block_top = cursor + 0.6


def draw_group(group, cell):
    """Devices, terminal drops, metal 2 hops and metal 3 columns of one group; returns column ends."""
    for row, name, x, *_ in group.devices:
        cell.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(db.DVector(x, center[row]))))
    for row, side, net, box in group.direct:
        drop(cell, box.moved(db.DVector(0, center[row])), side, strap_y[(row, side, net)])
    reach = {}
    for (row, side, net), boxes in group.hops.items():
        y = level_y[(row, side, group.level[(row, side, net)])]
        xs = [drop(cell, box.moved(db.DVector(0, center[row])), side, y) for box in boxes]
        column = group.column[net]
        wire(cell, "m2", min(xs + [column]), y, max(xs + [column]), y, LEVEL)
        via(cell, 2, column, y)
        reach.setdefault(net, []).append(y)
    for net, targets in group.targets.items():
        for row, side, strap in targets:
            reach[net].append(strap_y[(row, side, strap)])
            if strap == net:
                via(cell, 2, group.column[net], strap_y[(row, side, strap)])
    for net in SLICE_NETS:
        if net in reach and group.name != "axis":
            reach[net].append(band_top)
    for net, ys in reach.items():
        low, high = min(ys), max(ys)
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        reach[net] = (low, high)
        wire(cell, "m3", group.column[net], low, group.column[net], high, LEVEL)
    return reach


def drop(cell, box, side, y):
    # run a metal 1 strap from a terminal to its track and land on it
    x = box.center().x
    if side == "a":
        rect(cell, "m1", x - 0.15, box.bottom, x + 0.15, y)
    else:
        rect(cell, "m1", box.left, box.bottom, box.right, y)
    via(cell, 1, x, y)
    return x


slices = {}
for name in ("slice", "slice_swap"):
    cell = layout.create_cell(name)
    slices[name] = (cell, draw_group(groups[name], cell))
axis_reach = draw_group(groups["axis"], top)

# half-rows: unit 16 next to the axis, unit 1 at the outer end
SLICE_EDGE = AXIS_HALF + GAP + UNITS * PITCH
SPINE_VSS = SLICE_EDGE + 0.8
SPINE_VDD = SLICE_EDGE + 2.0
EDGE = SLICE_EDGE + 2.6


def slice_x(unit, side):
    return side * (AXIS_HALF + GAP + (UNITS - unit + 0.5) * PITCH)


def column_x(unit, side, net):
    name = "slice_swap" if unit >= 15 else "slice"
    return slice_x(unit, side) + side * groups[name].column[net]


for side in (-1, 1):
    for unit in range(1, UNITS + 1):
        cell = slices["slice_swap" if unit >= 15 else "slice"][0]
        mirror = db.DTrans.M90 if side < 0 else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, db.DVector(slice_x(unit, side), 0))))

# straps along the row; bus and gate line are one half-row each, and the
# gating of units 15 and 16 stops at slice 15
SWAP_NETS = ["u15_s", "u15_sb", "u16_s", "u16_sb", "swb", "swd"]
for (row, side, net), y in strap_y.items():
    width = strap_width(net)
    if net in ("bus", "gate"):
        for half, suffix in ((-1, "p"), (1, "n")):
            wire(top, "m2", half * (AXIS_HALF + 0.3), y, half * EDGE, y, width)
            label("m2", half * (EDGE - 0.2), y, f"{net}{suffix}")
            label("m2", half * (AXIS_HALF + 0.5), y, f"{net}{suffix}")
    elif net in ("vdd", "vss"):
        wire(top, "m2", -EDGE, y, EDGE, y, width)
        spine = SPINE_VDD if net == "vdd" else SPINE_VSS
        via(top, 2, -spine, y)
        via(top, 2, spine, y)
    elif net in SWAP_NETS:
        reach = AXIS_HALF + GAP + 2 * PITCH
        wire(top, "m2", -reach, y, reach, y, width)
    else:
        wire(top, "m2", -SLICE_EDGE, y, SLICE_EDGE, y, width)
for net, spine in (("vss", SPINE_VSS), ("vdd", SPINE_VDD)):
    ys = [y for (row, side, strap), y in strap_y.items() if strap == net]
    for x in (-spine, spine):
        wire(top, "m3", x, min(ys), x, max(ys), 0.6)
    label("m3", -spine, max(ys), net)

# each slice's short gates and swap enable
for side in (-1, 1):
    for unit in range(1, UNITS + 1):
        nets = {"shortn": SHORT_N[unit], "shortp": SHORT_P[unit], "en": SWAP_ENABLE.get(unit)}
        for net, strap in nets.items():
            if strap:
                row, place = strap_sides(strap)[0]
                via(top, 2, column_x(unit, side, net), strap_y[(row, place, strap)])

# decisions, one labelled piece at each slice they feed
for side, suffix in ((-1, "p"), (1, "n")):
    for unit in range(1, UNITS + 1):
        name = "slice_swap" if unit >= 15 else "slice"
        decision = min(unit, 15)
        up, dn = (f"d{decision}", f"db{decision}") if side < 0 else (f"db{decision}", f"d{decision}")
        for net, pin in (("up", up), ("dn", dn)):
            low, high = slices[name][1][net]
            label("m3", column_x(unit, side, net), (low + high) / 2, pin)

# bottom-plate short crossings, units next to the axis on the tracks nearest the slices
for unit in range(1, UNITS + 1):
    y = track_y[unit]
    xs = [column_x(unit, side, "mid") for side in (-1, 1)]
    wire(top, "m2", xs[0], y, xs[1], y, 0.28)
    for x in xs:
        via(top, 2, x, y)
        wire(top, "m3", x, y, x, band_top, LEVEL)

# bottom-plate pins, each on its own slice
for unit in range(1, UNITS + 1):
    for side, suffix in ((-1, "p"), (1, "n")):
        x = column_x(unit, side, "bp")
        wire(top, "m3", x, 0.0, x, band_top, LEVEL)
        label("m3", x, 0.2, f"bp{unit}{suffix}")

# axis pins
for net in AXIS_PINS:
    low, high = axis_reach[net]
    label("m3", groups["axis"].column[net], high - 0.2, net)

# one n-well over each run of p rows
runs = []
for row, spec in enumerate(ROWS):
    if spec[0] == "p":
        if runs and runs[-1][-1] == row - 1:
            runs[-1].append(row)
        else:
            runs.append([row])
for run in runs:
    rect(top, "nwell", -SLICE_EDGE, center[run[0]] - height[run[0]] / 2,
         SLICE_EDGE, center[run[-1]] + height[run[-1]] / 2)

layout.write(OUT)
box = top.dbbox()
print(f"wrote {OUT}, {box.width():.1f} x {box.height():.1f} um")
