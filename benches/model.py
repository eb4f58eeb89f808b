#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import step_post  # noqa: E402
import trim  # noqa: E402
import wake_post  # noqa: E402
from waveform import WaveformError, read_wrdata, windows  # noqa: E402

CPDS = (("1p5", "1.5p", 1.5e-12), ("3p", "3p", 3e-12))
PROBE_CPD = CPDS[-1]   # the summing node's capacitance, the noise and the overload are taken at 3 pF
RANGES = (("low", 28e-6), ("high", 280e-6))   # range and its full scale
MODEL_STEP = 1e-9
SIMULATION_TIMEOUT = 600
FIT_GAINS = (20.0, 1.3)   # the op-amp is fitted where its gain falls from 20 to 1.3

# The latch noise is not extracted. 0.5 mV at the latch is 0.2 uV at the
# op-amp's input at 67 dB, far below an LSB.
LATCH_NOISE = 0.5e-3

# NOISE RUN
# The noise bench's band, and a model run of 2.6 ms at a 20 ns step. The
# step's warping, 0.5 % at 2 MHz, cancels in the input-referred spectrum,
# because |Zt| is taken from a step run at the same step.
NOISE_BAND = (1e3, 2e6)
NOISE_STEP = 20e-9
NOISE_SAMPLES = 1 << 17
NOISE_SEGMENT = 1 << 16

# OVERLOAD RUN
# Full scale, then 1 mA, then full scale again; recovery to within 1 mV.
OVERLOAD_CURRENT = 1e-3
OVERLOAD_START = 5e-6
OVERLOAD_END = 25e-6
OVERLOAD_STOP = 60e-6
RECOVERY_TOLERANCE = 1e-3

# OVERLOAD ENTRY AND WAKE-UPS
# The windows of the step and wake_light benches in signoff/mpd_tia.toml, on
# the same stimulus, with the 1.5 pF file as the wake rows take it.
TRANSIENT_CPD = CPDS[0]
STEP_WINDOWS = ("1u,5u,9u", "4u,8u,12u", "tenth,triple,milliamp")
ENTRY_STEP = "milliamp"
WAKE_WINDOWS = ("1u,7u,13u", "6u,12u,18u", "dark,full,overload")
RELEASE_RISE = 20e-3   # V, sum this far above its lowest since enable rose marks the release
RAIL_BAND = 10e-3      # V
HELD_MARGIN = 20e-9    # s, out moves with the hold switch's edge just before sum rises

# SUPPLIED CELLS
# signoff hands these over in the netlist, so a copied deck must not include them again.
SUPPLIED = ("mpd_core", "mpd_opamp", "mpd_trim_dac", "mpd_bias", "mpd_tgate", "mpd_midrail",
            "mpd_latch", "mpd_feedback", "mpd_clamp", "mpd_modes", "mpd_delay")


# DECKS
# OP-AMP IN PLACE
# The op-amp's gain from its sensing gate to out, taken in the channel as
# benches/ac.sp builds it, so that out carries the loop's own load in each range.
OPAMP_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save out vdd vref_in xchan.sg
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"
ac dec 20 1 1g
let gain = -v(out) / (v(xchan.sg) - v(vref_in))
wrdata opamp_low_{tag}.txt real(gain) imag(gain)
alter vrange dc = $vdd_now
ac dec 20 1 1g
let gain = -v(out) / (v(xchan.sg) - v(vref_in))
wrdata opamp_high_{tag}.txt real(gain) imag(gain)
.endc"""


FEEDBACK = """* model bench: feedback cell in each range
.include {header}
.include {netlist}

* The op-amp senses sum in the low range and y in the high range. The sensed
* node is held at AC ground, out is driven (first sweep) or a current is
* drawn from sum (second sweep), and the held node's current gives the
* network's transimpedance.
vsup vdd 0 {{vdd}}
von on 0 {{vdd}}
voff off 0 0

* LOW RANGE
vout_l out_l 0 dc {{vref}} ac 1
vsense_l sum_l 0 dc {{vref}} ac 0
isum_l sum_l 0 dc 0 ac 0
xfb_l out_l sum_l y_l 0 off mpd_feedback

* HIGH RANGE
vout_h out_h 0 dc {{vref}} ac 1
vsense_h y_h 0 dc {{vref}} ac 0
isum_h sum_h 0 dc 0 ac 0
xfb_h out_h sum_h y_h 0 on mpd_feedback

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 1k 10meg
wrdata feedback_out_drive.txt real(i(vsense_l)) imag(i(vsense_l)) real(i(vsense_h)) imag(i(vsense_h))
alter vout_l ac = 0
alter vout_h ac = 0
alter isum_l ac = 1
alter isum_h ac = 1
ac dec 10 1k 10meg
wrdata feedback_current_drive.txt real(i(vsense_l)) imag(i(vsense_l)) real(i(vsense_h)) imag(i(vsense_h))
.endc
.end
"""

SHIFT = """* model bench: open-loop output against the input, code 32, low range, half-step cell off and on
.include {header}
.include {netlist}
{kit_cells}

vsup vdd 0 {{vdd}}
vref vref_in 0 {{vref}}
vlow low 0 0
vhigh code_high 0 {{vdd}}
xmid vdd 0 low vref_in mid mpd_midrail
iib vdd ibias {{ibias}}
xbias vdd 0 ibias vbp code_high low mpd_bias

