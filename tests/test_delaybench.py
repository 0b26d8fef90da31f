# ------------------------------------------------------------------------------
# test_delaybench.py
# Delay bench generator, rows and edge mapping
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from undel import cells, delaybench
from undel.models import spice_number
from undel.schematic import cdl
from undel.targets import load_targets

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGETS = ROOT / "spec" / "targets.toml"
STUB_TARGETS = CASES / "delay_targets" / "stub.toml"
STUB_CELLS = CASES / "delay_stub_cells.spice"

# R C ln 2 of the stub cells at 10 fF
SLOW_EDGE_PS = 5e3 * 10e-15 * math.log(2) * 1e12
FAST_EDGE_PS = 2e3 * 10e-15 * math.log(2) * 1e12
TOLERANCE_PS = 2.0

DIV2 = "undel__div2_1"
DIV2_TARGETS = CASES / "delay_targets" / "div2.toml"
DIV2_CLEAR_TARGETS = CASES / "delay_targets" / "div2_clear.toml"
DIV2_STUB = CASES / "delay_stub_div2.spice"

# Stand-in resistances of the window cells in kohm
STUB_KOHM = {
    "inv":  ("undel__inv_2",  {"rise": 5, "fall": 2}),
    "dly2": ("undel__dly2_1", {"rise": 5, "fall": 2}),
    "dly4": ("undel__dly4_1", {"rise": 8, "fall": 5}),
}


def generate(tmp_path, targets):
    deck, rows = tmp_path / "delay.sp", tmp_path / "targets.toml"
    code = delaybench.main(["--targets", str(targets), "--deck", str(deck), "--rows", str(rows)])
    return code, deck, rows


def spec_rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}


# ------------------------------------------------------------------------------
# Rows for the specification's targets
# ------------------------------------------------------------------------------

def test_rows_follow_targets(tmp_path):
    code, _, rows = generate(tmp_path, TARGETS)
    assert code == 0
    table = tomllib.loads(rows.read_text())
    assert table["bench"] == [{"name": "delay", "deck": "benches/delay.sp"}]

    found = spec_rows(rows)
    assert set(found) == {
        "target_undel__inv_2", "target_undel__inv_2_ss",
        "target_undel__clkbuf_4", "target_undel__clkbuf_4_ss",
        "clkbuf_balance",
        "target_undel__dly2_1", "target_undel__dly2_1_fast", "target_undel__dly2_1_ss",
        "target_undel__dly4_1", "target_undel__dly4_1_fast", "target_undel__dly4_1_ss",
        "target_undel__div2_1", "target_undel__div2_1_ss",
        "target_undel__div2_1_clear", "target_undel__div2_1_clear_ss",
        "dly_monotonic",
    }
    targets = load_targets(TARGETS)
    for cell, target in targets.items():
        typical, slow = found[f"target_{cell}"], found[f"target_{cell}_ss"]
        assert typical["figure"] == slow["figure"] == f"delay.{cell}_slow_ps"
        assert typical["max"] == target.slow_max_ps
        assert slow["max"] == target.ss_slow_max_ps == pytest.approx(2.5 * target.slow_max_ps)
        assert typical["corners"] == ["tt"]
        assert slow["corners"] == ["ss"]
        assert len(typical["reason"].split()) >= 3 and len(slow["reason"].split()) >= 3
        assert typical["unit"] == slow["unit"] == "ps"

    divider, divider_ss = found["target_undel__div2_1"], found["target_undel__div2_1_ss"]
    assert (divider["max"], divider_ss["max"]) == (250, 625)
    assert "CLK to Q with 0.1 ns CLK transition into 5 fF" in divider["about"]

    clear, clear_ss = found["target_undel__div2_1_clear"], found["target_undel__div2_1_clear_ss"]
    assert clear["figure"] == clear_ss["figure"] == "delay.undel__div2_1_clear_ps"
    assert (clear["max"], clear_ss["max"]) == (300, 750)
    assert (clear["corners"], clear_ss["corners"]) == (["tt"], ["ss"])

    balance = found["clkbuf_balance"]
    assert balance["figure"] == "delay.undel__clkbuf_4_skew_pct"
    assert balance["max"] == targets["undel__clkbuf_4"].balance_max_pct
    assert "corners" not in balance
    assert balance["unit"] == "%"


