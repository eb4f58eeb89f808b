import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
BAND_HZ = 2e6 - 1e3


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice_dir / "models"
    osdi = ngspice_dir / "osdi"
    for needed in (models / "cornerRES.lib", models / "cornerCAP.lib", osdi / "r3_cmc.osdi"):
        assert needed.is_file(), f"kit file missing: {needed}"
    return models, osdi


def run_deck(name, tmp_path, **fields):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / name).read_text()
    for key, value in fields.items():
        deck = deck.replace("{" + key + "}", str(value))
    path = tmp_path / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "KLU" not in log, "KLU is in use, which breaks .noise"
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    for key in ("resistance", "spot", "total"):
        assert key in values, f"{key} missing from the ngspice output:\n{log}"
    return values


def thermal_current(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN_27C / resistance)


def test_ideal_resistor_noise_units(tmp_path):
    values = run_deck("noise_units_ideal.sp", tmp_path)
    density = thermal_current(10e3)
    assert values["spot"] == pytest.approx(density, rel=0.01)
    assert values["total"] == pytest.approx(density * math.sqrt(BAND_HZ), rel=0.02)


def test_rppd_thermal_noise(tmp_path):
    models, osdi = kit_paths()
    values = run_deck("noise_units_rppd.sp", tmp_path, models=models, osdi=osdi)
    resistance = values["resistance"]
    assert 22e3 < resistance < 28e3
    density = thermal_current(resistance)
    assert values["spot"] == pytest.approx(density, rel=0.01)
    assert values["total"] == pytest.approx(density * math.sqrt(BAND_HZ), rel=0.02)
