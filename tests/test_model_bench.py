import math
import pathlib
import re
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


@pytest.mark.parametrize("f_z", [60e6, -60e6])
def test_fit_follows_the_zero_in_either_half_plane(f_z):
    """A right-half-plane zero lifts the gain and takes phase; the fit must keep its sign."""
    freq = np.logspace(0, 9, 181)
    known = {"a0": 1300.0, "f_unity": 22e6, "f_p2": 400e6, "f_z": f_z}
    gain = model.opamp_response(freq, **known)
    fitted = model.fit_opamp(freq, gain)
    assert np.sign(fitted["f_z"]) == np.sign(f_z)
    assert fitted["f_unity"] == pytest.approx(22e6, rel=0.02)
    band = (freq > 2e6) & (freq < 22e6)
    assert np.max(np.abs(np.log(model.opamp_response(freq[band], **fitted) / gain[band]))) < 0.01


def test_fit_rejects_inverted_gain():
    freq = np.logspace(0, 9, 181)
    gain = -model.opamp_response(freq, 2300.0, 20e6, 45e6, 150e6)
    with pytest.raises(ValueError):
        model.fit_opamp(freq, gain)


def test_gain_falls_to():
    freq = np.logspace(0, 9, 181)
    gain = model.opamp_response(freq, 2300.0, 20e6, 400e6, 1e9)
    assert model.gain_falls_to(freq, gain, 20.0) == pytest.approx(1e6, rel=0.01)
    assert model.gain_falls_to(freq, gain, 1.0) == pytest.approx(20e6, rel=0.01)
    with pytest.raises(ValueError):
        model.gain_falls_to(freq, np.full(181, 10.0 + 0j), 1.0)
    with pytest.raises(ValueError):
        model.gain_falls_to(freq, gain, 3000.0)


# FEEDBACK, SHIFT AND NOISE FIT
def network_currents(freq, rf, cf):
    """Held-node currents of an ideal Rf || Cf network, with out driven and with 1 A drawn from sum."""
    s = 2j * math.pi * freq
    admittance = 1 / rf + s * cf
    return admittance, np.full(len(freq), -1.0 + 0j)


@pytest.mark.parametrize("rf, cf", [(25e3, 2e-12), (2.5e3, 8e-12)])
def test_feedback_network(rf, cf):
    freq = np.logspace(3, 7, 41)
    out_drive, current_drive = network_currents(freq, rf, cf)
    assert model.feedback_network(freq, out_drive, current_drive) == (pytest.approx(rf, rel=1e-4),
                                                                      pytest.approx(cf, rel=1e-4))


def test_feedback_network_kelvin():
    """Sensing beyond a 40 Ohm switch: the transimpedance is Rf1 Rf2 / (Rf1 + Rf2 + Ron)."""
    freq = np.logspace(3, 7, 41)
    rf1, rf2, switch = 25e3, 25e3 / 9, 40.0
    # y held at 0: out drives 1/Rf2 into y directly and 1/Rf1 into sum, which reaches y through the switch
    out_drive = np.full(len(freq), 1 / rf2 + 1 / (rf1 + switch) + 0j)
    current_drive = np.full(len(freq), -rf1 / (rf1 + switch) + 0j)
    rf, _ = model.feedback_network(freq, out_drive, current_drive + 1j * 1e-30)
    assert rf == pytest.approx(rf1 * rf2 / (rf1 + rf2 + switch), rel=1e-6)


def test_feedback_network_rejects_a_reversed_drive():
    freq = np.logspace(3, 7, 41)
    out_drive, current_drive = network_currents(freq, 25e3, 2e-12)
    with pytest.raises(ValueError):
        model.feedback_network(freq, -out_drive, current_drive)


def open_loop_sweep(shift, gain=2500.0, rest_input=0.6e-3):
    """Output falling with the input, gain from rest to mid-rail set by the shift, clamped to the rails."""
    inputs = np.arange(-3e-3, 3e-3 + 1e-9, 20e-6)
    slope = 0.4 / shift
    outputs = np.clip(0.2 - slope * (inputs - rest_input), 0.0, 1.2)
    return inputs, outputs


