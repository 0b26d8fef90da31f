# ------------------------------------------------------------------------------
# constraints.py
# Recovery, removal, pulse widths and min_period of the divider
# ------------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from undel.cell import Cell
from undel.char import CharError
from undel.char.deck import check_netlist, head_lines, port_nets
from undel.char.flop import LEVEL_SHARE, level, pins_of, pwl, seconds
from undel.char.plan import RAMP_PER_INDEX, START_NS, Corner, loads_ff, model_library
from undel.char.results import CAPACITANCE_POINT, number
from undel.char.search import BRACKET_PS, Boundary, Verdict, near_zero, search, written
from undel.char.session import Session
from undel.files import write_atomic

# Bound of the transient step. Against the 10 ps of the delay tables it
# took a third off the searches' time at ss and moved their boundaries by at
# most 1.2 ps, but for the RESET_B pulse with CLK high (8.7 ps, where the
# clear's push-out grows slowly); each case and its settled reference share it.
MAX_STEP_NS = 0.02

# Recovery and removal tables: RESET_B transition by CLK transition
TABLE_TRANSITIONS_NS = (0.01, 0.1, 1.5)

# Pulse widths and min_period are taken at this transition on every edge
PULSE_TRANSITION_NS = 0.1

# CLK to Q (or RESET_B to Q) may leave its settled value by the smaller of
# these before the cell counts as failing
PUSH_OUT_SHARE = 0.05
PUSH_OUT_PS    = 2.0

# The settled value is taken with the constraint relaxed this far
RELAXED_PS = 2000.0

# RESET_B rises this long before the first clock edge of a pulse-width or
# period case, in the case and in its settled reference alike
RELEASE_LEAD_NS = 0.4

# A phase that sets up the state before the edge under test lasts at least
# this long, in the case and in its settled reference alike
PHASE_NS = 0.6

# Q is read this long after the 50 % point of an edge that moves it: the
# settled delay times WINDOW_FACTOR plus WINDOW_PAD_NS, or REFERENCE_WINDOW_NS
# for the reference. A case whose Q is at no level then runs once more with
# its end LONGER_FACTOR times as far out before the cell counts as unsettled.
WINDOW_FACTOR       = 1.0
WINDOW_PAD_NS       = 0.2
REFERENCE_WINDOW_NS = 2.0
LONGER_FACTOR       = 4.0

# Cycles of each duty in a min_period case: the least high phase, then the
# least low phase. One more rise ends the last cycle, so that each short
# phase comes before a rise that sets Q and one that clears it.
PERIOD_CYCLES = 2

# First guess of a recovery or removal table, which has no neighbour. The
# first pulse width of a pair starts from its own settled delay.
TABLE_SEED_PS  = 0.0
WIDTH_FLOOR_PS = 1.0


# ==============================================================================
# Stimulus
# ==============================================================================

@dataclass(frozen=True)
class Edge:
    signal: str          # "clock" or "clear"
    middle_ns: float     # 50 % point
    transition_ns: float
    rise: bool

    @property
    def ramp_ns(self) -> float:
        return self.transition_ns * RAMP_PER_INDEX

    @property
    def start_ns(self) -> float:
        return self.middle_ns - self.ramp_ns / 2

    @property
    def end_ns(self) -> float:
        return self.middle_ns + self.ramp_ns / 2


def waveform(edges: list[Edge], vdd: float) -> list[tuple[float, float]]:
    """PWL points of one signal that starts low: the sum of its ramps, clipped."""
    corners = sorted({0.0} | {edge.start_ns for edge in edges} | {edge.end_ns for edge in edges})
    if edges and min(edge.start_ns for edge in edges) < 0:
        raise CharError(f"an edge at {min(edge.start_ns for edge in edges):.4g} ns starts before 0")

    def at(time):
        total = 0.0
        for edge in edges:
            share = min(max((time - edge.start_ns) / edge.ramp_ns, 0.0), 1.0)
            total += share if edge.rise else -share
        return min(max(total, 0.0), 1.0) * vdd

    return [(time, at(time)) for time in corners]


