# ------------------------------------------------------------------------------
# test_div2_settled_ss.py
# Divider ss arcs from a settled cell against Liberty
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from undel import liberty
from undel.char.flop import EDGE_SETTLE_NS
from undel.char.plan import SETTLE_NS, load_corner, model_library
from undel.liberty import LibertyError

from divider_sim import measures as printed, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"
LIBRARY = ROOT / "lib" / "undel__ss_100C_1v60.lib"
CONFIG = ROOT / "signoff" / "undel.toml"

CELL     = "undel__div2_1"
PROCESS  = "ss"
VDD      = 1.6
TEMP     = 100
MAX_STEP = "10p"

# A straight ramp whose 20 to 80 % time is the index value
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_INDEX = 1 / (SLEW_HIGH - SLEW_LOW)

# Re-simulation bar of the requirements for the Liberty
SHARE   = 0.05
FLOOR_NS = 0.002

# Every edge starts this long after the ramp of the edge before it ends
SETTLED_NS = 4.0

# The early case takes its clear only this long after the CLK fall, as a
# table point once did, to show that the bench tells the two apart
EARLY_NS = 0.5
TAIL_NS  = 3.0

# s1 is settled within this of ground when the characteriser's next edge
# would start after the CLK fall
S1_SETTLED_V = 0.001


@dataclass(frozen=True)
class Case:
    name: str
    source: str          # "clock" or "clear", the input of the arc
    timing_type: str
    transition_ns: float
    load_ff: float
    gap_ns: float = SETTLED_NS


CASES = (
    Case("clear_fast",   "clear", "clear",       0.01, 0.5),
    Case("clear_middle", "clear", "clear",       0.1,  5.0),
    Case("clock_fast",   "clock", "rising_edge", 0.01, 0.5),
)
EARLY = Case("clear_early", "clear", "clear", 0.01, 0.5, EARLY_NS)
BENCH = CASES + (EARLY,)


# ==============================================================================
# Liberty values
# ==============================================================================

def liberty_delay(path, case: Case) -> float:
    """Q fall delay of the case's arc at its own index point, in ns."""
    library = liberty.read_library(path)
    liberty.check_units(library)
    related = "CLK" if case.source == "clock" else "RESET_B"
    timing = liberty.find_timing(liberty.find_cell(library, CELL), "Q", related, case.timing_type)
    tables = timing.get_groups("cell_fall")
    if len(tables) != 1:
        raise LibertyError(f"{related} to Q holds {len(tables)} cell_fall tables")
    where = f"{related} to Q cell_fall"
    transitions = liberty.index(where, tables[0], "index_1")
    loads = liberty.index(where, tables[0], "index_2")
    if transitions is None or loads is None:
        raise LibertyError(f"{where}: index_1 or index_2 missing")

    load_pf = case.load_ff / 1000
    if case.transition_ns not in transitions or not any(abs(load - load_pf) < 1e-9 for load in loads):
        raise LibertyError(f"{where}: {case.transition_ns:g} ns, {case.load_ff:g} fF is no index point")
    return liberty.table_value(timing, "cell_fall", case.transition_ns, load_pf, library)


# ==============================================================================
# Deck
# ==============================================================================

def edge_pwl(edges: list[tuple[float, float, float]]) -> str:
    """Straight ramps given as (start ns, ramp ns, level after)."""
    points, level = ["0 0"], 0.0
    for start, ramp, after in edges:
        points += [f"{start:.6f}n {level:g}", f"{start + ramp:.6f}n {after:g}"]
        level = after
    return f"pwl({' '.join(points)})"


def edges(case: Case) -> tuple[list, list, float]:
    """Clock and clear edges of one case, and the start of the edge under
    test. The release and one CLK pulse set Q before it, and the CLK fall is
    the edge before the one under test."""
    ramp = case.transition_ns * RAMP_PER_INDEX
    release = 0.5
    rise = release + ramp + SETTLED_NS
    fall = rise + ramp + SETTLED_NS
    under_test = fall + ramp + case.gap_ns
    clock = [(rise, ramp, VDD), (fall, ramp, 0)]
    clear = [(release, ramp, VDD)]
    if case.source == "clock":
        clock.append((under_test, ramp, VDD))
    else:
        clear.append((under_test, ramp, 0))
    return clock, clear, under_test


