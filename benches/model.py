#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CPDS = (("1p5", "1.5p", 1.5e-12), ("3p", "3p", 3e-12))
MODEL_STEP = 1e-9
SIMULATION_TIMEOUT = 600

# The latch noise is not extracted. 0.5 mV at the latch is 0.2 uV at the
# op-amp's input at 67 dB, far below an LSB.
LATCH_NOISE = 0.5e-3

# SUPPLIED CELLS
# signoff hands these over in the netlist, so a copied deck must not include them again.
SUPPLIED = ("mpd_core", "mpd_opamp", "mpd_trim_dac", "mpd_bias", "mpd_tgate", "mpd_midrail",
            "mpd_latch", "mpd_feedback")


# DECKS
def open_loop_copy(tag, cpd):
    """mpd_core open loop, loaded as in the channel: Rf and Cf into the photodiode, latch, ADC."""
    return f"""
iib_{tag} vdd ibias_{tag} {{ibias}}
xbias_{tag} vdd 0 ibias_{tag} vbp_{tag} mpd_bias
xcore_{tag} vdd 0 vref_in inn_{tag} out_{tag} vbp_{tag} code_high low low low low low low mpd_core
xfb_{tag} out_{tag} pd_{tag} 0 mpd_feedback
cpd_{tag} pd_{tag} 0 {cpd}
idk_{tag} pd_{tag} 0 {{idark}}
rsh_{tag} pd_{tag} 0 1g
xwp_{tag} pd_{tag} 0 cparasitic c=30f
xlatch_{tag} vdd 0 low out_{tag} mid cmp_{tag} mpd_latch
cadc_{tag} out_{tag} 0 2p
lhold_{tag} out_{tag} inn_{tag} 1g
vac_{tag} drive_{tag} 0 dc 0 ac 1
cdrive_{tag} drive_{tag} inn_{tag} 1
"""


BLOCKS = """* model bench: op-amp open loop, input capacitance and feedback cell
.include {header}
.include {netlist}
{kit_cells}

* SUPPLY, REFERENCE AND PINS
* trim_en low and code 100000, as in operation
vsup vdd 0 {{vdd}}
vref vref_in 0 {{vref}}
vlow low 0 0
vhigh code_high 0 {{vdd}}
xmid vdd 0 low mid mpd_midrail

* OPEN LOOP AT EACH CPD
* inn follows out through a large inductor at DC, so out rests near vref.
{open_loops}

* INPUT CAPACITANCE
* The summing node as the channel has it, without Cpd and the feedback cell:
* the sensing gate on, the reference gate off, the wire loads and the op-amp's inn.
iib_c vdd ibias_c {{ibias}}
xbias_c vdd 0 ibias_c vbp_c mpd_bias
xcore_c vdd 0 vref_in sg_c out_c vbp_c code_high low low low low low low mpd_core
xsum_c sum_c sg_c code_high low vdd 0 mpd_tgate
xref_c vref_in sg_c low code_high vdd 0 mpd_tgate
xwp_c sum_c 0 cparasitic c=30f
xwg_c sg_c 0 cparasitic c=15f
xfb_c out_c pd_c 0 mpd_feedback
cpd_c pd_c 0 3p
rsh_c pd_c 0 1g
xlatch_c vdd 0 low out_c mid cmp_c mpd_latch
cadc_c out_c 0 2p
lhold_c out_c sum_c 1g
vac_c drive_c 0 dc 0 ac 1
cdrive_c drive_c sum_c 1

* FEEDBACK CELL ALONE
vfo out_f 0 dc {{vref}} ac 1
vfs sum_f 0 dc {{vref}} ac 0
xfb_f out_f sum_f 0 mpd_feedback

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saves} i(vac_c) i(vfs)
ac dec 20 1 1g
{open_loop_lets}
let y_in = -i(vac_c)
let y_fb = i(vfs)
wrdata opamp_ac.txt {open_loop_columns}
wrdata summing_node_ac.txt real(y_in) imag(y_in) real(y_fb) imag(y_fb)
alter vfo ac = 0
alter vfs ac = 1
ac dec 20 1 1g
let y_self = -i(vfs)
wrdata feedback_self_ac.txt real(y_self) imag(y_self)
.endc
.end
"""

