# ------------------------------------------------------------------------------
# test_periodbench.py
# Divider min_period bench, its counts and its failures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from undel import periodbench
from undel.char.plan import model_library
from undel.periodbench import BenchError, Count, Wave, Widths

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "period"
STAND_IN = CASES / "stand_in.toml"
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"
ROWS = ROOT / "signoff" / "period.toml"
VDD = 1.8
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?|nan)")


def models() -> str:
    return str(model_library())


def write_header(folder: Path) -> Path:
    header = folder / "header.spice"
    header.write_text(f'* tt stand-in of the sign-off header\n.lib "{models()}" tt\n'
                      f".temp 25\n.param vdd={VDD}\n")
    return header


def told(folder: Path, corner: str = "tt", header: Path | None = None,
         netlist: Path = NETLIST) -> dict[str, str]:
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(VDD),
            "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(header or write_header(folder)), "SIGNOFF_NETLIST": str(netlist)}


def run_bench(folder: Path, corner: str) -> dict[str, float]:
    """Runs the module as the sign-off command does and reads its figures."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    done = subprocess.run([sys.executable, "-m", "undel.periodbench", "--config", str(STAND_IN)],
                          cwd=ROOT, env=os.environ | told(folder, corner),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.fullmatch(line)
        assert found, f"unparsed line {line!r}"
        figures[found[1]] = float(found[2])
    return figures


def fails(monkeypatch, capsys, environment: dict[str, str], config: Path = STAND_IN) -> str:
    """The one line that the bench prints when it stops with an error."""
    monkeypatch.chdir(ROOT)
    for name in periodbench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert periodbench.main(["--config", str(config)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    return lines[0]


# ------------------------------------------------------------------------------
# Runs on the extracted divider
# ------------------------------------------------------------------------------

def test_stand_in_min_period_toggles_at_both_duties(tmp_path):
    figures = run_bench(tmp_path, "tt")
    assert (figures["min_period_ps"], figures["min_pulse_width_high_ps"],
            figures["min_pulse_width_low_ps"]) == (775.5, 225.6, 295.7)
    for duty in ("short_high", "short_low"):
        assert figures[f"{duty}_rises"] == periodbench.CYCLES
        assert figures[f"{duty}_toggles"] == periodbench.CYCLES, f"{duty}: {figures}"


def test_half_min_period_misses_toggles(tmp_path):
    figures = run_bench(tmp_path, "tt_half")
    assert figures["min_period_ps"] == 387.75
    assert figures["min_pulse_width_high_ps"] == 112.8
    for duty in ("short_high", "short_low"):
        assert figures[f"{duty}_rises"] == periodbench.CYCLES
        assert figures[f"{duty}_toggles"] < periodbench.CYCLES, f"{duty}: {figures}"


def test_simulation_error_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text('* nokit header\n.include "/nokit/models.spice"\n')
    line = fails(monkeypatch, capsys, told(tmp_path, header=header))
    assert "undel__div2_1 at tt, ngspice:" in line


# ------------------------------------------------------------------------------
# Inputs that stop the bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, step, words", [
    ("no_period", "liberty", "has no min_period"),
    ("old_form", "liberty", "cell undel__div2_1 has no timing arc CLK to CLK (min_pulse_width)"),
    ("garbled", "liberty", "not a Liberty library"),
    ("missing", "liberty", "missing"),
    ("twice", "liberty", "2 lib files of corner twice"),
    ("no_lib", "config", "gives no lib files"),
    ("ff", "config", "names corner ff 0 times"),
])
def test_bad_corner_fails(tmp_path, monkeypatch, capsys, corner, step, words):
    line = fails(monkeypatch, capsys, told(tmp_path, corner))
    assert line.startswith(f"undel.periodbench: undel__div2_1 at {corner}, {step}: ")
    assert words in line


def test_missing_config_fails(tmp_path, monkeypatch, capsys):
    line = fails(monkeypatch, capsys, told(tmp_path), tmp_path / "undel.toml")
    assert "config:" in line and "is missing" in line


def test_corner_voltage_differs_from_liberty(tmp_path, monkeypatch, capsys):
    line = fails(monkeypatch, capsys, told(tmp_path) | {"SIGNOFF_VDD": "1.6"})
    assert "nom_voltage is 1.8, not the corner's 1.6 V" in line


@pytest.mark.parametrize("name", periodbench.ENVIRONMENT)
def test_missing_variable_fails(tmp_path, monkeypatch, capsys, name):
    environment = told(tmp_path)
    del environment[name]
    line = fails(monkeypatch, capsys, environment)
    assert f"environment: {name} is not set" in line


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    line = fails(monkeypatch, capsys, told(tmp_path, header=tmp_path / "none.spice"))
    assert "header:" in line and "is missing" in line


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    line = fails(monkeypatch, capsys, told(tmp_path, netlist=tmp_path / "cells.spice"))
    assert "netlist:" in line and "is missing" in line


def test_netlist_without_divider_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nokit cells\n.subckt undel__inv_2 A Y VGND VNB VPB VPWR\n.ends\n")
    line = fails(monkeypatch, capsys, told(tmp_path, netlist=netlist))
    assert "holds .subckt undel__div2_1 0 times" in line


def test_netlist_with_other_ports_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nokit cells\n.subckt undel__div2_1 CLK RESET_B Q VGND VPWR\n.ends\n")
    line = fails(monkeypatch, capsys, told(tmp_path, netlist=netlist))
    assert "ports CLK RESET_B Q VGND VPWR are not" in line


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    environment = told(tmp_path) | {"PATH": str(tmp_path)}
    line = fails(monkeypatch, capsys, environment)
    assert "ngspice: ngspice is not on PATH" in line


# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

def clock_pin(lines: str) -> str:
    return ('library ("nokit") {\n  time_unit : "1ns";\n  capacitive_load_unit (1.0, "pf");\n'
            '  nom_voltage : 1.8;\n  cell ("undel__div2_1") {\n    pin ("CLK") {\n'
            f"{lines}    }}\n  }}\n}}\n")


def pulse_table(name: str, values: str = "0.2", points: str = "0.1") -> str:
    return (f'        {name} ("undel_pulse_1") {{\n          index_1 ("{points}");\n'
            f"          values ({values});\n        }}\n")


def pulse_group(tables: str, when: str = "", related: str = "CLK") -> str:
    condition = f'        when : "{when}";\n' if when else ""
    return (f'      timing () {{\n        related_pin : "{related}";\n'
            f"        timing_type : min_pulse_width;\n{condition}{tables}      }}\n")


def both_tables(high: str = "0.2", low: str = "0.3") -> str:
    return pulse_table("rise_constraint", f'"{high}"') + pulse_table("fall_constraint", f'"{low}"')


def widths_of(tmp_path, period: str = "0.5", groups: str | None = None) -> Widths:
    from undel.liberty import read_library
    lines = f"      min_period : {period};\n" if period else ""
    lines += pulse_group(both_tables()) if groups is None else groups
    path = tmp_path / "nokit.lib"
    path.write_text(clock_pin(lines))
    return periodbench.read_widths(read_library(path), VDD)


def test_widths_read():
    from undel.liberty import read_library
    widths = periodbench.read_widths(read_library(CASES / "undel__div2_1_tt.lib"), VDD)
    assert widths == Widths(0.7755, 0.2256, 0.2957)


def test_widths_fill_the_period(tmp_path):
    assert widths_of(tmp_path) == Widths(0.5, 0.2, 0.3)


@pytest.mark.parametrize("high, low", [("0.2", "0.3"), ("0.3", "0.2")])
def test_high_from_rise_and_low_from_fall_in_either_order(tmp_path, high, low):
    expected = Widths(0.5, float(high), float(low))
    assert widths_of(tmp_path, groups=pulse_group(both_tables(high, low))) == expected
    swapped = pulse_table("fall_constraint", f'"{low}"') + pulse_table("rise_constraint", f'"{high}"')
    assert widths_of(tmp_path, groups=pulse_group(swapped)) == expected


def test_widths_just_past_the_period_fail(tmp_path):
    from undel.liberty import LibertyError
    with pytest.raises(LibertyError, match="shorter than the least high pulse plus the least low"):
        widths_of(tmp_path, groups=pulse_group(both_tables("0.2", "0.30001")))


@pytest.mark.parametrize("value, words", [("0", "not a positive time"),
                                          ('"0.7"', "not a number"),
                                          ("-0.7", "not a positive time"),
                                          ("", "has no min_period")])
def test_bad_period_value_fails(tmp_path, value, words):
    from undel.liberty import LibertyError
    with pytest.raises(LibertyError, match=words):
        widths_of(tmp_path, value)


RISE = pulse_table("rise_constraint")
FALL = pulse_table("fall_constraint", '"0.3"')


@pytest.mark.parametrize("groups, words", [
    ("", "cell undel__div2_1 has no timing arc CLK to CLK (min_pulse_width)"),
    ("      min_pulse_width_high : 0.2;\n      min_pulse_width_low : 0.3;\n",
     "cell undel__div2_1 has no timing arc CLK to CLK (min_pulse_width)"),
    (pulse_group(RISE), "pin CLK min_pulse_width has no fall_constraint"),
    (pulse_group(FALL), "pin CLK min_pulse_width has no rise_constraint"),
    (pulse_group(RISE + FALL) * 2, "gives timing arc CLK to CLK (min_pulse_width) 2 times"),
    (pulse_group(RISE + FALL) + pulse_group(RISE + FALL, "RESET_B"),
     "gives timing arc CLK to CLK (min_pulse_width) 2 times"),
    (pulse_group(RISE + FALL, "RESET_B"), "pin CLK min_pulse_width is conditional (when 'RESET_B')"),
    (pulse_group(RISE + FALL, related="RESET_B"),
     "cell undel__div2_1 has no timing arc CLK to CLK (min_pulse_width)"),
    (pulse_group(RISE + RISE + FALL), "pin CLK min_pulse_width rise_constraint: 2 tables, not 1"),
    (pulse_group(RISE + pulse_table("fall_constraint", '"0.3, 0.2"')),
     "pin CLK min_pulse_width fall_constraint: 2 values, not 1"),
    (pulse_group(pulse_table("rise_constraint", '"0.2", "0.1"') + FALL),
     "pin CLK min_pulse_width rise_constraint: 2 values, not 1"),
    (pulse_group(pulse_table("rise_constraint", '"0.2, 0.1"', "0.1, 0.2") + FALL),
     "rise_constraint: index_1 is 0.1, 0.2, not the one point 0.1 ns"),
    (pulse_group(RISE + pulse_table("fall_constraint", '"0.3"', "0.2")),
     "fall_constraint: index_1 is 0.2, not the one point 0.1 ns"),
    (pulse_group(RISE + FALL.replace('          index_1 ("0.1");\n', "")),
     "fall_constraint: index_1 missing"),
    (pulse_group(RISE + FALL.replace('          values ("0.3");\n', "")),
     "fall_constraint: values missing"),
    (pulse_group(pulse_table("rise_constraint", '"0"') + FALL),
     "rise_constraint value is 0.0, not a positive time"),
    (pulse_group(RISE + pulse_table("fall_constraint", '"-0.3"')),
     "fall_constraint value is -0.3, not a positive time"),
    (pulse_group(pulse_table("rise_constraint", '"nan"') + FALL), "holds a non-finite number"),
    (pulse_group(RISE + pulse_table("fall_constraint", '"nokit"')), "is not a list of numbers"),
])
def test_bad_pulse_widths_fail(tmp_path, groups, words):
    from undel.liberty import LibertyError
    with pytest.raises(LibertyError, match=re.escape(words)):
        widths_of(tmp_path, groups=groups)


def test_duty_extremes():
    short_high, short_low = periodbench.duties(Widths(0.8, 0.2, 0.3))
    assert (short_high.name, short_high.period_ns, short_high.high_ns) == ("short_high", 0.8, 0.2)
    assert (short_low.name, short_low.period_ns) == ("short_low", 0.8)
    assert short_low.high_ns == pytest.approx(0.5)
    assert len(short_high.rises_ns) == periodbench.CYCLES >= 16


# ------------------------------------------------------------------------------
# Stimulus and deck
# ------------------------------------------------------------------------------

def test_clock_ramps_reach_the_rails():
    points = periodbench.ramps([(1.0, True), (1.5, False)], VDD)
    ramp = periodbench.RAMP_NS
    assert points == [(0.0, 0.0), (1.0 - ramp / 2, 0.0), (1.0 + ramp / 2, VDD),
                      (1.5 - ramp / 2, VDD), (1.5 + ramp / 2, 0.0)]


def test_short_pulse_stops_short_of_the_rail():
    points = periodbench.ramps([(1.0, True), (1.1, False)], VDD)
    peak = max(level for _, level in points)
    assert peak == pytest.approx(VDD * 0.1 / periodbench.RAMP_NS)
    assert [time for time, _ in points] == sorted({time for time, _ in points})


def test_edge_before_zero_fails():
    with pytest.raises(BenchError, match="before 0"):
        periodbench.ramps([(0.05, True)], VDD)


def test_deck_runs_one_thread_at_a_fixed_step(tmp_path):
    items = periodbench.duties(Widths(0.8, 0.2, 0.3))
    text = periodbench.deck_text(items, "tt", VDD, tmp_path / "header.spice", NETLIST,
                                 ["CLK", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"])
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^tran 2e-11 \S+ 0 2e-11$", text)
    assert "xshort_low clk_short_low reset_b q_short_low 0 0 vpwr vpwr undel__div2_1" in text
    assert "cload_short_high q_short_high 0 5f" in text


# ------------------------------------------------------------------------------
# Counting toggles
# ------------------------------------------------------------------------------

def square(rises: list[float], high: float, toggles: list[tuple[float, int]], stop: float) -> Wave:
    """A wave sampled every 1 ps with 1 ps edges: CLK from its rises and Q
    stepping to each (time, level)."""
    time = [k / 1000 for k in range(round(stop * 1000) + 1)]
    clock = [VDD if any(rise <= t < rise + high for rise in rises) else 0.0 for t in time]
    output = []
    for t in time:
        level = 0
        for when, value in toggles:
            if when <= t:
                level = value
        output.append(level * VDD)
    return Wave(time, clock, output)


RISES = [1.0, 2.0, 3.0, 4.0]


def test_every_toggle_counted():
    wave = square(RISES, 0.4, [(1.2, 1), (2.3, 0), (3.2, 1), (4.2, 0)], 5.1)
    found = periodbench.count(wave, 1.0, VDD)
    assert (found.rises, found.toggles) == (4, 4)
    assert found.worst_ps == pytest.approx(300, abs=1)


@pytest.mark.parametrize("toggles", [[(1.2, 1), (2.5, 0)], [(1.5, 1), (2.2, 0)]])
def test_worst_delay_in_either_order(toggles):
    found = periodbench.count(square(RISES[:2], 0.4, toggles, 3.1), 1.0, VDD)
    assert found.toggles == 2
    assert found.worst_ps == pytest.approx(500, abs=1)


def test_missed_toggle_shifts_the_rest():
    wave = square(RISES, 0.4, [(1.2, 1), (3.2, 0), (4.2, 1)], 5.1)
    assert periodbench.count(wave, 1.0, VDD) == Count(4, 1, pytest.approx(200, abs=1))


def test_toggle_after_the_next_rise_is_missed():
    wave = square(RISES[:2], 0.4, [(1.2, 1), (3.05, 0)], 3.1)
    assert periodbench.count(wave, 1.0, VDD).toggles == 1


def test_glitch_is_no_toggle():
    wave = square(RISES[:2], 0.4, [(1.2, 1), (1.3, 0), (1.4, 1), (2.2, 0)], 3.1)
    assert periodbench.count(wave, 1.0, VDD).toggles == 1


def test_no_toggle_has_no_delay():
    found = periodbench.count(square(RISES[:2], 0.4, [], 3.1), 1.0, VDD)
    assert found == Count(2, 0, None)
    lines = periodbench.figure_lines(Widths(1.0, 0.4, 0.6), {"short_high": found})
    assert lines[-3:] == ["short_high_rises = 2", "short_high_toggles = 0",
                          "short_high_clk_to_q_ps = nan"]


def test_run_cut_before_the_last_window_fails():
    wave = square(RISES[:2], 0.4, [(1.2, 1), (2.2, 0)], 2.9)
    with pytest.raises(BenchError, match="before the window"):
        periodbench.count(wave, 1.0, VDD)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

HEADING = " time v(clk_a) v(q_a)\n"


def test_waves_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(HEADING + " 0.0e+00 0.0e+00 1.0e-06\n 1.0e-11 9.0e-01 1.0e-06\n")
    wave = periodbench.read_waves(path, ["a"])["a"]
    assert wave.time_ns == [0.0, pytest.approx(0.01)]
    assert wave.clock == [0.0, 0.9]


@pytest.mark.parametrize("text, words", [
    (" time v(clk_b) v(q_b)\n 0 0 0\n 1e-11 0 0\n", "heading"),
    (HEADING + " 0 0 0\n 1e-11 0 0 0\n", "line 3 unparsed"),
    (HEADING + " 0 0 0\n 1e-11 0 abc\n", "line 3 unparsed"),
    (HEADING + " 0 0 0\n 0 0 0\n", "time does not increase"),
    (HEADING + " 0 0 0\n", "1 time points"),
    ("", "heading"),
])
def test_bad_waves_fail(tmp_path, text, words):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=words):
        periodbench.read_waves(path, ["a"])


# ------------------------------------------------------------------------------
# Sign-off rows
# ------------------------------------------------------------------------------

def test_rows_judge_every_duty_at_every_corner():
    table = tomllib.loads(ROWS.read_text())
    bench = {entry["name"]: entry for entry in table["bench"]}["period"]
    assert bench["command"] == ".venv/bin/python -m undel.periodbench"
    assert bench["cell"] == "undel__div2_1"

    printed = {line.split(" = ")[0] for line in periodbench.figure_lines(
        Widths(1.0, 0.4, 0.6), {"short_high": Count(16, 16, 1.0), "short_low": Count(16, 16, 1.0)})}
    rows = {row["figure"]: row for row in table["spec"]}
    for duty in ("short_high", "short_low"):
        for kind in ("rises", "toggles"):
            row = rows[f"period.{duty}_{kind}"]
            assert row["min"] == row["max"] == periodbench.CYCLES
            assert row["cell"] == "undel__div2_1"
            assert "corners" not in row
            assert f"{duty}_{kind}" in printed