@dataclass
class Case:
    """One transient: edges, where it stops and what it measures. Q's level
    at the stop is the measure named q."""
    edges: list[Edge]
    stop_ns: float
    measures: dict[str, str] = field(default_factory=dict)
    optional: tuple[str, ...] = ()

    def delay(self, name: str, source: Edge, q_rise: bool, vdd: float) -> None:
        signal = "clk" if source.signal == "clock" else "reset_b"
        edge = "rise" if source.rise else "fall"
        target = "rise" if q_rise else "fall"
        start = seconds(source.start_ns)
        self.measures[name] = (f"trig v({signal}) val={vdd / 2:g} td={start} {edge}=1 "
                               f"targ v(q) val={vdd / 2:g} td={start} {target}=1")

    def level(self, name: str, at_ns: float) -> None:
        self.measures[name] = f"find v(q) at={seconds(at_ns)}"

    def highest(self, name: str, from_ns: float, to_ns: float) -> None:
        self.measures[name] = f"max v(q) from={seconds(from_ns)} to={seconds(to_ns)}"

    def end(self) -> None:
        self.level("q", self.stop_ns - MAX_STEP_NS)

    def lengthened(self) -> "Case":
        """The same case, run LONGER_FACTOR times as far past its last edge."""
        last = max(edge.end_ns for edge in self.edges)
        longer = Case(self.edges, last + LONGER_FACTOR * (self.stop_ns - last),
                      dict(self.measures), self.optional)
        longer.end()
        return longer


def settle_after(edge: Edge, setting: "Setting", window_ns: float | None = None) -> float:
    """Time by which Q has answered an edge, and no earlier than its ramp's end."""
    return max(edge.end_ns + 2 * MAX_STEP_NS, answered(edge, setting, window_ns))


def answered(edge: Edge, setting: "Setting", window_ns: float | None = None) -> float:
    """Time by which Q has answered an edge; a case may stop there, before a
    slow ramp has ended, because Q no longer moves."""
    return edge.middle_ns + (setting.window_ns if window_ns is None else window_ns)


def case_lines(case: Case, vdd: float, load_ff: float) -> list[str]:
    clock = waveform([edge for edge in case.edges if edge.signal == "clock"], vdd)
    clear = waveform([edge for edge in case.edges if edge.signal == "clear"], vdd)
    step = seconds(MAX_STEP_NS)
    lines = [f"alter cload = {load_ff:g}e-15",
             f"alter @vclk[pwl] = [ {pwl(clock)} ]",
             f"alter @vclear[pwl] = [ {pwl(clear)} ]",
             f"tran {step} {seconds(case.stop_ns)} 0 {step}"]
    for name, text in case.measures.items():
        lines.append(f"meas tran c_{name} {text}")
    fields = " ".join(f"{name}=$&c_{name}" for name in case.measures)
    lines += [f"echo RESULT case {fields}", "destroy all"]
    return lines


def read_result(reply: list[str], case: Case, where: str) -> dict[str, float | None]:
    """Measures of one case from ngspice's reply; a failed optional one is None."""
    found = [line for line in reply if line.startswith("RESULT case")]
    if len(found) != 1:
        raise CharError(f"{where}: {len(found)} result lines where one was expected")
    for line in reply:
        if line.startswith("Error") and "no such variable" not in line and "measure" not in line:
            raise CharError(f"{where}: ngspice: {line.strip()}")

    values = {}
    for word in found[0].split()[2:]:
        key, sign, text = word.partition("=")
        if not sign or key not in case.measures:
            raise CharError(f"{where}: unexpected field {word!r}")
        if key in values:
            raise CharError(f"{where}: measure {key} given twice")
        if text == "" and key not in case.optional:
            raise CharError(f"{where}: measure {key} failed")
        values[key] = None if text == "" else number(text, f"{where} {key}")
    missing = [key for key in case.measures if key not in values]
    if missing:
        raise CharError(f"{where}: measure {missing[0]} missing")
    return values


# ==============================================================================
# Verdicts
# ==============================================================================

def push_limit_ps(settled_ps: float) -> float:
    return min(PUSH_OUT_SHARE * settled_ps, PUSH_OUT_PS)


