import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "rtl" / "mpd_channel_rn.sv"
BENCH = ROOT / "tests" / "model_response.sv"
TRANSIENTS = ROOT / "benches" / "model_overload_wake.sv"
TT_PARAMS = ROOT / "benches" / "channel_rn_tt.params"
# The bench changes the input at 2000.5 ns and prints each value half a model
# step after the model made it. The model takes the step at 2001 ns, where the
# trapezoidal rule centres it half a step earlier, so the printed response
# starts at 2001 ns.
STEP_TIME = 2001e-9
HALF_STEP = 0.5e-9
STEP_CURRENT = 10e-6
RECOVERY_TOLERANCE = 1e-3

# WAKE-UPS IN benches/model_overload_wake.sv
# Enable crosses half its 5 ns edge 2.5 ns after each rise, and the model
# takes it at its next 1 ns step.
RELEASE_US = 1.5
ENABLE_DELAY = 2.5e-9
WAKE_RISES = {"dark": 1e-6, "full": 7e-6, "overload": 13e-6}
RESTART_RISE, RESTART_FALL, RESTART_AGAIN = 19e-6, 19.6e-6, 19.9e-6
MILLIAMP_STEP = 9e-6


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def without_release(source, directory):
    """A copy of a case file with its release_us line taken out."""
    path = directory / source.name
    path.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                            if not line.startswith("release_us")))
    return path


def with_release(source, directory, release_us):
    """A copy of a case file with another release delay."""
    path = directory / source.name
    path.write_text(without_release(source, directory).read_text() + f"release_us {release_us}\n")
    return path


def run_model(tmp_path, params):
    build = tmp_path / "model_response.vvp"
    response = tmp_path / "model_response.txt"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_response", "-o", str(build),
                    f'-DPARAM_FILE="{params}"', f'-DRESPONSE_FILE="{response}"', str(MODEL), str(BENCH)],
                   check=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=300)
    return run, response


def analytic_step(values, times, step_current=STEP_CURRENT, suffix=""):
    """Step response of Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf Ct) + a0 (1 + s/wz)(1 + s Rf Cf)]."""
    a0, rf, cf = (values[name + suffix] for name in ("a0", "rf", "cf"))
    ct = cf + values["cpd"] + values["cin" + suffix]
    wu, wp2, wz = (2 * math.pi * values[name + suffix] for name in ("f_unity", "f_p2", "f_z"))
    wp1 = wu / math.sqrt(a0 ** 2 * (1 + (wu / wz) ** 2) / (1 + (wu / wp2) ** 2) - 1)
    opamp_den = np.polymul([1 / wp1, 1], [1 / wp2, 1])
    numerator = rf * a0 * np.array([1 / wz, 1])
    denominator = np.polyadd(np.polymul(opamp_den, [rf * ct, 1]), a0 * np.polymul([1 / wz, 1], [rf * cf, 1]))
    poles = np.roots(denominator)
    derivative = np.polyder(denominator)
    response = np.full(len(times), np.polyval(numerator, 0) / np.polyval(denominator, 0), dtype=complex)
    for pole in poles:
        residue = np.polyval(numerator, pole) / np.polyval(derivative, pole)
        response += residue / pole * np.exp(pole * times)
    return step_current * response.real


def rest_level(values, code, current=0.0, suffix=""):
    a0 = values["a0" + suffix]
    return (0.2 + values["vos0"] + values["lsb"] * (code - 32)
            + current * values["rf" + suffix] * a0 / (1 + a0))


def trace(lines, label):
    return np.array([[float(field) for field in line[1:]] for line in lines if line[0] == label])


def settling(times, values, release, final):
    """Time after release until the output stays within the tolerance of final."""
    after = times >= release
    outside = np.nonzero(after & (np.abs(values - final) > RECOVERY_TOLERANCE))[0]
    return 0.0 if len(outside) == 0 else times[outside[-1] + 1] - release


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("model_known")
    params = CASES / "channel_rn_known.params"
    run, response = run_model(tmp_path, params)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [line.split() for line in response.read_text().splitlines()]
    return read_params(params), lines


def test_step_follows_analytic_response(known):
    values, lines = known
    step = trace(lines, "step")
    rest = step[0, 1]
    assert rest == pytest.approx(rest_level(values, 40), abs=1e-9)

    after = step[:, 0] > STEP_TIME
    expected = analytic_step(values, step[after, 0] - STEP_TIME)
    final = expected[-1]
    assert final == pytest.approx(STEP_CURRENT * values["rf"] * values["a0"] / (1 + values["a0"]), rel=1e-6)
    assert np.max(np.abs(step[after, 1] - rest - expected)) < 0.009 * final


