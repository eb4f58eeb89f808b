import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/headroom.sp"
DEVICES = ["xm1", "xm2", "xm5", "xm3", "xm4", "xmc3", "xmc4", "xm6", "xm7"]
FIGURE = re.compile(r"^(sat_\w+_mv) = (\S+)$", re.M)


def control_section():
    text = DECK.read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.M | re.S)
    assert match, "no control section in the headroom deck"
    return match.group(1)


def run_picking(tmp_path, rest, full):
    """Run the deck's own picking lines on margins given per point, in place of the simulation."""
    control = control_section()
    start = control.index("  alter ipd dc = $photo")
    stop = control.index("  * WORST DEVICE")
    lines = ["  op", "  if $photo > 0"]
    lines += [f"    let sat_{device} = {value}" for device, value in full.items()]
    lines += ["  else"]
    lines += [f"    let sat_{device} = {value}" for device, value in rest.items()]
    lines += ["  end", ""]
    control = control[:start] + "\n".join(lines) + control[stop:]
    deck = tmp_path / "pick.sp"
    deck.write_text("picking of the headroom deck\nv1 a 0 1\nr1 a 0 1k\n.control\n" + control + ".endc\n.end\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def margins(**changed):
    values = {device: 100.0 for device in DEVICES}
    values.update(changed)
    return values


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def test_device_list_is_the_saturated_set():
    match = re.search(r"foreach dev (.*)$", control_section(), re.M)
    assert match and match.group(1).split() == DEVICES


def test_least_margin_over_devices_and_points(tmp_path):
    log = run_picking(tmp_path, margins(xm1=50, xm6=12), margins(xm7=-3, xm2=40))
    values = figures(log)
    assert values["sat_margin_rest_mv"] == pytest.approx(12)
    assert values["sat_margin_full_mv"] == pytest.approx(-3)
    assert values["sat_margin_mv"] == pytest.approx(-3)
    assert values["sat_xm7_full_mv"] == pytest.approx(-3)
    assert "binding device: xm7 at full" in log


def test_points_swapped(tmp_path):
    log = run_picking(tmp_path, margins(xm7=-3, xm2=40), margins(xm1=50, xm6=12))
    assert figures(log)["sat_margin_mv"] == pytest.approx(-3)
    assert "binding device: xm7 at rest" in log


@pytest.mark.parametrize("first, second, binding", [(20, 10, "xm4"), (10, 20, "xm3")])
def test_unequal_devices_both_orders(tmp_path, first, second, binding):
    log = run_picking(tmp_path, margins(xm3=first, xm4=second), margins())
    assert figures(log)["sat_margin_mv"] == pytest.approx(10)
    assert f"binding device: {binding} at rest" in log


def test_missing_margin_withholds_the_figure(tmp_path):
    full = margins()
    del full["xmc4"]
    log = run_picking(tmp_path, margins(xm3=5), full)
    assert "headroom error: no margin for xmc4 at full" in log
    assert "sat_margin_mv" not in figures(log)
    assert "sat_margin_full_mv" not in figures(log)