def q_level(values: dict, name: str, vdd: float, where: str) -> int:
    """Q's level where the case needs one before its own edge."""
    found = level(values[name], vdd)
    if found is None:
        raise CharError(f"{where}: the cell never settles, Q at {values[name]:.4g} V "
                        f"before the edge under test")
    return found


def delay_verdict(values: dict, name: str, settled_ps: float | None, where: str) -> Verdict:
    """A Q edge that came, judged against its settled delay."""
    delay = values[name]
    if delay is None or delay <= 0:
        raise CharError(f"{where}: Q reached its new level with no {name} edge measured")
    delay_ps = delay * 1e12
    if settled_ps is not None and delay_ps - settled_ps > push_limit_ps(settled_ps):
        return Verdict(False, f"{name} pushed out by {delay_ps - settled_ps:.2f} ps")
    return Verdict(True, f"{name} {delay_ps:.2f} ps")


def edge_verdict(values: dict, name: str, q_after: int, settled_ps: float | None,
                 vdd: float, where: str, level_name: str = "q") -> Verdict:
    """Q must reach q_after on an edge, no later than the push-out allows.

    Q between the levels at the end of the window is a late edge, which
    fails, unless the edge was measured in time: then Q left its level again
    and the cell never settles."""
    found = level(values[level_name], vdd)
    if found == q_after:
        return delay_verdict(values, name, settled_ps, where)
    if found is not None:
        return Verdict(False, f"Q stayed at {found}")
    delay = values[name]
    if delay is not None and delay > 0 and settled_ps is not None \
            and delay * 1e12 - settled_ps <= push_limit_ps(settled_ps):
        raise CharError(f"{where}: the cell never settles, Q at {values[level_name]:.4g} V "
                        f"at the end of its window after an edge in time")
    if settled_ps is None:
        raise CharError(f"{where}: the cell never settles, Q at {values[level_name]:.4g} V "
                        f"at the end of its window")
    return Verdict(False, f"Q at {values[level_name]:.3g} V at the end of its window")


# ==============================================================================
# Cases
# ==============================================================================

@dataclass(frozen=True)
class Setting:
    vdd: float
    clock_ns: float = PULSE_TRANSITION_NS
    clear_ns: float = PULSE_TRANSITION_NS
    window_ns: float = REFERENCE_WINDOW_NS
    clear_window_ns: float = REFERENCE_WINDOW_NS


def recovery(setting: Setting, value_ps: float, settled_ps: float | None):
    """RESET_B rises value_ps before CLK; Q must rise on that CLK edge."""
    v = value_ps / 1000
    clock_ramp, clear_ramp = (index * RAMP_PER_INDEX for index in (setting.clock_ns, setting.clear_ns))
    release_at = START_NS + max(clear_ramp / 2, clock_ramp / 2 - v)
    release = Edge("clear", release_at, setting.clear_ns, True)
    clock = Edge("clock", release_at + v, setting.clock_ns, True)
    case = Case([release, clock], max(answered(clock, setting), release.end_ns + 2 * MAX_STEP_NS),
                optional=("delay",))
    case.delay("delay", clock, True, setting.vdd)
    case.end()

    def judge(values, where):
        return edge_verdict(values, "delay", 1, settled_ps, setting.vdd, where)
    return case, judge


def removal(setting: Setting, value_ps: float, settled_ps: float | None = None):
    """RESET_B rises value_ps after CLK; Q must stay low through that edge."""
    v = value_ps / 1000
    clock_ramp, clear_ramp = (index * RAMP_PER_INDEX for index in (setting.clock_ns, setting.clear_ns))
    clock_at = START_NS + max(clock_ramp / 2, clear_ramp / 2 - v)
    clock = Edge("clock", clock_at, setting.clock_ns, True)
    release = Edge("clear", clock_at + v, setting.clear_ns, True)
    stop = max(answered(clock, setting), settle_after(release, setting))
    case = Case([clock, release], stop)
    case.highest("peak", 0.0, stop)
    case.end()

    # Q never above the low level also keeps it there at the end
    def judge(values, where):
        if values["peak"] > LEVEL_SHARE * setting.vdd:
            return Verdict(False, f"Q rose to {values['peak']:.3g} V")
        return Verdict(True, f"Q at most {values['peak']:.3g} V")
    return case, judge


