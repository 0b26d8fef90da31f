# ------------------------------------------------------------------------------
# test_constraints.py
# Constraint searches, verdicts and result reading of the divider
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from undel.char import CharError, search as search_module
from undel.char.constraints import (Edge, Setting, delay_verdict, edge_verdict, push_limit_ps,
                                    read_result, recovery, waveform, widest)
from undel.char.plan import RAMP_PER_INDEX
from undel.char.search import (BRACKET_PS, MAX_STEPS, MAX_WIDENINGS, RESOLUTION_PS, Verdict,
                               near_zero, search, short_of, written)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/constraints"
VDD = 1.8
WHERE = "undel__div2_1 tt recovery at CLK 0.1 ns, RESET_B 0.1 ns"


def works_from(boundary_ps, calls=None):
    """Stand-in cell that works at every value from boundary_ps up."""
    def evaluate(value_ps):
        if calls is not None:
            calls.append(value_ps)
        return Verdict(value_ps >= boundary_ps)
    return evaluate


def reply(name):
    text = (CASES / f"{name}.txt").read_text()
    return [line for line in text.splitlines(keepends=True) if not line.startswith("*")]


def with_result(lines, *results):
    """The reply with its RESULT line replaced by the given lines."""
    kept = [line for line in lines if not line.startswith("RESULT case")]
    return kept + [f"{result}\n" for result in results]


@pytest.fixture
def case():
    found, _ = recovery(Setting(VDD), 50.0, None)
    return found


# ==============================================================================
# Margin rule
# ==============================================================================

@pytest.mark.parametrize("boundary", [40.0, 5.0, -5.0, -40.0])
def test_margin_holds_on_both_sides_of_zero(boundary):
    cell = works_from(boundary)
    assert cell(written(boundary)).works
    assert not cell(short_of(written(boundary))).works

    calls = []
    found = search(works_from(boundary, calls), 0.0, WHERE)
    assert boundary <= found.value_ps <= boundary + RESOLUTION_PS
    assert cell(found.value_ps).works
    assert found.steps == len(calls)

    # sign-off re-simulates the written value and 30 % short of it
    assert cell(found.written_ps).works
    assert not cell(short_of(found.written_ps)).works


def test_near_zero_limit():
    assert near_zero(0.99)
    assert near_zero(-0.99)
    assert not near_zero(1.01)
    assert not near_zero(-1.01)


# ==============================================================================
# Failure against push-out
# ==============================================================================

SETTLED_PS = 200.0
PUSH_PS_PER_PS = 0.5
PUSH_FROM_PS = 60.0

# where the delay passes settled + 2 ps
PUSHED_PS = PUSH_FROM_PS - 2.0 / PUSH_PS_PER_PS


def tightened_cell(failure_ps):
    """Delay grows as the value falls below PUSH_FROM_PS; below failure_ps
    Q stays low."""
    def evaluate(value_ps):
        if value_ps < failure_ps:
            values = {"delay": None, "q": 0.0}
        else:
            delay_ps = SETTLED_PS + PUSH_PS_PER_PS * max(0.0, PUSH_FROM_PS - value_ps)
            values = {"delay": delay_ps * 1e-12, "q": VDD}
        return edge_verdict(values, "delay", 1, SETTLED_PS, VDD, WHERE)
    return evaluate


@pytest.mark.parametrize("failure, boundary", [
    (70.0, 70.0),
    (30.0, PUSHED_PS),
])
def test_boundary_set_by_failure_or_push_out(failure, boundary):
    found = search(tightened_cell(failure), 100.0, WHERE)
    assert found.value_ps == pytest.approx(boundary, abs=RESOLUTION_PS)
    assert found.value_ps >= boundary - 1e-9

    reasons = {why.split()[0] for _, works, why in found.trace if not works}
    assert reasons == ({"Q"} if failure > PUSHED_PS else {"delay"})


# ==============================================================================
# Push-out limit
# ==============================================================================

