# ------------------------------------------------------------------------------
# test_make.py
# Flow stops on a wrong environment or a failed extraction
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def copy(tmp_path):
    """Sources of the project beside the project's own .venv."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.split():
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    return tmp_path


# pytest runs under make test, whose level, flags and job server must not
# reach the make that a test starts
PARENT_MAKE = ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")


def own_environment(**changes) -> dict:
    env = {key: value for key, value in os.environ.items() if key not in PARENT_MAKE}
    env.update(changes)
    return env


def make(folder, **changes):
    env = own_environment()
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(["make", "views"], cwd=folder, env=env, capture_output=True, text=True)


def assert_stopped(result, folder, words):
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert words in lines[0]
    assert not (folder / "build").exists()
    for view in (folder / "cells").rglob("*.*"):
        assert view.read_bytes() == (ROOT / view.relative_to(folder)).read_bytes()


def test_missing_pdk_root(copy):
    assert_stopped(make(copy, PDK_ROOT=None), copy, "PDK_ROOT is not set")


def test_missing_flow_home(copy):
    assert_stopped(make(copy, FLOW_HOME=None), copy, "FLOW_HOME is not set")


def test_missing_platform_file(copy, tmp_path_factory):
    flow = tmp_path_factory.mktemp("flow")
    platform = flow / "platforms" / "sky130hs"
    shutil.copytree(Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs", platform)
    (platform / "make_tracks.tcl").unlink()
    assert_stopped(make(copy, FLOW_HOME=str(flow)), copy, "make_tracks.tcl")


def test_garbled_table(copy):
    table = copy / "tech" / "sky130hs.toml"
    table.write_text(table.read_text().replace("height_um        = 3.33", "height_um        = ="))
    assert_stopped(make(copy), copy, "tech/sky130hs.toml")


# ==============================================================================
# Extraction
# ==============================================================================

# As signoff extract printed them for the reset contact fault and a missing
# configuration
MISMATCH = ("FAIL  undel__div2_1: the layout does not match the schematic: 22 nets in the layout, "
            "21 in the schematic; in the layout, port RESET_B lacks 1 nfet_01v8 gate, 1 pfet_01v8 gate; "
            "unmatched nets of the layout: net@(0.125,1.24) (1 nfet_01v8 gate, 1 pfet_01v8 gate)")
REFUSED  = "SIGNOFF ERROR: signoff/nokit.toml: [Errno 2] No such file or directory: 'signoff/nokit.toml'"


def library_cells(folder):
    return re.search(r"^CELLS\s*=(.*)$", (folder / "Makefile").read_text(), re.M).group(1).split()


def wrote(cells):
    return [f"wrote build/extracted/{cell}.spice" for cell in cells]


def extract(folder, lines, status, after=""):
    """make's extraction with a stand-in signoff that writes each netlist a
    wrote line names, prints the lines and exits with the status."""
    extracted = folder / "build/extracted"
    extracted.mkdir(parents=True)
    for cell in library_cells(folder):
        (extracted / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n* an earlier run\n")
    (extracted / "done").touch()
    for old in extracted.iterdir():
        os.utime(old, (1, 1))

    bin_folder = folder / "bin"
    bin_folder.mkdir()
    netlists = [line.removeprefix("wrote ") for line in lines
                if line.startswith("wrote ") and line.endswith(".spice")]
    writes = "".join(f"printf '* %s, extracted by Magic\\n' {Path(netlist).stem} > {netlist}\n"
                     for netlist in netlists)
    printed = "".join(f"{line}\n" for line in lines)
    called = " ".join(["extract", "signoff/undel.toml", *library_cells(folder), "--to", "build/extracted"])
    (bin_folder / "signoff").write_text(
        f"#!/bin/sh\n[ \"$*\" = \"{called}\" ] || {{ echo \"stand-in signoff called with $*\"; exit 3; }}\n"
        f"{writes}cat <<'END'\n{printed}END\n{after}\nexit {status}\n")
    (bin_folder / "signoff").chmod(0o755)

    # The layouts are taken as built, because only the extraction is judged
    layouts = [f"-obuild/gds/{cell}.gds" for cell in library_cells(folder)]
    env = own_environment(PATH=f"{bin_folder}:{os.environ['PATH']}")
    return subprocess.run(["make", *layouts, "build/extracted/done"], cwd=folder, env=env,
                          capture_output=True, text=True)


def messages(result):
    return [line for line in result.stderr.splitlines() if not line.startswith("make: ***")]


def assert_nothing_extracted(result, folder):
    assert result.returncode != 0
    assert [path.name for path in (folder / "build/extracted").iterdir() if path.name != "extract.log"] == []


def test_extraction(copy):
    cells = library_cells(copy)
    result = extract(copy, wrote(cells), 0)
    assert result.returncode == 0, result.stderr
    assert messages(result) == []
    assert (copy / "build/extracted/done").stat().st_mtime > 1
    for cell in cells:
        assert (copy / f"build/extracted/{cell}.spice").read_text() == f"* {cell}, extracted by Magic\n"


def test_extraction_mismatch(copy):
    cells = library_cells(copy)
    lines = wrote(cells)
    lines[cells.index("undel__div2_1")] = MISMATCH
    result = extract(copy, lines, 1)
    assert messages(result) == [MISMATCH]
    assert_nothing_extracted(result, copy)


@pytest.mark.parametrize("case", ["one cell short", "named twice", "garbled line", "mismatch with status 0",
                                  "empty log", "missing log", "missing netlist", "exit 1", "refused",
                                  "crash"])
def test_bad_extraction_log(copy, case):
    cells = library_cells(copy)
    lines, status, after, words = {
        "one cell short":         (wrote(cells[:-1]), 0, "",
                                   f"names build/extracted/{cells[-1]}.spice 0 times"),
        "named twice":            (wrote(cells) + wrote(cells[:1]), 0, "",
                                   f"names build/extracted/{cells[0]}.spice 2 times"),
        "garbled line":           (wrote(cells) + ["wrote build/extracted/undel__div2_1.spi"], 0, "",
                                   "extract.log: wrote build/extracted/undel__div2_1.spi"),
        "mismatch with status 0": (wrote(cells) + [MISMATCH], 0, "", MISMATCH),
        "empty log":              ([], 0, "", f"names build/extracted/{cells[0]}.spice 0 times"),
        "missing log":            (wrote(cells), 0, "rm build/extracted/extract.log",
                                   "build/extracted/extract.log is missing"),
        "missing netlist":        (wrote(cells), 0, f"rm build/extracted/{cells[0]}.spice",
                                   f"build/extracted/{cells[0]}.spice is missing or empty"),
        "exit 1":                 (wrote(cells), 1, "", "signoff extract exited with 1 and no FAIL line"),
        "refused":                ([REFUSED], 2, "", REFUSED),
        "crash":                  (["Traceback (most recent call last):"], 1, "",
                                   "unparsed line in build/extracted/extract.log: Traceback"),
    }[case]
    result = extract(copy, lines, status, after)
    assert any(words in line for line in messages(result)), result.stderr
    assert_nothing_extracted(result, copy)