def test_window_rows(tmp_path):
    code, _, rows = generate(tmp_path, TARGETS)
    assert code == 0
    found = spec_rows(rows)
    for cell, fast_min, slow_max in [("undel__dly2_1", 500, 650), ("undel__dly4_1", 1000, 1300)]:
        typical, fast, slow = found[f"target_{cell}"], found[f"target_{cell}_fast"], found[f"target_{cell}_ss"]
        assert typical["figure"] == slow["figure"] == f"delay.{cell}_slow_ps"
        assert fast["figure"] == f"delay.{cell}_fast_ps"
        assert (typical["max"], fast["min"], slow["max"]) == (slow_max, fast_min, 2.5 * slow_max)
        assert "min" not in typical and "max" not in fast and "min" not in slow
        assert (typical["corners"], fast["corners"], slow["corners"]) == (["tt"], ["tt"], ["ss"])
        assert len(fast["reason"].split()) >= 3
        assert fast["cell"] == cell and fast["unit"] == "ps"

    step = found["dly_monotonic"]
    assert step["figure"] == "delay.dly_step_ps"
    assert step["min"] == delaybench.RESOLUTION_PS and "max" not in step
    assert step["unit"] == "ps"
    assert "corners" not in step
    assert "exceed zero on each edge at every corner" in step["about"]


def passes_min(figure, row):
    return figure >= row["min"]


@pytest.mark.parametrize("step_ps, passed", [
    (0.0,                                False),
    (-0.001,                             False),
    (delaybench.RESOLUTION_PS - 0.001,   False),
    (delaybench.RESOLUTION_PS + 0.001,   True),
    (500.0,                              True),
])
def test_step_limit_excludes_zero(tmp_path, step_ps, passed):
    _, _, rows = generate(tmp_path, TARGETS)
    assert passes_min(step_ps, spec_rows(rows)["dly_monotonic"]) is passed


def test_resolution_is_the_largest_time_step(tmp_path):
    _, deck, _ = generate(tmp_path, TARGETS)
    words = re.search(r"(?m)^tran (.*)$", deck.read_text())[1].split()
    assert len(words) == 4 and words[3] == delaybench.MAX_STEP
    assert spice_number(words[3]) * 1e12 == pytest.approx(delaybench.RESOLUTION_PS)


def test_one_window_has_no_step(tmp_path):
    code, deck, rows = generate(tmp_path, CASES / "delay_targets" / "window.toml")
    assert code == 0
    assert set(spec_rows(rows)) == {
        "target_undel__dly2_1", "target_undel__dly2_1_fast", "target_undel__dly2_1_ss"}
    assert "dly_step_ps" not in deck.read_text()


def test_step_follows_fast_min(tmp_path):
    _, deck, _ = generate(tmp_path, CASES / "delay_targets" / "steps_rise_least.toml")
    text = deck.read_text()
    assert "let dly4_minus_dly2_rise_ps = undel__dly4_1_rise_ps - undel__dly2_1_rise_ps" in text
    assert "let dly4_minus_dly2_fall_ps = undel__dly4_1_fall_ps - undel__dly2_1_fall_ps" in text
    assert len(re.findall(r"(?m)^print dly_step_ps$", text)) == 1


def test_committed_files_are_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    code, deck, rows = generate(tmp_path, "spec/targets.toml")
    assert code == 0
    assert (ROOT / "benches" / "delay.sp").read_text() == deck.read_text()
    assert (ROOT / "signoff" / "targets.toml").read_text() == rows.read_text()


def test_deck_shape(tmp_path):
    _, deck, _ = generate(tmp_path, TARGETS)
    text = deck.read_text()
    first = text.split("\n", 1)[0]
    assert first and not first.startswith(("*", "."))
    assert "set num_threads=1" in text
    assert ".lib" not in text.lower()
    assert "vpwr vpwr 0 {vdd}" in text
    assert "xundel__inv_2_r undel__inv_2_a_r undel__inv_2_y_r 0 0 vpwr vpwr undel__inv_2" in text
    assert "xundel__inv_2_f undel__inv_2_a_f undel__inv_2_y_f 0 0 vpwr vpwr undel__inv_2" in text
    assert "cundel__clkbuf_4_r undel__clkbuf_4_x_r 0 40f" in text
    assert "cundel__clkbuf_4_f undel__clkbuf_4_x_f 0 40f" in text
    # 0.1 ns from 20 to 80 % is 0.1667 ns from rail to rail
    assert "vundel__inv_2_r undel__inv_2_a_r 0 pwl(0 0 1n 0 1.166667n {vdd})" in text
    assert "vundel__inv_2_f undel__inv_2_a_f 0 pwl(0 {vdd} 1n {vdd} 1.166667n 0)" in text
    assert len(re.findall(r"(?m)^tran ", text)) == 1

    # One edge, then the settle time of the slowest cell, or the divider's
    # three clock edges and its own wait
    targets = load_targets(TARGETS)
    settle = max(cells.get(cell).settle_ns for cell in targets)
    ramp = max(target.transition_ns for target in targets.values()) / 0.6
    stop = float(re.search(r"(?m)^tran 1p (\S+)n ", text)[1])
    assert stop == pytest.approx(max(1.0 + ramp + 4.0 + settle, 7.0 + ramp + 2.0), abs=1e-5)


