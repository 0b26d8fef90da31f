# ------------------------------------------------------------------------------
# test_div2_static.py
# Divider state held with CLK stopped at either level
# ------------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple

import pytest

from undel.char.plan import model_library
from undel.handcalc import base_net
from undel.models import spice_lines

from divider_sim import measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "static"
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"

CELL     = "undel__div2_1"
DYNAMIC  = "undel__div2_1_dynamic"
VDD      = 1.8
RAMP_NS  = 0.1 / 0.6
MAX_STEP = "200p"

STORAGE     = ("m1", "m2", "s1", "s2")
OBSERVED    = STORAGE + ("q",)
RAIL_MARGIN = 0.05
REACH       = 0.01

# ==============================================================================
# Stimulus
# ==============================================================================

# CLK edges alternate rise and fall from the first, and each case stops after
# its own count of them
RELEASE_NS     = 1.0
CLOCK_EDGES_NS = (2.0, 3.5, 5.0, 6.5, 8.0)
HELD_CASES     = {("low", 1): 2, ("high", 0): 3, ("low", 0): 4, ("high", 1): 5}

# The storage nodes take one disturbance each, in the order of STORAGE, one
# window apart. A disturbance is 10 uA for 0.5 ns (5 fC) towards the node's
# other rail, and the node is read 1.25 ns after it ends. A node with nothing
# driving it carries its wiring (1.4 to 3 fF extracted), two to four gates and
# its junctions, about 3 to 8 fF at a rail, so 5 fC moves it 0.6 V or more.
# Without the slave feedback, s1 at CLK low floats together with m1 through
# the master's gate. The two share their charge when CLK falls and land near
# mid-rail, where they take 12 to 16 fF, and still keep 0.3 V (17 % of VDD). A driven node dips by under 0.3 V while its driver
# sinks the 10 uA (m1 at CLK low, through the master's gate, the most), far
# from the switching point of the gates it drives.
HOLD_NS        = 9.5
WINDOW_NS      = 2.0
PULSE_START_NS = 0.1
PULSE_RAMP_NS  = 0.05
PULSE_FLAT_NS  = 0.45
PULSE_AMPS     = 10e-6
READ_NS        = 1.9
STOP_NS        = HOLD_NS + WINDOW_NS * len(STORAGE)


def expected(level: str, q: int) -> dict[str, int]:
    """Logic level of each storage node and Q in a held state."""
    s1 = 1 - q
    master = {"m1": s1, "m2": q} if level == "low" else {"m1": q, "m2": s1}
    return {"s1": s1, "s2": q, "q": q} | master


def case_key(cell: str, level: str, q: int) -> str:
    return f"{'dyn' if cell == DYNAMIC else 'std'}{level[:2]}{q}"


def clock_pwl(edges: int) -> str:
    points, level = ["0 0"], 0.0
    for time in CLOCK_EDGES_NS[:edges]:
        points.append(f"{time - RAMP_NS / 2:.6f}n {level:g}")
        level = VDD - level
        points.append(f"{time + RAMP_NS / 2:.6f}n {level:g}")
    return f"pwl({' '.join(points)})"


def pulse_pwl(window: int) -> str:
    start = HOLD_NS + window * WINDOW_NS + PULSE_START_NS
    corners = (start, start + PULSE_RAMP_NS, start + PULSE_RAMP_NS + PULSE_FLAT_NS,
               start + 2 * PULSE_RAMP_NS + PULSE_FLAT_NS)
    values = (0, PULSE_AMPS, PULSE_AMPS, 0)
    return f"pwl(0 0 {' '.join(f'{time:.6f}n {value:g}' for time, value in zip(corners, values))})"


def node_voltage(key: str, node: str) -> str:
    return f"v(q_{key})" if node == "q" else f"v(x{key}.{node})"


def storage_nets(path: Path) -> None:
    """Fail unless every storage node is a plain net of the netlist. ngspice
    takes a current source into a missing subcircuit node without a word."""
    nets = set()
    for _, line in spice_lines(path.read_text()):
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind in "xm":
            nets.update(words[1:-1])
        elif kind in "rc":
            nets.update(words[1:3])
    missing = [node for node in STORAGE if node not in nets]
    if missing:
        raise AssertionError(f"{path}: no net {missing[0]}")


