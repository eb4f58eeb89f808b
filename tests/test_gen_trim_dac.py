import collections
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_netlist_is_the_generator_output(tmp_path):
    output = tmp_path / "mpd_trim_dac.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_trim_dac.py"), "--output", str(output)], check=True)
    assert output.read_text() == (ROOT / "circuits/mpd_trim_dac.sp").read_text()


def test_binary_weights_and_steering():
    text = (ROOT / "circuits/mpd_trim_dac.sp").read_text()
    cells = re.findall(r"^xb(\d)_\d+ vdd vbp ld_a ld_b b(\d)_n b(\d) mpd_trim_dac_cell$", text, re.M)
    count = collections.Counter(int(bit) for bit, _, _ in cells)
    assert count == {bit: 2 ** bit for bit in range(6)}
    assert all(bit == gate_a == gate_b for bit, gate_a, gate_b in cells)
    assert " m=" not in text


def test_half_step_cell_steers_into_ld_b_in_trim():
    # gate_a (half) low puts the cell on vss, gate_b (half_n) low on ld_b. A code step
    # moves two units, so the half step is one unit cell like those of the bits.
    text = (ROOT / "circuits/mpd_trim_dac.sp").read_text()
    half_cells = re.findall(r"^xhalf\S* .*$", text, re.M)
    assert half_cells == ["xhalf vdd vbp vss ld_b half half_n mpd_trim_dac_cell"]
    assert len(re.findall(r"^\.subckt ", text, re.M)) == 2


def test_unit_and_bit_cells_unchanged():
    text = (ROOT / "circuits/mpd_trim_dac.sp").read_text()
    unit = re.search(r"^\.subckt mpd_trim_dac_cell .*?^\.ends", text, re.M | re.S).group(0)
    assert "xmu src vbp vdd vdd sg13_lv_pmos w=0.5u l=8.13u ng=1" in unit
    assert unit.count("w=0.5u l=0.3u ng=1") == 2
    assert len(re.findall(r"^xb\d_\d+ ", text, re.M)) == 63
