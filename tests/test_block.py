# ------------------------------------------------------------------------------
# test_block.py
# Routed block: instances, inputs, report and a hand check
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from undel import block, cells
from undel.block import BlockError
from undel.liberty import attribute, find_cell, find_timing, read_library, table_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
FIXTURES = ROOT / "tests" / "fixtures" / "block"
BUILT = ROOT / "build" / "block"
LIBERTY = ROOT / "lib" / "undel__tt_025C_1v80.lib"
ROW_CELLS = cells.CELLS


def case(name: str) -> str:
    return (CASES / name).read_text()


def fixture(name: str) -> str:
    return (FIXTURES / name).read_text()


def problems_of(name: str) -> list[str]:
    source = block.source_instances(case("source.v"))
    return block.instance_problems(source, block.def_components(case(name)))


# ==============================================================================
# Routed block of this build
# ==============================================================================

def test_routed_block_keeps_every_source_instance():
    source = block.source_instances((ROOT / "block" / "block.v").read_text())
    final = block.def_components((BUILT / "6_final.def").read_text())
    assert block.instance_problems(source, final) == []


def test_routed_block_uses_every_row_cell():
    final = block.def_components((BUILT / "6_final.def").read_text())
    assert set(ROW_CELLS) <= set(final.values())


def test_routed_block_has_only_undel_cells_and_hs_fill():
    final = block.def_components((BUILT / "6_final.def").read_text())
    assert {cell for cell in final.values() if not cell.startswith("undel__")} <= set(block.HS_FILL)


# ==============================================================================
# Instance check
# ==============================================================================

def test_kept_instances_pass():
    assert problems_of("final_ok.def.txt") == []


def test_lost_instance_fails():
    assert problems_of("final_missing.def.txt") == ["u_leaf (undel__clkbuf_4) is missing from the routed block"]


def test_replaced_instance_fails_twice():
    problems = problems_of("final_replaced.def.txt")
    assert "u_invert is sky130_fd_sc_hs__inv_4 in the routed block, undel__inv_2 in the source" in problems
    assert "u_invert (sky130_fd_sc_hs__inv_4) is an hs cell with devices" in problems


def test_added_hs_buffer_fails():
    assert problems_of("final_hs_buffer.def.txt") == ["input1 (sky130_fd_sc_hs__buf_1) is an hs cell with devices"]


def test_diode_fill_is_past_the_fill_cells():
    # fill_8 passes in every case, fill_diode_8 holds a diode
    assert problems_of("final_fill_diode.def.txt") == [
        "FILLER_1_0 (sky130_fd_sc_hs__fill_diode_8) is an hs cell with devices"]


def test_hs_tap_fails():
    assert problems_of("final_hs_tap.def.txt") == ["TAP_1 (sky130_fd_sc_hs__tapvpwrvgnd_1) is an hs cell with devices"]


def test_cell_of_another_library_fails():
    source = block.source_instances(case("source.v"))
    final = block.def_components(case("final_ok.def.txt")) | {"extra": "nokit__buf_1"}
    assert block.instance_problems(source, final) == ["extra (nokit__buf_1) is from neither library"]


@pytest.mark.parametrize("name, message", [
    ("final_no_components.def.txt", "no COMPONENTS section"),
    ("final_count.def.txt", "declares 7 components and lists 6"),
    ("final_garbled.def.txt", "unread DEF component line"),
])
def test_garbled_def_fails(name, message):
    with pytest.raises(BlockError, match=message):
        block.def_components(case(name))


def test_source_without_instances_fails():
    with pytest.raises(BlockError, match="no undel__ instance"):
        block.source_instances("module empty (a);\n    input a;\nendmodule\n")


def test_source_with_a_repeated_instance_fails():
    text = case("source.v").replace("u_leaf", "u_root")
    with pytest.raises(BlockError, match="u_root appears twice"):
        block.source_instances(text)


def test_cell_counts():
    counts = block.cell_counts(block.def_components(case("final_ok.def.txt")))
    assert counts == {"sky130_fd_sc_hs__fill_1": 1, "sky130_fd_sc_hs__fill_8": 1,
                      "undel__clkbuf_4": 2, "undel__inv_2": 1, "undel__tap_1": 1}