def released(setting: Setting) -> Edge:
    ramp = setting.clear_ns * RAMP_PER_INDEX
    return Edge("clear", START_NS + ramp / 2, setting.clear_ns, True)


def prepared(setting: Setting, clock_level: int, q: int) -> tuple[list[Edge], float]:
    """Edges that leave RESET_B high, CLK at a level and Q at a level, and the
    time from which the next edge may follow."""
    ramp = setting.clock_ns * RAMP_PER_INDEX
    if clock_level == 1 and q == 0:
        # CLK rises while RESET_B still holds Q low
        rise = Edge("clock", START_NS + ramp / 2, setting.clock_ns, True)
        release = Edge("clear", rise.middle_ns + RELEASE_LEAD_NS, setting.clear_ns, True)
        return [rise, release], settle_after(release, setting)

    release = released(setting)
    if q == 0:
        return [release], release.middle_ns + RELEASE_LEAD_NS
    rise = Edge("clock", release.middle_ns + RELEASE_LEAD_NS, setting.clock_ns, True)
    held = max(settle_after(rise, setting), rise.middle_ns + PHASE_NS)
    if clock_level == 1:
        return [release, rise], held
    fall = Edge("clock", held + ramp / 2, setting.clock_ns, False)
    return [release, rise, fall], fall.middle_ns + max(PHASE_NS, ramp + 2 * MAX_STEP_NS)


def clock_pulse(setting: Setting, value_ps: float, settled_ps: float | None, high: bool, q: int):
    """A CLK pulse of value_ps from Q at q; Q must toggle on the CLK rise of
    the pulse (high) or the one that ends it (low)."""
    edges, ready = prepared(setting, 0 if high else 1, q)
    first = Edge("clock", ready + setting.clock_ns * RAMP_PER_INDEX / 2, setting.clock_ns, high)
    second = Edge("clock", first.middle_ns + value_ps / 1000, setting.clock_ns, not high)
    rise = first if high else second
    stop = max(answered(rise, setting), second.end_ns + 2 * MAX_STEP_NS)
    case = Case(edges + [first, second], stop, optional=("delay",))
    case.level("before", first.start_ns)
    case.delay("delay", rise, q == 0, setting.vdd)
    case.end()

    def judge(values, where):
        if q_level(values, "before", setting.vdd, where) != q:
            raise CharError(f"{where}: Q is not at {q} before the pulse")
        return edge_verdict(values, "delay", 1 - q, settled_ps, setting.vdd, where)
    return case, judge


def clear_low(setting: Setting, value_ps: float, settled: tuple[float, float] | None,
              clock_level: int = 0):
    """A RESET_B low pulse of value_ps from Q high at a CLK level; Q must
    clear and then rise on the next CLK rise."""
    edges, ready = prepared(setting, clock_level, 1)
    clear_ramp = setting.clear_ns * RAMP_PER_INDEX
    assert_ = Edge("clear", ready + clear_ramp / 2, setting.clear_ns, False)
    deassert = Edge("clear", assert_.middle_ns + value_ps / 1000, setting.clear_ns, True)
    edges += [assert_, deassert]

    ramp = setting.clock_ns * RAMP_PER_INDEX
    time = max(settle_after(assert_, setting, setting.clear_window_ns),
               deassert.end_ns + 2 * MAX_STEP_NS) + ramp / 2
    if clock_level == 1:
        edges.append(Edge("clock", time, setting.clock_ns, False))
        time = edges[-1].middle_ns + max(PHASE_NS, ramp + 2 * MAX_STEP_NS)
    last = Edge("clock", time, setting.clock_ns, True)
    edges.append(last)

    case = Case(edges, answered(last, setting), optional=("clear", "delay"))
    case.level("before", assert_.start_ns)
    case.delay("clear", assert_, False, setting.vdd)
    case.level("cleared", last.start_ns)
    case.delay("delay", last, True, setting.vdd)
    case.end()

    def judge(values, where):
        if q_level(values, "before", setting.vdd, where) != 1:
            raise CharError(f"{where}: Q is not at 1 before the pulse")
        verdict = edge_verdict(values, "clear", 0, settled and settled[0], setting.vdd,
                               where, "cleared")
        if not verdict.works:
            return verdict
        return edge_verdict(values, "delay", 1, settled and settled[1], setting.vdd, where)
    return case, judge