def test_step_tells_a_doubled_pole(known):
    """The comparison above must not pass a response whose loop is twice as slow."""
    values, lines = known
    step = trace(lines, "step")
    after = step[:, 0] > STEP_TIME
    slow = dict(values, cf=2 * values["cf"])
    expected = analytic_step(slow, step[after, 0] - STEP_TIME)
    assert np.max(np.abs(step[after, 1] - step[0, 1] - expected)) > 0.05 * expected[-1]


def test_high_range_step(known):
    """The high range takes its own feedback and op-amp, and the offset stays the same."""
    values, lines = known
    step = trace(lines, "high")
    rest = step[0, 1]
    assert rest == pytest.approx(rest_level(values, 40), abs=1e-7)
    start = step[1, 0] + HALF_STEP
    after = step[:, 0] > start
    expected = analytic_step(values, step[after, 0] - start, 100e-6, "_high")
    assert expected[-1] == pytest.approx(100e-6 * values["rf_high"] * values["a0_high"] / (1 + values["a0_high"]),
                                         rel=1e-6)
    assert np.max(np.abs(step[after, 1] - rest - expected)) < 0.009 * expected[-1]
    low = analytic_step(values, step[after, 0] - start, 100e-6)
    assert np.max(np.abs(step[after, 1] - rest - low)) > 0.5 * expected[-1]


def test_offset_follows_code(known):
    values, lines = known
    rest24 = [float(line[1]) for line in lines if line[0] == "rest24"]
    assert rest24 == [pytest.approx(rest_level(values, 24), abs=1e-9)]
    assert rest_level(values, 24) == pytest.approx(0.2 + 1e-3 - 8 * 0.25e-3)


def test_trim_mode_sign(known):
    """Code 40 leaves +2.94 mV at the input in trim and drives out to the low range's top; code 24 leaves -1.06 mV.

    The range pin is high throughout, and is ignored in trim.
    """
    values, lines = known
    votes = {line[0]: (float(line[1]), int(line[2])) for line in lines if line[0].startswith(("trim", "latch"))}
    assert votes["trim40"] == (pytest.approx(values["out_max"], abs=1e-12), 1)
    assert values["out_max"] != values["out_max_high"]
    assert votes["trim24"] == (pytest.approx(0.0, abs=1e-12), 0)


def test_trim_nulls_at_the_shift(known):
    """An offset of vos_trip in trim puts out at the trim level; the small-signal gain alone would leave it at 0.5 V."""
    values, lines = known
    level = [float(line[1]) for line in lines if line[0] == "null"]
    assert level == [pytest.approx(values["trim_level"], abs=1e-5)]


def test_trip_offset(known):
    """The model's own trip for testbenches: 1 uV above it the latch reads high, 1 uV below low."""
    values, lines = known
    votes = {line[0]: int(line[2]) for line in lines if line[0] in ("trip_above", "trip_below")}
    assert votes == {"trip_above": 1, "trip_below": 0}
    trip = [float(line[1]) for line in lines if line[0] == "trip_offset"]
    level, rest = values["trim_level"], 0.2
    expected = (level + values["latch_offset"] - rest) * values["vos_trip"] / (level - rest) - values["half_step"]
    assert trip == [pytest.approx(expected, rel=1e-9)]


@pytest.mark.parametrize("name, level", [("trip_offset_at_rest", 0.2), ("trip_offset_near_rest", 0.205)])
def test_trip_offset_with_the_reference_near_rest(known, name, level):
    """Within 10 mV of vref the trip takes the gain at rest, a0, and ignores vos_trip (0 V, then -1 V)."""
    values, lines = known
    trip = [float(line[1]) for line in lines if line[0] == name]
    expected = (level + values["latch_offset"] - 0.2) / values["a0"] - values["half_step"]
    assert trip == [pytest.approx(expected, rel=1e-9)]
    assert trip[0] != pytest.approx(-values["half_step"], abs=1e-9)