# ==============================================================================
# Inputs
# ==============================================================================

def views():
    lefs = [ROOT / "cells" / cell / f"{cell}.lef" for cell in ROW_CELLS]
    gds = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ROW_CELLS]
    return lefs, [LIBERTY], gds


def run_block(tmp_path, flow_home, lefs=None, libs=None, gds=None):
    default_lefs, default_libs, default_gds = views()
    folder = tmp_path / "block"
    block.run(ROOT / "block" / "config.mk", ROOT / "block" / "block.v", folder,
              default_lefs if lefs is None else lefs,
              default_libs if libs is None else libs,
              default_gds if gds is None else gds, flow_home)


def stale_folder(tmp_path) -> Path:
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "6_final.odb").write_text("from an earlier run")
    return folder


def test_unset_flow_home_fails_and_clears_the_folder(tmp_path):
    folder = stale_folder(tmp_path)
    with pytest.raises(BlockError, match="FLOW_HOME is not set"):
        run_block(tmp_path, None)
    assert list(folder.iterdir()) == []


def test_flow_home_that_is_no_folder_fails(tmp_path):
    with pytest.raises(BlockError, match="is not a folder"):
        run_block(tmp_path, str(tmp_path / "nowhere"))


def test_missing_platform_file_is_named(tmp_path):
    home = tmp_path / "flow"
    (home / "platforms" / "sky130hs").mkdir(parents=True)
    (home / "Makefile").write_text("all:\n")
    with pytest.raises(BlockError, match=r"missing .*platforms/sky130hs/config\.mk$"):
        run_block(tmp_path, str(home))


def test_missing_lef_is_named(tmp_path):
    folder = stale_folder(tmp_path)
    missing = tmp_path / "undel__nothing.lef"
    with pytest.raises(BlockError, match=f"missing {missing}$"):
        run_block(tmp_path, os.environ["FLOW_HOME"], lefs=[missing])
    assert list(folder.iterdir()) == []


def test_missing_liberty_is_named(tmp_path):
    missing = tmp_path / "undel__nokit.lib"
    with pytest.raises(BlockError, match=f"missing {missing}$"):
        run_block(tmp_path, os.environ["FLOW_HOME"], libs=[missing])


def test_no_liberty_at_all_fails(tmp_path):
    with pytest.raises(BlockError, match="at least one LEF, one Liberty and one GDS"):
        run_block(tmp_path, os.environ["FLOW_HOME"], libs=[])


