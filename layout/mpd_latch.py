import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits/mpd_latch.sp")
GDS = os.path.join(ROOT, "build/layout/mpd_latch.gds")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# DEVICE TABLE
# name: (PCell, W um, L um, drain, gate, source), bulk on the well or the substrate
DEVICES = {
    "m0": ("nmos", 2.0, 0.5, "tail", "clk", "vss"),
    "m1": ("nmos", 4.0, 2.0, "di_p", "inp", "tail"),
    "m2": ("nmos", 4.0, 2.0, "di_n", "inn", "tail"),
    "m3": ("nmos", 1.0, 0.5, "out_p", "out_n", "di_p"),
    "m4": ("nmos", 1.0, 0.5, "out_n", "out_p", "di_n"),
    "m5": ("pmos", 1.0, 0.5, "out_p", "out_n", "vdd"),
    "m6": ("pmos", 1.0, 0.5, "out_n", "out_p", "vdd"),
    "m7": ("pmos", 0.5, 0.13, "out_p", "clk", "vdd"),
    "m8": ("pmos", 0.5, 0.13, "out_n", "clk", "vdd"),
    "m9": ("pmos", 0.5, 0.13, "di_p", "clk", "vdd"),
    "m10": ("pmos", 0.5, 0.13, "di_n", "clk", "vdd"),
}
CELLS = {  # name: (kit cell, nets in the kit's pin order)
    "bp": ("sg13g2_buf_1", "set_n out_p vdd vss"),
    "bn": ("sg13g2_buf_1", "clear_n out_n vdd vss"),
    "s": ("sg13g2_nand2_1", "q set_n qb vdd vss"),
    "r": ("sg13g2_nand2_1", "qb clear_n q vdd vss"),
}

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25),
}

# FLOORPLAN (um, symmetric about x = 0)
GAP = 0.8                      # Activ to Activ in a row
TRACK = 0.8                    # Metal2 track pitch
# row: (y of the Activ bottom, gate track levels, source and drain track levels)
# clk runs between out_n and out_p, so that it couples the same charge into both.
ROWS = {
    "pair": (3.2, {"inp": 0, "inn": 0}, {"tail": 0, "di_p": 1, "di_n": 1}),
    "nmos": (12.5, {"out_n": 0, "clk": 1, "out_p": 2}, {"tail": 0, "di_p": 0, "di_n": 0,
                                                        "out_p": 1, "out_n": 1, "vss": 2}),
    "pmos": (22.4, {"out_n": 0, "clk": 1, "out_p": 2}, {"vdd": 0, "out_p": 1, "out_n": 1,
                                                        "di_p": 2, "di_n": 2}),
}
SPINES = {"tail": [0.0], "out_p": [-3.36], "out_n": [3.36], "di_p": [-4.26], "di_n": [4.26],
          "clk": [-5.16, 5.16]}
WELL_TIE = (6.0, 18.0, 26.6)   # inner x, bottom and top bar y of the n-well ring
EDGE = (8.8, 33.0)             # half width and height of the cell
LOGIC_TOP = 31.9               # VSS rail of the kit cells, which sit upside down over the n-well ring


def stop(message):
    # KLayout ends with status 0 on SystemExit with a message, so print it and exit with a number.
    print(f"layout/mpd_latch.py: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def check_netlist():
    lines = open(NETLIST).read().replace("\n+", " ").splitlines()
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "cparasitic" not in words:
            found[words[0][1:].lower()] = words
    errors = []
    for name, (kind, w, l, drain, gate, source) in DEVICES.items():
        words = found.pop(name, None)
        bulk = "vdd" if kind == "pmos" else "vss"
        sizes = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(words or [])))
        if words is None or words[1:6] != [drain, gate, source, bulk, f"sg13_lv_{kind}"] \
                or sizes.get("w") != f"{w:g}u" or sizes.get("l") != f"{l:g}u" or sizes.get("ng", "1") != "1":
            errors.append(f"x{name}: {' '.join(words or ['missing'])}")
    for name, (cell, nets) in CELLS.items():
        words = found.pop(name, None)
        if words is None or words[1:] != nets.split() + [cell]:
            errors.append(f"x{name}: {' '.join(words or ['missing'])}")
    errors += [f"x{name} is not drawn" for name in found]
    if errors:
        stop(f"device table out of date with {NETLIST}\n  " + "\n  ".join(errors))


