# ------------------------------------------------------------------------------
# test_flop_char.py
# Toggle divider deck, log reader, tables and Liberty
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString

from undel import cells
from undel.cell import Port
from undel.char import CharError
from undel.char.flop import (EDGE_SETTLE_NS, EVENTS, LEAKAGE_STATES, check_sequence, deck, event_starts,
                             leakage_lines, leakage_power, parse_log, pins_of, point_lines,
                             stop_ns, tables)
from undel.char.liberty_writer import check_read_back, flop_group, library, liberty_text, row
from undel.char.plan import START_NS, TAIL_NS, TRANSITIONS_NS, Corner, Window, loads_ff
from undel.char.run import MODEL_LIBRARY_TEXT
from undel.liberty import find_cell, find_timing
from undel.schematic import cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flop"
GOOD = (CASES / "tt_schematic.txt").read_text()
NAME = "undel__div2_1"
TT = Corner("tt", "tt", 1.8, 25)
NETS = {"clock": "clk", "clear": "reset_b"}


@pytest.fixture
def divider():
    return cells.resolved(NAME, ROOT / "spec/sizing.toml")


def key(line):
    words = line.split()
    if line.startswith("RESULT event"):
        return tuple(words[:5])
    if line.startswith("RESULT leakage"):
        return tuple(words[:3])
    return None


def patched(*lines):
    """The good log with stand-in lines in place of the lines of their key.

    A stand-in line whose key is in the good log opens a block, and the
    lines after it join that block unless they open one of their own. The
    block replaces the good line of that key.
    """
    keys = {key(line) for line in GOOD.splitlines()} - {None}
    blocks, current = {}, None
    for line in lines:
        if key(line) in keys and key(line) not in blocks:
            current = key(line)
            blocks[current] = []
        if current is None:
            raise ValueError(f"stand-in line {line!r} follows no line of the good log")
        blocks[current].append(line)
    text = []
    for line in GOOD.splitlines():
        text += blocks.get(key(line), [line])
    return "\n".join(text) + "\n"


def case(name):
    lines = (CASES / f"{name}.txt").read_text().splitlines()
    return patched(*[line for line in lines if not line.startswith("*")])


def without(text, prefix):
    lines = text.splitlines()
    found = [line for line in lines if line.startswith(prefix)]
    assert len(found) == 1
    return "\n".join(line for line in lines if line != found[0]) + "\n"


def judge(text, divider):
    return tables(divider, "tt", 1.8, *parse_log(text, NAME, "tt"))


def point(arc, table):
    return arc[table][2][2]


# ==============================================================================
# Cell and deck
# ==============================================================================

def test_divider_pins(divider):
    pins = pins_of(divider)
    assert (pins.clock, pins.clear, pins.output) == ("CLK", "RESET_B", "Q")


@pytest.mark.parametrize("change, message", [
    ({"next_state": "D"}, "no toggle"),
    ({"clear": "RESET_B"}, "not an active-low input"),
    ({"clear": "!CLK"}, "not an active-low input"),
    ({"clocked_on": "NOKIT"}, "clocked_on 'NOKIT' is no input"),
])
def test_other_flops_are_refused(divider, change, message):
    divider.flop = {**divider.flop, **change}
    with pytest.raises(CharError, match=message):
        pins_of(divider)


def test_pins_must_be_those_of_the_leakage_states(divider):
    divider.ports = [Port("C", "input") if port.name == "CLK" else port for port in divider.ports]
    divider.flop = {**divider.flop, "clocked_on": "C"}
    with pytest.raises(CharError, match="pins C, RESET_B and Q differ from CLK, RESET_B and Q"):
        pins_of(divider)


def test_output_function_must_be_the_state(divider):
    divider.function = {"Q": "IQN"}
    with pytest.raises(CharError, match="function of Q is 'IQN', not IQ"):
        pins_of(divider)


def stimulus_points(line):
    values = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def flat(points):
    return [value for pair in points for value in pair]