LATCH = """* model bench: latch trip point
.include {header}
.include {netlist}
{kit_cells}

vlatch vdd 0 {{vdd}}
vlogic vdl 0 {{vdd}}

* CLOCK
* A 2 us period, evaluating while clk is high. Each evaluation takes a new input.
vck ckin 0 pulse({{vdd}} 0 1u 5n 5n 1u 2u)
xinv clk ckin vdl 0 sg13g2_inv_1

* INPUTS
* inp climbs from -8 mV to +8 mV about mid-rail in 0.25 mV steps, one a
* period, changed while the latch is in reset. Source impedances as in blk_latch.
vmid mid 0 {{vdd/2}}
vstair src_p mid pwl({stair})
rsp src_p inp 50k
cadc inp 0 2p
rsn mid inn 100k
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
LATCH_PERIOD = 2e-6


def stair_points():
    points = []
    for index in range(STAIR_COUNT):
        start = index * LATCH_PERIOD + 0.2e-6
        value = STAIR_LOW + index * STAIR_STEP
        points.append(f"{start:.4e} {value:.6e} {start + LATCH_PERIOD - 0.01e-6:.4e} {value:.6e}")
    return " ".join(points)


def latch_deck(header, netlist, cells):
    stop = STAIR_COUNT * LATCH_PERIOD * 1e6 + 1
    return LATCH.format(header=header, netlist=netlist, kit_cells=cells, stair=stair_points(), stop=stop)


def blocks_deck(header, netlist, cells):
    tags = [f"l{name}" for name, _, _ in CPDS]
    open_loops = "".join(open_loop_copy(tag, value) for tag, (_, value, _) in zip(tags, CPDS))
    lets = "\n".join(f"let a_{tag} = -v(out_{tag}) / v(inn_{tag})" for tag in tags)
    columns = " ".join(f"real(a_{tag}) imag(a_{tag})" for tag in tags)
    saves = " ".join(f"out_{tag} inn_{tag}" for tag in tags)
    return BLOCKS.format(header=header, netlist=netlist, kit_cells=cells, open_loops=open_loops,
                         open_loop_lets=lets, open_loop_columns=columns, saves=saves)


def offsets_deck(header, netlist, cells, vdd, vref, ibias, idark):
    circuit = trim.CIRCUIT.format(vdd=vdd, vref=vref, ibias=ibias, idark=idark, cpd="3p",
                                  bit_sources=trim.bit_sources())
    lines = [f"set vsup_v = {vdd}"]
    for name, code in (("vos_mid", 32), ("vos_low", 0), ("vos_high", 63)):
        lines += trim.set_code(str(code))
        lines += trim.closed_loop_offset(name)
    lines += ['echo "offset_mid_mv = $vos_mid"', 'echo "offset_low_mv = $vos_low"',
              'echo "offset_high_mv = $vos_high"']
    return "\n".join(["* model bench: closed-loop offsets at codes 32, 0 and 63", f".include {header}",
                      f".include {netlist}", cells, f".include {ROOT}/circuits/mpd_channel.sp",
                      circuit, ".control", *lines, ".endc", ".end", ""])


def channel_deck(header, netlist, cells, cpd, control):
    """benches/ac.sp's circuit as it stands, with its own control block or another."""
    text = (ROOT / "benches" / "ac.sp").read_text()
    body = []
    for line in text.splitlines()[1:]:
        match = re.match(r"\.include\s+circuits/(\S+)\.sp\s*$", line)
        if match:
            if match.group(1) not in SUPPLIED:
                body.append(f".include {ROOT}/circuits/{match.group(1)}.sp")
            continue
        body.append(line)
    circuit = "\n".join(body)
    if control is not None:
        start = circuit.index(".control")
        circuit = circuit[:start] + control + "\n.end\n"
    if ".control" not in circuit:
        raise ValueError("benches/ac.sp has no control block")
    return "\n".join([f"* model bench: channel at Cpd {cpd}", f".include {header}", f".include {netlist}",
                      cells, f".param cpd={cpd}", circuit, ""])