def deck(netlist: Path, dynamic: Path) -> tuple[str, list[str]]:
    lines = ["* undel__div2_1 held state under disturbance",
             f'.lib "{model_library()}" tt',
             f'.include "{netlist}"',
             f'.include "{dynamic}"',
             ".temp 25",
             f"vsupply vpwr 0 {VDD}",
             f"vclear rb 0 pwl(0 0 {RELEASE_NS - RAMP_NS / 2:.6f}n 0 {RELEASE_NS + RAMP_NS / 2:.6f}n {VDD})"]
    for (level, q), edges in HELD_CASES.items():
        lines.append(f"vclk_{level}{q} clk_{level}{q} 0 {clock_pwl(edges)}")

    # Cases and disturbances
    measures, names = [], []
    for cell in (CELL, DYNAMIC):
        for level, q in HELD_CASES:
            key, state = case_key(cell, level, q), expected(level, q)
            lines.append(f"x{key} clk_{level}{q} rb q_{key} 0 0 vpwr vpwr {cell}")
            for node in OBSERVED:
                names.append(f"b_{key}_{node}")
                measures.append(f"meas tran {names[-1]} find {node_voltage(key, node)} at={HOLD_NS - 0.1:g}n")
            for window, disturbed in enumerate(STORAGE):
                start = HOLD_NS + window * WINDOW_NS
                ends = f"x{key}.{disturbed} 0" if state[disturbed] else f"0 x{key}.{disturbed}"
                lines.append(f"i_{key}_{disturbed} {ends} {pulse_pwl(window)}")
                names.append(f"p_{key}_{disturbed}")
                measures.append(f"meas tran {names[-1]} {'min' if state[disturbed] else 'max'} "
                                f"{node_voltage(key, disturbed)} from={start:g}n to={start + READ_NS:g}n")
                for node in OBSERVED:
                    names.append(f"a_{key}_{disturbed}_{node}")
                    measures.append(f"meas tran {names[-1]} find {node_voltage(key, node)} "
                                    f"at={start + READ_NS:g}n")

    lines += [".control", "set num_threads=1", f"tran {MAX_STEP} {STOP_NS:g}n 0 {MAX_STEP}",
              *measures, ".endc", ".end", ""]
    return "\n".join(lines), names


# ==============================================================================
# Dynamic copy
# ==============================================================================

def without_slave_feedback(source: Path, target: Path) -> Path:
    """Deliberate test bug: a copy of the netlist without the slave
    feedback's pull-up and pull-down, so that s1 floats while CLK is low.

    The two devices are the pfet gated by ck and the nfet gated by ckb that
    join s1 to a net other than m1 or m2. The copy's subcircuit is renamed so
    that it shares a deck with the cell."""
    assert source.is_file(), f"{source} is missing; make builds it"
    kept, found, renamed = [], {"pfet": [], "nfet": []}, False
    for number, line in spice_lines(source.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1:2] == [CELL]:
            words[1], renamed = DYNAMIC, True
        elif words[0].lower() == ".ends":
            words = [words[0], DYNAMIC]
        elif words[0][0].lower() in "xm":
            positional = [word for word in words if "=" not in word]
            if len(positional) != 6:
                raise AssertionError(f"{source}:{number}: unparsed device line")
            drain, gate, device_source = (base_net(net) for net in positional[1:4])
            kind = next((kind for kind in found if kind in positional[5]), None)
            clock = {"pfet": "ck", "nfet": "ckb"}.get(kind)
            others = {drain, device_source} - {"s1"}
            if "s1" in (drain, device_source) and gate == clock and not others & {"m1", "m2"}:
                found[kind].append(positional[0])
                continue
        kept.append(" ".join(words))
    if not renamed:
        raise AssertionError(f"{source}: no subcircuit {CELL}")
    for kind, names in found.items():
        if len(names) != 1:
            raise AssertionError(f"{source}: {len(names)} slave feedback {kind}s, not 1")
    target.write_text("\n".join(kept) + "\n")
    return target


