#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import io
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CURVES_CONFIG = "curves/mpd_tia_curves.toml"
SIGNOFF_CONFIG = "signoff/mpd_tia.toml"
CORNERS = ("tt", "slow", "fast")
CPDS = ("1.5p", "3p")
SAMPLES = 30
FULL_SCALE_A = 28e-6
NOISE_LIMIT_NA = 2.5
OFFSET_LIMIT_MV = 0.4
STATISTICS_COLUMNS = ("corner", "offset_untrimmed_mv", "code", "offset_trimmed_mv")
FIGURES = ("transimpedance", "noise", "dc", "trim", "statistics", "density", "entry", "wake")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
EXTRACTED_MARK = "* mpd_core, extracted by Magic"

# The step into 1 mA and the wake-ups with light, as benches/step.sp and wake_light.sp drive
# them (the windows of their rows in signoff/mpd_tia.toml).
ENTRY_STEP_S = 9e-6
ENTRY_WINDOW_S = (-0.05e-6, 0.35e-6)
WAKE_RISES_S = (("dark", 1e-6), ("full scale", 7e-6), ("1 mA", 13e-6))
WAKE_WINDOW_S = (-0.2e-6, 3e-6)
RANGES = (("low", 0), ("high", 1))

sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

spec = importlib.util.spec_from_file_location("dc_post", ROOT / "benches" / "dc_post.py")
dc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_post)


class CurveError(Exception):
    pass


# READING RUN DATA

