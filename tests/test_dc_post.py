import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dc_post.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("dc_post", SCRIPT)
dc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_post)

STEP = 0.1e-6


def sweep(function, top=40e-6):
    currents = [k * STEP for k in range(round(top / STEP) + 1)]
    return currents, [function(i) for i in currents]


def as_wrdata(currents, volts):
    return "".join(f" {i:.10e}  {v:.10e} \n" for i, v in zip(currents, volts))


# KNOWN ANSWERS

def test_clipped_line():
    figures = dc_post.measure(*sweep(lambda i: min(0.2 + 25e3 * i, 1.0)))
    assert figures["transimpedance_kohm"] == pytest.approx(25.0, rel=1e-9)
    assert figures["nonlinearity_pct"] < 1e-9
    assert figures["swing_v"] == pytest.approx(1.0, abs=1e-6)


def test_knee_is_interpolated():
    # Past 30 uA the slope halves, so the line is left by 1.4 mV at 30.112 uA.
    def knee(i):
        return 0.2 + 25e3 * i if i < 30e-6 else 0.95 + 12.5e3 * (i - 30e-6)
    figures = dc_post.measure(*sweep(knee))
    assert figures["transimpedance_kohm"] == pytest.approx(25.0, rel=1e-9)
    assert figures["swing_v"] == pytest.approx(0.95 + 12.5e3 * 0.112e-6, abs=1e-5)


def test_bowed_transfer():
    # The best line through x^2 on a uniform grid over [0, 1] misses it by
    # 1/4 - var(x) at both ends, which is the worst point.
    bow = 7e-3
    count = 281
    variance = (count ** 2 - 1) / (12 * (count - 1) ** 2)
    figures = dc_post.measure(*sweep(lambda i: min(0.2 + 25e3 * i + bow * (i / 28e-6) ** 2, 1.1)))
    slope = 25e3 + bow / 28e-6
    assert figures["transimpedance_kohm"] == pytest.approx(slope / 1e3, rel=1e-6)
    expected = 100 * (0.25 - variance) * bow / (slope * 28e-6)
    assert figures["nonlinearity_pct"] == pytest.approx(expected, rel=1e-3)


def test_falling_transfer_keeps_its_sign():
    figures = dc_post.measure(*sweep(lambda i: max(1.0 - 25e3 * i, 0.1)))
    assert figures["transimpedance_kohm"] == pytest.approx(-25.0, rel=1e-9)
    assert figures["swing_v"] == pytest.approx(0.1, abs=1e-6)


# WORST CASE IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (3e-3, -2e-3), (-3e-3, 2e-3)])
def test_nonlinearity_takes_the_larger_error(first, second):
    def bumps(i):
        volt = min(0.2 + 25e3 * i, 1.0)
        if abs(i - 10e-6) < STEP / 2:
            volt += first
        if abs(i - 20e-6) < STEP / 2:
            volt += second
        return volt
    figures = dc_post.measure(*sweep(bumps))
    larger = max(abs(first), abs(second))
    assert figures["nonlinearity_pct"] == pytest.approx(100 * larger / 0.7, rel=0.01)


def test_swing_stops_at_the_first_departure():
    def dip(i):
        volt = min(0.2 + 25e3 * i, 1.0)
        return volt - 3e-3 if abs(i - 30e-6) < STEP / 2 else volt
    figures = dc_post.measure(*sweep(dip))
    assert 0.945 < figures["swing_v"] < 0.95


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("case", ["dc_transfer_garbled.txt", "dc_transfer_columns.txt",
                                  "dc_transfer_short.txt"])
def test_bad_case_files_fail(case):
    with pytest.raises(dc_post.TransferError):
        dc_post.measure(*dc_post.parse_transfer((CASES / case).read_text()))


@pytest.mark.parametrize("text", ["", " 0 nan\n 1e-6 0.2\n", " 0 0.2\n 1e-6\n"])
def test_bad_text_fails(text):
    with pytest.raises(dc_post.TransferError):
        dc_post.measure(*dc_post.parse_transfer(text))


def test_decreasing_sweep_fails():
    currents, volts = sweep(lambda i: min(0.2 + 25e3 * i, 1.0))
    with pytest.raises(dc_post.TransferError):
        dc_post.measure(currents[::-1], volts[::-1])


def test_sweep_that_never_clips_fails():
    with pytest.raises(dc_post.TransferError):
        dc_post.measure(*sweep(lambda i: 0.2 + 25e3 * i))


def test_flat_output_fails():
    with pytest.raises(dc_post.TransferError):
        dc_post.measure(*sweep(lambda i: 0.2))


# COMMAND LINE

def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_prints_figures(tmp_path):
    (tmp_path / dc_post.DATA_FILE).write_text(as_wrdata(*sweep(lambda i: min(0.2 + 25e3 * i, 1.0))))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["transimpedance_kohm"]) == pytest.approx(25.0, rel=1e-5)
    assert float(lines["swing_v"]) == pytest.approx(1.0, abs=1e-5)
    assert "nonlinearity_pct" in lines


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    (tmp_path / dc_post.DATA_FILE).write_text((CASES / "dc_transfer_garbled.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_directory_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