@pytest.mark.parametrize("settled, limit", [(20.0, 1.0), (40.0, 2.0), (200.0, 2.0)])
def test_push_limit(settled, limit):
    assert push_limit_ps(settled) == pytest.approx(limit)


@pytest.mark.parametrize("settled, at_limit, past_limit", [
    (20.0, 21e-12, 21.01e-12),
    (200.0, 202e-12, 202.01e-12),
])
def test_push_out_just_past_limit(settled, at_limit, past_limit):
    assert delay_verdict({"delay": at_limit}, "delay", settled, WHERE).works
    assert not delay_verdict({"delay": past_limit}, "delay", settled, WHERE).works

    # the same edges judged with Q at its new level
    assert edge_verdict({"delay": at_limit, "q": VDD}, "delay", 1, settled, VDD, WHERE).works
    assert not edge_verdict({"delay": past_limit, "q": VDD}, "delay", 1, settled, VDD,
                            WHERE).works


def test_q_between_levels():
    middle = VDD / 2

    # late edge
    verdict = edge_verdict({"delay": 210e-12, "q": middle}, "delay", 1, 200.0, VDD, WHERE)
    assert not verdict.works

    # edge in time, or no settled value to judge it by
    with pytest.raises(CharError, match="never settles"):
        edge_verdict({"delay": 201e-12, "q": middle}, "delay", 1, 200.0, VDD, WHERE)
    with pytest.raises(CharError, match="never settles"):
        edge_verdict({"delay": 201e-12, "q": middle}, "delay", 1, None, VDD, WHERE)


def test_q_at_new_level_without_delay():
    with pytest.raises(CharError, match="no delay edge"):
        edge_verdict({"delay": None, "q": VDD}, "delay", 1, 200.0, VDD, WHERE)


# ==============================================================================
# Search limits
# ==============================================================================

def upper_end(widenings, start_ps=0.0):
    """High end of the bracket after widening upwards this many times."""
    return start_ps + BRACKET_PS / 2 + BRACKET_PS * (2 ** (widenings + 1) - 2)


def test_widenings_just_past_limit():
    widest_low, widest_high = upper_end(MAX_WIDENINGS - 1), upper_end(MAX_WIDENINGS)
    boundary = (widest_low + widest_high) / 2
    calls = []
    found = search(works_from(boundary, calls), 0.0, WHERE)
    assert boundary <= found.value_ps <= boundary + RESOLUTION_PS
    assert max(calls) == widest_high

    with pytest.raises(CharError, match=f"fails at both ends of the widest bracket, "
                                        f"{widest_low:.1f} to {widest_high:.1f} ps"):
        search(works_from(widest_high + 1.0), 0.0, WHERE)


def test_steps_just_past_limit(monkeypatch):
    # inside the first bracket
    fits = dict(evaluate=works_from(5.0), start_ps=0.0, where=WHERE)

    # one widening down to a floor 20 ps below the bracket, so one point
    # more than the first
    longer = dict(evaluate=works_from(-30.0), start_ps=0.0, where=WHERE,
                  floor_ps=-BRACKET_PS / 2 - 20.0)

    steps = search(**fits).steps
    assert search(**longer).steps == steps + 1
    assert steps + 1 <= MAX_STEPS

    monkeypatch.setattr(search_module, "MAX_STEPS", steps)
    assert search(**fits).steps == steps
    with pytest.raises(CharError, match=rf"out of steps \({steps}\)"):
        search(**longer)


def test_works_at_floor():
    calls = []
    with pytest.raises(CharError, match="works at both ends"):
        search(works_from(0.5, calls), 100.0, WHERE, floor_ps=1.0)
    assert min(calls) == 1.0


def test_works_below_and_fails_above():
    def cell(value_ps):
        return Verdict(value_ps < 10.0)
    with pytest.raises(CharError, match="larger value is not the safer one"):
        search(cell, 0.0, WHERE)


# ==============================================================================
# Widest pulse
# ==============================================================================

