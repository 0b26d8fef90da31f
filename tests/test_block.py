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


def problems_of(name: str, source: str = "source.v") -> list[str]:
    instances = block.source_instances(case(source))
    return block.instance_problems(instances, block.def_components(case(name)))


def block_netlist() -> str:
    return (ROOT / "block" / "block.v").read_text()


def block_chain():
    return block.divider_chain(block_netlist())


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


def test_kept_dividers_pass():
    assert problems_of("final_divider_ok.def.txt", "source_divider.v") == []


def test_lost_divider_fails():
    assert problems_of("final_divider_missing.def.txt", "source_divider.v") == [
        "u_divide_1 (undel__div2_1) is missing from the routed block"]


def test_divider_replaced_by_an_hs_flop_fails_twice():
    assert problems_of("final_divider_replaced.def.txt", "source_divider.v") == [
        "u_divide_0 is sky130_fd_sc_hs__dfrtp_1 in the routed block, undel__div2_1 in the source",
        "u_divide_0 (sky130_fd_sc_hs__dfrtp_1) is an hs cell with devices"]


def test_block_netlist_instances_include_the_dividers():
    instances = block.source_instances(block_netlist())
    assert {name: cell for name, cell in instances.items() if cell == block.DIVIDER} == {
        "u_divide_0": "undel__div2_1", "u_divide_1": "undel__div2_1", "u_divide_2": "undel__div2_1"}


def test_cell_counts():
    counts = block.cell_counts(block.def_components(case("final_ok.def.txt")))
    assert counts == {"sky130_fd_sc_hs__fill_1": 1, "sky130_fd_sc_hs__fill_8": 1,
                      "undel__clkbuf_4": 2, "undel__inv_2": 1, "undel__tap_1": 1}


# ==============================================================================
# Divider chain
# ==============================================================================

def test_block_divider_chain():
    assert block_chain() == [("u_divide_0", ["u_divide_1"]), ("u_divide_1", ["u_divide_2"]), ("u_divide_2", [])]
    assert re.search(r"undel__div2_1 u_divide_0 \(\.CLK\(clk_out\[0\]\)", block_netlist())


def test_case_divider_chain():
    assert block.divider_chain(case("source_divider.v")) == [("u_divide_0", ["u_divide_1"]), ("u_divide_1", [])]


def test_divider_without_reset_fails():
    text = case("source_divider.v").replace(".RESET_B(reset_b), .Q(div[1])", ".Q(div[1])")
    with pytest.raises(BlockError, match="divider u_divide_1 has no RESET_B connection"):
        block.divider_chain(text)


def test_netlist_without_dividers_fails():
    with pytest.raises(BlockError, match="no undel__div2_1 instance"):
        block.divider_chain(case("source.v"))


GENERATED = re.compile(r"^create_generated_clock -name (\w+) -source \[(get_ports clk|get_pins \w+/Q)\] "
                       r"-divide_by 2 \[get_pins (\w+)/Q\]$", re.M)


def test_every_divider_has_its_generated_clock():
    # each source is where the clock of the divider's CLK is defined: the
    # clk port for the first stage, the Q of the stage before for the others
    clocks = GENERATED.findall((ROOT / "block" / "constraint.sdc").read_text())
    drivers = {following[0]: name for name, following in block_chain() if following}
    expected = [(f"get_pins {drivers[name]}/Q" if name in drivers else "get_ports clk", name)
                for name, _ in block_chain()]
    assert [(source, target) for _, source, target in clocks] == expected
    assert [name for name, _, _ in clocks] == ["clk_div2", "clk_div4", "clk_div8"]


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
    assert (setup.kind, setup.check, setup.startpoint, setup.endpoint) == ("max", "setup", "clk", "clk_out[7]")
    assert (hold.kind, hold.check, hold.startpoint, hold.endpoint) == ("min", "hold", "clk", "clkn_out[1]")
    assert setup.slack_ns == pytest.approx(setup.required_ns - setup.arrival_ns, abs=0.011)
    assert hold.slack_ns == pytest.approx(hold.arrival_ns - hold.required_ns, abs=0.011)


def test_finish_paths_take_the_worst_group_in_either_order():
    # The worst max path is first in its section, the worst min path second
    setup, hold = block.finish_paths(case("finish_two_groups.rpt"))
    assert (setup.check, setup.endpoint, setup.slack_ns) == ("setup", "clk_out[7]", 1.02)
    assert (hold.check, hold.endpoint, hold.slack_ns) == ("hold", "clkn_out[1]", 1.36)


