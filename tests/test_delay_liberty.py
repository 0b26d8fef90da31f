# ------------------------------------------------------------------------------
# test_delay_liberty.py
# Delay bench against the characterised tt Liberty
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from undel import delaybench
from undel.targets import load_targets

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGETS = ROOT / "spec" / "targets.toml"
STUB_TARGETS = CASES / "delay_targets" / "stub.toml"
DIV2_TARGETS = CASES / "delay_targets" / "div2.toml"
LIBRARY = ROOT / "build" / "lib" / "undel__tt_025C_1v80.lib"
TOLERANCE_PS = 2.0
EDGES = ("rise", "fall")


class FigureError(Exception):
    pass


def bench_figures(output: str, corner: str = "tt") -> dict[str, float]:
    """Figures of the summary line that signoff sim prints for the bench."""
    found = re.search(rf"(?m)^delay {corner}: (.*)$", output)
    if not found:
        raise FigureError(f"no summary line 'delay {corner}: ...' in the output of signoff sim")
    figures = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", found[1]):
        try:
            figures[name] = float(value)
        except ValueError:
            raise FigureError(f"{name} printed as {value!r}") from None
    return figures


def bench_delays(figures: dict[str, float], targets) -> dict[str, dict[str, float]]:
    delays = {}
    for cell in targets:
        for edge in EDGES:
            name = f"{cell}_{edge}_ps"
            if name not in figures:
                raise FigureError(f"signoff sim printed no {name}")
            delays.setdefault(cell, {})[edge] = figures[name]
    return delays


def liberty_delays(path, targets) -> dict[str, dict[str, float]]:
    """Cell rise and fall of each target's arc at its transition and load, in ps."""
    from undel import liberty

    library = liberty.read_library(path)
    liberty.check_units(library)
    delays = {}
    for cell, target in targets.items():
        arc = delaybench.arc(target)
        timing = liberty.find_timing(liberty.find_cell(library, cell), arc.output, arc.input,
                                     arc.timing_type)
        for edge in EDGES:
            value = liberty.table_value(timing, f"cell_{edge}", target.transition_ns,
                                        target.load_ff / 1000, library)
            delays.setdefault(cell, {})[edge] = 1000 * value
    return delays


def differences(bench, table) -> list[str]:
    return [f"{cell} {edge}: bench {bench[cell][edge]:.2f} ps, Liberty {table[cell][edge]:.2f} ps"
            for cell in table for edge in EDGES
            if abs(bench[cell][edge] - table[cell][edge]) > TOLERANCE_PS]


# ------------------------------------------------------------------------------
# Bench against the library
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulation():
    return subprocess.run(["signoff", "sim", "signoff/undel.toml", "delay", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)


def test_simulation_exit_code(simulation):
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr


def test_bench_matches_liberty(simulation):
    assert "runs failed" not in simulation.stdout, simulation.stdout
    targets = load_targets(TARGETS)
    bench = bench_delays(bench_figures(simulation.stdout), targets)
    table = liberty_delays(LIBRARY, targets)
    assert differences(bench, table) == []


# ------------------------------------------------------------------------------
# Reading and comparing
# ------------------------------------------------------------------------------

SMALL = {
    "undel__inv_2":    {"rise": 76.7, "fall": 53.0},
    "undel__clkbuf_4": {"rise": 180.2, "fall": 183.1},
}


def test_small_library_edges():
    table = liberty_delays(CASES / "delay_liberty.lib", load_targets(STUB_TARGETS))
    for cell, edges in SMALL.items():
        for edge, value in edges.items():
            assert table[cell][edge] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("offset, count", [(1.99, 0), (-1.99, 0), (2.01, 1), (-2.01, 1)])
def test_tolerance(offset, count):
    for cell, edge in [("undel__inv_2", "rise"), ("undel__clkbuf_4", "fall")]:
        bench = {name: dict(edges) for name, edges in SMALL.items()}
        bench[cell][edge] += offset
        assert len(differences(bench, SMALL)) == count


def test_swapped_edges_caught():
    swapped = {cell: {"rise": edges["fall"], "fall": edges["rise"]} for cell, edges in SMALL.items()}
    assert len(differences(swapped, SMALL)) == 4


# CLK to Q of the divider at (0.1 ns, 5 fF), whose clear arc gives 247.1 ps
DIVIDER = {"undel__div2_1": {"rise": 203.4, "fall": 196.2}}


def test_small_library_divider_clock_edges():
    table = liberty_delays(CASES / "delay_liberty_div2.lib", load_targets(DIV2_TARGETS))
    assert set(table) == {"undel__div2_1"}
    assert table["undel__div2_1"] == pytest.approx(DIVIDER["undel__div2_1"], abs=1e-6)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset, count", [(1.99, 0), (-1.99, 0), (2.01, 1), (-2.01, 1)])
def test_divider_tolerance(edge, offset, count):
    bench = {"undel__div2_1": dict(DIVIDER["undel__div2_1"])}
    bench["undel__div2_1"][edge] += offset
    assert len(differences(bench, DIVIDER)) == count


def test_divider_swapped_or_doubled_caught():
    edges = DIVIDER["undel__div2_1"]
    swapped = {"undel__div2_1": {"rise": edges["fall"], "fall": edges["rise"]}}
    doubled = {"undel__div2_1": {edge: 2 * value for edge, value in edges.items()}}
    halved = {"undel__div2_1": {edge: value / 2 for edge, value in edges.items()}}
    assert len(differences(swapped, DIVIDER)) == 2
    assert len(differences(doubled, DIVIDER)) == 2
    assert len(differences(halved, DIVIDER)) == 2


@pytest.mark.parametrize("case", ["absent.lib", "verilog_div2_falling.lib"])
def test_unusable_divider_library_fails(case):
    from undel.liberty import LibertyError

    with pytest.raises(LibertyError):
        liberty_delays(CASES / case, load_targets(DIV2_TARGETS))


@pytest.mark.parametrize("case", ["absent.lib", "delay_liberty_garbled.lib", "delay_liberty_no_arc.lib"])
def test_unusable_library_fails(case):
    from undel.liberty import LibertyError

    with pytest.raises(LibertyError):
        liberty_delays(CASES / case, load_targets(STUB_TARGETS))


SUMMARY = ("delay tt: undel__inv_2_rise_s=7.6698e-11, undel__inv_2_rise_ps=76.698, "
           "undel__inv_2_fall_ps=53.027, undel__clkbuf_4_rise_ps=180.21, undel__clkbuf_4_fall_ps=183.13\n"
           "row target_undel__inv_2, missed: 76.69816 ps (at most 70) at tt\n")


def test_summary_read():
    delays = bench_delays(bench_figures(SUMMARY), load_targets(STUB_TARGETS))
    assert delays == {"undel__inv_2": {"rise": 76.698, "fall": 53.027},
                      "undel__clkbuf_4": {"rise": 180.21, "fall": 183.13}}


@pytest.mark.parametrize("output, words", [
    (SUMMARY.replace("undel__clkbuf_4_fall_ps=183.13", "undel__clkbuf_4_slow_ps=183.13"), "no undel__clkbuf_4_fall_ps"),
    (SUMMARY.replace("53.027", "none"), "printed as 'none'"),
    (SUMMARY.replace("delay tt:", "delay ss:"), "no summary line"),
    ("", "no summary line"),
])
def test_summary_without_figure_fails(output, words):
    with pytest.raises(FigureError, match=words):
        bench_delays(bench_figures(output), load_targets(STUB_TARGETS))
