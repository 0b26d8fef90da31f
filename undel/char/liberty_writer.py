# ------------------------------------------------------------------------------
# liberty_writer.py
# Liberty library of one corner from characterisation results
# ------------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from undel.cell import Cell
from undel.char import CharError
from undel.char.flop import pins_of
from undel.char.plan import SLEW_HIGH, SLEW_LOW, TRANSITIONS_NS, Corner
from undel.char.search import written
from undel.liberty import LibertyError, find_timing
from undel.liberty import text as read_text

DELAY_TEMPLATE = "undel_delay_7x7"
POWER_TEMPLATE = "undel_power_7x7"
INPUT_POWER_TEMPLATE = "undel_power_7"
CONSTRAINT_TEMPLATE = "undel_constraint_3x3"
PULSE_TEMPLATE = "undel_pulse_1"
CONSTRAINT_TABLES = ("recovery", "removal")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
FLOP_STATE = ("IQ", "IQN")
FLOP_KEYS = ("next_state", "clocked_on", "clear")
PG_TYPES = {"VGND": "primary_ground", "VNB": "primary_ground",
            "VPB": "primary_power", "VPWR": "primary_power"}


def text(value: str) -> EscapedString:
    return EscapedString(value)


def num(value: float) -> str:
    return f"{value:.8f}"


def row(values) -> EscapedString:
    return EscapedString(", ".join(num(value) for value in values))


def attribute(name: str, value) -> Attribute:
    return Attribute(name, value)


def lef_area(path: Path, cell: str) -> float:
    if not path.is_file():
        raise CharError(f"{cell}: LEF {path} is missing")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{cell}: no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


def table(name: str, template: str, index_1, index_2, values) -> Group:
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise CharError(f"{name}: table shape differs from its index")
    return Group(name, [text(template)], attributes=[
        attribute("index_1", [row(index_1)]),
        attribute("index_2", [row(index_2)]),
        attribute("values", [row(line) for line in values]),
    ])


def input_table(name: str, index_1, values) -> Group:
    if len(values) != len(index_1):
        raise CharError(f"{name}: table length differs from its index")
    return Group(name, [text(INPUT_POWER_TEMPLATE)], attributes=[
        attribute("index_1", [row(index_1)]),
        attribute("values", [row(values)]),
    ])


def templates(input_power: bool, constraints: bool = False) -> list[Group]:
    placeholder = [row(range(1, len(TRANSITIONS_NS) + 1))]
    groups = []
    for kind, name, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                              ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
        groups.append(Group(kind, [text(name)], attributes=[
            attribute("variable_1", first),
            attribute("variable_2", "total_output_net_capacitance"),
            attribute("index_1", placeholder),
            attribute("index_2", placeholder),
        ]))

    # only written when a cell has power on an input pin, so that a library
    # of combinational cells keeps its text
    if input_power:
        groups.append(Group("power_lut_template", [text(INPUT_POWER_TEMPLATE)], attributes=[
            attribute("variable_1", "input_transition_time"),
            attribute("index_1", placeholder),
        ]))
    if constraints:
        places = [row(range(1, 4))]
        groups.append(Group("lu_table_template", [text(CONSTRAINT_TEMPLATE)], attributes=[
            attribute("variable_1", "constrained_pin_transition"),
            attribute("variable_2", "related_pin_transition"),
            attribute("index_1", places),
            attribute("index_2", places),
        ]))
        groups.append(Group("lu_table_template", [text(PULSE_TEMPLATE)], attributes=[
            attribute("variable_1", "related_pin_transition"),
            attribute("index_1", [row([1])]),
        ]))
    return groups


def input_power_tables(capacitance: dict) -> list[str]:
    return [name for name in POWER_TABLES if name in capacitance]


def pg_pins(cell: Cell) -> list[Group]:
    groups = []
    for port in cell.ports:
        if port.use == "signal":
            continue
        if port.name not in PG_TYPES:
            raise CharError(f"{cell.name}: supply port {port.name} has no power-ground type")
        groups.append(Group("pg_pin", [text(port.name)], attributes=[
            attribute("pg_type", PG_TYPES[port.name]),
            attribute("voltage_name", text(port.name)),
        ]))
    return groups


