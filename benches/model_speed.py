#!/usr/bin/env python3
import argparse
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_trim_statistics as statistics  # noqa: E402

CHANNEL = ["signoff", "sim", "signoff/mpd_tia.toml", "channel", "--corner", "tt", "--samples", "0", "-j", "1"]
MODEL = ["signoff", "sim", "signoff/mpd_tia.toml", "model", "--corner", "tt", "-j", "1"]


def speed_ratio(transistor_seconds, model_seconds):
    if transistor_seconds <= 0 or model_seconds <= 0:
        raise ValueError("a wall time is not positive")
    return transistor_seconds / model_seconds


def timed(command, **options):
    start = time.monotonic()
    subprocess.run(command, cwd=ROOT, check=True, **options)
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/model_speed.txt")
    args = parser.parse_args()
    work = ROOT / "build" / "model"
    work.mkdir(parents=True, exist_ok=True)

    # MODEL, SEARCH AND A 0 TO 28 UA STEP
    subprocess.run(MODEL + ["--out", str(work / "speed_model")], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL, timeout=1800)
    params = work / "speed_model" / "spec" / "model" / "tt" / "channel_rn_cpd3p.params"
    offset_file = work / "speed_offset.txt"
    offset_file.write_text(f"{statistics.read_params(params)['vos0']:.6e}\n")
    model_seconds = {}
    for step in ("1e-9", "200e-9"):
        build = work / f"model_speed_{step}.vvp"
        result_file = work / f"speed_result_{step}.txt"
        compile_command = ["iverilog", "-g2012", "-s", "model_trim", "-o", str(build),
                           f'-DPARAM_FILE="{params}"', f'-DOFFSET_FILE="{offset_file}"',
                           f'-DRESULT_FILE="{result_file}"', f"-Pmodel_trim.MODEL_STEP={step}",
                           "-Pmodel_trim.STEP_CURRENT=28e-6", "rtl/mpd_channel_rn.sv", "rtl/mpd_trim_sar.sv",
                           "benches/model_trim.sv"]
        subprocess.run(compile_command, cwd=ROOT, check=True, timeout=300)
        model_seconds[step] = timed(["vvp", "-n", str(build)], stdout=subprocess.DEVNULL, timeout=3600)
        statistics.read_results(result_file, 1)

    # TRANSISTORS
    channel_seconds = timed(CHANNEL + ["--out", str(work / "speed_channel")], stdout=subprocess.DEVNULL,
                            timeout=7200)

    lines = ["Trim search and a 0 to 28 uA step at tt, wall time on one core (make model-speed)",
             f"transistors: {' '.join(CHANNEL)}: {channel_seconds:.1f} s",
             f"model parameters: {' '.join(MODEL)}"]
    for step, seconds in model_seconds.items():
        lines.append(f"model, vvp of benches/model_trim.sv at a {float(step) * 1e9:g} ns step: {seconds:.1f} s, "
                     f"ratio {speed_ratio(channel_seconds, seconds):.0f}")
    lines.append("At 200 ns the step response is not resolved (the closed-loop bandwidth is above the step's "
                 "Nyquist frequency), so that step serves trim runs only.")
    (ROOT / args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