@pytest.mark.parametrize("name, message", [
    ("finish_no_min.rpt", "no section 'finish report_checks -path_delay min'"),
    ("finish_no_slack.rpt", "max path of the finish report has an unread slack line: 1.02   slack$"),
])
def test_garbled_finish_report_fails(name, message):
    with pytest.raises(BlockError, match=message):
        block.finish_paths(case(name))


def test_finish_report_with_a_section_twice_fails():
    report = fixture("finish.rpt")
    with pytest.raises(BlockError, match="section 'finish report_checks -path_delay max' twice"):
        block.finish_paths(report + report)


def test_finish_report_with_only_unconstrained_paths_fails():
    unchecked = sections_of(case("paths_unchecked_reset.rpt"))["reset max"]
    report = fixture("finish.rpt").replace(sections_of(fixture("finish.rpt"))["finish report_checks -path_delay max"], unchecked)
    with pytest.raises(BlockError, match="the max path of the finish report has no slack"):
        block.finish_paths(report)


def test_missing_metric_fails():
    metrics = json.loads(fixture("metrics.json"))
    del metrics["finish__design__instance__area"]
    with pytest.raises(BlockError, match="no finish__design__instance__area"):
        block.report_text(metrics, block.finish_paths(fixture("finish.rpt")), case_divider_paths(), {}, 5.0)


def test_metric_that_is_not_a_number_fails():
    metrics = json.loads(fixture("metrics.json")) | {"finish__timing__setup__ws": "N/A"}
    with pytest.raises(BlockError, match="not a number"):
        block.report_text(metrics, block.finish_paths(fixture("finish.rpt")), case_divider_paths(), {}, 5.0)


# ==============================================================================
# Divider and reset paths
# ==============================================================================

def sections_of(report: str) -> dict[str, str]:
    return block.report_sections(report, "case")


def case_divider_paths():
    return block.divider_paths(case("paths.rpt"), block_chain())


def rows(paths) -> list[tuple]:
    return [(path.check, path.startpoint, path.endpoint, path.arrival_ns, path.required_ns, path.slack_ns)
            for path in paths]


CASE_ROWS = [
    ("setup", "u_divide_0/Q", "clk_div[0]", 0.75, 4.00, 3.25),
    ("hold", "u_divide_0/Q", "clk_div[0]", 5.70, 4.00, 1.70),
    ("unconstrained", "u_divide_0/Q", "u_divide_1/CLK", 0.75, None, None),
    ("setup", "u_divide_1/Q", "clk_div[1]", 1.05, 4.00, 2.95),
    ("hold", "u_divide_1/Q", "clk_div[1]", 11.00, 9.00, 2.00),
    ("unconstrained", "u_divide_1/Q", "u_divide_2/CLK", 1.05, None, None),
    ("setup", "u_divide_2/Q", "clk_div[2]", 1.35, 4.00, 2.65),
    ("hold", "u_divide_2/Q", "clk_div[2]", 21.30, 19.00, 2.30),
    ("recovery", "reset_b", "u_divide_0", 3.50, 5.35, 1.85),
    ("removal", "reset_b", "u_divide_2", 3.50, 1.10, 2.40),
]


def test_divider_paths():
    assert rows(case_divider_paths()) == CASE_ROWS


def test_divider_path_rows_in_the_report():
    text = block.report_text(json.loads(fixture("metrics.json")), block.finish_paths(fixture("finish.rpt")),
                             case_divider_paths(), {}, 5.0)
    lines = text.splitlines()
    start = lines.index("### 1.1 Divider chain")
    table = [line for line in lines[start:lines.index("## 2 Area")] if line.startswith("| ")]
    assert table[0] == "| Check | Startpoint | Endpoint | Arrival | Required | Slack |"
    assert table[1:] == [
        "| setup | u_divide_0/Q | clk_div[0] | 0.75 ns | 4.00 ns | 3.25 ns |",
        "| hold | u_divide_0/Q | clk_div[0] | 5.70 ns | 4.00 ns | 1.70 ns |",
        "| unconstrained | u_divide_0/Q | u_divide_1/CLK | 0.75 ns | none | none |",
        "| setup | u_divide_1/Q | clk_div[1] | 1.05 ns | 4.00 ns | 2.95 ns |",
        "| hold | u_divide_1/Q | clk_div[1] | 11.00 ns | 9.00 ns | 2.00 ns |",
        "| unconstrained | u_divide_1/Q | u_divide_2/CLK | 1.05 ns | none | none |",
        "| setup | u_divide_2/Q | clk_div[2] | 1.35 ns | 4.00 ns | 2.65 ns |",
        "| hold | u_divide_2/Q | clk_div[2] | 21.30 ns | 19.00 ns | 2.30 ns |",
        "| recovery | reset_b | u_divide_0 | 3.50 ns | 5.35 ns | 1.85 ns |",
        "| removal | reset_b | u_divide_2 | 3.50 ns | 1.10 ns | 2.40 ns |",
    ]


