# ------------------------------------------------------------------------------
# delaybench.py
# Delay bench deck and sign-off rows from targets
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from undel import cells
from undel.cell import CellError
from undel.files import write_atomic
from undel.targets import Target, TargetError, load_targets
from undel.views.verilog import STATE

BENCH = "delay"
DECK  = "benches/delay.sp"
STEP  = "dly_step_ps"

START_NS      = 1.0
SETTLE_NS     = 4.0
MAX_STEP      = "1p"
RESOLUTION_PS = 1.0   # ps, meas finds each crossing on a time grid as coarse as MAX_STEP

# Flop: clock edges every half period after the clear is released, and
# the wait after the last one
FLOP_HALF_PERIOD_NS = 2.0
FLOP_SETTLE_NS      = 2.0
CLEAR_LEVELS        = ("low", "high")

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
    clear: str | None = None     # a flop's active-low clear, with input as its clock

    @property
    def cell(self) -> str:
        return self.target.cell

    @property
    def flop(self) -> bool:
        return self.clear is not None

    @property
    def timing_type(self) -> str:
        return "rising_edge" if self.flop else "combinational"

    @property
    def timed_clear(self) -> bool:
        return self.flop and self.target.clear_max_ps is not None

    def node(self, port: str, instance: str = "") -> str:
        if port in POWER:
            return POWER[port]
        if port in GROUND:
            return GROUND[port]
        name = f"{self.cell}_{port}_{instance}" if instance else f"{self.cell}_{port}"
        return name.lower()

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


def flop_arc(target: Target, cell, inputs: list[str], outputs: list[str]) -> Arc:
    clock = cell.flop.get("clocked_on", "").strip()
    if clock not in inputs:
        raise BenchError(f"{cell.name}: the delay bench takes a flop clocked on the rising edge "
                         f"of one input, not {clock!r}")
    found = re.fullmatch(r"!\s*(\w+)", cell.flop.get("clear", "").strip())
    if not found or found[1] not in inputs or found[1] == clock:
        raise BenchError(f"{cell.name}: the delay bench takes a flop with an active-low clear "
                         f"on another input, not {cell.flop.get('clear')!r}")
    if len(inputs) != 2 or len(outputs) != 1:
        raise BenchError(f"{cell.name}: the delay bench takes a flop with a clock, a clear and one "
                         f"output, not {len(inputs)} inputs and {len(outputs)} outputs")
    next_state = cell.flop.get("next_state", "").strip()
    function = cell.function.get(outputs[0], "").strip()
    if (next_state, function) != (STATE[1], STATE[0]):
        raise BenchError(f"{cell.name}: the delay bench takes a toggle flop ({STATE[1]} next, output "
                         f"{STATE[0]}), not {next_state!r} next and output {function!r}")
    return Arc(target, tuple(cell.port_names), clock, outputs[0], False, cell.settle_ns, found[1])


def arc(target: Target) -> Arc:
    cell = cells.get(target.cell)
    inputs = [port.name for port in cell.signal_ports if port.direction == "input"]
    outputs = [port.name for port in cell.signal_ports if port.direction == "output"]
    unknown = [port.name for port in cell.ports if port.use != "signal" and port.name not in POWER | GROUND]
    if unknown:
        raise BenchError(f"{cell.name}: no supply for port {unknown[0]}")
    if cell.flop:
        return flop_arc(target, cell, inputs, outputs)
    if target.clear_max_ps is not None:
        raise BenchError(f"{cell.name}: clear_max_ps is a target of a flop with a clear, "
                         f"and {cell.name} has none")

    if len(inputs) != 1 or len(outputs) != 1:
        raise BenchError(f"{cell.name}: the delay bench takes one input and one output, "
                         f"not {len(inputs)} and {len(outputs)}")
    function = cell.function.get(outputs[0])
    if function is None:
        raise BenchError(f"{cell.name}: output {outputs[0]} has no function")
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

def ramp_ns(item: Arc) -> float:
    # The 20 to 80 % time of a straight ramp is 0.6 of its full swing
    return item.target.transition_ns / 0.6


def clock_edges() -> list[float]:
    """Start times of the flop's clock ramps: rise, fall, rise."""
    return [START_NS + step * FLOP_HALF_PERIOD_NS for step in (1, 2, 3)]


def clear_edges(level: str) -> tuple[list[float], list[float]]:
    """Start times of the clock and clear ramps of the copy cleared with the clock at level."""
    # The clock rises once to set the output and, for a clear with the clock
    # low, falls again. The clear falls a half period after the last clock
    # edge, so the output has settled high and the clock holds from then on.
    rise, fall, last = clock_edges()
    if level == "high":
        return [rise], [START_NS, fall]
    return [rise, fall], [START_NS, last]