def test_command_prints_one_line_and_exits_nonzero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    folder = tmp_path / "block"
    result = subprocess.run(
        [sys.executable, "-m", "undel.block", "run", "--folder", str(folder),
         "--lef", *[str(path) for path in views()[0]], "--lib", str(LIBERTY), "--gds", *[str(path) for path in views()[2]]],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == ["undel.block: FLOW_HOME is not set"]
    assert list(folder.iterdir()) == []


# ==============================================================================
# KLayout technology
# ==============================================================================

def test_klayout_tech_takes_the_current_reader_keys():
    home = Path(os.environ["FLOW_HOME"])
    text = block.klayout_tech(home)
    assert "<special-routing-suffix-string>.drawing</special-routing-suffix-string>" in text
    assert "<routing-suffix>" not in text
    assert f"<layer-properties_file>{home}/platforms/sky130hs/sky130hs.lyp" in text


def test_klayout_tech_without_lefdef_fails(tmp_path):
    home = tmp_path / "flow"
    for platform in ("sky130hs", "sky130hd"):
        (home / "platforms" / platform).mkdir(parents=True)
        (home / "platforms" / platform / f"{platform}.lyt").write_text("<technology></technology>\n")
    with pytest.raises(BlockError, match="no <lefdef> section"):
        block.klayout_tech(home)


# ==============================================================================
# Report
# ==============================================================================

def test_finish_paths():
    setup, hold = block.finish_paths(fixture("finish.rpt"))
    assert (setup.kind, setup.startpoint, setup.endpoint) == ("max", "clk", "clk_out[7]")
    assert (hold.kind, hold.startpoint, hold.endpoint) == ("min", "clk", "clkn_out[1]")
    assert setup.slack_ns == pytest.approx(setup.required_ns - setup.arrival_ns, abs=0.011)
    assert hold.slack_ns == pytest.approx(hold.arrival_ns - hold.required_ns, abs=0.011)


@pytest.mark.parametrize("name, message", [
    ("finish_no_min.rpt", "no report_checks -path_delay min"),
    ("finish_no_slack.rpt", "max path of the finish report has no slack"),
])
def test_garbled_finish_report_fails(name, message):
    with pytest.raises(BlockError, match=message):
        block.finish_paths(case(name))


def test_missing_metric_fails():
    metrics = json.loads(fixture("metrics.json"))
    del metrics["finish__design__instance__area"]
    with pytest.raises(BlockError, match="no finish__design__instance__area"):
        block.report_text(metrics, block.finish_paths(fixture("finish.rpt")), {}, 5.0)


def test_metric_that_is_not_a_number_fails():
    metrics = json.loads(fixture("metrics.json")) | {"finish__timing__setup__ws": "N/A"}
    with pytest.raises(BlockError, match="not a number"):
        block.report_text(metrics, block.finish_paths(fixture("finish.rpt")), {}, 5.0)


def test_clock_period():
    assert block.clock_period((ROOT / "block" / "constraint.sdc").read_text()) == 5.0
    with pytest.raises(BlockError, match="no create_clock"):
        block.clock_period("set_load 0.01 [all_outputs]\n")


def test_report_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        block.report(tmp_path, ROOT / "block" / "constraint.sdc")


# ==============================================================================
# Flow hooks
# ==============================================================================

def run_openroad(tmp_path, netlist: str, body: str, hs_cells: bool = False) -> subprocess.CompletedProcess:
    """Links a case netlist in OpenROAD, then runs the body."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs"
    lines = [f"read_lef {platform / 'lef' / 'sky130_fd_sc_hs.tlef'}"]
    if hs_cells:
        lines += [f"read_lef {platform / 'lef' / 'sky130_fd_sc_hs_merged.lef'}",
                  f"read_liberty {platform / 'lib' / 'sky130_fd_sc_hs__tt_025C_1v80.lib'}"]
    lines += [f"read_lef {ROOT / 'cells' / cell / (cell + '.lef')}" for cell in ROW_CELLS]
    lines += [f"read_liberty {LIBERTY}",
              f"read_verilog {CASES / netlist}",
              "link_design undel_block",
              "create_clock -period 5 [get_ports clk]",
              "set_load 0.01 [all_outputs]",
              "set_input_transition 0.1 [all_inputs]",
              body]
    script = tmp_path / "hook.tcl"
    script.write_text("\n".join(lines) + "\n")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)


def limits_run(tmp_path, slew_ns: float, capacitance_pf: float) -> subprocess.CompletedProcess:
    body = (f"set_max_transition {slew_ns} [current_design]\n"
            f"set_max_capacitance {capacitance_pf} [current_design]\n"
            f"source {ROOT / 'block' / 'limits.tcl'}\n"
            "repair_design_helper\n")
    return run_openroad(tmp_path, "source.v", body)


# The clk port's 0.1 ns is the worst slew of the case, and 12.24 fF the
# worst net load: a 10 fF output load beside the three-finger undel__inv_2 input
WORST_LOAD_PF = 0.01224


def test_limits_pass_just_inside_both_limits(tmp_path):
    result = limits_run(tmp_path, 0.101, WORST_LOAD_PF + 0.0001)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "undel: repair_design not run" in result.stdout


def test_limits_fail_just_past_the_slew_limit(tmp_path):
    # The port is a clock net, which only a propagated clock checks
    result = limits_run(tmp_path, 0.099, WORST_LOAD_PF + 0.0001)
    assert result.returncode != 0
    assert "FLW-9001" in result.stdout + result.stderr


def test_limits_fail_just_past_the_capacitance_limit(tmp_path):
    result = limits_run(tmp_path, 0.101, WORST_LOAD_PF - 0.0001)
    assert result.returncode != 0
    assert "FLW-9001" in result.stdout + result.stderr


CTS_BODY = """source {hook}
puts "replaced [llength [info commands undel_clock_tree_synthesis]]"
"""


CTS_CALL = "clock_tree_synthesis -buf_list undel__clkbuf_4\n"


def test_cts_left_out_without_a_clock_sink(tmp_path):
    result = run_openroad(tmp_path, "source.v", CTS_BODY.format(hook=ROOT / "block" / "cts.tcl") + CTS_CALL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "undel: 0 clock sinks" in result.stdout
    assert "replaced 1" in result.stdout
    assert "clock_tree_synthesis not run, the library has no data buffer" in result.stdout


def test_cts_left_out_with_a_clock_sink(tmp_path):
    body = CTS_BODY.format(hook=ROOT / "block" / "cts.tcl") + CTS_CALL
    result = run_openroad(tmp_path, "registered.v", body, hs_cells=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "undel: 1 clock sinks" in result.stdout
    assert "replaced 1" in result.stdout
    assert "clock_tree_synthesis not run, the library has no data buffer" in result.stdout


# ==============================================================================
# Hand checks of the reported figures
# ==============================================================================

def liberty_areas() -> dict[str, float]:
    library = read_library(LIBERTY)
    return {cell: float(attribute(find_cell(library, cell), "area")) for cell in ROW_CELLS}


def test_cell_area_by_hand():
    # Sum of Liberty areas over the DEF's Undel instances, fill left out
    metrics = json.loads((BUILT / "6_report.json").read_text())
    counts = block.cell_counts(block.def_components((BUILT / "6_final.def").read_text()))
    areas = liberty_areas()
    by_hand = sum(count * areas[cell] for cell, count in counts.items() if cell.startswith("undel__"))
    assert metrics["finish__design__instance__area"] == pytest.approx(by_hand, rel=1e-3)
    assert metrics["finish__design__instance__utilization"] == pytest.approx(
        by_hand / metrics["finish__design__core__area"], rel=1e-3)


CONNECTION = re.compile(r"^\s*(undel__\w+)\s+(\w+)\s*\(\.A\(([^)]+)\),\s*\.[XY]\(([^)]+)\)\);", re.M)


def input_pin(library, cell: str):
    pins = [group for group in find_cell(library, cell).get_groups("pin") if "A" in str(group.args)]
    assert len(pins) == 1
    return pins[0]


def test_setup_arrival_by_hand():
    """The worst setup path stage by stage, from the tt tables on the falling edge.

    The path is traced back through block.v from its endpoint to clk. Each
    stage drives the input pins of its fan-out, and a stage driving a port
    also drives the 10 fF of set_load. Wire capacitance is left out and the
    flow's effective capacitance is below the total, so the two differ by a
    few percent.
    """
    setup, _ = block.finish_paths((BUILT / "6_finish.rpt").read_text())
    connections = CONNECTION.findall((ROOT / "block" / "block.v").read_text())
    driver = {output: (cell, net) for cell, _, net, output in connections}
    fanout: dict[str, list[str]] = {}
    for cell, _, net, _ in connections:
        fanout.setdefault(net, []).append(cell)

    stages = []
    net = setup.endpoint
    while net != setup.startpoint:
        cell, source = driver[net]
        stages.insert(0, (cell, net))
        net = source
    assert stages and {cell for cell, _ in stages} == {"undel__clkbuf_4"}

    library = read_library(LIBERTY)
    arc = find_timing(find_cell(library, "undel__clkbuf_4"), "X", "A")
    transition = 0.1
    arrival = 2.5
    for _, output in stages:
        load = sum(float(attribute(input_pin(library, cell), "capacitance")) for cell in fanout.get(output, []))
        if output.startswith(("clk_out", "clkn_out", "strobe_out")):
            load += 0.010
        arrival += table_value(arc, "cell_fall", transition, load, library)
        transition = table_value(arc, "fall_transition", transition, load, library)

    assert setup.arrival_ns - 2.5 == pytest.approx(arrival - 2.5, rel=0.10)