def test_unchecked_reset_paths():
    sections = sections_of(case("paths_unchecked_reset.rpt"))
    for kind in ("max", "min"):
        paths = block.section_paths(sections[f"reset {kind}"], kind, "case")
        assert [path.endpoint for path in paths] == ["u_divide_0/RESET_B", "u_divide_1/RESET_B", "u_divide_2/RESET_B"]
        assert {(path.check, path.arrival_ns, path.required_ns, path.slack_ns) for path in paths} == {
            ("unconstrained", 3.50, None, None)}


def reversed_paths(section: str) -> str:
    pieces = re.split(r"^(?=Startpoint:)", section, flags=re.M)
    return pieces[0] + "".join(reversed(pieces[1:]))


@pytest.mark.parametrize("title, endpoint, slack", [
    ("reset max", "u_divide_0", 1.85),
    ("reset min", "u_divide_2", 2.40),
])
def test_worst_reset_path_in_either_order(title, endpoint, slack):
    section = sections_of(case("paths.rpt"))[title]
    kind = title.split()[1]
    forward = block.section_paths(section, kind, "case")
    backward = block.section_paths(reversed_paths(section), kind, "case")
    assert [path.slack_ns for path in forward] == sorted(path.slack_ns for path in forward)
    assert [path.endpoint for path in backward] == [path.endpoint for path in reversed(forward)]
    for paths in (forward, backward):
        worst = block.worst_path(paths)
        assert (worst.endpoint, worst.slack_ns) == (endpoint, slack)


def unconstrained(kind: str, endpoint: str, arrival_ns: float) -> block.TimingPath:
    return block.TimingPath(kind, "unconstrained", "reset_b", endpoint, arrival_ns, None, None)


@pytest.mark.parametrize("kind, endpoint", [("max", "late"), ("min", "early")])
def test_unconstrained_worst_by_arrival_in_either_order(kind, endpoint):
    paths = [unconstrained(kind, "early", 3.49), unconstrained(kind, "late", 3.51)]
    assert block.worst_path(paths).endpoint == endpoint
    assert block.worst_path(list(reversed(paths))).endpoint == endpoint


def test_checked_path_is_worse_than_any_unconstrained_one():
    checked = block.TimingPath("max", "recovery", "reset_b", "u_divide_0", 3.50, 5.35, 1.85)
    paths = [unconstrained("max", "u_divide_1/RESET_B", 9.0), checked]
    assert block.worst_path(paths) == checked
    assert block.worst_path(list(reversed(paths))) == checked


def without_section(report: str, title: str) -> str:
    body = sections_of(report)[title]
    return report.replace(title + "\n" + "-" * 74 + body, "")


@pytest.mark.parametrize("title", ["divider u_divide_1 min", "divider u_divide_1 next u_divide_2", "reset max"])
def test_missing_paths_section_fails(title):
    report = without_section(case("paths.rpt"), title)
    assert title not in sections_of(report)
    with pytest.raises(BlockError, match=f"the paths report has no section '{title}'"):
        block.divider_paths(report, block_chain())


def test_paths_section_the_netlist_does_not_explain_fails():
    chain = [(name, following) for name, following in block_chain() if name != "u_divide_2"]
    chain[-1] = ("u_divide_1", [])
    with pytest.raises(BlockError, match="section 'divider u_divide_1 next u_divide_2', which the source netlist"):
        block.divider_paths(case("paths.rpt"), chain)


@pytest.mark.parametrize("title, message", [
    ("divider u_divide_0 max", r"the max path of 'case' has an unread arrival line: 0\.7S   data arrival time$"),
    ("divider u_divide_0 min", r"the min path of 'case' has 1 arrival lines, where 2 are expected$"),
])
def test_garbled_path_line_fails(title, message):
    section = sections_of(case("paths_garbled.rpt"))[title]
    with pytest.raises(BlockError, match=message):
        block.section_paths(section, title.split()[-1], "'case'")


