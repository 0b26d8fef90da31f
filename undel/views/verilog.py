# ------------------------------------------------------------------------------
# verilog.py
# Verilog model of a cell with path delays
# ------------------------------------------------------------------------------

from __future__ import annotations

import re

from liberty.types import Group

from undel.cell import Cell, CellError
from undel.liberty import LibertyError, check_units, find_cell, find_timing, table_value
from undel.targets import Target

OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")"}

TOKEN = r"[A-Za-z_][A-Za-z0-9_]*|\S"

# Flop state and its inverse, named as in the Liberty ff group
STATE = ("IQ", "IQN")

FLOP_KEYS = {"clocked_on", "next_state", "clear"}


def expression(cell: Cell, text: str, names: tuple[str, ...] = ()) -> str:
    """Liberty function text as a Verilog expression over the cell's inputs and the given names."""
    inputs = {port.name for port in cell.ports if port.direction == "input"} | set(names)
    out = []
    for token in re.findall(TOKEN, text):
        if token in OPERATORS:
            out.append(OPERATORS[token])
        elif token in inputs:
            out.append(token)
        else:
            raise CellError(f"{cell.name}: can't write {token!r} of {text!r} in Verilog")
    return "".join(out)


def outputs(cell: Cell) -> list[str]:
    return [port.name for port in cell.signal_ports if port.direction == "output"]


def related_inputs(cell: Cell, output: str) -> list[str]:
    if output not in cell.function:
        raise CellError(f"{cell.name}: output {output} has no function")
    inputs = [port.name for port in cell.signal_ports if port.direction == "input"]
    named = set(re.findall(TOKEN, cell.function[output]))
    return [name for name in inputs if name in named]


# ==============================================================================
# Flop
# ==============================================================================

def edge_pin(cell: Cell, key: str) -> tuple[str, bool]:
    """Input pin of the flop's clocked_on or clear, and whether it acts high."""
    text = cell.flop.get(key, "")
    found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", text)
    inputs = [port.name for port in cell.signal_ports if port.direction == "input"]
    if not found or found[2] not in inputs:
        raise CellError(f"{cell.name}: flop {key} {text!r} is not one input pin or its inverse")
    return found[2], not found[1]


def edge(active_high: bool) -> str:
    return "posedge" if active_high else "negedge"


def check_flop(cell: Cell) -> None:
    unknown = sorted(set(cell.flop) - FLOP_KEYS)
    if unknown:
        raise CellError(f"{cell.name}: flop {unknown[0]} is not written in Verilog")
    for key in ("clocked_on", "next_state"):
        if key not in cell.flop:
            raise CellError(f"{cell.name}: flop has no {key}")
    for output in outputs(cell):
        function = cell.function.get(output)
        if function is None or function.strip() not in STATE:
            raise CellError(f"{cell.name}: output {output} of a flop must be "
                            f"{' or '.join(STATE)}, not {function!r}")


def flop_body(cell: Cell) -> list[str]:
    clock, rising = edge_pin(cell, "clocked_on")
    next_state = expression(cell, cell.flop["next_state"], STATE)
    lines = [
        f"    reg {STATE[0]};",
        f"    wire {STATE[1]};",
        "",
        f"    assign {STATE[1]} = ~{STATE[0]};",
        "",
    ]
    if "clear" in cell.flop:
        pin, active_high = edge_pin(cell, "clear")
        lines += [
            f"    always @({edge(rising)} {clock} or {edge(active_high)} {pin})",
            f"        if ({expression(cell, cell.flop['clear'])})",
            f"            {STATE[0]} <= 1'b0;",
            "        else",
            f"            {STATE[0]} <= {next_state};",
        ]
    else:
        lines += [
            f"    always @({edge(rising)} {clock})",
            f"        {STATE[0]} <= {next_state};",
        ]

    lines.append("")
    for output, function in cell.function.items():
        lines.append(f"    assign {output} = {expression(cell, function, STATE)};")
    return lines


