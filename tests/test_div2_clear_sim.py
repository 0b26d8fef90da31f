# ------------------------------------------------------------------------------
# test_div2_clear_sim.py
# Divider clear arc against a second simulation
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from undel import liberty
from undel.char.plan import model_library
from undel.liberty import LibertyError

from divider_sim import measures as printed, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clear"
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"
LIBRARY = ROOT / "lib" / "undel__tt_025C_1v80.lib"

CELL                 = "undel__div2_1"
VDD                  = 1.8
WANTED_TRANSITION_NS = 0.1
WANTED_LOAD_FF       = 5.0
MAX_STEP             = "10p"

# A straight ramp whose 20 to 80 % time is the index value
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_INDEX = 1 / (SLEW_HIGH - SLEW_LOW)

# The second simulation lands within 1 % of the characteriser. 3 %, as for
# the divider's energies, catches a factor of 2 and the wrong clock level,
# whose clear is a third faster on the divider with its direct clear.
TOLERANCE = 0.03

# Q is set by one CLK rise. The low case has CLK fall again before RESET_B
# falls, the high case holds it. The swing case takes its clear at CLK low
# as a ramp whose full swing, not its 20 to 80 % time, is the index value.
RELEASE_NS    = 0.5
CLOCK_RISE_NS = 1.0
CLOCK_FALL_NS = 2.0
CLEAR_NS      = 3.0
STOP_NS       = 5.0
CLEAR_RAMPS   = {"low": RAMP_PER_INDEX, "high": RAMP_PER_INDEX, "swing": 1.0}


# ==============================================================================
# Liberty values
# ==============================================================================

def nearest(points: list[float], wanted: float) -> float:
    """Index point nearest to wanted; of two equally near, the lower."""
    if not points:
        raise LibertyError("empty index")
    return min(points, key=lambda point: (abs(point - wanted), point))


def clear_point(path) -> dict[str, float]:
    """Transition, load and the clear arc's delay and Q transition at the
    index point nearest to 0.1 ns and 5 fF, in ns and fF."""
    library = liberty.read_library(path)
    liberty.check_units(library)
    timing = liberty.find_timing(liberty.find_cell(library, CELL), "Q", "RESET_B", "clear")
    tables = timing.get_groups("cell_fall")
    if len(tables) != 1:
        raise LibertyError(f"clear arc holds {len(tables)} cell_fall tables")
    where = "clear cell_fall"
    transitions = liberty.index(where, tables[0], "index_1")
    loads = liberty.index(where, tables[0], "index_2")
    if transitions is None or loads is None:
        raise LibertyError(f"{where}: index_1 or index_2 missing")

    transition = nearest(transitions, WANTED_TRANSITION_NS)
    load = nearest(loads, WANTED_LOAD_FF / 1000)
    return {"transition": transition, "load": load * 1000,
            "delay": liberty.table_value(timing, "cell_fall", transition, load, library),
            "fall": liberty.table_value(timing, "fall_transition", transition, load, library)}


# ==============================================================================
# Deck
# ==============================================================================

def edge_pwl(edges: list[tuple[float, float, float]]) -> str:
    """Straight ramps given as (middle ns, full swing ns, level after)."""
    points, level = ["0 0"], 0.0
    for middle, swing, after in edges:
        points += [f"{middle - swing / 2:.6f}n {level:g}", f"{middle + swing / 2:.6f}n {after:g}"]
        level = after
    return f"pwl({' '.join(points)})"


