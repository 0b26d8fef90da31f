# ------------------------------------------------------------------------------
# flop.py
# Deck and result reader of the toggle divider
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from undel.cell import Cell
from undel.char import CharError
from undel.char.deck import check_netlist, head_lines, port_nets
from undel.char.plan import (RAMP_PER_INDEX, SETTLE_NS, SETTLED_SHARE, SLEW_HIGH, SLEW_LOW,
                             START_NS, TAIL_NS, TRANSITIONS_NS, Corner, Window, drive, loads_ff)
from undel.char.results import CAPACITANCE_POINT, number, result_lines

# Q within this share of VDD from a rail is at that logic level
LEVEL_SHARE = 0.1

# Leakage transient: each state is held, then averaged over two windows
# at the end of the hold, which must agree
LEAKAGE_HOLD_NS       = 20000.0
LEAKAGE_WINDOW_NS     = 2000.0
LEAKAGE_MAX_STEP_NS   = 100.0
LEAKAGE_TRANSITION_NS = 0.1
LEAKAGE_SETTLED_SHARE = 0.01

# The corners of the stimulus are breakpoints, so ngspice steps finely
# through every ramp whatever this bound. It bounds the settle phases only,
# which a bound of a twentieth of the fastest ramp made six times longer.
MAX_STEP_NS = 0.01

# After a CLK fall the master's gate shares m1 with s1, which the slave's
# feedback pulls back through three series nfets. That takes about 2 ns at
# ss, so every edge waits this much longer before the next one starts.
EDGE_SETTLE_NS = 2.0

# At ss with 120 fF and a 1.5 ns ramp this gives 11.0 ns, where the delay
# and transition of the ss tables put Q within 1 % of its rail after about
# 6.4 ns. The reader checks that level at the end of every window.
SETTLE_NS_PER_FF = 0.05

# The clear with CLK low passes the reset inverter, the slave's NOR and its
# feedback before Q moves, so it waits this much longer
CLEAR_SETTLE_NS = 1.5

# After RESET_B rises the cell draws supply current for nanoseconds while the
# reset inverter's output and the slave's inner nodes settle, though Q stays,
# so the release waits this much longer and its energy is not cut short
RELEASE_SETTLE_NS = 2.5

# Load of the point whose CLK fall and RESET_B release energies go in the
# input pins' tables, which have no load index
INPUT_POWER_LOAD = CAPACITANCE_POINT[1]


@dataclass(frozen=True)
class Pins:
    clock: str
    clear: str
    output: str


@dataclass(frozen=True)
class Event:
    name: str
    label: str
    source: str          # "clock", "clear" or "" for the DC reset phase
    edge: str
    q_after: int
    fields: tuple[str, ...]

    @property
    def toggles(self) -> bool:
        return self.source == "clock" and self.edge == "rise"


EDGE_FIELDS = ("q", "supply", "input")
ARC_FIELDS = ("delay", "transition") + EDGE_FIELDS

# Stimulus of every table point, in order. The clear is taken with CLK low,
# where it goes through the reset inverter, the slave's NOR and its feedback,
# the slower of the two clock levels.
EVENTS = (
    Event("reset",        "reset phase",     "",      "",     0, ("q", "reset_b")),
    Event("release",      "RESET_B release", "clear", "rise", 0, EDGE_FIELDS),
    Event("clock_rise_1", "CLK rise 1",      "clock", "rise", 1, ARC_FIELDS),
    Event("clock_fall_1", "CLK fall 1",      "clock", "fall", 1, EDGE_FIELDS),
    Event("clock_rise_2", "CLK rise 2",      "clock", "rise", 0, ARC_FIELDS),
    Event("clock_fall_2", "CLK fall 2",      "clock", "fall", 0, EDGE_FIELDS),
    Event("clock_rise_3", "CLK rise 3",      "clock", "rise", 1, ("q",)),
    Event("clock_fall_3", "CLK fall 3",      "clock", "fall", 1, ("q",)),
    Event("clear",        "RESET_B clear",   "clear", "fall", 0, ARC_FIELDS + ("reset_b",)),
)
EVENT_BY_NAME = {event.name: event for event in EVENTS}