def test_one_rising_and_one_falling_instance(tmp_path):
    _, deck, _ = generate(tmp_path, TARGETS)
    text = deck.read_text()
    found = {}
    for name, node, points in re.findall(r"(?m)^v(undel__\w+) (\S+) 0 pwl\((.*)\)$", text):
        if name.startswith(DIV2):
            continue
        cell = re.sub(r"_[rf]$", "", name)
        values = points.split()
        times, levels = values[0::2], values[1::2]
        # Exactly one ramp, from one rail to the other
        assert levels[0] == levels[1] != levels[2] and len(levels) == 3, name
        assert len(re.findall(rf"(?m)^x{name} {node} .* {cell}$", text)) == 1, name
        found.setdefault(cell, []).append((levels[0], times))

    assert set(found) == set(load_targets(TARGETS)) - {DIV2}
    for cell, sources in found.items():
        assert sorted(level for level, _ in sources) == ["0", "{vdd}"], cell
        assert sources[0][1] == sources[1][1], cell
        assert len(re.findall(rf"(?m)^x\S+ .* {cell}$", text)) == 2, cell


def test_balance_row_only_with_balance_target(tmp_path):
    code, deck, rows = generate(tmp_path, STUB_TARGETS)
    assert code == 0
    assert "undel__inv_2_skew_pct" not in deck.read_text()
    assert "undel__clkbuf_4_skew_pct" in deck.read_text()
    assert [name for name in spec_rows(rows) if "balance" in name] == ["clkbuf_balance"]


# ------------------------------------------------------------------------------
# Refused targets
# ------------------------------------------------------------------------------

def test_smallest_values_are_taken(tmp_path):
    code, deck, rows = generate(tmp_path, CASES / "delay_targets" / "smallest.toml")
    assert code == 0
    assert spec_rows(rows)["target_undel__clkbuf_4"]["max"] == 0.001


def test_closed_window_is_taken(tmp_path):
    code, _, rows = generate(tmp_path, CASES / "delay_targets" / "fast_equal_slow.toml")
    assert code == 0
    assert spec_rows(rows)["target_undel__dly2_1_fast"]["min"] == 650
    assert spec_rows(rows)["target_undel__dly2_1"]["max"] == 650


@pytest.mark.parametrize("case, words", [
    ("zero_transition", "transition_ns must be a positive number"),
    ("zero_ss_factor", "ss_factor must be a positive number"),
    ("zero_load", "load_ff must be a positive number"),
    ("zero_slow", "slow_max_ps must be a positive number"),
    ("zero_balance", "balance_max_pct must be a positive number"),
    ("boolean_load", "load_ff must be a positive number"),
    ("nan_slow", "slow_max_ps must be a positive number, not nan"),
    ("inf_load", "load_ff must be a positive number, not inf"),
    ("missing_load", "load_ff is missing"),
    ("no_limit", "slow_max_ps is missing"),
    ("unknown_key", "unknown key slew_max_ps"),
    ("missing_condition", "[condition] must give"),
    ("extra_condition", "[condition] must give"),
    ("not_table", "is not a table"),
    ("garbled", "garbled.toml"),
    ("unknown_cell", "no cell named undel__nand9_1"),
    ("tap_cell", "one input and one output"),
    ("window_no_slow", "[undel__dly2_1]: slow_max_ps is missing"),
    ("window_text_fast", "fast_min_ps must be a positive number, not '500'"),
    ("window_misspelt", "unknown key fast_min_pss"),
    ("zero_fast", "fast_min_ps must be a positive number"),
    ("fast_above_slow", "[undel__dly2_1]: fast_min_ps 650.5 is above slow_max_ps 650"),
    ("same_fast", "undel__dly4_1: fast_min_ps 500 is also that of undel__dly2_1"),
    ("zero_clear", "clear_max_ps must be a positive number, not 0"),
    ("negative_clear", "clear_max_ps must be a positive number, not -300"),
    ("boolean_clear", "clear_max_ps must be a positive number, not True"),
    ("text_clear", "clear_max_ps must be a positive number, not '300'"),
    ("clear_on_inverter", "undel__inv_2: clear_max_ps is a target of a flop with a clear"),
    ("no_cell", "name no cell"),
    ("absent", "is missing"),
])
def test_refused_targets_write_nothing(tmp_path, capsys, case, words):
    code, deck, rows = generate(tmp_path, CASES / "delay_targets" / f"{case}.toml")
    error = capsys.readouterr().err
    assert code == 1
    assert error.count("\n") == 1 and error.startswith("undel.delaybench: ")
    assert words in error
    assert not deck.exists() and not rows.exists()


