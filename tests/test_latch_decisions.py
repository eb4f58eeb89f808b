import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "blk_latch.sp"


def counting_lines():
    text = DECK.read_text()
    start = text.index("* WRONG DECISIONS")
    return text[start:text.index(".endc", start)]


def wrong_decisions(tmp_path, p10, m10, trip_p1, trip_m1):
    """The deck's own count, on decisions given in place of the latch's."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "\n".join([
        "latch decision count", "v1 a 0 1", "r1 a 0 1", ".control", "op",
        f'set decided_p10 = "{p10}"', f'set decided_m10 = "{m10}"', f'set decided_trip_p1 = "{trip_p1}"',
        f"let decision_trip_m1mv = {trip_m1}", counting_lines(), ".endc", ".end", ""])
    path = tmp_path / "count.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^wrong_decisions = (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def test_right_latch_counts_nothing(tmp_path):
    assert wrong_decisions(tmp_path, 1, 0, 1, 0) == 0


def test_inverted_latch_counts_every_case(tmp_path):
    assert wrong_decisions(tmp_path, 0, 1, 0, 1) == 4


@pytest.mark.parametrize("case", [(0, 0, 1, 0), (1, 1, 1, 0), (1, 0, 0, 0), (1, 0, 1, 1)])
def test_one_wrong_decision_counts_one(tmp_path, case):
    assert wrong_decisions(tmp_path, *case) == 1


def test_missing_decision_fails(tmp_path):
    with pytest.raises(AssertionError):
        wrong_decisions(tmp_path, "", 0, 1, 0)
