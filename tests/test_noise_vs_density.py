import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_vs_density.py"
spec = importlib.util.spec_from_file_location("noise_vs_density", SCRIPT)
noise_vs_density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_vs_density)

GOOD = """noise fast cpd=1.5p vdd_noise_nv=0.0 vref_noise_nv=40.0: in_rms_na=1.688, in_rms_supply_na=3.392, vdd_share_na=0
noise fast cpd=3p vdd_noise_nv=0.0 vref_noise_nv=40.0: in_rms_na=1.7674, in_rms_supply_na=3.7519, vdd_share_na=0
row input_noise, met on the schematic: 1.76737 nA rms (at most 2.5) at fast cpd=3p
"""


def test_both_cpd_values_read():
    assert noise_vs_density.parse(GOOD, 2) == {"1.5p": 3.392, "3p": 3.7519}


def test_order_of_lines_does_not_matter():
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[1], lines[0], lines[2]])
    assert noise_vs_density.parse(swapped, 2) == {"1.5p": 3.392, "3p": 3.7519}


def test_missing_run_fails():
    with pytest.raises(ValueError):
        noise_vs_density.parse(GOOD.splitlines()[0], 2)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        noise_vs_density.parse(GOOD.replace("in_rms_supply_na=3.392", "in_rms_na2=3.392"), 2)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        noise_vs_density.parse(GOOD.replace("3.7519", "3.75.19"), 2)