# ==============================================================================
# Results
# ==============================================================================

class Finding(NamedTuple):
    node: str
    kind: str       # rail, kept or unmoved
    when: str
    volts: float


def off_rail(value: float, high: int) -> bool:
    return abs(value - (VDD if high else 0.0)) > RAIL_MARGIN * VDD


def findings(values: dict[str, float], key: str, level: str, q: int) -> list[Finding]:
    """Nodes of one case that are off their rail at a reading, that keep
    part of their own disturbance through the recovery, or that the
    disturbance did not reach."""
    state = expected(level, q)
    readings = [("held", {node: values[f"b_{key}_{node}"] for node in OBSERVED})]
    readings += [(f"after {disturbed}", {node: values[f"a_{key}_{disturbed}_{node}"] for node in OBSERVED})
                 for disturbed in STORAGE]

    found = []
    for node in OBSERVED:
        for when, levels in readings:
            if off_rail(levels[node], state[node]):
                found.append(Finding(node, "rail", when, levels[node]))
                break

    # A node already off its rail hides what its own disturbance did, so the
    # change over its own window is checked too
    for (_, before), (when, after), node in zip(readings, readings[1:], STORAGE):
        if abs(after[node] - before[node]) > RAIL_MARGIN * VDD:
            found.append(Finding(node, "kept", when, after[node] - before[node]))
        peak = values[f"p_{key}_{node}"]
        if abs(peak - before[node]) < REACH * VDD:
            found.append(Finding(node, "unmoved", when, peak))
    return found


# ==============================================================================
# Held states of the cell and of the dynamic copy
# ==============================================================================

@pytest.fixture(scope="module")
def held(tmp_path_factory):
    folder = tmp_path_factory.mktemp("div2_static")
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    storage_nets(NETLIST)
    dynamic = without_slave_feedback(NETLIST, folder / "dynamic.spice")
    text, names = deck(NETLIST, dynamic)
    return measures(run_deck(folder, text), names)


@pytest.mark.parametrize("level, q", list(HELD_CASES))
def test_state_holds_under_disturbance(held, level, q):
    assert findings(held, case_key(CELL, level, q), level, q) == []


@pytest.mark.parametrize("q", [0, 1])
def test_dynamic_copy_shows_s1_at_clock_low(held, q):
    found = findings(held, case_key(DYNAMIC, "low", q), "low", q)
    assert ("s1", "kept") in [(finding.node, finding.kind) for finding in found], found


@pytest.mark.parametrize("q", [0, 1])
def test_dynamic_copy_holds_at_clock_high(held, q):
    assert findings(held, case_key(DYNAMIC, "high", q), "high", q) == []


# ==============================================================================
# Readers and limits
# ==============================================================================

def quiet(level: str, q: int, key: str = "stdlo0") -> dict[str, float]:
    """Readings of a case that holds every node on its rail, with each
    disturbance reaching 0.1 V."""
    state = expected(level, q)
    values = {f"b_{key}_{node}": VDD * state[node] for node in OBSERVED}
    for disturbed in STORAGE:
        values[f"p_{key}_{disturbed}"] = VDD * state[disturbed] + (-0.1 if state[disturbed] else 0.1)
        values |= {f"a_{key}_{disturbed}_{node}": VDD * state[node] for node in OBSERVED}
    return values


@pytest.mark.parametrize("high", [0, 1])
def test_rail_limit(high):
    rail = VDD * high
    towards = -1 if high else 1
    assert not off_rail(rail + towards * 0.0499 * VDD, high)
    assert off_rail(rail + towards * 0.0501 * VDD, high)


def test_quiet_case_has_no_finding():
    assert findings(quiet("low", 0), "stdlo0", "low", 0) == []


def test_node_just_off_rail_is_found():
    values = quiet("high", 1) | {"a_stdlo0_m2_q": VDD * 0.9499}
    assert findings(values, "stdlo0", "high", 1) == [Finding("q", "rail", "after m2", VDD * 0.9499)]
    assert findings(values | {"a_stdlo0_m2_q": VDD * 0.9501}, "stdlo0", "high", 1) == []