def stop_ns(arc_list: list[Arc]) -> float:
    # The run waits for the longest extra settle time of any cell, because
    # the delay cells take far longer to switch than the drivers
    ends = [START_NS + ramp_ns(item) + SETTLE_NS + item.settle_ns
            for item in arc_list if not item.flop]
    for item in arc_list:
        if not item.flop:
            continue
        events = [clock_edges()[-1]]
        if item.timed_clear:
            events += [clear_edges(level)[1][-1] for level in CLEAR_LEVELS]
        ends.append(max(events) + ramp_ns(item) + FLOP_SETTLE_NS + item.settle_ns)
    return max(ends)


def ramps(starts_low: bool, times: list[float], ramp: float) -> str:
    """Rail-to-rail pwl source that ramps to the other rail at each time."""
    levels = ["0", "{vdd}"] if starts_low else ["{vdd}", "0"]
    points = [(0, levels[0])]
    for step, time in enumerate(times):
        points += [(time, levels[step % 2]), (time + ramp, levels[(step + 1) % 2])]
    text = " ".join(f"{ns(time) if time else '0'} {level}" for time, level in points)
    return f"pwl({text})"


def stimulus(item: Arc, instance: str) -> str:
    return ramps(instance == "r", [START_NS], ramp_ns(item))


def cell_block(item: Arc) -> list[str]:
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
            f"v{cell}_{instance} {item.node(item.input, instance)} 0 {stimulus(item, instance)}",
            f"x{cell}_{instance} {nodes} {cell}",
            f"c{cell}_{instance} {item.node(item.output, instance)} 0 {load}",
            "",
        ]
    return lines


def clear_instance(item: Arc, level: str) -> str:
    return f"{item.input.lower()}_{level}"


def flop_block(item: Arc) -> list[str]:
    cell = item.cell
    load = f"{number(item.target.load_ff)}f"
    nodes = " ".join(item.node(port) for port in item.ports)
    lines = [
        f"* {RULE}",
        f"* {cell}, {item.output} toggles on rising {item.input}, cleared while {item.clear} is low, "
        f"{number(item.target.load_ff)} fF",
        f"* {RULE}",
        "",
        f"v{cell}_{item.clear.lower()} {item.node(item.clear)} 0 {ramps(True, [START_NS], ramp_ns(item))}",
        f"v{cell}_{item.input.lower()} {item.node(item.input)} 0 {ramps(True, clock_edges(), ramp_ns(item))}",
        f"x{cell} {nodes} {cell}",
        f"c{cell} {item.node(item.output)} 0 {load}",
        "",
    ]
    if not item.timed_clear:
        return lines

    lines += [
        f"* {RULE}",
        f"* {cell}, {item.clear} to {item.output} with {item.input} low and with {item.input} high, "
        f"{number(item.target.load_ff)} fF",
        f"* {RULE}",
        "",
    ]
    for level in CLEAR_LEVELS:
        instance = clear_instance(item, level)
        clock_times, clear_times = clear_edges(level)
        nodes = " ".join(item.node(port, instance) for port in item.ports)
        lines += [
            f"v{cell}_{item.clear.lower()}_{instance} {item.node(item.clear, instance)} 0 "
            f"{ramps(True, clear_times, ramp_ns(item))}",
            f"v{cell}_{item.input.lower()}_{instance} {item.node(item.input, instance)} 0 "
            f"{ramps(True, clock_times, ramp_ns(item))}",
            f"x{cell}_{instance} {nodes} {cell}",
            f"c{cell}_{instance} {item.node(item.output, instance)} 0 {load}",
            "",
        ]
    return lines


def edge_measures(item: Arc) -> list[str]:
    cell = item.cell
    lines = []
    for output_edge in ("rise", "fall"):
        # An inverter's rise is timed on the instance whose input falls
        instance = item.instance(output_edge)
        input_edge = "rise" if instance == "r" else "fall"
        lines.append(f"meas tran {cell}_{output_edge}_s "
                     f"trig v({item.node(item.input, instance)}) val=$&half {input_edge}=1 "
                     f"targ v({item.node(item.output, instance)}) val=$&half {output_edge}=1")
    return lines


def flop_measures(item: Arc) -> list[str]:
    # Q leaves the clear low, so it rises on the first rising clock edge and
    # falls on the second. Crossings are counted from the start, so a Q that
    # toggles twice or misses the clear gives a negative or long delay.
    cell, clock, output = item.cell, item.node(item.input), item.node(item.output)
    return [
        f"meas tran {cell}_rise_s trig v({clock}) val=$&half rise=1 targ v({output}) val=$&half rise=1",
        f"meas tran {cell}_fall_s trig v({clock}) val=$&half rise=2 targ v({output}) val=$&half fall=1",
    ]


