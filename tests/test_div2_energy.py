# ------------------------------------------------------------------------------
# test_div2_energy.py
# Divider energies of the Liberty against a second simulation
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from undel import liberty

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"
LIBRARY = ROOT / "build" / "lib" / "undel__tt_025C_1v80.lib"
CELL = "undel__div2_1"
VDD = 1.8
LOAD_FF = 5.0

# The first two rising CLK edges raise and lower Q, the falling edge after
# each leaves Q high and then low, and the clear comes with CLK low after a
# third rise. The clock has its own 6 ns half period and every window is
# 3 ns long, unlike the characteriser's.
EDGE_NS = {"release": 1.0, "rise_q": 6.0, "fall_clk": 12.0, "fall_q": 18.0, "fall_clk_low": 24.0,
           "clear": 38.0}
WINDOW_NS = 3.0
RAMP_NS = 0.1 / 0.6

# The figures differ by 10 % between a rising and a falling Q, so a swapped
# edge or a factor of 2 lands outside this
TOLERANCE = 0.03

DECK = """* divider energies, second simulation
.lib "{models}" tt
.include "{netlist}"
.temp 25
vsupply vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 6n {ramp}n {ramp}n {high}n 12n)
vclear rb 0 pwl(0 0 {release}n 0 {release_end}n {vdd} {clear}n {vdd} {clear_end}n 0)
cload q 0 {load}f
xdut clk rb q 0 0 vpwr vpwr {cell}
.control
set num_threads=1
tran 10p 42n 0 10p
{measures}
.endc
.end
"""


def deck() -> str:
    measures = []
    for name, start in EDGE_NS.items():
        measures.append(f"meas tran {name} integ i(vsupply) from={start}n to={start + WINDOW_NS}n")
        measures.append(f"meas tran {name}_q find v(q) at={start + WINDOW_NS}n")
    return DECK.format(models=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"),
                       netlist=NETLIST, vdd=VDD, ramp=f"{RAMP_NS:.6f}", high=f"{6 - RAMP_NS:.6f}",
                       release=EDGE_NS["release"], release_end=f"{EDGE_NS['release'] + RAMP_NS:.6f}",
                       clear=EDGE_NS["clear"], clear_end=f"{EDGE_NS['clear'] + RAMP_NS:.6f}",
                       load=LOAD_FF, cell=CELL, measures="\n".join(measures))


def energies(output: str) -> dict[str, float]:
    """Energy of each window in fJ, less the load's C V^2 where Q rises.
    Leakage over a window is under 0.01 fJ and is left in."""
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output))
    found = {}
    for name in EDGE_NS:
        if name not in values or f"{name}_q" not in values:
            raise AssertionError(f"ngspice printed no {name}")
        try:
            found[name] = -float(values[name]) * VDD * 1e15
            found[f"{name}_q"] = float(values[f"{name}_q"])
        except ValueError:
            raise AssertionError(f"ngspice printed {name} as {values[name]!r}") from None
    found["rise_q"] -= LOAD_FF * VDD ** 2

    # pin CLK holds the mean of a falling CLK with Q high and with Q low
    found["fall_clk_mean"] = (found["fall_clk"] + found["fall_clk_low"]) / 2
    return found


def power_value(cell, pin: str, related: str | None, table: str) -> float:
    """A table entry at 0.1 ns and 5 fF, or at 0.1 ns for a pin's own table, in fJ."""
    group = liberty.find_cell(liberty.read_library(LIBRARY), cell).get_groups("pin", pin)[0]
    for power in group.get_groups("internal_power"):
        if related is None or str(power["related_pin"]).strip('"') == related:
            values = power.get_groups(table)[0].get_array("values")
            return float(values[0][2] if values.shape[0] == 1 else values[2][2]) * 1000
    raise AssertionError(f"{cell} pin {pin}: no internal_power for {related}")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    for path in (NETLIST, LIBRARY):
        assert path.is_file(), f"{path} is missing, run make first"
    folder = tmp_path_factory.mktemp("div2_energy")
    (folder / "energy.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return energies(result.stdout)


def test_sequence_reaches_each_state(measured):
    assert measured["rise_q_q"] > 0.99 * VDD and measured["fall_clk_q"] > 0.99 * VDD
    assert measured["fall_q_q"] < 0.01 * VDD and measured["clear_q"] < 0.01 * VDD
    assert measured["fall_clk_low_q"] < 0.01 * VDD


@pytest.mark.parametrize("name, pin, related, table, tolerance", [
    ("rise_q",   "Q",       "CLK",     "rise_power", TOLERANCE),
    ("fall_q",   "Q",       "CLK",     "fall_power", TOLERANCE),
    ("clear",    "Q",       "RESET_B", "fall_power", TOLERANCE),
    ("fall_clk_mean", "CLK", None,     "fall_power", TOLERANCE),
    ("release",  "RESET_B", None,      "rise_power", TOLERANCE),
])
def test_liberty_energy_matches_second_simulation(measured, name, pin, related, table, tolerance):
    assert power_value(CELL, pin, related, table) == pytest.approx(measured[name], rel=tolerance)


def test_swapped_q_edges_fall_outside(measured):
    rise = power_value(CELL, "Q", "CLK", "rise_power")
    fall = power_value(CELL, "Q", "CLK", "fall_power")
    assert rise != pytest.approx(measured["fall_q"], rel=TOLERANCE)
    assert fall != pytest.approx(measured["rise_q"], rel=TOLERANCE)


def test_clk_falls_differ_by_q(measured):
    # Either fall alone lies outside the tolerance of the mean, so a table of
    # one state is told from the mean of both
    mean = power_value(CELL, "CLK", None, "fall_power")
    for name in ("fall_clk", "fall_clk_low"):
        assert mean != pytest.approx(measured[name], rel=TOLERANCE), (name, mean, measured[name])


def test_missing_measure_fails():
    with pytest.raises(AssertionError, match="no fall_clk"):
        energies("release = -1e-14\nrelease_q = 0\nrise_q = -1e-14\nrise_q_q = 1.8\n")


def test_garbled_measure_fails():
    lines = [f"{name} = -1e-14\n{name}_q = 0\n" for name in EDGE_NS]
    lines[2] = "fall_clk = failed\nfall_clk_q = 0\n"
    with pytest.raises(AssertionError, match="fall_clk as 'failed'"):
        energies("".join(lines))
