# ------------------------------------------------------------------------------
# delaybench.py
# Delay bench deck and sign-off rows from targets
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from undel import cells
from undel.cell import CellError
from undel.files import write_atomic
from undel.targets import Target, TargetError, load_targets

BENCH = "delay"
DECK = "benches/delay.sp"

START_NS  = 1.0
SETTLE_NS = 4.0
MAX_STEP  = "1p"

POWER  = {"VPWR": "vpwr", "VPB": "vpwr"}
GROUND = {"VGND": "0", "VNB": "0"}

RULE = "-" * 78


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    target: Target
    ports: tuple[str, ...]
    input: str
    output: str
    inverting: bool

    @property
    def cell(self) -> str:
        return self.target.cell

    def node(self, port: str) -> str:
        if port in POWER:
            return POWER[port]
        if port in GROUND:
            return GROUND[port]
        return f"{self.cell}_{port}".lower()


# ------------------------------------------------------------------------------
# Cell arcs
# ------------------------------------------------------------------------------

def inverts(cell_name: str, function: str, input_name: str) -> bool:
    """Whether the output is the inverse of its one input, from Liberty function text."""
    body = re.sub(r"\s+", "", function)
    inverted = False
    while body:
        if body.startswith("!"):
            inverted, body = not inverted, body[1:]
        elif body.startswith("(") and body.endswith(")"):
            body = body[1:-1]
        else:
            break
    if body != input_name:
        raise BenchError(f"{cell_name}: the delay bench takes a buffer or an inverter of {input_name}, "
                         f"not {function!r}")
    return inverted