def clear_measures(item: Arc) -> list[str]:
    # The search for the output's fall starts where the clear starts to
    # fall, so a Q that never rose or a clear that never acts leaves no
    # crossing and the measure fails. Counted from the start, a Q that fell
    # before the clear would give a negative delay, which the larger of the
    # two levels can hide.
    cell = item.cell
    names = [f"{cell}_clear_{clear_instance(item, level)}" for level in CLEAR_LEVELS]
    lines = []
    for level, name in zip(CLEAR_LEVELS, names):
        instance = clear_instance(item, level)
        start = clear_edges(level)[1][-1]
        lines.append(f"meas tran {name}_s trig v({item.node(item.clear, instance)}) val=$&half fall=1 "
                     f"targ v({item.node(item.output, instance)}) val=$&half td={ns(start)} fall=1")
    lines += [f"let {name}_ps = 1e12 * {name}_s" for name in names]
    low, high = (f"{name}_ps" for name in names)
    lines.append(f"let {cell}_clear_ps = ({low} + {high} + abs({low} - {high})) / 2")
    return lines + [f"print {name}" for name in (low, high, f"{cell}_clear_ps")]


def measures(item: Arc) -> list[str]:
    cell = item.cell
    lines = [f"* {cell}"]
    lines += flop_measures(item) if item.flop else edge_measures(item)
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
    if item.timed_clear:
        lines += clear_measures(item)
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
    lines = [
        "Delay of every targeted cell at its specification load",
        f"* {RULE}",
        "* delay.sp",
        "* Cell delays at the specification's targets",
        f"* {RULE}",
        f"* Generated by undel.delaybench from {source}, do not edit",
        "",
    ]
    notes = [
        "Every combinational cell is placed twice, once with its input starting low and ramping up "
        "(suffix _r) and once starting high and ramping down (suffix _f). Both ramps start together "
        "and are straight, with a 20 to 80 % time equal to the target's transition. Each edge starts "
        "from the DC operating point, because the inner stack nodes of the delay cells drift for "
        "hundreds of nanoseconds and a second edge would depend on the wait before it. Delays are "
        "taken at 50 % of vdd, and the models, temperature, vdd and extracted cells come from the "
        "sign-off run.",
    ]
    if any(item.flop for item in arc_list):
        notes.append(
            "A flop is placed once for its clock arcs. Its clear is held from the DC operating point "
            "and released with the clock low, and the clock then rises, falls and rises again, "
            f"{number(FLOP_HALF_PERIOD_NS)} ns apart, with the same ramps. The first rising edge "
            "times the output rising and the second the output falling.")
    cleared = [item for item in arc_list if item.timed_clear]
    if cleared:
        low, high = (f"_{clear_instance(cleared[0], level)}" for level in CLEAR_LEVELS)
        notes.append(
            f"A flop with a clear target is placed twice more (suffixes {low} and {high}), and "
            "each copy is released and clocked as above until its output is high. The clock of "
            f"the first copy then falls and its clear falls {number(FLOP_HALF_PERIOD_NS)} ns later. "
            f"The clear of the second falls {number(FLOP_HALF_PERIOD_NS)} ns after the rising "
            "edge, with the clock still high. Each copy times its clear falling to its output "
            "falling, and the clear figure is the slower of the two.")
    for note in notes:
        lines += [f"* {line}" for line in textwrap.wrap(note, 74)] + [""]
    lines += [
        f"* {RULE}",
        "* Supplies",
        f"* {RULE}",
        "",
        "vpwr vpwr 0 {vdd}",
        "",
    ]
    for item in arc_list:
        lines += flop_block(item) if item.flop else cell_block(item)

    lines += [
        f"* {RULE}",
        "* Measures",
        f"* {RULE}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP} {ns(stop_ns(arc_list))} 0 {MAX_STEP}",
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
        if item.flop:
            condition = (f"{item.input} to {item.output} with {number(target.transition_ns)} ns "
                         f"{item.input} transition into {number(target.load_ff)} fF")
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
        if item.timed_clear:
            clear = (f"{item.clear} to {item.output} at the slower {item.input} level, with "
                     f"{number(target.transition_ns)} ns {item.clear} transition into "
                     f"{number(target.load_ff)} fF")
            lines += row([
                ("name", f"target_{cell}_clear"),
                ("figure", f"{BENCH}.{cell}_clear_ps"),
                ("cell", cell),
                ("max", target.clear_max_ps),
                ("unit", "ps"),
                ("about", f"{cell} clear delay at tt, {clear}"),
                ("corners", ["tt"]),
                ("reason", f"the specification sets this target at tt, and target_{cell}_clear_ss "
                           "holds the slow corner"),
            ])
            lines += row([
                ("name", f"target_{cell}_clear_ss"),
                ("figure", f"{BENCH}.{cell}_clear_ps"),
                ("cell", cell),
                ("max", target.ss_clear_max_ps),
                ("unit", "ps"),
                ("about", f"{cell} clear delay at ss, {clear}"),
                ("corners", ["ss"]),
                ("reason", f"the specification allows {number(target.ss_factor)} times the tt "
                           "target at ss, and the tt target has its own row"),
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