def test_point_runs_the_sequence_on_the_window():
    window = Window(0.1, 5.0, 1, 0.0)
    lines = point_lines(1.8, 2, 2, window, NETS)
    clock = stimulus_points(next(line for line in lines if line.startswith("alter @vclk")))
    clear = stimulus_points(next(line for line in lines if line.startswith("alter @vclear")))
    ramp = window.ramp_ns * 1e-9
    starts = [start * 1e-9 for start in event_starts(window)]

    # the ramp, 0.5 ns and 2 ns for the falling CLK, 2.5 ns more for the
    # release, 0.05 ns a fF more for each edge that moves Q, and 1.5 ns more
    # for the clear
    short = window.ramp_ns + 0.5 + 2.0
    moving = short + 0.05 * 5.0
    lengths = [short + 2.5, moving, short, moving, short, moving, short, moving + 1.5]
    assert starts == pytest.approx([(START_NS + sum(lengths[:k])) * 1e-9 for k in range(8)])
    assert flat(clear) == pytest.approx(flat([(0, 0), (starts[0], 0), (starts[0] + ramp, 1.8),
                                              (starts[7], 1.8), (starts[7] + ramp, 0)]))
    edges = [(0, 0)]
    for k, (before, after) in zip(range(1, 7), [(0, 1.8), (1.8, 0)] * 3):
        edges += [(starts[k], before), (starts[k] + ramp, after)]
    assert flat(clock) == pytest.approx(flat(edges))
    for points in (clock, clear):
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))

    transients = [line.split() for line in lines if line.startswith("tran ")]
    assert len(transients) == 1
    assert float(transients[0][1]) == pytest.approx(0.01e-9)
    assert float(transients[0][4]) == pytest.approx(0.01e-9)
    assert float(transients[0][2]) == pytest.approx((stop_ns(window)) * 1e-9)
    assert stop_ns(window) == pytest.approx(START_NS + sum(lengths) + TAIL_NS)
    assert [line.split()[5] for line in lines if line.startswith('echo "RESULT event 2 2')] == \
        [event.name for event in EVENTS]


def test_point_measures_each_edge_it_causes():
    lines = point_lines(1.8, 2, 2, Window(0.1, 5.0, 1, 0.0), NETS)
    measures = {line.split()[2]: line for line in lines if line.startswith("meas ")}
    assert "trig v(clk) val=0.9" in measures["e2_delay"] and "targ v(q) val=0.9" in measures["e2_delay"]
    assert "rise=1 targ v(q) val=0.9" in measures["e2_delay"] and measures["e2_delay"].endswith("rise=1")
    assert measures["e4_delay"].endswith("fall=1") and "v(clk) val=0.9" in measures["e4_delay"]
    assert "trig v(reset_b) val=0.9" in measures["e8_delay"] and measures["e8_delay"].endswith("fall=1")
    assert "trig v(q) val=1.44" in measures["e4_transition"] and "targ v(q) val=0.36" in measures["e4_transition"]
    assert "i(vclear)" in measures["e1_input"] and "i(vclk)" in measures["e3_input"]
    assert "max v(reset_b) from=0" in measures["e0_reset_b"]


def test_leakage_visits_every_state_once():
    lines = leakage_lines(1.8, NETS)
    assert lines[1] == "option method=gear"
    for source in ("@vclk", "@vclear"):
        points = stimulus_points(next(line for line in lines if line.startswith(f"alter {source}")))
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    states = [line.split()[3] for line in lines if line.startswith('echo "RESULT leakage')]
    assert states == [state for state, *_ in LEAKAGE_STATES]
    assert len(set(states)) == 6


def test_deck_holds_every_point_then_leakage(tmp_path, divider):
    netlist = tmp_path / "div2.spice"
    netlist.write_text(cdl(divider))
    text = deck(divider, TT, netlist, "models.lib")
    assert "set num_threads=1" in text
    assert text.count("\ntran ") == 49 + 1
    assert text.index("option method=gear") > text.rindex("* point 6 6")
    assert "xdut clk reset_b q 0 0 vpwr vpwr undel__div2_1" in text


# ==============================================================================
# Log reader
# ==============================================================================

def test_good_log_gives_tables(divider):
    result = judge(GOOD, divider)
    clock, clear = result["arcs"]
    assert (clock["related_pin"], clock["timing_type"], clock["timing_sense"]) == \
        ("CLK", "rising_edge", "non_unate")
    assert (clear["related_pin"], clear["timing_type"], clear["timing_sense"]) == \
        ("RESET_B", "clear", "positive_unate")
    assert sorted(clear) == ["cell_fall", "fall_power", "fall_transition", "pin", "related_pin",
                             "timing_sense", "timing_type"]
    for arc in (clock, clear):
        for name, values in arc.items():
            if isinstance(values, list):
                assert len(values) == 7 and all(len(line) == 7 for line in values)


