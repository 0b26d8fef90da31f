# ------------------------------------------------------------------------------
# deck.py
# ngspice characterisation deck of one cell at one corner
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from undel.cell import Cell
from undel.char import CharError
from undel.char.plan import (SLEW_HIGH, SLEW_LOW, TRANSITIONS_NS, Corner, Window,
                             drive, loads_ff)

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    inverting: bool

    @property
    def timing_sense(self) -> str:
        return "negative_unate" if self.inverting else "positive_unate"

    def output_edge(self, input_edge: str) -> str:
        if not self.inverting:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def input_state(self, output_level: int) -> str:
        """Liberty 'when' text of the input state that holds the output at a level."""
        high = bool(output_level) != self.inverting
        return self.related_pin if high else f"!{self.related_pin}"


def arc_of(cell: Cell) -> Arc:
    """The one combinational arc of a single-input logic cell."""
    inputs = [port.name for port in cell.ports if port.direction == "input"]
    outputs = [port.name for port in cell.ports if port.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CharError(f"{cell.name}: only cells with one input and one output are characterised "
                        f"so far, this one has {len(inputs)} and {len(outputs)}")
    pin, related = outputs[0], inputs[0]

    function = parse_boolean_function(cell.function[pin])
    symbols = {symbol.name: symbol for symbol in function.free_symbols}
    if set(symbols) != {related}:
        raise CharError(f"{cell.name}: function {cell.function[pin]!r} is not a function of {related}")
    low = bool(function.subs(symbols[related], False))
    high = bool(function.subs(symbols[related], True))
    if low == high:
        raise CharError(f"{cell.name}: {pin} does not depend on {related}")
    return Arc(pin, related, inverting=low)


def check_netlist(cell: Cell, netlist: Path) -> None:
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing")
    lines = netlist.read_text(errors="replace").splitlines()

    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or headers[0][1] != cell.name:
        raise CharError(f"{netlist}: no single .subckt {cell.name}")
    if headers[0][2:] != cell.port_names:
        raise CharError(f"{netlist}: ports {' '.join(headers[0][2:])} differ from "
                        f"{' '.join(cell.port_names)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise CharError(f"{netlist}: .ends is missing")

    devices = 0
    for line in lines:
        if line[:1] in ("X", "x"):
            words = line.split()
            models = [word for word in words if word.startswith("sky130_")]
            if len(models) != 1 or models[0] not in DEVICE_MODELS:
                raise CharError(f"{netlist}: unexpected device line {line.strip()!r}")
            devices += 1
        elif line[:1] in ("M", "m", "D", "d", "Q", "q"):
            raise CharError(f"{netlist}: unexpected device line {line.strip()!r}")
    if devices == 0:
        raise CharError(f"{netlist}: no transistor")


def port_nets(cell: Cell, nets: dict[str, str]) -> list[str]:
    """Deck net of each port of the cell, in port order."""
    found = []
    for port in cell.port_names:
        if port in nets:
            found.append(nets[port])
        elif port in SUPPLY_NETS:
            found.append(SUPPLY_NETS[port])
        else:
            raise CharError(f"{cell.name}: port {port} has no place in the characterisation deck")
    return found


def head_lines(cell: Cell, corner: Corner, netlist: Path, model_library: str) -> list[str]:
    return [
        f"* {cell.name} characterisation at {corner.name}, {corner.vdd} V, {corner.temp:g} C",
        f'.lib "{model_library}" {corner.process}',
        f'.include "{netlist.resolve()}"',
        f".temp {corner.temp:g}",
        "",
        f"vsupply vpwr 0 {corner.vdd}",
    ]


def seconds(ns: float) -> str:
    return f"{ns * 1e-9:.6g}"


def point_lines(arc: Arc, vdd: float, i: int, j: int, window: Window) -> list[str]:
    # Each input edge gets its own transient, so it starts from the DC state.
    # Inner nodes of a series stack drift for hundreds of nanoseconds after
    # an edge, and a second edge in the same run would see that history.
    ramp = window.ramp_ns
    step = seconds(window.max_step_ns)
    start, end = seconds(window.edge_ns), seconds(window.end_ns)
    lines = [f"* point {i} {j}: {window.transition_ns} ns, {window.load_ff:g} fF",
             f"alter cload = {window.load_ff:g}e-15"]

    for input_edge in ("rise", "fall"):
        edge = arc.output_edge(input_edge)
        before, after = (0, vdd) if input_edge == "rise" else (vdd, 0)
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        lines += [
            f"alter @vin[pulse] = [ {before:g} {after:g} {start} {seconds(ramp)} {seconds(ramp)} "
            f"{seconds(4 * window.stop_ns)} {seconds(8 * window.stop_ns)} ]",
            f"tran {step} {seconds(window.stop_ns)} 0 {step}",
            f"meas tran {edge}_delay trig v(in) val={vdd / 2:g} {input_edge}=1 "
            f"targ v(out) val={vdd / 2:g} {edge}=1",
            f"meas tran {edge}_transition trig v(out) val={first:g} {edge}=1 "
            f"targ v(out) val={second:g} {edge}=1",
            f"meas tran {edge}_supply integ i(vsupply) from={start} to={end}",
            f"meas tran {edge}_input integ i(vin) from={start} to={end}",
            f"meas tran {edge}_end find v(out) at={end}",
        ]
        fields = [f"{edge}_{name}=$&{edge}_{name}" for name in ("delay", "transition", "supply", "input", "end")]
        lines.append(f'echo "RESULT point {i} {j} {" ".join(fields)}"')
        lines.append("destroy all")
    return lines


def deck(cell: Cell, corner: Corner, netlist: Path, model_library: str) -> str:
    arc = arc_of(cell)
    check_netlist(cell, netlist)
    vdd = corner.vdd

    nets = port_nets(cell, {arc.related_pin: "in", arc.pin: "out"})
    lines = head_lines(cell, corner, netlist, model_library) + [
        f"vin in 0 pulse(0 {vdd} 0 1p 1p 1n 2n)",
        "cload out 0 1f",
        f"xdut {' '.join(nets)} {cell.name}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # leakage of each input state
    for level in (0, 1):
        state = arc.related_pin if level else f"!{arc.related_pin}"
        lines += [
            f"alter @vin[pulse] = [ {level * vdd} {level * vdd} 0 1e-12 1e-12 1e-9 2e-9 ]",
            "op",
            f"let leakage = -vsupply#branch * {vdd}",
            f'echo "RESULT leakage {state} $&leakage"',
            "destroy all",
        ]

    # delay, transition, energy and input charge at every table point
    for i, transition in enumerate(TRANSITIONS_NS):
        for j, load in enumerate(loads_ff(cell.name)):
            window = Window(transition, load, drive(cell.name), cell.settle_ns)
            lines += point_lines(arc, vdd, i, j, window)

    lines += ['echo "RESULT done"', ".endc", ".end", ""]
    return "\n".join(lines)
