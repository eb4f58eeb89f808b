import bisect
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wake_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import wake_post  # noqa: E402
import waveform  # noqa: E402

STEP = 5e-9
STOP = 36e-6
WINDOWS = ((2e-6, 10e-6), (14e-6, 22e-6), (26e-6, 34e-6))
ARGUMENTS = ["--file", "wake_wave.txt", "--events", "2u,14u,26u", "--ends", "10u,22u,34u",
             "--names", "dark,full,overload"]
OUT_LEVELS = (0.2, 0.9, 0.905)
SUM_LEVELS = (0.6, 0.6, 0.58)


def linear(points):
    times = [time for time, _ in points]
    def level(t):
        k = bisect.bisect_right(times, t)
        if k == 0:
            return points[0][1]
        if k == len(points):
            return points[-1][1]
        (time0, volt0), (time1, volt1) = points[k - 1], points[k]
        return volt0 + (volt1 - volt0) * (t - time0) / (time1 - time0)
    return level


def trace(dips, levels, dip_delay, rise):
    # Each wake-up dips below zero and rises to its level. A deeper dip 50 ns before
    # enable rises and another 0.5 us after the window must both be left out.
    points = [(0.0, 0.0)]
    for (start, end), dip, level in zip(WINDOWS, dips, levels):
        points += [(start - 60e-9, 0.0), (start - 50e-9, -0.3), (start - 40e-9, 0.0), (start, 0.0),
                   (start + dip_delay, dip), (start + rise, level),
                   (end + 0.5e-6, level), (end + 0.51e-6, -0.3), (end + 0.52e-6, level),
                   (end + 1e-6, level), (end + 1.01e-6, 0.0)]
    return linear(points)


def wake_ups(out_dips=(-0.01, -0.02, -0.03), sum_dips=(-0.04, -0.05, -0.06), stop=STOP):
    out = trace(out_dips, OUT_LEVELS, 20e-9, 500e-9)
    summing = trace(sum_dips, SUM_LEVELS, 10e-9, 300e-9)
    times = [k * STEP for k in range(round(stop / STEP) + 1)]
    return times, [out(t) for t in times], [summing(t) for t in times]


def as_wrdata(times, first, second):
    return "".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} \n" for t, a, b in zip(times, first, second))


def run_script(directory, arguments=ARGUMENTS):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)] + arguments, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(directory, times, outs, sums):
    (directory / "wake_wave.txt").write_text(as_wrdata(times, outs, sums))
    result = run_script(directory)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# KNOWN ANSWERS

def test_known_wake_ups(tmp_path):
    figures = figures_of(tmp_path, *wake_ups())
    expected = {
        "out_low_dark_v": -0.01, "sum_low_dark_v": -0.04,
        "out_low_full_v": -0.02, "sum_low_full_v": -0.05,
        "out_low_overload_v": -0.03, "sum_low_overload_v": -0.06,
        "out_low_v": -0.03, "sum_low_v": -0.06,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_quiet_wake_up_gives_its_own_floor():
    # Without a dip the lowest point is the 0 V that enable starts from.
    times, outs, sums = wake_ups(out_dips=(0.0, 0.0, 0.0))
    figures = wake_post.all_figures(times, outs, sums, [("dark", 2e-6, 10e-6)])
    assert figures["out_low_dark_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["sum_low_dark_v"] == pytest.approx(-0.04, abs=1e-12)


# WORST WAKE-UP IN BOTH ORDERS

@pytest.mark.parametrize("out_dips, sum_dips", [((-0.03, -0.01, -0.02), (-0.06, -0.04, -0.05)),
                                                ((-0.01, -0.02, -0.03), (-0.04, -0.05, -0.06))])
def test_lowest_over_the_wake_ups(tmp_path, out_dips, sum_dips):
    figures = figures_of(tmp_path, *wake_ups(out_dips, sum_dips))
    assert figures["out_low_v"] == pytest.approx(-0.03, abs=1e-9)
    assert figures["sum_low_v"] == pytest.approx(-0.06, abs=1e-9)


# FAILURES

def test_swapped_columns_swap_the_answers(tmp_path):
    times, outs, sums = wake_ups()
    figures = figures_of(tmp_path, times, sums, outs)
    assert figures["out_low_dark_v"] == pytest.approx(-0.04, abs=1e-9)
    assert figures["sum_low_overload_v"] == pytest.approx(-0.03, abs=1e-9)
    assert figures["out_low_v"] == pytest.approx(-0.06, abs=1e-9)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("line", [" 5.0000000000e-06  0.2  5.0000000000e-06  0.6.0 \n",
                                  " 5.0000000000e-06  0.2  5.0000000000e-06 \n",
                                  " 5.0000000000e-06  inf  5.0000000000e-06  0.6 \n",
                                  " 5.0000000000e-06  0.2  5.0050000000e-06  0.6 \n",
                                  " 4.0000000000e-06  0.2  4.0000000000e-06  0.6 \n"])
def test_bad_line_fails(tmp_path, line):
    # Garbled, short, not finite, time columns that differ, time running back.
    lines = as_wrdata(*wake_ups()).splitlines(keepends=True)
    lines[1000] = line
    (tmp_path / "wake_wave.txt").write_text("".join(lines))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 1001" in result.stderr


def test_window_not_covered_fails(tmp_path):
    (tmp_path / "wake_wave.txt").write_text(as_wrdata(*wake_ups(stop=33e-6)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover" in result.stderr


@pytest.mark.parametrize("change", [("--events", "2u,14u"), ("--names", "dark,full,dark"),
                                    ("--ends", "10u,12u,34u"), ("--events", "2u,14q,26u")])
def test_bad_arguments_fail(tmp_path, change):
    (tmp_path / "wake_wave.txt").write_text(as_wrdata(*wake_ups()))
    arguments = list(ARGUMENTS)
    arguments[arguments.index(change[0]) + 1] = change[1]
    result = run_script(tmp_path, arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_file_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.parse_wrdata("", vectors=2)


def test_too_few_points_fail():
    text = as_wrdata(*wake_ups())
    lines = text.splitlines(keepends=True)
    waveform.parse_wrdata("".join(lines[:10]), vectors=2)
    with pytest.raises(waveform.WaveformError, match="only 9 points"):
        waveform.parse_wrdata("".join(lines[:9]), vectors=2)


def test_window_that_ends_before_it_starts_fails():
    with pytest.raises(waveform.WaveformError, match="ends before it starts"):
        waveform.windows("2u,14u", "10u,12u", "dark,full")


def test_times_with_suffixes():
    assert waveform.seconds("2u") == pytest.approx(2e-6)
    assert waveform.seconds("500n") == pytest.approx(5e-7)
    assert waveform.seconds("1.5e-6") == pytest.approx(1.5e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.seconds("-1u")
