# ------------------------------------------------------------------------------
# test_verilog.py
# Verilog writer and its path delays
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from undel import cells
from undel.build import main, timed_verilog
from undel.cell import CellError
from undel.liberty import read_library
from undel.targets import load_targets
from undel.views.verilog import verilog


def test_inverter_and_buffer():
    assert "assign Y = ~A;" in verilog(cells.get("undel__inv_2"))
    assert "assign X = A;" in verilog(cells.get("undel__clkbuf_4"))


def test_port_order_follows_cell():
    assert "module undel__inv_2 (A, Y, VGND, VNB, VPB, VPWR);" in verilog(cells.get("undel__inv_2"))


def test_tap_has_no_logic():
    text = verilog(cells.get("undel__tap_1"))
    assert "assign" not in text
    assert "module undel__tap_1 (VGND, VPWR);" in text


def test_unknown_name_in_function_fails():
    cell = cells.get("undel__inv_2")
    cell.function = {"Y": "!B"}
    with pytest.raises(CellError, match="'B'"):
        verilog(cell)


# ==============================================================================
# Path delays
# ==============================================================================

CASES = Path(__file__).parent / "cases"
TARGETS = CASES / "verilog_targets.toml"


@pytest.fixture(scope="module")
def library():
    return read_library(CASES / "verilog_cells.lib")


@pytest.fixture(scope="module")
def targets():
    return load_targets(TARGETS)


def test_inverter_delays_at_grid_point(library, targets):
    text = verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])
    assert "    specify\n        (A => Y) = (0.064, 0.045);\n    endspecify\nendmodule\n" in text
    assert "// Path delays in ns from the tt Liberty at 0.1 ns input transition into 10 fF\n" in text
    assert "`timescale 1ns / 1ps" in text
    assert "assign Y = ~A;" in text


def test_buffer_delays_between_points_rounded_to_ps(library, targets):
    # Half way from 0.01 to 0.04 pF on the 0.1 ns row
    rise = (0.120 + 0.180) / 2
    fall = (0.1113 + 0.1715) / 2
    assert f"{rise:.3f}, {fall:.3f}" == "0.150, 0.141"
    text = verilog(cells.get("undel__clkbuf_4"), library, targets["undel__clkbuf_4"])
    assert "(A => X) = (0.150, 0.141);" in text


def test_tap_has_no_specify(library):
    assert "specify" not in verilog(cells.get("undel__tap_1"), library, None)


def test_no_target_fails(library):
    with pytest.raises(CellError, match="^undel__inv_2: no delay target$"):
        verilog(cells.get("undel__inv_2"), library, None)


def test_no_library_fails(targets):
    with pytest.raises(CellError, match="^undel__inv_2: no Liberty library"):
        verilog(cells.get("undel__inv_2"), None, targets["undel__inv_2"])


def test_no_liberty_cell_fails(targets):
    library = read_library(CASES / "liberty_tables.lib")
    with pytest.raises(CellError, match="^undel__inv_2: library has no cell undel__inv_2$"):
        verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])


def test_edge_arc_is_not_combinational(targets):
    library = read_library(CASES / "verilog_no_arc.lib")
    with pytest.raises(CellError, match="^undel__inv_2: .* no timing arc A to Y \\(combinational\\)$"):
        verilog(cells.get("undel__inv_2"), library, targets["undel__inv_2"])


# ==============================================================================
# Build command
# ==============================================================================

def build(tmp_path, cell, liberty, targets=TARGETS):
    out = tmp_path / f"{cell}.v"
    status = main(["verilog", cell, "--out", str(out), "--liberty", str(liberty), "--targets", str(targets)])
    return status, out


def test_build_writes_specify(tmp_path):
    status, out = build(tmp_path, "undel__inv_2", CASES / "verilog_cells.lib")
    assert status == 0
    assert "(A => Y) = (0.064, 0.045);" in out.read_text()


def test_build_tap_needs_no_liberty(tmp_path):
    status, out = build(tmp_path, "undel__tap_1", tmp_path / "nokit.lib", tmp_path / "nokit.toml")
    assert status == 0
    assert "specify" not in out.read_text()