def test_shared_step_name_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setitem(cells.BUILDERS, "undel__dly2_2", cells.BUILDERS["undel__dly2_1"])
    code, deck, _ = generate(tmp_path, CASES / "delay_targets" / "shared_stem.toml")
    error = capsys.readouterr().err
    assert code == 1 and error.count("\n") == 1
    assert "undel__dly2_1: another window cell shares the step name dly2" in error
    assert not deck.exists()


def test_refused_targets_keep_old_files(tmp_path):
    deck, rows = tmp_path / "delay.sp", tmp_path / "targets.toml"
    deck.write_text("old deck\n")
    rows.write_text("# old rows\n")
    code = delaybench.main(["--targets", str(CASES / "delay_targets" / "garbled.toml"),
                            "--deck", str(deck), "--rows", str(rows)])
    assert code == 1
    assert deck.read_text() == "old deck\n" and rows.read_text() == "# old rows\n"
    assert not list(tmp_path.glob("*.partial"))


def test_command_line_exit_code(tmp_path):
    result = subprocess.run(
        [str(ROOT / ".venv" / "bin" / "python"), "-m", "undel.delaybench",
         "--targets", str(CASES / "delay_targets" / "fast_above_slow.toml"),
         "--deck", str(tmp_path / "delay.sp"), "--rows", str(tmp_path / "targets.toml")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert not (tmp_path / "delay.sp").exists()


# ------------------------------------------------------------------------------
# Edge mapping
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, inverting", [
    ("!A", True), ("A", False), ("!(A)", True), ("(!A)", True), ("!!A", False), (" ! A ", True),
])
def test_function_polarity(function, inverting):
    assert delaybench.inverts("cell", function, "A") is inverting


@pytest.mark.parametrize("function", ["B", "!B", "A&B", "(A)&(B)", "", "!"])
def test_other_functions_refused(function):
    with pytest.raises(delaybench.BenchError, match="buffer or an inverter"):
        delaybench.inverts("cell", function, "A")


def simulate(tmp_path, deck_text):
    title, body = deck_text.split("\n", 1)
    runner = "\n".join([title, ".param vdd=1.8", f'.include "{STUB_CELLS}"', body])
    (tmp_path / "run.sp").write_text(runner)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+_(?:ps|pct)) = (\S+)$", result.stdout)}


def mismatches(values):
    """Figures of the stub cells further than the tolerance from R C ln 2."""
    expected = {
        "undel__inv_2_rise_ps":    SLOW_EDGE_PS,
        "undel__inv_2_fall_ps":    FAST_EDGE_PS,
        "undel__inv_2_slow_ps":    SLOW_EDGE_PS,
        "undel__inv_2_fast_ps":    FAST_EDGE_PS,
        "undel__clkbuf_4_rise_ps": FAST_EDGE_PS,
        "undel__clkbuf_4_fall_ps": SLOW_EDGE_PS,
        "undel__clkbuf_4_slow_ps": SLOW_EDGE_PS,
        "undel__clkbuf_4_fast_ps": FAST_EDGE_PS,
    }
    wrong = [name for name, value in expected.items()
             if name not in values or abs(values[name] - value) > TOLERANCE_PS]
    skew = 100 * (SLOW_EDGE_PS - FAST_EDGE_PS) / FAST_EDGE_PS
    if abs(values.get("undel__clkbuf_4_skew_pct", math.inf) - skew) > 5:
        wrong.append("undel__clkbuf_4_skew_pct")
    return wrong


def test_stub_edges(tmp_path):
    deck = delaybench.deck_text(load_targets(STUB_TARGETS))
    values = simulate(tmp_path, deck)
    assert mismatches(values) == []
    assert "undel__inv_2_skew_pct" not in values


def test_swapped_measure_names_caught(tmp_path):
    deck = delaybench.deck_text(load_targets(STUB_TARGETS))
    swapped = "\n".join(
        line.replace("_rise_s", "_edge_s").replace("_fall_s", "_rise_s").replace("_edge_s", "_fall_s")
        if line.startswith("meas ") else line
        for line in deck.split("\n"))
    wrong = mismatches(simulate(tmp_path, swapped))
    assert "undel__inv_2_rise_ps" in wrong and "undel__clkbuf_4_rise_ps" in wrong


