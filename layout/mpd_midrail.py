import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits/mpd_midrail.sp")
GDS = os.path.join(ROOT, "build/layout/mpd_midrail.gds")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# DEVICE TABLE
# name: (model, nets, sizes in um)
PORTS = ["vdd", "vss", "en", "vref", "mid"]
DEVICES = {
    "xinv": ("sg13g2_inv_1", ["enb", "en", "vdd", "vss"], {}),
    "xsw": ("sg13_lv_nmos", ["vref", "en", "ref_sw", "vss"], {"w": 1.0, "l": 0.5, "ng": 1}),
    "xr": ("rppd", ["ref_sw", "mid", "vss"], {"w": 0.5, "l": 47.0, "b": 7}),
    "xmoff": ("sg13_lv_nmos", ["mid", "enb", "vss", "vss"], {"w": 0.5, "l": 0.5, "ng": 1}),
    "xcb0": ("cap_cmim", ["mid", "vss"], {"w": 26.0, "l": 26.0}),
    "xcb1": ("cap_cmim", ["mid", "vss"], {"w": 26.0, "l": 26.0}),
    "xcb2": ("cap_cmim", ["mid", "vss"], {"w": 26.0, "l": 26.0}),
    "xcb3": ("cap_cmim", ["mid", "vss"], {"w": 26.0, "l": 26.0}),
}

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25), "tm1.text": (126, 25),
}

# FLOORPLAN (um)
WIDTH, HEIGHT = 73.0, 58.5             # outer edge of the substrate tie ring
INVERTER = (2.0, 2.0)
SWITCH = (6.62, 5.5)                   # ref_sw stripe under the resistor's left end
PULLDOWN = (12.26, 5.5)                # mid stripe under the resistor's right end
RESISTOR = (7.4, 9.0)
CAPS = (16.0, 2.6)                     # lower left MIM corner
CAP_PITCH = 28.0
ISLAND = (13.9, 4.5)                   # mid's climb from Metal2 to TopMetal1


def fail(message):
    print(f"layout/mpd_midrail.py: {message}", file=sys.stderr)
    sys.exit(1)


