# ------------------------------------------------------------------------------
# liberty.py
# Reader of Liberty timing and power tables
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# Template variables, as (index_1, index_2)
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


def text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def group_label(group: Group) -> str:
    return f"{group.group_name} ({', '.join(text(arg) for arg in group.args)})"


def attribute(group: Group, key: str):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{group_label(group)}: {key} given {len(values)} times")
    return values[0] if values else None


# ==============================================================================
# Library and cell
# ==============================================================================

def read_library(path) -> Group:
    path = Path(path)
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error})") from None

    # The parser raises assorted exception types on bad input, so all of
    # them are reported as a garbled file.
    try:
        library = parse_liberty(source)
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        raise LibertyError(f"{path}: not a Liberty library ({message})") from None

    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def find_cell(library: Group, name: str) -> Group:
    found = [cell for cell in library.get_groups("cell")
             if [text(arg) for arg in cell.args] == [name]]
    if not found:
        raise LibertyError(f"library has no cell {name}")
    if len(found) > 1:
        raise LibertyError(f"library gives cell {name} {len(found)} times")
    return found[0]


def check_units(library: Group) -> None:
    """Fail unless times are in ns and loads in pF."""
    time_unit = attribute(library, "time_unit")
    if time_unit is None or text(time_unit).strip().lower() != "1ns":
        raise LibertyError(f"library time_unit is {time_unit}, not 1ns")
    load_unit = attribute(library, "capacitive_load_unit")
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or not isinstance(load_unit[0], (int, float)) or load_unit[0] != 1
            or text(load_unit[1]).strip().lower() != "pf"):
        raise LibertyError(f"library capacitive_load_unit is {load_unit}, not (1, pf)")


# ==============================================================================
# Timing arcs
# ==============================================================================

def find_timing(cell: Group, pin: str, related_pin: str,
                timing_type: str = "combinational") -> Group:
    cell_name = " ".join(text(arg) for arg in cell.args)
    pins = [group for group in cell.get_groups("pin") if pin in [text(arg) for arg in group.args]]
    if not pins:
        raise LibertyError(f"cell {cell_name} has no pin {pin}")
    if len(pins) > 1:
        raise LibertyError(f"cell {cell_name} gives pin {pin} {len(pins)} times")

    found = []
    for timing in pins[0].get_groups("timing"):
        related = attribute(timing, "related_pin")
        kind = attribute(timing, "timing_type")
        kind = "combinational" if kind is None else text(kind)
        if related is not None and related_pin in text(related).split() and kind == timing_type:
            found.append(timing)

    arc = f"{related_pin} to {pin} ({timing_type})"
    if not found:
        raise LibertyError(f"cell {cell_name} has no timing arc {arc}")
    if len(found) > 1:
        raise LibertyError(f"cell {cell_name} gives timing arc {arc} {len(found)} times")
    return found[0]


# ==============================================================================
# Table lookup
# ==============================================================================

def numbers(where: str, value) -> list[float]:
    """Comma-separated numbers of one index or values row."""
    items = text(value).replace("\\\n", " ").split(",")
    try:
        result = [float(item) for item in items]
    except ValueError:
        raise LibertyError(f"{where}: {text(value)!r} is not a list of numbers") from None
    if not all(math.isfinite(number) for number in result):
        raise LibertyError(f"{where}: {text(value)!r} holds a non-finite number")
    return result


def index(where: str, group: Group, key: str) -> list[float] | None:
    value = attribute(group, key)
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 1:
        raise LibertyError(f"{where}: {key} must be one quoted list")
    points = numbers(f"{where} {key}", value[0])
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LibertyError(f"{where}: {key} is not increasing")
    return points


def template_of(where: str, table: Group, library: Group) -> Group:
    if len(table.args) != 1:
        raise LibertyError(f"{where}: names no template")
    name = text(table.args[0])
    kind = "power_lut_template" if table.group_name in POWER_TABLES else "lu_table_template"
    found = [group for group in library.get_groups(kind)
             if [text(arg) for arg in group.args] == [name]]
    if len(found) != 1:
        raise LibertyError(f"{where}: library gives {kind} {name} {len(found)} times")
    template = found[0]

    # A template can order its axes either way, and this reader only takes
    # transition first and load second.
    expected = POWER_VARIABLES if table.group_name in POWER_TABLES else DELAY_VARIABLES
    variables = tuple(text(attribute(template, key)) for key in ("variable_1", "variable_2"))
    if variables != expected:
        raise LibertyError(f"{where}: template {name} has variables {variables}, not {expected}")
    return template


def bracket(where: str, points: list[float], value: float) -> tuple[int, float]:
    """Lower grid index and weight of the upper point."""
    if not points[0] <= value <= points[-1]:
        raise LibertyError(f"{where}: {value:g} outside the grid {points[0]:g} to {points[-1]:g}")
    if len(points) == 1:
        return 0, 0.0
    lower = 0
    while lower < len(points) - 2 and value > points[lower + 1]:
        lower += 1
    weight = (value - points[lower]) / (points[lower + 1] - points[lower])
    return lower, weight


def table_value(group: Group, table: str, transition: float, load: float,
                library: Group | None = None) -> float:
    if table not in DELAY_TABLES + POWER_TABLES:
        raise LibertyError(f"unknown table {table}")
    tables = group.get_groups(table)
    if len(tables) != 1:
        raise LibertyError(f"{group_label(group)}: {len(tables)} {table} tables, not 1")
    where = group_label(tables[0])

    # Indices of the table itself take precedence over its template
    first = index(where, tables[0], "index_1")
    second = index(where, tables[0], "index_2")
    if library is not None:
        template = template_of(where, tables[0], library)
        first = first if first is not None else index(where, template, "index_1")
        second = second if second is not None else index(where, template, "index_2")
    if first is None or second is None:
        missing = "index_1" if first is None else "index_2"
        raise LibertyError(f"{where}: {missing} missing from the table and its template")

    rows = attribute(tables[0], "values")
    if rows is None:
        raise LibertyError(f"{where}: values missing")
    if not isinstance(rows, list):
        rows = [rows]
    grid = [numbers(f"{where} values", row) for row in rows]
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        shape = f"{len(grid)}x{'/'.join(str(count) for count in sorted({len(row) for row in grid}))}"
        raise LibertyError(f"{where}: values are {shape}, index is {len(first)}x{len(second)}")

    row, row_weight = bracket(f"{where} index_1", first, transition)
    column, column_weight = bracket(f"{where} index_2", second, load)
    next_row = min(row + 1, len(first) - 1)
    next_column = min(column + 1, len(second) - 1)
    near = grid[row][column] * (1 - column_weight) + grid[row][next_column] * column_weight
    far = grid[next_row][column] * (1 - column_weight) + grid[next_row][next_column] * column_weight
    return near * (1 - row_weight) + far * row_weight
