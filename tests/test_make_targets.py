import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# BUILD STEPS
BUILDS = {
    "rtl": "iverilog -g2012 -Wall -s mpd_trim_sar -o build/rtl/mpd_trim_sar.vvp",
    "rtl test": "iverilog -g2012 -Wall -s test_trim_sar -o build/rtl/test_trim_sar.vvp",
    "layout": "klayout -zz -r layout/mpd_core.py",
    "flow": "sh flow/run.sh build/flow",
}

# What each README command must build before its own command runs. A new
# command in the README fails here until it has an entry.
NEEDS = {
    "channel": (["rtl", "layout"], "signoff sim signoff/mpd_tia.toml channel"),
    "layout": ([], "klayout -zz -r layout/mpd_core.py"),
    "layout-png": ([], "-rd png=doc/mpd_core_layout.png -r layout/mpd_core.py"),
    "rule-checks": (["layout"], "layout/rule_checks.py build/layout/mpd_core.gds"),
    "flow": ([], "sh flow/run.sh build/flow"),
    "logic-png": (["flow"], "-r flow/routed_png.py"),
    "test": (["rtl test", "layout"], "layout/rule_checks.py build/layout/mpd_core.gds"),
    "signoff": (["rtl", "layout", "flow"], "signoff run signoff/mpd_tia.toml"),
    "crossings": (["layout"], "signoff sim crossings/mpd_tia_crossings.toml"),
    "crossings-modes": (["layout"], "signoff sim crossings/mpd_tia_crossings.toml dc range wake"),
    "noise-density": (["layout"], "scripts/noise_vs_density.py"),
    "trim-statistics": (["rtl", "layout"], "benches/model_trim_statistics.py"),
    "model-speed": (["rtl", "layout"], "benches/model_speed.py"),
    "datasheet-curves": (["rtl", "layout"], "scripts/datasheet_curves.py"),
    "channel-robustness": (["rtl", "layout"], "signoff sim signoff/mpd_tia.toml channel --corner tt --samples 2"),
}

INDENTED = re.compile(r"^ {4,}make +([\w.-]+)", re.M)
QUOTED = re.compile(r"`make +([\w.-]+)[^`]*`")


def readme_targets(text):
    """Targets of the README's make commands, indented or in backquotes, in order of appearance."""
    found = [(match.start(), match.group(1)) for match in INDENTED.finditer(text)]
    found += [(match.start(), match.group(1)) for match in QUOTED.finditer(text)]
    targets = []
    for _, target in sorted(found):
        if target not in targets:
            targets.append(target)
    return targets


TARGETS = readme_targets((ROOT / "README.md").read_text())


@pytest.fixture(scope="module")
def fresh_copy(tmp_path_factory):
    """The tracked files alone, as a fresh clone has them, with no build folder."""
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    copy = tmp_path_factory.mktemp("clone")
    for name in listing.stdout.decode().split("\0"):
        source = ROOT / name
        if name and source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    assert not (copy / "build").exists()
    return copy


def dry_run(folder, target):
    # Flags of an enclosing make (make test runs pytest) must not reach the dry run.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run = subprocess.run(["make", "-n", target], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"make -n {target} failed:\n{run.stdout}{run.stderr}"
    return run.stdout


def position(text, fragment, target):
    index = text.find(fragment)
    assert index >= 0, f"make -n {target} lacks '{fragment}':\n{text}"
    return index


def test_readme_lists_the_commands():
    assert {"channel", "layout", "flow", "test", "signoff", "crossings", "datasheet-curves"} <= set(TARGETS)


def test_readme_parser_takes_both_forms():
    text = "Run it:\n\n    make first\n\nor `make second --jobs 2`, then `make first`.\n"
    assert readme_targets(text) == ["first", "second"]


@pytest.mark.parametrize("target", TARGETS)
def test_target_builds_its_prerequisites(fresh_copy, target):
    assert target in NEEDS, f"README command make {target} has no entry in NEEDS"
    builds, command = NEEDS[target]
    text = dry_run(fresh_copy, target)
    end = position(text, command, target)
    for build in builds:
        assert position(text, BUILDS[build], target) < end, f"make -n {target} builds {build} after its command"


def test_missing_layout_rule_is_caught(fresh_copy, tmp_path):
    copy = tmp_path / "clone"
    shutil.copytree(fresh_copy, copy)
    makefile = copy / "Makefile"
    makefile.write_text(makefile.read_text().replace("channel: rtl layout", "channel: rtl"))
    text = dry_run(copy, "channel")
    assert BUILDS["layout"] not in text


def test_layout_without_the_kit_fails(fresh_copy, tmp_path):
    """make layout must fail, with the core script's message naming the missing kit."""
    copy = tmp_path / "clone"
    shutil.copytree(fresh_copy, copy)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run = subprocess.run(["make", "layout", "PDK_ROOT=/nokit"], cwd=copy, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    message = run.stdout + run.stderr
    assert "layout/mpd_core.py: no kit at /nokit/ihp-sg13g2" in message
    assert not (copy / "build" / "layout" / "mpd_core.gds").exists()
