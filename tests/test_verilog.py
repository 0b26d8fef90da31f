# ------------------------------------------------------------------------------
# test_verilog.py
# Verilog writer and its path delays
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from undel import cells
from undel.build import main
from undel.cell import CellError
from undel.liberty import read_library
from undel.targets import load_targets
from undel.views.verilog import verilog


def test_inverter_and_buffer():
    assert "assign Y = ~A;" in verilog(cells.get("undel__inv_2"))
    assert "assign X = A;" in verilog(cells.get("undel__clkbuf_4"))


def test_port_order_follows_cell():
    assert "module undel__inv_2 (A, Y, VGND, VNB, VPB, VPWR);" in verilog(cells.get("undel__inv_2"))


def test_tap_has_no_logic():
    text = verilog(cells.get("undel__tap_1"))
    assert "assign" not in text
    assert "module undel__tap_1 (VGND, VPWR);" in text


def test_unknown_name_in_function_fails():
    cell = cells.get("undel__inv_2")
    cell.function = {"Y": "!B"}
    with pytest.raises(CellError, match="'B'"):
        verilog(cell)


# ==============================================================================
# Path delays
# ==============================================================================

CASES = Path(__file__).parent / "cases"
TARGETS = CASES / "verilog_targets.toml"


@pytest.fixture(scope="module")
def library():
    return read_library(CASES / "verilog_cells.lib")


@pytest.fixture(scope="module")
def targets():
    return load_targets(TARGETS)


def test_inverter_delays_at_grid_point(library, targets):
    text = verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])
    assert "    specify\n        (A => Y) = (0.064, 0.045);\n    endspecify\nendmodule\n" in text
    assert "// Path delays in ns from the tt Liberty at 0.1 ns input transition into 10 fF\n" in text
    assert "`timescale 1ns / 1ps" in text
    assert "assign Y = ~A;" in text


def test_buffer_delays_between_points_rounded_to_ps(library, targets):
    # Half way from 0.01 to 0.04 pF on the 0.1 ns row
    rise = (0.120 + 0.180) / 2
    fall = (0.1113 + 0.1715) / 2
    assert f"{rise:.3f}, {fall:.3f}" == "0.150, 0.141"
    text = verilog(cells.get("undel__clkbuf_4"), library, targets["undel__clkbuf_4"])
    assert "(A => X) = (0.150, 0.141);" in text


def test_tap_has_no_specify(library):
    assert "specify" not in verilog(cells.get("undel__tap_1"), library, None)


def test_no_target_fails(library):
    with pytest.raises(CellError, match="^undel__inv_2: no delay target$"):
        verilog(cells.get("undel__inv_2"), library, None)


def test_no_library_fails(targets):
    with pytest.raises(CellError, match="^undel__inv_2: no Liberty library"):
        verilog(cells.get("undel__inv_2"), None, targets["undel__inv_2"])


def test_no_liberty_cell_fails(targets):
    library = read_library(CASES / "liberty_tables.lib")
    with pytest.raises(CellError, match="^undel__inv_2: library has no cell undel__inv_2$"):
        verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])


def test_edge_arc_is_not_combinational(targets):
    library = read_library(CASES / "verilog_no_arc.lib")
    with pytest.raises(CellError, match="^undel__inv_2: .* no timing arc A to Y \\(combinational\\)$"):
        verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])


# ==============================================================================
# Build command
# ==============================================================================

def build(tmp_path, cell, liberty, targets=TARGETS):
    out = tmp_path / f"{cell}.v"
    status = main(["verilog", cell, "--out", str(out), "--liberty", str(liberty), "--targets", str(targets)])
    return status, out


def test_build_writes_specify(tmp_path):
    status, out = build(tmp_path, "undel__inv_2", CASES / "verilog_cells.lib")
    assert status == 0
    assert "(A => Y) = (0.064, 0.045);" in out.read_text()


def test_build_tap_needs_no_liberty(tmp_path):
    status, out = build(tmp_path, "undel__tap_1", tmp_path / "nokit.lib", tmp_path / "nokit.toml")
    assert status == 0
    assert "specify" not in out.read_text()


@pytest.mark.parametrize("liberty, targets, message", [
    ("nokit.lib", TARGETS, "undel__inv_2: .*nokit.lib: missing"),
    (CASES / "verilog_no_arc.lib", TARGETS, "undel__inv_2: .*no timing arc A to Y"),
    (CASES / "verilog_cells.lib", CASES / "nokit.toml", "undel__inv_2: .*nokit.toml is missing"),
    (CASES / "verilog_cells.lib", CASES / "verilog_targets_buffer.toml", "^undel.build: undel__inv_2: no delay target in "),
])
def test_build_failure_writes_nothing(tmp_path, capsys, liberty, targets, message):
    if isinstance(liberty, str):
        liberty = tmp_path / liberty
    status, out = build(tmp_path, "undel__inv_2", liberty, targets)
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and re.search(message, error[0])
    assert not out.exists() and not list(tmp_path.glob("*.partial"))
