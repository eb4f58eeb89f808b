import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def log_text(name):
    return (CASES / name).read_text()


def test_parse_known_log():
    figures = trim.parse_figures(log_text("trim_log_good.txt"), drift=False)
    assert figures["offset_untrimmed_mv"] == pytest.approx(0.589)
    assert figures["offset_trimmed_mv"] == pytest.approx(-0.1254)
    assert figures["trim_code"] == 30
    assert figures["trim_offset_low_mv"] == pytest.approx(-7.31)
    assert figures["trim_offset_high_mv"] == pytest.approx(8.12)


def test_parse_missing_figure_fails():
    text = "\n".join(line for line in log_text("trim_log_good.txt").splitlines()
                     if not line.startswith("trim_code"))
    with pytest.raises(ValueError, match="trim_code"):
        trim.parse_figures(text, drift=False)


def test_parse_empty_value_fails():
    # ngspice prints nothing after '=' when a vector was lost between plots
    text = log_text("trim_log_good.txt").replace("offset_trimmed_mv = -0.1254", "offset_trimmed_mv = ")
    with pytest.raises(ValueError):
        trim.parse_figures(text, drift=False)


def test_parse_garbled_and_nan_fail():
    good = log_text("trim_log_good.txt")
    with pytest.raises(ValueError):
        trim.parse_figures(good.replace("= 0.589", "= 0.58x9"), drift=False)
    with pytest.raises(ValueError):
        trim.parse_figures(good.replace("= 0.589", "= nan"), drift=False)


def test_parse_duplicate_fails():
    text = log_text("trim_log_good.txt") + "offset_trimmed_mv = 0.3\n"
    with pytest.raises(ValueError, match="twice"):
        trim.parse_figures(text, drift=False)


def test_drift_needs_every_temperature():
    text = log_text("trim_log_good.txt")
    with pytest.raises(ValueError, match="drift_offset"):
        trim.parse_figures(text, drift=True)


def test_range_margin_both_orders():
    assert trim.range_margin(-3.0, 5.0) == pytest.approx(3.0)
    assert trim.range_margin(-5.0, 3.0) == pytest.approx(3.0)


def test_range_margin_reversed_dac_is_negative():
    assert trim.range_margin(4.0, -4.0) == pytest.approx(-4.0)


def test_range_margin_outside():
    # offset beyond the top of the span: even code 63 leaves it negative
    assert trim.range_margin(-12.0, -0.5) == pytest.approx(-0.5)


def test_drift_figure_picks_largest_magnitude_both_orders():
    first = {"drift_offset_m40_mv": -0.9, "drift_offset_p85_mv": 0.4, "offset_trimmed_mv": 5.0}
    second = {"drift_offset_m40_mv": 0.4, "drift_offset_p85_mv": -0.9}
    assert trim.drift_figure(first) == pytest.approx(0.9)
    assert trim.drift_figure(second) == pytest.approx(0.9)


@pytest.mark.parametrize("code", [0, 1, 32, 36, 63])
def test_set_code_drives_the_right_bits(code):
    volts = {}
    for line in trim.set_code(str(code)):
        match = re.match(r"let bit_v = \$vsup_v \* \((.*)\)$", line)
        if match:
            expression = match.group(1).replace("code_now", str(code)).replace("floor", "math.floor")
            value = eval(expression, {"math": math})
        match = re.match(r"alter vb(\d) dc = \$&bit_v$", line)
        if match:
            volts[int(match.group(1))] = value
    assert sorted(volts) == list(range(6))
    assert sum(volts[bit] * 2 ** bit for bit in volts) == code


def test_deck_holds_search_and_channel(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    deck = trim.build_deck(header, netlist, 1.2, "0.2", "1e-05", "1e-10", "3p", drift=False)
    assert "mpd_channel" in deck and "repeat 6" in deck
    assert "option temp" not in deck
    assert "option temp = 85" in trim.build_deck(header, netlist, 1.2, "0.2", "1e-05", "1e-10", "3p", drift=True)