* The sensing gate is on vref in trim and the photodiode hangs on the feedback cell.
vhalf half 0 0
xcore vdd 0 vref_in inn out vbp code_high low low low low low half low code_high mpd_core
xfb out pd y 0 low mpd_feedback
cpd pd 0 3p
idk pd 0 {{idark}}
rsh pd 0 1g
xwp pd 0 cparasitic c=30f
xlatch vdd 0 low out mid cmp mpd_latch
cadc out 0 2p
vin inn vref_in 0

.control
set wr_singlescale
option numdgt=12
save out
dc vin {low} {high} {step}
wrdata open_loop_dc.txt v(out)
alter vhalf dc = {vdd}
dc vin {low} {high} {step}
wrdata open_loop_dc_half.txt v(out)
.endc
.end
"""

SHIFT_SWEEP = (-3e-3, 3e-3, 20e-6)

# SUMMING-NODE PROBE AND OVERLOAD
# out is held at AC ground and pd driven through a large capacitor, so the
# admittance at pd is the summing node's whole capacitance, the feedback
# capacitor included. Neither capacitor moves the operating point.
PROBE = """
cprobe_out out 0 1
vprobe probe_drive 0 dc 0 ac 0
cprobe probe_drive pd 1
"""

PROBE_CONTROL = """.control
save out pd vdd vprobe#branch
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"

* CAPACITANCE OF THE SUMMING NODE, EACH RANGE
alter ipd ac = 0
alter vprobe ac = 1
ac lin 1 1meg 1meg
let sum_cap = -imag(i(vprobe)) / (2 * pi * 1e6) * 1e12
echo "sum_cap_low_pf = $&sum_cap"
alter vrange dc = $vdd_now
ac lin 1 1meg 1meg
let sum_cap = -imag(i(vprobe)) / (2 * pi * 1e6) * 1e12
echo "sum_cap_high_pf = $&sum_cap"

* OVERLOAD AT 1 MA, EACH RANGE
alter ipd dc = {overload}
op
let level = v(out)
let sum_level = v(pd)
echo "overload_high_v = $&level"
echo "sum_overload_high_v = $&sum_level"
alter vrange dc = 0
op
let level = v(out)
let sum_level = v(pd)
echo "overload_low_v = $&level"
echo "sum_overload_low_v = $&sum_level"
.endc"""

LATCH = """* model bench: latch trip point
.include {header}
.include {netlist}
{kit_cells}

vlatch vdd 0 {{vdd}}
vlogic vdl 0 {{vdd}}

* CLOCK
* A 5 us period, evaluating while clk is high. Each evaluation takes a new input.
* With its inputs at vref (0.2 V) the latch takes up to 1.4 us to decide at slow,
* and within a 1 us evaluation the run stopped on the falling clock edge.
vck ckin 0 pulse({{vdd}} 0 2.5u 5n 5n 2.5u 5u)
xinv clk ckin vdl 0 sg13g2_inv_1

* INPUTS
* inp climbs from -8 mV to +8 mV about the trim reference in 0.25 mV steps,
* one a period, changed while the latch is in reset. Source impedances as in blk_latch.
vmid mid 0 {level}
vstair src_p mid pwl({stair})
rsp src_p inp 50k
cadc inp 0 2p
rsn mid inn 200k
cmid inn 0 4p

xdut vdd 0 clk inp inn q mpd_latch

.option method=gear reltol=1e-4
.save v(q)

.control
tran 2n {stop}u 0 20n
wrdata latch_q.txt v(q)
.endc
.end
"""

STAIR_LOW = -8e-3
STAIR_STEP = 0.25e-3
STAIR_COUNT = 65
LATCH_PERIOD = 5e-6
LATCH_BAND = 1e-3


def stair_points():
    points = []
    for index in range(STAIR_COUNT):
        start = index * LATCH_PERIOD + 0.2e-6
        value = STAIR_LOW + index * STAIR_STEP
        points.append(f"{start:.4e} {value:.6e} {start + LATCH_PERIOD - 0.01e-6:.4e} {value:.6e}")
    return " ".join(points)


def latch_deck(header, netlist, cells, level):
    stop = STAIR_COUNT * LATCH_PERIOD * 1e6 + 1
    return LATCH.format(header=header, netlist=netlist, kit_cells=cells, stair=stair_points(), stop=stop,
                        level=level)


def feedback_deck(header, netlist):
    return FEEDBACK.format(header=header, netlist=netlist)


def shift_deck(header, netlist, cells, vdd):
    low, high, step = SHIFT_SWEEP
    return SHIFT.format(header=header, netlist=netlist, kit_cells=cells, low=low, high=high, step=step, vdd=vdd)


def offsets_deck(header, netlist, cells, vdd, vref, ibias, idark):
    circuit = trim.CIRCUIT.format(vdd=vdd, vref=vref, ibias=ibias, idark=idark, cpd="3p",
                                  bit_sources=trim.bit_sources())
    lines = [f"set vsup_v = {vdd}"]
    for name, code in (("vos_mid", 32), ("vos_low", 0), ("vos_high", 63)):
        lines += trim.set_code(str(code))
        lines += trim.closed_loop_offset(name)
    lines += ['echo "offset_mid_mv = $vos_mid"', 'echo "offset_low_mv = $vos_low"',
              'echo "offset_high_mv = $vos_high"']
    lines += ["alter vtr dc = $vsup_v", "op", "let level = v(xchan.mid)", 'echo "trim_level_v = $&level"']
    return "\n".join(["* model bench: closed-loop offsets at codes 32, 0 and 63, trim reference",
                      f".include {header}", f".include {netlist}", cells,
                      f".include {ROOT}/circuits/mpd_channel.sp", circuit, ".control", *lines, ".endc", ".end", ""])


def channel_deck(header, netlist, cells, bench, cpd=None, control=None, extra=""):
    """A bench's circuit as it stands (benches/ac.sp, noise.sp or blk_delay.sp), with its own control block or another."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    body = []
    for line in text.splitlines()[1:]:
        match = re.match(r"\.include\s+circuits/(\S+)\.sp\s*$", line)
        if match:
            if match.group(1) not in SUPPLIED:
                body.append(f".include {ROOT}/circuits/{match.group(1)}.sp")
            continue
        body.append(line)
    circuit = "\n".join(body)
    if ".control" not in circuit:
        raise ValueError(f"benches/{bench}.sp has no control block")
    start = circuit.index(".control")
    if control is not None:
        circuit = circuit[:start] + extra + "\n" + control + "\n.end\n"
    else:
        circuit = circuit[:start] + extra + "\n" + circuit[start:]
    if cpd is None:
        return "\n".join([f"* model bench: benches/{bench}.sp", f".include {header}", f".include {netlist}", cells,
                          circuit, ""])
    return "\n".join([f"* model bench: benches/{bench}.sp at Cpd {cpd}", f".include {header}",
                      f".include {netlist}", cells, f".param cpd={cpd}", circuit, ""])