def logic_cell(cell: Cell, result: dict, area: float) -> Group:
    if result.get("cell") != cell.name:
        raise CharError(f"{cell.name}: result belongs to {result.get('cell')!r}")
    index_1, index_2 = result["index_1"], result["index_2"]
    leakage = result["leakage"]

    group = Group("cell", [text(cell.name)], attributes=[attribute("area", num(area))])
    if cell.footprint:
        group.attributes.append(attribute("cell_footprint", text(cell.footprint)))
    group.attributes.append(
        attribute("cell_leakage_power", num(sum(item["value"] for item in leakage) / len(leakage))))
    for item in leakage:
        group.groups.append(Group("leakage_power", [], attributes=[
            attribute("value", num(item["value"])),
            attribute("when", text(item["when"])),
        ]))
    if cell.flop:
        group.groups.append(flop_group(cell))
    group.groups += pg_pins(cell)

    checks = constraint_checks(cell, result.get("constraints")) if cell.flop else {}
    for name, capacitance in result["inputs"].items():
        rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
        pin = Group("pin", [text(name)], attributes=[attribute("direction", "input")])
        if capacitance.get("clock"):
            pin.attributes.append(attribute("clock", "true"))
        pin.attributes += [
            attribute("capacitance", num((rise + fall) / 2)),
            attribute("rise_capacitance", num(rise)),
            attribute("fall_capacitance", num(fall)),
            attribute("max_transition", num(index_1[-1])),
            attribute("related_power_pin", text("VPWR")),
            attribute("related_ground_pin", text("VGND")),
        ]
        attributes, timings = checks.get(name, ([], []))
        pin.attributes += attributes
        powers = input_power_tables(capacitance)
        if powers:
            pin.groups.append(Group("internal_power", [], groups=[
                input_table(power, index_1, capacitance[power]) for power in powers]))
        pin.groups += timings
        group.groups.append(pin)

    # one pin group for every output, holding each of its arcs
    outputs = {}
    for arc in result["arcs"]:
        timing = Group("timing", [], attributes=[
            attribute("related_pin", text(arc["related_pin"])),
            attribute("timing_sense", arc["timing_sense"]),
            attribute("timing_type", arc.get("timing_type", "combinational")),
        ], groups=[table(name, DELAY_TEMPLATE, index_1, index_2, arc[name])
                   for name in TABLES if name in arc])
        power = Group("internal_power", [], attributes=[
            attribute("related_pin", text(arc["related_pin"])),
        ], groups=[table(name, POWER_TEMPLATE, index_1, index_2, arc[name])
                   for name in POWER_TABLES if name in arc])
        if arc["pin"] not in outputs:
            outputs[arc["pin"]] = Group("pin", [text(arc["pin"])], attributes=[
                attribute("direction", "output"),
                attribute("function", text(cell.function[arc["pin"]])),
                attribute("max_capacitance", num(index_2[-1])),
                attribute("related_power_pin", text("VPWR")),
                attribute("related_ground_pin", text("VGND")),
                attribute("power_down_function", text("(!VPWR + VGND)")),
            ])
            group.groups.append(outputs[arc["pin"]])
        outputs[arc["pin"]].groups += [timing, power]
    return group


def flop_group(cell: Cell) -> Group:
    missing = [key for key in FLOP_KEYS if key not in cell.flop]
    extra = sorted(set(cell.flop) - set(FLOP_KEYS))
    if missing or extra:
        raise CharError(f"{cell.name}: flop state lacks {', '.join(missing) or 'nothing'} "
                        f"and holds {', '.join(extra) or 'nothing'} besides")
    return Group("ff", [text(name) for name in FLOP_STATE], attributes=[
        attribute(key, text(cell.flop[key])) for key in FLOP_KEYS])


def constraint_values(result: dict | None, cell: str) -> dict:
    """Written values in ns: boundaries in ps moved to their safe side."""
    if result is None:
        raise CharError(f"{cell}: no constraint result")
    if result.get("cell") != cell:
        raise CharError(f"{cell}: constraint result belongs to {result.get('cell')!r}")
    found = result["boundary_ps"]
    size = len(result["transitions_ns"])
    values = {}
    for name in CONSTRAINT_TABLES:
        table_ps = found[name]
        if len(table_ps) != size or any(len(line) != size for line in table_ps):
            raise CharError(f"{cell}: {name} table shape differs from its index")
        values[name] = [[written(value) / 1000 for value in line] for line in table_ps]
    for name in ("clock_high", "clock_low", "min_period"):
        values[name] = written(found[name]) / 1000
    by_clock = found["clear_low_by_clock"]
    if len(by_clock) != 2:
        raise CharError(f"{cell}: {len(by_clock)} RESET_B pulse widths where one for each CLK level "
                        f"is expected")
    values["clear_low"] = [written(value) / 1000 for value in by_clock]
    return values


def clear_states(pins) -> tuple[str, str]:
    """Conditions of the RESET_B pulse widths, CLK low first."""
    return f"!{pins.clock}", pins.clock


