import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Each drawn cell's script and the netlist whose devices its table must match.
SCRIPTS = {"mpd_tgate": "mpd_tgate.sp", "mpd_midrail": "mpd_midrail.sp", "mpd_core": "mpd_opamp.sp"}
KIT_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run_script(script, pdk_root):
    environment = dict(os.environ, PDK_ROOT=pdk_root,
                       KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("cell", SCRIPTS)
def test_script_stops_without_the_kit(cell):
    run = run_script(ROOT / "layout" / f"{cell}.py", "/nokit")
    assert run.returncode != 0
    message = run.stdout + run.stderr
    assert "/nokit/ihp-sg13g2" in message
    assert "PDK_ROOT must name the kit" in message


@pytest.mark.parametrize("cell", SCRIPTS)
def test_script_stops_on_a_netlist_it_does_not_draw(cell, tmp_path):
    """A device widened in the netlist alone must stop the script before it writes a cell."""
    for folder, name in (("layout", f"{cell}.py"), ("circuits", SCRIPTS[cell])):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(ROOT / folder / name, tmp_path / folder / name)
    netlist = tmp_path / "circuits" / SCRIPTS[cell]
    text = netlist.read_text()
    widened = text.replace(" w=", " w=1", 1)
    assert widened != text
    netlist.write_text(widened)
    run = run_script(tmp_path / "layout" / f"{cell}.py", KIT_ROOT)
    assert run.returncode != 0
    assert "table out of date" in run.stdout + run.stderr
    assert not (tmp_path / "build" / "layout" / f"{cell}.gds").exists()