def deck() -> tuple[str, list[str], float]:
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    lines = [f"* {CELL} arcs at ss from a settled cell, second simulation",
             f'.lib "{model_library()}" {PROCESS}',
             f'.include "{NETLIST}"',
             f".temp {TEMP}",
             f"vsupply vpwr 0 {VDD}"]

    measures, names, stop = [], [], 0.0
    half = VDD / 2
    for case in BENCH:
        clock, clear, start = edges(case)
        stop = max(stop, start + TAIL_NS)
        stimulus = f"clk_{case.name}" if case.source == "clock" else f"rb_{case.name}"
        edge = "rise" if case.source == "clock" else "fall"
        after = f"td={start - 0.01:.6f}n"
        lines += [f"vclk_{case.name} clk_{case.name} 0 {edge_pwl(clock)}",
                  f"vclear_{case.name} rb_{case.name} 0 {edge_pwl(clear)}",
                  f"cload_{case.name} q_{case.name} 0 {case.load_ff:g}f",
                  f"x{case.name} clk_{case.name} rb_{case.name} q_{case.name} 0 0 vpwr vpwr {CELL}"]
        fall = clock[1][0]
        next_edge = fall + case.transition_ns * RAMP_PER_INDEX + SETTLE_NS + EDGE_SETTLE_NS
        measures += [f"meas tran set_{case.name} find v(q_{case.name}) at={start:.6f}n",
                     f"meas tran s1_{case.name} find v(x{case.name}.s1) at={next_edge:.6f}n",
                     f"meas tran delay_{case.name} trig v({stimulus}) val={half:g} {after} {edge}=1 "
                     f"targ v(q_{case.name}) val={half:g} {after} fall=1",
                     f"meas tran end_{case.name} find v(q_{case.name}) at={start + TAIL_NS - 0.01:.6f}n"]
        names += [f"{kind}_{case.name}" for kind in ("set", "s1", "delay", "end")]

    lines += [".control", "set num_threads=1", f"tran {MAX_STEP} {stop:.6f}n 0 {MAX_STEP}",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines), names, stop


# ==============================================================================
# Results
# ==============================================================================

def measures(output: str, names: list[str]) -> dict[str, float]:
    """Each measure's value, delays in ns."""
    return {name: value * 1e9 if name.startswith("delay_") else value
            for name, value in printed(output, names).items()}


def within(value: float, reference: float) -> bool:
    """Within 5 % of the reference or 2 ps of it, whichever is wider."""
    return abs(value - reference) <= max(SHARE * abs(reference), FLOOR_NS)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    text, names, _ = deck()
    return measures(run_deck(tmp_path_factory.mktemp("div2_settled"), text), names)


# ==============================================================================
# Arcs from a settled cell
# ==============================================================================

def test_bench_corner_is_the_liberty_corner():
    corner = load_corner("ss", CONFIG)
    assert (corner.process, corner.vdd, corner.temp) == (PROCESS, VDD, TEMP)


@pytest.mark.parametrize("case", BENCH, ids=[case.name for case in BENCH])
def test_q_set_then_cleared(simulated, case):
    assert simulated[f"set_{case.name}"] > 0.99 * VDD and simulated[f"end_{case.name}"] < 0.01 * VDD


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_liberty_matches_settled_cell(simulated, case):
    written, found = liberty_delay(LIBRARY, case), simulated[f"delay_{case.name}"]
    assert within(written, found), f"{case.name}: Liberty {written * 1e3:.1f} ps, settled cell {found * 1e3:.1f} ps"


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_s1_settles_before_the_next_edge(simulated, case):
    assert abs(simulated[f"s1_{case.name}"]) < S1_SETTLED_V, simulated[f"s1_{case.name}"]


def test_early_clear_is_faster(simulated):
    # s1 still carries the master's charge 0.5 ns after the CLK fall
    early, settled = simulated["delay_clear_early"], simulated["delay_clear_fast"]
    assert not within(early, settled), (early, settled)
    assert early < settled, (early, settled)


# ==============================================================================
# Readers and limits
# ==============================================================================

def test_edges_keep_the_gap():
    for case in BENCH:
        clock, clear, start = edges(case)
        ends = sorted(begin + ramp for begin, ramp, _ in clock + clear if begin < start)
        assert start - ends[-1] == pytest.approx(case.gap_ns)


@pytest.mark.parametrize("reference, value, inside", [
    (0.3, 0.3 * 1.0499, True), (0.3, 0.3 * 1.0501, False),
    (0.3, 0.3 * 0.9501, True), (0.3, 0.3 * 0.9499, False),
    (0.02, 0.02 + 0.00199, True), (0.02, 0.02 + 0.00201, False),
    (0.02, 0.02 - 0.00199, True), (0.02, 0.02 - 0.00201, False),
])
def test_bar_just_inside_and_past(reference, value, inside):
    assert within(value, reference) == inside


def test_bar_takes_the_wider_of_share_and_floor():
    # 5 % of 0.3 ns is 15 ps, above the floor; 5 % of 0.02 ns is 1 ps, below it
    assert within(0.3 + 0.0149, 0.3) and not within(0.02 + 0.0149, 0.02)
    assert within(0.02 + 0.0019, 0.02) and within(0.3 + 0.0019, 0.3)


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        liberty_delay(tmp_path / "nokit.lib", CASES[0])


def test_liberty_garbled_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (undel) { cell (")
    with pytest.raises(LibertyError):
        liberty_delay(path, CASES[0])


def test_point_off_the_index_fails():
    with pytest.raises(LibertyError, match="no index point"):
        liberty_delay(LIBRARY, Case("off", "clear", "clear", 0.05, 0.5))


def test_measures_missing_fail():
    with pytest.raises(AssertionError, match="nothing for delay_clock_fast"):
        measures("delay_clear_fast = 2.7e-10\n", ["delay_clear_fast", "delay_clock_fast"])
