import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (sg13g2.lyp, drawing purpose)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL["Metal1"]}

# RULES
LATCHUP_DISTANCE = 20.0
SPACING = [  # name, layer, a line is wide above (um), parallel run above (um), space (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{suffix}", f"Metal{n}", width, run, space)
    for n in range(2, 6) for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def read(path, top_name=None):
    if not Path(path).is_file():
        raise CheckError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    return layout, top


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def latchup(layout, top):
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, number) for number in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return [], "no N+ outside an n-well"
    if ties.is_empty():
        raise CheckError("LU.b: N+ outside an n-well but no substrate tie at all")

    # Inscribed 512-gon, within 1 nm of the true circle, so it never accepts a point beyond 20 um.
    radius = LATCHUP_DISTANCE / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 512)),
                                  round(radius * math.sin(2 * math.pi * k / 512))) for k in range(512)])
    far = nplus - ties.minkowski_sum(circle)
    found = [f"LU.b N+ at {um(part.bbox(), dbu)} lies farther than {LATCHUP_DISTANCE:g} um from a substrate tie"
             for part in far.each_merged()]
    return found, f"N+ {nplus.area() * dbu * dbu:.1f} um2, ties {ties.area() * dbu * dbu:.1f} um2"


def spacing(layout, top, name, layer, width, run, space):
    dbu = layout.dbu
    metal = region(layout, top, METAL[layer])
    if metal.is_empty():
        return [], f"no {layer}"

    # Open by half the width to keep only the parts wider than the limit, then measure the space
    # from every line to those parts over a parallel run longer than the limit.
    half, limit = round(width / 2 / dbu), round(run / dbu) + 1
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Euclidian, min_projection=limit)

    # The check between two layers skips a notch inside one polygon, so notches are taken apart
    # and kept where one side runs along a wide part for longer than the limit.
    edges = wide.edges()
    for pair in metal.notch_check(round(space / dbu), metrics=db.Metrics.Euclidian, min_projection=limit).each():
        if any((db.Edges([edge]) & edges).length() >= limit for edge in (pair.first, pair.second)):
            pairs.insert(pair)
    found = []
    for marker in pairs.polygons().merged().each():
        distance = min(pair.distance() for pair in pairs.each() if pair.bbox().overlaps(marker.bbox()))
        found.append(f"{name} {layer} space {distance * dbu:.3f} um under {space:g} um beside a line wider than "
                     f"{width:g} um at {um(marker.bbox(), dbu)}")
    return found, f"{wide.count()} wide parts"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rule_checks.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        layout, top = read(path, argv[2] if len(argv) == 3 else None)
        for name, number in NEEDED.items():
            if region(layout, top, number).is_empty():
                raise CheckError(f"no {name} ({number[0]}/{number[1]}) under {top.name}")
        results = [("LU.b",) + latchup(layout, top)]
        for rule in SPACING:
            results.append((rule[0],) + spacing(layout, top, *rule))
    except CheckError as error:
        print(f"error: {error}")
        print(f"summary: ERROR, rule checks not run on {path}")
        return 2

    total = 0
    for name, found, note in results:
        for line in found:
            print(line)
        print(f"{name}: {len(found)} violation{'' if len(found) == 1 else 's'} ({note})")
        total += len(found)
    verdict = "FAIL" if total else "PASS"
    print(f"summary: {verdict}, {total} violations of LU.b and wide-metal spacing in {top.name} of {path}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