# OVERLOAD
@pytest.mark.parametrize("range_name, full_scale, suffix", [("low", 28e-6, ""), ("high", 280e-6, "_high")])
def test_overload_holds_the_top_swing_and_recovers(known, range_name, full_scale, suffix):
    values, lines = known
    run = trace(lines, f"overload_{range_name}")
    times, out, summing = run[:, 0], run[:, 1], run[:, 2]
    start, release = times[100], times[600]
    final = rest_level(values, 40, full_scale, suffix)
    assert out[0] == pytest.approx(final, abs=1e-6)
    during = (times > start + 1e-6) & (times < release)
    assert np.all(np.abs(out[during] - values["out_max" + suffix]) < 1e-9)
    assert np.all(np.abs(summing[during] - values["sum_min"]) < 1e-9)

    # The loop takes some 100 ns to leave the clamp, and well under a microsecond to settle.
    recovery = settling(times, out, release, final)
    assert 40e-9 < recovery < 1e-6
    assert out[-1] == pytest.approx(final, abs=1e-6)


# POWER-DOWN
def test_power_down_and_wake(known):
    values, lines = known
    awake = [float(line[1]) for line in lines if line[0] == "awake"]
    assert awake == [pytest.approx(rest_level(values, 40, 10e-6), abs=1e-6)]
    assert [(float(line[1]), int(line[2])) for line in lines if line[0] == "down"] == [(0.0, 0)]
    run = trace(lines, "wake")
    times, out = run[:, 0], run[:, 1]
    assert out[0] < 0.1
    recovery = settling(times, out, times[0], awake[0])
    assert 40e-9 < recovery < 2e-6
    assert out[-1] == pytest.approx(awake[0], abs=1e-6)


def test_latch_offset_sign(known):
    values, lines = known
    assert (values["trim_level"], values["latch_offset"]) == (0.3, 2e-3)
    votes = {line[0]: int(line[2]) for line in lines if line[0].startswith("latch")}
    assert votes == {"latch_above": 1, "latch_below": 0, "latch_again": 1}


def test_latch_holds_outside_a_search(known):
    """With trim_en low a clock edge leaves cmp as it was, low with out above the trip and high with out below."""
    _, lines = known
    votes = {line[0]: int(line[2]) for line in lines if line[0].startswith("held")}
    assert votes == {"held_low": 0, "held_high": 1}


@pytest.mark.parametrize("name", ["channel_rn_missing.params", "channel_rn_garbled.params",
                                  "channel_rn_unknown.params", "channel_rn_swing.params"])
def test_bad_parameter_file_stops(tmp_path, name):
    run, _ = run_model(tmp_path, CASES / name)
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr


def test_absent_parameter_file_stops(tmp_path):
    run, _ = run_model(tmp_path, CASES / "channel_rn_absent.params")
    assert run.returncode != 0
    assert "cannot open" in run.stdout + run.stderr


def test_missing_release_delay_stops(tmp_path):
    run, _ = run_model(tmp_path, without_release(CASES / "channel_rn_known.params", tmp_path))
    assert run.returncode != 0
    assert "lacks release_us" in run.stdout + run.stderr


@pytest.mark.parametrize("release_us", [0, -1.5, 150])
def test_release_delay_out_of_range_stops(tmp_path, release_us):
    run, _ = run_model(tmp_path, with_release(CASES / "channel_rn_known.params", tmp_path, release_us))
    assert run.returncode != 0
    assert "release delay out of range" in run.stdout + run.stderr


# OVERLOAD ENTRY AND WAKE-UPS
def run_transients(tmp_path, params, high):
    build = tmp_path / "model_overload_wake.vvp"
    step_file = tmp_path / "step.txt"
    wake_file = tmp_path / "wake.txt"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_overload_wake", "-o", str(build),
                    f"-Pmodel_overload_wake.HIGH_RANGE={high}", f'-DPARAM_FILE="{params}"',
                    f'-DSTEP_FILE="{step_file}"', f'-DWAKE_FILE="{wake_file}"', str(MODEL), str(TRANSIENTS)],
                   check=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and "FATAL" not in run.stdout + run.stderr, run.stdout + run.stderr
    step, wake = (np.loadtxt(path)[:, [0, 1, 3]] for path in (step_file, wake_file))
    return step, wake


