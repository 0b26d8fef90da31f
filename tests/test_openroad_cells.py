# ------------------------------------------------------------------------------
# test_openroad_cells.py
# OpenROAD's use of hs and Undel buffers together
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from undel.tech import TechError, load_tech, platform_dir

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests/cases/openroad_cells.tcl"
UNDEL_LIBERTY = ROOT / "lib/undel__tt_025C_1v80.lib"
HS_LIBERTY = "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
PORT_BUFFER = "sky130_fd_sc_hs__buf_1"
PORT_COUNT = 2                     # d and q, the clock port is never buffered

UNDEL_DELAY = re.compile(r"^undel__dly\d+_\d+$")
FOOTPRINT_LINE = re.compile(r'^[ \t]*cell_footprint : "DLY";\n', re.MULTILINE)
FOOTPRINT_COUNT = 2
OUTCOMES = ("port_buffers", "hold_buffers", "buffer_list")
COUNT_WORD = re.compile(r"^(\w+)=([1-9]\d*)$")
CELL_WORD = re.compile(r"^\w+$")

BUFFER_LIST_MISS = ("with both tt Liberty files read, no footprint holds over half of the usable "
                    "buffers, so findBuffers keeps undel__dly2_1 beside the hs buffers and delay "
                    "cells, and no Liberty attribute of the Undel file removes it")


# ==============================================================================
# Running OpenROAD
# ==============================================================================

def environment(undel_liberty: Path) -> tuple[str, dict]:
    """Tool and inputs of the script; anything missing stops the test with one line."""
    openroad = shutil.which("openroad")
    if not openroad:
        pytest.fail("openroad is not on PATH", pytrace=False)
    try:
        tech = load_tech(ROOT / "tech/sky130hs.toml")
        platform = platform_dir()
    except TechError as error:
        pytest.fail(str(error), pytrace=False)

    files = {
        "UNDEL_HS_TLEF":    platform / tech.platform["technology_lef"],
        "UNDEL_HS_LEF":     platform / tech.platform["cell_lef"],
        "UNDEL_HS_LIBERTY": platform / HS_LIBERTY,
        "UNDEL_LIBERTY":    undel_liberty,
    }
    lefs = sorted(ROOT.glob("cells/*/*.lef"))
    if not lefs:
        pytest.fail(f"no LEF under {ROOT / 'cells'}", pytrace=False)
    for path in [*files.values(), *lefs]:
        if not path.is_file():
            pytest.fail(f"{path} is missing", pytrace=False)

    variables = {name: str(path) for name, path in files.items()}
    variables["UNDEL_LEFS"] = " ".join(str(path) for path in lefs)
    variables["UNDEL_PORT_BUFFER"] = PORT_BUFFER
    return openroad, dict(os.environ, **variables)


def run_openroad(folder: Path, undel_liberty: Path) -> dict:
    openroad, variables = environment(undel_liberty)
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(SCRIPT)], cwd=folder, env=variables, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail("openroad ran for 600 s without finishing the script", pytrace=False)
    output = done.stdout + done.stderr
    (folder / "openroad.log").write_text(output)
    if done.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        pytest.fail(f"openroad stopped with code {done.returncode}: {last[0]}", pytrace=False)
    return outcomes(done.stdout)