def test_flipped_polarity_caught(tmp_path, monkeypatch):
    real = delaybench.inverts
    monkeypatch.setattr(delaybench, "inverts", lambda *args: not real(*args))
    deck = delaybench.deck_text(load_targets(STUB_TARGETS))
    assert "undel__inv_2_rise_ps" in mismatches(simulate(tmp_path, deck))
    assert "undel__clkbuf_4_rise_ps" in mismatches(simulate(tmp_path, deck))


@pytest.mark.parametrize("cell, trigger, instance", [
    ("undel__inv_2", "fall", "f"), ("undel__clkbuf_4", "rise", "r"),
])
def test_rise_measure_edges(tmp_path, cell, trigger, instance):
    _, deck, _ = generate(tmp_path, TARGETS)
    line = re.search(rf"(?m)^meas tran {cell}_rise_s (.*)$", deck.read_text())[1]
    assert re.fullmatch(rf"trig v\({cell}_a_{instance}\) val=\$&half {trigger}=1 "
                        rf"targ v\({cell}_\w_{instance}\) val=\$&half rise=1", line)


# ------------------------------------------------------------------------------
# Delay cell steps
# ------------------------------------------------------------------------------

def stub_edge_ps(targets, stem, edge):
    cell, kohm = STUB_KOHM[stem]
    return kohm[edge] * 1e3 * targets[cell].load_ff * 1e-15 * math.log(2) * 1e12


# Loads in fF and steps in ps, rise then fall:
#   rise least    dly2 20, dly4 14          dly4 - dly2  8.3, 20.8
#   fall least    dly2 10, dly4 20          dly4 - dly2  76.2, 55.5
#   first pair    inv 10, dly2 15, dly4 30  dly2 - inv   17.3, 6.9   dly4 - dly2  114.4, 83.2
#   second pair   inv 10, dly2 30, dly4 20  dly2 - inv   69.3, 27.7  dly4 - dly2  6.9, 27.7
@pytest.mark.parametrize("case, pairs, least", [
    ("steps_rise_least", [("dly4", "dly2")], "dly4_minus_dly2_rise_ps"),
    ("steps_fall_least", [("dly4", "dly2")], "dly4_minus_dly2_fall_ps"),
    ("steps_first_pair_least", [("dly2", "inv"), ("dly4", "dly2")], "dly2_minus_inv_fall_ps"),
    ("steps_second_pair_least", [("dly2", "inv"), ("dly4", "dly2")], "dly4_minus_dly2_rise_ps"),
])
def test_stub_steps(tmp_path, case, pairs, least):
    targets = load_targets(CASES / "delay_targets" / f"{case}.toml")
    values = simulate(tmp_path, delaybench.deck_text(targets))

    expected = {}
    for longer, shorter in pairs:
        for edge in ("rise", "fall"):
            expected[f"{longer}_minus_{shorter}_{edge}_ps"] = (stub_edge_ps(targets, longer, edge)
                                                              - stub_edge_ps(targets, shorter, edge))
    # The least step must stand clear of the others, or picking the wrong one would pass
    others = [value for name, value in expected.items() if name != least]
    assert min(others) - expected[least] > 2 * TOLERANCE_PS

    assert {name for name in values if "_minus_" in name} == set(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=TOLERANCE_PS), name
    assert values["dly_step_ps"] == pytest.approx(values[least], abs=1e-6)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# The stub's bridges put 2.7 ps on both edges, and a swapped edge moves by 60 ps
FLOP_TOLERANCE_PS = 5.0

# The stub's clear came out up to 5.7 ps late, and its two levels differ by 200 ps
CLEAR_TOLERANCE_PS = 10.0


def pwl_points(text: str, source: str) -> list[tuple[float, str]]:
    points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
    return [(spice_number(time) * 1e9, level) for time, level in zip(points[0::2], points[1::2])]


def level_at(points: list[tuple[float, str]], time_ns: float) -> float:
    """Level of a pwl source in units of vdd."""
    values = [(time, 1.0 if level == "{vdd}" else 0.0) for time, level in points]
    for (start, low), (end, high) in zip(values, values[1:]):
        if start <= time_ns <= end:
            return low + (high - low) * (time_ns - start) / (end - start) if end > start else high
    return values[-1][1]