def deck(point: dict[str, float]) -> tuple[str, list[str]]:
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    ramp = point["transition"] * RAMP_PER_INDEX
    clocks = {"low": [(CLOCK_RISE_NS, ramp, VDD), (CLOCK_FALL_NS, ramp, 0)],
              "high": [(CLOCK_RISE_NS, ramp, VDD)]}
    lines = ["* undel__div2_1 clear at either CLK level, second simulation",
             f'.lib "{model_library()}" tt',
             f'.include "{NETLIST}"',
             ".temp 25",
             f"vsupply vpwr 0 {VDD}",
             *(f"vclk_{level} clk_{level} 0 {edge_pwl(edges)}" for level, edges in clocks.items())]

    measures, names = [], []
    half, low, high = VDD / 2, SLEW_LOW * VDD, SLEW_HIGH * VDD
    after = f"td={CLEAR_NS - 0.5:g}n"
    for case, ramp_per_index in CLEAR_RAMPS.items():
        clear = [(RELEASE_NS, ramp, VDD), (CLEAR_NS, point["transition"] * ramp_per_index, 0)]
        lines += [f"vclear_{case} rb_{case} 0 {edge_pwl(clear)}",
                  f"cload_{case} q_{case} 0 {point['load']:g}f",
                  f"x{case} clk_{'high' if case == 'high' else 'low'} rb_{case} q_{case} 0 0 vpwr vpwr {CELL}"]
        measures += [f"meas tran set_{case} find v(q_{case}) at={CLEAR_NS - 0.1:g}n",
                     f"meas tran delay_{case} trig v(rb_{case}) val={half:g} {after} fall=1 "
                     f"targ v(q_{case}) val={half:g} {after} fall=1",
                     f"meas tran fall_{case} trig v(q_{case}) val={high:g} {after} fall=1 "
                     f"targ v(q_{case}) val={low:g} {after} fall=1",
                     f"meas tran input_{case} trig v(rb_{case}) val={high:g} {after} fall=1 "
                     f"targ v(rb_{case}) val={low:g} {after} fall=1",
                     f"meas tran end_{case} find v(q_{case}) at={STOP_NS - 0.01:g}n"]
        names += [f"{kind}_{case}" for kind in ("set", "delay", "fall", "input", "end")]

    lines += [".control", "set num_threads=1", f"tran {MAX_STEP} {STOP_NS:g}n 0 {MAX_STEP}",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines), names


# ==============================================================================
# Results
# ==============================================================================

def measures(output: str, names: list[str]) -> dict[str, float]:
    """Each measure's value, delays and transitions in ns."""
    return {name: value if name.startswith(("set_", "end_")) else value * 1e9
            for name, value in printed(output, names).items()}


def within(value: float, reference: float, tolerance: float = TOLERANCE) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


def nearer(value: float, first: tuple[str, float], second: tuple[str, float]) -> str:
    """Name of the figure nearer to value. A tie fails, because it
    tells nothing."""
    gaps = [abs(value - figure) for _, figure in (first, second)]
    if gaps[0] == gaps[1]:
        raise AssertionError(f"{value:g} is as near to {first[0]} as to {second[0]}")
    return first[0] if gaps[0] < gaps[1] else second[0]


@pytest.fixture(scope="module")
def point():
    return clear_point(LIBRARY)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, point):
    text, names = deck(point)
    return measures(run_deck(tmp_path_factory.mktemp("div2_clear"), text), names)


# ==============================================================================
# Clear arc at 0.1 ns and 5 fF
# ==============================================================================

def test_point_is_on_the_grid(point):
    assert (point["transition"], point["load"]) == (0.1, 5.0)


@pytest.mark.parametrize("case", list(CLEAR_RAMPS))
def test_q_set_then_cleared(simulated, case):
    assert simulated[f"set_{case}"] > 0.99 * VDD and simulated[f"end_{case}"] < 0.01 * VDD


def test_liberty_clear_matches_clock_low(point, simulated):
    assert within(point["delay"], simulated["delay_low"]), (point["delay"], simulated["delay_low"])


def test_liberty_clear_differs_from_clock_high(point, simulated):
    figures = (point["delay"], simulated["delay_low"], simulated["delay_high"])
    assert not within(simulated["delay_high"], simulated["delay_low"]), \
        f"the clock levels are within {TOLERANCE:.0%} of each other, so the check can't tell them apart: {figures}"
    assert not within(point["delay"], simulated["delay_high"]), figures


