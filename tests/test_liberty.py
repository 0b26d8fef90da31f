# ------------------------------------------------------------------------------
# test_liberty.py
# Liberty reader, arc selection and table lookup
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from undel.liberty import LibertyError, check_units, find_cell, find_timing, read_library, table_value

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="module")
def tables():
    return read_library(CASES / "liberty_tables.lib")


@pytest.fixture(scope="module")
def dfrtp():
    return read_library(FIXTURES / "sky130_fd_sc_hs__dfrtp_1.tt_025C_1v80.lib")


def grid_arc(library):
    return find_timing(find_cell(library, "grid"), "Y", "A")


# ==============================================================================
# Reading
# ==============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: missing"):
        read_library(tmp_path / "nokit.lib")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text((CASES / "liberty_tables.lib").read_text()[:2000])
    with pytest.raises(LibertyError, match="truncated.lib: not a Liberty library"):
        read_library(path)


def test_other_top_group_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text('cell ("grid") {\n    area : 1;\n}\n')
    with pytest.raises(LibertyError, match="top group is cell"):
        read_library(path)


def test_cell_absent_or_repeated_fails(tables):
    assert find_cell(tables, "grid").args == ["grid"]
    with pytest.raises(LibertyError, match="no cell nokit__inv_2"):
        find_cell(tables, "nokit__inv_2")
    with pytest.raises(LibertyError, match="cell repeated 2 times"):
        find_cell(tables, "repeated")