def test_divider_stimulus(tmp_path):
    _, deck, _ = generate(tmp_path, TARGETS)
    text = deck.read_text()
    clear = pwl_points(text, "vundel__div2_1_reset_b")
    clock = pwl_points(text, "vundel__div2_1_clk")
    ramp = 0.1 / 0.6

    # Clear held from the start, released once with the clock low
    assert clear == [(0, "0"), (pytest.approx(1.0), "0"), (pytest.approx(1.0 + ramp), "{vdd}")]
    assert level_at(clock, 1.0) == level_at(clock, 1.0 + ramp) == 0.0

    # Clock: low, then rise, fall, rise with the target's ramp
    assert [level for _, level in clock] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    starts = [time for time, _ in clock[1::2]]
    ends = [time for time, _ in clock[2::2]]
    assert starts == pytest.approx([3.0, 5.0, 7.0])
    assert [end - start for start, end in zip(starts, ends)] == pytest.approx([ramp] * 3, abs=1e-5)
    assert starts[0] > 1.0 + ramp

    assert "xundel__div2_1 undel__div2_1_clk undel__div2_1_reset_b undel__div2_1_q 0 0 vpwr vpwr undel__div2_1" in text
    assert "cundel__div2_1 undel__div2_1_q 0 5f" in text
    stop = float(re.search(r"(?m)^tran 1p (\S+)n ", text)[1])
    assert stop >= starts[-1] + ramp + delaybench.FLOP_SETTLE_NS - 1e-6


def test_divider_measured_edges(tmp_path):
    _, deck, _ = generate(tmp_path, TARGETS)
    text = deck.read_text()
    rise = re.search(r"(?m)^meas tran undel__div2_1_rise_s (.*)$", text)[1]
    fall = re.search(r"(?m)^meas tran undel__div2_1_fall_s (.*)$", text)[1]
    assert rise == "trig v(undel__div2_1_clk) val=$&half rise=1 targ v(undel__div2_1_q) val=$&half rise=1"
    assert fall == "trig v(undel__div2_1_clk) val=$&half rise=2 targ v(undel__div2_1_q) val=$&half fall=1"
    assert "print undel__div2_1_slow_ps" in text and "undel__div2_1_skew_pct" not in text


def stub_run(tmp_path, deck_text: str, rise_ps: float, fall_ps: float,
             clear_low_ps: float = 400, clear_high_ps: float = 200) -> dict[str, float]:
    title, body = deck_text.split("\n", 1)
    runner = "\n".join([title,
                        f".param vdd=1.8 div2_rise={rise_ps}p div2_fall={fall_ps}p "
                        f"div2_clear_low={clear_low_ps}p div2_clear_high={clear_high_ps}p",
                        f'.include "{DIV2_STUB}"', body])
    (tmp_path / "run.sp").write_text(runner)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ps) = (\S+)$", result.stdout)}


# Rising edge slower with the clear slower at CLK low, then the other way round
@pytest.mark.parametrize("rise_ps, fall_ps, clear_low_ps, clear_high_ps", [
    (150, 90, 400, 200),
    (90, 150, 200, 400),
])
def test_divider_stub_edges(tmp_path, rise_ps, fall_ps, clear_low_ps, clear_high_ps):
    deck = delaybench.deck_text(load_targets(DIV2_CLEAR_TARGETS))
    values = stub_run(tmp_path, deck, rise_ps, fall_ps, clear_low_ps, clear_high_ps)
    assert values["undel__div2_1_rise_ps"] == pytest.approx(rise_ps, abs=FLOP_TOLERANCE_PS)
    assert values["undel__div2_1_fall_ps"] == pytest.approx(fall_ps, abs=FLOP_TOLERANCE_PS)
    assert values["undel__div2_1_slow_ps"] == pytest.approx(max(rise_ps, fall_ps), abs=FLOP_TOLERANCE_PS)
    assert values["undel__div2_1_fast_ps"] == pytest.approx(min(rise_ps, fall_ps), abs=FLOP_TOLERANCE_PS)

    # The stub's clear moves Q after its level's delay and its fall delay
    low, high = clear_low_ps + fall_ps, clear_high_ps + fall_ps
    assert values["undel__div2_1_clear_clk_low_ps"] == pytest.approx(low, abs=CLEAR_TOLERANCE_PS)
    assert values["undel__div2_1_clear_clk_high_ps"] == pytest.approx(high, abs=CLEAR_TOLERANCE_PS)
    assert values["undel__div2_1_clear_ps"] == pytest.approx(max(low, high), abs=CLEAR_TOLERANCE_PS)


def test_divider_stub_swapped_measures_caught(tmp_path):
    deck = delaybench.deck_text(load_targets(DIV2_TARGETS))
    swapped = "\n".join(
        line.replace("_rise_s", "_edge_s").replace("_fall_s", "_rise_s").replace("_edge_s", "_fall_s")
        if line.startswith("meas ") else line
        for line in deck.split("\n"))
    values = stub_run(tmp_path, swapped, 150, 90)
    assert abs(values.get("undel__div2_1_rise_ps", math.inf) - 150) > FLOP_TOLERANCE_PS


