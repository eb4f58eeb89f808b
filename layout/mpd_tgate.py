import os
import re
import sys

import klayout.db as db

# DEVICE TABLE
# name: (PCell, W um, L um, fingers, drain, gate, source), bulk on the well or the substrate
DEVICES = {
    "mn": ("nmos", 5.0, 0.13, 2, "a", "en", "b"),
    "mp": ("pmos", 2.0, 0.13, 1, "a", "enb", "b"),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits/mpd_tgate.sp")
GDS = os.path.join(ROOT, "build/layout/mpd_tgate.gds")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "m1.text": (8, 25), "m2.text": (10, 25),
}

VIA = 0.19
PAD = 0.40                             # metal around a via
TRACK_W = 0.30                         # Metal2 tracks of a and b
PMOS_Y = 4.5                           # PMOS Activ bottom, above the two tracks
TRACK_Y = {"a": 3.0, "b": 3.7}
TAP_Y = 7.5                            # n-well tie above the PMOS gate contact
RING = (-1.8, -1.7, 3.2, 10.3)         # outer edge of the substrate tie ring
RING_W = 0.5


def stop(message):
    # KLayout exits 0 on SystemExit with a message, so print it and exit with a status instead.
    print(f"layout/mpd_tgate.py: {message}", file=sys.stderr)
    sys.exit(1)


def check_netlist():
    text = open(NETLIST).read().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        card = line.split("$")[0]
        fields = card.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0][1:].lower()] = (fields, dict(re.findall(r"(\w+)=([\w.]+)", card)))
    errors = [f"{name} is in the netlist but not drawn" for name in found if name not in DEVICES]
    for name, (kind, w, length, ng, drain, gate, source) in DEVICES.items():
        if name not in found:
            errors.append(f"{name} is not in the netlist")
            continue
        fields, values = found[name]
        want = [drain, gate, source, "vdd" if kind == "pmos" else "vss", f"sg13_lv_{kind}"]
        if [f.lower() for f in fields[1:6]] != want:
            errors.append(f"{name}: nets {fields[1:6]} against {want}")
        size = (float(values.get("w", "0").rstrip("u")), float(values.get("l", "0").rstrip("u")),
                int(values.get("ng", 1)))
        if abs(size[0] - w) > 1e-6 or abs(size[1] - length) > 1e-6 or size[2] != ng:
            errors.append(f"{name}: w, l, ng {size} against {(w, length, ng)}")
    if errors:
        stop(f"table out of date with {NETLIST}\n  " + "\n  ".join(errors))


# DRAWING
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mpd_tgate")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y):
    for metal in ("m1", "m2"):
        box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box("v1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        stop(f"no PCell {name} in SG13_dev, so KLAYOUT_PATH must name the kit's klayout folder")
    return cell


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def shapes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)


def gate_contact(gates, y_poly, y_cont, bar_left, bar_right):
    """Poly strap over the gate ends, one contact, and a Metal1 bar large enough for M1.d."""
    left, right = gates[0].left, gates[-1].right
    widen = max(0.0, 0.3 - (right - left)) / 2
    middle = (left + right) / 2
    box("poly", left - widen, y_poly[0], right + widen, y_poly[1])
    box("cont", middle - 0.08, y_cont - 0.08, middle + 0.08, y_cont + 0.08)
    box("m1", bar_left, y_cont - 0.13, bar_right, y_cont + 0.13)
    return middle, y_cont


if not os.path.isdir(KIT):
    stop(f"no kit at {KIT}, so PDK_ROOT must name the kit's folder")
check_netlist()

# PLACEMENT
cells = {}
for name, (kind, w, length, ng, *_) in DEVICES.items():
    cells[name] = pcell(kind, w=f"{w:g}u", l=f"{length:g}u", ng=str(ng))
place(cells["mn"], 0.0, 0.0)
place(cells["mp"], 0.0, PMOS_Y)
n_stripes = shapes(cells["mn"], "m1")
p_stripes = shapes(cells["mp"], "m1")
n_top = shapes(cells["mn"], "activ")[0].top
p_top = PMOS_Y + p_stripes[0].top
if len(n_stripes) != 3 or len(p_stripes) != 2:
    stop("unexpected stripes in the MOS PCells")

tap = pcell("ntap1", w="1.32u", l="1u")
place(tap, 0.0, TAP_Y)
box("nwell", -0.31, PMOS_Y - 0.31, 1.56, TAP_Y + 1.24)

# Side bars run the full height, and the top and bottom bars stop short of them so no
# two tie PCells overlap. Metal1 joins them at the corners.
x0, y0, x1, y1 = RING
side = pcell("ptap1", w=f"{RING_W:g}u", l=f"{y1 - y0:g}u")
place(side, x0, y0)
place(side, x1 - RING_W, y0)
bar = pcell("ptap1", w=f"{x1 - x0 - 2 * RING_W - 0.8:g}u", l=f"{RING_W:g}u")
place(bar, x0 + RING_W + 0.4, y0)
place(bar, x0 + RING_W + 0.4, y1 - RING_W)

# WIRING
# a: the outer NMOS stripes and the first PMOS stripe, on the Metal2 track
# b: the middle NMOS stripe and the second PMOS stripe, straight up on Metal1
for stripe in n_stripes[:2]:
    box("m1", stripe.left, n_top - 0.1, stripe.right, PMOS_Y + 0.1)
box("m1", n_stripes[2].left, n_top - 0.1, n_stripes[2].right, TRACK_Y["a"])
for stripe in (n_stripes[0], n_stripes[2]):
    via(stripe.center().x, TRACK_Y["a"])
via(n_stripes[1].center().x, TRACK_Y["b"])
for net, y in TRACK_Y.items():
    box("m2", -1.0, y - TRACK_W / 2, 2.4, y + TRACK_W / 2)

n_gates = shapes(cells["mn"], "poly")
p_gates = [g.moved(db.DVector(0.0, PMOS_Y)) for g in shapes(cells["mp"], "poly")]
en_x, en_y = gate_contact(n_gates, (-0.54, n_gates[0].bottom), -0.39, 0.3, 1.02)
enb_x, enb_y = gate_contact(p_gates, (p_gates[0].top, p_top + 0.54), p_top + 0.39, 0.0, 0.8)

for x in (x0 + 0.1, x1 - 1.2):
    for y in (y0 + 0.05, y1 - 0.45):
        box("m1", x, y, x + 1.1, y + 0.4)

# PINS
tap_m1 = shapes(tap, "m1")[0].moved(db.DVector(0.0, TAP_Y))
pins = {
    "a": ("m2", 2.0, TRACK_Y["a"]),
    "b": ("m2", 2.0, TRACK_Y["b"]),
    "en": ("m1", en_x, en_y),
    "enb": ("m1", enb_x, enb_y),
    "vdd": ("m1", tap_m1.center().x, tap_m1.center().y),
    "vss": ("m1", x0 + RING_W / 2, (y0 + y1) / 2),
}
for net, (metal, x, y) in pins.items():
    top.shapes(layer[metal + ".text"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"mpd_tgate: {size.width():.2f} um x {size.height():.2f} um")
print(f"wrote {GDS}")