def constraint_checks(cell: Cell, result: dict | None) -> dict[str, tuple[list, list]]:
    """Attributes and timing groups of the clock and clear pins."""
    pins = pins_of(cell)
    values = constraint_values(result, cell.name)
    index = result["transitions_ns"]
    pulse = [result["pulse_transition_ns"]]

    def widths(pin, when, **tables):
        condition = [attribute("when", text(when))] if when else []
        return Group("timing", [], attributes=[
            attribute("related_pin", text(pin)),
            attribute("timing_type", "min_pulse_width"),
        ] + condition, groups=[Group(name, [text(PULSE_TEMPLATE)], attributes=[
            attribute("index_1", [row(pulse)]),
            attribute("values", [row([value])])]) for name, value in tables.items()])

    # A high pulse is a rise_constraint and a low one a fall_constraint. The
    # RESET_B pulse differs by more than the 30 % sign-off allows between
    # the CLK levels, so each level has its own group.
    clock = [widths(pins.clock, "", rise_constraint=values["clock_high"],
                    fall_constraint=values["clock_low"])]
    clear = [widths(pins.clear, state, fall_constraint=value)
             for state, value in zip(clear_states(pins), values["clear_low"])]
    for name in CONSTRAINT_TABLES:
        clear.append(Group("timing", [], attributes=[
            attribute("related_pin", text(pins.clock)),
            attribute("timing_type", f"{name}_rising"),
        ], groups=[table("rise_constraint", CONSTRAINT_TEMPLATE, index, index, values[name])]))
    return {pins.clock: ([attribute("min_period", num(values["min_period"]))], clock),
            pins.clear: ([], clear)}


def tap_cell(cell: Cell, area: float) -> Group:
    group = Group("cell", [text(cell.name)], attributes=[
        attribute("area", num(area)),
        attribute("cell_leakage_power", num(0.0)),
    ])
    group.groups += pg_pins(cell)
    return group


def library(corner: Corner, cells: list[tuple[Cell, dict | None, float]]) -> Group:
    name = corner.library_name
    conditions = f"{corner.process}_{corner.temp:03.0f}C_{corner.vdd:.2f}".replace(".", "v")
    root = Group("library", [text(name)], attributes=[
        attribute("technology", [text("cmos")]),
        attribute("delay_model", text("table_lookup")),
        attribute("time_unit", text("1ns")),
        attribute("voltage_unit", text("1V")),
        attribute("current_unit", text("1mA")),
        attribute("leakage_power_unit", text("1nW")),
        attribute("pulling_resistance_unit", text("1kohm")),
        attribute("capacitive_load_unit", [1.0, text("pf")]),
        attribute("nom_process", num(1.0)),
        attribute("nom_voltage", num(corner.vdd)),
        attribute("nom_temperature", num(corner.temp)),
        attribute("default_operating_conditions", text(conditions)),
        attribute("input_threshold_pct_rise", num(50)),
        attribute("input_threshold_pct_fall", num(50)),
        attribute("output_threshold_pct_rise", num(50)),
        attribute("output_threshold_pct_fall", num(50)),
        attribute("slew_lower_threshold_pct_rise", num(100 * SLEW_LOW)),
        attribute("slew_lower_threshold_pct_fall", num(100 * SLEW_LOW)),
        attribute("slew_upper_threshold_pct_rise", num(100 * SLEW_HIGH)),
        attribute("slew_upper_threshold_pct_fall", num(100 * SLEW_HIGH)),
        attribute("slew_derate_from_library", num(1.0)),
        attribute("default_max_transition", num(TRANSITIONS_NS[-1])),
    ])
    for supply, level in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        root.attributes.append(attribute("voltage_map", [text(supply), num(level)]))

    root.groups.append(Group("operating_conditions", [text(conditions)], attributes=[
        attribute("process", num(1.0)),
        attribute("voltage", num(corner.vdd)),
        attribute("temperature", num(corner.temp)),
    ]))
    input_power = any(input_power_tables(capacitance)
                      for _, result, _ in cells if result is not None
                      for capacitance in result["inputs"].values())
    constraints = any(cell.flop for cell, _, _ in cells)
    root.groups += templates(input_power, constraints)

    for cell, result, area in cells:
        if cell.role == "logic":
            if result is None:
                raise CharError(f"{cell.name}: no characterisation result at {corner.name}")
            root.groups.append(logic_cell(cell, result, area))
        elif cell.role == "tap":
            root.groups.append(tap_cell(cell, area))
        else:
            raise CharError(f"{cell.name}: no Liberty view for role {cell.role}")
    return root


def liberty_text(corner: Corner, cells: list[tuple[Cell, dict | None, float]]) -> str:
    header = (f"/* {corner.library_name}\n"
              f"   Generated by undel.char from ngspice runs on the netlists of signoff extract,\n"
              f"   corner {corner.name} (models {corner.process}, {corner.vdd} V, {corner.temp:g} C) */\n")
    body = str(library(corner, cells))
    check_read_back(body, cells)
    return header + body + "\n"