def test_divider_without_clear_caught(tmp_path):
    # The stub powers up with Q high, so without the clear Q falls first
    deck = delaybench.deck_text(load_targets(DIV2_TARGETS))
    held_high = re.sub(r"(?m)^(vundel__div2_1_reset_b \S+ 0) pwl\(.*\)$", r"\1 {vdd}", deck)
    assert held_high != deck
    values = stub_run(tmp_path, held_high, 150, 90)
    assert values["undel__div2_1_fall_ps"] < 0
    assert values["undel__div2_1_slow_ps"] > 1000


@pytest.mark.parametrize("level", ["low", "high"])
def test_divider_stub_clear_never_acts(tmp_path, level):
    # A clear delay of 1 s leaves Q high at that CLK level to the end of the run
    delays = {"clear_low_ps": 400, "clear_high_ps": 200, f"clear_{level}_ps": 1e12}
    deck = delaybench.deck_text(load_targets(DIV2_CLEAR_TARGETS))
    values = stub_run(tmp_path, deck, 150, 90, **delays)
    other = "high" if level == "low" else "low"
    assert f"undel__div2_1_clear_clk_{other}_ps" in values
    assert f"undel__div2_1_clear_clk_{level}_ps" not in values
    assert "undel__div2_1_clear_ps" not in values


def test_clear_rows_only_with_clear_target(tmp_path):
    code, deck, rows = generate(tmp_path, DIV2_TARGETS)
    assert code == 0
    assert set(spec_rows(rows)) == {"target_undel__div2_1", "target_undel__div2_1_ss"}
    assert "_clear" not in deck.read_text() and "_clk_low" not in deck.read_text()

    code, deck, rows = generate(tmp_path, DIV2_CLEAR_TARGETS)
    assert code == 0
    found = spec_rows(rows)
    assert set(found) == {"target_undel__div2_1", "target_undel__div2_1_ss",
                          "target_undel__div2_1_clear", "target_undel__div2_1_clear_ss"}
    clear, clear_ss = found["target_undel__div2_1_clear"], found["target_undel__div2_1_clear_ss"]
    assert clear["figure"] == clear_ss["figure"] == "delay.undel__div2_1_clear_ps"
    assert (clear["max"], clear_ss["max"]) == (300, 750)
    assert "min" not in clear and "min" not in clear_ss
    assert (clear["corners"], clear_ss["corners"]) == (["tt"], ["ss"])
    assert clear["cell"] == clear_ss["cell"] == DIV2
    assert clear["unit"] == clear_ss["unit"] == "ps"
    assert len(clear["reason"].split()) >= 3 and len(clear_ss["reason"].split()) >= 3
    assert "RESET_B to Q at the slower CLK level, with 0.1 ns RESET_B transition into 5 fF" in clear["about"]
    assert len(re.findall(rf"(?m)^x{DIV2}\S* .* {DIV2}$", deck.read_text())) == 3


def test_smallest_clear_is_taken(tmp_path):
    code, _, rows = generate(tmp_path, CASES / "delay_targets" / "smallest_clear.toml")
    assert code == 0
    found = spec_rows(rows)
    assert found["target_undel__div2_1_clear"]["max"] == 0.001
    assert found["target_undel__div2_1_clear_ss"]["max"] == pytest.approx(0.0025)


def passes_max(figure, row):
    return figure <= row["max"]


@pytest.mark.parametrize("row_name, figure_ps, passed", [
    ("target_undel__div2_1_clear",    299.999, True),
    ("target_undel__div2_1_clear",    300.001, False),
    ("target_undel__div2_1_clear_ss", 749.999, True),
    ("target_undel__div2_1_clear_ss", 750.001, False),
])
def test_clear_limit(tmp_path, row_name, figure_ps, passed):
    _, _, rows = generate(tmp_path, DIV2_CLEAR_TARGETS)
    assert passes_max(figure_ps, spec_rows(rows)[row_name]) is passed


@pytest.mark.parametrize("level, clock_levels", [
    ("low", ["0", "0", "{vdd}", "{vdd}", "0"]),
    ("high", ["0", "0", "{vdd}"]),
])
def test_clear_stimulus(tmp_path, level, clock_levels):
    _, deck, _ = generate(tmp_path, DIV2_CLEAR_TARGETS)
    text = deck.read_text()
    clear = pwl_points(text, f"vundel__div2_1_reset_b_clk_{level}")
    clock = pwl_points(text, f"vundel__div2_1_clk_clk_{level}")
    ramp = 0.1 / 0.6

    # Released with the clock low, then falling once more
    assert [value for _, value in clear] == ["0", "0", "{vdd}", "{vdd}", "0"]
    release, fall = clear[1][0], clear[3][0]
    assert release == pytest.approx(1.0) and clear[2][0] - release == pytest.approx(ramp, abs=1e-5)
    assert clear[4][0] - fall == pytest.approx(ramp, abs=1e-5)
    assert level_at(clock, release) == level_at(clock, release + ramp) == 0.0

    # The clock rises before the clear, so Q is high, and its last edge
    # starts a half period before the clear
    assert [value for _, value in clock] == clock_levels
    assert clock[-2][0] + delaybench.FLOP_HALF_PERIOD_NS == pytest.approx(fall, abs=1e-5)
    expected = 1.0 if level == "high" else 0.0
    assert level_at(clock, fall) == level_at(clock, fall + ramp) == expected

    assert f"cundel__div2_1_clk_{level} undel__div2_1_q_clk_{level} 0 5f" in text
    stop = float(re.search(r"(?m)^tran 1p (\S+)n ", text)[1])
    assert stop >= fall + ramp + 2.0 - 1e-6