BAD = [
    ("reset_b_high",       "reset phase at 0.01 ns, 0.5 fF: RESET_B never asserted"),
    ("reset_q_high",       "reset phase at 0.2 ns, 2 fF: reset not asserted, Q is 1"),
    ("release_q_high",     "RESET_B release at 0.4 ns, 60 fF: reset not asserted, Q is 1"),
    ("clear_never_low",    "RESET_B clear at 0.1 ns, 10 fF: reset not asserted, Q is 1"),
    ("clear_level_low",    "RESET_B clear at 0.1 ns, 10 fF: RESET_B not low at the end"),
    ("clear_unfinished",   "RESET_B clear at 0.2 ns, 5 fF: Q at 0.9 V is at no logic level"),
    ("no_toggle_rise_1",   "CLK rise 1 at 0.1 ns, 5 fF: Q did not toggle \\(stayed at 0\\)"),
    ("no_toggle_rise_2",   "CLK rise 2 at 0.8 ns, 120 fF: Q did not toggle \\(stayed at 1\\)"),
    ("swapped_rises",      "CLK rise 1 at 0.1 ns, 5 fF: Q did not toggle \\(stayed at 0\\)"),
    ("fall_changes_q",     "CLK fall 1 at 0.03 ns, 25 fF: Q is 0 where the sequence gives 1"),
    ("unknown_state",      "CLK fall 2 at 1.5 ns, 0.5 fF: Q at 0.9 V is at no logic level"),
    ("unknown_end",        "CLK rise 3 at 1.5 ns, 120 fF: Q at 1 V is at no logic level"),
    ("failed_measure",     "CLK rise 2 at 0.2 ns, 10 fF: measure delay failed"),
    ("garbled_field",      "CLK fall 1 at 0.1 ns, 5 fF: unexpected field 'input'"),
    ("garbled_number",     "CLK fall 2 at 0.1 ns, 5 fF supply: '-1.40586.1E-14' is no number"),
    ("garbled_line",       "tt: unparsed result line 'RESULT evnt 2 2"),
    ("unknown_event",      "tt: unparsed result line 'RESULT event 2 2 clock_fall_4"),
    ("index_out_of_range", "table index '7' out of range"),
    ("extra_field",        "CLK fall 1 at 0.01 ns, 120 fF: unexpected field 'delay=1e-10'"),
    ("repeated_event",     "CLK rise 3 at 0.03 ns, 2 fF: given twice"),
    ("repeated_leakage",   "tt leakage CLK&RESET_B&Q: given twice"),
    ("leakage_state_wrong", "tt leakage !CLK&RESET_B&Q: Q is 0 where the state holds it at 1"),
    ("leakage_negative",   "tt leakage CLK&!RESET_B: leakage is negative"),
    ("negative_delay",     "RESET_B clear at 0.4 ns, 25 fF: delay -2e-12 s or transition"),
    ("wrong_charge_sign",  "CLK rise 1 at 0.1 ns, 10 fF: input charge -3.74145e-15 C has the wrong sign"),
    ("ngspice_error",      "tt: ngspice: Error: unknown subckt: xdut"),
]


@pytest.mark.parametrize("name, message", BAD, ids=[name for name, _ in BAD])
def test_bad_log_fails_with_one_line(divider, name, message):
    with pytest.raises(CharError, match=message) as caught:
        judge(case(name), divider)
    assert str(caught.value).startswith(f"{NAME} tt")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("line, message", [
    ("RESULT event 2 2 clock_fall_1 q=1.8 supply=-1.29949E-14",
     "CLK fall 1 at 0.1 ns, 5 fF: measure input missing"),
    ("RESULT event 2 2 clock_fall_1 q=1.8 q=1.8 supply=-1.29949E-14 input=3.7461E-15",
     "CLK fall 1 at 0.1 ns, 5 fF: measure q given twice"),
    ("RESULT event 2 2 clock_rise_1 delay=1.99649E-10 transition=6.31322E-11 q=1.8 "
     "supply=1E-15 input=-3.74195E-15", "CLK rise 1 at 0.1 ns, 5 fF: the supply gave no energy"),
    ("RESULT event 2 2 clock_rise_2 delay=1.97811E-10 transition=0 q=6.09587E-07 "
     "supply=-1.20802E-14 input=-3.75242E-15", "CLK rise 2 at 0.1 ns, 5 fF: delay .* not positive"),
    ("RESULT leakage CLK&RESET_B&Q early=-7.28917E-10 late=-7.28903E-10 q=0.9",
     "leakage CLK&RESET_B&Q: Q at 0.9 V is at no logic level"),
])
def test_impossible_line_fails(divider, line, message):
    with pytest.raises(CharError, match=message):
        judge(patched(line), divider)