NOISE_CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(out) ipd dec 20 1k 2meg 1
setplot noise1
wrdata channel_noise.txt inoise_spectrum
.endc"""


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


def unity_crossing(freq, gain):
    """First frequency where |gain| falls through 1, interpolated on log scales."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("gain below 1 at the first point")
    for index in range(1, len(freq)):
        if magnitude[index] <= 1:
            f0, f1 = math.log(freq[index - 1]), math.log(freq[index])
            m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
            return math.exp(f0 + (f1 - f0) * m0 / (m0 - m1))
    raise ValueError("gain never falls to 1")


def opamp_response(freq, a0, f_unity, f_p2, f_z):
    """A(j w) of the model, with wp1 solved from |A(j wu)| = 1 as the model does."""
    wu, wp2, wz = (2 * math.pi * value for value in (f_unity, f_p2, f_z))
    ratio = a0 ** 2 * (1 + (wu / wz) ** 2) / (1 + (wu / wp2) ** 2) - 1
    wp1 = wu / np.sqrt(ratio)
    s = 2j * math.pi * np.asarray(freq)
    return a0 * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))


def fit_opamp(freq, gain):
    """a0, unity-gain frequency, second pole and zero of a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)).

    a0 is the first point and the unity-gain frequency the measured crossing.
    The second pole and the zero are searched on a logarithmic grid, twice, for
    the least complex log error from a fifth to five times the crossing, where
    the closed loop takes its bandwidth. Both are kept in the left half-plane.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    a0 = abs(gain[0])
    if np.real(gain[0]) <= 0:
        raise ValueError("open-loop gain is not positive at the first point")
    f_unity = unity_crossing(freq, gain)
    band = (freq >= f_unity / 5) & (freq <= f_unity * 5)
    if band.sum() < 6:
        raise ValueError("too few points about the unity-gain frequency")
    target = np.log(gain[band])
    low, high = math.log10(f_unity), math.log10(f_unity) + 4
    best = None
    for _ in range(2):
        grid = np.logspace(low, high, 161)
        poles, zeros = np.meshgrid(grid, grid, indexing="ij")
        wu, wp2, wz = 2 * math.pi * f_unity, 2 * math.pi * poles, 2 * math.pi * zeros
        ratio = a0 ** 2 * (1 + (wu / wz) ** 2) / (1 + (wu / wp2) ** 2) - 1
        ratio = np.where(ratio > 0, ratio, np.nan)
        wp1 = wu / np.sqrt(ratio)
        s = 2j * math.pi * freq[band]
        model = (a0 * (1 + s / wz[..., None]) / ((1 + s / wp1[..., None]) * (1 + s / wp2[..., None])))
        error = np.abs(np.log(model) - target)
        error = np.where(np.isfinite(error), error, np.inf).sum(axis=-1)
        index = np.unravel_index(np.argmin(error), error.shape)
        if not np.isfinite(error[index]):
            raise ValueError("no pole and zero fit the open-loop gain")
        best = (poles[index], zeros[index])
        step = (high - low) / 160
        low_pole, low_zero = math.log10(best[0]) - 4 * step, math.log10(best[1]) - 4 * step
        low, high = min(low_pole, low_zero), max(low_pole, low_zero) + 8 * step
    return {"a0": a0, "f_unity": f_unity, "f_p2": float(best[0]), "f_z": float(best[1])}


def value_at(freq, values, target):
    """Linear interpolation of a real table at one frequency inside it."""
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep")
    return float(np.interp(target, freq, values))


def feedback_values(freq, y_fb, y_self):
    """Rf from the low-frequency conductance, Cf at 1 MHz, and the cell's own load on the summing node."""
    omega = 2 * math.pi * 1e6
    rf = 1 / value_at(freq, y_fb.real, 1e3)
    cf = value_at(freq, y_fb.imag, 1e6) / omega
    shunt = value_at(freq, (y_self - y_fb).imag, 1e6) / omega
    if rf <= 0 or cf <= 0:
        raise ValueError(f"feedback cell gives Rf {rf} and Cf {cf}")
    return rf, cf, shunt