@pytest.mark.parametrize("shift", [0.13e-3, 0.2e-3])
def test_output_shift(shift):
    inputs, outputs = open_loop_sweep(shift)
    assert model.output_shift(inputs, outputs, 0.2, 0.6) == pytest.approx(shift, rel=1e-6)


@pytest.mark.parametrize("target, share", [(0.18, -0.05), (0.2, 0.0), (0.205, 0.0125)])
def test_output_shift_about_rest(target, share):
    """A reference at or below the rest level gives a zero or negative shift, in proportion."""
    inputs, outputs = open_loop_sweep(0.2e-3)
    assert model.output_shift(inputs, outputs, 0.2, target) == pytest.approx(share * 0.2e-3, abs=1e-12)


def test_input_at_level():
    """The half-step cell's shift is the difference of two such inputs, with its sign."""
    inputs, outputs = open_loop_sweep(0.13e-3, rest_input=0.6e-3)
    _, with_half = open_loop_sweep(0.13e-3, rest_input=0.48e-3)
    assert model.input_at(inputs, outputs, 0.2) == pytest.approx(0.6e-3, abs=1e-9)
    assert model.input_at(inputs, with_half, 0.2) - model.input_at(inputs, outputs, 0.2) == pytest.approx(
        -0.12e-3, abs=1e-9)


def test_output_shift_rejects_bad_sweeps():
    inputs, outputs = open_loop_sweep(0.13e-3)
    with pytest.raises(ValueError):
        model.output_shift(inputs, outputs[::-1], 0.2, 0.6)
    with pytest.raises(ValueError):
        model.output_shift(inputs[::-1], outputs, 0.2, 0.6)
    garbled = outputs.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        model.output_shift(inputs, garbled, 0.2, 0.6)
    with pytest.raises(ValueError):
        model.output_shift(inputs, np.full(len(inputs), 0.1), 0.2, 0.6)


def test_noise_fit_separates_voltage_noise():
    freq = np.logspace(3, math.log10(2e6), 67)
    ct, rf = 6e-12, 25e3
    white, flicker, voltage = 0.8e-12, 9e-21, 12e-9
    density = np.sqrt(white ** 2 + flicker / freq + voltage ** 2 * (1 / rf ** 2 + (2 * math.pi * freq * ct) ** 2))
    assert model.fit_noise(freq, density, ct, rf) == (pytest.approx(white, rel=1e-3), pytest.approx(flicker, rel=1e-3),
                                                      pytest.approx(voltage, rel=1e-3))


def test_noise_fit_rejects_bad_input():
    freq = np.logspace(3, math.log10(2e6), 67)
    density = np.full(len(freq), 1e-12)
    with pytest.raises(ValueError):
        model.fit_noise(freq[-3:], density[-3:], 6e-12, 25e3)
    garbled = density.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        model.fit_noise(freq, garbled, 6e-12, 25e3)
    # A rise that asks for more voltage noise than the white floor can hold (100 nV / 25 kOhm is 4 pA)
    rising = np.sqrt((0.1e-12) ** 2 + (100e-9 * 2 * math.pi * freq * 6e-12) ** 2)
    with pytest.raises(ValueError):
        model.fit_noise(freq, rising, 6e-12, 25e3)


# NOISE FROM A MODEL RUN
def white_record(sigma, length, seed=5):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


def test_welch_level_of_white_noise():
    spacing = 20e-9
    freq, psd = model.welch_psd(white_record(2.0, 1 << 17), spacing, 1 << 12)
    # One-sided density of a white sequence: 2 sigma^2 spacing
    assert np.mean(psd[10:-10]) == pytest.approx(2 * 4.0 * spacing, rel=0.02)
    assert freq[1] == pytest.approx(1 / (spacing * (1 << 12)))