@pytest.mark.parametrize("level, start", [("low", "7n"), ("high", "5n")])
def test_clear_measured_edges(tmp_path, level, start):
    _, deck, _ = generate(tmp_path, DIV2_CLEAR_TARGETS)
    text = deck.read_text()
    line = re.search(rf"(?m)^meas tran undel__div2_1_clear_clk_{level}_s (.*)$", text)[1]
    assert line == (f"trig v(undel__div2_1_reset_b_clk_{level}) val=$&half fall=1 "
                    f"targ v(undel__div2_1_q_clk_{level}) val=$&half td={start} fall=1")
    assert ("let undel__div2_1_clear_ps = (undel__div2_1_clear_clk_low_ps + undel__div2_1_clear_clk_high_ps "
            "+ abs(undel__div2_1_clear_clk_low_ps - undel__div2_1_clear_clk_high_ps)) / 2") in text


def test_clock_measures_unchanged_by_clear(tmp_path):
    plain = delaybench.deck_text(load_targets(DIV2_TARGETS))
    cleared = delaybench.deck_text(load_targets(DIV2_CLEAR_TARGETS))
    for line in plain.split("\n"):
        if line.startswith(("vundel", "xundel", "cundel", "meas ", "let ", "tran ")):
            assert line in cleared, line


def divider_cell(monkeypatch, **changes):
    original = cells.BUILDERS[DIV2]

    def build():
        cell = original()
        for key, value in changes.items():
            setattr(cell, key, value)
        return cell
    monkeypatch.setitem(cells.BUILDERS, DIV2, build)


@pytest.mark.parametrize("changes, words", [
    ({"flop": {"clocked_on": "!CLK", "next_state": "IQN", "clear": "!RESET_B"}},
     "a flop clocked on the rising edge of one input, not '!CLK'"),
    ({"flop": {"clocked_on": "CLK", "next_state": "IQN"}}, "a flop with an active-low clear on another input, not None"),
    ({"flop": {"clocked_on": "CLK", "next_state": "IQN", "clear": "RESET_B"}},
     "a flop with an active-low clear on another input, not 'RESET_B'"),
    ({"flop": {"clocked_on": "CLK", "next_state": "IQN", "clear": "!CLK"}},
     "a flop with an active-low clear on another input, not '!CLK'"),
    ({"flop": {"clocked_on": "CLK", "next_state": "IQ", "clear": "!RESET_B"}},
     "a toggle flop (IQN next, output IQ), not 'IQ' next and output 'IQ'"),
    ({"function": {"Q": "IQN"}}, "a toggle flop (IQN next, output IQ), not 'IQN' next and output 'IQN'"),
])
def test_divider_refused_shapes(tmp_path, capsys, monkeypatch, changes, words):
    divider_cell(monkeypatch, **changes)
    code, deck, rows = generate(tmp_path, DIV2_TARGETS)
    error = capsys.readouterr().err
    assert code == 1 and error.count("\n") == 1
    assert f"undel__div2_1: the delay bench takes {words}" in error
    assert not deck.exists() and not rows.exists()


def test_divider_on_schematic(tmp_path):
    (tmp_path / "div2.cdl").write_text(cdl(cells.resolved(DIV2, ROOT / "spec" / "sizing.toml")))
    title, body = delaybench.deck_text(load_targets(DIV2_TARGETS)).split("\n", 1)
    runner = "\n".join([
        title,
        os.path.expandvars('.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt'),
        ".param vdd=1.8",
        ".temp 25",
        '.include "div2.cdl"',
        body,
    ])
    (tmp_path / "run.sp").write_text(runner)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ps) = (\S+)$", result.stdout)}

    # 156.4 ps rising and 168.9 ps falling in the latch study's run of the
    # same schematic at these sizes
    for edge in ("rise", "fall"):
        assert 130 <= values[f"undel__div2_1_{edge}_ps"] <= 200, values