# Leakage states, in the order the leakage transient visits them, with the
# clock and clear levels that hold each and the Q level it must show
LEAKAGE_STATES = (
    ("!CLK&!RESET_B",    0, 0, 0),
    ("CLK&!RESET_B",     1, 0, 0),
    ("CLK&RESET_B&!Q",   1, 1, 0),
    ("!CLK&RESET_B&!Q",  0, 1, 0),
    ("CLK&RESET_B&Q",    1, 1, 1),
    ("!CLK&RESET_B&Q",   0, 1, 1),
)
LEAKAGE_FIELDS = ("early", "late", "q")

# State after each event, for the leakage taken out of its energy
STATE_AFTER = {
    "release":      "!CLK&RESET_B&!Q",
    "clock_rise_1": "CLK&RESET_B&Q",
    "clock_fall_1": "!CLK&RESET_B&Q",
    "clock_rise_2": "CLK&RESET_B&!Q",
    "clock_fall_2": "!CLK&RESET_B&!Q",
    "clear":        "!CLK&!RESET_B",
}


# ==============================================================================
# Cell
# ==============================================================================

def pins_of(cell: Cell) -> Pins:
    """Clock, active-low clear and output of a toggle flop."""
    inputs = [port.name for port in cell.ports if port.direction == "input"]
    outputs = [port.name for port in cell.ports if port.direction == "output"]
    flop = cell.flop
    clock, clear = flop.get("clocked_on", ""), flop.get("clear", "")

    if len(outputs) != 1 or len(inputs) != 2:
        raise CharError(f"{cell.name}: a flop with one clock, one clear and one output is "
                        f"characterised, this one has {len(inputs)} inputs and {len(outputs)} outputs")
    if flop.get("next_state") != "IQN":
        raise CharError(f"{cell.name}: next_state {flop.get('next_state')!r} is no toggle (IQN)")
    if clock not in inputs:
        raise CharError(f"{cell.name}: clocked_on {clock!r} is no input pin")
    if not clear.startswith("!") or clear[1:] not in inputs or clear[1:] == clock:
        raise CharError(f"{cell.name}: clear {clear!r} is not an active-low input pin")
    if cell.function.get(outputs[0]) != "IQ":
        raise CharError(f"{cell.name}: function of {outputs[0]} is "
                        f"{cell.function.get(outputs[0])!r}, not IQ")
    pins = Pins(clock, clear[1:], outputs[0])
    if pins != Pins("CLK", "RESET_B", "Q"):
        raise CharError(f"{cell.name}: pins {pins.clock}, {pins.clear} and {pins.output} differ "
                        f"from CLK, RESET_B and Q of the leakage states")
    return pins


def grid(cell: str) -> list[tuple[int, int]]:
    return [(i, j) for i in range(len(TRANSITIONS_NS)) for j in range(len(loads_ff(cell)))]


def changes_q(event: Event) -> bool:
    previous = EVENTS[EVENTS.index(event) - 1]
    return event.q_after != previous.q_after


def event_ns(window: Window, event: Event) -> float:
    """Length of an event: an edge that leaves Q still has no load to wait for."""
    still = window.ramp_ns + SETTLE_NS + EDGE_SETTLE_NS + window.settle_ns
    if event.name == "release":
        return still + RELEASE_SETTLE_NS
    if not changes_q(event):
        return still
    moving = still + SETTLE_NS_PER_FF * window.load_ff / window.drive
    return moving + CLEAR_SETTLE_NS if event.name == "clear" else moving


def event_starts(window: Window) -> list[float]:
    """Start of each edge event in ns; the reset phase ends at the first."""
    starts, time = [], START_NS
    for event in EVENTS[1:]:
        starts.append(time)
        time += event_ns(window, event)
    return starts


def stop_ns(window: Window) -> float:
    return event_starts(window)[-1] + event_ns(window, EVENTS[-1]) + TAIL_NS


# ==============================================================================
# Deck
# ==============================================================================

def seconds(ns: float) -> str:
    return f"{ns * 1e-9:.10g}"


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{seconds(time)} {level:g}" for time, level in points)