def check_netlist():
    found = {}
    ports = []
    for line in open(NETLIST).read().replace("\n+", " ").splitlines():
        fields = line.split("$")[0].split()
        if fields[:2] == [".subckt", "mpd_midrail"]:
            ports = fields[2:]
        elif fields and fields[0].lower().startswith("x"):
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            sizes = {key: float(value.rstrip("u")) if re.fullmatch(r"[\d.]+u?", value) else value for key, value in sizes.items()}
            nets = [field.lower() for field in fields[1:] if "=" not in field]
            found[fields[0].lower()] = (nets[-1], nets[:-1], sizes)
    errors = [] if ports == PORTS else [f"ports {ports} against {PORTS}"]
    for name, (model, nets, sizes) in DEVICES.items():
        if found.get(name) != (model, nets, sizes):
            errors.append(f"{name}: {found.get(name)} against {(model, nets, sizes)}")
    for name, (model, _, _) in found.items():
        if name not in DEVICES and model != "cparasitic":
            errors.append(f"{name} is in the netlist but not drawn")
    if errors:
        fail("device table out of date with circuits/mpd_midrail.sp\n  " + "\n  ".join(errors))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y, lower=(0.4, 0.4), upper=(0.4, 0.4)):
        self.square(f"v{level}", x, y, 0.19)
        for metal, (w, h) in ((f"m{level}", lower), (f"m{level + 1}", upper)):
            self.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def array(self, levels, x1, y1, x2, y2):
        """Metal on every level of the stack over the box, and a full array of each cut."""
        for level in levels:
            self.box(f"m{level}", x1, y1, x2, y2)
            self.box(f"m{level + 1}", x1, y1, x2, y2)
            columns, rows = int((x2 - x1 - 0.29) / 0.5) + 1, int((y2 - y1 - 0.29) / 0.5) + 1
            for i in range(columns):
                for j in range(rows):
                    self.square(f"v{level}", x1 + 0.195 + 0.5 * i, y1 + 0.195 + 0.5 * j, 0.19)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layers[layer + ".text"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            fail(f"no PCell {name} in SG13_dev, so KLAYOUT_PATH must name the kit's klayout folder")
        return cell

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans


def size(value):
    return f"{value:g}u"


def gate_pad(d, x, y):
    """Contact on the gate below an L = 0.5 um channel, under a Metal1 pad for Via1."""
    d.box("poly", x + 0.34, y - 0.62, x + 0.84, y - 0.18)
    d.square("cont", x + 0.59, y - 0.42, 0.16)
    d.via(1, x + 0.59, y - 0.42)
    return x + 0.59, y - 0.42


def main():
    check_netlist()
    if not os.path.isfile(STDCELLS):
        fail(f"no standard-cell GDS at {STDCELLS}, so PDK_ROOT must name the kit")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("mpd_midrail")
    d = Drawing(layout, top)

    # PLACEMENT
    library = db.Layout()
    library.read(STDCELLS)
    if library.cell("sg13g2_inv_1") is None:
        fail(f"no sg13g2_inv_1 in {STDCELLS}")
    inverter = layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(library.cell("sg13g2_inv_1"))
    ix, iy = INVERTER
    d.place(inverter, ix, iy)

    switch = DEVICES["xsw"][2]
    pulldown = DEVICES["xmoff"][2]
    resistor = DEVICES["xr"][2]
    cap = DEVICES["xcb0"][2]
    d.place(d.pcell("nmos", w=size(switch["w"]), l=size(switch["l"]), ng=switch["ng"]), *SWITCH)
    d.place(d.pcell("nmos", w=size(pulldown["w"]), l=size(pulldown["l"]), ng=pulldown["ng"]), *PULLDOWN)
    d.place(d.pcell("rppd", w=size(resistor["w"]), l=size(resistor["l"]), b=resistor["b"]), *RESISTOR)
    unit = d.pcell("cmim", w=size(cap["w"]), l=size(cap["l"]))
    for column in range(2):
        for row in range(2):
            d.place(unit, CAPS[0] + CAP_PITCH * column, CAPS[1] + CAP_PITCH * row)

    # substrate tie ring
    bar = d.pcell("ptap1", w=size(WIDTH), l="0.5u")
    side = d.pcell("ptap1", w="0.5u", l=size(HEIGHT - 1.0))
    d.place(bar, 0.0, 0.0)
    d.place(bar, 0.0, HEIGHT - 0.5)
    d.place(side, 0.0, 0.5)
    d.place(side, WIDTH - 0.5, 0.5)
    d.box("m1", 0.05, 0.05, WIDTH - 0.05, 0.45)
    d.box("m1", 0.05, HEIGHT - 0.45, WIDTH - 0.05, HEIGHT - 0.05)
    d.box("m1", 0.05, 0.05, 0.45, HEIGHT - 0.05)
    d.box("m1", WIDTH - 0.45, 0.05, WIDTH - 0.05, HEIGHT - 0.05)

    # n-well tie beside the inverter's PMOS, in one well with it
    tie_x, tie_y = ix + 2.0, iy + 1.9
    d.place(d.pcell("ntap1", w="1u", l="2u"), tie_x, tie_y)
    d.box("nwell", ix - 0.24, tie_y - 0.24, tie_x + 1.24, iy + 4.17)

    # WIRING
    # supplies of the inverter
    d.box("m1", ix, iy + 3.56, tie_x + 0.92, iy + 4.0)
    d.box("m1", ix + 0.2, 0.3, ix + 0.6, iy)

    # en from the inverter input down to its pin and across to the switch gate
    en_x, pin_y = ix + 0.465, iy + 1.685
    d.via(1, en_x, pin_y, (0.21, 0.29), (0.2, 0.29))
    d.box("m2", en_x - 0.1, 0.0, en_x + 0.1, pin_y + 0.145)
    gate_x, gate_y = gate_pad(d, *SWITCH)
    d.box("m2", en_x - 0.1, 0.9, gate_x + 0.1, 1.1)
    d.box("m2", gate_x - 0.1, 0.9, gate_x + 0.1, gate_y)

    # enb from the inverter output over to the pull-down gate on Metal3
    enb_x = ix + 0.97
    d.via(1, enb_x, pin_y, (0.21, 0.29), (0.2, 0.76))
    d.via(2, enb_x, pin_y, (0.2, 0.76), (0.2, 0.29))
    off_x, off_y = gate_pad(d, *PULLDOWN)
    d.via(2, off_x, off_y, upper=(0.2, 0.29))
    d.box("m3", enb_x - 0.1, pin_y, enb_x + 0.1, 7.7)
    d.box("m3", enb_x - 0.1, 7.5, off_x + 0.1, 7.7)
    d.box("m3", off_x - 0.1, off_y, off_x + 0.1, 7.7)

    # vref from the switch drain down to its pin on Metal3
    sx, sy = SWITCH
    vref_x = sx + 0.15
    d.box("m1", vref_x - 0.15, sy + 0.9, vref_x + 0.15, sy + 1.45)
    d.via(1, vref_x, sy + 1.25)
    d.via(2, vref_x, sy + 1.25)
    d.box("m3", vref_x - 0.1, 0.0, vref_x + 0.1, sy + 1.25)

    # ref_sw and mid straight up from the stripes to the resistor ends
    rx, ry = RESISTOR
    left_end, right_end = rx + 0.25, rx + 5.01
    d.box("m1", sx + 0.95, sy + 0.9, sx + 1.11, ry - 0.2)
    px, py = PULLDOWN
    d.box("m1", px + 0.07, py + 0.4, px + 0.23, ry - 0.2)

    # pull-down source out to the ring, clear of its gate pad
    d.box("m1", px + 0.88, py, px + 1.44, py + 0.3)
    d.box("m1", px + 1.14, 0.3, px + 1.44, py + 0.3)

    # mid from the resistor end to the island, then up to TopMetal1
    mx, my = ISLAND
    d.via(1, right_end, ry - 0.32)
    d.box("m2", right_end - 0.2, ry - 0.52, mx + 0.2, ry - 0.12)
    d.box("m2", mx - 0.2, my - 0.2, mx + 0.2, ry - 0.12)
    for level in (2, 3, 4):
        d.via(level, mx, my)
    d.square("m5", mx, my, 1.2)
    d.square("tv1", mx, my, 0.42)
    d.box("tm1", mx - 1.0, my - 1.0, CAPS[0] + 1.0, my + 1.0)

    # top plates joined across both gaps
    x0, y0 = CAPS
    middle_x, middle_y = x0 + 26.0 + 1.0, y0 + 26.0 + 1.0
    for offset in (0.0, CAP_PITCH):
        d.box("tm1", middle_x - 2.0, y0 + offset + 11.0, middle_x + 2.0, y0 + offset + 15.0)
        d.box("tm1", x0 + offset + 11.0, middle_y - 2.0, x0 + offset + 15.0, middle_y + 2.0)

    # one bottom plate for the block, and a stack of vias at its right side down to the ring
    right = x0 + CAP_PITCH + 26.6
    d.box("m5", x0 - 0.6, y0 - 0.6, right, y0 + CAP_PITCH + 26.6)
    d.box("m5", right - 1.0, 20.0, WIDTH - 0.6, 36.0)
    d.array((1, 2, 3, 4), right + 0.4, 20.0, WIDTH - 0.6, 36.0)
    d.box("m1", right + 0.4, 20.0, WIDTH - 0.05, 36.0)

    # PINS
    d.label("m1", "vss", WIDTH / 2, 0.25)
    d.label("m1", "vdd", tie_x + 0.5, iy + 3.78)
    d.label("m2", "en", en_x, 0.3)
    d.label("m3", "vref", vref_x, 0.3)
    d.label("tm1", "mid", mx, my)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"mpd_midrail: {box.width():.1f} um x {box.height():.1f} um")
    print(f"wrote {GDS}")


main()