@pytest.fixture(scope="module", params=[0, 1], ids=["low", "high"])
def transients(request, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("model_transients")
    params = CASES / "channel_rn_known.params"
    return request.param, read_params(params), *run_transients(tmp_path, params, request.param)


def release_time(wake, rise, end):
    """First sample after rise with the summing node off vss."""
    times, summing = wake[:, 0], wake[:, 2]
    free = np.nonzero((times > rise) & (times < end) & (summing != 0))[0]
    assert len(free), f"summing node held at vss from {rise} to {end} s"
    return times[free[0]]


def test_wait_follows_release_us(transients):
    """At each wake-up the summing node stays at vss for release_us after enable rises, and no longer."""
    _, values, _, wake = transients
    assert values["release_us"] == RELEASE_US
    times, summing = wake[:, 0], wake[:, 2]
    for name, rise in WAKE_RISES.items():
        release = release_time(wake, rise, rise + 5e-6)
        assert release - rise == pytest.approx(RELEASE_US * 1e-6 + ENABLE_DELAY, abs=1.5e-9), name
        assert np.all(summing[(times > rise) & (times < release)] == 0.0), name


def test_out_at_the_low_range_rail_during_wait(transients):
    """The op-amp senses vss with S2 and the second slice off, so out sits at out_max in either range."""
    _, values, _, wake = transients
    times, out = wake[:, 0], wake[:, 1]
    assert values["out_max"] != values["out_max_high"]
    for name, rise in WAKE_RISES.items():
        release = release_time(wake, rise, rise + 5e-6)
        assert out[np.argmin(np.abs(times - rise - 1e-9))] < 0.1, name
        held = (times > rise + 0.3e-6) & (times < release)
        assert np.all(np.abs(out[held] - values["out_max"]) < 1e-9), name


def test_settles_after_release(transients):
    """Dark and full scale settle at their levels within a microsecond; 1 mA keeps out at the range's rail."""
    high, values, _, wake = transients
    suffix = "_high" if high else ""
    full_scale = 28e-6 * (1 + 9 * high)
    times, out, summing = wake[:, 0], wake[:, 1], wake[:, 2]
    for name, current in (("dark", 0.0), ("full", full_scale)):
        rise = WAKE_RISES[name]
        release = release_time(wake, rise, rise + 5e-6)
        final = rest_level(values, 32, current, suffix)
        window = (times >= release) & (times <= rise + 5e-6)
        assert settling(times[window], out[window], release, final) < 1e-6, name
        assert out[window][-1] == pytest.approx(final, abs=1e-6), name
    rise = WAKE_RISES["overload"]
    release = release_time(wake, rise, rise + 5e-6)
    after = (times > release + 10e-9) & (times < rise + 5e-6)
    assert np.all(np.abs(out[after] - values["out_max" + suffix]) < 1e-9)
    assert np.all(np.abs(summing[after] - values["sum_min"]) < 1e-9)


def test_enable_low_during_wait_restarts_it(transients):
    """Enable low 0.6 us into the wait and high again 0.3 us later: the wait runs again from the second rise."""
    _, values, _, wake = transients
    times, out, summing = wake[:, 0], wake[:, 1], wake[:, 2]
    down = (times > RESTART_FALL + 10e-9) & (times < RESTART_AGAIN)
    assert np.all(out[down] == 0.0) and np.all(summing[down] == 0.0)
    release = release_time(wake, RESTART_RISE, RESTART_RISE + 4e-6)
    assert release - RESTART_AGAIN == pytest.approx(RELEASE_US * 1e-6 + ENABLE_DELAY, abs=1.5e-9)
    held = (times > RESTART_AGAIN + 0.3e-6) & (times < release)
    assert np.all(np.abs(out[held] - values["out_max"]) < 1e-9)


def milliamp_entry(step):
    """Output before the 1 mA step, and the lowest output over the 3 us after it."""
    times, out = step[:, 0], step[:, 1]
    before = out[(times > MILLIAMP_STEP - 100e-9) & (times < MILLIAMP_STEP)]
    after = out[(times > MILLIAMP_STEP) & (times < MILLIAMP_STEP + 3e-6)]
    return before, after


def test_no_fold_back_after_milliamp_step(transients):
    """From full scale to 1 mA in 5 ns out never falls below its full-scale level, and it reaches the rail."""
    high, values, step, _ = transients
    suffix = "_high" if high else ""
    before, after = milliamp_entry(step)
    full_scale = rest_level(values, 32, 28e-6 * (1 + 9 * high), suffix)
    assert np.all(np.abs(before - full_scale) < 1e-6)
    assert after.min() >= full_scale - 1e-9
    assert after[-1] == pytest.approx(values["out_max" + suffix], abs=1e-9)


@pytest.mark.parametrize("high", [0, 1], ids=["low", "high"])
def test_no_fold_back_with_the_tt_file(tmp_path, high):
    """The tt file's op-amp has a right-half-plane zero, which may dip out, but by less than 0.5 mV."""
    step, _ = run_transients(tmp_path, TT_PARAMS, high)
    before, after = milliamp_entry(step)
    assert np.ptp(before) < 1e-6
    assert after.min() > before.mean() - 0.5e-3
    assert after[-1] == pytest.approx(read_params(TT_PARAMS)["out_max" + ("_high" if high else "")], abs=1e-9)