def outcomes(text: str) -> dict:
    """OUTCOME lines by name; a missing, repeated or garbled one fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("OUTCOME"):
            continue
        words = line.split()
        if words[0] != "OUTCOME" or len(words) < 2 or words[1] not in OUTCOMES:
            pytest.fail(f"unparsed line {line!r}", pytrace=False)
        name, values = words[1], words[2:]
        if name in found:
            pytest.fail(f"OUTCOME {name} printed twice", pytrace=False)

        if name == "buffer_list":
            if not values or not all(CELL_WORD.match(value) for value in values):
                pytest.fail(f"unparsed line {line!r}", pytrace=False)
            found[name] = values
            continue
        counts = {}
        for value in values:
            match = COUNT_WORD.match(value)
            if not match or match[1] in counts:
                pytest.fail(f"unparsed line {line!r}", pytrace=False)
            counts[match[1]] = int(match[2])
        found[name] = counts

    missing = [name for name in OUTCOMES if name not in found]
    if missing:
        pytest.fail(f"no OUTCOME {', '.join(missing)} in the output", pytrace=False)
    return found


def undel_delay_cells(cells) -> list[str]:
    return [cell for cell in cells if UNDEL_DELAY.match(cell)]


@pytest.fixture(scope="module")
def with_footprint(tmp_path_factory):
    return run_openroad(tmp_path_factory.mktemp("footprint"), UNDEL_LIBERTY)


@pytest.fixture(scope="module")
def without_footprint(tmp_path_factory):
    folder = tmp_path_factory.mktemp("no_footprint")
    if not UNDEL_LIBERTY.is_file():
        pytest.fail(f"{UNDEL_LIBERTY} is missing", pytrace=False)
    text, count = FOOTPRINT_LINE.subn("", UNDEL_LIBERTY.read_text())
    if count != FOOTPRINT_COUNT:
        pytest.fail(f"{UNDEL_LIBERTY}: {count} DLY footprints, {FOOTPRINT_COUNT} expected",
                    pytrace=False)
    copy = folder / UNDEL_LIBERTY.name
    copy.write_text(text)
    return run_openroad(folder, copy)


# ==============================================================================
# Outcomes with the footprint
# ==============================================================================

def test_port_buffers_are_the_named_hs_buffer(with_footprint):
    assert with_footprint["port_buffers"] == {PORT_BUFFER: PORT_COUNT}


def test_hold_repair_takes_an_undel_delay_cell(with_footprint):
    taken = with_footprint["hold_buffers"]
    assert undel_delay_cells(taken), f"hold repair took {taken}"


# A failure here is a listed miss. xfail is held to AssertionError, so a
# missing tool or a failed run still reports as a failure.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=BUFFER_LIST_MISS)
def test_buffer_list_holds_no_undel_delay_cell(with_footprint):
    assert not undel_delay_cells(with_footprint["buffer_list"])


# ==============================================================================
# Outcome without the footprint
# ==============================================================================

def test_hold_repair_without_footprint_takes_no_undel_delay_cell(without_footprint):
    taken = without_footprint["hold_buffers"]
    assert taken, "hold repair inserted nothing, so the case has no hold race"
    assert not undel_delay_cells(taken), f"hold repair took {taken}"


# ==============================================================================
# Bad input
# ==============================================================================

def test_missing_openroad_stops_with_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=r"^openroad is not on PATH$"):
        run_openroad(tmp_path, UNDEL_LIBERTY)


def test_missing_platform_stops_with_one_line(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match=r"^FLOW_HOME is not set"):
        run_openroad(tmp_path, UNDEL_LIBERTY)


def test_missing_liberty_stops_with_one_line(tmp_path):
    missing = tmp_path / "undel.lib"
    with pytest.raises(pytest.fail.Exception, match=rf"^{re.escape(str(missing))} is missing$"):
        run_openroad(tmp_path, missing)


def test_garbled_liberty_stops_openroad(tmp_path):
    garbled = tmp_path / "undel.lib"
    garbled.write_text("library (undel) {\n  cell (undel__dly2_1 {\n")
    with pytest.raises(pytest.fail.Exception, match=r"^openroad stopped with code [1-9]"):
        run_openroad(tmp_path, garbled)


GOOD = ("OUTCOME port_buffers sky130_fd_sc_hs__buf_1=2\n"
        "OUTCOME hold_buffers undel__dly4_1=1\n"
        "OUTCOME buffer_list sky130_fd_sc_hs__buf_4 undel__dly2_1\n")


def test_outcome_lines_parse():
    assert outcomes("[INFO] noise\n" + GOOD) == {
        "port_buffers": {"sky130_fd_sc_hs__buf_1": 2},
        "hold_buffers": {"undel__dly4_1": 1},
        "buffer_list": ["sky130_fd_sc_hs__buf_4", "undel__dly2_1"],
    }


def test_empty_insertion_parses():
    text = GOOD.replace("OUTCOME hold_buffers undel__dly4_1=1", "OUTCOME hold_buffers")
    assert outcomes(text)["hold_buffers"] == {}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("OUTCOME hold_buffers undel__dly4_1=1\n", ""), "no OUTCOME hold_buffers"),
    (GOOD + "OUTCOME port_buffers sky130_fd_sc_hs__buf_1=2\n", "printed twice"),
    (GOOD.replace("undel__dly4_1=1", "undel__dly4_1=one"), "unparsed"),
    (GOOD.replace("undel__dly4_1=1", "undel__dly4_1=0"), "unparsed"),
    (GOOD.replace("undel__dly4_1=1", "undel__dly4_1=1 undel__dly4_1=1"), "unparsed"),
    (GOOD.replace("OUTCOME buffer_list sky130_fd_sc_hs__buf_4 undel__dly2_1", "OUTCOME buffer_list"),
     "unparsed"),
    (GOOD + "OUTCOME repair_list sky130_fd_sc_hs__buf_4\n", "unparsed"),
    (GOOD + "OUTCOMES port_buffers\n", "unparsed"),
])
def test_garbled_outcome_lines_fail(text, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        outcomes(text)


def test_empty_output_fails():
    with pytest.raises(pytest.fail.Exception, match="no OUTCOME port_buffers, hold_buffers, buffer_list"):
        outcomes("")