def test_path_with_no_paths_found_fails():
    report = case("paths.rpt")
    body = sections_of(report)["divider u_divide_2 max"]
    with pytest.raises(BlockError, match="'divider u_divide_2 max' of the paths report holds no path"):
        block.divider_paths(report.replace(body, "\nNo paths found.\n\n"), block_chain())


def test_unconstrained_output_path_fails():
    report = case("paths.rpt")
    sections = sections_of(report)
    report = report.replace(sections["divider u_divide_0 max"], sections["divider u_divide_0 next u_divide_1"])
    with pytest.raises(BlockError, match="'divider u_divide_0 max' of the paths report is unconstrained"):
        block.divider_paths(report, block_chain())


def test_path_of_the_wrong_kind_fails():
    section = sections_of(case("paths.rpt"))["divider u_divide_0 min"]
    with pytest.raises(BlockError, match="the max path of case is a min path"):
        block.section_paths(section, "max", "case")


@pytest.mark.parametrize("slack, passes", [("3.26", True), ("3.24", True), ("3.27", False), ("3.23", False)])
def test_slack_just_inside_and_past_its_rounding(slack, passes):
    # Arrival 0.75 ns and required 4.00 ns give 3.25 ns
    section = sections_of(case("paths.rpt"))["divider u_divide_0 max"]
    assert "           3.25   slack (MET)" in section
    section = section.replace("           3.25   slack (MET)", f"           {slack}   slack (MET)")
    if passes:
        assert block.section_paths(section, "max", "case")[0].slack_ns == float(slack)
    else:
        with pytest.raises(BlockError, match=f"slack of {slack} ns against 3.25 ns"):
            block.section_paths(section, "max", "case")


def test_summary_that_disagrees_fails():
    section = sections_of(case("paths.rpt"))["divider u_divide_0 max"]
    section = section.replace("          -0.75   data arrival time", "          -0.76   data arrival time")
    with pytest.raises(BlockError, match="summary that differs"):
        block.section_paths(section, "max", "case")


def report_folder(tmp_path) -> Path:
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / block.METRICS).write_text(fixture("metrics.json"))
    (folder / block.FINISH).write_text(fixture("finish.rpt"))
    (folder / block.PATHS).write_text(case("paths.rpt"))
    (folder / "6_final.def").write_text(case("final_ok.def.txt"))
    return folder


def test_report_holds_the_divider_rows(tmp_path):
    text = block.report(report_folder(tmp_path), ROOT / "block" / "constraint.sdc", ROOT / "block" / "block.v")
    assert "| recovery | reset_b | u_divide_0 | 3.50 ns | 5.35 ns | 1.85 ns |" in text.splitlines()


def test_report_without_the_paths_report_fails(tmp_path):
    folder = report_folder(tmp_path)
    (folder / block.PATHS).unlink()
    with pytest.raises(BlockError, match=f"missing {folder / block.PATHS}$"):
        block.report(folder, ROOT / "block" / "constraint.sdc", ROOT / "block" / "block.v")


def test_clock_period():
    assert block.clock_period((ROOT / "block" / "constraint.sdc").read_text()) == 5.0
    with pytest.raises(BlockError, match="no create_clock"):
        block.clock_period("set_load 0.01 [all_outputs]\n")


def test_report_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        block.report(tmp_path, ROOT / "block" / "constraint.sdc", ROOT / "block" / "block.v")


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