@pytest.mark.parametrize("liberty, targets, message", [
    ("nokit.lib", TARGETS, "undel__inv_2: .*nokit.lib: missing"),
    (CASES / "verilog_no_arc.lib", TARGETS, "undel__inv_2: .*no timing arc A to Y"),
    (CASES / "verilog_cells.lib", CASES / "nokit.toml", "undel__inv_2: .*nokit.toml is missing"),
    (CASES / "verilog_cells.lib", CASES / "verilog_targets_buffer.toml", "^undel.build: undel__inv_2: no delay target in "),
])
def test_build_failure_writes_nothing(tmp_path, capsys, liberty, targets, message):
    if isinstance(liberty, str):
        liberty = tmp_path / liberty
    status, out = build(tmp_path, "undel__inv_2", liberty, targets)
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and re.search(message, error[0])
    assert not out.exists() and not list(tmp_path.glob("*.partial"))


# ==============================================================================
# Divider
# ==============================================================================

DIV2 = "undel__div2_1"
DIV2_TARGETS = CASES / "verilog_targets_div2.toml"
BENCH = CASES / "verilog_div2_bench.v"

# Grid point (0.1 ns, 0.005 pF) of verilog_div2.lib
CLOCK_RISE_PS = 187
CLOCK_FALL_PS = 205
CLEAR_PS      = 162


def divider_model(library="verilog_div2.lib"):
    target = load_targets(DIV2_TARGETS)[DIV2]
    return verilog(cells.get(DIV2), read_library(CASES / library), target)


def flop_cell(**flop):
    cell = cells.get(DIV2)
    cell.flop = flop
    return cell


def test_divider_model_shape():
    text = divider_model()
    assert "module undel__div2_1 (CLK, RESET_B, Q, VGND, VNB, VPB, VPWR);" in text
    assert ("    reg IQ;\n    wire IQN;\n\n    assign IQN = ~IQ;\n\n"
            "    always @(posedge CLK or negedge RESET_B)\n"
            "        if (~RESET_B)\n"
            "            IQ <= 1'b0;\n"
            "        else\n"
            "            IQ <= IQN;\n\n"
            "    assign Q = IQ;\n") in text
    assert "// Path delays in ns from the tt Liberty at 0.1 ns input transition into 5 fF\n" in text


def test_divider_arcs_by_type_not_order():
    # The clear arc comes first on pin Q and differs from both clock edges
    text = divider_model()
    assert ("    specify\n"
            "        (posedge CLK => (Q +: IQN)) = (0.187, 0.205);\n"
            "        (negedge RESET_B => (Q +: RESET_B)) = 0.162;\n"
            "    endspecify\n") in text


@pytest.mark.parametrize("library, arc", [
    ("verilog_div2_no_clear.lib", "RESET_B to Q (clear)"),
    ("verilog_div2_falling.lib", "CLK to Q (rising_edge)"),
])
def test_divider_arc_missing_or_of_other_type_fails(library, arc):
    with pytest.raises(CellError) as error:
        timed_verilog(cells.get(DIV2), CASES / library, DIV2_TARGETS)
    assert str(error.value) == f"undel__div2_1: cell undel__div2_1 has no timing arc {arc}"


def test_divider_build_writes_model(tmp_path):
    status, out = build(tmp_path, DIV2, CASES / "verilog_div2.lib", DIV2_TARGETS)
    assert status == 0
    assert out.read_text() == divider_model()


def test_flop_variants():
    cell = flop_cell(clocked_on="!CLK", next_state="IQN")
    text = verilog(cell)
    assert "    always @(negedge CLK)\n        IQ <= IQN;\n" in text
    cell = flop_cell(clocked_on="CLK", next_state="IQN", clear="RESET_B")
    assert "    always @(posedge CLK or posedge RESET_B)\n        if (RESET_B)\n" in verilog(cell)


