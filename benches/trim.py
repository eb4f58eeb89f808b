#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITS = 6
DRIFT_TEMPS = (-40, 0, 27, 55, 85)

# The bench around the whole channel. The photodiode is isolated, so only its
# dark current, capacitance and shunt remain on pd.
CIRCUIT = """
vsup vdd 0 {vdd}
iib vdd ibias {ibias}
vrs vref_src 0 {vref}
rrs vref_src vref 100
idk pd 0 {idark}
cpd pd 0 {cpd}
rsh pd 0 1g
cadc out 0 2p
vck ck_src 0 0
xck clk ck_src vdd 0 sg13g2_inv_1
vtr tr_src 0 0
xtr trim_en tr_src vdd 0 sg13g2_buf_1
{bit_sources}
vhr hr_src 0 0
xhr high_range hr_src vdd 0 sg13g2_buf_1
ven en_src 0 {vdd}
xen enable en_src vdd 0 sg13g2_buf_1
xchan vdd 0 pd vref ibias out clk trim_en code5 code4 code3 code2 code1 code0 cmp high_range enable mpd_channel
"""


def bit_sources():
    lines = []
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"vb{bit} b{bit}_src 0 0")
        lines.append(f"xb{bit} code{bit} b{bit}_src vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def set_code(expr):
    """Control lines that drive the code pins with the value of expr.

    Each op makes a new plot and drops the vectors of the last one, so values
    that must live on are kept in shell variables (set) and read back with $.
    """
    lines = [f"let code_now = {expr}"]
    for bit in range(BITS - 1, -1, -1):
        weight = 2 ** bit
        lines.append(f"let bit_v = $vsup_v * (floor(code_now / {weight}) - 2 * floor(code_now / {2 * weight}))")
        lines.append(f"alter vb{bit} dc = $&bit_v")
    return lines


def closed_loop_offset(name):
    return ["alter vtr dc = 0", "op", "let offset_now = 1000 * (v(pd) - v(vref))",
            f'set {name} = "$&offset_now"']


def control(vdd, drift):
    lines = [f"set vsup_v = {vdd}"]

    # UNTRIMMED AND RANGE
    for name, code in (("vos_mid", 2 ** (BITS - 1)), ("vos_low", 0), ("vos_high", 2 ** BITS - 1)):
        lines += set_code(str(code))
        lines += closed_loop_offset(name)

    # SEARCH
    # Open loop with the half-step cell on; a bit is kept while the output stays below mid-rail.
    lines += ["alter vtr dc = $vsup_v", "set code = 0", f"set weight = {2 ** (BITS - 1)}"]
    lines += [f"repeat {BITS}"]
    lines += ["  " + line for line in set_code("$code + $weight")]
    lines += ["  op", "  let above = v(out) - v(xchan.mid)",
              "  if above < 0", "    let kept = $code + $weight", '    set code = "$&kept"', "  end",
              "  let half_weight = $weight / 2", '  set weight = "$&half_weight"', "end"]

    # TRIMMED
    lines += set_code("$code")
    lines += closed_loop_offset("vos_trim")

    # TRIMMED, READ IN THE HIGH RANGE
    lines += ["alter vhr dc = $vsup_v"]
    lines += closed_loop_offset("vos_trim_high")
    lines += ["alter vhr dc = 0"]
    lines += [
        'echo "offset_untrimmed_mv = $vos_mid"',
        'echo "offset_trimmed_mv = $vos_trim"',
        'echo "offset_trimmed_high_mv = $vos_trim_high"',
        'echo "trim_code = $code"',
        'echo "trim_offset_low_mv = $vos_low"',
        'echo "trim_offset_high_mv = $vos_high"',
    ]

    # DRIFT
    if drift:
        for temp in DRIFT_TEMPS:
            tag = f"m{-temp}" if temp < 0 else f"p{temp}"
            lines += [f"option temp = {temp}", "op", "let offset_now = 1000 * (v(pd) - v(vref))",
                      f'echo "drift_offset_{tag}_mv = $&offset_now"']
    return "\n".join(lines)


def kit_cells(netlist_text, needed):
    """Copy the kit standard cells that the bench needs and the netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    missing = [cell for cell in needed if cell not in defined]
    if not missing:
        return ""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS
    text = library.read_text()
    blocks = []
    for cell in missing:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SystemExit(f"kit cell {cell} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def build_deck(header, netlist, vdd, vref, ibias, idark, cpd, drift):
    netlist_text = pathlib.Path(netlist).read_text()
    circuit = CIRCUIT.format(vdd=vdd, vref=vref, ibias=ibias, idark=idark, cpd=cpd,
                             bit_sources=bit_sources())
    return "\n".join([
        "* trim search on the whole channel",
        f".include {header}",
        f".include {netlist}",
        kit_cells(netlist_text, ["sg13g2_inv_1", "sg13g2_buf_1"]),
        f".include {ROOT}/circuits/mpd_core.sp",
        f".include {ROOT}/circuits/mpd_channel.sp",
        circuit,
        ".control",
        # Every op of this deck failed its first Newton run from the zero start and
        # ended by gmin stepping, so the first run is left out (same figures within
        # 10 nV, a fifth less time). On a few mismatch samples an op failed every
        # stepping and then the transient op at its 100 ns default step; 10 ns steps
        # over 200 us carry those through (doc/failures/trim_op_convergence.rst).
        "optran 0 1 1 10n 200u 0",
        control(vdd, drift),
        ".endc",
        ".end",
        "",
    ])


FIGURE = re.compile(r"^(offset_untrimmed_mv|offset_trimmed_mv|offset_trimmed_high_mv|trim_code|trim_offset_low_mv|"
                    r"trim_offset_high_mv|drift_offset_[mp]\d+_mv) = (\S+)\s*$")


def read_echoed(log, pattern, expected):
    """Figures echoed by a deck; every expected one must be there once, as a finite number."""
    figures = {}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}")
        figures[name] = number
    absent = [name for name in expected if name not in figures]
    if absent:
        raise ValueError("missing figures: " + ", ".join(absent))
    return figures


def parse_figures(log, drift):
    expected = ["offset_untrimmed_mv", "offset_trimmed_mv", "offset_trimmed_high_mv", "trim_code",
                "trim_offset_low_mv", "trim_offset_high_mv"]
    if drift:
        expected += [f"drift_offset_{'m' if t < 0 else 'p'}{abs(t)}_mv" for t in DRIFT_TEMPS]
    return read_echoed(log, FIGURE, expected)


def range_margin(offset_low, offset_high):
    """How far zero offset lies inside the span that codes 0 and 63 reach; negative is outside.

    Code 63 must raise the offset and code 0 lower it. A DAC wired the other way
    round gives a negative margin however wide its span.
    """
    return min(offset_high, -offset_low)


def drift_figure(figures):
    return max(abs(value) for name, value in figures.items() if name.startswith("drift_offset_"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true")
    args = parser.parse_args()

    env = os.environ
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    deck = build_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]),
                      env["SIGNOFF_VREF"], env["SIGNOFF_IBIAS"], env["SIGNOFF_IDARK"],
                      env.get("SIGNOFF_CPD", "3p"), args.drift)
    deck_path = directory / ("drift.sp" if args.drift else "trim.sp")
    deck_path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=directory,
                         capture_output=True, text=True, timeout=1500)
    (directory / (deck_path.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed with exit code {run.returncode}")
    figures = parse_figures(run.stdout, args.drift)

    if args.drift:
        print(f"offset_drift_mv = {drift_figure(figures):.4f}")
    else:
        print(f"offset_untrimmed_mv = {figures['offset_untrimmed_mv']:.4f}")
        print(f"offset_trimmed_mv = {figures['offset_trimmed_mv']:.4f}")
        print(f"offset_trimmed_high_mv = {figures['offset_trimmed_high_mv']:.4f}")
        print(f"range_margin_mv = {range_margin(figures['trim_offset_low_mv'], figures['trim_offset_high_mv']):.4f}")
        print(f"code = {int(round(figures['trim_code']))}")


if __name__ == "__main__":
    main()