def test_liberty_q_transition_matches_clock_low(point, simulated):
    assert within(point["fall"], simulated["fall_low"]), (point["fall"], simulated["fall_low"])


def test_input_ramp_follows_index(point, simulated):
    assert simulated["input_low"] == pytest.approx(point["transition"], rel=0.01)
    assert simulated["input_swing"] == pytest.approx(point["transition"] * 0.6, rel=0.01)


def test_liberty_clear_takes_index_as_20_to_80(point, simulated):
    # The two conventions move the clear by about 6 %, so the nearer one tells
    found = nearer(point["delay"], ("20 to 80 %", simulated["delay_low"]), ("full swing", simulated["delay_swing"]))
    assert found == "20 to 80 %", (point["delay"], simulated["delay_low"], simulated["delay_swing"])


# ==============================================================================
# Readers and limits
# ==============================================================================

def test_clear_point_read():
    point = clear_point(CASES / "undel__div2_1_clear.lib")
    assert point == {"transition": 0.03, "load": 2.0, "delay": pytest.approx(0.661595),
                     "fall": pytest.approx(0.0909848)}


@pytest.mark.parametrize("name, words", [("undel__div2_1_missing.lib", "missing"),
                                         ("undel__div2_1_garbled.lib", "not a Liberty library"),
                                         ("undel__div2_1_no_clear.lib",
                                          "no timing arc RESET_B to Q \\(clear\\)")])
def test_clear_point_from_bad_library_fails(name, words):
    with pytest.raises(LibertyError, match=words):
        clear_point(CASES / name)


@pytest.mark.parametrize("points", [[0.002, 0.01], [0.01, 0.002]])
def test_nearest_point_in_either_order(points):
    assert nearest(points, 0.005) == 0.002
    assert nearest(points, 0.0059) == 0.002
    assert nearest(points, 0.0061) == 0.01


def test_nearest_of_two_equally_near_is_the_lower():
    assert nearest([0.2, 0.4], 0.3) == 0.2 and nearest([0.4, 0.2], 0.3) == 0.2


def test_nearest_of_empty_index_fails():
    with pytest.raises(LibertyError, match="empty index"):
        nearest([], 0.1)


def test_tolerance_limit():
    assert within(0.7 * 1.0299, 0.7) and within(0.7 * 0.9701, 0.7)
    assert not within(0.7 * 1.0301, 0.7) and not within(0.7 * 0.9699, 0.7)
    assert not within(1.4, 0.7) and not within(0.35, 0.7)


def test_nearer_in_either_order():
    assert nearer(0.728, ("low", 0.729), ("swing", 0.712)) == "low"
    assert nearer(0.728, ("swing", 0.712), ("low", 0.729)) == "low"
    assert nearer(0.715, ("low", 0.729), ("swing", 0.712)) == "swing"


def test_nearer_tie_fails():
    with pytest.raises(AssertionError, match="as near"):
        nearer(0.72, ("low", 0.73), ("swing", 0.71))


def test_measures_garbled_fail():
    with pytest.raises(AssertionError, match="printed as 'nokit'"):
        measures("delay_low = nokit\n", ["delay_low"])


def test_measures_missing_fail():
    with pytest.raises(AssertionError, match="nothing for delay_high"):
        measures("delay_low = 7.28e-10\n", ["delay_low", "delay_high"])


def test_failed_measure_fails():
    output = (" meas tran delay_high trig v(rb_high) val=0.9 td=2.5n fall=1 targ v(q_high) val=0.9 fall=1 failed!\n"
              "delay_low = 7.28e-10\n")
    with pytest.raises(AssertionError, match="failed measure delay_high"):
        measures(output, ["delay_low", "delay_high"])


def test_measures_scaled_to_ns():
    assert measures("delay_low = 7.28e-10 targ= 3.7e-09 trig= 3.0e-09\nset_low = 1.79\n",
                    ["delay_low", "set_low"]) == {"delay_low": pytest.approx(0.728), "set_low": 1.79}
