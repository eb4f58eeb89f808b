import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import fuse  # noqa: E402
import trim  # noqa: E402

LOG = """fuse_load                                    0
fuse_pin_code = 28
fuse_trim_en = 0
fuse_done = 0
fuse_offset_mv      =  -1.072405e-01 from=  1.600000e-04 to=  2.000000e-04
"""


# FIGURES
def test_known_log():
    figures = fuse.parse_fuse_figures(LOG)
    assert figures["fuse_pin_code"] == 28
    assert figures["fuse_trim_en"] == 0
    assert figures["fuse_offset_mv"] == pytest.approx(-0.1072405)


def test_missing_offset_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("fuse_offset_mv"))
    with pytest.raises(ValueError, match="fuse_offset_mv"):
        fuse.parse_fuse_figures(text)


@pytest.mark.parametrize("value", ["", "nan", "failed"])
def test_garbled_offset_fails(value):
    text = LOG.replace("-1.072405e-01", value)
    with pytest.raises(ValueError):
        fuse.parse_fuse_figures(text)


def test_twice_printed_fails():
    with pytest.raises(ValueError, match="twice"):
        fuse.parse_fuse_figures(LOG + "fuse_pin_code = 3\n")


# FUSE PINS
def test_fuse_sources_msb_first():
    lines = fuse.fuse_sources(37, 1.2).splitlines()   # 100101
    assert lines[0].startswith("vf5 fuse5 ")
    levels = [line.split()[-1].rstrip(")") for line in lines]
    assert levels == ["1.2", "0", "0", "1.2", "0", "1.2"]


@pytest.mark.parametrize("code", [-1, 64])
def test_fuse_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        fuse.fuse_sources(code, 1.2)


# CHANNEL LINES
def test_channel_keeps_trim_instance_order():
    text = fuse.channel_lines(1.2, 0.2, "35u", "10p", "3p")
    kept = [line.split()[0] for line in text.splitlines() if line.strip().startswith("x")]
    original = [line.split()[0] for line in trim.CIRCUIT.format(
        vdd=1.2, vref=0.2, ibias="35u", idark="10p", cpd="3p",
        bit_sources=trim.bit_sources()).splitlines() if line.strip().startswith("x")]
    assert kept == original
    assert "vsup vdd 0 pwl(0 0 20u 1.2)" in text
    assert "vtr " not in text and "vb0 " not in text


def test_channel_without_driven_source_fails(monkeypatch):
    monkeypatch.setattr(trim, "CIRCUIT", trim.CIRCUIT.replace("vtr tr_src 0 0\n", ""))
    with pytest.raises(ValueError, match="vtr"):
        fuse.channel_lines(1.2, 0.2, "35u", "10p", "3p")