def test_welch_power_of_a_tone():
    spacing = 1e-6
    times = np.arange(1 << 15) * spacing
    amplitude = 0.3
    values = amplitude * np.sin(2 * math.pi * 12.5e3 * times)
    freq, psd = model.welch_psd(values, spacing, 1 << 10)
    assert np.sum(psd) * (freq[1] - freq[0]) == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_welch_rejects_bad_records():
    with pytest.raises(ValueError):
        model.welch_psd(white_record(1.0, 100), 1e-9, 1 << 10)
    garbled = white_record(1.0, 4096)
    garbled[7] = np.inf
    with pytest.raises(ValueError):
        model.welch_psd(garbled, 1e-9, 1024)


def test_band_rms():
    freq = np.linspace(0, 4e6, 4001)
    white = np.full(len(freq), 4.0)
    assert model.band_rms(freq, white, 1e3, 2e6) == pytest.approx(math.sqrt(4.0 * (2e6 - 1e3)))
    fine = np.logspace(2, 7, 20001)
    assert model.band_rms(fine, 1 / fine, 1e3, 2e6) == pytest.approx(math.sqrt(math.log(2000)), rel=1e-4)
    with pytest.raises(ValueError):
        model.band_rms(freq, white, 1e3, 5e6)
    with pytest.raises(ValueError):
        model.band_rms(freq[::-1], white, 1e3, 2e6)


def lowpass(values, corner, spacing):
    """First-order section by the bilinear transform."""
    k = math.tan(math.pi * corner * spacing)
    b, a = k / (1 + k), (k - 1) / (k + 1)
    out = np.zeros(len(values))
    last_in = last_out = 0.0
    for index, value in enumerate(values):
        last_out = b * (value + last_in) - a * last_out
        last_in = value
        out[index] = last_out
    return out


def test_input_noise_takes_out_the_transfer():
    """White current noise of 1 pA/rtHz through 25 kOhm and a 4 MHz pole reads 1 pA/rtHz x sqrt(band)."""
    spacing, density, rf = 20e-9, 1e-12, 25e3
    current = white_record(density / math.sqrt(2 * spacing), 1 << 17)
    output = rf * lowpass(current, 4e6, spacing)
    times = np.arange(4000) * spacing
    step = rf * lowpass(np.where(times >= times[100], 1e-6, 0.0), 4e6, spacing)
    expected = density * math.sqrt(2e6 - 1e3)
    referred = model.input_noise(output, spacing, times, step, 1e-6, segment=1 << 16)
    assert referred == pytest.approx(expected, rel=0.03)
    # A transfer taken twice as large reads half the noise
    assert model.input_noise(output, spacing, times, 2 * step, 1e-6, segment=1 << 16) == pytest.approx(
        expected / 2, rel=0.03)
    with pytest.raises(ValueError):
        model.input_noise(output, 2 * spacing, times, step, 1e-6, segment=1 << 16)


# OVERLOAD
def decay(tau, release=20e-6, size=0.4, final=0.9, spacing=10e-9, stop=60e-6):
    times = np.arange(0, stop, spacing)
    values = np.where(times < release, 1.18, final + size * np.exp(-(times - release) / tau))
    return times, values


@pytest.mark.parametrize("tau", [50e-9, 400e-9])
def test_recovery_time(tau):
    times, values = decay(tau)
    assert model.recovery_time(times, values, 20e-6, 1e-3) == pytest.approx(tau * math.log(0.4 / 1e-3), abs=10e-9)


def test_recovery_needs_a_settled_record():
    times, values = decay(20e-6)
    with pytest.raises(ValueError):
        model.recovery_time(times, values, 20e-6, 1e-3)
    times, values = decay(100e-9)
    with pytest.raises(ValueError):
        model.recovery_time(times, values, 70e-6, 1e-3)
    values[3000] = np.nan
    with pytest.raises(ValueError):
        model.recovery_time(times, values, 20e-6, 1e-3)


def test_level_between():
    times, values = decay(100e-9)
    assert model.level_between(times, values, 10e-6, 19e-6) == pytest.approx(1.18)
    with pytest.raises(ValueError):
        model.level_between(times, values, 70e-6, 80e-6)


# DECKS
def test_noise_control_ends_at_the_bench_figure():
    control = model.noise_control()
    assert control.startswith(".control")
    assert 'echo "in_rms_na = $&in_rms_na"' in control
    assert control.rstrip().endswith(".endc")
    assert "wrdata channel_noise.txt inoise_spectrum" in control


