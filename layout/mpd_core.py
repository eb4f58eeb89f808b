import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# DEVICE TABLE
# name: (PCell, W um, L um, fingers, drain, gate, source), bulk on the well or the substrate
DEVICES = {
    "m1": ("pmos", 240.0, 1.0, 24, "ld_a", "inn", "tail"),
    "m2": ("pmos", 240.0, 1.0, 24, "ld_b", "inp", "tail"),
    "m5": ("pmos", 35.0, 0.5, 4, "tail", "vbp", "vdd"),
    "m3": ("nmos", 45.0, 4.0, 4, "x3", "ld_a", "vss"),
    "m4": ("nmos", 45.0, 4.0, 4, "x4", "ld_a", "vss"),
    "mc3": ("nmos", 48.0, 1.0, 4, "ld_a", "vcas", "x3"),
    "mc4": ("nmos", 48.0, 1.0, 4, "ld_b", "vcas", "x4"),
    "m8": ("pmos", 5.0, 0.5, 1, "vcas", "vbp", "vdd"),
    "mb2": ("nmos", 12.0, 1.0, 1, "vcas", "vcas", "ybias"),
    "mb1": ("nmos", 4.0, 4.0, 1, "ybias", "vcas", "vss"),
    "m6": ("nmos", 60.0, 0.5, 6, "out", "ld_b", "vss"),
    "m7": ("pmos", 200.0, 0.5, 20, "out", "vbp", "vdd"),
    "m6b": ("nmos", 90.0, 0.5, 9, "out", "g6b", "vss"),
    "m7b": ("pmos", 300.0, 0.5, 30, "out", "g7b", "vdd"),
    "s6": ("nmos", 1.0, 0.13, 1, "ld_b", "high", "g6b"),
    "s6off": ("nmos", 0.5, 0.13, 1, "g6b", "highb", "vss"),
    "s7": ("pmos", 2.0, 0.13, 1, "vbp", "highb", "g7b"),
    "s7off": ("pmos", 0.5, 0.13, 1, "g7b", "high", "vdd"),
}
RZ = (1.0, 10.0)                       # rppd w, l
CC = (45.0, 45.0)                      # cmim w, l
PAIR_UNITS = 4                         # units a side, over two rows
LOAD_UNITS = 2                         # units a side for M3/M4 and Mc3/Mc4

PORTS = ["vdd", "vss", "inp", "inn", "out", "ld_a", "ld_b", "vbp", "high", "highb"]
HEAVY = ["out", "vdd", "vss"]          # two Via2 at each spine, for about 0.6 mA with the slice on
LOGIC = ["high", "highb"]              # tracks and spines at the minimum width

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/mpd_core.gds")
OPAMP_GDS = os.path.join(ROOT, "build/layout/mpd_opamp.gds")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def stop(message):
    # KLayout exits 0 on SystemExit with a message, so print it and exit with a status instead.
    print(f"layout/mpd_core.py: {message}", file=sys.stderr)
    sys.exit(1)

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "nbl": (32, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25),
}

# RULES AND PITCHES (um)
TRACK_W = 0.40                         # Metal2 tracks and Metal3 spines
LOGIC_W = 0.20
TRACK_PITCH = 0.80
PAD = 0.40                             # metal around a via, above the minimum area
VIA = 0.19
VIA_PITCH = 0.42
UNIT_GAP = 1.0                         # Activ to Activ between units in a row
TIE_W = 1.0                            # tie bars, 1 um for NBL.a
SPINE_PITCH = 0.90


def snap(value):
    return round(value * 200.0) / 200.0


