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
    assert re.search(r"^xhalf vdd vbp vss ld_b half half_n mpd_trim_dac_cell$", text, re.M)
    assert " m=" not in text
