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


def overload_wrdata(top_low, top_high, sum_low=0.15, sum_high=0.16):
    """wrdata text of the two overload sweeps, 0 to 1 mA in 2 uA steps."""
    currents = [k * 2e-6 for k in range(501)]
    def rows(gain, top, sum_level):
        return "".join(f" {i:.10e}  {min(0.2 + gain * i, top):.10e}  {i:.10e}  {sum_level:.10e} \n"
                       for i in currents)
    return rows(25e3, top_low, sum_low), rows(2.5e3, top_high, sum_high)


def write_all(directory, top_low=1.0, top_high=0.95, **sums):
    (directory / dc_post.DATA_FILE).write_text(as_wrdata(*sweep(lambda i: min(0.2 + 25e3 * i, top_low))))
    high = [k * 1e-6 for k in range(601)]
    (directory / dc_post.HIGH_FILE).write_text(as_wrdata(high, [min(0.2 + 2.5e3 * i, top_high) for i in high]))
    low_text, high_text = overload_wrdata(top_low, top_high, **sums)
    (directory / dc_post.OVERLOAD_FILE).write_text(low_text)
    (directory / dc_post.OVERLOAD_HIGH_FILE).write_text(high_text)


def test_prints_figures(tmp_path):
    write_all(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["transimpedance_kohm"]) == pytest.approx(25.0, rel=1e-5)
    assert float(lines["swing_v"]) == pytest.approx(1.0, abs=1e-5)
    assert "nonlinearity_pct" in lines
    assert float(lines["high_transimpedance_kohm"]) == pytest.approx(2.5, rel=1e-5)
    assert float(lines["high_swing_v"]) == pytest.approx(0.95, abs=1e-5)
    # Full scale is 0.9 V in both ranges. The first overload points past it,
    # 30 and 282 uA, read 0.95 and 0.905 V.
    assert float(lines["overload_margin_mv"]) == pytest.approx(50.0, rel=1e-4)
    assert float(lines["overload_high_margin_mv"]) == pytest.approx(5.0, rel=1e-4)
    assert float(lines["overload_margin_worst_mv"]) == pytest.approx(5.0, rel=1e-4)
    assert float(lines["range_ratio_error_pct"]) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("high_gain, error_pct", [(2.53e3, 1.2), (2.47e3, -1.2)])
def test_range_ratio_keeps_its_sign(tmp_path, high_gain, error_pct):
    write_all(tmp_path)
    high = [k * 1e-6 for k in range(601)]
    (tmp_path / dc_post.HIGH_FILE).write_text(as_wrdata(high, [min(0.2 + high_gain * i, 0.95) for i in high]))
    assert dc_post.all_figures(str(tmp_path))["range_ratio_error_pct"] == pytest.approx(error_pct, rel=1e-4)


# OVERLOAD