def noise_control():
    """The noise bench's own control block up to its in_rms_na line, then its spectrum is written."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    start = text.find(".control")
    mark = text.find('echo "in_rms_na = $&in_rms_na"')
    if start < 0 or mark < start:
        raise ValueError("benches/noise.sp prints no in_rms_na in its control block")
    end = text.index("\n", mark)
    return "\n".join([text[start:end], "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "setplot noise1", "wrdata channel_noise.txt inoise_spectrum", ".endc"])


# FIGURES
def read_columns(path, columns):
    """Numeric table written by wrdata with a header line; every row must have the columns."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return table


def opamp_response(freq, a0, f_unity, f_p2, f_z):
    """A(j w) of the model, with wp1 solved from |A(j wu)| = 1 as the model does."""
    wu, wp2, wz = (2 * math.pi * value for value in (f_unity, f_p2, f_z))
    ratio = a0 ** 2 * (1 + (wu / wz) ** 2) / (1 + (wu / wp2) ** 2) - 1
    wp1 = wu / np.sqrt(ratio)
    s = 2j * math.pi * np.asarray(freq)
    return a0 * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))


def gain_falls_to(freq, gain, level):
    """First frequency where |gain| falls through level, interpolated on log scales."""
    magnitude = np.abs(gain)
    if magnitude[0] <= level:
        raise ValueError(f"gain at or below {level} at the first point")
    for index in range(1, len(freq)):
        if magnitude[index] <= level:
            f0, f1 = math.log(freq[index - 1]), math.log(freq[index])
            m0, m1 = math.log(magnitude[index - 1] / level), math.log(magnitude[index] / level)
            return math.exp(f0 + (f1 - f0) * m0 / (m0 - m1))
    raise ValueError(f"gain never falls to {level}")


def fit_opamp(freq, gain):
    """a0, unity-gain frequency, second pole and zero of a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)).

    a0 is the first point. The first pole, the second pole and the zero, in
    either half-plane, are searched on logarithmic grids, zooming in three
    times, for the least complex log error where |A| falls from 20 to 1.3.
    The closed loop of either range takes its bandwidth and crosses over
    there. The unity-gain frequency given is the fitted response's own
    crossing, from which the model solves its first pole again.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    a0 = abs(gain[0])
    if np.real(gain[0]) <= 0:
        raise ValueError("open-loop gain is not positive at the first point")
    low, high = gain_falls_to(freq, gain, FIT_GAINS[0]), gain_falls_to(freq, gain, FIT_GAINS[1])
    band = (freq >= low) & (freq <= high)
    if band.sum() < 8:
        raise ValueError("too few points where the open-loop gain falls")
    target = np.log(gain[band])
    s = 2j * math.pi * freq[band]
    gain_bandwidth = FIT_GAINS[0] * low
    best = None
    for sign in (1, -1):
        centre = np.array([math.log10(gain_bandwidth / a0), math.log10(high) + 0.7, math.log10(high) + 0.7])
        span = np.array([0.5, 1.5, 1.5])
        for _ in range(4):
            axes = [np.linspace(c - w, c + w, 31) for c, w in zip(centre, span)]
            first, second, zero = (10 ** grid for grid in np.meshgrid(*axes, indexing="ij"))
            model = (a0 * (1 + s / (2 * math.pi * sign * zero[..., None]))
                     / ((1 + s / (2 * math.pi * first[..., None])) * (1 + s / (2 * math.pi * second[..., None]))))
            error = np.abs(np.log(model) - target) ** 2
            error = np.where(np.isfinite(error), error, np.inf).sum(axis=-1)
            index = np.unravel_index(np.argmin(error), error.shape)
            if not np.isfinite(error[index]):
                raise ValueError("no poles and zero fit the open-loop gain")
            centre = np.array([axes[k][index[k]] for k in range(3)])
            span = span / 4
        if best is None or error[index] < best[0]:
            best = (error[index], 10 ** centre[0], 10 ** centre[1], sign * 10 ** centre[2])
    _, f_p1, f_p2, f_z = best

    def magnitude(f):
        s_point = 2j * math.pi * f
        return abs(a0 * (1 + s_point / (2 * math.pi * f_z))
                   / ((1 + s_point / (2 * math.pi * f_p1)) * (1 + s_point / (2 * math.pi * f_p2))))

    bottom, top = math.log10(low), math.log10(high * 100)
    if not magnitude(10 ** bottom) > 1 > magnitude(10 ** top):
        raise ValueError("fitted open-loop gain does not cross 1")
    for _ in range(60):
        middle = (bottom + top) / 2
        bottom, top = (middle, top) if magnitude(10 ** middle) > 1 else (bottom, middle)
    return {"a0": a0, "f_unity": 10 ** ((bottom + top) / 2), "f_p2": float(f_p2), "f_z": float(f_z)}


def value_at(freq, values, target):
    """Linear interpolation of a real table at one frequency inside it."""
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep")
    return float(np.interp(target, freq, values))


def feedback_network(freq, out_drive, current_drive):
    """Rf and Cf of the feedback network as the op-amp sees it, from the held node's current.

    With the sensed node at AC ground the op-amp sets out so that the held
    node takes no current, so out / Ipd = -current_drive / out_drive. Rf is its
    value at 1 kHz and Cf the imaginary part of its inverse at 1 MHz.
    """
    transimpedance = -np.asarray(current_drive) / np.asarray(out_drive)
    rf = value_at(freq, transimpedance.real, 1e3)
    admittance = 1 / transimpedance
    cf = value_at(freq, admittance.imag, 1e6) / (2 * math.pi * 1e6)
    if rf <= 0 or cf <= 0:
        raise ValueError(f"feedback network gives Rf {rf} and Cf {cf}")
    return rf, cf


def input_at(inputs, outputs, level):
    """Input at which the open-loop output falls through level; the output must fall as the input rises."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs) or not np.all(np.isfinite(outputs)):
        raise ValueError("open-loop sweep is short or not finite")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("open-loop sweep is not in increasing input")
    for index in range(1, len(inputs)):
        if outputs[index - 1] >= level > outputs[index]:
            share = (outputs[index - 1] - level) / (outputs[index - 1] - outputs[index])
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    raise ValueError(f"open-loop output never falls through {level} V")


