#!/usr/bin/env python3

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

FULL_SCALE_A = 28e-6
FULL_SCALE_HIGH_A = 280e-6
RANGE_RATIO = 0.1
TOLERANCE_FS = 0.002
HEADROOM_FROM = 1.1
DATA_FILE = "dc_transfer.txt"
HIGH_FILE = "dc_transfer_high.txt"
OVERLOAD_FILE = "dc_overload.txt"
OVERLOAD_HIGH_FILE = "dc_overload_high.txt"


class TransferError(Exception):
    pass


def parse_columns(text, vectors=1):
    """The sweep and each vector of a wrdata file, which repeats the sweep before every vector."""
    try:
        return waveform.parse_columns(text, vectors)
    except waveform.WaveformError as error:
        raise TransferError(str(error)) from None


def parse_transfer(text):
    currents, (volts,) = parse_columns(text)
    return currents, volts


def fit_line(currents, volts):
    count = len(currents)
    mean_i = sum(currents) / count
    mean_v = sum(volts) / count
    sxx = sum((i - mean_i) ** 2 for i in currents)
    sxy = sum((i - mean_i) * (v - mean_v) for i, v in zip(currents, volts))
    slope = sxy / sxx
    return slope, mean_v - slope * mean_i


def measure(currents, volts, full_scale=FULL_SCALE_A, tolerance=TOLERANCE_FS):
    if len(currents) < 10:
        raise TransferError(f"only {len(currents)} points")
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise TransferError("the sweep is not in increasing current")

    # FIT OVER FULL SCALE
    # A small margin keeps the point at exactly full scale in spite of rounding.
    edge = full_scale * (1 + 1e-9)
    if currents[0] > full_scale * 1e-3 or currents[-1] < full_scale * (1 - 1e-9):
        raise TransferError("the sweep does not cover 0 to full scale")
    inside = [k for k, i in enumerate(currents) if i <= edge]
    slope, offset = fit_line([currents[k] for k in inside], [volts[k] for k in inside])
    span = slope * full_scale
    if span == 0:
        raise TransferError("the output does not move")
    deviation = [v - (offset + slope * i) for i, v in zip(currents, volts)]
    worst = max(abs(deviation[k]) for k in inside)

    # SWING
    # The linear range is taken from zero current up to the first point that
    # leaves the line by more than the tolerance, interpolated between points.
    limit = tolerance * abs(span)
    first_out = next((k for k, d in enumerate(deviation) if abs(d) > limit), None)
    if first_out is None:
        raise TransferError("the output never leaves the line, so the sweep must go further")
    if first_out == 0:
        raise TransferError("the first point is already off the line")
    inner, outer = abs(deviation[first_out - 1]), abs(deviation[first_out])
    share = (limit - inner) / (outer - inner)
    swing = volts[first_out - 1] + share * (volts[first_out] - volts[first_out - 1])

    return {
        "transimpedance_kohm": slope / 1e3,
        "nonlinearity_pct": 100 * worst / abs(span),
        "swing_v": swing,
    }


def level_at(currents, volts, target):
    """Output at one photocurrent, interpolated between the two points about it."""
    for k in range(1, len(currents)):
        if currents[k - 1] <= target <= currents[k]:
            share = (target - currents[k - 1]) / (currents[k] - currents[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    raise TransferError(f"the sweep does not reach {target:g} A")


def overload(currents, volts, sums, full_scale, full_scale_level, top=1e-3):
    """How far the output stays above its full-scale level past full scale, and the lowest sum."""
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise TransferError("the overload sweep is not in increasing current")
    if currents[-1] < top * (1 - 1e-9):
        raise TransferError(f"the overload sweep stops at {currents[-1]:g} A, short of {top:g} A")
    beyond = [k for k, i in enumerate(currents) if i > full_scale * (1 + 1e-9)]
    if not beyond:
        raise TransferError("the overload sweep has no point past full scale")
    lowest = min(volts[k] for k in beyond)

    # HEADROOM FROM 1.1 TIMES FULL SCALE
    # The first sweep step past full scale only shows the slope there, so the
    # clamp's own margin is read from a tenth past full scale, that point interpolated.
    start = HEADROOM_FROM * full_scale
    clear = [volts[k] for k, i in enumerate(currents) if i > start]
    clear.append(level_at(currents, volts, start))
    return {
        "margin_mv": 1000 * (lowest - full_scale_level),
        "headroom_mv": 1000 * (min(clear) - full_scale_level),
        "sum_min_v": min(sums[k] for k in beyond),
    }


def read(directory, name):
    with open(os.path.join(directory, name), encoding="ascii") as handle:
        return handle.read()


def all_figures(directory):
    figures = {}
    for prefix, transfer, overload_file, full_scale in (
            ("", DATA_FILE, OVERLOAD_FILE, FULL_SCALE_A),
            ("high_", HIGH_FILE, OVERLOAD_HIGH_FILE, FULL_SCALE_HIGH_A)):
        currents, volts = parse_transfer(read(directory, transfer))
        line = measure(currents, volts, full_scale=full_scale)
        for name, value in line.items():
            figures[prefix + name] = value
        full_scale_level = level_at(currents, volts, full_scale)
        sweep, (outs, sums) = parse_columns(read(directory, overload_file), vectors=2)
        for name, value in overload(sweep, outs, sums, full_scale, full_scale_level).items():
            figures[f"overload_{prefix}{name}"] = value

    # RANGE RATIO
    # Rf2 is nine Rf units in parallel, so the high range is a tenth of the low one.
    figures["range_ratio_error_pct"] = 100 * (figures["high_transimpedance_kohm"]
                                              / figures["transimpedance_kohm"] / RANGE_RATIO - 1)

    # WORST RANGE
    figures["overload_margin_worst_mv"] = min(figures["overload_margin_mv"],
                                              figures["overload_high_margin_mv"])
    figures["overload_sum_worst_v"] = min(figures["overload_sum_min_v"],
                                          figures["overload_high_sum_min_v"])
    figures["overload_headroom_worst_mv"] = min(figures["overload_headroom_mv"],
                                                figures["overload_high_headroom_mv"])
    return figures


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.environ["SIGNOFF_DIR"]
    else:
        print("dc_post: no data folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = all_figures(path)
    except (OSError, UnicodeDecodeError, TransferError) as error:
        print(f"dc_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