def period(setting: Setting, value_ps: float, settled: list[float] | None,
           high_ps: float, low_ps: float):
    """CLK at a period of value_ps, PERIOD_CYCLES cycles at each duty
    extreme, the least high phase and the least low phase; Q must toggle on
    every rise."""
    release = released(setting)
    edges, rises = [release], []
    time = release.middle_ns + RELEASE_LEAD_NS
    for high in (high_ps, value_ps - low_ps):
        for _ in range(PERIOD_CYCLES):
            rises.append(Edge("clock", time, setting.clock_ns, True))
            edges += [rises[-1], Edge("clock", time + high / 1000, setting.clock_ns, False)]
            time += value_ps / 1000
    rises.append(Edge("clock", time, setting.clock_ns, True))
    edges.append(rises[-1])
    stop = max(answered(rises[-1], setting), edges[-1].end_ns + 2 * MAX_STEP_NS)
    names = [f"delay{k}" for k in range(len(rises))]
    case = Case(edges, stop, optional=tuple(names))
    for k, rise in enumerate(rises):
        case.delay(names[k], rise, k % 2 == 0, setting.vdd)
    case.end()

    def judge(values, where):
        for k, name in enumerate(names[:-1]):
            if values[name] is None:
                return Verdict(False, f"Q did not toggle on rise {k + 1}")
            verdict = delay_verdict(values, name, settled and settled[k], where)
            if not verdict.works:
                return verdict
        last = len(names) - 1
        return edge_verdict(values, names[-1], 1 - last % 2, settled and settled[last],
                            setting.vdd, where)
    return case, judge


# ==============================================================================
# Searches
# ==============================================================================

def snake(size: int) -> list[tuple[int, int]]:
    """Table points in an order where each follows a neighbour."""
    order = []
    for i in range(size):
        columns = range(size) if i % 2 == 0 else reversed(range(size))
        order += [(i, j) for j in columns]
    return order


class Searcher:
    def __init__(self, simulate: Callable[[Case, str], dict], cell: str, corner: str, vdd: float):
        self.simulate = simulate
        self.cell, self.corner, self.vdd = cell, corner, vdd
        self.steps = 0
        self.simulated_ns = 0.0
        self.searches = []

    def where(self, constraint: str, point: str) -> str:
        return f"{self.cell} {self.corner} {constraint} at {point}"

    def run(self, build, value_ps: float, where: str) -> tuple[Verdict, dict]:
        case, judge = build(value_ps)
        where = f"{where}, {value_ps:.2f} ps"
        values = self.simulate(case, where)
        self.steps += 1
        self.simulated_ns += case.stop_ns
        if level(values["q"], self.vdd) is None:
            case = case.lengthened()
            values = self.simulate(case, f"{where}, lengthened")
            self.steps += 1
            self.simulated_ns += case.stop_ns
        return judge(values, where), values

    def settled(self, build, name: str, where: str) -> float:
        """Delay of the reference case, where the constraint is relaxed."""
        verdict, values = self.run(build, RELAXED_PS, f"{where} (settled reference)")
        if not verdict.works:
            raise CharError(f"{where}: the cell fails with the constraint relaxed to "
                            f"{RELAXED_PS:g} ps ({verdict.why})")
        return values[name] * 1e12

    def boundary(self, build, start_ps: float, where: str, floor_ps: float | None = None,
                 known: dict[float, Verdict] | None = None) -> Boundary:
        """A search; a value in known is not run again."""
        known = known or {}
        before = self.simulated_ns
        found = search(lambda value: known[value] if value in known else self.run(build, value, where)[0],
                       start_ps, where, floor_ps)
        self.searches.append({"search": where.split(" ", 2)[2], "steps": found.steps,
                              "start_ps": start_ps, "boundary_ps": found.value_ps,
                              "simulated_ns": round(self.simulated_ns - before, 3)})
        return found

    def window(self, settled_ps: float) -> float:
        return WINDOW_FACTOR * settled_ps / 1000 + WINDOW_PAD_NS