def stimulus(window: Window, vdd: float) -> tuple[str, str]:
    """PWL points of the clock and of the clear for one table point."""
    ramp = window.ramp_ns
    starts = dict(zip([event.name for event in EVENTS[1:]], event_starts(window)))

    clear = [(0.0, 0.0)]
    clock = [(0.0, 0.0)]
    for event in EVENTS[1:]:
        start = starts[event.name]
        before, after = (0.0, vdd) if event.edge == "rise" else (vdd, 0.0)
        points = clock if event.source == "clock" else clear
        points += [(start, before), (start + ramp, after)]
    return pwl(clock), pwl(clear)


def measure_lines(event: Event, prefix: str, start: float, end: float, vdd: float,
                  nets: dict[str, str]) -> list[str]:
    source = "vclk" if event.source == "clock" else "vclear"
    stimulus_net = nets[event.source] if event.source else ""
    at, begin = seconds(end), seconds(start)
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    q_edge = "rise" if event.q_after else "fall"
    first, second = (low, high) if q_edge == "rise" else (high, low)

    lines = []
    for field in event.fields:
        name = f"{prefix}_{field}"
        if field == "q":
            lines.append(f"meas tran {name} find v(q) at={at}")
        elif field == "reset_b" and event.name == "reset":
            lines.append(f"meas tran {name} max v({nets['clear']}) from=0 to={at}")
        elif field == "reset_b":
            lines.append(f"meas tran {name} find v({nets['clear']}) at={at}")
        elif field == "delay":
            lines.append(f"meas tran {name} trig v({stimulus_net}) val={half:g} td={begin} "
                         f"{event.edge}=1 targ v(q) val={half:g} td={begin} {q_edge}=1")
        elif field == "transition":
            lines.append(f"meas tran {name} trig v(q) val={first:g} td={begin} {q_edge}=1 "
                         f"targ v(q) val={second:g} td={begin} {q_edge}=1")
        elif field == "supply":
            lines.append(f"meas tran {name} integ i(vsupply) from={begin} to={at}")
        elif field == "input":
            lines.append(f"meas tran {name} integ i({source}) from={begin} to={at}")
    return lines


def point_lines(vdd: float, i: int, j: int, window: Window, nets: dict[str, str]) -> list[str]:
    # The whole sequence runs in one transient from the DC state with the
    # clear asserted, because the flop's state lives only in the transient.
    step = seconds(MAX_STEP_NS)
    clock, clear = stimulus(window, vdd)
    lines = [f"* point {i} {j}: {window.transition_ns} ns, {window.load_ff:g} fF",
             f"alter cload = {window.load_ff:g}e-15",
             f"alter @vclk[pwl] = [ {clock} ]",
             f"alter @vclear[pwl] = [ {clear} ]",
             f"tran {step} {seconds(stop_ns(window))} 0 {step}"]

    starts = event_starts(window)
    bounds = [(0.0, starts[0])] + [(start, start + event_ns(window, event))
                                   for start, event in zip(starts, EVENTS[1:])]
    for event, (start, end) in zip(EVENTS, bounds):
        prefix = f"e{EVENTS.index(event)}"
        lines += measure_lines(event, prefix, start, end, vdd, nets)
        fields = " ".join(f"{field}=$&{prefix}_{field}" for field in event.fields)
        lines.append(f'echo "RESULT event {i} {j} {event.name} {fields}"')
    lines.append("destroy all")
    return lines


def leakage_lines(vdd: float, nets: dict[str, str]) -> list[str]:
    # Gear integration, because with trapezoidal steps this long the averaged
    # leakage moved by tens of percent with the step size. Internal stack
    # nodes settle over microseconds, so every state is held for 20 us.
    hold, width = LEAKAGE_HOLD_NS, LEAKAGE_WINDOW_NS
    ramp = LEAKAGE_TRANSITION_NS * RAMP_PER_INDEX
    clock, clear = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, (_, clock_level, clear_level, _) in enumerate(LEAKAGE_STATES[1:], start=1):
        for points, target in ((clock, clock_level * vdd), (clear, clear_level * vdd)):
            if points[-1][1] != target:
                points += [(k * hold, points[-1][1]), (k * hold + ramp, target)]

    lines = ["* leakage of each state",
             "option method=gear",
             f"alter @vclk[pwl] = [ {pwl(clock)} ]",
             f"alter @vclear[pwl] = [ {pwl(clear)} ]",
             f"tran {seconds(LEAKAGE_MAX_STEP_NS)} {seconds(len(LEAKAGE_STATES) * hold)} 0 "
             f"{seconds(LEAKAGE_MAX_STEP_NS)}"]
    for k, (state, *_) in enumerate(LEAKAGE_STATES):
        end = (k + 1) * hold
        lines += [
            f"meas tran l{k}_early avg i(vsupply) from={seconds(end - 2 * width)} "
            f"to={seconds(end - width)}",
            f"meas tran l{k}_late avg i(vsupply) from={seconds(end - width)} to={seconds(end)}",
            f"meas tran l{k}_q find v(q) at={seconds(end)}",
            f'echo "RESULT leakage {state} early=$&l{k}_early late=$&l{k}_late q=$&l{k}_q"',
        ]
    lines.append("destroy all")
    return lines


