import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_curves", ROOT / "scripts" / "datasheet_curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)
CurveError = curves.CurveError


def log_sweep(start, stop, per_decade=50):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def as_wrdata(names, columns):
    lines = [" " + "  ".join(names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


# BANDWIDTH

def test_single_pole_bandwidth():
    frequency = log_sweep(1e3, 200e6)
    magnitude = [25 / math.sqrt(1 + (f / 3e6) ** 2) for f in frequency]
    assert curves.bandwidth_hz(frequency, magnitude) == pytest.approx(3e6, rel=2e-3)


def test_bandwidth_after_peaking_is_the_falling_crossing():
    # A second-order response with Q = 1 peaks by 1.25 dB; its -3 dB point is 1.272 f0.
    frequency = log_sweep(1e3, 200e6)
    f0 = 2e6

    def gain(f):
        x = f / f0
        return 25 / math.sqrt((1 - x * x) ** 2 + x * x)
    bandwidth = curves.bandwidth_hz(frequency, [gain(f) for f in frequency])
    assert bandwidth == pytest.approx(1.272 * f0, rel=3e-3)


def test_flat_response_has_no_bandwidth():
    frequency = log_sweep(1e3, 1e6)
    assert curves.bandwidth_hz(frequency, [25.0] * len(frequency)) is None


# INTEGRATED NOISE

def test_white_noise_integral():
    frequency = log_sweep(1e3, 2e6)
    running = curves.integrated_noise(frequency, [1e-12] * len(frequency))
    assert running[0] == 0
    assert running[-1] == pytest.approx(1e-12 * math.sqrt(frequency[-1] - 1e3), rel=1e-9, abs=0)


def test_flicker_noise_integral():
    frequency = log_sweep(1e3, 2e6)
    density = [math.sqrt(1e-21 / f) for f in frequency]
    running = curves.integrated_noise(frequency, density)
    assert running[-1] == pytest.approx(math.sqrt(1e-21 * math.log(frequency[-1] / 1e3)), rel=1e-9, abs=0)


def test_white_plus_flicker_integral():
    frequency = log_sweep(1e3, 2e6)
    density = [math.sqrt(1e-24 + 1e-21 / f) for f in frequency]
    expected = math.sqrt(1e-24 * (frequency[-1] - 1e3) + 1e-21 * math.log(frequency[-1] / 1e3))
    assert curves.integrated_noise(frequency, density)[-1] == pytest.approx(expected, rel=2e-3, abs=0)


def test_integral_grows_with_frequency():
    frequency = log_sweep(1e3, 2e6)
    running = curves.integrated_noise(frequency, [1e-12] * len(frequency))
    assert all(b > a for a, b in zip(running, running[1:]))


def test_zero_density_fails():
    with pytest.raises(CurveError):
        curves.integrated_noise([1e3, 2e3, 3e3], [1e-12, 0.0, 1e-12])


# NONLINEARITY

def parabola_sweep(curvature):
    currents = [k * 0.1e-6 for k in range(601)]
    return currents, [0.2 + 25e3 * i + curvature * i * i for i in currents]


@pytest.mark.parametrize("curvature", [2e6, -2e6])
def test_parabola_nonlinearity(curvature):
    # x^2 on 0..1 leaves its best line by +1/6 at the ends and -1/12 in the middle.
    currents, volts = parabola_sweep(curvature)
    kept, out, deviation = curves.nonlinearity(currents, volts)
    span = 25e3 * 28e-6 + curvature * 28e-6 ** 2
    end = 100 * curvature * 28e-6 ** 2 / 6 / abs(span)
    assert kept[-1] == pytest.approx(28e-6, rel=1e-9, abs=0)
    assert len(kept) == len(out) == len(deviation) == 281
    assert deviation[0] == pytest.approx(end, rel=0.02)
    assert deviation[-1] == pytest.approx(end, rel=0.02)
    assert deviation[140] == pytest.approx(-end / 2, rel=0.03)


def test_nonlinearity_agrees_with_dc_post():
    currents, volts = parabola_sweep(2e6)
    _, _, deviation = curves.nonlinearity(currents, volts)
    expected = curves.dc_post.measure(currents, [min(v, 1.0) for v in volts])["nonlinearity_pct"]
    assert abs(curves.worst(deviation)) == pytest.approx(expected, rel=1e-9)


def test_short_sweep_fails():
    currents = [k * 0.1e-6 for k in range(200)]
    with pytest.raises(CurveError):
        curves.nonlinearity(currents, [0.2 + 25e3 * i for i in currents])


def test_flat_output_fails():
    currents = [k * 0.1e-6 for k in range(300)]
    with pytest.raises(CurveError):
        curves.nonlinearity(currents, [0.2] * len(currents))


# WORST VALUE

@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], -0.3),
    ([0.2, -0.3, 0.1], -0.3),
    ([-0.1, 0.3], 0.3),
    ([0.3, -0.1], 0.3),
])
def test_worst_keeps_sign(values, expected):
    assert curves.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CurveError):
        curves.worst([])


