import bisect
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "step_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import step_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

STEP = 1e-9
STOP = 24e-6
WINDOWS = ((2e-6, 6e-6), (10e-6, 14e-6), (18e-6, 22e-6))
ARGUMENTS = ["--file", "step_wave.txt", "--steps", "2u,10u,18u", "--ends", "6u,14u,22u",
             "--names", "tenth,triple,milliamp", "--entry", "milliamp"]

REST_OUT = 0.9
OVERLOAD_OUT = 0.905
REST_SUM = 0.6
CLAMP_SUM = 0.58
RING_HALF_PERIOD = 100e-9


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


def ringing(elapsed, overshoot):
    """Second-order step error from its first extreme: 1 there, then -overshoot, +overshoot^2 ..."""
    if overshoot == 0:
        return math.exp(-elapsed / 50e-9)
    omega = math.pi / RING_HALF_PERIOD
    sigma = omega * math.log(1 / overshoot) / math.pi
    return math.exp(-sigma * elapsed) * (math.cos(omega * elapsed) + sigma / omega * math.sin(omega * elapsed))


def dip_points(begin, length, floor):
    # The edges cross the 0.899 V reference a quarter of the way into a 1 ns interval,
    # 0.9 to 0.896 V going down and 0.898 to 0.902 V coming back, so out is below it
    # for exactly length.
    return [(begin, REST_OUT), (begin + 1e-9, 0.896), (begin + 2e-9, floor), (begin + length - 1e-9, floor),
            (begin + length, 0.898), (begin + length + 1e-9, 0.902), (begin + length + 11e-9, OVERLOAD_OUT)]


def step_out(start, release, dip=15e-9, floor=0.896, extra=()):
    points = dip_points(start, dip, floor)
    for begin, length in extra:
        points += [(begin - 1e-9, OVERLOAD_OUT)] + dip_points(begin, length, floor)
    points += [(release, OVERLOAD_OUT), (release + 5e-9, REST_OUT)]
    return linear(points)


def step_sum(start, release, depth=0.2, overshoot=0.3):
    trough = start + 5e-9
    lowest = CLAMP_SUM - depth
    def level(t):
        if t < trough:
            return REST_SUM + (lowest - REST_SUM) * (t - start) / 5e-9
        if t < release:
            return CLAMP_SUM - depth * ringing(t - trough, overshoot)
        return CLAMP_SUM + (REST_SUM - CLAMP_SUM) * min((t - release) / 5e-9, 1.0)
    return level


def channel(settings=({}, {}, {}), stop=STOP):
    """Times, out and sum of three overload steps, each released 1 us after its window."""
    outs = []
    sums = []
    for (start, end), setting in zip(WINDOWS, settings):
        out_keys = {key: setting[key] for key in ("dip", "floor", "extra") if key in setting}
        sum_keys = {key: setting[key] for key in ("depth", "overshoot") if key in setting}
        outs.append((start, end + 1e-6, step_out(start, end + 1e-6, **out_keys)))
        sums.append((start, end + 1e-6, step_sum(start, end + 1e-6, **sum_keys)))

    def pick(pieces, rest, t):
        for start, release, level in pieces:
            if start <= t < release + 10e-9:
                return level(t)
        return rest

    times = [k * STEP for k in range(round(stop / STEP) + 1)]
    return (times, [pick(outs, REST_OUT, t) for t in times], [pick(sums, REST_SUM, t) for t in times])


def as_wrdata(times, first, second):
    return "".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} \n" for t, a, b in zip(times, first, second))


def run_script(directory, arguments=ARGUMENTS):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)] + arguments, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(directory, times, outs, sums, arguments=ARGUMENTS):
    (directory / "step_wave.txt").write_text(as_wrdata(times, outs, sums))
    result = run_script(directory, arguments)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# KNOWN ANSWERS