def deck(cell: Cell, corner: Corner, netlist: Path, model_library: str,
         points: list[tuple[int, int]] | None = None) -> str:
    pins = pins_of(cell)
    check_netlist(cell, netlist)
    vdd = corner.vdd
    nets = {"clock": "clk", "clear": "reset_b"}

    ports = port_nets(cell, {pins.clock: nets["clock"], pins.clear: nets["clear"], pins.output: "q"})
    lines = head_lines(cell, corner, netlist, model_library) + [
        f"vclk {nets['clock']} 0 pwl(0 0 1n 0)",
        f"vclear {nets['clear']} 0 pwl(0 0 1n 0)",
        "cload q 0 1f",
        f"xdut {' '.join(ports)} {cell.name}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # delay, transition, energy and input charge at every table point
    loads = loads_ff(cell.name)
    for i, j in grid(cell.name) if points is None else points:
        window = Window(TRANSITIONS_NS[i], loads[j], drive(cell.name), cell.settle_ns)
        lines += point_lines(vdd, i, j, window, nets)

    lines += leakage_lines(vdd, nets)
    lines += ['echo "RESULT done"', ".endc", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
# Log reader
# ==============================================================================

def point_name(cell: str, corner: str, event: Event, i: int, j: int) -> str:
    return f"{cell} {corner} {event.label} at {TRANSITIONS_NS[i]} ns, {loads_ff(cell)[j]:g} fF"


def fields_of(words: list[str], expected: tuple[str, ...], where: str) -> dict[str, float]:
    values = {}
    for word in words:
        key, sign, value = word.partition("=")
        if not sign or key not in expected:
            raise CharError(f"{where}: unexpected field {word!r}")
        if key in values:
            raise CharError(f"{where}: measure {key} given twice")
        if value == "":
            raise CharError(f"{where}: measure {key} failed")
        values[key] = number(value, f"{where} {key}")
    missing = [key for key in expected if key not in values]
    if missing:
        raise CharError(f"{where}: measure {missing[0]} missing")
    return values


def index_of(text: str, size: int, where: str) -> int:
    if not text.isdigit() or int(text) >= size:
        raise CharError(f"{where}: table index {text!r} out of range")
    return int(text)


def parse_log(text: str, cell: str, corner: str,
              points: list[tuple[int, int]] | None = None) -> tuple[dict, dict]:
    """Leakage fields by state and measures by table point and event."""
    where = f"{cell} {corner}"
    loads = loads_ff(cell)
    states = [state for state, *_ in LEAKAGE_STATES]
    expected = grid(cell) if points is None else points
    leakage, points, done = {}, {}, False

    for line, words in result_lines(text, where):
        if words[1:] == ["done"]:
            if done:
                raise CharError(f"{where}: RESULT done given twice")
            done = True
        elif len(words) >= 3 and words[1] == "leakage" and words[2] in states:
            step = f"{where} leakage {words[2]}"
            if words[2] in leakage:
                raise CharError(f"{step}: given twice")
            leakage[words[2]] = fields_of(words[3:], LEAKAGE_FIELDS, step)
        elif len(words) >= 5 and words[1] == "event" and words[4] in EVENT_BY_NAME:
            i = index_of(words[2], len(TRANSITIONS_NS), f"{where} {line.strip()!r}")
            j = index_of(words[3], len(loads), f"{where} {line.strip()!r}")
            event = EVENT_BY_NAME[words[4]]
            step = point_name(cell, corner, event, i, j)
            events = points.setdefault((i, j), {})
            if event.name in events:
                raise CharError(f"{step}: given twice")
            events[event.name] = fields_of(words[5:], event.fields, step)
        else:
            raise CharError(f"{where}: unparsed result line {line.strip()!r}")

    if not done:
        raise CharError(f"{where}: ngspice stopped before the end of the deck")
    for state in states:
        if state not in leakage:
            raise CharError(f"{where} leakage {state}: no result")
    for i, j in expected:
        for event in EVENTS:
            if event.name not in points.get((i, j), {}):
                raise CharError(f"{point_name(cell, corner, event, i, j)}: no result")
    extra = sorted(set(points) - set(expected))
    if extra:
        raise CharError(f"{where}: result of a point outside the deck at {extra[0]}")
    return leakage, points


# ==============================================================================
# Tables
# ==============================================================================

def level(value: float, vdd: float) -> int | None:
    if abs(value) <= LEVEL_SHARE * vdd:
        return 0
    if abs(value - vdd) <= LEVEL_SHARE * vdd:
        return 1
    return None


def leakage_power(cell: str, corner: str, vdd: float, leakage: dict) -> dict[str, float]:
    """Leakage power in W of each state, from the late window."""
    power = {}
    for state, _, _, q in LEAKAGE_STATES:
        values, step = leakage[state], f"{cell} {corner} leakage {state}"
        found = level(values["q"], vdd)
        if found is None:
            raise CharError(f"{step}: Q at {values['q']:.4g} V is at no logic level")
        if found != q:
            raise CharError(f"{step}: Q is {found} where the state holds it at {q}")
        early, late = -values["early"] * vdd, -values["late"] * vdd
        if late < 0:
            raise CharError(f"{step}: leakage is negative ({late:g} W)")
        if abs(late - early) > LEAKAGE_SETTLED_SHARE * late:
            raise CharError(f"{step}: leakage did not settle ({early:.4g} W, then {late:.4g} W)")
        power[state] = late
    return power


def check_sequence(cell: str, corner: str, vdd: float, i: int, j: int, events: dict) -> None:
    """Q at a logic level after every event, at the level the sequence asks."""
    reset = events["reset"]
    step = point_name(cell, corner, EVENTS[0], i, j)
    if level(reset["reset_b"], vdd) != 0:
        raise CharError(f"{step}: RESET_B never asserted (at least {reset['reset_b']:.4g} V)")

    previous = None
    for event in EVENTS:
        step = point_name(cell, corner, event, i, j)
        q = events[event.name]["q"]
        found = level(q, vdd)
        if found is None:
            raise CharError(f"{step}: Q at {q:.4g} V is at no logic level at the end of the window")
        if event.toggles and found == previous:
            raise CharError(f"{step}: Q did not toggle (stayed at {found})")
        if found != event.q_after:
            if event.source != "clock":
                raise CharError(f"{step}: reset not asserted, Q is {found}")
            raise CharError(f"{step}: Q is {found} where the sequence gives {event.q_after}")
        previous = found

    clear = events["clear"]
    if level(clear["reset_b"], vdd) != 0:
        raise CharError(f"{point_name(cell, corner, EVENT_BY_NAME['clear'], i, j)}: RESET_B "
                        f"not low at the end of the clear ({clear['reset_b']:.4g} V)")


def edge_energy(step: str, values: dict, vdd: float, leakage: float, duration_ns: float,
                load_ff: float, q_rises: bool) -> float:
    """Energy in J from VPWR over one event, less leakage and the load's charge."""
    supplied = -values["supply"] * vdd
    energy = supplied - leakage * duration_ns * 1e-9
    if q_rises:
        if supplied <= 0:
            raise CharError(f"{step}: the supply gave no energy on a rising Q")
        energy -= load_ff * 1e-15 * vdd ** 2
    return energy


def input_charge(step: str, values: dict, edge: str) -> float:
    """Charge in C into the input, checked against the edge's sign."""
    delivered = -values["input"]
    if (delivered > 0) != (edge == "rise"):
        raise CharError(f"{step}: input charge {delivered:g} C has the wrong sign for a {edge} input")
    return abs(delivered)


def tables(cell: Cell, corner: str, vdd: float, leakage: dict, points: dict) -> dict:
    """Liberty tables in ns, pF, pJ and nW from the raw measures in SI units."""
    pins = pins_of(cell)
    name = cell.name
    transitions, loads = TRANSITIONS_NS, loads_ff(name)
    power = leakage_power(name, corner, vdd, leakage)

    def blank():
        return [[0.0] * len(loads) for _ in transitions]

    clock_arc = {key: blank() for key in ("cell_rise", "rise_transition", "cell_fall",
                                          "fall_transition", "rise_power", "fall_power")}
    clear_arc = {key: blank() for key in ("cell_fall", "fall_transition", "fall_power")}
    clock_fall_power = [0.0] * len(transitions)
    release_power = [0.0] * len(transitions)
    charge = {}

    for (i, j), events in sorted(points.items()):
        check_sequence(name, corner, vdd, i, j, events)
        window = Window(transitions[i], loads[j], drive(name), cell.settle_ns)

        # measured Q edges
        for event_name, table, edge in (("clock_rise_1", clock_arc, "rise"),
                                        ("clock_rise_2", clock_arc, "fall"),
                                        ("clear", clear_arc, "fall")):
            event = EVENT_BY_NAME[event_name]
            step = point_name(name, corner, event, i, j)
            values = events[event_name]
            if values["delay"] <= 0 or values["transition"] <= 0:
                raise CharError(f"{step}: delay {values['delay']:g} s or transition "
                                f"{values['transition']:g} s not positive")
            rail = vdd if edge == "rise" else 0.0
            if abs(values["q"] - rail) > SETTLED_SHARE * vdd:
                raise CharError(f"{step}: Q {edge} did not settle within the window "
                                f"({values['q']:.4g} V)")
            energy = edge_energy(step, values, vdd, power[STATE_AFTER[event_name]],
                                 event_ns(window, EVENT_BY_NAME[event_name]), loads[j], edge == "rise")
            table[f"cell_{edge}"][i][j] = values["delay"] * 1e9
            table[f"{edge}_transition"][i][j] = values["transition"] * 1e9
            table[f"{edge}_power"][i][j] = energy * 1e12

        # edges that leave Q where it is
        falls = []
        for event_name in ("clock_fall_1", "clock_fall_2"):
            step = point_name(name, corner, EVENT_BY_NAME[event_name], i, j)
            falls.append(edge_energy(step, events[event_name], vdd, power[STATE_AFTER[event_name]],
                                     event_ns(window, EVENT_BY_NAME[event_name]), loads[j], False))
        step = point_name(name, corner, EVENT_BY_NAME["release"], i, j)
        release = edge_energy(step, events["release"], vdd, power[STATE_AFTER["release"]],
                              event_ns(window, EVENT_BY_NAME["release"]), loads[j], False)
        if j == INPUT_POWER_LOAD:
            clock_fall_power[i] = sum(falls) / len(falls) * 1e12
            release_power[i] = release * 1e12

        # input charge of every input edge
        for event in EVENTS[1:]:
            if "input" not in event.fields:
                continue
            step = point_name(name, corner, event, i, j)
            delivered = input_charge(step, events[event.name], event.edge)
            if (i, j) == CAPACITANCE_POINT:
                charge.setdefault((event.source, event.edge), []).append(delivered)

    def capacitance(source, edge):
        values = charge[(source, edge)]
        return sum(values) / len(values) / vdd * 1e12

    return {
        "arcs": [
            dict(pin=pins.output, related_pin=pins.clock, timing_type="rising_edge",
                 timing_sense="non_unate", **clock_arc),
            dict(pin=pins.output, related_pin=pins.clear, timing_type="clear",
                 timing_sense="positive_unate", **clear_arc),
        ],
        "inputs": {
            pins.clock: {"rise_capacitance": capacitance("clock", "rise"),
                         "fall_capacitance": capacitance("clock", "fall"),
                         "clock": True, "fall_power": clock_fall_power},
            pins.clear: {"rise_capacitance": capacitance("clear", "rise"),
                         "fall_capacitance": capacitance("clear", "fall"),
                         "rise_power": release_power},
        },
        "leakage": [{"when": state, "value": power[state] * 1e9} for state, *_ in LEAKAGE_STATES],
    }