def check_netlist(path):
    """Stop when circuits/mpd_opamp.sp no longer matches the table."""
    text = open(path).read().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = fields[0][1:].lower()
        values = dict(re.findall(r"(\w+)=([\w.]+)", line))
        found[name] = (fields, values)
    errors = []

    def um(value):
        return float(value.rstrip("u"))

    for name, (kind, w, l, ng, drain, gate, source) in DEVICES.items():
        if name not in found:
            errors.append(f"{name} is not in the netlist")
            continue
        fields, values = found[name]
        want = [drain, gate, source, "vdd" if kind == "pmos" else "vss", f"sg13_lv_{kind}"]
        if [f.lower() for f in fields[1:6]] != want:
            errors.append(f"{name}: nets {fields[1:6]} against {want}")
        if abs(um(values["w"]) - w) > 1e-6 or abs(um(values["l"]) - l) > 1e-6 or int(values.get("ng", 1)) != ng:
            errors.append(f"{name}: w={values['w']} l={values['l']} ng={values.get('ng', 1)} against {w} {l} {ng}")
    for name, size, model in [("rz", RZ, "rppd"), ("cc", CC, "cap_cmim")]:
        fields, values = found.get(name, ([], {}))
        if model not in fields or abs(um(values["w"]) - size[0]) > 1e-6 or abs(um(values["l"]) - size[1]) > 1e-6:
            errors.append(f"{name}: {' '.join(fields)} against {model} {size}")
    drawn = set(DEVICES) | {"rz", "cc"}
    for name, (fields, values) in found.items():
        if name not in drawn and "cparasitic" not in fields:
            errors.append(f"{name} is in the netlist but not drawn")
    if errors:
        stop("table out of date with " + path + "\n  " + "\n  ".join(errors))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, level, x, y, count=1):
        """Vias from Metal<level> to Metal<level+1> in a row along x, with pads on both metals."""
        lower, upper = f"m{level}", f"m{level + 1}"
        span = VIA_PITCH * (count - 1)
        for metal in (lower, upper):
            self.box(metal, x - span / 2 - PAD / 2, y - PAD / 2, x + span / 2 + PAD / 2, y + PAD / 2)
        for k in range(count):
            self.square(f"v{level}", x - span / 2 + VIA_PITCH * k, y, VIA)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                stop(f"no PCell {name} in SG13_dev, so KLAYOUT_PATH must name the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, pcell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def shapes_of(self, pcell, layer):
        region = db.Region(pcell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


# ROWS OF UNITS
class Unit:
    def __init__(self, drawing, kind, finger_w, length, ng, device=None):
        self.kind = kind
        self.device = device
        self.ng = ng
        self.finger_w = finger_w
        self.length = length
        self.cell = drawing.pcell(kind, w=f"{snap(finger_w * ng):g}u", l=f"{length:g}u", ng=ng)
        activ = drawing.shapes_of(self.cell, "activ")
        self.width = max(b.right for b in activ) - min(b.left for b in activ)
        self.height = max(b.top for b in activ) - min(b.bottom for b in activ)
        self.stripes = [b for b in drawing.shapes_of(self.cell, "m1") if b.height() >= self.height - 1e-6]
        self.gates = [b for b in drawing.shapes_of(self.cell, "poly") if b.height() > self.height]
        if len(self.stripes) != ng + 1 or len(self.gates) != ng:
            stop(f"unexpected {kind} PCell for ng={ng}")


def unit_count(names, wanted):
    """Largest count up to wanted that splits every named device into equal units."""
    for count in range(wanted, 0, -1):
        if all(DEVICES[name][3] % count == 0 for name in names):
            return count
    return 1


def split(name, units):
    kind, w, length, ng, *_ = DEVICES[name]
    return kind, w / ng, length, ng // units


def pattern(first, second, units, flip):
    """ABBA units of two matched devices, BAAB when flipped."""
    order = ""
    while len(order) < units:
        order += "ABBA"
    order = order[:units]
    if flip:
        order = order.translate(str.maketrans("AB", "BA"))
    return [first if c == "A" else second for c in order]


class Row:
    def __init__(self, drawing, rail, units):
        self.drawing = drawing
        self.rail = rail
        self.units = units
        self.offset = None                     # x in the block, centred when None
        self.height = max(u.height for u in units)
        self.gate_nets = []
        self.sd_nets = []
        for unit in units:
            if unit.device:
                _, _, _, _, drain, gate, source = DEVICES[unit.device]
                for net, nets in [(gate, self.gate_nets), (source, self.sd_nets), (drain, self.sd_nets)]:
                    if net not in nets:
                        nets.append(net)
            elif rail not in self.sd_nets:
                self.sd_nets.append(rail)
        self.width = sum(u.width for u in units) + UNIT_GAP * (len(units) - 1)
        self.below = 1.2 + TRACK_PITCH * (len(self.gate_nets) - 1) + 0.9
        self.above = 0.9 + TRACK_PITCH * (len(self.sd_nets) - 1) + 0.9
        self.pitch = self.below + self.height + self.above

    def centre(self, device):
        """x of the device's first unit centre from the row's left edge."""
        x = 0.0
        for unit in self.units:
            if unit.device == device:
                return x + unit.width / 2
            x += unit.width + UNIT_GAP
        stop(f"no {device} in the row")

    def draw(self, x0, y0, placed):
        """Place the row with its Activ bottom at y0 and return (net, y, [x of vias]) for every track."""
        d = self.drawing
        gate_y = {net: y0 - 1.2 - TRACK_PITCH * k for k, net in enumerate(self.gate_nets)}
        sd_y = {net: y0 + self.height + 0.9 + TRACK_PITCH * k for k, net in enumerate(self.sd_nets)}
        vias = {("g", net): [] for net in self.gate_nets}
        vias.update({("sd", net): [] for net in self.sd_nets})
        x = x0
        for unit in self.units:
            d.place(unit.cell, x, y0)
            placed.append((unit.device, x, y0, unit))

            # gate strap and contacts
            left = x + unit.gates[0].left
            right = x + unit.gates[-1].right
            # a 0.13 um gate gets a 0.3 um strap, the least that encloses the contact
            widen = max(0.0, 0.3 - (right - left)) / 2
            d.box("poly", left - widen, y0 - 0.54, right + widen, y0 - 0.18)
            count = max(1, int((right - left - 0.14 - 0.16) / 0.36) + 1)
            start = (left + right) / 2 - 0.36 * (count - 1) / 2
            for k in range(count):
                d.square("cont", start + 0.36 * k, y0 - 0.39, 0.16)
            bar_left = start - 0.08 - 0.05
            bar_right = start + 0.36 * (count - 1) + 0.08 + 0.05

            if unit.device:
                _, _, _, _, drain, gate, source = DEVICES[unit.device]
                d.box("m1", bar_left, y0 - 0.52, bar_right, y0 - 0.26)
                stub = snap((left + right) / 2)
                d.box("m1", stub - 0.2, y0 - 0.52, stub + 0.2, gate_y[gate])
                d.via(1, stub, gate_y[gate])
                vias[("g", gate)].append(stub)
                nets = [source if k % 2 == 0 else drain for k in range(len(unit.stripes))]
            else:
                # dummy: gate and every stripe on the rail
                stripes_left = x + unit.stripes[0].left
                stripes_right = x + unit.stripes[-1].right
                d.box("m1", min(bar_left, stripes_left), y0 - 0.52, max(bar_right, stripes_right), y0 - 0.26)
                for stripe in unit.stripes:
                    d.box("m1", x + stripe.left, y0 - 0.26, x + stripe.right, y0 + 0.1)
                nets = [self.rail] * len(unit.stripes)

            # source and drain up to their tracks
            for stripe, net in zip(unit.stripes, nets):
                centre = snap(x + stripe.center().x)
                top = sd_y[net]
                d.box("m1", x + stripe.left, y0 + unit.height - 0.1, x + stripe.right, top)
                d.via(1, centre, top)
                vias[("sd", net)].append(centre)
            x += unit.width + UNIT_GAP

        tracks = []
        for (side, net), xs in vias.items():
            y = gate_y[net] if side == "g" else sd_y[net]
            tracks.append((net, y, xs))
        return tracks


# TIED BLOCKS
class Block:
    """Rows stacked bottom to top, with a tie bar under, between and over them and one at each side."""

    def __init__(self, drawing, tie, rail, rows):
        self.drawing = drawing
        self.tie = tie
        self.rail = rail
        self.rows = rows
        self.width = 2 * (TIE_W + 1.0) + max(r.width for r in rows)
        self.height = TIE_W * (len(rows) + 1) + sum(r.pitch for r in rows)

    def tie_bar(self, x, y, length, horizontal):
        d = self.drawing
        bar = d.pcell(self.tie, w="1u", l=f"{snap(length):g}u")
        if horizontal:
            d.place(bar, x + length, y, 90)
        else:
            d.place(bar, x, y)

    def draw(self, x0, y0, placed):
        d = self.drawing
        tracks = []
        y = y0
        bars = []
        for row in self.rows:
            bars.append(y)
            y += TIE_W
            inner = self.width - 2 * (TIE_W + 1.0)
            offset = (inner - row.width) / 2 if row.offset is None else row.offset
            tracks += row.draw(snap(x0 + TIE_W + 1.0 + offset), y + row.below, placed)
            y += row.pitch
        bars.append(y)
        top = y + TIE_W

        # horizontal bars with a rail track over each
        for bar_y in bars:
            self.tie_bar(x0, bar_y, self.width, True)
            xs = [snap(x0 + 0.6 + 1.5 * k) for k in range(int((self.width - 1.2) / 1.5) + 1)]
            for vx in xs:
                d.square("v1", vx, bar_y + TIE_W / 2, VIA)
            tracks.append((self.rail, bar_y + TIE_W / 2, xs))

        # side bars, joined to the horizontal ones on Metal1
        for side_x in (x0, x0 + self.width - TIE_W):
            for lower, upper in zip(bars[:-1], bars[1:]):
                self.tie_bar(side_x, lower + TIE_W + 0.5, upper - lower - TIE_W - 1.0, False)
                d.box("m1", side_x + 0.08, lower + 0.5, side_x + TIE_W - 0.08, upper + 0.5)
                # ntap1 draws its buried layer round itself only, so fill the joints for NBL.b
                if self.tie == "ntap1":
                    d.box("nbl", side_x - 0.24, lower - 0.24, side_x + TIE_W + 0.24, upper + TIE_W + 0.24)

        if self.tie == "ntap1":
            d.box("nwell", x0 - 0.24, y0 - 0.24, x0 + self.width + 0.24, top + 0.24)
        return tracks


# OP-AMP
def draw_opamp(layout):
    cell = layout.create_cell("mpd_opamp")
    d = Drawing(layout, cell)

    def unit(name, units=1):
        kind, finger_w, length, ng = split(name, units)
        return Unit(d, kind, finger_w, length, ng, name)

    def dummy(like):
        return Unit(d, like.kind, like.finger_w, like.length, 1)

    def with_dummies(units, like):
        return [dummy(like)] + units + [dummy(like)]

    # input pair, ABBA over BAAB
    pair_units = unit_count(["m1", "m2"], PAIR_UNITS)
    if pair_units % 2:
        stop("M1 and M2 need an even number of fingers for two rows")
    pair_rows = []
    for flip in (False, True):
        names = pattern("m1", "m2", pair_units, flip)
        units = [unit(n, pair_units) for n in names]
        pair_rows.append(Row(d, "vdd", with_dummies(units, units[0])))
    pair = Block(d, "ntap1", "vdd", pair_rows)

    # tail and second-stage sources, with the slice's switches in a row of their own under M7b
    m5, m8, m7, m7b = unit("m5"), unit("m8"), unit("m7"), unit("m7b")
    pmos_row = Row(d, "vdd", [dummy(m5), m5, m8, m7, m7b, dummy(m7)])
    pmos_switches = Row(d, "vdd", [unit("s7off"), unit("s7")])
    pmos_switches.offset = pmos_row.centre("m7b") - pmos_switches.width / 2
    sources = Block(d, "ntap1", "vdd", [pmos_switches, pmos_row])

    # loads and the slice's switches under the cascode bias, cascodes, M6 and M6b
    load_units = unit_count(["m3", "m4"], LOAD_UNITS)
    cascode_units = unit_count(["mc3", "mc4"], LOAD_UNITS)
    loads = [unit(n, load_units) for n in pattern("m3", "m4", 2 * load_units, False)]
    cascodes = [unit(n, cascode_units) for n in pattern("mc3", "mc4", 2 * cascode_units, False)]
    mb2, mb1, m6, m6b = unit("mb2"), unit("mb1"), unit("m6"), unit("m6b")
    upper = [dummy(mb2), mb2, mb1, dummy(mb1)] + with_dummies(cascodes, cascodes[0]) + with_dummies([m6, m6b], m6)
    nmos = Block(d, "ptap1", "vss", [
        Row(d, "vss", with_dummies(loads, loads[0]) + [unit("s6off"), unit("s6")]),
        Row(d, "vss", upper),
    ])

    # FLOORPLAN
    # NMOS at the bottom, then the sources, then the pair; spines on the right
    placed = []
    tracks = []
    width = max(b.width for b in (pair, sources, nmos))
    y = 0.0
    for block in (nmos, sources, pair):
        tracks += block.draw(0.0, y, placed)
        y += block.height + 3.0
    block_right = width

    # centroid offsets of the matched devices
    centres = {}
    for device, ux, uy, u in placed:
        if device:
            weight = u.ng * u.finger_w
            sums = centres.setdefault(device, [0.0, 0.0, 0.0])
            sums[0] += weight * (ux + u.width / 2)
            sums[1] += weight * (uy + u.height / 2)
            sums[2] += weight
    for first, second in [("m1", "m2"), ("m3", "m4"), ("mc3", "mc4")]:
        a, b = centres[first], centres[second]
        dx, dy = a[0] / a[2] - b[0] / b[2], a[1] / a[2] - b[1] / b[2]
        print(f"centroid {first}-{second}: dx {round(dx, 3) + 0.0:+.3f} um, dy {round(dy, 3) + 0.0:+.3f} um")

    # slice gates
    # g6b and g7b take a Metal3 jumper at the gate stub, from the switches' track up to the gate
    # track, rather than a spine. Both stay a few um long.
    for net in ("g6b", "g7b"):
        (_, low_y, low_xs), (_, high_y, high_xs) = sorted((t for t in tracks if t[0] == net), key=lambda t: t[1])
        jumper_x = high_xs[0]
        low_xs.append(jumper_x)
        d.via(2, jumper_x, low_y)
        d.via(2, jumper_x, high_y)
        d.box("m3", jumper_x - TRACK_W / 2, low_y - 0.3, jumper_x + TRACK_W / 2, high_y + 0.3)

    # Rz and Cc right of the spines, beside the second stage
    spine_order = ["high", "highb", "x3", "x4", "ybias", "tail", "vcas", "inn", "inp", "vbp", "ld_a", "vdd", "vss",
                   "ld_b", "out"]
    rows_per_net = {}
    for net, ty, xs in tracks:
        rows_per_net.setdefault(net, []).append(ty)
    spines = [n for n in spine_order if len(rows_per_net.get(n, [])) > 1 or n in PORTS]
    spine_x = {n: snap(block_right + 2.0 + SPINE_PITCH * k) for k, n in enumerate(spines)}
    extra = {n: [] for n in spines}               # Metal4 landings on a spine

    rz_x = spine_x[spines[-1]] + 2.0
    rz_y = nmos.height - 6.0
    rz = d.pcell("rppd", w=f"{RZ[0]:g}u", l=f"{RZ[1]:g}u", b=0)
    trans = d.place(rz, rz_x + RZ[1] + 0.61, rz_y, 90)
    ends = sorted((trans * b for b in d.shapes_of(rz, "m1")), key=lambda b: b.left)
    ld_b_end, cz_end = [(snap(e.center().x), snap(e.center().y)) for e in ends]
    for cx, cy in (ld_b_end, cz_end):
        for level in (1, 2, 3):
            d.via(level, cx, cy)
    d.box("m4", spine_x["ld_b"] - 0.2, ld_b_end[1] - 0.2, ld_b_end[0] + 0.2, ld_b_end[1] + 0.2)
    extra["ld_b"].append(ld_b_end[1])

    cc_x = cz_end[0] + 6.5
    cc_y = cz_end[1] - min(14.0, CC[1] / 2)
    cc = d.pcell("cmim", w=f"{CC[0]:g}u", l=f"{CC[1]:g}u")
    d.place(cc, cc_x, cc_y)

    # top plate: TopMetal1 tab out to a Metal5 island
    island_x = cc_x - 4.5
    d.box("tm1", island_x - 1.0, cz_end[1] - 1.0, cc_x + 2.0, cz_end[1] + 1.0)
    d.box("m5", island_x - 0.6, cz_end[1] - 0.6, island_x + 0.6, cz_end[1] + 0.6)
    d.square("tv1", island_x, cz_end[1], 0.42)
    d.via(4, island_x, cz_end[1])
    d.box("m4", cz_end[0] - 0.2, cz_end[1] - 0.2, island_x + 0.2, cz_end[1] + 0.2)

    # bottom plate: Metal5 tab down to Metal4 and over to the out spine
    out_y = cc_y + 2.0
    d.box("m5", cc_x - 3.0, out_y - 1.0, cc_x, out_y + 1.0)
    d.box("m4", cc_x - 2.8, out_y - 0.8, cc_x - 1.0, out_y + 0.8)
    for k in range(3):
        for j in range(3):
            d.square("v4", cc_x - 2.4 + 0.5 * k, out_y - 0.5 + 0.5 * j, VIA)
    d.box("m4", spine_x["out"] - 0.2, out_y - 0.2, cc_x - 1.0, out_y + 0.2)
    extra["out"].append(out_y)

    # TRACKS AND SPINES
    # high and highb drive only the switches' small gates, and at full width their metal breaks
    # the kit's antenna ratio (Ant.b, 200), so they are drawn at the minimum width.
    for net, ty, xs in tracks:
        half = (LOGIC_W if net in LOGIC else TRACK_W) / 2
        right = max(xs) + 0.3
        if net in spine_x:
            right = spine_x[net] + 0.3
            d.via(2, spine_x[net], ty, 2 if net in HEAVY else 1)
        d.box("m2", min(xs) - 0.3, ty - half, right, ty + half)
    ports = {}
    for net, x in spine_x.items():
        half = (LOGIC_W if net in LOGIC else TRACK_W) / 2
        ys = rows_per_net.get(net, []) + extra[net]
        for ey in extra[net]:
            d.via(3, x, ey)
        spine = db.DBox(x - half, min(ys) - 0.3, x + half, max(ys) + 0.3)
        d.box("m3", spine.left, spine.bottom, spine.right, spine.top)
        if net in PORTS:
            d.text("m3.text", net, x, max(ys))
            ports[net] = (30, 0, spine)
    return cell, ports


# TRIM DAC
DAC_NETLIST = Path(ROOT) / "circuits/mpd_trim_dac.sp"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

DAC_LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
DAC_LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

DAC_ROWS = 2
DAC_PITCH = 2.5        # unit cell pitch in x
DAC_SHIFT = 1.25       # x offset of the mirrored rows, so that the gate leads of two facing rows interleave
DAC_TRACK = 0.42       # Metal2 and Metal3 track pitch
DAC_YB = 0.55          # switch Activ above the gate pads
DAC_UNIT = ("0.5u", "8.13u")          # w, l of the current source
DAC_SWITCH = ("0.5u", "0.3u")          # w, l of a steering switch
DAC_PORTS = ["vdd", "vbp", "out_a", "out_b", "gate_a", "gate_b"]
DAC_CELLS = {
    "mpd_trim_dac_cell": {
        "xmu": ("src vbp vdd vdd", DAC_UNIT),
        "xma": ("out_a gate_a src vdd", DAC_SWITCH),
        "xmb": ("out_b gate_b src vdd", DAC_SWITCH),
    },
}


# DAC_NETLIST
def read_netlist(path):
    """Return the DAC's cells as (subcircuit, nets) and its inverters as (input, output)."""
    units, inverters, inside, devices = [], [], None, {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0].lower() == ".subckt":
            inside = words[1]
            if inside in DAC_CELLS:
                if [word.lower() for word in words[2:]] != DAC_PORTS:
                    raise ValueError(f"{path}: ports of {inside} are not {' '.join(DAC_PORTS)}")
                devices[inside] = []
        elif words[0].lower() == ".ends":
            inside = None
        elif inside in DAC_CELLS and len(words) == 9 and words[5] == "sg13_lv_pmos" and sizes.get("ng") == "1" \
                and DAC_CELLS[inside].get(words[0].lower()) == (" ".join(words[1:5]), (sizes.get("w"), sizes.get("l"))):
            devices[inside].append(words[0].lower())
        elif inside == "mpd_trim_dac" and len(words) == 8 and words[-1] in DAC_CELLS and words[1:3] == ["vdd", "vbp"]:
            units.append((words[-1], tuple(words[3:7])))
        elif inside == "mpd_trim_dac" and words[-1] == "sg13g2_inv_1" and words[3:5] == ["vdd", "vss"]:
            inverters.append((words[2], words[1]))
        elif inside and not (inside == "mpd_trim_dac" and words[3:4] == ["cparasitic"]):
            raise ValueError(f"{path}: no drawing for '{line.strip()}'")
    if not units or not inverters:
        raise ValueError(f"{path}: no unit cells or inverters in mpd_trim_dac")
    for kind in {kind for kind, _ in units}:
        if sorted(devices.get(kind, [])) != sorted(DAC_CELLS[kind]):
            raise ValueError(f"{path}: {kind} holds {devices.get(kind)}, drawn are {list(DAC_CELLS[kind])}")
    return units, inverters


# COMMON-CENTROID ASSIGNMENT
def assign(units, rows, cols):
    """Map (row, col) to a unit's cell and nets, a pair mirrored about the centre at a time; the rest are dummies."""
    groups = {}
    for cell in units:
        groups[cell] = groups.get(cell, 0) + 1
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, cols - 1 - c)])) for r in range(rows) for c in range(cols)},
                   key=lambda pair: ((pair[0][0] - (rows - 1) / 2) ** 2 + (pair[0][1] - (cols - 1) / 2) ** 2, pair))
    place = {}

    # A group of odd size shares the innermost free pair with another one.
    odd = [nets for nets, count in groups.items() if count % 2]
    while odd:
        first, second = pairs.pop(0)
        place[first] = odd.pop(0)
        if odd:
            place[second] = odd.pop(0)

    # Largest group first, each pair where the group is least crowded, so every bit is spread over the array.
    for nets in sorted(groups, key=lambda key: -groups[key]):
        mine = [position for position, owner in place.items() if owner == nets]
        for _ in range(groups[nets] // 2):
            def crowding(pair):
                return round(sum(1 / ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) for a in pair for b in mine), 9)
            best = min(pairs, key=lambda pair: (crowding(pair), pairs.index(pair)))
            pairs.remove(best)
            mine += best
            for position in best:
                place[position] = nets
    return place