# TOLERATED DENSITY

def test_limit_density_of_added_powers():
    slope = math.sqrt(2.5 ** 2 - 1.7 ** 2) / 21
    densities = [0, 5, 10, 20, 40]
    noise = [math.hypot(1.7, slope * d) for d in densities]
    assert curves.limit_density(densities, noise) == pytest.approx(21, rel=1e-9)


def test_limit_density_beyond_the_sweep():
    assert curves.limit_density([0, 100, 200], [1.7, 1.8, 2.0]) is None


def test_limit_density_from_the_recorded_sweep():
    table = curves.read_density_table((ROOT / "doc" / "noise_vs_density.csv").read_text())
    vref = table["vref"]
    reach = curves.limit_density([row[0] for row in vref], [row[2] for row in vref])
    assert 20 < reach < 40


def test_unordered_densities_fail():
    with pytest.raises(CurveError):
        curves.limit_density([0, 20, 10], [1.7, 2.6, 2.0])


def test_garbled_density_table_fails():
    text = "source,density_nv_rthz,in_rms_na_cpd_1p5,in_rms_na_cpd_3\nvref,0,1.689,1.768\nvref,5,1.728\n"
    with pytest.raises(CurveError):
        curves.read_density_table(text)


def test_density_table_without_vdd_fails():
    text = "source,density_nv_rthz,in_rms_na_cpd_1p5,in_rms_na_cpd_3\nvref,0,1.689,1.768\nvref,5,1.728,1.8\n"
    with pytest.raises(CurveError):
        curves.read_density_table(text)


# TRIM RECORD

def test_statistics_case():
    record = curves.read_statistics((CASES / "datasheet_trim_statistics.csv").read_text())
    summary = curves.summarize_statistics(record)
    assert summary["tt"] == {"count": 4, "worst_mv": -0.33, "outside": 0}
    assert summary["slow"] == {"count": 3, "worst_mv": 0.35, "outside": 0}
    assert summary["fast"] == {"count": 3, "worst_mv": -0.45, "outside": 2}


def test_statistics_columns_in_any_order():
    text = "offset_trimmed_mv,corner,code,offset_untrimmed_mv\n0.2,tt,31,1.0\n-0.1,tt,33,-1.0\n"
    record = curves.read_statistics(text)
    assert record["tt"] == [(1.0, 31, 0.2), (-1.0, 33, -0.1)]


def test_garbled_statistics_fail():
    with pytest.raises(CurveError):
        curves.read_statistics((CASES / "datasheet_trim_statistics_garbled.csv").read_text())


@pytest.mark.parametrize("text", [
    "",
    "corner,offset_untrimmed_mv,offset_trimmed_mv\ntt,0.1,0.0\n",
    "corner,offset_untrimmed_mv,code,offset_trimmed_mv\ntt,0.1,64,0.0\n",
    "corner,offset_untrimmed_mv,code,offset_trimmed_mv\ntt,0.1,30,nan\n",
    "corner,offset_untrimmed_mv,code,offset_trimmed_mv\n",
])
def test_bad_statistics_fail(text):
    with pytest.raises(CurveError):
        curves.read_statistics(text)


def test_statistics_figure(tmp_path):
    assert curves.main(["--figure", "statistics", "--out", str(tmp_path),
                        "--statistics", str(CASES / "datasheet_trim_statistics.csv")]) == 0
    assert (tmp_path / "trim_statistics.png").stat().st_size < 80_000
    lines = (tmp_path / "trim_statistics_histogram.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/datasheet_curves.py")
    binned = [line.split(",") for line in lines[2:] if ",outside," not in line]
    assert sum(int(fields[3]) for fields in binned) == 10
    assert "fast,outside,0.4,2" in lines


@pytest.mark.parametrize("values", [[-0.12, 0.93, 0.3], [0.93, -0.12, -1.31], [0.5, -0.5]])
def test_histogram_covers_every_value(values):
    edges = curves.histogram_edges(values)
    assert edges[0] <= -0.5 and edges[-1] >= 0.5
    assert edges[0] <= min(values) and max(values) < edges[-1]
    assert all(b - a == pytest.approx(0.05) for a, b in zip(edges, edges[1:]))


def test_missing_statistics_stop_the_script(tmp_path):
    assert curves.main(["--out", str(tmp_path), "--statistics", str(tmp_path / "absent.csv")]) == 1
    assert list(tmp_path.iterdir()) == []