def point_name(clock_ns: float, clear_ns: float) -> str:
    return f"CLK {clock_ns} ns, RESET_B {clear_ns} ns"


def table_searches(searcher: Searcher) -> dict:
    """Recovery and removal at every point of the 3 by 3 table."""
    tables = {}
    clock_settled = {}
    for name in ("recovery", "removal"):
        values = [[None] * len(TABLE_TRANSITIONS_NS) for _ in TABLE_TRANSITIONS_NS]
        start = TABLE_SEED_PS
        for i, j in snake(len(TABLE_TRANSITIONS_NS)):
            clear_ns, clock_ns = TABLE_TRANSITIONS_NS[i], TABLE_TRANSITIONS_NS[j]
            where = searcher.where(name, point_name(clock_ns, clear_ns))
            reference = Setting(searcher.vdd, clock_ns, clear_ns)
            if (i, j) not in clock_settled:
                build = lambda value: recovery(reference, value, None)
                clock_settled[(i, j)] = searcher.settled(build, "delay", where)
            settled_ps = clock_settled[(i, j)]
            setting = Setting(searcher.vdd, clock_ns, clear_ns, searcher.window(settled_ps))
            case = recovery if name == "recovery" else removal
            found = searcher.boundary(lambda value: case(setting, value, settled_ps), start, where)
            values[i][j] = found.value_ps
            start = found.value_ps
        tables[name] = values
    return tables


def widest(widths: list[float]) -> float:
    """The pulse width that holds at every side state."""
    if not widths:
        raise CharError("no pulse width to choose from")
    return max(widths)


def pulse_searches(searcher: Searcher) -> dict:
    """Least CLK high, CLK low and RESET_B low pulses, each the widest over
    the states it can start from, and min_period."""
    reference = Setting(searcher.vdd)
    point = point_name(PULSE_TRANSITION_NS, PULSE_TRANSITION_NS)
    found, settled = {}, {}

    # each search after the first of a pair starts from the other's boundary
    for name, high in (("clock_high", True), ("clock_low", False)):
        widths = []
        start = None
        for q in (0, 1):
            where = searcher.where(f"min_pulse_width CLK {'high' if high else 'low'}, Q {q}", point)
            settled_ps = searcher.settled(
                lambda value: clock_pulse(reference, value, None, high, q), "delay", where)
            if high:
                settled["rise" if q == 0 else "fall"] = settled_ps
            setting = Setting(searcher.vdd, window_ns=searcher.window(settled_ps))
            widths.append(searcher.boundary(
                lambda value: clock_pulse(setting, value, settled_ps, high, q),
                settled_ps if start is None else start, where, WIDTH_FLOOR_PS).value_ps)
            start = widths[-1]
        found[f"{name}_by_q"] = widths
        found[name] = widest(widths)

    widths = []
    start = None
    for clock_level in (0, 1):
        where = searcher.where(f"min_pulse_width RESET_B low, CLK {clock_level}", point)
        verdict, values = searcher.run(lambda value: clear_low(reference, value, None, clock_level),
                                       RELAXED_PS, f"{where} (settled reference)")
        if not verdict.works:
            raise CharError(f"{where}: the cell fails with the pulse relaxed to "
                            f"{RELAXED_PS:g} ps ({verdict.why})")
        pair = (values["clear"] * 1e12, values["delay"] * 1e12)
        setting = Setting(searcher.vdd, window_ns=searcher.window(pair[1]),
                          clear_window_ns=searcher.window(pair[0]))
        widths.append(searcher.boundary(lambda value: clear_low(setting, value, pair, clock_level),
                                        pair[0] if start is None else start, where,
                                        WIDTH_FLOOR_PS).value_ps)
        start = widths[-1]
    found["clear_low_by_clock"] = widths
    found["clear_low"] = widest(widths)

    # min_period over the duty cycles the written widths allow, each rise
    # against the same rise at a relaxed period, whose short phases already
    # hold what the widths allow
    high_ps, low_ps = written(found["clock_high"]), written(found["clock_low"])
    least = high_ps + low_ps
    where = searcher.where("min_period", point)
    verdict, values = searcher.run(lambda value: period(reference, value, None, high_ps, low_ps),
                                   RELAXED_PS, f"{where} (settled reference)")
    if not verdict.works:
        raise CharError(f"{where}: the cell fails with the period relaxed to {RELAXED_PS:g} ps "
                        f"({verdict.why})")
    rises = sum(1 for name in values if name.startswith("delay"))
    delays = [values[f"delay{k}"] * 1e12 for k in range(rises)]
    setting = Setting(searcher.vdd, window_ns=searcher.window(max(delays)))
    build = lambda value: period(setting, value, delays, high_ps, low_ps)
    verdict, _ = searcher.run(build, least, where)
    if verdict.works:
        found["min_period"] = least
        found["min_period_set_by"] = "pulse widths"
    else:
        found["min_period"] = searcher.boundary(build, least + BRACKET_PS / 2, where, least,
                                                known={least: verdict}).value_ps
        found["min_period_set_by"] = "toggling"
    found["settled_ps"] = settled
    return found


