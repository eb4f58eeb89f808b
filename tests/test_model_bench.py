import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


# BANDWIDTH FROM A STEP
def first_order_step(corner_hz, sign=1.0, spacing=1e-9, length=20000, start=2000):
    times = np.arange(length) * spacing
    tau = 1 / (2 * math.pi * corner_hz)
    after = np.clip(times - times[start], 0, None)
    values = 0.2 + sign * 25e-3 * np.where(times >= times[start], 1 - np.exp(-after / tau), 0)
    return times, values


@pytest.mark.parametrize("corner", [2e6, 4e6])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bandwidth_of_first_order(corner, sign):
    # 3 dB down, as ac.sp measures, lies at sqrt(10^0.3 - 1) of the corner
    times, values = first_order_step(corner, sign)
    assert model.bandwidth_from_step(times, values) == pytest.approx(corner * math.sqrt(10 ** 0.3 - 1), rel=0.01)


def test_bandwidth_of_second_order():
    # Two equal real poles at 8 MHz: 3 dB down where (1 + x^2)^2 = 10^0.3
    times = np.arange(40000) * 1e-9
    tau = 1 / (2 * math.pi * 8e6)
    after = np.clip(times - times[1000], 0, None)
    values = np.where(times >= times[1000], 1 - (1 + after / tau) * np.exp(-after / tau), 0)
    expected = 8e6 * math.sqrt(math.sqrt(10 ** 0.3) - 1)
    assert model.bandwidth_from_step(times, values) == pytest.approx(expected, rel=0.01)


def test_bandwidth_rejects_bad_input():
    times, values = first_order_step(4e6)
    with pytest.raises(ValueError):
        model.bandwidth_from_step(times[::-1], values)
    uneven = times.copy()
    uneven[500] += 0.3e-9
    with pytest.raises(ValueError):
        model.bandwidth_from_step(uneven, values)
    with pytest.raises(ValueError):
        model.bandwidth_from_step(times, np.full(len(times), 0.2))
    garbled = values.copy()
    garbled[3000] = np.nan
    with pytest.raises(ValueError):
        model.bandwidth_from_step(times, garbled)
    with pytest.raises(ValueError):
        model.bandwidth_from_step(times[:5], values[:5])
    # A step that is complete in one sample never falls 3 dB below DC
    with pytest.raises(ValueError):
        model.bandwidth_from_step(times, np.where(times >= times[100], 1.0, 0.0))


# WORST OF TWO
def test_error_pct():
    assert model.error_pct(3.6, 4.0) == pytest.approx(10.0)
    assert model.error_pct(4.4, 4.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.error_pct(3.0, 0.0)


def test_worst_in_either_order():
    assert model.worst({"1p5": 1.2, "3p": 4.5}) == ("3p", 4.5)
    assert model.worst({"1p5": 4.5, "3p": 1.2}) == ("1p5", 4.5)


@pytest.mark.parametrize("figures", [{}, {"1p5": 1.0, "3p": None}, {"1p5": float("nan"), "3p": 1.0}])
def test_worst_needs_every_figure(figures):
    with pytest.raises(ValueError):
        model.worst(figures)


# OP-AMP FIT
def test_fit_recovers_known_opamp():
    freq = np.logspace(0, 9, 181)
    known = {"a0": 2300.0, "f_unity": 20e6, "f_p2": 45e6, "f_z": 150e6}
    fitted = model.fit_opamp(freq, model.opamp_response(freq, **known))
    assert fitted["a0"] == pytest.approx(known["a0"], rel=1e-3)
    assert fitted["f_unity"] == pytest.approx(known["f_unity"], rel=0.01)
    assert fitted["f_p2"] == pytest.approx(known["f_p2"], rel=0.03)
    assert fitted["f_z"] == pytest.approx(known["f_z"], rel=0.03)


def test_fit_rejects_inverted_gain():
    freq = np.logspace(0, 9, 181)
    gain = -model.opamp_response(freq, 2300.0, 20e6, 45e6, 150e6)
    with pytest.raises(ValueError):
        model.fit_opamp(freq, gain)


def test_unity_crossing_needs_a_crossing():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        model.unity_crossing(freq, np.full(31, 10.0 + 0j))


# FEEDBACK, NOISE AND LATCH
def test_feedback_values():
    freq = np.logspace(0, 9, 181)
    s = 2j * math.pi * freq
    y_fb = 1 / 25e3 + s * 2e-12
    rf, cf, shunt = model.feedback_values(freq, y_fb, y_fb + s * 0.1e-12)
    assert rf == pytest.approx(25e3, rel=1e-3)
    assert cf == pytest.approx(2e-12, rel=1e-3)
    assert shunt == pytest.approx(0.1e-12, rel=1e-2)
    with pytest.raises(ValueError):
        model.feedback_values(freq, -y_fb, y_fb)


def test_noise_fit():
    freq = np.logspace(3, 6.3, 67)
    density = np.sqrt((0.9e-12) ** 2 + 9e-21 / freq)
    white, flicker = model.fit_noise(freq, density)
    assert white == pytest.approx(0.9e-12, rel=1e-3)
    assert flicker == pytest.approx(9e-21, rel=1e-3)
    with pytest.raises(ValueError):
        model.fit_noise(freq[-3:], density[-3:])


def latch_waveform(trip, vdd=1.2):
    times = np.arange(0, model.STAIR_COUNT * model.LATCH_PERIOD, 0.05e-6)
    step = np.floor(times / model.LATCH_PERIOD)
    level = model.STAIR_LOW + step * model.STAIR_STEP
    return times, np.where(level > trip, vdd, 0.0)


@pytest.mark.parametrize("trip", [2.1e-3, -3.4e-3])
def test_latch_trip(trip):
    times, q = latch_waveform(trip)
    assert model.latch_trip(times, q, 1.2) == pytest.approx(trip, abs=model.STAIR_STEP)


def test_latch_trip_needs_a_crossing():
    times, q = latch_waveform(-20e-3)
    with pytest.raises(ValueError):
        model.latch_trip(times, q, 1.2)
    times, q = latch_waveform(1e-3)
    q[len(q) * 3 // 4:] = 0
    with pytest.raises(ValueError):
        model.latch_trip(times, q, 1.2)


# TABLES
def test_tables_must_be_whole(tmp_path):
    with pytest.raises(ValueError):
        model.read_columns(CASES / "channel_rn_opamp_garbled.txt", 3)
    with pytest.raises(ValueError):
        model.read_columns(CASES / "channel_rn_opamp_nan.txt", 3)
    with pytest.raises(FileNotFoundError):
        model.read_columns(tmp_path / "absent.txt", 3)


def test_figure_once():
    assert model.figure("bw_mhz = 3.5\n", "bw_mhz") == 3.5
    with pytest.raises(ValueError):
        model.figure("z_lf_kohm = 25\n", "bw_mhz")
    with pytest.raises(ValueError):
        model.figure("bw_mhz = 3.5\nbw_mhz = 3.6\n", "bw_mhz")


def test_parameter_file_lists_every_name():
    values = {name: 1.0 for name in model.PARAM_ORDER}
    text = model.params_text(values, "Generated by a test")
    assert text.splitlines()[0] == "# Generated by a test"
    assert [line.split()[0] for line in text.splitlines()[1:]] == list(model.PARAM_ORDER)
    del values["lsb"]
    with pytest.raises(KeyError):
        model.params_text(values, "x")
