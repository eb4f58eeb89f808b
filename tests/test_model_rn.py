import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "rtl" / "mpd_channel_rn.sv"
BENCH = ROOT / "tests" / "model_response.sv"
STEP_TIME = 2000.5e-9  # the input changes half a model step before the model takes it
STEP_CURRENT = 10e-6


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def run_model(tmp_path, params):
    build = tmp_path / "model_response.vvp"
    response = tmp_path / "model_response.txt"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_response", "-o", str(build),
                    f'-DPARAM_FILE="{params}"', f'-DRESPONSE_FILE="{response}"', str(MODEL), str(BENCH)],
                   check=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=300)
    return run, response


def analytic_step(values, times):
    """Step response of Zt = Rf a0 (1 + s/wz) / [(1 + s/wp1)(1 + s/wp2)(1 + s Rf Ct) + a0 (1 + s/wz)(1 + s Rf Cf)]."""
    a0, rf, cf = values["a0"], values["rf"], values["cf"]
    ct = cf + values["cpd"] + values["cin"]
    wu, wp2, wz = (2 * math.pi * values[name] for name in ("f_unity", "f_p2", "f_z"))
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
    return STEP_CURRENT * response.real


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
    step = np.array([[float(field) for field in line[1:]] for line in lines if line[0] == "step"])
    rest = step[0, 1]
    assert rest == pytest.approx(0.2 + 1e-3 + 8 * 0.25e-3, abs=1e-9)

    after = step[:, 0] > STEP_TIME
    expected = analytic_step(values, step[after, 0] - STEP_TIME)
    final = expected[-1]
    assert final == pytest.approx(STEP_CURRENT * values["rf"] * values["a0"] / (1 + values["a0"]), rel=1e-6)
    assert np.max(np.abs(step[after, 1] - rest - expected)) < 0.009 * final


def test_step_tells_a_doubled_pole(known):
    """The comparison above must not pass a response whose loop is twice as slow."""
    values, lines = known
    step = np.array([[float(field) for field in line[1:]] for line in lines if line[0] == "step"])
    after = step[:, 0] > STEP_TIME
    slow = dict(values, cf=2 * values["cf"])
    expected = analytic_step(slow, step[after, 0] - STEP_TIME)
    assert np.max(np.abs(step[after, 1] - step[0, 1] - expected)) > 0.05 * expected[-1]


def test_offset_follows_code(known):
    _, lines = known
    rest24 = [float(line[1]) for line in lines if line[0] == "rest24"]
    assert rest24 == [pytest.approx(0.2 + 1e-3 - 8 * 0.25e-3, abs=1e-9)]


def test_trim_mode_sign(known):
    """Code 40 leaves +3.125 mV at the input in trim and drives out to vdd; code 24 leaves -0.875 mV."""
    _, lines = known
    votes = {line[0]: (float(line[1]), int(line[2])) for line in lines if line[0].startswith(("trim", "latch"))}
    assert votes["trim40"] == (pytest.approx(1.2), 1)
    assert votes["trim24"] == (pytest.approx(0.0, abs=1e-12), 0)


def test_latch_offset_sign(known):
    _, lines = known
    votes = {line[0]: int(line[2]) for line in lines if line[0].startswith("latch")}
    assert votes == {"latch_above": 1, "latch_below": 0}


@pytest.mark.parametrize("name", ["channel_rn_missing.params", "channel_rn_garbled.params",
                                  "channel_rn_unknown.params", "channel_rn_absent.params"])
def test_bad_parameter_file_stops(tmp_path, name):
    run, _ = run_model(tmp_path, CASES / name)
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr
