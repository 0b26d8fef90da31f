# ------------------------------------------------------------------------------
# test_verilog.py
# Functional Verilog writer
# ------------------------------------------------------------------------------

import pytest

from undel import cells
from undel.cell import CellError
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