def latch_waveform(trip, vdd=1.2):
    times = np.arange(0, model.STAIR_COUNT * model.LATCH_PERIOD, 0.05e-6)
    step = np.floor(times / model.LATCH_PERIOD)
    level = model.STAIR_LOW + step * model.STAIR_STEP
    return times, np.where(level > trip, vdd, 0.0)


@pytest.mark.parametrize("trip", [2.1e-3, -3.4e-3])
def test_latch_trip(trip):
    times, q = latch_waveform(trip)
    assert model.latch_trip(times, q, 1.2) == pytest.approx(trip, abs=model.STAIR_STEP)


def test_latch_trip_through_a_mixed_step():
    """A single late low decision just above the trip moves the trip by half a step."""
    times, q = latch_waveform(1e-3)
    first_high = int(np.argmax(q > 0.6) // round(model.LATCH_PERIOD / 0.05e-6))
    step = np.floor(times / model.LATCH_PERIOD)
    q[step == first_high + 1] = 0.0
    assert model.latch_trip(times, q, 1.2) == pytest.approx(1e-3 + model.STAIR_STEP / 2, abs=model.STAIR_STEP)


def test_latch_trip_needs_a_crossing():
    times, q = latch_waveform(-20e-3)
    with pytest.raises(ValueError):
        model.latch_trip(times, q, 1.2)
    times, q = latch_waveform(1e-3)
    q[len(q) * 3 // 4:] = 0
    with pytest.raises(ValueError):
        model.latch_trip(times, q, 1.2)
    # Mixed decisions over 2 mV
    times, q = latch_waveform(1e-3)
    step = np.floor(times / model.LATCH_PERIOD)
    q[step == np.floor((1e-3 - model.STAIR_LOW) / model.STAIR_STEP) + 9] = 0.0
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
    """Every name the model reads, once, in the model's own order."""
    model_text = (ROOT / "rtl" / "mpd_channel_rn.sv").read_text()
    names = re.findall(r'^\s+\d+:\s+index_name = "(\w+)";', model_text, re.M)
    assert names == list(model.PARAM_ORDER)
    values = {name: 1.0 for name in model.PARAM_ORDER}
    text = model.params_text(values, "Generated by a test")
    assert text.splitlines()[0] == "# Generated by a test"
    assert [line.split()[0] for line in text.splitlines()[1:]] == list(model.PARAM_ORDER)
    del values["lsb"]
    with pytest.raises(KeyError):
        model.params_text(values, "x")


# RELEASE DELAY AND WAKE-UPS
def wake_record(release=2.5e-6, sum_held=0.0, sum_dip=None, dips=((2.52e-6, 0.1),), spacing=2e-9, stop=4e-6):
    """Enable rises at 1 us, out climbs to 1.18 V by 1.2 us and sum is released at release."""
    times = np.arange(0, stop + spacing / 2, spacing)
    out = np.interp(times, [0, 1e-6, 1.2e-6, release, stop], [0, 0, 1.18, 1.18, 0.2])
    for time, level in dips:
        out = np.where(np.abs(times - time) < 5e-9, level, out)
    rising = np.interp(times, [release, release + 20e-9, stop], [sum_held, 0.3, 0.2])
    summing = np.where(times < release, sum_held, rising)
    if sum_dip is not None:
        summing = np.where((times >= release) & (times < release + 10e-9), sum_dip, summing)
        summing = np.where(times >= release + 10e-9,
                           np.interp(times, [release + 10e-9, release + 30e-9, stop], [sum_dip, 0.3, 0.2]), summing)
    return times, out, summing


@pytest.mark.parametrize("release", [2.5e-6, 1.75e-6])
def test_release_wait_known_answer(release):
    times, out, summing = wake_record(release, dips=((release + 20e-9, 0.1),))
    figures = model.release_wait(times, out, summing, 1e-6, 4e-6)
    # sum crosses 20 mV a fifteenth of the way up its 20 ns ramp to 0.3 V
    assert figures["wait_us"] == pytest.approx((release - 1e-6 + 20e-9 * 0.02 / 0.3) * 1e6, abs=1e-3)
    assert figures["held_v"] == pytest.approx(1.18)
    assert figures["rail_ns"] == pytest.approx(200 * 1.17 / 1.18, abs=2)
    assert figures["after_low_v"] == pytest.approx(0.1)


def test_release_wait_after_a_dip_of_sum():
    """With 1 mA sum falls further as the hold switch opens; the release is read on its way up."""
    times, out, summing = wake_record(sum_held=-0.09, sum_dip=-0.18)
    figures = model.release_wait(times, out, summing, 1e-6, 4e-6)
    assert figures["wait_us"] == pytest.approx(1.5 + 0.01 + 0.02 * 0.02 / 0.48, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.1, 0.15), (0.15, 0.1)])