def check_read_back(body: str, cells: list[tuple[Cell, dict | None, float]]) -> None:
    """Parses the text again and compares every table with its source."""
    try:
        parsed = parse_liberty(body)
    except Exception as error:
        raise CharError(f"the written Liberty does not parse: {error}") from None

    for cell, result, _ in cells:
        groups = parsed.get_groups("cell", cell.name)
        if len(groups) != 1:
            raise CharError(f"{cell.name}: not once in the written Liberty")
        if result is None:
            continue
        read_cell = groups[0]

        if cell.flop:
            state = read_cell.get_groups("ff")
            if len(state) != 1 or any(read_text(state[0][key]) != cell.flop[key] for key in FLOP_KEYS):
                raise CharError(f"{cell.name}: ff group reads back differently")

        # each arc is found by its related pin and timing type
        for arc in result["arcs"]:
            kind = arc.get("timing_type", "combinational")
            where = f"{cell.name}: {arc['related_pin']} to {arc['pin']} ({kind})"
            try:
                timing = find_timing(read_cell, arc["pin"], arc["related_pin"], kind)
            except LibertyError as error:
                raise CharError(f"{cell.name}: {error}") from None
            power = [group for group in read_cell.get_groups("pin", arc["pin"])[0]
                     .get_groups("internal_power")
                     if read_text(group["related_pin"]) == arc["related_pin"]]
            if len(power) != 1:
                raise CharError(f"{where}: {len(power)} internal_power groups read back")
            for block, names in ((timing, TABLES), (power[0], POWER_TABLES)):
                for name in names:
                    if name not in arc:
                        if block.get_groups(name):
                            raise CharError(f"{where}: {name} read back but not written")
                        continue
                    compare(where, name, block, arc[name])

        if cell.flop:
            check_constraints(cell, read_cell, result.get("constraints"))

        for name, capacitance in result["inputs"].items():
            where = f"{cell.name}: pin {name}"
            pins = read_cell.get_groups("pin", name)
            if len(pins) != 1:
                raise CharError(f"{where}: not once in the written Liberty")
            if bool(capacitance.get("clock")) != (read_text(pins[0]["clock"]) == "true"):
                raise CharError(f"{where}: clock reads back differently")
            powers = input_power_tables(capacitance)
            blocks = pins[0].get_groups("internal_power")
            if len(blocks) != (1 if powers else 0):
                raise CharError(f"{where}: {len(blocks)} internal_power groups read back")
            for power in powers:
                compare(where, power, blocks[0], [capacitance[power]])


def check_constraints(cell: Cell, read_cell: Group, result: dict | None) -> None:
    pins = pins_of(cell)
    values = constraint_values(result, cell.name)
    found = read_cell.get_groups("pin", pins.clock)[0].get_attributes("min_period")
    if len(found) != 1 or abs(float(found[0]) - values["min_period"]) > 1e-7:
        raise CharError(f"{cell.name}: pin {pins.clock} min_period reads back differently")
    expected = {(pins.clock, ""): {"rise_constraint": values["clock_high"],
                                   "fall_constraint": values["clock_low"]}}
    for state, value in zip(clear_states(pins), values["clear_low"]):
        expected[(pins.clear, state)] = {"fall_constraint": value}

    found = {}
    for pin in (pins.clock, pins.clear):
        for timing in read_cell.get_groups("pin", pin)[0].get_groups("timing"):
            if read_text(timing["timing_type"]) == "min_pulse_width":
                key = (pin, read_text(timing["when"]) if timing["when"] is not None else "")
                if key in found:
                    raise CharError(f"{cell.name}: pin {pin} min_pulse_width {key[1]} read back twice")
                found[key] = timing
    if set(found) != set(expected):
        raise CharError(f"{cell.name}: min_pulse_width groups {sorted(found)} read back, "
                        f"{sorted(expected)} written")
    for key, tables in expected.items():
        where = f"{cell.name}: pin {key[0]} min_pulse_width {key[1]}".rstrip()
        for table_name in ("rise_constraint", "fall_constraint"):
            if table_name in tables:
                compare(where, table_name, found[key], [[tables[table_name]]])
            elif found[key].get_groups(table_name):
                raise CharError(f"{where}: {table_name} read back but not written")
    for name in CONSTRAINT_TABLES:
        try:
            timing = find_timing(read_cell, pins.clear, pins.clock, f"{name}_rising")
        except LibertyError as error:
            raise CharError(f"{cell.name}: {error}") from None
        compare(f"{cell.name}: {pins.clock} to {pins.clear} ({name}_rising)", "rise_constraint",
                timing, values[name])


def compare(where: str, name: str, block: Group, values) -> None:
    tables = block.get_groups(name)
    if len(tables) != 1:
        raise CharError(f"{where}: {len(tables)} {name} tables read back")
    read = tables[0].get_array("values")
    if read.shape != (len(values), len(values[0])) or abs(read - values).max() > 1e-7:
        raise CharError(f"{where}: {name} reads back differently")