# ==============================================================================
# Session
# ==============================================================================

def deck(cell: Cell, corner: Corner, netlist: Path, model_library_text: str) -> str:
    pins_of(cell)
    check_netlist(cell, netlist)
    ports = port_nets(cell, {"CLK": "clk", "RESET_B": "reset_b", "Q": "q"})
    lines = head_lines(cell, corner, netlist, model_library_text) + [
        "vclk clk 0 pwl(0 0 1n 0)",
        "vclear reset_b 0 pwl(0 0 1n 0)",
        "cload q 0 1f",
        f"xdut {' '.join(ports)} {cell.name}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def characterise_constraints(cell: Cell, corner: Corner, netlist: Path, folder: Path,
                             model_library_text: str) -> dict:
    """Runs every search in one ngspice session and writes result.json."""
    model_library()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)

    deck_path = folder / "constraints.sp"
    deck_path.write_text(deck(cell, corner, netlist, model_library_text))
    load_ff = loads_ff(cell.name)[CAPACITANCE_POINT[1]]

    session = Session(deck_path, folder / "session.log")
    try:
        def simulate(case: Case, where: str) -> dict:
            reply = session.command("\n".join(case_lines(case, corner.vdd, load_ff)))
            return read_result(reply, case, where)

        searcher = Searcher(simulate, cell.name, corner.name, corner.vdd)
        tables = table_searches(searcher)
        pulses = pulse_searches(searcher)
    finally:
        session.close()

    near = [f"{name} {value:.2f} ps" for name, value in boundaries(tables, pulses) if near_zero(value)]
    result = {
        "cell": cell.name,
        "corner": corner.name,
        "load_ff": load_ff,
        "transitions_ns": list(TABLE_TRANSITIONS_NS),
        "pulse_transition_ns": PULSE_TRANSITION_NS,
        "boundary_ps": {**tables, **{key: pulses[key] for key in
                                    ("clock_high", "clock_high_by_q", "clock_low", "clock_low_by_q",
                                     "clear_low", "clear_low_by_clock", "min_period")}},
        "min_period_set_by": pulses["min_period_set_by"],
        "settled_ps": pulses["settled_ps"],
        "near_zero": near,
        "transients": searcher.steps,
        "simulated_ns": round(searcher.simulated_ns, 3),
        "searches": searcher.searches,
    }
    write_atomic(result_path, json.dumps(result, indent=1) + "\n")
    return result


def boundaries(tables: dict, pulses: dict):
    for name, table in tables.items():
        for i, row in enumerate(table):
            for j, value in enumerate(row):
                yield f"{name}[{i}][{j}]", value
    for name in ("clock_high", "clock_low", "clear_low", "min_period"):
        yield name, pulses[name]
