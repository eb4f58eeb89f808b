#!/usr/bin/env python3
import argparse
import os
import sys

from waveform import WaveformError, inside, read_wrdata, value_at, windows

REST_SPAN_S = 100e-9
REST_SPREAD_V = 0.5e-3
EDGE_MARGIN_V = 1e-3
SETTLED_SPAN_S = 0.5e-6
SETTLED_SPREAD_V = 1e-3
LEAST_MOVE_V = 0.5e-3

DESCRIPTION = """\
Overload steps from full scale, read from the wrdata file of v(out) v(pd) in $SIGNOFF_DIR.
For each step the full-scale reference is the mean of out over the 100 ns before the step,
less 1 mV, and out must be still there (spread under 0.5 mV). below_NAME_ns is the time from
the step to the window's end in which out is below that reference, with crossings
interpolated, and out must be back above it at the end. overshoot_NAME_pct is the highest
excursion of sum above its settled level after its lowest point, in percent of settled
level less lowest. The settled level is the mean of sum over the last 0.5 us of the window
(spread under 1 mV). Where sum moves less than 0.5 mV (settled level less lowest), the
overshoot is given as 0. entry_ns and entry_sum_v are below_NAME_ns and sum_low_NAME_v of
the --entry step, and overshoot_pct, out_low_v and sum_low_v the worst over the steps."""


def steady_level(times, values, start, end, spread):
    """Mean from start to end, where the trace must sit still."""
    indices = inside(times, start, end, minimum=3)
    level = sum(values[k] for k in indices) / len(indices)
    moved = max(values[k] for k in indices) - min(values[k] for k in indices)
    if moved >= spread:
        raise WaveformError(f"moves by {moved * 1e3:.3f} mV from {start:g} to {end:g} s")
    return level


def full_scale(times, outs, step):
    return steady_level(times, outs, step - REST_SPAN_S, step, REST_SPREAD_V) - EDGE_MARGIN_V


def time_below(times, outs, start, end, reference):
    """Total time from start to end with out under the reference, on straight lines between points."""
    indices = inside(times, start, end)
    points = [(start, value_at(times, outs, start))]
    points += [(times[k], outs[k]) for k in indices if start < times[k] < end]
    points.append((end, value_at(times, outs, end)))
    if points[-1][1] < reference:
        raise WaveformError(f"out is still below {reference:.6g} V at {end:g} s")
    total = 0.0
    for (time0, volt0), (time1, volt1) in zip(points, points[1:]):
        over0, over1 = volt0 - reference, volt1 - reference
        if over0 < 0 and over1 < 0:
            total += time1 - time0
        elif over0 < 0:
            total += (time1 - time0) * over0 / (over0 - over1)
        elif over1 < 0:
            total += (time1 - time0) * over1 / (over1 - over0)
    return total


def overshoot(times, sums, start, end):
    """Highest swing of sum above its settled level after its lowest point, in percent of the dip."""
    if end - SETTLED_SPAN_S < start:
        raise WaveformError(f"the window from {start:g} s is shorter than {SETTLED_SPAN_S:g} s")
    settled = steady_level(times, sums, end - SETTLED_SPAN_S, end, SETTLED_SPREAD_V)
    indices = inside(times, start, end)
    lowest_index = min(indices, key=lambda k: sums[k])
    depth = settled - sums[lowest_index]
    if depth < LEAST_MOVE_V:
        return 0.0
    above = max([0.0] + [sums[k] - settled for k in indices if k > lowest_index])
    return 100 * above / depth


def measure_step(times, outs, sums, start, end):
    reference = full_scale(times, outs, start)
    indices = inside(times, start, end)
    return {
        "full_scale": reference,
        "out_low": min(outs[k] for k in indices),
        "sum_low": min(sums[k] for k in indices),
        "below_ns": 1e9 * time_below(times, outs, start, end, reference),
        "overshoot_pct": overshoot(times, sums, start, end),
    }


def all_figures(times, outs, sums, steps, entry):
    if entry not in [name for name, _, _ in steps]:
        raise WaveformError(f"the entry step {entry!r} is not among the names")
    figures = {}
    measured = {}
    for name, start, end in steps:
        step = measure_step(times, outs, sums, start, end)
        measured[name] = step
        figures[f"full_scale_{name}_v"] = step["full_scale"]
        figures[f"out_low_{name}_v"] = step["out_low"]
        figures[f"sum_low_{name}_v"] = step["sum_low"]
        figures[f"below_{name}_ns"] = step["below_ns"]
        figures[f"overshoot_{name}_pct"] = step["overshoot_pct"]

    # ENTRY AND WORST STEP
    figures["entry_ns"] = measured[entry]["below_ns"]
    figures["entry_sum_v"] = measured[entry]["sum_low"]
    figures["overshoot_pct"] = max(step["overshoot_pct"] for step in measured.values())
    figures["out_low_v"] = min(step["out_low"] for step in measured.values())
    figures["sum_low_v"] = min(step["sum_low"] for step in measured.values())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--file", required=True, help="wrdata file of v(out) v(pd)")
    parser.add_argument("--steps", required=True, help="start of each step, comma separated")
    parser.add_argument("--ends", required=True, help="end of each step's window")
    parser.add_argument("--names", required=True, help="figure name of each step")
    parser.add_argument("--entry", required=True, help="name of the step that gives entry_ns")
    args = parser.parse_args(argv[1:])
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(directory, args.file)
    try:
        steps = windows(args.steps, args.ends, args.names)
        times, (outs, sums) = read_wrdata(path, vectors=2)
        figures = all_figures(times, outs, sums, steps, args.entry)
    except (OSError, UnicodeDecodeError, WaveformError) as error:
        print(f"step_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
