import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BAND_HZ = 2e6 - 1e3


def bench_lines():
    """The noise bench's generator section and the control lines that size it."""
    deck = (ROOT / "benches" / "noise.sp").read_text()
    wanted = ("rvref_noise", "rvdd_noise", "btemp", "rtemp", "vvref_density", "vvdd_density")
    netlist = [line for line in deck.splitlines() if line.split(" ")[0] in wanted]
    assert len(netlist) == len(wanted), "noise generator lines missing from benches/noise.sp"
    control = deck[deck.index(".control"):]
    sizing = control[control.index("op"):control.index("* CHANNEL ALONE")]
    assert "vref_gain" in sizing and "vdd_gain" in sizing
    return netlist, sizing


def run_generators(tmp_path, temp, vref_nv, vdd_nv, sizing_override=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist, sizing = bench_lines()
    if sizing_override:
        sizing = sizing_override(sizing)
    deck = "\n".join([
        "noise generators of the noise bench",
        f".temp {temp}",
        f".param vref_noise_nv = {vref_nv}",
        f".param vdd_noise_nv = {vdd_nv}",
        *netlist,
        "iin 0 sense dc 0 ac 1",
        "rsense sense 0 1",
        "evref vref_out sense vref_noise 0 0",
        "rvref_load vref_out 0 1meg noisy=0",
        "evdd vdd_out 0 vdd_noise 0 0",
        "rvdd_load vdd_out 0 1meg noisy=0",
        ".control",
        "set num_threads=1",
        sizing,
        "alter evref gain = $vref_gain",
        "alter evdd gain = 0",
        "noise v(vref_out) iin dec 50 1k 2meg",
        "echo \"vref_total = $&inoise_total\"",
        "alter evref gain = 0",
        "alter evdd gain = $vdd_gain",
        "noise v(vdd_out) iin dec 50 1k 2meg",
        "echo \"vdd_total = $&onoise_total\"",
        ".endc",
        ".end",
    ])
    path = tmp_path / "generators.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE)}
    for key in ("vref_total", "vdd_total"):
        assert key in values, f"{key} missing:\n{log}"
    return values


@pytest.mark.parametrize("temp", [-40, 85])
def test_stated_densities_at_both_temperatures(tmp_path, temp):
    values = run_generators(tmp_path, temp, 10, 100)
    assert values["vref_total"] == pytest.approx(10e-9 * math.sqrt(BAND_HZ), rel=0.02)
    assert values["vdd_total"] == pytest.approx(100e-9 * math.sqrt(BAND_HZ), rel=0.02)


def test_doubled_density_is_seen(tmp_path):
    values = run_generators(tmp_path, 27, 20, 200)
    assert values["vdd_total"] == pytest.approx(200e-9 * math.sqrt(BAND_HZ), rel=0.02)
    assert values["vref_total"] == pytest.approx(20e-9 * math.sqrt(BAND_HZ), rel=0.02)


def test_generator_without_temperature_fails(tmp_path):
    # A sizing that ignores the temperature is off by sqrt(358/233) at 85 C.
    def frozen(sizing):
        return sizing.replace("let kelvin = v(kelvin)", "let kelvin = 233.15")
    values = run_generators(tmp_path, 85, 10, 100, frozen)
    assert values["vdd_total"] != pytest.approx(100e-9 * math.sqrt(BAND_HZ), rel=0.05)