def test_first_reading_off_rail_is_given():
    values = quiet("low", 1) | {"b_stdlo0_s2": 1.2, "a_stdlo0_m2_s2": 1.0}
    assert findings(values, "stdlo0", "low", 1) == [Finding("s2", "rail", "held", 1.2)]


def test_kept_disturbance_is_found():
    # s1 at 0.6 V before its window and 0.6 V + 5.01 % after, or + 4.99 %
    values = quiet("low", 1) | {f"a_stdlo0_{disturbed}_s1": 0.6 for disturbed in ("m1", "m2")}
    rail = Finding("s1", "rail", "after m1", 0.6)
    assert findings(values | {"a_stdlo0_s1_s1": 0.6 + 0.0499 * VDD}, "stdlo0", "low", 1) == [rail]
    found = findings(values | {"a_stdlo0_s1_s1": 0.6 + 0.0501 * VDD}, "stdlo0", "low", 1)
    assert found == [rail, Finding("s1", "kept", "after s1", pytest.approx(0.0501 * VDD))]


def test_unmoved_node_is_found():
    values = quiet("low", 0)
    assert findings(values | {"p_stdlo0_m2": 0.0101 * VDD}, "stdlo0", "low", 0) == []
    assert findings(values | {"p_stdlo0_m2": 0.0099 * VDD}, "stdlo0", "low", 0) == [
        Finding("m2", "unmoved", "after m2", 0.0099 * VDD)]


def test_measures_garbled_fail():
    with pytest.raises(AssertionError, match="printed as 'nokit'"):
        measures("b_stdlo0_s1 = nokit\n", ["b_stdlo0_s1"])


def test_measures_missing_fail():
    with pytest.raises(AssertionError, match="nothing for a_stdlo0_s1_q"):
        measures("b_stdlo0_s1 = 1.8\n", ["b_stdlo0_s1", "a_stdlo0_s1_q"])


def test_failed_measure_fails():
    output = " meas tran b_stdlo0_s1 find v(xstdlo0.s1) at=9.4n failed!\nb_stdlo0_m1 = 1.8\n"
    with pytest.raises(AssertionError, match="failed measure b_stdlo0_s1"):
        measures(output, ["b_stdlo0_s1", "b_stdlo0_m1"])


def test_dynamic_copy_drops_slave_feedback(tmp_path):
    copy = without_slave_feedback(CASES / "latches_in_pieces.spice", tmp_path / "copy.spice")
    devices = [line.split()[0] for line in copy.read_text().splitlines() if line.startswith("X")]
    assert devices == ["X0", "X1", "X2", "X3", "X6", "X7", "X8", "X9"]
    assert copy.read_text().splitlines()[0].split()[:2] == [".subckt", DYNAMIC]
    assert copy.read_text().splitlines()[-1] == f".ends {DYNAMIC}"


@pytest.mark.parametrize("device, words", [("X5 ", "0 slave feedback pfets"),
                                           ("X4 ", "0 slave feedback nfets")])
def test_dynamic_copy_without_feedback_device_fails(tmp_path, device, words):
    source = tmp_path / "latches.spice"
    lines = (CASES / "latches_in_pieces.spice").read_text().splitlines()
    source.write_text("\n".join(line for line in lines if not line.startswith(device)) + "\n")
    with pytest.raises(AssertionError, match=words):
        without_slave_feedback(source, tmp_path / "copy.spice")


def test_dynamic_copy_with_two_feedback_devices_fails(tmp_path):
    source = tmp_path / "latches.spice"
    text = (CASES / "latches_in_pieces.spice").read_text()
    source.write_text(text.replace(".ends", "X10 s1 ck__p1 pg VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends"))
    with pytest.raises(AssertionError, match="2 slave feedback pfets"):
        without_slave_feedback(source, tmp_path / "copy.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        without_slave_feedback(tmp_path / "nokit.spice", tmp_path / "copy.spice")


def test_netlist_without_storage_net_fails():
    with pytest.raises(AssertionError, match="no net m2"):
        storage_nets(CASES / "latches_in_pieces.spice")