def output_shift(inputs, outputs, rest, target):
    """Input step that moves the open-loop output from rest to target, negative below rest.

    The model reads it only where target lies 10 mV or more from rest, and there
    its sign must be that of target - rest.
    """
    shift = input_at(inputs, outputs, rest) - input_at(inputs, outputs, target)
    if abs(target - rest) >= 10e-3 and shift * (target - rest) <= 0:
        raise ValueError(f"open-loop output reaches {target} V before {rest} V")
    return shift


def fit_noise(freq, density, ct, rf, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """White and 1/f current noise and the op-amp's white voltage noise from an input-referred density.

    density^2 = c0 + c1 / f + c2 f^2 over the band. The voltage noise en is seen
    as en |1/Rf + j w Ct|, so c2 gives en and en / Rf is taken out of c0.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (freq >= low * (1 - 1e-9)) & (freq <= high)
    if band.sum() < 8:
        raise ValueError("too few noise points")
    if not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise ValueError("noise density is not finite and positive")
    power = density[band] ** 2
    scale = 1e5
    basis = np.column_stack([np.ones(band.sum()), scale / freq[band], (freq[band] / scale) ** 2])
    (white_power, flicker, rising), *_ = np.linalg.lstsq(basis / power[:, None], np.ones(band.sum()),
                                                         rcond=None)
    flicker *= scale
    rising = max(rising / scale ** 2, 0.0)
    voltage = math.sqrt(rising) / (2 * math.pi * ct)
    white_power -= (voltage / rf) ** 2
    if white_power <= 0:
        raise ValueError("noise fit leaves no white current noise")
    return math.sqrt(white_power), max(flicker, 0.0), voltage


def latch_trip(times, q, vdd):
    """Input at which the latch's decisions turn from low to high along the staircase.

    Near its trip point the latch may decide either way for a step or two, so
    the trip is taken from the count of low decisions, which for a clean
    staircase is the midpoint between the last low and the first high step.
    Mixed decisions over more than a 1 mV band fail.
    """
    decisions = []
    for index in range(STAIR_COUNT):
        sample = (index + 1) * LATCH_PERIOD - 0.05e-6
        decisions.append(np.interp(sample, times, q) > vdd / 2)
    if decisions[0] or not decisions[-1]:
        raise ValueError("latch trip point outside the staircase")
    first_high = decisions.index(True)
    last_low = len(decisions) - 1 - decisions[::-1].index(False)
    if last_low - first_high >= LATCH_BAND / STAIR_STEP:
        raise ValueError("latch decisions are mixed over more than 1 mV of the staircase")
    return STAIR_LOW + (decisions.count(False) - 0.5) * STAIR_STEP


def even_samples(times, values):
    """Spacing of evenly spaced, finite samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 16 or len(times) != len(values):
        raise ValueError("response too short")
    spacing = np.diff(times)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing.mean():
        raise ValueError("response is not evenly spaced")
    if not np.all(np.isfinite(values)):
        raise ValueError("response has a value that is not finite")
    return spacing.mean()


def step_spectrum(times, values):
    """Transform of a step response's differences on a fine grid; the samples must begin before the step."""
    spacing = even_samples(times, values)
    impulse = np.diff(np.asarray(values, dtype=float))
    total = impulse.sum()
    if abs(total) < 1e-12 * max(1.0, np.abs(values).max()):
        raise ValueError("step response does not move")
    length = 1 << max(20, int(math.ceil(math.log2(len(impulse)))) + 2)
    return np.fft.rfftfreq(length, spacing), np.fft.rfft(impulse, length), total


def bandwidth_from_step(times, values):
    """-3 dB frequency of a step response: the transform of its differences, normalised to DC.

    The crossing is the first fall through 3 dB below DC, interpolated linearly in frequency.
    """
    freq, spectrum, total = step_spectrum(times, values)
    level_db = 20 * np.log10(np.maximum(np.abs(spectrum) / abs(total), 1e-300))
    below = np.nonzero(level_db <= -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("step response never falls 3 dB")
    index = below[0]
    f0, f1 = freq[index - 1], freq[index]
    d0, d1 = level_db[index - 1], level_db[index]
    return f0 + (f1 - f0) * (-3.0 - d0) / (d1 - d0)


def step_transfer(times, values, step_current, freq):
    """|Zt| at the given frequencies from the response to a current step of step_current."""
    if step_current == 0:
        raise ValueError("step current is zero")
    grid, spectrum, _ = step_spectrum(times, values)
    if np.max(freq) > grid[-1]:
        raise ValueError("frequency above the step response's Nyquist frequency")
    return np.interp(freq, grid, np.abs(spectrum)) / abs(step_current)


def welch_psd(values, spacing, segment):
    """One-sided power density by Welch's method: Hann windows, half overlap, a straight line taken out of each."""
    values = np.asarray(values, dtype=float)
    if segment < 16 or len(values) < segment:
        raise ValueError("record shorter than one segment")
    if not np.all(np.isfinite(values)):
        raise ValueError("record has a value that is not finite")
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(segment) / segment)
    ramp = np.arange(segment) - (segment - 1) / 2
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(values) - segment + 1, segment // 2):
        piece = values[start:start + segment]
        piece = piece - piece.mean() - ramp * (ramp @ piece) / (ramp @ ramp)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    psd = total / count * spacing / (window @ window)
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, spacing), psd