def run_paths(tmp_path, stub: str) -> subprocess.CompletedProcess:
    """Times block.v with a stub divider ahead of the tt Liberty, then runs block/paths.tcl."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs"
    lefs = [platform / "lef" / "sky130_fd_sc_hs.tlef"]
    lefs += [ROOT / "cells" / cell / f"{cell}.lef" for cell in ROW_CELLS if cell != block.DIVIDER]
    lefs += [CASES / "divider_stub.lef"]
    lines = [f"read_lef {lef}" for lef in lefs]

    # the stub stands in for the library's own divider, which is taken out
    # of a copy of the tt Liberty so that OpenSTA sees one divider only
    library = read_library(LIBERTY)
    library.groups = [group for group in library.groups
                      if not (group.group_name == "cell" and str(group.args[0]).strip('"') == block.DIVIDER)]
    others = tmp_path / "others.lib"
    others.write_text(str(library))
    lines += [f"read_liberty {CASES / stub}",
              f"read_liberty {others}",
              f"read_verilog {ROOT / 'block' / 'block.v'}",
              "link_design undel_block",
              f"read_sdc {ROOT / 'block' / 'constraint.sdc'}",
              "set_propagated_clock [all_clocks]",
              "report_clock_properties",
              f"source {ROOT / 'block' / 'paths.tcl'}"]
    script = tmp_path / "paths.tcl"
    script.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ) | {"REPORTS_DIR": str(tmp_path)}
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)


def test_paths_hook_on_the_block(tmp_path):
    result = run_paths(tmp_path, "divider_stub.lib")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "[WARNING STA" not in result.stdout + result.stderr
    for clock, period in (("clk_div2", "10.00"), ("clk_div4", "20.00"), ("clk_div8", "40.00")):
        assert re.search(rf"^{clock}\s+{period}\s.*\(generated\)$", result.stdout, re.M)

    paths = block.divider_paths((tmp_path / block.PATHS).read_text(), block_chain())
    assert [row[:3] for row in rows(paths)] == [row[:3] for row in CASE_ROWS]


def test_paths_hook_without_reset_checks(tmp_path):
    # A divider with no recovery or removal check leaves the reset paths
    # unconstrained, which the hook no longer reports
    result = run_paths(tmp_path, "divider_stub_clear_only.lib")
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(BlockError, match="'reset max' of the paths report holds no path"):
        block.divider_paths((tmp_path / block.PATHS).read_text(), block_chain())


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


INSTANCE = re.compile(r"^\s*(undel__\w+)\s+\w+\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
OUTPUT = re.compile(r"^\s*output\s+(?:\[[^\]]*\]\s*)?(\w+);", re.M)


def pin_group(library, cell: str, pin: str):
    pins = [group for group in find_cell(library, cell).get_groups("pin") if str(group.args[0]).strip('"') == pin]
    assert len(pins) == 1
    return pins[0]


def test_setup_arrival_by_hand():
    """The worst setup path stage by stage, from the tt tables on the falling edge.

    The path is traced back through block.v from its endpoint to clk. Each
    stage drives every input pin on its net, a divider's CLK included, and a
    stage driving a port also drives the 10 fF of set_load. Wire capacitance
    is left out and the flow's effective capacitance is below the total, so
    the two differ by a few percent.
    """
    setup, _ = block.finish_paths((BUILT / "6_finish.rpt").read_text())
    assert setup.check == "setup", setup
    netlist = (ROOT / "block" / "block.v").read_text()
    instances = [(cell, dict(PIN.findall(body))) for cell, body in INSTANCE.findall(netlist)]
    ports = set(OUTPUT.findall(netlist))
    library = read_library(LIBERTY)

    driver = {}
    load: dict[str, float] = {}
    for cell, pins in instances:
        if "A" in pins:
            driver[pins.get("X", pins.get("Y"))] = (cell, pins["A"])
        for pin, net in pins.items():
            group = pin_group(library, cell, pin)
            if attribute(group, "direction") == "input":
                load[net] = load.get(net, 0.0) + float(attribute(group, "capacitance"))

    stages = []
    net = setup.endpoint
    while net != setup.startpoint:
        cell, source = driver[net]
        stages.insert(0, (cell, net))
        net = source
    assert stages and {cell for cell, _ in stages} == {"undel__clkbuf_4"}

    arc = find_timing(find_cell(library, "undel__clkbuf_4"), "X", "A")
    transition = 0.1
    arrival = 2.5
    for _, output in stages:
        capacitance = load.get(output, 0.0) + (0.010 if output.split("[")[0] in ports else 0.0)
        arrival += table_value(arc, "cell_fall", transition, capacitance, library)
        transition = table_value(arc, "fall_transition", transition, capacitance, library)

    assert setup.arrival_ns - 2.5 == pytest.approx(arrival - 2.5, rel=0.10)


def test_unconstrained_reset_path_fails():
    report = case("paths.rpt")
    unchecked = sections_of(case("paths_unchecked_reset.rpt"))["reset max"]
    report = report.replace(sections_of(report)["reset max"], unchecked)
    with pytest.raises(BlockError, match="'reset max' of the paths report is unconstrained"):
        block.divider_paths(report, block_chain())