def fit_noise(freq, density, low=1e3, high=1e5):
    """White and 1/f parts of an input current density: density^2 = white^2 + flicker / f."""
    band = (freq >= low) & (freq <= high)
    if band.sum() < 5:
        raise ValueError("too few noise points")
    power = density[band] ** 2
    weight = 1 / power
    matrix = np.column_stack([np.ones(band.sum()), 1 / freq[band]]) * weight[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(matrix, power * weight, rcond=None)
    if white_power <= 0:
        raise ValueError("noise fit gives no white part")
    return math.sqrt(white_power), max(flicker, 0.0)


def latch_trip(times, q, vdd):
    """Input at which q first reads high, between the last low and first high steps."""
    decisions = []
    for index in range(STAIR_COUNT):
        sample = (index + 1) * LATCH_PERIOD - 0.05e-6
        decisions.append(np.interp(sample, times, q) > vdd / 2)
    if decisions[0] or not decisions[-1]:
        raise ValueError("latch trip point outside the staircase")
    first = decisions.index(True)
    if not all(decisions[first:]):
        raise ValueError("latch decisions are not monotonic along the staircase")
    return STAIR_LOW + (first - 0.5) * STAIR_STEP


def bandwidth_from_step(times, values):
    """-3 dB frequency of a step response: the transform of its differences, normalised to DC.

    The samples must be evenly spaced and begin before the step. The crossing
    is the first fall through 3 dB below DC, interpolated linearly in frequency.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 16 or len(times) != len(values):
        raise ValueError("step response too short")
    spacing = np.diff(times)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing.mean():
        raise ValueError("step response is not evenly spaced")
    if not np.all(np.isfinite(values)):
        raise ValueError("step response has a value that is not finite")
    impulse = np.diff(values)
    total = impulse.sum()
    if abs(total) < 1e-12 * max(1.0, np.abs(values).max()):
        raise ValueError("step response does not move")
    length = 1 << max(20, int(math.ceil(math.log2(len(impulse)))) + 2)
    spectrum = np.abs(np.fft.rfft(impulse, length)) / abs(total)
    freq = np.fft.rfftfreq(length, spacing.mean())
    level_db = 20 * np.log10(np.maximum(spectrum, 1e-300))
    below = np.nonzero(level_db <= -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("step response never falls 3 dB")
    index = below[0]
    f0, f1 = freq[index - 1], freq[index]
    d0, d1 = level_db[index - 1], level_db[index]
    return f0 + (f1 - f0) * (-3.0 - d0) / (d1 - d0)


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


PARAM_ORDER = ("vdd", "a0", "f_unity", "f_p2", "f_z", "rf", "cf", "cpd", "cin", "vos0", "lsb",
               "latch_offset", "latch_noise", "noise_white", "noise_flicker", "step")


def params_text(values, comment):
    lines = [f"# {comment}"]
    for name in PARAM_ORDER:
        lines.append(f"{name} {values[name]:.6e}")
    return "\n".join(lines) + "\n"


# RUNS
def ngspice(directory, name, deck):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT)
    log = run.stdout + run.stderr
    (directory / f"{name}.log").write_text(log)
    if run.returncode != 0:
        sys.exit(f"ngspice failed on {name} with exit code {run.returncode}")
    return log


def model_bandwidth(directory, tag, params_path):
    build = directory / f"model_step_{tag}.vvp"
    step_file = directory / f"model_step_{tag}.txt"
    subprocess.run(["iverilog", "-g2012", "-s", "model_step", "-o", str(build),
                    f"-DPARAM_FILE=\"{params_path}\"", f"-DSTEP_FILE=\"{step_file}\"",
                    str(ROOT / "rtl" / "mpd_channel_rn.sv"), str(ROOT / "benches" / "model_step.sv")],
                   check=True, timeout=SIMULATION_TIMEOUT)
    run = subprocess.run(["vvp", "-n", str(build)], cwd=directory, capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT)
    (directory / f"model_step_{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        sys.exit(f"model simulation failed at Cpd {tag}")
    table = np.loadtxt(step_file, ndmin=2)
    return bandwidth_from_step(table[:, 0], table[:, 1])


def figure(log, name):
    matches = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(matches) != 1:
        raise ValueError(f"{name} printed {len(matches)} times")
    value = float(matches[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {matches[0]}")
    return value


def main():
    env = os.environ
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    cells = trim.kit_cells(pathlib.Path(netlist).read_text(), ["sg13g2_inv_1", "sg13g2_buf_1"])

    # BLOCKS
    ngspice(directory, "model_blocks", blocks_deck(header, netlist, cells))
    opamp = read_columns(directory / "opamp_ac.txt", 1 + 2 * len(CPDS))
    node = read_columns(directory / "summing_node_ac.txt", 5)
    self_table = read_columns(directory / "feedback_self_ac.txt", 3)
    freq = opamp[:, 0]
    rf, cf, shunt = feedback_values(freq, node[:, 3] + 1j * node[:, 4],
                                    self_table[:, 1] + 1j * self_table[:, 2])
    cin = value_at(freq, node[:, 2], 1e5) / (2 * math.pi * 1e5) + shunt

    log = ngspice(directory, "model_offsets",
                  offsets_deck(header, netlist, cells, vdd, env["SIGNOFF_VREF"], env["SIGNOFF_IBIAS"],
                               env["SIGNOFF_IDARK"]))
    vos_mid = figure(log, "offset_mid_mv") * 1e-3
    lsb = (figure(log, "offset_high_mv") - figure(log, "offset_low_mv")) * 1e-3 / 63

    ngspice(directory, "model_noise", channel_deck(header, netlist, cells, "3p", NOISE_CONTROL))
    noise = read_columns(directory / "channel_noise.txt", 2)
    noise_white, noise_flicker = fit_noise(noise[:, 0], noise[:, 1])

    ngspice(directory, "model_latch", latch_deck(header, netlist, cells))
    latch = read_columns(directory / "latch_q.txt", 2)
    latch_offset = latch_trip(latch[:, 0], latch[:, 1], vdd)

    # MODEL AND TRANSISTORS AT EACH CPD
    errors = {}
    bandwidths = {}
    for index, (tag, text, value) in enumerate(CPDS):
        gain = opamp[:, 1 + 2 * index] + 1j * opamp[:, 2 + 2 * index]
        values = fit_opamp(freq, gain)
        values.update(vdd=vdd, rf=rf, cf=cf, cpd=value, cin=cin, vos0=vos_mid, lsb=lsb,
                      latch_offset=latch_offset, latch_noise=LATCH_NOISE, noise_white=noise_white,
                      noise_flicker=noise_flicker, step=MODEL_STEP)
        params_path = directory / f"channel_rn_cpd{tag}.params"
        params_path.write_text(params_text(values, f"Generated by signoff sim signoff/mpd_tia.toml model "
                                                   f"--corner {env['SIGNOFF_CORNER']}, Cpd {text}"))
        model_bw = model_bandwidth(directory, tag, params_path) / 1e6

        log = ngspice(directory, f"model_ac_{tag}", channel_deck(header, netlist, cells, text, None))
        transistor_bw = figure(log, "bw_mhz")
        errors[tag] = error_pct(model_bw, transistor_bw)
        bandwidths[tag] = (model_bw, transistor_bw)
        print(f"bw_cpd{tag}_mhz = {model_bw:.4f}")
        print(f"transistor_bw_cpd{tag}_mhz = {transistor_bw:.4f}")
        print(f"bw_error_cpd{tag}_pct = {errors[tag]:.3f}")
        if tag == CPDS[-1][0]:
            for name in ("a0", "f_unity", "f_p2", "f_z"):
                print(f"opamp_{name} = {values[name]:.5g}")

    key, error = worst(errors)
    print(f"rf_kohm = {rf / 1e3:.4f}")
    print(f"cf_pf = {cf * 1e12:.4f}")
    print(f"cin_pf = {cin * 1e12:.4f}")
    print(f"vos0_mv = {vos_mid * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"latch_offset_mv = {latch_offset * 1e3:.3f}")
    print(f"noise_white_pa = {noise_white * 1e12:.4f}")
    print(f"bw_mhz = {bandwidths[key][0]:.4f}")
    print(f"transistor_bw_mhz = {bandwidths[key][1]:.4f}")
    print(f"bw_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
