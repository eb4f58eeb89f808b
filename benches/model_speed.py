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

    # MODEL: search, then a 0 to 28 uA step, at the model's own 1 ns step
    subprocess.run(MODEL + ["--out", str(work / "speed_model")], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL, timeout=1800)
    params = work / "speed_model" / "spec" / "model" / "tt" / "channel_rn_cpd3p.params"
    offset_file = work / "speed_offset.txt"
    offset_file.write_text(f"{statistics.read_params(params)['vos0']:.6e}\n")
    build = work / "model_speed.vvp"
    result_file = work / "speed_result.txt"
    compile_command = ["iverilog", "-g2012", "-s", "model_trim", "-o", str(build),
                       f'-DPARAM_FILE="{params}"', f'-DOFFSET_FILE="{offset_file}"',
                       f'-DRESULT_FILE="{result_file}"', "-Pmodel_trim.MODEL_STEP=1e-9",
                       "-Pmodel_trim.STEP_CURRENT=28e-6", "rtl/mpd_channel_rn.sv", "rtl/mpd_trim_sar.sv",
                       "benches/model_trim.sv"]
    subprocess.run(compile_command, cwd=ROOT, check=True, timeout=300)
    model_seconds = timed(["vvp", "-n", str(build)], stdout=subprocess.DEVNULL, timeout=3600)
    statistics.read_results(result_file, 1)

    # TRANSISTORS
    channel_seconds = timed(CHANNEL + ["--out", str(work / "speed_channel")], stdout=subprocess.DEVNULL,
                            timeout=7200)

    ratio = speed_ratio(channel_seconds, model_seconds)
    (ROOT / args.out).write_text(
        "Trim search and a 0 to 28 uA step at tt, wall time on one core (make model-speed)\n"
        f"transistors: {' '.join(CHANNEL)}: {channel_seconds:.1f} s\n"
        f"model: vvp of benches/model_trim.sv at a 1 ns step, parameters from {' '.join(MODEL)}: "
        f"{model_seconds:.1f} s\n"
        f"ratio: {ratio:.0f}\n")


if __name__ == "__main__":
    main()
