#!/usr/bin/env python3
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

TOLERANCE_V = 1e-3
FINAL_WINDOW_S = 1e-6


class SettleError(Exception):
    pass


def seconds(text):
    try:
        return waveform.seconds(text)
    except waveform.WaveformError as error:
        raise SettleError(str(error)) from None


def parse_waveform(text):
    times = []
    volts = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SettleError(f"line {number}: expected two columns, got {len(fields)}")
        try:
            time, volt = float(fields[0]), float(fields[1])
        except ValueError:
            raise SettleError(f"line {number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise SettleError(f"line {number}: not finite: {line.strip()!r}")
        if times and time < times[-1]:
            raise SettleError(f"line {number}: time runs backwards")
        times.append(time)
        volts.append(volt)
    if len(times) < 10:
        raise SettleError(f"only {len(times)} points")
    return times, volts


def final_level(times, volts, end, window=FINAL_WINDOW_S, tolerance=TOLERANCE_V):
    """Mean over the window before end; the output must already sit still there."""
    inside = [v for t, v in zip(times, volts) if end - window <= t <= end]
    if len(inside) < 3:
        raise SettleError(f"fewer than 3 points in the {window:g} s before {end:g} s")
    level = sum(inside) / len(inside)
    spread = max(abs(v - level) for v in inside)
    if spread > tolerance / 2:
        raise SettleError(f"still moving by {spread * 1e3:.3f} mV before {end:g} s")
    return level


def settle_time(times, volts, event, end, tolerance=TOLERANCE_V):
    """Time from event to the last exit from the band of tolerance about the final level."""
    if times[0] > event or times[-1] < end or end <= event:
        raise SettleError(f"the waveform does not cover {event:g} to {end:g} s")
    level = final_level(times, volts, end, tolerance=tolerance)
    inside = [k for k, t in enumerate(times) if event <= t <= end]
    outside = [k for k in inside if abs(volts[k] - level) > tolerance]
    if not outside:
        return 0.0
    k = outside[-1]
    before = abs(volts[k] - level) - tolerance
    after = abs(volts[k + 1] - level) - tolerance
    share = before / (before - after)
    return times[k] + share * (times[k + 1] - times[k]) - event


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", required=True)
    parser.add_argument("--events", required=True, help="times of the changes, comma separated")
    parser.add_argument("--ends", required=True, help="end of each change's window")
    parser.add_argument("--names", required=True, help="figure name of each change")
    parser.add_argument("--worst", required=True, help="figure name of the longest")
    args = parser.parse_args(argv[1:])
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(directory, args.file)
    try:
        events = [seconds(text) for text in args.events.split(",")]
        ends = [seconds(text) for text in args.ends.split(",")]
        names = args.names.split(",")
        if not (len(events) == len(ends) == len(names)):
            raise SettleError("events, ends and names differ in count")
        with open(path, encoding="ascii") as handle:
            times, volts = parse_waveform(handle.read())
        figures = {name: 1e6 * settle_time(times, volts, event, end)
                   for name, event, end in zip(names, events, ends)}
    except (OSError, UnicodeDecodeError, SettleError) as error:
        print(f"settle_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"{args.worst} = {max(figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