@pytest.mark.parametrize("flop, words", [
    ({"clocked_on": "CLK", "next_state": "IQN", "preset": "!RESET_B"}, "flop preset is not written"),
    ({"clocked_on": "CLK"}, "flop has no next_state"),
    ({"next_state": "IQN"}, "flop has no clocked_on"),
    ({"clocked_on": "CLK&RESET_B", "next_state": "IQN"}, "flop clocked_on 'CLK&RESET_B' is not one input pin"),
    ({"clocked_on": "Q", "next_state": "IQN"}, "flop clocked_on 'Q' is not one input pin"),
    ({"clocked_on": "CLK", "next_state": "IQN", "clear": "!NOKIT"}, "flop clear '!NOKIT' is not one input pin"),
    ({"clocked_on": "CLK", "next_state": "IQX"}, "can't write 'IQX'"),
])
def test_garbled_flop_fails(flop, words):
    with pytest.raises(CellError, match=re.escape(words)):
        verilog(flop_cell(**flop))


def test_flop_output_must_be_state():
    cell = cells.get(DIV2)
    cell.function = {"Q": "IQ&RESET_B"}
    with pytest.raises(CellError, match="output Q of a flop must be IQ or IQN"):
        verilog(cell)


# ------------------------------------------------------------------------------
# Simulation of the divider model
# ------------------------------------------------------------------------------

# Q after each step of the bench
SEQUENCE = {
    "reset_clk_low":       "0",
    "reset_clk_rises":     "0",
    "release_clk_high":    "0",
    "first_rise":          "1",
    "fall":                "1",
    "second_rise":         "0",
    "third_rise":          "1",
    "reset_clk_high":      "0",
    "rise_after_release":  "1",
    "reset_clk_low_again": "0",
    "rise_in_reset":       "0",
}


def simulate(tmp_path, model: str, *flags: str) -> str:
    (tmp_path / "model.v").write_text(model)
    compiled = subprocess.run(["iverilog", "-Wall", *flags, "-s", "verilog_div2_bench", "-o", "bench.vvp",
                               "model.v", str(BENCH)], cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def checks(output: str) -> dict[str, str]:
    return dict(re.findall(r"(?m)^CHECK (\w+) Q=(\S)$", output))


def q_delays(output: str) -> list[tuple[str, str, int]]:
    """Each change of Q with the input that moved last before it and the delay in ps."""
    delays, last, previous = [], None, {}
    for time, levels in re.findall(r"(?m)^EVENT (\d+) (.*)$", output):
        now = dict(item.split("=") for item in levels.split())
        for pin in ("CLK", "RESET_B"):
            if previous and now[pin] != previous[pin]:
                last = (f"{pin} {'rise' if now[pin] == '1' else 'fall'}", int(time))
        if previous and now["Q"] != previous["Q"] and previous["Q"] in "01":
            delays.append((last[0], "rise" if now["Q"] == "1" else "fall", int(time) - last[1]))
        previous = now
    return delays


def test_divider_model_sequence(tmp_path):
    assert checks(simulate(tmp_path, verilog(cells.get(DIV2)))) == SEQUENCE


def test_divider_timed_model_sequence(tmp_path):
    assert checks(simulate(tmp_path, divider_model())) == SEQUENCE


def test_divider_specify_delays(tmp_path):
    delays = q_delays(simulate(tmp_path, divider_model(), "-gspecify"))
    assert sorted(set(delays)) == [
        ("CLK rise", "fall", CLOCK_FALL_PS),
        ("CLK rise", "rise", CLOCK_RISE_PS),
        ("RESET_B fall", "fall", CLEAR_PS),
    ]
    assert len(delays) == 6


def test_swapped_clock_edges_caught(tmp_path):
    swapped = divider_model().replace("(0.187, 0.205)", "(0.205, 0.187)")
    delays = q_delays(simulate(tmp_path, swapped, "-gspecify"))
    assert ("CLK rise", "rise", CLOCK_RISE_PS) not in delays


def test_dropped_clear_caught(tmp_path):
    model = divider_model().replace("        if (~RESET_B)\n            IQ <= 1'b0;\n        else\n", "")
    model = model.replace("            IQ <= IQN;", "        IQ <= IQN;")
    assert checks(simulate(tmp_path, model)) != SEQUENCE