def arc(target: Target) -> Arc:
    cell = cells.get(target.cell)
    inputs = [port.name for port in cell.signal_ports if port.direction == "input"]
    outputs = [port.name for port in cell.signal_ports if port.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise BenchError(f"{cell.name}: the delay bench takes one input and one output, "
                         f"not {len(inputs)} and {len(outputs)}")
    function = cell.function.get(outputs[0])
    if function is None:
        raise BenchError(f"{cell.name}: output {outputs[0]} has no function")
    unknown = [port.name for port in cell.ports if port.use != "signal" and port.name not in POWER | GROUND]
    if unknown:
        raise BenchError(f"{cell.name}: no supply for port {unknown[0]}")
    return Arc(target, tuple(cell.port_names), inputs[0], outputs[0],
               inverts(cell.name, function, inputs[0]))


def arcs(targets: dict[str, Target]) -> list[Arc]:
    if not targets:
        raise BenchError("the targets name no cell")
    found = []
    for target in targets.values():
        if target.fast_min_ps is not None:
            raise BenchError(f"{target.cell}: fast_min_ps is a window target, "
                             "and window targets come with the delay cells")
        found.append(arc(target))

    balanced = [balance_row(item.cell) for item in found if item.target.balance_max_pct is not None]
    for name in balanced:
        if balanced.count(name) > 1:
            raise BenchError(f"two cells with balance targets would share the row {name}")
    return found


def balance_row(cell: str) -> str:
    stem = re.sub(r"_\d+$", "", re.sub(r"^undel__", "", cell))
    return f"{stem}_balance"


def number(value: float) -> str:
    return f"{value:.10g}"


def ns(value: float) -> str:
    return f"{value:.7g}n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    ramp_ns: float

    @property
    def rise_ns(self) -> float:
        return START_NS

    @property
    def fall_ns(self) -> float:
        return START_NS + self.ramp_ns + SETTLE_NS

    @property
    def stop_ns(self) -> float:
        return self.fall_ns + self.ramp_ns + SETTLE_NS


def timing(arc_list: list[Arc]) -> Timing:
    # The 20 to 80 % time of a straight ramp is 0.6 of its full swing
    return Timing(max(item.target.transition_ns for item in arc_list) / 0.6)


def stimulus(item: Arc, times: Timing) -> str:
    ramp = item.target.transition_ns / 0.6
    points = [
        (0, "0"),
        (times.rise_ns, "0"),
        (times.rise_ns + ramp, "{vdd}"),
        (times.fall_ns, "{vdd}"),
        (times.fall_ns + ramp, "0"),
    ]
    text = " ".join(f"{ns(time) if time else '0'} {level}" for time, level in points)
    return f"pwl({text})"


def cell_block(item: Arc, times: Timing) -> list[str]:
    cell = item.cell
    relation = f"!{item.input}" if item.inverting else item.input
    nodes = " ".join(item.node(port) for port in item.ports)
    return [
        f"* {RULE}",
        f"* {cell}, {item.output} = {relation}, {number(item.target.load_ff)} fF",
        f"* {RULE}",
        "",
        f"v{cell} {item.node(item.input)} 0 {stimulus(item, times)}",
        f"x{cell} {nodes} {cell}",
        f"c{cell} {item.node(item.output)} 0 {number(item.target.load_ff)}f",
        "",
    ]


def measures(item: Arc) -> list[str]:
    cell = item.cell
    input_node, output_node = item.node(item.input), item.node(item.output)
    # Output edge from input edge, so an inverter's rise is timed from A falling
    edges = {"rise": "fall" if item.inverting else "rise",
             "fall": "rise" if item.inverting else "fall"}
    lines = [f"* {cell}"]
    for output_edge in ("rise", "fall"):
        lines.append(f"meas tran {cell}_{output_edge}_s "
                     f"trig v({input_node}) val=$&half {edges[output_edge]}=1 "
                     f"targ v({output_node}) val=$&half {output_edge}=1")
    rise, fall = f"{cell}_rise_ps", f"{cell}_fall_ps"
    lines += [
        f"let {rise} = 1e12 * {cell}_rise_s",
        f"let {fall} = 1e12 * {cell}_fall_s",
        f"let {cell}_slow_ps = ({rise} + {fall} + abs({rise} - {fall})) / 2",
        f"let {cell}_fast_ps = ({rise} + {fall} - abs({rise} - {fall})) / 2",
    ]
    printed = [rise, fall, f"{cell}_slow_ps", f"{cell}_fast_ps"]
    if item.target.balance_max_pct is not None:
        lines.append(f"let {cell}_skew_pct = 100 * ({cell}_slow_ps - {cell}_fast_ps) / {cell}_fast_ps")
        printed.append(f"{cell}_skew_pct")
    lines += [f"print {name}" for name in printed]
    return lines + [""]


def deck_text(targets: dict[str, Target], source: str = "spec/targets.toml") -> str:
    arc_list = arcs(targets)
    times = timing(arc_list)
    lines = [
        "Delay of every targeted cell at its specification load",
        f"* {RULE}",
        "* delay.sp",
        "* Cell delays at the specification's targets",
        f"* {RULE}",
        f"* Generated by undel.delaybench from {source}, do not edit",
        "",
        "* Each input is a straight ramp whose 20 to 80 % time is the target's",
        "* transition, rising and then falling, with time to settle after each",
        "* edge. Delays are taken at 50 % of vdd, and the models, temperature, vdd",
        "* and extracted cells come from the sign-off run.",
        "",
        f"* {RULE}",
        "* Supplies",
        f"* {RULE}",
        "",
        "vpwr vpwr 0 {vdd}",
        "",
    ]
    for item in arc_list:
        lines += cell_block(item, times)

    lines += [
        f"* {RULE}",
        "* Measures",
        f"* {RULE}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP} {ns(times.stop_ns)} 0 {MAX_STEP}",
        "let half = 0.5 * v(vpwr)[0]",
        "",
    ]
    for item in arc_list:
        lines += measures(item)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sign-off rows
# ------------------------------------------------------------------------------

def toml_string(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def row(fields: list[tuple[str, object]]) -> list[str]:
    width = max(len(key) for key, _ in fields)
    lines = ["[[spec]]"]
    for key, value in fields:
        if isinstance(value, str):
            text = toml_string(value)
        elif isinstance(value, list):
            text = "[" + ", ".join(toml_string(item) for item in value) + "]"
        else:
            text = number(value)
        lines.append(f"{key.ljust(width)} = {text}")
    return lines + [""]


def rows_text(targets: dict[str, Target], source: str = "spec/targets.toml") -> str:
    arc_list = arcs(targets)
    lines = [
        f"# {RULE}",
        "# targets.toml",
        "# Delay rows of the specification's targets",
        f"# {RULE}",
        "",
        f"# Generated by undel.delaybench from {source}, do not edit",
        "",
        "[[bench]]",
        f"name = {toml_string(BENCH)}",
        f"deck = {toml_string(DECK)}",
        "",
    ]
    for item in arc_list:
        target, cell = item.target, item.cell
        condition = (f"{number(target.transition_ns)} ns input transition into "
                     f"{number(target.load_ff)} fF")
        lines += row([
            ("name", f"target_{cell}"),
            ("figure", f"{BENCH}.{cell}_slow_ps"),
            ("cell", cell),
            ("max", target.slow_max_ps),
            ("unit", "ps"),
            ("about", f"{cell} slower edge delay at tt, {condition}"),
            ("corners", ["tt"]),
            ("reason", f"the specification sets this target at tt, and target_{cell}_ss "
                       "holds the slow corner"),
        ])
        lines += row([
            ("name", f"target_{cell}_ss"),
            ("figure", f"{BENCH}.{cell}_slow_ps"),
            ("cell", cell),
            ("max", target.ss_slow_max_ps),
            ("unit", "ps"),
            ("about", f"{cell} slower edge delay at ss, {condition}"),
            ("corners", ["ss"]),
            ("reason", f"the specification allows {number(target.ss_factor)} times the tt "
                       "target at ss, and the tt target has its own row"),
        ])
        if target.balance_max_pct is not None:
            lines += row([
                ("name", balance_row(cell)),
                ("figure", f"{BENCH}.{cell}_skew_pct"),
                ("cell", cell),
                ("max", target.balance_max_pct),
                ("unit", "%"),
                ("about", f"{cell} difference of rise and fall delay over the faster edge, {condition}"),
            ])
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.delaybench")
    parser.add_argument("--targets", default="spec/targets.toml")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--rows", required=True)
    args = parser.parse_args(argv)

    # Both texts are made before either file is written, so a refused
    # target leaves the committed pair as it was
    try:
        targets = load_targets(args.targets)
        deck = deck_text(targets, args.targets)
        rows = rows_text(targets, args.targets)
    except (TargetError, CellError, BenchError) as error:
        print(f"undel.delaybench: {error}", file=sys.stderr)
        return 1

    write_atomic(Path(args.deck), deck)
    write_atomic(Path(args.rows), rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