@pytest.mark.parametrize("prefix, message", [
    ("RESULT event 3 4 clock_fall_2", "CLK fall 2 at 0.2 ns, 25 fF: no result"),
    ("RESULT event 0 0 reset", "reset phase at 0.01 ns, 0.5 fF: no result"),
    ("RESULT leakage CLK&RESET_B&!Q", "leakage CLK&RESET_B&!Q: no result"),
    ("RESULT done", "stopped before the end of the deck"),
])
def test_missing_line_fails(divider, prefix, message):
    with pytest.raises(CharError, match=message):
        judge(without(GOOD, prefix), divider)


def test_repeated_done_fails(divider):
    with pytest.raises(CharError, match="RESULT done given twice"):
        judge(GOOD + "RESULT done\n", divider)


def test_point_outside_a_short_deck_fails():
    with pytest.raises(CharError, match="outside the deck"):
        parse_log(GOOD, NAME, "tt", points=[(2, 2)])
    leakage, points = parse_log(GOOD, NAME, "tt")
    assert len(points) == 49 and len(leakage) == 6


# ==============================================================================
# Limits
# ==============================================================================

FALL_1 = "RESULT event 2 2 clock_fall_1 q={} supply=-1.29949E-14 input=3.7461E-15"
FALL_2 = "RESULT event 2 2 clock_fall_2 q={} supply=-1.40586E-14 input=3.73854E-15"
RISE_1 = ("RESULT event 2 2 clock_rise_1 delay={} transition=6.31322E-11 q={} "
          "supply=-2.29283E-14 input=-3.74195E-15")
RISE_2 = ("RESULT event 2 2 clock_rise_2 delay={} transition=5.46998E-11 q=6.09587E-07 "
          "supply=-1.20802E-14 input=-3.75242E-15")
CLEAR = ("RESULT event 2 2 clear delay={} transition=5.01233E-11 q={} supply=-1.6895E-14 "
         "input=4.78645E-15 reset_b={}")
RESET = "RESULT event 2 2 reset q=4.95198E-07 reset_b={}"
LEAKAGE = "RESULT leakage CLK&RESET_B&!Q early={} late={} q=4.95209E-07"


@pytest.mark.parametrize("line", [
    FALL_2.format("0.1799"),                              # 10 % of 1.8 V is 0.18 V
    FALL_1.format("1.6201"),
    RISE_1.format("1.99649E-10", "1.7821"),               # 1 % of 1.8 V is 18 mV
    CLEAR.format("2.05611E-10", "0.0179", "0"),
    CLEAR.format("2.05611E-10", "5.88711E-07", "0.1799"),
    RESET.format("0.1799"),
    LEAKAGE.format("-1.0e-9", "-1.0099e-9"),              # within 1 % of the late window
    LEAKAGE.format("-1.0099e-9", "-1.0e-9"),
])
def test_just_inside_a_limit_passes(divider, line):
    judge(patched(line), divider)


@pytest.mark.parametrize("line, message", [
    (FALL_2.format("0.1801"), "CLK fall 2 at 0.1 ns, 5 fF: Q at 0.1801 V is at no logic level"),
    (FALL_1.format("1.6199"), "CLK fall 1 at 0.1 ns, 5 fF: Q at 1.62 V is at no logic level"),
    (RISE_1.format("1.99649E-10", "1.7819"), "CLK rise 1 at 0.1 ns, 5 fF: Q rise did not settle"),
    (CLEAR.format("2.05611E-10", "0.0181", "0"), "RESET_B clear at 0.1 ns, 5 fF: Q fall did not settle"),
    (CLEAR.format("2.05611E-10", "5.88711E-07", "0.1801"), "RESET_B not low at the end of the clear"),
    (RESET.format("0.1801"), "reset phase at 0.1 ns, 5 fF: RESET_B never asserted"),
    (LEAKAGE.format("-1.0e-9", "-1.0102e-9"), "leakage CLK&RESET_B&!Q: leakage did not settle"),
    (LEAKAGE.format("-1.0102e-9", "-1.0e-9"), "leakage CLK&RESET_B&!Q: leakage did not settle"),
])
def test_just_past_a_limit_fails(divider, line, message):
    with pytest.raises(CharError, match=message):
        judge(patched(line), divider)