def test_release_wait_takes_the_lowest_out_in_either_order(first, second):
    times, out, summing = wake_record(dips=((2.6e-6, first), (3.2e-6, second)))
    assert model.release_wait(times, out, summing, 1e-6, 4e-6)["after_low_v"] == pytest.approx(0.1)


def test_release_wait_rejects_bad_records():
    times, out, summing = wake_record()
    with pytest.raises(ValueError):
        model.release_wait(times, out, np.where(times < 2.5e-6, 0.0, -0.3), 1e-6, 4e-6)   # sum falls
    with pytest.raises(ValueError):
        model.release_wait(times, out, np.zeros(len(times)), 1e-6, 4e-6)
    garbled = out.copy()
    garbled[1000] = np.nan
    with pytest.raises(ValueError):
        model.release_wait(times, garbled, summing, 1e-6, 4e-6)
    with pytest.raises(ValueError):
        model.release_wait(times, out, summing, 1e-6, 5e-6)
    with pytest.raises(ValueError):
        model.release_wait(times[::-1], out, summing, 1e-6, 4e-6)


def write_wake_file(path, times, out, summing):
    path.write_text("".join(f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e}\n" for t, a, b in zip(times, out, summing)))


def wake_ups():
    """The three wake-ups of benches/wake_light.sp, released 1.5 us after each rise."""
    times = np.arange(0, 18e-6 + 1e-9, 2e-9)
    out = np.zeros(len(times))
    summing = np.zeros(len(times))
    piece_times, piece_out, piece_sum = wake_record(stop=4.9e-6)
    for rise in (1e-6, 7e-6, 13e-6):
        inside = (times >= rise - 1e-6) & (times <= rise + 3.9e-6)
        local = times[inside] - rise + 1e-6
        out[inside] = np.interp(local, piece_times, piece_out)
        summing[inside] = np.interp(local, piece_times, piece_sum)
    return times, out, summing


def test_wake_option_prints_each_wake_up(tmp_path, capsys):
    path = tmp_path / "wake_wave.txt"
    write_wake_file(path, *wake_ups())
    model.main(["model.py", "--wake", str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("dark", "full", "overload"):
        assert float(printed[f"wait_{name}_us"]) == pytest.approx(1.5 + 20e-9 * 0.02 / 0.3 * 1e6, abs=1e-3)
        assert float(printed[f"held_{name}_v"]) == pytest.approx(1.18)
    assert "wake_sum_low_v" in printed and "wake_out_low_overload_v" in printed


def test_wake_option_fails_on_a_bad_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        model.main(["model.py", "--wake", str(tmp_path / "absent.txt")])
    assert stop.value.code not in (0, None)
    path = tmp_path / "wake_wave.txt"
    times, out, summing = wake_ups()
    write_wake_file(path, times[:-100], out[:-100], summing[:-100])
    with pytest.raises(SystemExit) as stop:
        model.main(["model.py", "--wake", str(path)])
    assert stop.value.code not in (0, None)
    path.write_text(path.read_text().replace("e-06", "x-06", 1))
    with pytest.raises(SystemExit) as stop:
        model.main(["model.py", "--wake", str(path)])
    assert stop.value.code not in (0, None)