def read_columns(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CurveError("empty data file")
    if lines[0] != list(names):
        raise CurveError(f"expected columns {' '.join(names)}, got {' '.join(lines[0])}")
    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise CurveError(f"line {number}: expected {len(names)} columns, got {len(fields)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise CurveError(f"line {number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"line {number}: not finite: {field!r}")
            column.append(value)
    if len(columns[0]) < 10:
        raise CurveError(f"only {len(columns[0])} points")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise CurveError("the sweep is not in increasing order")
    return columns


def read_figures(text, names):
    """Figures printed as 'name = value', each expected exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise CurveError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CurveError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise CurveError(f"{name} is {value}")
        figures[name] = number
    absent = [name for name in names if name not in figures]
    if absent:
        raise CurveError("missing figures: " + ", ".join(absent))
    return figures


def run_view(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"{cells} is missing")
    return "extracted core" if EXTRACTED_MARK in cells.read_text() else "schematic"


def common_view(folders):
    views = {run_view(folder) for folder in folders}
    if len(views) != 1:
        raise CurveError("runs of one curve mix views: " + ", ".join(sorted(views)))
    return views.pop()


def same_sweep(sweeps):
    first = sweeps[0]
    for other in sweeps[1:]:
        if len(other) != len(first) or any(abs(a - b) > 1e-9 * abs(a) for a, b in zip(first, other)):
            raise CurveError("the runs do not share one sweep")
    return first


# MEASUREMENTS

def bandwidth_hz(frequency, magnitude):
    """First falling -3 dB crossing against the first point, interpolated on log axes."""
    target = magnitude[0] / math.sqrt(2)
    for k in range(1, len(frequency)):
        if magnitude[k] < target:
            low, high = magnitude[k - 1], magnitude[k]
            share = (math.log(low) - math.log(target)) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    return None


def integrated_noise(frequency, density):
    """Running integral of density^2, rms, with each interval taken as a power law as ngspice does."""
    if any(value <= 0 for value in density):
        raise CurveError("noise density must be positive")
    total = 0.0
    running = [0.0]
    for k in range(1, len(frequency)):
        f1, f2 = frequency[k - 1], frequency[k]
        s1, s2 = density[k - 1] ** 2, density[k] ** 2
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
        running.append(math.sqrt(total))
    return running


def nonlinearity(currents, volts, full_scale=FULL_SCALE_A):
    """Deviation from the least-squares line over 0 to full scale, in % of the line's span."""
    edge = full_scale * (1 + 1e-9)
    if currents[0] > full_scale * 1e-3 or currents[-1] < full_scale * (1 - 1e-9):
        raise CurveError("the sweep does not cover 0 to full scale")
    inside = [k for k, current in enumerate(currents) if current <= edge]
    slope, offset = dc_post.fit_line([currents[k] for k in inside], [volts[k] for k in inside])
    span = slope * full_scale
    if abs(span) < 1e-6:
        raise CurveError("the output does not move")
    return ([currents[k] for k in inside],
            [volts[k] for k in inside],
            [100 * (volts[k] - offset - slope * currents[k]) / abs(span) for k in inside])


def worst(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise CurveError("no values")
    return max(values, key=abs)


def limit_density(densities, noise, limit=NOISE_LIMIT_NA):
    """Density at which the integrated noise reaches the limit.

    Noise powers add, so noise^2 is interpolated against density^2. None when
    the sweep stays under the limit.
    """
    if len(densities) != len(noise) or len(densities) < 2:
        raise CurveError("a density sweep needs two points or more")
    if any(b <= a for a, b in zip(densities, densities[1:])):
        raise CurveError("densities are not increasing")
    if noise[0] >= limit:
        return 0.0
    for k in range(1, len(densities)):
        if noise[k] >= limit:
            d1, d2 = densities[k - 1] ** 2, densities[k] ** 2
            n1, n2 = noise[k - 1] ** 2, noise[k] ** 2
            return math.sqrt(d1 + (limit ** 2 - n1) * (d2 - d1) / (n2 - n1))
    return None


def read_density_table(text):
    rows = {}
    reader = csv.reader(line for line in text.splitlines() if line.strip() and not line.startswith("#"))
    header = next(reader, None)
    expected = ["source", "density_nv_rthz", "in_rms_na_cpd_1p5", "in_rms_na_cpd_3"]
    if header != expected:
        raise CurveError(f"expected columns {','.join(expected)}, got {header}")
    for fields in reader:
        if len(fields) != 4 or fields[0] not in ("vref", "vdd"):
            raise CurveError(f"garbled line: {','.join(fields)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise CurveError(f"not a number in: {','.join(fields)}") from None
        rows.setdefault(fields[0], []).append(values)
    for source in ("vref", "vdd"):
        if len(rows.get(source, [])) < 2:
            raise CurveError(f"fewer than two {source} densities")
    return rows


def read_statistics(text):
    """Offsets of the trim record by corner, checked line by line."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(lines)))
    if reader.fieldnames is None or sorted(reader.fieldnames) != sorted(STATISTICS_COLUMNS):
        raise CurveError(f"expected columns {','.join(STATISTICS_COLUMNS)}, got {reader.fieldnames}")
    record = {}
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise CurveError(f"line {number}: wrong number of fields")
        try:
            untrimmed = float(row["offset_untrimmed_mv"])
            trimmed = float(row["offset_trimmed_mv"])
            code = int(row["code"])
        except ValueError:
            raise CurveError(f"line {number}: not a number") from None
        if not (math.isfinite(untrimmed) and math.isfinite(trimmed)):
            raise CurveError(f"line {number}: not finite")
        if not 0 <= code < 64:
            raise CurveError(f"line {number}: code {code} outside 0 to 63")
        record.setdefault(row["corner"], []).append((untrimmed, code, trimmed))
    if not record:
        raise CurveError("no offsets")
    return record


def summarize_statistics(record, limit=OFFSET_LIMIT_MV):
    return {corner: {"count": len(rows),
                     "worst_mv": worst([row[2] for row in rows]),
                     "outside": sum(1 for row in rows if abs(row[2]) > limit)}
            for corner, rows in record.items()}


def histogram_edges(values, step=0.05, least=0.5):
    """Bin edges a step apart, covering every value and at least -least to +least."""
    low = min(-least, math.floor(min(values) / step) * step)
    high = max(least, math.ceil(max(values) / step) * step)
    if high <= max(values):
        high += step
    count = round((high - low) / step)
    return [low + k * step for k in range(count + 1)]


def read_trim_sample(text):
    figures = read_figures(text, ("offset_untrimmed_mv", "offset_trimmed_mv", "range_margin_mv", "code"))
    return figures["offset_untrimmed_mv"], figures["offset_trimmed_mv"], int(round(figures["code"]))


# RUNS

def aligned(times, columns, event, window):
    """The points from event + window[0] to event + window[1], with time from the event in us."""
    try:
        indices = waveform.inside(times, event + window[0], event + window[1], minimum=10)
    except waveform.WaveformError as error:
        raise CurveError(str(error)) from None
    return ([(times[k] - event) * 1e6 for k in indices],
            [[column[k] for k in indices] for column in columns])


def read_wave(path):
    """Time, out and sum of a step or wake record (wrdata of v(out) and v(pd))."""
    try:
        return waveform.read_wrdata(path, vectors=2)
    except (OSError, UnicodeDecodeError, waveform.WaveformError) as error:
        raise CurveError(f"{path}: {error}") from None


def simulate(command, jobs):
    """Run signoff sim; a missed row (exit 1) still leaves its data, anything else stops."""
    command = [relative(part) for part in command] + ["-j", str(jobs)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode not in (0, 1):
        raise CurveError(f"{' '.join(command)} exited {result.returncode}:\n{result.stderr}")
    return " ".join(command)


def relative(part):
    if isinstance(part, pathlib.Path):
        return str(part.relative_to(ROOT)) if part.is_relative_to(ROOT) else str(part)
    return part


def write_csv(path, source, header, rows):
    with open(path, "w", encoding="ascii", newline="") as handle:
        handle.write(f"# Generated by scripts/datasheet_curves.py from {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)


# CURVES

def transimpedance(out, build, jobs):
    folder = build / "transimpedance"
    command = simulate(["signoff", "sim", CURVES_CONFIG, "ac_curve", "--corner", ",".join(CORNERS),
                        "--at", "cpd=" + ",".join(CPDS), "--out", folder], jobs)
    runs = [(corner, cpd, folder / "spec" / "ac_curve" / f"{corner}_cpd_{cpd}") for corner in CORNERS for cpd in CPDS]
    data = {}
    for corner, cpd, run in runs:
        data[corner, cpd] = read_columns((run / "ac_curve.txt").read_text(), ("frequency", "z_kohm", "z_deg"))
    frequency = same_sweep([columns[0] for columns in data.values()])
    view = common_view([run for _, _, run in runs])

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, cpd, _ in runs:
        magnitude = data[corner, cpd][1]
        bandwidth = bandwidth_hz(frequency, magnitude)
        if bandwidth is None:
            raise CurveError(f"{corner} {cpd}: the response never falls 3 dB")
        label = f"{corner}, {cpd[:-1]} pF: {bandwidth / 1e6:.2f} MHz"
        axis.semilogx(frequency, magnitude, color=CORNER_COLOURS[corner],
                      linestyle="-" if cpd == CPDS[0] else "--", label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (kOhm)")
    axis.set_title(f"Transimpedance against frequency, {view}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(title="corner, Cpd: -3 dB", fontsize=8)
    save(figure, out / "transimpedance.png")

    header = ["frequency_hz"] + [f"z_kohm_{corner}_cpd_{cpd}" for corner, cpd, _ in runs]
    rows = [[f"{f:.6g}"] + [f"{data[corner, cpd][1][k]:.5f}" for corner, cpd, _ in runs]
            for k, f in enumerate(frequency)]
    write_csv(out / "transimpedance.csv", f"{command} ({view})", header, rows)


def noise(out, build, jobs):
    folder = build / "noise"
    command = simulate(["signoff", "sim", CURVES_CONFIG, "noise_curve", "--corner", ",".join(CORNERS),
                        "--at", "cpd=3p", "--out", folder], jobs)
    runs = [(corner, folder / "spec" / "noise_curve" / f"{corner}_cpd_3p") for corner in CORNERS]
    data = {}
    for corner, run in runs:
        frequency, density = read_columns((run / "noise_curve.txt").read_text(), ("frequency", "in_density"))
        running = integrated_noise(frequency, density)
        total = read_figures((run / "run.log").read_text(), ("in_rms_na",))["in_rms_na"]
        if abs(running[-1] * 1e9 - total) > 0.01 * total:
            raise CurveError(f"{corner}: integral {running[-1] * 1e9:.4f} nA against ngspice's {total:.4f} nA")
        data[corner] = (frequency, density, running)
    frequency = same_sweep([value[0] for value in data.values()])
    view = common_view([run for _, run in runs])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner, _ in runs:
        _, density, running = data[corner]
        top.loglog(frequency, [value * 1e12 for value in density], color=CORNER_COLOURS[corner], label=corner)
        bottom.semilogx(frequency, [value * 1e9 for value in running], color=CORNER_COLOURS[corner],
                        label=f"{corner}: {running[-1] * 1e9:.2f} nA")
    bottom.axhline(NOISE_LIMIT_NA, color="black", linestyle=":", label="limit 2.5 nA")
    top.set_yticks([0.5, 1, 2, 3, 5])
    top.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    top.yaxis.set_minor_formatter(NullFormatter())
    top.set_ylabel("Input noise (pA/rtHz)")
    top.set_title(f"Input current noise, Cpd 3 pF, {view}")
    bottom.set_ylabel("Integrated from 1 kHz (nA rms)")
    bottom.set_xlabel("Frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, out / "noise.png")

    header = ["frequency_hz"] + [f"{name}_{corner}" for corner, _ in runs for name in ("density_pa_rthz", "integral_na")]
    rows = [[f"{f:.6g}"] + [f"{data[corner][index][k] * scale:.5g}" for corner, _ in runs
                            for index, scale in ((1, 1e12), (2, 1e9))]
            for k, f in enumerate(frequency)]
    write_csv(out / "noise.csv", f"{command} ({view})", header, rows)


def dc(out, build, jobs):
    folder = build / "dc"
    command = simulate(["signoff", "sim", SIGNOFF_CONFIG, "dc", "--corner", ",".join(CORNERS),
                        "--out", folder], jobs)
    runs = [(corner, folder / "spec" / "dc" / corner) for corner in CORNERS]
    data = {}
    for corner, run in runs:
        try:
            currents, volts = dc_post.parse_transfer((run / "dc_transfer.txt").read_text())
        except dc_post.TransferError as error:
            raise CurveError(f"{corner}: {error}") from None
        data[corner] = nonlinearity(currents, volts)
    currents = same_sweep([value[0] for value in data.values()])
    view = common_view([run for _, run in runs])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner, _ in runs:
        _, volts, deviation = data[corner]
        top.plot([i * 1e6 for i in currents], volts, color=CORNER_COLOURS[corner], label=corner)
        bottom.plot([i * 1e6 for i in currents], deviation, color=CORNER_COLOURS[corner],
                    label=f"{corner}: worst {worst(deviation):+.4f} %")
    top.set_ylabel("Output (V)")
    top.set_title(f"DC transfer and nonlinearity, Cpd 3 pF, {view}")
    bottom.set_ylabel("Deviation from line (% FS)")
    bottom.set_xlabel("Photocurrent (uA)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, out / "dc_transfer.png")

    header = ["current_ua"] + [f"{name}_{corner}" for corner, _ in runs for name in ("out_v", "nonlinearity_pct")]
    rows = [[f"{i * 1e6:.2f}"] + [f"{data[corner][index][k]:.6g}" for corner, _ in runs for index in (1, 2)]
            for k, i in enumerate(currents)]
    write_csv(out / "dc_transfer.csv", f"{command} ({view})", header, rows)


def trim(out, build, jobs):
    folder = build / "trim"
    command = simulate(["signoff", "sim", SIGNOFF_CONFIG, "trim", "--corner", ",".join(CORNERS),
                        "--samples", str(SAMPLES), "--out", folder], jobs)
    data = {}
    folders = []
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            run = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
            try:
                data[corner, sample] = read_trim_sample((run / "command.log").read_text())
            except (OSError, CurveError) as error:
                raise CurveError(f"{corner} sample {sample}: {error}") from None
            folders.append(run)
    view = common_view(folders)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        untrimmed = [data[corner, sample][0] for sample in range(1, SAMPLES + 1)]
        trimmed = [data[corner, sample][1] for sample in range(1, SAMPLES + 1)]
        axis.scatter(untrimmed, trimmed, s=14, color=CORNER_COLOURS[corner],
                     label=f"{corner}: worst {worst(trimmed):+.3f} mV")
    for level in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axhline(level, color="black", linestyle=":")
    axis.set_xlabel("Untrimmed offset (mV)")
    axis.set_ylabel("Trimmed offset (mV)")
    axis.set_title(f"Offset before and after trim, {SAMPLES} mismatch samples, {view}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "trim_offsets.png")

    rows = [[corner, sample, f"{data[corner, sample][0]:.4f}", f"{data[corner, sample][1]:.4f}", data[corner, sample][2]]
            for corner in CORNERS for sample in range(1, SAMPLES + 1)]
    write_csv(out / "trim_offsets.csv", f"{command} ({view})",
              ["corner", "sample", "offset_untrimmed_mv", "offset_trimmed_mv", "code"], rows)


def statistics(out, path):
    record = read_statistics(path.read_text())
    summary = summarize_statistics(record)
    corners = [corner for corner in CORNERS if corner in record] + sorted(set(record) - set(CORNERS))
    edges = histogram_edges([row[2] for rows in record.values() for row in rows])

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    rows = []
    for corner in corners:
        values = [row[2] for row in record[corner]]
        counts, _, _ = axis.hist(values, bins=edges, histtype="step", color=CORNER_COLOURS.get(corner),
                                 label=f"{corner}: {summary[corner]['count']} offsets, worst {summary[corner]['worst_mv']:+.3f} mV")
        outside = summary[corner]["outside"]
        rows += [[corner, f"{low:.2f}", f"{high:.2f}", int(count)] for low, high, count in zip(edges, edges[1:], counts)]
        rows.append([corner, "outside", f"{OFFSET_LIMIT_MV}", outside])
    for level in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axvline(level, color="black", linestyle=":")
    axis.set_xlabel("Trimmed offset (mV)")
    axis.set_ylabel("Offsets per 0.05 mV bin")
    axis.set_title("Trimmed offset over the trim record, model")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "trim_statistics.png")
    write_csv(out / "trim_statistics_histogram.csv", f"{relative(path)} (model)",
              ["corner", "bin_low_mv", "bin_high_mv", "count"], rows)


def density(out, path):
    text = path.read_text()
    table = read_density_table(text)

    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.8), sharey=True)
    rows = []
    for axis, source, tolerated in ((axes[0], "vref", 10), (axes[1], "vdd", 100)):
        points = table[source]
        densities = [point[0] for point in points]
        for index, cpd, style in ((1, "1.5 pF", "o-"), (2, "3 pF", "s--")):
            values = [point[index] for point in points]
            reach = limit_density(densities, values)
            rows.append([source, cpd.replace(" pF", "p"), "" if reach is None else f"{reach:.1f}"])
            note = "beyond the sweep" if reach is None else f"2.5 nA at {reach:.0f} nV/rtHz"
            axis.plot(densities, values, style, color="tab:blue" if index == 1 else "tab:red",
                      label=f"Cpd {cpd}: {note}")
        axis.axhline(NOISE_LIMIT_NA, color="black", linestyle=":")
        axis.axvline(tolerated, color="gray", linestyle="-.", label=f"tolerated {tolerated} nV/rtHz")
        axis.set_xlabel(f"White noise on {source} (nV/rtHz)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("Integrated input noise (nA rms)")
    figure.suptitle("Input noise against reference and supply noise, fast, extracted core", fontsize=10)
    save(figure, out / "noise_vs_density.png")
    write_csv(out / "noise_limit_density.csv", relative(path),
              ["source", "cpd", "density_at_2p5_na_nv_rthz"], rows)


def entry(out, build, jobs):
    folder = build / "entry"
    command = simulate(["signoff", "sim", SIGNOFF_CONFIG, "step", "--corner", "tt", "--out", folder], jobs)
    runs = [(name, high, cpd, folder / "spec" / "step" / f"tt_cpd_{cpd}_high_{high}")
            for name, high in RANGES for cpd in CPDS]
    view = common_view([run for _, _, _, run in runs])

    figure, axes = plt.subplots(2, 2, figsize=(7.6, 5.4), sharex=True)
    for column, (name, high) in enumerate(RANGES):
        for _, _, cpd, run in [r for r in runs if r[1] == high]:
            times, columns = read_wave(run / "step_wave.txt")
            offsets, (outs, sums) = aligned(times, columns, ENTRY_STEP_S, ENTRY_WINDOW_S)
            style = "-" if cpd == CPDS[0] else "--"
            axes[0, column].plot(offsets, outs, style, color="tab:blue", label=f"{cpd[:-1]} pF")
            axes[1, column].plot(offsets, sums, style, color="tab:red", label=f"{cpd[:-1]} pF")
        axes[0, column].set_title(f"{name} range", fontsize=9)
        axes[1, column].set_xlabel("Time from the step (us)")
        axes[1, column].axhline(-0.3, color="black", linestyle=":")
    axes[0, 0].set_ylabel("out (V)")
    axes[1, 0].set_ylabel("sum (V)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Step from full scale to 1 mA in 5 ns, tt, {view}", fontsize=10)
    save(figure, out / "overload_entry.png")
    print(f"overload_entry.png from {command} ({view})")


def wake(out, build, jobs):
    folder = build / "wake"
    command = simulate(["signoff", "sim", SIGNOFF_CONFIG, "wake_light", "--corner", "tt", "--out", folder], jobs)
    runs = [(name, high, folder / "spec" / "wake_light" / f"tt_cpd_1.5p_high_{high}") for name, high in RANGES]
    view = common_view([run for _, _, run in runs])

    figure, axes = plt.subplots(2, 2, figsize=(7.6, 5.4), sharex=True)
    colours = ("tab:gray", "tab:blue", "tab:red")
    for column, (name, _, run) in enumerate(runs):
        times, columns = read_wave(run / "wake_wave.txt")
        for (light, rise), colour in zip(WAKE_RISES_S, colours):
            offsets, (outs, sums) = aligned(times, columns, rise, WAKE_WINDOW_S)
            axes[0, column].plot(offsets, outs, color=colour, label=light)
            axes[1, column].plot(offsets, sums, color=colour, label=light)
        axes[0, column].set_title(f"{name} range", fontsize=9)
        axes[1, column].set_xlabel("Time from the rise of enable (us)")
        axes[1, column].axhline(-0.3, color="black", linestyle=":")
        axes[0, column].axhline(-0.1, color="black", linestyle=":")
    axes[0, 0].set_ylabel("out (V)")
    axes[1, 0].set_ylabel("sum (V)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Wake-up with light, 1.5 pF, tt, {view}", fontsize=10)
    save(figure, out / "wake_light.png")
    print(f"wake_light.png from {command} ({view})")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--figure", action="append", choices=FIGURES,
                        help="make only these figures (repeatable); all by default")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--statistics", type=pathlib.Path, default=ROOT / "doc" / "trim_statistics.csv")
    parser.add_argument("--density", type=pathlib.Path, default=ROOT / "doc" / "noise_vs_density.csv")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.out, args.build = args.out.resolve(), args.build.resolve()
    chosen = args.figure or list(FIGURES)

    # INPUTS FIRST
    # Missing files stop the script before the long runs start.
    for name, path in (("statistics", args.statistics), ("density", args.density)):
        if name in chosen and not path.is_file():
            print(f"datasheet_curves: {path} is missing, so the {name} figure can't be made", file=sys.stderr)
            return 1

    args.out.mkdir(parents=True, exist_ok=True)
    args.build.mkdir(parents=True, exist_ok=True)
    makers = {
        "transimpedance": lambda: transimpedance(args.out, args.build, args.jobs),
        "noise": lambda: noise(args.out, args.build, args.jobs),
        "dc": lambda: dc(args.out, args.build, args.jobs),
        "trim": lambda: trim(args.out, args.build, args.jobs),
        "statistics": lambda: statistics(args.out, args.statistics),
        "density": lambda: density(args.out, args.density),
        "entry": lambda: entry(args.out, args.build, args.jobs),
        "wake": lambda: wake(args.out, args.build, args.jobs),
    }
    for name in FIGURES:
        if name not in chosen:
            continue
        try:
            makers[name]()
        except (OSError, CurveError) as error:
            print(f"datasheet_curves: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