# ==============================================================================
# Tables
# ==============================================================================

@pytest.mark.parametrize("rise, fall", [("1.9E-10", "2.1E-10"), ("2.1E-10", "1.9E-10")])
def test_q_edges_land_in_their_own_tables(divider, rise, fall):
    text = patched(RISE_1.format(rise, "1.8"), RISE_2.format(fall),
                   CLEAR.format("2.5E-10", "5.88711E-07", "0"))
    clock, clear = judge(text, divider)["arcs"]
    assert point(clock, "cell_rise") == pytest.approx(float(rise) * 1e9)
    assert point(clock, "cell_fall") == pytest.approx(float(fall) * 1e9)

    # the clear delay goes to the clear arc and never to CLK to Q
    assert point(clear, "cell_fall") == pytest.approx(0.25)
    assert 0.25 not in [value for line in clock["cell_fall"] + clock["cell_rise"] for value in line]


def logged(event: str, i: int, j: int, name: str) -> float:
    """One figure of the good log, read by its own pattern."""
    line = next(line for line in GOOD.splitlines() if line.startswith(f"RESULT event {i} {j} {event} "))
    return float(re.search(rf"\b{name}=(\S+)", line)[1])


def leaked(state: str) -> float:
    line = next(line for line in GOOD.splitlines() if line.startswith(f"RESULT leakage {state} "))
    return -float(re.search(r"\blate=(\S+)", line)[1])


def test_energy_capacitance_and_leakage_by_hand(divider):
    result = judge(GOOD, divider)
    clock, clear = result["arcs"]
    vdd = 1.8
    half = 0.1 / 0.6 + 0.5 + EDGE_SETTLE_NS + 0.05 * 5.0

    # Q rises on CLK at 0.1 ns and 5 fF: supply charge times VDD, less the
    # leakage of CLK&RESET_B&Q over the window and the load's C V^2
    hand = (-logged("clock_rise_1", 2, 2, "supply") * vdd
            - leaked("CLK&RESET_B&Q") * vdd * half * 1e-9 - 5e-15 * vdd ** 2)
    assert point(clock, "rise_power") == pytest.approx(hand * 1e12, rel=1e-9)
    assert point(clock, "rise_power") == pytest.approx(0.02491, abs=1e-5)

    # Q falls on CLK and on RESET_B, with no load term, the clear with CLK
    # low and 1.5 ns longer
    hand = -logged("clock_rise_2", 2, 2, "supply") * vdd - leaked("CLK&RESET_B&!Q") * vdd * half * 1e-9
    assert point(clock, "fall_power") == pytest.approx(hand * 1e12, rel=1e-9)
    hand = -logged("clear", 2, 2, "supply") * vdd - leaked("!CLK&!RESET_B") * vdd * (half + 1.5) * 1e-9
    assert point(clear, "fall_power") == pytest.approx(hand * 1e12, rel=1e-9)

    # falling CLK and RESET_B release at 0.1 ns and 10 fF, the falls
    # averaged, each over the ramp and the settle times, the release 2.5 ns
    # longer
    short = 0.1 / 0.6 + 0.5 + EDGE_SETTLE_NS
    falls = [-logged("clock_fall_1", 2, 3, "supply") * vdd - leaked("!CLK&RESET_B&Q") * vdd * short * 1e-9,
             -logged("clock_fall_2", 2, 3, "supply") * vdd - leaked("!CLK&RESET_B&!Q") * vdd * short * 1e-9]
    inputs = result["inputs"]
    assert inputs["CLK"]["fall_power"][2] == pytest.approx(sum(falls) / 2 * 1e12, rel=1e-9)
    release = -logged("release", 2, 3, "supply") * vdd - leaked("!CLK&RESET_B&!Q") * vdd * (short + 2.5) * 1e-9
    assert inputs["RESET_B"]["rise_power"][2] == pytest.approx(release * 1e12, rel=1e-9)
    assert "rise_power" not in inputs["CLK"] and "fall_power" not in inputs["RESET_B"]

    # charge over swing at 0.1 ns and 10 fF, in pF
    rises = -logged("clock_rise_1", 2, 3, "input") - logged("clock_rise_2", 2, 3, "input")
    lowers = logged("clock_fall_1", 2, 3, "input") + logged("clock_fall_2", 2, 3, "input")
    assert inputs["CLK"]["rise_capacitance"] == pytest.approx(rises / 2 / vdd * 1e12)
    assert inputs["CLK"]["fall_capacitance"] == pytest.approx(lowers / 2 / vdd * 1e12)
    assert inputs["RESET_B"]["rise_capacitance"] == pytest.approx(-logged("release", 2, 3, "input") / vdd * 1e12)
    assert inputs["RESET_B"]["fall_capacitance"] == pytest.approx(logged("clear", 2, 3, "input") / vdd * 1e12)
    assert inputs["CLK"]["rise_capacitance"] == pytest.approx(0.0026553, abs=1e-7)
    assert inputs["CLK"]["clock"] is True and "clock" not in inputs["RESET_B"]

    # leakage from the late window of each state, in nW
    leakage = {item["when"]: item["value"] for item in result["leakage"]}
    for state in ("!CLK&RESET_B&!Q", "!CLK&RESET_B&Q", "CLK&!RESET_B"):
        assert leakage[state] == pytest.approx(leaked(state) * vdd * 1e9)
    assert len(leakage) == 6


