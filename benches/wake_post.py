#!/usr/bin/env python3
import argparse
import os
import sys

from waveform import WaveformError, inside, read_wrdata, windows

DESCRIPTION = """\
Wake-ups, read from the wrdata file of v(out) v(pd) in $SIGNOFF_DIR. For each wake-up the
lowest out and sum from the rise of enable to the end of its window, and the lowest of each
over the wake-ups."""


def all_figures(times, outs, sums, events):
    figures = {}
    lows = []
    for name, start, end in events:
        indices = inside(times, start, end)
        out_low = min(outs[k] for k in indices)
        sum_low = min(sums[k] for k in indices)
        figures[f"out_low_{name}_v"] = out_low
        figures[f"sum_low_{name}_v"] = sum_low
        lows.append((out_low, sum_low))

    # WORST WAKE-UP
    figures["out_low_v"] = min(out_low for out_low, _ in lows)
    figures["sum_low_v"] = min(sum_low for _, sum_low in lows)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--file", required=True, help="wrdata file of v(out) v(pd)")
    parser.add_argument("--events", required=True, help="rise of enable for each wake-up, comma separated")
    parser.add_argument("--ends", required=True, help="end of each wake-up's window")
    parser.add_argument("--names", required=True, help="figure name of each wake-up")
    args = parser.parse_args(argv[1:])
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(directory, args.file)
    try:
        events = windows(args.events, args.ends, args.names)
        times, (outs, sums) = read_wrdata(path, vectors=2)
        figures = all_figures(times, outs, sums, events)
    except (OSError, UnicodeDecodeError, WaveformError) as error:
        print(f"wake_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
