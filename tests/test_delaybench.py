# ------------------------------------------------------------------------------
# test_delaybench.py
# Delay bench generator, rows and edge mapping
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from undel import delaybench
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

    balance = found["clkbuf_balance"]
    assert balance["figure"] == "delay.undel__clkbuf_4_skew_pct"
    assert balance["max"] == targets["undel__clkbuf_4"].balance_max_pct
    assert "corners" not in balance
    assert balance["unit"] == "%"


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
    assert "xundel__inv_2 undel__inv_2_a undel__inv_2_y 0 0 vpwr vpwr undel__inv_2" in text
    assert "cundel__clkbuf_4 undel__clkbuf_4_x 0 40f" in text
    # 0.1 ns from 20 to 80 % is 0.1667 ns from rail to rail
    assert "pwl(0 0 1n 0 1.166667n {vdd} " in text
    assert len(re.findall(r"(?m)^tran ", text)) == 1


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
    ("no_limit", "needs slow_max_ps or fast_min_ps"),
    ("unknown_key", "unknown key slew_max_ps"),
    ("missing_condition", "[condition] must give"),
    ("extra_condition", "[condition] must give"),
    ("not_table", "is not a table"),
    ("garbled", "garbled.toml"),
    ("unknown_cell", "no cell named undel__nand9_1"),
    ("tap_cell", "one input and one output"),
    ("window", "window targets come with the delay cells"),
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
         "--targets", str(CASES / "delay_targets" / "window.toml"),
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


@pytest.mark.parametrize("cell, trigger", [("undel__inv_2", "fall"), ("undel__clkbuf_4", "rise")])
def test_rise_measure_edges(tmp_path, cell, trigger):
    _, deck, _ = generate(tmp_path, TARGETS)
    line = re.search(rf"(?m)^meas tran {cell}_rise_s (.*)$", deck.read_text())[1]
    assert re.fullmatch(rf"trig v\(\S+\) val=\$&half {trigger}=1 targ v\(\S+\) val=\$&half rise=1", line)