def test_known_steps(tmp_path):
    settings = ({"dip": 15e-9}, {"dip": 30e-9, "overshoot": 0}, {"dip": 20e-9, "depth": 0.3, "overshoot": 0.1})
    figures = figures_of(tmp_path, *channel(settings))
    for name in ("tenth", "triple", "milliamp"):
        assert figures[f"full_scale_{name}_v"] == pytest.approx(REST_OUT - 1e-3, abs=1e-9)
        assert figures[f"out_low_{name}_v"] == pytest.approx(0.896, abs=1e-9)
    assert figures["below_tenth_ns"] == pytest.approx(15.0, abs=1e-4)
    assert figures["below_triple_ns"] == pytest.approx(30.0, abs=1e-4)
    assert figures["below_milliamp_ns"] == pytest.approx(20.0, abs=1e-4)
    assert figures["overshoot_tenth_pct"] == pytest.approx(30.0, rel=1e-4)
    assert figures["overshoot_triple_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overshoot_milliamp_pct"] == pytest.approx(10.0, rel=1e-4)
    assert figures["sum_low_tenth_v"] == pytest.approx(0.38, abs=1e-9)
    assert figures["sum_low_milliamp_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["entry_ns"] == pytest.approx(20.0, abs=1e-4)
    assert figures["entry_sum_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(30.0, rel=1e-4)
    assert figures["out_low_v"] == pytest.approx(0.896, abs=1e-9)
    assert figures["sum_low_v"] == pytest.approx(0.28, abs=1e-9)


def test_entry_follows_the_named_step(tmp_path):
    arguments = ARGUMENTS[:-1] + ["triple"]
    settings = ({"dip": 15e-9}, {"dip": 30e-9, "depth": 0.1}, {"dip": 20e-9})
    figures = figures_of(tmp_path, *channel(settings), arguments=arguments)
    assert figures["entry_ns"] == pytest.approx(30.0, abs=1e-4)
    assert figures["entry_sum_v"] == pytest.approx(0.48, abs=1e-9)


def test_crossing_between_points_is_interpolated():
    times, outs, sums = channel()
    below = step_post.time_below(times, outs, 2e-6, 6e-6, REST_OUT - 1e-3)
    assert below == pytest.approx(15e-9, abs=1e-15)
    start = round(2e-6 / STEP)
    assert outs[start + 1] < REST_OUT - 1e-3 < outs[start]


def test_crossings_at_unequal_shares():
    # Down a fifth of the way into its interval, up a quarter of the way into its own.
    times = [k * 1e-9 for k in range(20)]
    outs = [0.9] * 5 + [0.895] + [0.89] * 8 + [0.897, 0.905] + [0.905] * 4
    below = step_post.time_below(times, outs, 1e-9, 19e-9, 0.899)
    assert below == pytest.approx((14.25 - 4.2) * 1e-9, abs=1e-15)


def test_every_interval_below_counts():
    times, outs, sums = channel(({"extra": ((3e-6, 5e-9), (4e-6, 10e-9))}, {}, {}))
    below = step_post.time_below(times, outs, 2e-6, 6e-6, REST_OUT - 1e-3)
    assert below == pytest.approx(30e-9, abs=1e-15)


def test_edge_dip_inside_the_margin_does_not_count():
    times, _, sums = channel()
    edge = linear([(2e-6, REST_OUT), (2e-6 + 1e-9, REST_OUT - 0.8e-3), (2e-6 + 3e-9, OVERLOAD_OUT)])
    outs = [edge(t) if 2e-6 <= t < 7e-6 else REST_OUT for t in times]
    figures = step_post.measure_step(times, outs, sums, 2e-6, 6e-6)
    assert figures["below_ns"] == 0.0
    assert figures["out_low"] == pytest.approx(REST_OUT - 0.8e-3)


def test_full_scale_is_the_mean_less_one_millivolt():
    times, outs, sums = channel()
    tilted = [volt + (0.4e-3 * (t - 1.9e-6) / 100e-9 if 1.9e-6 <= t <= 2e-6 else 0.0)
              for t, volt in zip(times, outs)]
    assert step_post.full_scale(times, tilted, 2e-6) == pytest.approx(REST_OUT + 0.2e-3 - 1e-3, abs=5e-6)


def test_overshoot_is_a_share_of_the_dip():
    # The same 30 % ringing on a dip twice as deep gives the same share.
    for depth in (0.1, 0.2):
        times, outs, sums = channel(({"depth": depth}, {}, {}))
        assert step_post.overshoot(times, sums, 2e-6, 6e-6) == pytest.approx(30.0, rel=1e-4)


def test_sum_that_barely_moves_gives_zero():
    # The rule: with settled level less lowest under 0.5 mV, overshoot is 0, whatever the ringing.
    times, outs, sums = channel(({"depth": 0.3e-3}, {"depth": 2e-3}, {}))
    assert step_post.overshoot(times, sums, 2e-6, 6e-6) == 0.0
    assert step_post.overshoot(times, sums, 10e-6, 14e-6) == pytest.approx(30.0, rel=1e-4)


def test_lowest_point_at_the_end_gives_zero():
    # Nothing follows the lowest point, so sum never goes above its settled level.
    times, outs, sums = channel(({"depth": 0.0, "overshoot": 0}, {}, {}))
    last = max(k for k, t in enumerate(times) if t <= 6e-6)
    sums[last] -= 0.7e-3
    assert step_post.overshoot(times, sums, 2e-6, 6e-6) == 0.0


# WORST STEP IN BOTH ORDERS

@pytest.mark.parametrize("shares", [(0.3, 0.1, 0.2), (0.1, 0.2, 0.3)])
def test_largest_overshoot(tmp_path, shares):
    settings = tuple({"overshoot": share} for share in shares)
    figures = figures_of(tmp_path, *channel(settings))
    assert figures["overshoot_pct"] == pytest.approx(30.0, rel=1e-4)


@pytest.mark.parametrize("floors", [(0.880, 0.890, 0.895), (0.895, 0.890, 0.880)])
def test_lowest_out(tmp_path, floors):
    settings = tuple({"floor": floor} for floor in floors)
    figures = figures_of(tmp_path, *channel(settings))
    assert figures["out_low_v"] == pytest.approx(0.880, abs=1e-9)
    assert figures["below_triple_ns"] == pytest.approx(15.0, abs=1e-4)


@pytest.mark.parametrize("depths", [(0.3, 0.1, 0.2), (0.1, 0.2, 0.3)])
def test_lowest_sum(tmp_path, depths):
    settings = tuple({"depth": depth} for depth in depths)
    figures = figures_of(tmp_path, *channel(settings))
    assert figures["sum_low_v"] == pytest.approx(CLAMP_SUM - 0.3, abs=1e-9)


# FAILURES

def test_swapped_columns_are_caught(tmp_path):
    # Read as out, sum rests at 0.6 V and settles 20 mV lower, so it never comes back.
    times, outs, sums = channel()
    (tmp_path / "step_wave.txt").write_text(as_wrdata(times, sums, outs))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "still below" in result.stderr


def test_out_still_below_at_the_end_fails():
    times, outs, sums = channel(({"dip": 4.5e-6}, {}, {}))
    with pytest.raises(WaveformError, match="still below"):
        step_post.measure_step(times, outs, sums, 2e-6, 6e-6)


def test_moving_rest_fails():
    times, outs, sums = channel()
    tilted = [volt + (0.6e-3 * (t - 1.9e-6) / 100e-9 if 1.9e-6 <= t <= 2e-6 else 0.0)
              for t, volt in zip(times, outs)]
    with pytest.raises(WaveformError):
        step_post.full_scale(times, tilted, 2e-6)


def test_sparse_rest_fails():
    times = [k * 60e-9 for k in range(200)]
    with pytest.raises(WaveformError):
        step_post.full_scale(times, [REST_OUT] * len(times), 2.04e-6)


def test_sum_still_ringing_fails():
    times, outs, sums = channel(({"overshoot": 0.97}, {}, {}))
    with pytest.raises(WaveformError):
        step_post.overshoot(times, sums, 2e-6, 6e-6)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def replace_line(text, number, line):
    lines = text.splitlines(keepends=True)
    lines[number] = line
    return "".join(lines)


@pytest.mark.parametrize("line", [" 5.0000000000e-06  0.905  5.0000000000e-06  0.58x \n",
                                  " 5.0000000000e-06  0.905  5.0000000000e-06 \n",
                                  " 5.0000000000e-06  nan  5.0000000000e-06  0.58 \n",
                                  " 5.0000000000e-06  0.905  5.0010000000e-06  0.58 \n",
                                  " 4.0000000000e-06  0.905  4.0000000000e-06  0.58 \n"])
def test_bad_line_fails(tmp_path, line):
    # Garbled, short, not finite, time columns that differ, time running back.
    times, outs, sums = channel()
    text = replace_line(as_wrdata(times, outs, sums), 5000, line)
    (tmp_path / "step_wave.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 5001" in result.stderr


def test_window_not_covered_fails(tmp_path):
    (tmp_path / "step_wave.txt").write_text(as_wrdata(*channel(stop=21e-6)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover" in result.stderr


@pytest.mark.parametrize("change", [("--steps", "2u,10u"), ("--entry", "dark"), ("--names", "tenth,tenth,milliamp"),
                                    ("--ends", "6u,9u,22u"), ("--steps", "2u,10x,18u")])
def test_bad_arguments_fail(tmp_path, change):
    (tmp_path / "step_wave.txt").write_text(as_wrdata(*channel()))
    arguments = list(ARGUMENTS)
    arguments[arguments.index(change[0]) + 1] = change[1]
    result = run_script(tmp_path, arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_short_file_fails(tmp_path):
    text = as_wrdata(*channel())
    (tmp_path / "step_wave.txt").write_text("".join(text.splitlines(keepends=True)[:5]))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