# ==============================================================================
# Liberty writer
# ==============================================================================

CONSTRAINTS = json.loads((CASES / "constraints_tt.json").read_text())


def flop_result(divider, text=GOOD):
    return {"cell": NAME, "corner": "tt", "index_1": list(TRANSITIONS_NS),
            "index_2": [load / 1000 for load in loads_ff(NAME)], **judge(text, divider),
            "constraints": json.loads(json.dumps(CONSTRAINTS))}


def test_liberty_of_the_divider_reads_back(divider):
    text = liberty_text(TT, [(divider, flop_result(divider), 36.7632),
                             (cells.get("undel__tap_1"), None, 1.5984)])
    library_group = parse_liberty(text)
    cell = find_cell(library_group, NAME)

    state = cell.get_groups("ff")
    assert len(state) == 1 and [arg.value for arg in state[0].args] == ["IQ", "IQN"]
    assert {key: state[0][key].value for key in ("next_state", "clocked_on", "clear")} == \
        {"next_state": "IQN", "clocked_on": "CLK", "clear": "!RESET_B"}

    clock = find_timing(cell, "Q", "CLK", "rising_edge")
    clear = find_timing(cell, "Q", "RESET_B", "clear")
    assert clock["timing_sense"] == "non_unate" and clear["timing_sense"] == "positive_unate"
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert clock.get_groups(name)[0].get_array("values").shape == (7, 7)
    assert not clear.get_groups("cell_rise") and not clear.get_groups("rise_transition")
    assert clear.get_groups("cell_fall")[0].get_array("values")[2][2] == pytest.approx(0.403979)
    assert clock.get_groups("cell_rise")[0].get_array("values")[2][2] == pytest.approx(0.151055)

    pin = cell.get_groups("pin", "CLK")[0]
    assert pin["clock"] == "true"
    power = pin.get_groups("internal_power")[0]
    assert power.get_groups("fall_power")[0].get_array("values").shape == (1, 7)
    assert not power.get_groups("rise_power")
    assert parse_liberty(text).get_groups("power_lut_template", "undel_power_7")
    assert cell.get_groups("pin", "Q")[0]["function"].value == "IQ"