def test_units_in_ns_and_pf(tables, tmp_path):
    check_units(tables)
    source = (CASES / "liberty_tables.lib").read_text()
    for old, new in [('time_unit : "1ns"', 'time_unit : "1ps"'),
                     ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")'),
                     ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (10, "pf")')]:
        path = tmp_path / "units.lib"
        path.write_text(source.replace(old, new))
        with pytest.raises(LibertyError, match="unit"):
            check_units(read_library(path))


# ==============================================================================
# Arc selection
# ==============================================================================

@pytest.mark.parametrize("cell_name", ["clear_first", "clock_first"])
def test_clock_and_clear_arcs_on_one_pin(tables, cell_name):
    cell = find_cell(tables, cell_name)
    clock = find_timing(cell, "Q", "CLK", "rising_edge")
    clear = find_timing(cell, "Q", "RESET_B", "clear")
    assert table_value(clock, "cell_fall", 0.1, 0.01, tables) == 0.21
    assert table_value(clear, "cell_fall", 0.1, 0.01, tables) == 0.26
    with pytest.raises(LibertyError, match="no timing arc RESET_B to Q \\(rising_edge\\)"):
        find_timing(cell, "Q", "RESET_B", "rising_edge")
    with pytest.raises(LibertyError, match="no timing arc CLK to Q \\(combinational\\)"):
        find_timing(cell, "Q", "CLK")


@pytest.mark.parametrize("cell_name", ["mux_first", "data_first"])
def test_missing_timing_type_is_combinational(tables, cell_name):
    cell = find_cell(tables, cell_name)
    assert table_value(find_timing(cell, "X", "A"), "cell_rise", 0.1, 0.01, tables) == 0.1
    assert table_value(find_timing(cell, "X", "S"), "cell_rise", 0.1, 0.01, tables) == 0.5


def test_arc_absent_or_repeated_fails(tables):
    with pytest.raises(LibertyError, match="has no pin Z"):
        find_timing(find_cell(tables, "grid"), "Z", "A")
    with pytest.raises(LibertyError, match="no timing arc B to Y"):
        find_timing(find_cell(tables, "grid"), "Y", "B")
    with pytest.raises(LibertyError, match="A to Y \\(combinational\\) 2 times"):
        find_timing(find_cell(tables, "twice"), "Y", "A")


def test_dfrtp_clock_to_q_not_clear(dfrtp):
    check_units(dfrtp)
    cell = find_cell(dfrtp, "sky130_fd_sc_hs__dfrtp_1")
    clock = find_timing(cell, "Q", "CLK", "rising_edge")
    clear = find_timing(cell, "Q", "RESET_B", "clear")
    assert round(table_value(clock, "cell_rise", 0.1, 0.005, dfrtp) * 1000) == 211
    assert round(table_value(clock, "cell_fall", 0.1, 0.005, dfrtp) * 1000) == 213
    assert round(table_value(clear, "cell_fall", 0.1, 0.005, dfrtp) * 1000) == 258


# ==============================================================================
# Table lookup
# ==============================================================================

def test_grid_point_is_exact(tables):
    arc = grid_arc(tables)
    assert table_value(arc, "cell_rise", 0.1, 0.01, tables) == 0.064
    assert table_value(arc, "cell_fall", 0.1, 0.01) == 0.045
    assert table_value(arc, "cell_rise", 0.05, 0.001, tables) == 0.030
    assert table_value(arc, "cell_rise", 0.2, 0.04, tables) == 0.170
    assert table_value(arc, "cell_fall", 0.2, 0.001) == 0.045


def test_between_points_is_bilinear(tables):
    arc = grid_arc(tables)

    # Quarter of the way from 0.1 to 0.2 ns and from 0.01 to 0.04 pF
    near = 0.75 * 0.064 + 0.25 * 0.130
    far = 0.75 * 0.090 + 0.25 * 0.170
    assert table_value(arc, "cell_rise", 0.125, 0.0175, tables) == pytest.approx(0.75 * near + 0.25 * far, abs=1e-12)

    # Three quarters of the way from 0.05 to 0.1 ns, a third from 0.001 to 0.01 pF
    near = 2 / 3 * 0.020 + 1 / 3 * 0.035
    far = 2 / 3 * 0.028 + 1 / 3 * 0.045
    assert table_value(arc, "cell_fall", 0.0875, 0.004, tables) == pytest.approx(0.25 * near + 0.75 * far, abs=1e-12)


def test_power_table_uses_power_template(tables):
    power = find_cell(tables, "grid").get_groups("pin", "Y")[0].get_groups("internal_power")[0]
    assert table_value(power, "rise_power", 0.1, 0.01, tables) == 0.005


@pytest.mark.parametrize("transition, load", [
    (math.nextafter(0.05, 0), 0.01),
    (math.nextafter(0.2, 1), 0.01),
    (0.1, math.nextafter(0.001, 0)),
    (0.1, math.nextafter(0.04, 1)),
])
def test_just_outside_grid_fails(tables, transition, load):
    with pytest.raises(LibertyError, match="outside the grid"):
        table_value(grid_arc(tables), "cell_rise", transition, load, tables)


def test_missing_table_fails(tables):
    cell = find_cell(tables, "clear_first")
    with pytest.raises(LibertyError, match="0 cell_rise tables"):
        table_value(find_timing(cell, "Q", "RESET_B", "clear"), "cell_rise", 0.1, 0.01, tables)
    with pytest.raises(LibertyError, match="unknown table cell_delay"):
        table_value(grid_arc(tables), "cell_delay", 0.1, 0.01, tables)


def test_missing_index_fails(tables):
    arc = grid_arc(tables)
    with pytest.raises(LibertyError, match="index_1 missing"):
        table_value(arc, "cell_rise", 0.1, 0.01)
    with pytest.raises(LibertyError, match="index_2 missing"):
        table_value(arc, "rise_transition", 0.1, 0.01, tables)


def test_template_with_load_first_fails(tables):
    with pytest.raises(LibertyError, match="delay_load_first has variables"):
        table_value(grid_arc(tables), "fall_transition", 0.1, 0.01, tables)


@pytest.mark.parametrize("table, message", [
    ("cell_rise", "values are 2x3, index is 3x3"),
    ("cell_fall", "'0.028, 0.045, fast' is not a list of numbers"),
    ("rise_transition", "values missing"),
    ("fall_transition", "index_1 is not increasing"),
])
def test_broken_table_fails(tables, table, message):
    arc = find_timing(find_cell(tables, "broken"), "Y", "A")
    with pytest.raises(LibertyError, match=message):
        table_value(arc, table, 0.1, 0.01, tables)