def test_density_figure(tmp_path):
    assert curves.main(["--figure", "density", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "noise_vs_density.png").stat().st_size < 80_000
    rows = (tmp_path / "noise_limit_density.csv").read_text().splitlines()
    assert rows[1] == "source,cpd,density_at_2p5_na_nv_rthz"
    assert len(rows) == 6


# RUN OUTPUT

def test_trim_sample():
    untrimmed, trimmed, code = curves.read_trim_sample((CASES / "datasheet_trim_sample.log").read_text())
    assert (untrimmed, trimmed, code) == (0.4706, -0.0031, 30)


def test_trim_sample_without_code_fails():
    with pytest.raises(CurveError):
        curves.read_trim_sample((CASES / "datasheet_trim_sample_short.log").read_text())


def test_trim_sample_printed_twice_fails():
    text = (CASES / "datasheet_trim_sample.log").read_text() + "code = 31\n"
    with pytest.raises(CurveError):
        curves.read_trim_sample(text)


def test_wrdata_columns():
    frequency = log_sweep(1e3, 1e5)
    text = as_wrdata(["frequency", "in_density"], [frequency, [2e-12] * len(frequency)])
    columns = curves.read_columns(text, ("frequency", "in_density"))
    assert columns[0] == pytest.approx(frequency)
    assert columns[1] == pytest.approx([2e-12] * len(frequency), rel=1e-9, abs=0)


def test_garbled_wrdata_fails():
    with pytest.raises(CurveError):
        curves.read_columns((CASES / "datasheet_noise_garbled.txt").read_text(), ("frequency", "in_density"))


def test_wrong_wrdata_header_fails():
    frequency = log_sweep(1e3, 1e5)
    text = as_wrdata(["frequency", "z_kohm"], [frequency, [25.0] * len(frequency)])
    with pytest.raises(CurveError):
        curves.read_columns(text, ("frequency", "in_density"))


def test_falling_wrdata_sweep_fails():
    frequency = log_sweep(1e3, 1e5)[::-1]
    text = as_wrdata(["frequency", "in_density"], [frequency, [2e-12] * len(frequency)])
    with pytest.raises(CurveError):
        curves.read_columns(text, ("frequency", "in_density"))


def test_mismatched_sweeps_fail():
    with pytest.raises(CurveError):
        curves.same_sweep([[1.0, 2.0, 3.0], [1.0, 2.0, 3.1]])


def test_view_from_cells_file(tmp_path):
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    extracted.mkdir()
    schematic.mkdir()
    (extracted / "cells.spice").write_text("* The cells\n* mpd_core, extracted by Magic\n.subckt mpd_core a b\n")
    (schematic / "cells.spice").write_text("* The cells\n.subckt mpd_core a b\n")
    assert curves.common_view([extracted]) == "extracted core"
    assert curves.common_view([schematic]) == "schematic"
    with pytest.raises(CurveError):
        curves.common_view([extracted, schematic])
    with pytest.raises(CurveError):
        curves.common_view([tmp_path])


def test_missing_density_record_stops_the_script(tmp_path):
    assert curves.main(["--figure", "density", "--out", str(tmp_path / "out"),
                        "--density", str(tmp_path / "absent.csv")]) == 1


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert curves.main(["--figure", "dc", "--out", str(tmp_path / "out"),
                        "--build", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "out" / "dc_transfer.png").exists()


# OVERLOAD ENTRY AND WAKE-UP WAVEFORMS

def ramp_record(stop=10e-6, step=0.1e-6):
    times = [k * step for k in range(round(stop / step) + 1)]
    return times, [[time * 2 for time in times], [-time for time in times]]


def test_aligned_takes_the_window_about_the_event():
    times, columns = ramp_record()
    offsets, (doubled, negated) = curves.aligned(times, columns, 5e-6, (-1.05e-6, 2.05e-6))
    assert offsets[0] == pytest.approx(-1.0) and offsets[-1] == pytest.approx(2.0)
    assert len(offsets) == 31
    # the values keep their own column and sign: twice the time and minus the time
    assert doubled[0] == pytest.approx(8e-6) and negated[-1] == pytest.approx(-7e-6)


def test_aligned_fails_outside_the_record():
    times, columns = ramp_record()
    with pytest.raises(CurveError):
        curves.aligned(times, columns, 9.5e-6, (-1e-6, 2e-6))
    with pytest.raises(CurveError):
        curves.aligned(times, columns, 0.5e-6, (-1e-6, 2e-6))


def test_aligned_fails_on_a_window_that_ends_first():
    times, columns = ramp_record()
    with pytest.raises(CurveError):
        curves.aligned(times, columns, 5e-6, (2e-6, -1e-6))


def test_garbled_wave_record_fails(tmp_path):
    path = tmp_path / "step_wave.txt"
    path.write_text("".join(f" {k}e-7 0.9 {k}e-7 0.2\n" for k in range(20)).replace("0.9", "x", 1))
    with pytest.raises(CurveError):
        curves.read_wave(path)
    with pytest.raises(CurveError):
        curves.read_wave(tmp_path / "absent.txt")
