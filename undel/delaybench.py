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
DECK  = "benches/delay.sp"
STEP  = "dly_step_ps"

START_NS      = 1.0
SETTLE_NS     = 4.0
MAX_STEP      = "1p"
RESOLUTION_PS = 1.0   # ps, meas finds each crossing on a time grid as coarse as MAX_STEP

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
    settle_ns: float

    @property
    def cell(self) -> str:
        return self.target.cell

    def node(self, port: str, instance: str) -> str:
        if port in POWER:
            return POWER[port]
        if port in GROUND:
            return GROUND[port]
        return f"{self.cell}_{port}_{instance}".lower()

    def instance(self, output_edge: str) -> str:
        """Instance whose output makes this edge, r for a rising input and f for a falling one."""
        rising_input = (output_edge == "rise") != self.inverting
        return "r" if rising_input else "f"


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
               inverts(cell.name, function, inputs[0]), cell.settle_ns)


def arcs(targets: dict[str, Target]) -> list[Arc]:
    if not targets:
        raise BenchError("the targets name no cell")
    found = [arc(target) for target in targets.values()]

    balanced = [balance_row(item.cell) for item in found if item.target.balance_max_pct is not None]
    for name in balanced:
        if balanced.count(name) > 1:
            raise BenchError(f"two cells with balance targets would share the row {name}")

    # Window cells
    ordered = windows(found)
    stems = [stem(item.cell) for item in ordered]
    for item, name in zip(ordered, stems):
        if stems.count(name) > 1:
            raise BenchError(f"{item.cell}: another window cell shares the step name {name}")
    for shorter, longer in zip(ordered, ordered[1:]):
        if shorter.target.fast_min_ps == longer.target.fast_min_ps:
            raise BenchError(f"{longer.cell}: fast_min_ps {number(longer.target.fast_min_ps)} is also "
                             f"that of {shorter.cell}, and the delay steps need the cells in order")
    return found


def windows(arc_list: list[Arc]) -> list[Arc]:
    """Cells with window targets, shortest first."""
    return sorted((item for item in arc_list if item.target.window),
                  key=lambda item: item.target.fast_min_ps)


def stem(cell: str) -> str:
    return re.sub(r"_\d+$", "", re.sub(r"^undel__", "", cell))


def balance_row(cell: str) -> str:
    return f"{stem(cell)}_balance"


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
    settle_ns: float

    @property
    def start_ns(self) -> float:
        return START_NS

    @property
    def stop_ns(self) -> float:
        return self.start_ns + self.ramp_ns + self.settle_ns


def timing(arc_list: list[Arc]) -> Timing:
    # The 20 to 80 % time of a straight ramp is 0.6 of its full swing
    ramp = max(item.target.transition_ns for item in arc_list) / 0.6
    # The run waits for the longest extra settle time of any cell, because
    # the delay cells take far longer to switch than the drivers
    return Timing(ramp, SETTLE_NS + max(item.settle_ns for item in arc_list))


def stimulus(item: Arc, times: Timing, instance: str) -> str:
    ramp = item.target.transition_ns / 0.6
    first, last = ("0", "{vdd}") if instance == "r" else ("{vdd}", "0")
    points = [
        (0, first),
        (times.start_ns, first),
        (times.start_ns + ramp, last),
    ]
    text = " ".join(f"{ns(time) if time else '0'} {level}" for time, level in points)
    return f"pwl({text})"


def cell_block(item: Arc, times: Timing) -> list[str]:
    cell = item.cell
    relation = f"!{item.input}" if item.inverting else item.input
    load = f"{number(item.target.load_ff)}f"
    lines = [
        f"* {RULE}",
        f"* {cell}, {item.output} = {relation}, {number(item.target.load_ff)} fF",
        f"* {RULE}",
        "",
    ]
    for instance in ("r", "f"):
        nodes = " ".join(item.node(port, instance) for port in item.ports)
        lines += [
            f"v{cell}_{instance} {item.node(item.input, instance)} 0 {stimulus(item, times, instance)}",
            f"x{cell}_{instance} {nodes} {cell}",
            f"c{cell}_{instance} {item.node(item.output, instance)} 0 {load}",
            "",
        ]
    return lines


def measures(item: Arc) -> list[str]:
    cell = item.cell
    lines = [f"* {cell}"]
    for output_edge in ("rise", "fall"):
        # An inverter's rise is timed on the instance whose input falls
        instance = item.instance(output_edge)
        input_edge = "rise" if instance == "r" else "fall"
        lines.append(f"meas tran {cell}_{output_edge}_s "
                     f"trig v({item.node(item.input, instance)}) val=$&half {input_edge}=1 "
                     f"targ v({item.node(item.output, instance)}) val=$&half {output_edge}=1")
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


def least(terms: list[str]) -> str:
    if len(terms) == 1:
        return terms[0]
    half = len(terms) // 2
    first, second = least(terms[:half]), least(terms[half:])
    return f"({first} + {second} - abs({first} - {second})) / 2"


def steps(arc_list: list[Arc]) -> list[str]:
    ordered = windows(arc_list)
    if len(ordered) < 2:
        return []
    lines = ["* Delay cell steps"]
    names = []
    for shorter, longer in zip(ordered, ordered[1:]):
        for edge in ("rise", "fall"):
            name = f"{stem(longer.cell)}_minus_{stem(shorter.cell)}_{edge}_ps"
            lines.append(f"let {name} = {longer.cell}_{edge}_ps - {shorter.cell}_{edge}_ps")
            names.append(name)
    lines.append(f"let {STEP} = {least(names)}")
    lines += [f"print {name}" for name in names + [STEP]]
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
        "* Every cell is placed twice, once with its input starting low and",
        "* ramping up (suffix _r) and once starting high and ramping down (suffix",
        "* _f). Both ramps start together and are straight, with a 20 to 80 % time",
        "* equal to the target's transition. Each edge starts from the DC operating",
        "* point, because the inner stack nodes of the delay cells drift for",
        "* hundreds of nanoseconds and a second edge would depend on the wait",
        "* before it. Delays are taken at 50 % of vdd, and the models, temperature,",
        "* vdd and extracted cells come from the sign-off run.",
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
    lines += steps(arc_list)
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
        if target.window:
            lines += row([
                ("name", f"target_{cell}_fast"),
                ("figure", f"{BENCH}.{cell}_fast_ps"),
                ("cell", cell),
                ("min", target.fast_min_ps),
                ("unit", "ps"),
                ("about", f"{cell} faster edge delay at tt, {condition}"),
                ("corners", ["tt"]),
                ("reason", "the specification sets the lower edge of the window at tt only, "
                           "and ss is the slower corner"),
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

    # Delay step
    if len(windows(arc_list)) > 1:
        lines += row([
            ("name", "dly_monotonic"),
            ("figure", f"{BENCH}.{STEP}"),
            ("min", RESOLUTION_PS),
            ("unit", "ps"),
            ("about", "least rise or fall delay step from each delay cell to the next longer one, "
                      "which the specification asks to exceed zero on each edge at every corner, "
                      f"so by at least the bench's resolution of {number(RESOLUTION_PS)} ps"),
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