def band_rms(freq, power, low, high):
    """Square root of a power density integrated from low to high, trapezoidal, interpolated at the edges."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("density is not finite or not in increasing frequency")
    if low < freq[0] or high > freq[-1] or high <= low:
        raise ValueError(f"band {low} to {high} Hz lies outside {freq[0]} to {freq[-1]} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.interp(grid, freq, power)
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def input_noise(noise_values, spacing, step_times, step_values, step_current, band=NOISE_BAND,
                segment=NOISE_SEGMENT):
    """Input-referred rms noise: the output's density over |Zt|^2 from a step run at the same spacing."""
    if abs(even_samples(step_times, step_values) / spacing - 1) > 1e-6:
        raise ValueError("noise and step runs have different spacings")
    freq, psd = welch_psd(noise_values, spacing, segment)
    gain = step_transfer(step_times, step_values, step_current, freq[1:])
    return band_rms(freq[1:], psd[1:] / gain ** 2, *band)


def level_between(times, values, start, end):
    """Mean of the samples from start to end."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (times >= start) & (times <= end)
    if inside.sum() < 2 or not np.all(np.isfinite(values[inside])):
        raise ValueError(f"no finite samples between {start} and {end} s")
    return float(values[inside].mean())


def recovery_time(times, values, release, tolerance):
    """Time after release until the output stays within tolerance of its final value.

    The final value is the last sample, and the last tenth of the record after
    release must lie within half the tolerance of it, or the output has not settled.
    """
    even_samples(times, values)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    after = np.nonzero(times >= release)[0]
    if len(after) < 20 or after[0] == 0:
        raise ValueError("record does not reach past the release")
    final = values[-1]
    tail = after[-max(2, len(after) // 10):]
    if np.max(np.abs(values[tail] - final)) > tolerance / 2:
        raise ValueError("output has not settled by the end of the record")
    outside = after[np.abs(values[after] - final) > tolerance]
    if len(outside) == 0:
        return 0.0
    return float(times[outside[-1] + 1] - release)


def release_wait(times, outs, sums, rise, end):
    """Wait from a rise of enable to the release of sum, with out during and after it.

    sum is released where it first rises RELEASE_RISE above its lowest since
    the rise, interpolated. held_v is the lowest out over the second half of
    the wait, up to HELD_MARGIN before the release, rail_ns the time from the
    rise until out first comes within RAIL_BAND of held_v, and after_low_v the
    lowest out from the release to the end of the window.
    """
    times = np.asarray(times, dtype=float)
    outs = np.asarray(outs, dtype=float)
    sums = np.asarray(sums, dtype=float)
    if not len(times) == len(outs) == len(sums) or np.any(np.diff(times) <= 0):
        raise ValueError("record is not in increasing time")
    if not (np.all(np.isfinite(outs)) and np.all(np.isfinite(sums))):
        raise ValueError("record has a value that is not finite")
    if times[0] > rise or times[-1] < end or end <= rise:
        raise ValueError(f"record does not cover {rise:g} to {end:g} s")
    window = np.nonzero((times >= rise) & (times <= end))[0]
    lowest = np.minimum.accumulate(sums[window])
    above = np.nonzero(sums[window] - lowest >= RELEASE_RISE)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"sum is not released between {rise:g} and {end:g} s")
    index = window[above[0]]
    level = lowest[above[0] - 1] + RELEASE_RISE
    share = (level - sums[index - 1]) / (sums[index] - sums[index - 1])
    release = times[index - 1] + share * (times[index] - times[index - 1])

    held = (times >= rise + (release - rise) / 2) & (times <= release - HELD_MARGIN)
    if held.sum() < 2:
        raise ValueError("too few samples in the wait")
    held_level = float(outs[held].min())
    near = np.nonzero((times >= rise) & (np.abs(outs - held_level) <= RAIL_BAND))[0]
    after = (times >= release) & (times <= end)
    return {"wait_us": (release - rise) * 1e6, "held_v": held_level, "rail_ns": (times[near[0]] - rise) * 1e9,
            "after_low_v": float(outs[after].min())}


def wake_figures(times, outs, sums):
    """Release figures of each wake-up, and the lowest out and sum from each rise, as wake_post gives them."""
    events = windows(*WAKE_WINDOWS)
    figures = {f"wake_{name}": value for name, value in wake_post.all_figures(times, outs, sums, events).items()}
    for name, rise, end in events:
        for key, value in release_wait(times, outs, sums, rise, end).items():
            stem, unit = key.rsplit("_", 1)
            figures[f"{stem}_{name}_{unit}"] = value
    return figures


def entry_figures(times, outs, sums):
    """The step into 1 mA as step_post measures it."""
    figures = step_post.all_figures(times, outs, sums, windows(*STEP_WINDOWS), ENTRY_STEP)
    return {"entry_ns": figures["entry_ns"], "entry_out_low_v": figures[f"out_low_{ENTRY_STEP}_v"],
            "entry_full_scale_v": figures[f"full_scale_{ENTRY_STEP}_v"], "entry_sum_v": figures["entry_sum_v"]}


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("transistor bandwidth is not positive")
    return abs(model - transistors) / transistors * 100


def worst(figures):
    """The largest error and its key; a missing or non-finite figure fails."""
    if not figures:
        raise ValueError("no figures")
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{key} is missing")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


PARAM_ORDER = ("vdd", "a0", "f_unity", "f_p2", "f_z", "rf", "cf", "cpd", "cin", "vos0", "lsb", "half_step",
               "trim_level", "vos_trip", "latch_offset", "latch_noise", "noise_white", "noise_flicker",
               "noise_voltage", "out_max", "sum_min", "a0_high", "f_unity_high", "f_p2_high", "f_z_high", "rf_high",
               "cf_high", "cin_high", "out_max_high", "release_us", "step")


def params_text(values, comment):
    lines = [f"# {comment}"]
    for name in PARAM_ORDER:
        lines.append(f"{name} {values[name]:.6e}")
    return "\n".join(lines) + "\n"


# RUNS
def ngspice(directory, name, deck):
    """Run a deck in the run folder; an exit code or an error line in the log stops the bench."""
    path = directory / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT)
    log = run.stdout + run.stderr
    (directory / f"{name}.log").write_text(log)
    if run.returncode != 0:
        sys.exit(f"ngspice failed on {name} with exit code {run.returncode}")
    errors = re.findall(r"^Error\b.*$", log, re.M)
    if errors:
        sys.exit(f"ngspice reported on {name}: {errors[0]}")
    return log


def run_model(directory, name, params_path, **settings):
    """benches/model_step.sv on a parameter file, with its parameters set; the output as a table."""
    build = directory / f"{name}.vvp"
    out_file = directory / f"{name}.txt"
    overrides = [f"-Pmodel_step.{key}={value}" for key, value in settings.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "model_step", "-o", str(build), *overrides,
                    f"-DPARAM_FILE=\"{params_path}\"", f"-DSTEP_FILE=\"{out_file}\"",
                    str(ROOT / "rtl" / "mpd_channel_rn.sv"), str(ROOT / "benches" / "model_step.sv")],
                   check=True, timeout=SIMULATION_TIMEOUT)
    run = subprocess.run(["vvp", "-n", str(build)], cwd=directory, capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT)
    (directory / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        sys.exit(f"model simulation {name} failed")
    return np.loadtxt(out_file, ndmin=2)


def run_transients(directory, name, params_path, high):
    """benches/model_overload_wake.sv on a parameter file in one range; the step and wake records as read_wrdata gives them."""
    build = directory / f"{name}.vvp"
    step_file = directory / f"{name}_step.txt"
    wake_file = directory / f"{name}_wake.txt"
    subprocess.run(["iverilog", "-g2012", "-s", "model_overload_wake", "-o", str(build),
                    f"-Pmodel_overload_wake.HIGH_RANGE={int(high)}", f"-DPARAM_FILE=\"{params_path}\"",
                    f"-DSTEP_FILE=\"{step_file}\"", f"-DWAKE_FILE=\"{wake_file}\"",
                    str(ROOT / "rtl" / "mpd_channel_rn.sv"), str(ROOT / "benches" / "model_overload_wake.sv")],
                   check=True, timeout=SIMULATION_TIMEOUT)
    run = subprocess.run(["vvp", "-n", str(build)], cwd=directory, capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT)
    (directory / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        sys.exit(f"model simulation {name} failed")
    return read_wrdata(step_file, vectors=2), read_wrdata(wake_file, vectors=2)


def figure(log, name):
    matches = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(matches) != 1:
        raise ValueError(f"{name} printed {len(matches)} times")
    value = float(matches[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {matches[0]}")
    return value


def main(argv):
    parser = argparse.ArgumentParser(description="Real-number model parameters from block simulations, and the "
                                                 "model against the transistors. Run by signoff with no options.")
    parser.add_argument("--wake", help="wrdata file of v(out) v(pd) from the wake_light bench: print its release "
                                       "figures as the model's are printed, and stop")
    args = parser.parse_args(argv[1:])
    if args.wake:
        try:
            times, (outs, sums) = read_wrdata(args.wake, vectors=2)
            figures = wake_figures(times, outs, sums)
        except (OSError, UnicodeDecodeError, WaveformError, ValueError) as error:
            sys.exit(f"model: {args.wake}: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    env = os.environ
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    cells = trim.kit_cells(pathlib.Path(netlist).read_text(),
                           ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nor2_1", "sg13g2_nor3_1"])

    # FEEDBACK NETWORK
    ngspice(directory, "model_feedback", feedback_deck(header, netlist))
    out_drive = read_columns(directory / "feedback_out_drive.txt", 5)
    current_drive = read_columns(directory / "feedback_current_drive.txt", 5)
    network = {}
    for index, (range_name, _) in enumerate(RANGES):
        columns = slice(1 + 2 * index, 3 + 2 * index)
        network[range_name] = feedback_network(
            out_drive[:, 0], out_drive[:, columns] @ [1, 1j], current_drive[:, columns] @ [1, 1j])

    # SUMMING NODE AND OVERLOAD, IN THE CHANNEL
    tag, text, cpd = PROBE_CPD
    log = ngspice(directory, "model_probe",
                  channel_deck(header, netlist, cells, "ac", text, PROBE_CONTROL.format(overload=OVERLOAD_CURRENT),
                               PROBE))
    cin = {name: figure(log, f"sum_cap_{name}_pf") * 1e-12 - cpd - network[name][1] for name, _ in RANGES}
    overload = {name: figure(log, f"overload_{name}_v") for name, _ in RANGES}
    sum_min = figure(log, "sum_overload_low_v")

    # OFFSETS AND TRIM REFERENCE
    log = ngspice(directory, "model_offsets",
                  offsets_deck(header, netlist, cells, vdd, env["SIGNOFF_VREF"], env["SIGNOFF_IBIAS"],
                               env["SIGNOFF_IDARK"]))
    offset_32 = figure(log, "offset_mid_mv") * 1e-3
    lsb = (figure(log, "offset_high_mv") - figure(log, "offset_low_mv")) * 1e-3 / 63
    trim_level = figure(log, "trim_level_v")

    # The search runs with the half-step cell on, so the shift to the trim reference is taken with it on.
    ngspice(directory, "model_shift", shift_deck(header, netlist, cells, vdd))
    sweep = read_columns(directory / "open_loop_dc.txt", 2)
    sweep_half = read_columns(directory / "open_loop_dc_half.txt", 2)
    vos_trip = output_shift(sweep_half[:, 0], sweep_half[:, 1], vref, trim_level)
    half_step = input_at(sweep_half[:, 0], sweep_half[:, 1], vref) - input_at(sweep[:, 0], sweep[:, 1], vref)

    # NOISE
    log = ngspice(directory, "model_noise", channel_deck(header, netlist, cells, "noise", text, noise_control()))
    transistor_noise = figure(log, "in_rms_na")
    noise = read_columns(directory / "channel_noise.txt", 2)
    ct = network["low"][1] + cpd + cin["low"]
    noise_white, noise_flicker, noise_voltage = fit_noise(noise[:, 0], noise[:, 1], ct, network["low"][0])

    # LATCH
    ngspice(directory, "model_latch", latch_deck(header, netlist, cells, trim_level))
    latch = read_columns(directory / "latch_q.txt", 2)
    latch_offset = latch_trip(latch[:, 0], latch[:, 1], vdd)

    # RELEASE DELAY
    # The longer of a first wake-up and one after a short power-down, as the release_delay row takes it.
    log = ngspice(directory, "model_delay", channel_deck(header, netlist, cells, "blk_delay"))
    release_us = figure(log, "delay_us")

    # OP-AMP IN PLACE, EACH RANGE AND CPD
    opamp = {}
    for cpd_tag, cpd_text, _ in CPDS:
        ngspice(directory, f"model_opamp_{cpd_tag}",
                channel_deck(header, netlist, cells, "ac", cpd_text, OPAMP_CONTROL.format(tag=cpd_tag)))
        for range_name, _ in RANGES:
            table = read_columns(directory / f"opamp_{range_name}_{cpd_tag}.txt", 3)
            opamp[range_name, cpd_tag] = fit_opamp(table[:, 0], table[:, 1] + 1j * table[:, 2])

    # PARAMETER FILES
    params = {}
    for cpd_tag, cpd_text, value in CPDS:
        values = dict(vdd=vdd, cpd=value, vos0=offset_32, lsb=lsb, half_step=half_step, trim_level=trim_level,
                      vos_trip=vos_trip, latch_offset=latch_offset, latch_noise=LATCH_NOISE,
                      noise_white=noise_white, noise_flicker=noise_flicker, noise_voltage=noise_voltage,
                      out_max=overload["low"], out_max_high=overload["high"], sum_min=sum_min,
                      release_us=release_us, step=MODEL_STEP)
        for range_name, _ in RANGES:
            suffix = "_high" if range_name == "high" else ""
            for name, number in opamp[range_name, cpd_tag].items():
                values[name + suffix] = number
            values["rf" + suffix], values["cf" + suffix] = network[range_name]
            values["cin" + suffix] = cin[range_name]
        params[cpd_tag] = directory / f"channel_rn_cpd{cpd_tag}.params"
        params[cpd_tag].write_text(params_text(values, f"Generated by signoff sim signoff/mpd_tia.toml model "
                                                       f"--corner {env['SIGNOFF_CORNER']}, Cpd {cpd_text}"))

    # BANDWIDTH, MODEL AGAINST TRANSISTORS, EACH RANGE AND CPD
    transistor_bw = {}
    for cpd_tag, cpd_text, _ in CPDS:
        log = ngspice(directory, f"model_ac_{cpd_tag}", channel_deck(header, netlist, cells, "ac", cpd_text))
        transistor_bw["low", cpd_tag] = figure(log, "bw_mhz")
        transistor_bw["high", cpd_tag] = figure(log, "bw_high_mhz")
    for range_name, full_scale in RANGES:
        suffix = "_high" if range_name == "high" else ""
        errors = {}
        bandwidths = {}
        for cpd_tag, _, _ in CPDS:
            table = run_model(directory, f"model_step_{range_name}_{cpd_tag}", params[cpd_tag],
                              STEP_CURRENT=full_scale / 28, HIGH_RANGE=int(range_name == "high"))
            model_bw = bandwidth_from_step(table[:, 0], table[:, 1]) / 1e6
            bandwidths[cpd_tag] = (model_bw, transistor_bw[range_name, cpd_tag])
            errors[cpd_tag] = error_pct(*bandwidths[cpd_tag])
            print(f"bw{suffix}_cpd{cpd_tag}_mhz = {model_bw:.4f}")
            print(f"transistor_bw{suffix}_cpd{cpd_tag}_mhz = {bandwidths[cpd_tag][1]:.4f}")
            print(f"bw_error{suffix}_cpd{cpd_tag}_pct = {errors[cpd_tag]:.3f}")
        key, error = worst(errors)
        print(f"bw{suffix}_mhz = {bandwidths[key][0]:.4f}")
        print(f"transistor_bw{suffix}_mhz = {bandwidths[key][1]:.4f}")
        print(f"bw_error{suffix}_pct = {error:.3f}")

    # NOISE, MODEL AGAINST TRANSISTORS
    # The same 1 uA step at the noise run's own step gives the model's |Zt|.
    samples = f"{NOISE_STEP * 1e9:g}"
    step_run = run_model(directory, "model_noise_step", params[tag], MODEL_STEP=NOISE_STEP, SAMPLE_NS=samples,
                         STEP_CURRENT=1e-6, START_NS=2000, STOP_NS=42000)
    noise_run = run_model(directory, "model_noise_run", params[tag], MODEL_STEP=NOISE_STEP, SAMPLE_NS=samples,
                          STEP_CURRENT=0, NOISE=1, START_NS=0,
                          STOP_NS=f"{NOISE_SAMPLES * NOISE_STEP * 1e9:g}")
    model_noise = input_noise(noise_run[:, 1], NOISE_STEP, step_run[:, 0], step_run[:, 1], 1e-6) * 1e9
    print(f"noise_na = {model_noise:.4f}")
    print(f"transistor_noise_na = {transistor_noise:.4f}")
    print(f"noise_error_pct = {error_pct(model_noise, transistor_noise):.3f}")

    # OVERLOAD, EACH RANGE
    for range_name, full_scale in RANGES:
        suffix = "_high" if range_name == "high" else ""
        table = run_model(directory, f"model_overload_{range_name}", params[tag], BASE_CURRENT=full_scale,
                          STEP_CURRENT=OVERLOAD_CURRENT, START_NS=OVERLOAD_START * 1e9, END_NS=OVERLOAD_END * 1e9,
                          STOP_NS=OVERLOAD_STOP * 1e9, SAMPLE_NS=10, HIGH_RANGE=int(range_name == "high"))
        level = level_between(table[:, 0], table[:, 1], OVERLOAD_END - 2e-6, OVERLOAD_END - 0.1e-6)
        recovery = recovery_time(table[:, 0], table[:, 1], OVERLOAD_END, RECOVERY_TOLERANCE)
        print(f"overload_out{suffix}_v = {level:.4f}")
        print(f"transistor_overload_out{suffix}_v = {overload[range_name]:.4f}")
        print(f"overload_recovery{suffix}_us = {recovery * 1e6:.3f}")

    # OVERLOAD ENTRY AND WAKE-UPS, EACH RANGE
    # The model on the stimulus of benches/step.sp and wake_light.sp, measured as their rows are.
    for range_name, _ in RANGES:
        suffix = "_high" if range_name == "high" else ""
        step_record, wake_record = run_transients(directory, f"model_transients_{range_name}",
                                                  params[TRANSIENT_CPD[0]], range_name == "high")
        times, (outs, sums) = step_record
        figures = entry_figures(times, outs, sums)
        times, (outs, sums) = wake_record
        figures.update(wake_figures(times, outs, sums))
        for name, value in figures.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}{suffix}_{unit} = {value:.6g}")

    # PARAMETERS
    for range_name, _ in RANGES:
        suffix = "_high" if range_name == "high" else ""
        for name in ("a0", "f_unity", "f_p2", "f_z"):
            print(f"opamp_{name}{suffix} = {opamp[range_name, tag][name]:.5g}")
        print(f"rf{suffix}_kohm = {network[range_name][0] / 1e3:.4f}")
        print(f"cf{suffix}_pf = {network[range_name][1] * 1e12:.4f}")
        print(f"cin{suffix}_pf = {cin[range_name] * 1e12:.4f}")
    print(f"vos0_mv = {offset_32 * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"half_step_mv = {half_step * 1e3:.4f}")
    print(f"trim_level_v = {trim_level:.4f}")
    print(f"vos_trip_mv = {vos_trip * 1e3:.4f}")
    print(f"latch_offset_mv = {latch_offset * 1e3:.3f}")
    print(f"noise_white_pa = {noise_white * 1e12:.4f}")
    print(f"noise_voltage_nv = {noise_voltage * 1e9:.3f}")
    print(f"sum_min_v = {sum_min:.4f}")
    print(f"release_us = {release_us:.4f}")


if __name__ == "__main__":
    main(sys.argv)