def draw_trim_dac(layout):
    units, inverters = read_netlist(DAC_NETLIST)
    top = layout.create_cell("mpd_trim_dac")
    layer = {name: layout.layer(*number) for name, number in DAC_LAYERS.items()}

    # HELPERS
    def rect(name, x1, y1, x2, y2, trans=db.DTrans()):
        top.shapes(layer[name]).insert(trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(cut, x, y, trans=db.DTrans()):
        lower, upper = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}[cut]
        rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)
        for metal in (lower, upper):
            half_x, half_y = (0.145, 0.1) if metal == "metal2" else (0.105, 0.145)
            rect(metal, x - half_x, y - half_y, x + half_x, y + half_y, trans)

    def stack(x, y, width=0.4, height=0.4):
        via("via1", x, y)
        via("via2", x, y)
        rect("metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(cell, trans):
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(name, **params):
        cell = layout.create_cell(name, "SG13_dev", {key: f"{value:.3f}u" if isinstance(value, float) else value
                                                     for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell SG13_dev.{name}, so KLAYOUT_PATH must name the kit's klayout folder")
        return cell

    def bbox(cell, name):
        return cell.dbbox_per_layer(layer[name])

    # DEVICES
    unit = pcell("pmos", w=DAC_UNIT[0], l=DAC_UNIT[1], ng="1")
    switch = pcell("pmos", w=DAC_SWITCH[0], l=DAC_SWITCH[1], ng="1")
    inverter = layout.cell("sg13g2_inv_1")
    if inverter is None:
        library = db.Layout()
        library.read(str(STDCELLS))
        inverter = layout.create_cell("sg13g2_inv_1")
        inverter.copy_tree(library.cell("sg13g2_inv_1"))

    # UNIT CELL GEOMETRY
    # The two switches share their middle diffusion (src), and the current source stands upright above it.
    unit_l, unit_w = bbox(unit, "activ").right, bbox(unit, "activ").top
    switch_x, switch_h = bbox(switch, "activ").right, bbox(switch, "activ").top
    out_b, middle, out_a = 0.15, switch_x - 0.15, 2 * switch_x - 0.45      # Metal1 stripe centres
    gate_b, gate_a = switch_x / 2, 1.5 * switch_x - 0.3
    unit_x = middle - unit_w / 2
    tab = unit_x + unit_w                                                  # gate contact of the current source
    gate_nets = sorted({net for _, nets in units for net in nets[2:]})
    # ld_a and ld_b take the outer tracks, so the two first-stage loads never run side by side.
    out_nets = sorted({net for _, nets in units for net in nets[:2]},
                      key=lambda net: (net == "ld_b", net != "ld_a", net))
    out_y = {net: DAC_YB + 0.3 + DAC_TRACK * index for index, net in enumerate(out_nets)}
    unit_y = DAC_YB + 0.3 + DAC_TRACK * (len(out_nets) - 1) + 0.345
    gate_mid = unit_y + unit_l / 2
    vbp_y = gate_mid + 0.26
    strip_y = unit_y + unit_l + 0.65                                       # n-well tie strip
    channel = DAC_TRACK * len(gate_nets) + 0.24

    def draw_unit(trans, nets, gate_y, switches=True):
        place(unit, trans * db.DTrans(db.DTrans.R90, db.DVector(unit_x + unit_w, unit_y)))
        rect("gatpoly", tab, gate_mid - 0.15, tab + 0.39, gate_mid + 0.15, trans)
        rect("cont", tab + 0.16, gate_mid - 0.08, tab + 0.32, gate_mid + 0.08, trans)
        rect("metal1", tab + 0.09, gate_mid - 0.15, tab + 0.39, gate_mid + 0.45, trans)
        rect("metal1", middle - 0.08, unit_y + unit_l - 0.2, middle + 0.08, strip_y + 0.1, trans)
        if switches:
            place(switch, trans * db.DTrans(db.DTrans.M90, db.DVector(switch_x, DAC_YB)))
            place(switch, trans * db.DTrans(db.DVector(switch_x - 0.3, DAC_YB)))
            for x in (gate_b, gate_a):
                rect("gatpoly", x - 0.15, DAC_YB - 0.52, x + 0.15, DAC_YB - 0.18, trans)
                rect("cont", x - 0.08, DAC_YB - 0.45, x + 0.08, DAC_YB - 0.29, trans)
                rect("metal1", x - 0.15, DAC_YB - 0.55, x + 0.15, DAC_YB - 0.19, trans)
            rect("metal1", middle - 0.08, DAC_YB + switch_h, middle + 0.08, unit_y + 0.2, trans)

        # Dummy: every terminal on vdd, so LVS drops the device.
        if nets is None:
            rect("metal1", middle - 0.08, unit_y, middle + 0.08, unit_y + unit_l, trans)
            rect("metal1", middle, gate_mid - 0.15, tab + 0.39, gate_mid + 0.15, trans)
            if switches:
                rect("metal1", out_b - 0.08, DAC_YB + switch_h, out_b + 0.08, DAC_YB + switch_h + 0.3, trans)
                rect("metal1", out_a - 0.08, DAC_YB + switch_h, out_a + 0.08, DAC_YB + switch_h + 0.3, trans)
                rect("metal1", out_b - 0.08, DAC_YB + switch_h + 0.1, out_a + 0.08, DAC_YB + switch_h + 0.3, trans)
                rect("metal1", out_b - 0.08, DAC_YB - 0.55, out_b + 0.08, DAC_YB, trans)
                rect("metal1", out_a - 0.08, DAC_YB - 0.55, out_a + 0.08, DAC_YB, trans)
                rect("metal1", out_b - 0.08, DAC_YB - 0.55, gate_b + 0.15, DAC_YB - 0.19, trans)
                rect("metal1", gate_a - 0.15, DAC_YB - 0.55, out_a + 0.08, DAC_YB - 0.19, trans)
            return

        via("via1", tab + 0.24, vbp_y, trans)
        if not switches:
            return

        net_a, net_b, net_gate_a, net_gate_b = nets
        for x, net in ((out_b, net_b), (out_a, net_a)):
            rect("metal1", x - 0.08, DAC_YB + switch_h, x + 0.08, out_y[net] + 0.145, trans)
            via("via1", x, out_y[net], trans)
        for x, net in ((gate_b, net_gate_b), (gate_a, net_gate_a)):
            y = (trans.inverted() * db.DPoint(0, gate_y[net])).y
            rect("metal1", x - 0.13, y - 0.145, x + 0.13, DAC_YB - 0.55, trans)
            via("via1", x, y, trans)

    # ARRAY
    # Two rows facing each other share a channel of gate tracks. Every current source borders
    # a tie strip, and beyond the outer strips a row of current-source dummies.
    cols = 2 * math.ceil(len(units) / (2 * DAC_ROWS))
    cell_at = assign(units, DAC_ROWS, cols)
    pair_pitch = 1.0 + 2 * strip_y + channel
    dummy_pitch = 1.0 + unit_l + 1.3
    strips = [0.0] + [dummy_pitch + pair * pair_pitch for pair in range(DAC_ROWS // 2 + 1)]
    strips.append(strips[-1] + dummy_pitch)
    right = (cols + 1) * DAC_PITCH + DAC_SHIFT + 2 * switch_x - 0.3
    strip_x0, strip_x1 = -0.9, right + 0.9
    tracks = {net: [] for net in gate_nets + out_nets + ["vbp"]}
    rows_x0 = DAC_PITCH - 0.5

    def outer(row, col):
        """Place of the current-source dummy beyond an outer row, in the same column."""
        x = (col + 1) * DAC_PITCH
        if row == 0:
            return db.DTrans(db.DVector(x + DAC_SHIFT, strips[1] - strip_y))
        return db.DTrans(db.DTrans.M0, db.DVector(x, strips[-2] + 1.0 + strip_y))

    for row in (0, DAC_ROWS - 1):
        for col in range(-1, cols + 1):
            draw_unit(outer(row, col), None, {}, switches=False)

    for row in range(DAC_ROWS):
        pair, upper = divmod(row, 2)
        channel_y = strips[1 + pair] + 1.0 + strip_y
        if upper:
            row_trans = db.DTrans(db.DVector(0, channel_y + channel))
        else:
            row_trans = db.DTrans(db.DTrans.M0, db.DVector(DAC_SHIFT, channel_y))
        gate_y = {net: channel_y + 0.33 + DAC_TRACK * index for index, net in enumerate(gate_nets)}
        for col in range(-1, cols + 1):
            trans = row_trans * db.DTrans(db.DVector((col + 1) * DAC_PITCH, 0))
            _, nets = cell_at.get((row, col), (None, None))
            draw_unit(trans, nets, gate_y)
        used = {net for col in range(cols) for net in cell_at.get((row, col), (None, ()))[1][:2]}
        for net, y in [(net, y) for net, y in out_y.items() if net in used] + [("vbp", vbp_y)]:
            tracks[net].append((row_trans * db.DPoint(0, y)).y)
        if not upper:
            for net, y in gate_y.items():
                tracks[net].append(y)

    # N-WELL TIE RING AND STRIPS
    ring_top = strips[-1] + 1.0
    for strip in strips:
        place(pcell("ntap1", w=strip_x1 - strip_x0, l="1u"), db.DTrans(db.DVector(strip_x0, strip)))
        rect("metal1", strip_x0 - 0.8, strip + 0.1, strip_x0 + 0.5, strip + 0.9)
        rect("metal1", strip_x1 - 0.5, strip + 0.1, strip_x1 + 0.8, strip + 0.9)
    bar = pcell("ntap1", w="1u", l=ring_top)
    place(bar, db.DTrans(db.DVector(strip_x0 - 1.3, 0)))
    place(bar, db.DTrans(db.DVector(strip_x1 + 0.3, 0)))
    well_x0, well_x1 = strip_x0 - 1.8, strip_x1 + 1.8
    rect("nwell", well_x0, -0.5, well_x1, ring_top + 0.5)

    # BUSES AND INVERTERS
    bus_x0 = well_x1 + 1.0
    plain = ["vbp"] + out_nets
    bus_x = {net: bus_x0 + 0.25 + 0.5 * index for index, net in enumerate(plain)}
    inverter_x0 = bus_x0 + 0.5 * len(plain) + 0.5
    inverter_y = -0.3
    bus_end = {}
    for index, (net_in, net_out) in enumerate(inverters):
        x = inverter_x0 + 1.44 * index
        place(inverter, db.DTrans(db.DVector(x, inverter_y)))
        for net, pin_x in ((net_in, x + 0.465), (net_out, x + 0.97)):
            bus_x[net] = pin_x
            bus_end[net] = inverter_y + 1.685
            stack(pin_x, bus_end[net], 0.2, 0.76)
    inverter_x1 = inverter_x0 + 1.44 * len(inverters)
    track_x1 = inverter_x1 + 0.3

    for net, ys in tracks.items():
        for y in ys:
            rect("metal2", rows_x0, y - 0.1, track_x1, y + 0.1)
            via("via2", bus_x[net], y)

    # SUBSTRATE TIE RING
    edge_x0, edge_x1 = well_x0 - 1.6, inverter_x1 + 1.6
    edge_y0, edge_y1 = inverter_y - 1.53, ring_top + 0.5 + 1.6
    for y in (edge_y0 + 0.03, edge_y1 - 0.53):
        place(pcell("ptap1", w=edge_x1 - edge_x0 - 1.86, l="0.5u"), db.DTrans(db.DVector(edge_x0 + 0.93, y)))
    side = pcell("ptap1", w="0.5u", l=edge_y1 - edge_y0 - 0.06)
    place(side, db.DTrans(db.DVector(edge_x0 + 0.03, edge_y0 + 0.03)))
    place(side, db.DTrans(db.DVector(edge_x1 - 0.53, edge_y0 + 0.03)))
    for x in (edge_x0 + 0.1, edge_x1 - 1.2):
        for y in (edge_y0 + 0.1, edge_y1 - 0.5):
            rect("metal1", x, y, x + 1.1, y + 0.4)

    # SUPPLIES
    rect("metal1", bus_x0, inverter_y - 0.22, inverter_x1, inverter_y + 0.22)
    rect("metal1", inverter_x0 - 0.1, inverter_y - 0.22, inverter_x0 + 0.5, edge_y0 + 0.2)
    rect("metal1", strip_x1 + 0.5, inverter_y + 3.56, inverter_x1, inverter_y + 4.0)
    if "vss" in bus_x:
        stack(bus_x["vss"], inverter_y)
        bus_end["vss"] = inverter_y

    # BUS LINES AND PORTS
    ports = {}

    def port(name, metal, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2)
        rect(metal, x1, y1, x2, y2)
        number = DAC_LAYERS[metal]
        top.shapes(layout.layer(*DAC_LABEL[metal])).insert(db.DText(name, db.DTrans(box.center() - db.DPoint())))
        ports[name] = (number[0], number[1], box.to_itype(layout.dbu))

    for net, x in bus_x.items():
        low = min(tracks[net] + [bus_end.get(net, math.inf)]) - 0.145
        high = max(tracks[net]) + 0.145
        if net in ("vbp", "ld_a", "ld_b"):
            high = edge_y1
            port(net, "metal3", x - 0.1, edge_y1 - 1.0, x + 0.1, edge_y1)
        if net in [pair[0] for pair in inverters]:
            low = edge_y0
            port(net, "metal3", x - 0.1, edge_y0, x + 0.1, edge_y0 + 1.0)
        rect("metal3", x - 0.1, low, x + 0.1, high)

    for x in (2.0, 2.6):
        via("via1", x, ring_top - 0.5)
    port("vdd", "metal2", 1.8, ring_top - 0.7, 2.8, edge_y1)
    port("vss", "metal1", edge_x0 + 2.0, edge_y0 + 0.15, edge_x0 + 3.0, edge_y0 + 0.41)
    return top, ports


# TOP CELL
def draw_core(layout, opamp, opamp_ports):
    top = layout.create_cell("mpd_core")
    d = Drawing(layout, top)
    top.insert(db.CellInstArray(opamp.cell_index(), db.Trans()))
    for net in ["vdd", "vss", "inp", "inn", "out", "vbp", "high", "highb"]:
        spine = opamp_ports[net][2]
        d.square("m3", spine.center().x, spine.top - 0.3, PAD)
        d.text("m3.text", net, spine.center().x, spine.top - 0.3)

    dac, dac_ports = draw_trim_dac(layout)
    dac_ports = {net: (layer, datatype, box.to_dtype(layout.dbu)) for net, (layer, datatype, box) in dac_ports.items()}

    # DAC under the op-amp, joined through a channel of Metal2 tracks
    links = ["vss", "vdd", "vbp", "ld_a", "ld_b"]
    channel_top = opamp.dbbox().bottom - 1.5
    track_y = {net: snap(channel_top - TRACK_PITCH * k) for k, net in enumerate(links)}
    dac_top = max(box.top for _, _, box in dac_ports.values())
    shift = db.DVector(0.0, snap(track_y[links[-1]] - 1.5 - dac_top))
    top.insert(db.DCellInstArray(dac.cell_index(), db.DTrans(shift)))
    dac_box = dac.dbbox().moved(shift)

    for net in links:
        layer, datatype, box = dac_ports[net]
        box = box.moved(shift)
        spine = opamp_ports[net][2]
        sx, ty = spine.center().x, track_y[net]
        d.box("m3", sx - TRACK_W / 2, ty - 0.3, sx + TRACK_W / 2, spine.bottom + 0.3)
        d.via(2, sx, ty)
        if net == "vss" and box.top < dac_box.top - 5.0:
            # vss is taken at the DAC's lower corner, so go round its left side
            px = snap(dac_box.left - 2.0)
            py = snap(box.center().y)
            d.box("m3", px - TRACK_W / 2, py - 0.3, px + TRACK_W / 2, ty + 0.3)
            d.via(2, px, ty)
            d.via(2, px, py)
            d.box("m2", px - 0.3, py - TRACK_W / 2, box.center().x + 0.3, py + TRACK_W / 2)
            if layer == LAYERS["m1"][0]:
                d.square("v1", box.center().x, py, VIA)
            elif layer == LAYERS["m3"][0]:
                d.via(2, box.center().x, py)
        else:
            # the DAC's ports sit 0.5 um apart, so these risers are 0.2 um wide with end caps only
            px = snap(box.center().x)
            py = snap(box.top - 0.3)
            d.box("m3", px - 0.1, py - 0.15, px + 0.1, ty + 0.15)
            d.square("v2", px, ty, VIA)
            if layer == LAYERS["m2"][0]:
                d.square("v2", px, py, VIA)
        d.box("m2", min(px, sx) - 0.3, ty - TRACK_W / 2, max(px, sx) + 0.3, ty + TRACK_W / 2)

    for net in ["b5", "b4", "b3", "b2", "b1", "b0", "half"]:
        layer, datatype, box = dac_ports[net]
        box = box.moved(shift)
        metal = {LAYERS["m1"][0]: "m1", LAYERS["m2"][0]: "m2", LAYERS["m3"][0]: "m3"}[layer]
        d.box(metal, box.left, box.bottom, box.right, box.top)
        d.text(metal + ".text", net, box.center().x, box.center().y)
    return top


def main():
    if not os.path.isdir(KIT):
        stop(f"no kit at {KIT}, so PDK_ROOT must name the kit's folder")
    check_netlist(os.path.join(ROOT, "circuits/mpd_opamp.sp"))
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    opamp, ports = draw_opamp(layout)
    top = draw_core(layout, opamp, ports)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    alone = db.Layout()
    alone.dbu = layout.dbu
    alone.technology_name = "sg13g2"
    copy = alone.create_cell("mpd_opamp")
    copy.copy_tree(opamp)
    alone.write(OPAMP_GDS)
    for cell in (opamp, top):
        print(f"{cell.name}: {cell.dbbox().width():.1f} um x {cell.dbbox().height():.1f} um")
    print(f"wrote {GDS}")
    if globals().get("png"):
        snapshot(GDS, png)


def snapshot(gds, path):
    view = lay.LayoutView()
    view.load_layout(gds, "sg13g2")
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.save_image_with_options(path, int(1000 * box.width() / box.height()), 1000, 1, 1, 0, box, False)
    print(f"wrote {path}")


main()