@pytest.mark.parametrize("widths", [[95.7, 120.3], [120.3, 95.7]])
def test_widest(widths):
    assert widest(widths) == 120.3


def test_widest_of_nothing():
    with pytest.raises(CharError):
        widest([])


# ==============================================================================
# Result reading
# ==============================================================================

def test_read_result(case):
    values = read_result(reply("reply_good"), case, WHERE)
    assert values == {"delay": pytest.approx(1.98941e-11), "q": pytest.approx(1.8)}


def test_failed_optional_measure_reads_as_none(case):
    values = read_result(reply("reply_no_delay"), case, WHERE)
    assert values == {"delay": None, "q": 0.0}


GOOD_RESULT = "RESULT case delay=1.98941E-11 q=1.8"


@pytest.mark.parametrize("results, message", [
    ((), "0 result lines"),
    ((GOOD_RESULT, GOOD_RESULT), "2 result lines"),
    (("RESULT case delay=1.98941E-11 q=high",), "no number"),
    (("RESULT case delay=1.98941E-11 q=1.8 peak=0.1",), "unexpected field"),
    (("RESULT case delay=1.98941E-11 q",), "unexpected field"),
    (("RESULT case delay=1.98941E-11",), "measure q missing"),
    (("RESULT case delay=1.98941E-11 q=1.8 q=1.8",), "measure q given twice"),
    (("RESULT case delay=1.98941E-11 q=",), "measure q failed"),
])
def test_garbled_result(case, results, message):
    with pytest.raises(CharError, match=message):
        read_result(with_result(reply("reply_good"), *results), case, WHERE)


def test_ngspice_error(case):
    with pytest.raises(CharError, match="no such device or model name vclear"):
        read_result(reply("reply_no_clear_source"), case, WHERE)


# ==============================================================================
# Stimulus
# ==============================================================================

def test_pulse_narrower_than_ramp():
    transition = 0.1
    ramp = transition * RAMP_PER_INDEX
    width = 0.3 * ramp
    points = waveform([Edge("clock", 1.0, transition, True),
                       Edge("clock", 1.0 + width, transition, False)], VDD)

    # both ramps overlap between the fall's start and the rise's end
    times = [time for time, _ in points]
    assert times == pytest.approx([0.0, 1.0 - ramp / 2, 1.0 + width - ramp / 2, 1.0 + ramp / 2,
                                   1.0 + width + ramp / 2])
    levels = [level for _, level in points]
    assert levels == pytest.approx([0.0, 0.0, 0.3 * VDD, 0.3 * VDD, 0.0], abs=1e-9)


def test_edge_before_zero():
    ramp = 0.1 * RAMP_PER_INDEX
    assert waveform([Edge("clock", ramp / 2, 0.1, True)], VDD)[0] == (0.0, 0.0)
    with pytest.raises(CharError, match="starts before 0"):
        waveform([Edge("clock", ramp / 2 - 0.001, 0.1, True)], VDD)


# ==============================================================================
# ngspice session
# ==============================================================================

def test_session_without_ngspice(tmp_path, monkeypatch):
    from undel.char.session import Session
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharError, match="ngspice is not on PATH"):
        Session(tmp_path / "deck.sp", tmp_path / "session.log")


def test_session_whose_ngspice_stops(tmp_path, monkeypatch):
    # A stand-in ngspice that reads nothing and exits at once
    from undel.char.session import Session
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("* stand-in\n.end\n")
    with pytest.raises(CharError, match="ngspice stopped"):
        Session(deck, tmp_path / "session.log")