def test_read_back_selects_arcs_by_type_not_order(divider):
    entries = [(divider, flop_result(divider), 36.7632)]
    root = library(TT, entries)
    output = root.get_groups("cell")[0].get_groups("pin", "Q")[0]
    output.groups.reverse()
    check_read_back(str(root), entries)

    # a changed clear table is found wherever its group stands
    clear = [group for group in output.get_groups("timing")
             if group["timing_type"] == "clear"][0]
    table = clear.get_groups("cell_fall")[0]
    table.attributes = [attribute if attribute.name != "values" else
                        Attribute("values", [row([value + 0.001 for value in line])
                                             for line in entries[0][1]["arcs"][1]["cell_fall"]])
                        for attribute in table.attributes]
    with pytest.raises(CharError, match="RESET_B to Q \\(clear\\): cell_fall reads back differently"):
        check_read_back(str(root), entries)


def test_read_back_catches_a_swapped_edge(divider):
    entries = [(divider, flop_result(divider), 36.7632)]
    root = library(TT, entries)
    timing = [group for group in root.get_groups("cell")[0].get_groups("pin", "Q")[0]
              .get_groups("timing") if group["timing_type"] == "rising_edge"][0]
    rise, fall = timing.get_groups("cell_rise")[0], timing.get_groups("cell_fall")[0]
    rise.group_name, fall.group_name = "cell_fall", "cell_rise"
    with pytest.raises(CharError, match="cell_rise reads back differently"):
        check_read_back(str(root), entries)


def pulse_values(cell, pin: str, when: str | None = None) -> dict[str, float]:
    timings = [timing for timing in cell.get_groups("pin", pin)[0].get_groups("timing")
               if timing["timing_type"] == "min_pulse_width"
               and (timing["when"].value if timing["when"] is not None else None) == when]
    assert len(timings) == 1
    return {name: float(timings[0].get_groups(name)[0].get_array("values")[0][0])
            for name in ("rise_constraint", "fall_constraint") if timings[0].get_groups(name)}


def test_liberty_carries_the_divider_constraints(divider):
    text = liberty_text(TT, [(divider, flop_result(divider), 36.7632)])
    cell = find_cell(parse_liberty(text), NAME)

    # each boundary moved to its safe (larger) side by min(2 ps, 0.15 |b|)
    recovery = find_timing(cell, "RESET_B", "CLK", "recovery_rising")
    removal = find_timing(cell, "RESET_B", "CLK", "removal_rising")
    rec = recovery.get_groups("rise_constraint")[0]
    assert rec.get_array("index_1")[0].tolist() == [0.01, 0.1, 1.5]
    assert rec.get_array("values")[1][1] == pytest.approx(0.022)
    assert rec.get_array("values")[0][1] == pytest.approx(-0.00425)
    assert rec.get_array("values")[2][0] == pytest.approx(0.872)
    assert removal.get_groups("rise_constraint")[0].get_array("values")[2][1] == pytest.approx(-0.059)

    # high pulse as rise_constraint, low pulse as fall_constraint
    assert pulse_values(cell, "CLK") == pytest.approx({"rise_constraint": 0.225, "fall_constraint": 0.359})
    assert pulse_values(cell, "RESET_B", "!CLK") == pytest.approx({"fall_constraint": 0.683})
    assert pulse_values(cell, "RESET_B", "CLK") == pytest.approx({"fall_constraint": 0.335})
    assert float(cell.get_groups("pin", "CLK")[0]["min_period"]) == pytest.approx(0.778)
    assert parse_liberty(text).get_groups("lu_table_template", "undel_constraint_3x3")


def test_flop_without_constraints_fails(divider):
    result = flop_result(divider)
    del result["constraints"]
    with pytest.raises(CharError, match="undel__div2_1: no constraint result"):
        liberty_text(TT, [(divider, result, 36.7632)])


def test_constraint_table_of_the_wrong_shape_fails(divider):
    result = flop_result(divider)
    result["constraints"]["boundary_ps"]["removal"].pop()
    with pytest.raises(CharError, match="removal table shape differs from its index"):
        liberty_text(TT, [(divider, result, 36.7632)])


def test_read_back_catches_swapped_recovery_and_removal(divider):
    entries = [(divider, flop_result(divider), 36.7632)]
    root = library(TT, entries)
    timings = root.get_groups("cell")[0].get_groups("pin", "RESET_B")[0].get_groups("timing")
    for timing in timings:
        kind = timing["timing_type"]
        if kind in ("recovery_rising", "removal_rising"):
            swapped = "removal_rising" if kind == "recovery_rising" else "recovery_rising"
            timing.attributes = [item if item.name != "timing_type" else Attribute("timing_type", swapped)
                                 for item in timing.attributes]
    with pytest.raises(CharError, match="recovery_rising\\): rise_constraint reads back differently"):
        check_read_back(str(root), entries)


