import math
import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MINIMUM_POINTS = 10


class WaveformError(Exception):
    pass


def seconds(text):
    text = text.strip()
    scale = SUFFIX.get(text[-1:], 1.0)
    number = text[:-1] if text[-1:] in SUFFIX else text
    try:
        value = float(number) * scale
    except ValueError:
        raise WaveformError(f"not a time: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise WaveformError(f"not a time: {text!r}")
    return value


def windows(starts_text, ends_text, names_text):
    """(name, start, end) of each window, from the comma-separated arguments."""
    starts = [seconds(text) for text in starts_text.split(",")]
    ends = [seconds(text) for text in ends_text.split(",")]
    names = [name.strip() for name in names_text.split(",")]
    if not (len(starts) == len(ends) == len(names)):
        raise WaveformError("the times, ends and names differ in count")
    for name in names:
        if not re.fullmatch(r"\w+", name):
            raise WaveformError(f"not a figure name: {name!r}")
    if len(set(names)) != len(names):
        raise WaveformError("a name is given twice")
    for name, start, end in zip(names, starts, ends):
        if end <= start:
            raise WaveformError(f"{name}: the window ends before it starts")
    return list(zip(names, starts, ends))


def parse_columns(text, vectors, increasing=False):
    """The first column and each vector of a wrdata file, which repeats the first column before
    every vector; the lines must be whole and finite, and with increasing the first column must
    rise from line to line."""
    firsts = []
    columns = [[] for _ in range(vectors)]
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise WaveformError(f"line {number}: expected {2 * vectors} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"line {number}: not finite: {line.strip()!r}")
        if any(values[2 * k] != values[0] for k in range(vectors)):
            raise WaveformError(f"line {number}: the time or sweep columns differ")
        if increasing and firsts and values[0] <= firsts[-1]:
            raise WaveformError(f"line {number}: time does not increase")
        firsts.append(values[0])
        for k in range(vectors):
            columns[k].append(values[2 * k + 1])
    return firsts, columns


def parse_wrdata(text, vectors):
    """Time and each vector of a wrdata file, with time increasing over at least MINIMUM_POINTS."""
    times, columns = parse_columns(text, vectors, increasing=True)
    if len(times) < MINIMUM_POINTS:
        raise WaveformError(f"only {len(times)} points")
    return times, columns


def read_wrdata(path, vectors):
    with open(path, encoding="ascii") as handle:
        return parse_wrdata(handle.read(), vectors)


def inside(times, start, end, minimum=2):
    """Indices of the points from start to end, which the waveform must cover."""
    if times[0] > start or times[-1] < end:
        raise WaveformError(f"the waveform does not cover {start:g} to {end:g} s")
    indices = [k for k, time in enumerate(times) if start <= time <= end]
    if len(indices) < minimum:
        raise WaveformError(f"fewer than {minimum} points from {start:g} to {end:g} s")
    return indices


def value_at(times, values, time):
    """Linear interpolation between the two points about time."""
    if time < times[0]:
        raise WaveformError(f"the waveform starts after {time:g} s")
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise WaveformError(f"the waveform ends before {time:g} s")