def stand_in_ngspice(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")


def constraints_errors(tmp_path, capfd):
    """Lines the constraint command prints on its way out."""
    from undel.char.__main__ import main
    status = main(["--config", str(ROOT / "signoff/undel.toml"), "--sizing", str(ROOT / "spec/sizing.toml"),
                   "constraints", "undel__div2_1", "--corner", "tt",
                   "--netlist", str(ROOT / "cells/undel__div2_1/undel__div2_1.cdl"),
                   "--folder", str(tmp_path / "tt")])
    captured = capfd.readouterr()
    assert status == 1
    assert captured.out == ""
    return captured.err.splitlines()


def test_ngspice_gone_before_first_command(tmp_path, monkeypatch, capfd):
    # The session's process is waited for before it is handed over, so the
    # first write meets a pipe with no reader
    from undel.char import session
    started = []

    class Exited(subprocess.Popen):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            self.wait()
            started.append(self)

    stand_in_ngspice(tmp_path, monkeypatch, "exit 1")
    monkeypatch.setattr(session.subprocess, "Popen", Exited)
    assert constraints_errors(tmp_path, capfd) == [
        "undel.char: undel__div2_1 at tt: ngspice stopped before 'set num_threads=1'"]
    assert [process.returncode for process in started] == [1]
    assert started[0].stdin.closed and started[0].stdout.closed


def test_ngspice_gone_during_reply(tmp_path, monkeypatch, capfd):
    # The stand-in reads the first line, which exists only once the whole
    # first command is in the pipe, and exits without a reply
    read = tmp_path / "read.txt"
    stand_in_ngspice(tmp_path, monkeypatch, f'read line\nprintf "%s\\n" "$line" > {read}\nexit 1')
    assert constraints_errors(tmp_path, capfd) == [
        "undel.char: undel__div2_1 at tt: ngspice stopped during 'set num_threads=1'"]
    assert read.read_text() == "set num_threads=1\n"


def test_session_replies_per_command(tmp_path):
    from undel.char.session import Session
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "rc_standin.sp").read_text())
    session = Session(deck, tmp_path / "session.log")
    try:
        first = [line.strip() for line in session.command("echo first")]
        second = [line.strip() for line in session.command("echo second")]
        assert "first" in first and "second" not in first
        assert "second" in second and "first" not in second
    finally:
        session.close()


# ==============================================================================
# Whole searches on a stand-in session
# ==============================================================================

class StandInSession:
    """Answers every case with the same measures, as a cell that never
    changes would."""

    answers: dict[str, str] = {}

    def __init__(self, deck, transcript):
        self.cases = 0

    def command(self, text: str) -> list[str]:
        self.cases += 1
        line = [line for line in text.splitlines() if line.startswith("echo RESULT case")][0]
        names = [word.split("=")[0] for word in line.split()[3:]]
        values = " ".join(f"{name}={self.answers.get(name, '')}" for name in names)
        return [f"RESULT case {values}\n"]

    def close(self) -> None:
        pass


@pytest.mark.parametrize("answers, message", [
    ({"q": "0.9", "peak": "0.9"},
     "undel__div2_1 tt recovery at CLK 0.01 ns, RESET_B 0.01 ns \\(settled reference\\), 2000.00 ps: "
     "the cell never settles"),
    ({"q": "1.8", "peak": "0.0", "delay": "3e-10"},
     "undel__div2_1 tt recovery at CLK 0.01 ns, RESET_B 0.01 ns: the cell works at both ends of the "
     "widest bracket"),
])
def test_bad_search_stops_with_nothing_written(tmp_path, monkeypatch, answers, message):
    from undel import cells
    from undel.char import constraints
    from undel.char.plan import Corner
    from undel.char.run import MODEL_LIBRARY_TEXT

    monkeypatch.setattr(constraints, "Session", StandInSession)
    monkeypatch.setattr(StandInSession, "answers", answers)
    cell = cells.resolved("undel__div2_1", ROOT / "spec/sizing.toml")
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "result.json").write_text("{}\n")
    with pytest.raises(CharError, match=message):
        constraints.characterise_constraints(cell, Corner("tt", "tt", 1.8, 25.0),
                                             ROOT / "cells/undel__div2_1/undel__div2_1.cdl",
                                             folder, MODEL_LIBRARY_TEXT)
    assert not (folder / "result.json").exists()
