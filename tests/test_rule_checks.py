import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rule_checks.py"
spec = importlib.util.spec_from_file_location("rule_checks", SCRIPT)
rule_checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_checks)

ACTIV, PSD, NWELL, METAL1 = (1, 0), (14, 0), (31, 0), (8, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# One NMOS area with its tie and a short Metal1 line, far from every test shape, so no needed layer is empty
BASE = [(ACTIV, (-300, -300, -299, -299)), (ACTIV, (-297, -300, -296, -299)), (PSD, (-297.1, -300.1, -295.9, -298.9)),
        (METAL1, (-300, -305, -299, -304.8))]


def write(folder, shapes, base=True, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for number, box in (BASE if base else []) + shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(*box))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def check(capsys, *args):
    code = rule_checks.main(["rule_checks.py"] + [str(arg) for arg in args])
    return code, capsys.readouterr().out


def run_case(folder, capsys, shapes):
    return check(capsys, write(folder, shapes), "top")


def count(output, rule):
    line = next(line for line in output.splitlines() if line.startswith(rule + ": "))
    return int(line.split()[1])


# SPACING BESIDE A WIDE LINE
# name, layer, a line is wide above (um), parallel run above (um), space (um), from the specification
RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


def pair(layer, wide, gap, run, side):
    """A wide line and a 0.3 um line on the given side of it, overlapping over run."""
    length = max(3 * run, 5.0)
    narrow_y = length - run
    shapes = [(METAL[layer], (0, 0, wide, length)),
              (METAL[layer], (wide + gap, narrow_y, wide + gap + 0.3, narrow_y + length))]
    if side in ("left", "below"):
        shapes = [(number, (-x2, y1, -x1, y2)) for number, (x1, y1, x2, y2) in shapes]
    if side in ("above", "below"):
        shapes = [(number, (y1, x1, y2, x2)) for number, (x1, y1, x2, y2) in shapes]
    return shapes


SIDES = ["right", "left", "above", "below"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_space_limit(tmp_path, capsys, name, layer, width, run, space, side):
    wide = width + 0.01
    code, output = run_case(tmp_path, capsys, pair(layer, wide, space, run + 1, side))
    assert code == 0 and count(output, name) == 0, output
    code, output = run_case(tmp_path, capsys, pair(layer, wide, space - 0.005, run + 1, side))
    assert code == 1 and count(output, name) == 1, output
    assert f"space {space - 0.005:.3f} um" in output


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_width_limit(tmp_path, capsys, name, layer, width, run, space, side):
    gap = space - 0.005
    code, output = run_case(tmp_path, capsys, pair(layer, width, gap, run + 1, side))
    assert count(output, name) == 0, output
    code, output = run_case(tmp_path, capsys, pair(layer, width + 0.005, gap, run + 1, side))
    assert code == 1 and count(output, name) == 1, output


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name, layer, width, run, space", RULES)
def test_run_limit(tmp_path, capsys, name, layer, width, run, space, side):
    wide, gap = width + 0.01, space - 0.005
    code, output = run_case(tmp_path, capsys, pair(layer, wide, gap, run, side))
    assert count(output, name) == 0, output
    code, output = run_case(tmp_path, capsys, pair(layer, wide, gap, run + 0.005, side))
    assert code == 1 and count(output, name) == 1, output


def test_two_narrow_lines_pass(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 0.3, 20)), (METAL1, (0.48, 0, 0.78, 20))]
    code, output = run_case(tmp_path, capsys, shapes)
    assert code == 0 and "summary: PASS" in output.splitlines()[-1]


def test_notch_of_one_wide_line_fails(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 2, 1)), (METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 2, 5))]
    code, output = run_case(tmp_path, capsys, shapes)
    assert code == 1 and count(output, "M1.e") == 1, output