# DRAWING
check_netlist()
if not os.path.exists(STDCELLS):
    stop(f"no kit standard cells at {STDCELLS}, so PDK_ROOT must name the kit's folder")
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mpd_latch")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, net, x, y):
    top.shapes(layer[name + ".text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def via(level, x, y, pads=(True, True), size=0.4):
    """Cut from Metal<level> up, with square pads where asked."""
    for metal, wanted in zip((f"m{level}", f"m{level + 1}"), pads):
        if wanted:
            box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(f"v{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if pcells[key] is None:
            stop(f"no PCell SG13_dev.{name}: KLAYOUT_PATH must name the kit's klayout folder")
    return pcells[key]


def place(cell, x, y, mirrored=False):
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# PLACEMENT
# Each row is built from the axis outward. The right half is the mirror image of the left, and
# a left device is flipped where its source must face the axis.
LEFT = {
    "pair": [("m1", "m2", True), (None, None, True)],
    "nmos": [("m3", "m4", False)],
    "pmos": [("m5", "m6", False), ("m7", "m8", False), ("m9", "m10", False)],
}
MIDDLE = {"nmos": "m0"}
vias = {}                       # (row, side, net): [x]
row_top = {}


def unit(row, name, x, flipped):
    """Place one transistor or pair dummy with its Activ's left edge at x, and wire up its gate."""
    kind, w, l, drain, gate, source = DEVICES[name or "m1"]
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    activ = cell.dbbox_per_layer(layer["activ"])
    y = ROWS[row][0]
    row_top[row] = max(row_top.get(row, y), y + activ.height())
    place(cell, x + activ.width() if flipped else x, y, flipped)
    stripes = [x + 0.15, x + activ.width() - 0.15]
    left, right = x + 0.34, x + activ.width() - 0.34

    # gate strap
    # A 0.13 um gate gets a 0.3 um strap, the least that encloses its contact.
    widen = max(0.0, 0.3 - (right - left)) / 2
    box("poly", left - widen, y - 0.54, right + widen, y - 0.18)
    count = max(1, int((right - left - 0.3) / 0.36) + 1)
    start = (left + right) / 2 - 0.18 * (count - 1)
    for k in range(count):
        box("cont", start + 0.36 * k - 0.08, y - 0.47, start + 0.36 * k + 0.08, y - 0.31)
    bar = (start - 0.13, start + 0.36 * (count - 1) + 0.13)

    # Dummy: gate and both stripes in one piece of Metal1, taken to the ring beside it.
    if name is None:
        box("m1", min(bar[0], stripes[0] - 0.08), y - 0.52, max(bar[1], stripes[1] + 0.08), y - 0.26)
        for sx in stripes:
            box("m1", sx - 0.08, y - 0.52, sx + 0.08, y + 0.1)
        outer = stripes[0] if x < 0 else stripes[1]
        box("m1", outer, y + 1.85, (EDGE[0] - 0.12) * (1 if x > 0 else -1), y + 2.15)
        return activ.width()
    box("m1", bar[0], y - 0.52, bar[1], y - 0.26)
    centre = (left + right) / 2
    vias.setdefault((row, "gate", gate), []).append(centre)
    nets = [drain, source] if flipped else [source, drain]
    for sx, net in zip(stripes, nets):
        vias.setdefault((row, "sd", net), []).append(sx)
    return activ.width()


for row, pairs in LEFT.items():
    edge = GAP / 2
    if row in MIDDLE:
        kind, w, l, *_ = DEVICES[MIDDLE[row]]
        width = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1).dbbox_per_layer(layer["activ"]).width()
        unit(row, MIDDLE[row], -width / 2, False)
        edge = width / 2 + GAP
    for name, partner, flipped in pairs:
        kind, w, l, *_ = DEVICES[name or "m1"]
        width = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1).dbbox_per_layer(layer["activ"]).width()
        unit(row, name, -edge - width, flipped)
        unit(row, partner, edge, not flipped)
        edge += width + GAP

# kit cells, upside down so that their VDD rail faces the n-well ring
library = db.Layout()
library.read(STDCELLS)
kit = {}
for name in ("sg13g2_buf_1", "sg13g2_nand2_1"):
    if library.cell(name) is None:
        stop(f"no {name} in {STDCELLS}")
    kit[name] = layout.create_cell(name)
    kit[name].copy_tree(library.cell(name))
logic = [("bp", -3.84, False), ("s", -1.92, False), ("r", 1.92, True), ("bn", 3.84, True)]
for name, x, mirrored in logic:
    rotation = db.DTrans.R180 if mirrored else db.DTrans.M0
    top.insert(db.DCellInstArray(kit[CELLS[name][0]].cell_index(), db.DTrans(rotation, db.DVector(x, LOGIC_TOP))))

# TIE RINGS
x_in, y_low, y_high = WELL_TIE
for y in (y_low, y_high):
    place(pcell("ntap1", w=f"{2 * x_in - 0.8:g}u", l="1u"), -x_in + 0.4, y)
    box("m1", -x_in - 0.9, y + 0.1, x_in + 0.9, y + 0.9)
for x in (-x_in - 1.0, x_in):
    place(pcell("ntap1", w="1u", l=f"{y_high - y_low + 1:g}u"), x, y_low)
    box("m1", x + 0.1, y_low + 0.1, x + 0.9, y_high + 0.9)
box("nwell", -x_in - 1.24, y_low - 0.24, x_in + 1.24, y_high + 1.24)

half, height = EDGE
place(pcell("ptap1", w=f"{2 * half - 1.8:g}u", l="0.5u"), -half + 0.9, 0.0)
place(pcell("ptap1", w=f"{2 * half - 1.8:g}u", l="0.5u"), -half + 0.9, height - 0.5)
for x in (-half, half - 0.5):
    place(pcell("ptap1", w="0.5u", l=f"{height:g}u"), x, 0.0)
    box("m1", x + 0.12, 0.12, x + 0.38, height - 0.12)
for y in (0.12, height - 0.38):
    box("m1", -half + 0.12, y, half - 0.12, y + 0.26)

# WIRING
# Metal1 from each gate down and from each stripe up to its Metal2 track, Metal3 spines
# between the rows. A net's tracks at one level never overlap another net's.
spine_y = {net: [] for net in SPINES}
TIES = {"vdd": x_in + 0.5, "vss": half - 0.25}     # supply tracks end on the ring bars
for (row, side, net), xs in vias.items():
    y0, gate_levels, sd_levels = ROWS[row]
    if side == "gate":
        ty = y0 - 1.2 - TRACK * gate_levels[net]
        for x in xs:
            box("m1", x - 0.145, ty, x + 0.145, y0 - 0.26)
    else:
        ty = row_top[row] + 0.9 + TRACK * sd_levels[net]
        for x in xs:
            box("m1", x - 0.08, y0 + 0.2, x + 0.08, ty)
    for x in xs:
        via(1, x, ty, size=0.29)
    ends = list(xs)
    if net in SPINES:
        ends += SPINES[net]
        spine_y[net].append(ty)
        for x in SPINES[net]:
            via(2, x, ty, pads=(False, False))
    if net in TIES:
        ends += [-TIES[net], TIES[net]]
        for x in (-TIES[net], TIES[net]):
            via(1, x, ty, pads=(False, False))
    box("m2", min(ends) - 0.2, ty - 0.15, max(ends) + 0.2, ty + 0.15)

# input pair gates straight down to the cell's lower edge
for net, (x,) in [("inp", vias[("pair", "gate", "inp")]), ("inn", vias[("pair", "gate", "inn")])]:
    ty = ROWS["pair"][0] - 1.2
    via(2, x, ty)
    box("m3", x - 0.15, 0.0, x + 0.15, ty + 0.2)
    label("m3", net, x, 0.3)

# kit cell pins, (x, y) in the row with the cells upside down
pin_y = LOGIC_TOP - 2.095                # buffer inputs
set_y, latch_y, q_y = LOGIC_TOP - 0.92, LOGIC_TOP - 1.685, LOGIC_TOP - 2.9
for net, x in (("out_p", -3.36), ("out_n", 3.36)):
    via(1, x, pin_y, pads=(False, True))
    via(2, x, pin_y, pads=(False, True))
    spine_y[net].append(pin_y)

# set_n and clear_n: buffer output over to the NAND's A input
for sign in (-1, 1):
    out_x, in_x = sign * 2.385, sign * 0.485
    via(1, out_x, set_y, pads=(False, False))
    via(1, in_x, latch_y, pads=(False, False))
    box("m2", min(out_x, in_x) - 0.145, set_y - 0.1, max(out_x, in_x) + 0.145, set_y + 0.1)
    box("m2", in_x - 0.1, latch_y - 0.145, in_x + 0.1, set_y + 0.1)

# q from the set NAND's output to the reset NAND's B input, qb the other way on Metal3
via(1, -0.96, q_y, pads=(False, False))
via(1, 1.445, latch_y, pads=(False, False))
box("m2", -0.96 - 0.145, q_y - 0.1, 1.445 + 0.1, q_y + 0.1)
box("m2", 1.345, q_y - 0.1, 1.545, latch_y + 0.145)
for x in (0.96, -1.445):
    via(1, x, latch_y, pads=(False, False))
    via(2, x, latch_y, pads=(False, False))
    box("m2", x - 0.1, latch_y - 0.36, x + 0.1, latch_y + 0.36)
box("m3", -1.445 - 0.145, latch_y - 0.1, 0.96 + 0.145, latch_y + 0.1)

# supplies of the kit cells
for x in (-3.0, 3.0):
    box("m1", x - 0.3, y_high + 0.5, x + 0.3, LOGIC_TOP - 3.7)
    box("m1", x - 0.3, LOGIC_TOP, x + 0.3, EDGE[1] - 0.2)

# spines
for net, xs in SPINES.items():
    for x in xs:
        box("m3", x - 0.15, min(spine_y[net]) - 0.2, x + 0.15, max(spine_y[net]) + 0.2)

# PINS
label("m2", "q", 0.2, q_y)
label("m3", "clk", SPINES["clk"][0], sum(spine_y["clk"]) / 2)
label("m1", "vdd", 0.0, y_high + 0.5)
label("m1", "vss", 0.0, 0.25)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"mpd_latch: {top.dbbox().width():.2f} um x {top.dbbox().height():.2f} um, wrote {GDS}")
