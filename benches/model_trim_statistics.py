#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Spread of the untrimmed offset: the standard deviation of offset_untrimmed over
# the trim bench's 30 mismatch samples at tt on the extracted core
# (signoff sim signoff/mpd_tia.toml trim --corner tt). Each corner is centred on
# its own code-32 offset from the model bench.
UNTRIMMED_SIGMA = 0.314e-3
SEEDS = {"tt": 11, "slow": 12, "fast": 13}


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def read_results(path, count):
    """Lines of untrimmed offset (V), code and trimmed offset (V); exactly count of them."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path} line {number}: expected 3 fields")
        code = int(fields[1])
        if not 0 <= code <= 63:
            raise ValueError(f"{path} line {number}: code {code}")
        rows.append((float(fields[0]), code, float(fields[2])))
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} searches, expected {count}")
    return rows


def summary(rows):
    trimmed = np.array([row[2] for row in rows]) * 1e3
    codes = np.array([row[1] for row in rows])
    return {"trimmed_min_mv": trimmed.min(), "trimmed_max_mv": trimmed.max(),
            "trimmed_sigma_mv": trimmed.std(ddof=1), "code_min": codes.min(), "code_max": codes.max(),
            "code_sigma": codes.std(ddof=1)}


def run_corner(corner, count, work):
    out = work / f"stat_{corner}"
    subprocess.run(["signoff", "sim", "signoff/mpd_tia.toml", "model", "--corner", corner, "-j", "1",
                    "--out", str(out)], cwd=ROOT, check=True, timeout=1800,
                   stdout=subprocess.DEVNULL)
    params = out / "spec" / "model" / corner / "channel_rn_cpd3p.params"
    values = read_params(params)
    rng = np.random.default_rng(SEEDS[corner])
    offsets = rng.normal(values["vos0"], UNTRIMMED_SIGMA, count)
    offset_file = work / f"offsets_{corner}.txt"
    offset_file.write_text("".join(f"{value:.6e}\n" for value in offsets))
    result_file = work / f"trim_{corner}.txt"
    build = work / f"model_trim_{corner}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_trim", "-o", str(build),
                    f'-DPARAM_FILE="{params}"', f'-DOFFSET_FILE="{offset_file}"',
                    f'-DRESULT_FILE="{result_file}"', "-Pmodel_trim.MODEL_STEP=200e-9",
                    str(ROOT / "rtl/mpd_channel_rn.sv"), str(ROOT / "rtl/mpd_trim_sar.sv"),
                    str(ROOT / "benches/model_trim.sv")], check=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=7200)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RuntimeError(f"trim on the model failed at {corner}: {run.stdout}{run.stderr}")
    return read_results(result_file, count)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--count", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="doc/trim_statistics.csv")
    args = parser.parse_args()

    work = ROOT / "build" / "model"
    work.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, args.count, work) for corner in args.corners}
        results = {corner: future.result() for corner, future in futures.items()}

    with open(ROOT / args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "offset_untrimmed_mv", "code", "offset_trimmed_mv"])
        for corner in args.corners:
            for untrimmed, code, trimmed in results[corner]:
                writer.writerow([corner, f"{untrimmed * 1e3:.4f}", code, f"{trimmed * 1e3:.4f}"])
    for corner in args.corners:
        figures = summary(results[corner])
        print(corner, " ".join(f"{name}={value:.4g}" for name, value in figures.items()))


if __name__ == "__main__":
    sys.exit(main())