def test_shapes_in_placed_subcells_count(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    for number, box in BASE[:3] + [(METAL1, (0, 0, 0.31, 5))]:
        child.shapes(layout.layer(*number)).insert(db.DBox(*box))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(10.52, 0, 10.82, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 0))))
    path = tmp_path / "nested.gds"
    layout.write(str(path))
    code, output = check(capsys, path, "top")
    assert code == 1 and count(output, "M1.e") == 1 and count(output, "LU.b") == 0, output


# LU.b
def latchup_case(nplus, tie):
    return [(ACTIV, nplus), (ACTIV, tie), (PSD, (tie[0] - 0.1, tie[1] - 0.1, tie[2] + 0.1, tie[3] + 0.1))]


@pytest.mark.parametrize("side", [1, -1])
def test_latchup_distance(tmp_path, capsys, side):
    def tie_at(distance):
        left = distance if side > 0 else -distance
        return (left, 0, left + 1, 1)
    code, output = run_case(tmp_path, capsys, latchup_case((0, 0, 1, 1), tie_at(20.0)))
    assert code == 0 and count(output, "LU.b") == 0, output
    code, output = run_case(tmp_path, capsys, latchup_case((0, 0, 1, 1), tie_at(20.005)))
    assert code == 1 and count(output, "LU.b") == 1, output


@pytest.mark.parametrize("offset, violations", [(14.14, 0), (14.15, 1)])
def test_latchup_diagonal(tmp_path, capsys, offset, violations):
    tie = (offset, offset, 1 + offset, 1 + offset)
    code, output = run_case(tmp_path, capsys, latchup_case((0, 0, 1, 1), tie))
    assert count(output, "LU.b") == violations, output


def test_latchup_flags_the_far_part(tmp_path, capsys):
    code, output = run_case(tmp_path, capsys, latchup_case((0, 0, 30, 1), (-2, 0, -1, 1)))
    assert code == 1 and count(output, "LU.b") == 1
    assert "N+ at (19.000, 0.000; 30.000, 1.000) um" in output


def test_latchup_ignores_nplus_in_nwell(tmp_path, capsys):
    shapes = latchup_case((0, 0, 1, 1), (40, 0, 41, 1))
    code, output = run_case(tmp_path, capsys, shapes + [(NWELL, (-1, -1, 2, 2))])
    assert code == 0 and count(output, "LU.b") == 0, output
    code, output = run_case(tmp_path, capsys, shapes)
    assert code == 1 and count(output, "LU.b") == 1, output


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (3, 0, 4, 1)), (PSD, (2.9, -0.1, 4.1, 1.1)),
              (NWELL, (2.5, -0.5, 4.5, 1.5)), (METAL1, (0, 5, 1, 5.2))]
    code, output = check(capsys, write(tmp_path, shapes, base=False), "top")
    assert code == 2 and "no substrate tie" in output


# MISSING OR GARBLED INPUT
def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0 and "no file" in result.stdout
    assert "summary: ERROR" in result.stdout.splitlines()[-1]


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    code, output = check(capsys, path)
    assert code == 2 and "summary: ERROR" in output


def test_missing_top_cell(tmp_path, capsys):
    code, output = check(capsys, write(tmp_path, []), "mpd_core")
    assert code == 2 and "no cell mpd_core" in output


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("top", "other"):
        cell = layout.create_cell(name)
        for number, box in BASE:
            cell.shapes(layout.layer(*number)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, output = check(capsys, path)
    assert code == 2 and "2 top cells" in output
    code, output = check(capsys, path, "other")
    assert code == 0, output


@pytest.mark.parametrize("dropped", [ACTIV, PSD, METAL1])
def test_missing_layer(tmp_path, capsys, dropped):
    shapes = [(number, box) for number, box in BASE if number != dropped]
    code, output = check(capsys, write(tmp_path, shapes, base=False), "top")
    assert code == 2 and f"({dropped[0]}/{dropped[1]})" in output


def test_clean_base_passes_from_the_command_line(tmp_path):
    path = write(tmp_path, [])
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].startswith("summary: PASS, 0 violations")