def test_read_back_catches_swapped_clock_levels_of_the_reset_pulse(divider):
    entries = [(divider, flop_result(divider), 36.7632)]
    root = library(TT, entries)
    for timing in root.get_groups("cell")[0].get_groups("pin", "RESET_B")[0].get_groups("timing"):
        if timing["when"] is not None:
            swapped = "CLK" if timing["when"].value == "!CLK" else "!CLK"
            timing.attributes = [item if item.name != "when" else Attribute("when", EscapedString(swapped))
                                 for item in timing.attributes]
    with pytest.raises(CharError, match="min_pulse_width !CLK: fall_constraint reads back differently"):
        check_read_back(str(root), entries)


@pytest.mark.parametrize("widths", [[681.0], [681.0, 333.0, 300.0]])
def test_reset_pulse_needs_one_width_for_each_clock_level(divider, widths):
    result = flop_result(divider)
    result["constraints"]["boundary_ps"]["clear_low_by_clock"] = widths
    with pytest.raises(CharError, match=f"{len(widths)} RESET_B pulse widths where one for each CLK level"):
        liberty_text(TT, [(divider, result, 36.7632)])


def test_flop_group_needs_exactly_its_keys(divider):
    divider.flop = {"clocked_on": "CLK", "next_state": "IQN"}
    with pytest.raises(CharError, match="lacks clear and holds nothing besides"):
        flop_group(divider)
    divider.flop = {"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B", "preset": "S"}
    with pytest.raises(CharError, match="lacks nothing and holds preset besides"):
        flop_group(divider)


# ==============================================================================
# Command line
# ==============================================================================

def stand_in_ngspice(folder, log):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\n")
    script.chmod(0o755)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}", "PYTHONPATH": str(ROOT)}


def run_command(tmp_path, divider, log):
    netlist = tmp_path / "div2.spice"
    netlist.write_text(cdl(divider))
    folder = tmp_path / "run"
    done = subprocess.run([sys.executable, "-m", "undel.char", "run", NAME, "--corner", "tt",
                           "--netlist", str(netlist), "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=stand_in_ngspice(tmp_path / "bin", log))
    return done, folder


def test_run_writes_the_result_of_a_good_log(tmp_path, divider):
    done, folder = run_command(tmp_path, divider, CASES / "tt_schematic.txt")
    assert done.returncode == 0, done.stderr
    result = json.loads((folder / "result.json").read_text())
    assert result["arcs"][0]["cell_rise"][2][2] == pytest.approx(0.151055)
    assert 'echo "RESULT event 6 6 clear' in (folder / "char.sp").read_text()


def test_bad_log_stops_the_run_with_nothing_written(tmp_path, divider):
    log = tmp_path / "bad.log"
    log.write_text(case("no_toggle_rise_2"))
    done, folder = run_command(tmp_path, divider, log)
    assert done.returncode == 1
    assert done.stderr == ("undel.char: undel__div2_1 tt CLK rise 2 at 0.8 ns, 120 fF: "
                           "Q did not toggle (stayed at 1)\n")
    assert not (folder / "result.json").exists()


# ==============================================================================
# ngspice session
# ==============================================================================

def test_one_point_on_the_schematic(tmp_path, divider):
    # about 10 s of model loading and 1 s of simulation
    netlist = tmp_path / "div2.spice"
    netlist.write_text(cdl(divider))
    (tmp_path / "char.sp").write_text(deck(divider, TT, netlist, MODEL_LIBRARY_TEXT,
                                           points=[(2, 2)]))
    done = subprocess.run(["ngspice", "-b", "char.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0
    leakage, points = parse_log(done.stdout, NAME, "tt", points=[(2, 2)])
    check_sequence(NAME, "tt", 1.8, 2, 2, points[(2, 2)])
    power = leakage_power(NAME, "tt", 1.8, leakage)
    assert all(1e-10 < value < 1e-7 for value in power.values())
    for event in ("clock_rise_1", "clock_rise_2", "clear"):
        assert 50e-12 < points[(2, 2)][event]["delay"] < 1e-9