# ==============================================================================
# Path delays
# ==============================================================================

def path_delays(cell: Cell, library: Group, target: Target | None) -> list[str]:
    """Specify paths with their output delays in ns at the target condition."""
    if target is None:
        raise CellError(f"{cell.name}: no delay target")
    load_pf = target.load_ff / 1000

    def delay(arc: Group, table: str) -> str:
        return f"{table_value(arc, table, target.transition_ns, load_pf, library):.3f}"

    # Verilog takes a pair as (rise, fall) of the output, which is the order
    # of the Liberty cell_rise and cell_fall tables.
    paths = []
    try:
        check_units(library)
        liberty_cell = find_cell(library, cell.name)
        for output in outputs(cell):
            if cell.flop:
                paths += flop_paths(cell, liberty_cell, output, delay)
                continue
            for input_pin in related_inputs(cell, output):
                arc = find_timing(liberty_cell, output, input_pin)
                paths.append(f"({input_pin} => {output}) = "
                             f"({delay(arc, 'cell_rise')}, {delay(arc, 'cell_fall')});")
    except LibertyError as error:
        raise CellError(f"{cell.name}: {error}") from None
    if not paths:
        raise CellError(f"{cell.name}: no input drives an output")
    return paths


def flop_paths(cell: Cell, liberty_cell: Group, output: str, delay) -> list[str]:
    inverted = cell.function[output].strip() == STATE[1]

    # Clock edge
    clock, rising = edge_pin(cell, "clocked_on")
    arc = find_timing(liberty_cell, output, clock, "rising_edge" if rising else "falling_edge")
    source = expression(cell, cell.flop["next_state"], STATE)
    paths = [f"({edge(rising)} {clock} => ({output} {'-:' if inverted else '+:'} {source})) = "
             f"({delay(arc, 'cell_rise')}, {delay(arc, 'cell_fall')});"]

    # Clear, which moves the output one way only, so it takes one delay
    if "clear" in cell.flop:
        pin, active_high = edge_pin(cell, "clear")
        arc = find_timing(liberty_cell, output, pin, "clear")
        polarity = "+:" if inverted == active_high else "-:"
        table = "cell_rise" if inverted else "cell_fall"
        paths.append(f"({edge(active_high)} {pin} => ({output} {polarity} {pin})) = {delay(arc, table)};")
    return paths


def specify(paths: list[str]) -> list[str]:
    return ["    specify"] + [f"        {path}" for path in paths] + ["    endspecify"]


# ==============================================================================
# Model
# ==============================================================================

def verilog(cell: Cell, library: Group | None = None, target: Target | None = None) -> str:
    """Verilog model of the cell.

    A cell with outputs gets a specify block from the tt Liberty at its delay
    target. Without library and target the model is functional only.
    """
    if cell.flop:
        check_flop(cell)
    timed = bool(outputs(cell)) and (library is not None or target is not None)
    if timed and library is None:
        raise CellError(f"{cell.name}: no Liberty library for the path delays")
    paths = path_delays(cell, library, target) if timed else []

    lines = [
        f"// {cell.name}",
        "// Generated by undel.views.verilog from the cell description in undel/cells",
    ]
    if paths:
        lines.append(f"// Path delays in ns from the tt Liberty at {target.transition_ns:g} ns input"
                     f" transition into {target.load_ff:g} fF")
    lines += [
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
    ]
    ports = cell.port_names
    lines.append(f"module {cell.name} ({', '.join(ports)});")
    for port in cell.ports:
        lines.append(f"    {port.direction} {port.name};")
    if cell.flop:
        lines.append("")
        lines += flop_body(cell)
    elif cell.role == "logic":
        lines.append("")
        for output, function in cell.function.items():
            lines.append(f"    assign {output} = {expression(cell, function)};")
    if paths:
        lines.append("")
        lines += specify(paths)
    lines.append("endmodule")
    lines.append("")
    lines.append("`default_nettype wire")
    return "\n".join(lines) + "\n"