def test_overload_margin_known_answer():
    # The output climbs 25 kOhm x 2 uA = 50 mV from full scale to the next point.
    low_text, _ = overload_wrdata(1.0, 0.95)
    sweep_points, (outs, sums) = dc_post.parse_columns(low_text, vectors=2)
    figures = dc_post.overload(sweep_points, outs, sums, 28e-6, 0.9)
    assert figures["margin_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["sum_min_v"] == pytest.approx(0.15)


def test_overload_headroom_known_answer():
    # From 1.1 times full scale (30.8 uA) the line reads 0.97 V, 70 mV over 0.9 V,
    # and the output only rises past it.
    low_text, _ = overload_wrdata(1.0, 0.95)
    sweep_points, (outs, sums) = dc_post.parse_columns(low_text, vectors=2)
    figures = dc_post.overload(sweep_points, outs, sums, 28e-6, 0.9)
    assert figures["headroom_mv"] == pytest.approx(70.0, rel=1e-6)


def test_overload_headroom_sees_a_later_dip():
    # A dip to 0.93 V at 500 uA sets the headroom, 30 mV, while the first point past
    # full scale still gives 50 mV.
    currents = [k * 2e-6 for k in range(501)]
    outs = [0.93 if abs(i - 500e-6) < 1e-9 else min(0.2 + 25e3 * i, 1.0) for i in currents]
    figures = dc_post.overload(currents, outs, [0.1] * len(outs), 28e-6, 0.9)
    assert figures["headroom_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["margin_mv"] == pytest.approx(30.0, rel=1e-6)


def test_overload_headroom_ignores_the_first_tenth():
    # A dip at 29 uA lies inside the first tenth past full scale, so only the margin sees it.
    currents = sorted([k * 2e-6 for k in range(501)] + [29e-6])
    outs = [0.85 if abs(i - 29e-6) < 1e-12 else min(0.2 + 25e3 * i, 1.0) for i in currents]
    figures = dc_post.overload(currents, outs, [0.1] * len(outs), 28e-6, 0.9)
    assert figures["margin_mv"] == pytest.approx(-50.0, rel=1e-6)
    assert figures["headroom_mv"] == pytest.approx(70.0, rel=1e-6)


# At 1.1 times full scale the low range's sweep point is interpolated between 30 and
# 32 uA (0.954 V with a 0.96 V top), while the high range's falls on 308 uA exactly.
@pytest.mark.parametrize("top_low, top_high, worst_mv", [(0.96, 0.99, 54.0), (0.99, 0.96, 60.0)])
def test_worst_headroom_in_both_orders(tmp_path, top_low, top_high, worst_mv):
    write_all(tmp_path, top_low=top_low, top_high=top_high)
    figures = dc_post.all_figures(str(tmp_path))
    assert figures["overload_headroom_worst_mv"] == pytest.approx(worst_mv, rel=1e-4)


def test_fold_back_gives_a_negative_margin():
    currents = [k * 2e-6 for k in range(501)]
    outs = [min(0.2 + 25e3 * i, 1.0) if i < 300e-6 else 0.6 for i in currents]
    figures = dc_post.overload(currents, outs, [0.1] * len(outs), 28e-6, 0.9)
    assert figures["margin_mv"] == pytest.approx(-300.0, rel=1e-6)


@pytest.mark.parametrize("top_low, top_high, worst_mv", [(0.93, 0.902, 2.0), (0.902, 0.93, 2.0), (0.93, 0.95, 5.0)])
def test_worst_range_in_both_orders(tmp_path, top_low, top_high, worst_mv):
    write_all(tmp_path, top_low=top_low, top_high=top_high)
    figures = dc_post.all_figures(str(tmp_path))
    assert figures["overload_margin_worst_mv"] == pytest.approx(worst_mv, rel=1e-4)


@pytest.mark.parametrize("sum_low, sum_high", [(0.05, 0.12), (0.12, 0.05)])
def test_lowest_sum_in_both_orders(tmp_path, sum_low, sum_high):
    write_all(tmp_path, sum_low=sum_low, sum_high=sum_high)
    assert dc_post.all_figures(str(tmp_path))["overload_sum_worst_v"] == pytest.approx(0.05)


def test_short_overload_sweep_fails():
    currents = [k * 2e-6 for k in range(300)]
    with pytest.raises(dc_post.TransferError):
        dc_post.overload(currents, [1.0] * 300, [0.1] * 300, 28e-6, 0.9)


def test_level_at_interpolates():
    assert dc_post.level_at([0, 1e-6, 2e-6], [0.2, 0.3, 0.5], 1.5e-6) == pytest.approx(0.4)
    with pytest.raises(dc_post.TransferError):
        dc_post.level_at([0, 1e-6], [0.2, 0.3], 2e-6)


def test_missing_overload_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / dc_post.OVERLOAD_HIGH_FILE).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_overload_columns_that_differ_fail():
    with pytest.raises(dc_post.TransferError):
        dc_post.parse_columns(" 0 0.2 1e-6 0.1\n", vectors=2)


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
