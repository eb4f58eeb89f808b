#!/usr/bin/env python3

import math
import os
import sys

FULL_SCALE_A = 28e-6
TOLERANCE_FS = 0.002
DATA_FILE = "dc_transfer.txt"


class TransferError(Exception):
    pass


def parse_transfer(text):
    currents = []
    volts = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TransferError(f"line {number}: expected two columns, got {len(fields)}")
        try:
            current, volt = float(fields[0]), float(fields[1])
        except ValueError:
            raise TransferError(f"line {number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(current) and math.isfinite(volt)):
            raise TransferError(f"line {number}: not finite: {line.strip()!r}")
        currents.append(current)
        volts.append(volt)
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


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DATA_FILE)
    else:
        print("dc_post: no data file and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
        figures = measure(*parse_transfer(text))
    except (OSError, UnicodeDecodeError, TransferError) as error:
        print(f"dc_post: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
