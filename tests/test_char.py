# ------------------------------------------------------------------------------
# test_char.py
# Characteriser plan, deck, result reader and Liberty writer
# ------------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from undel import cells
from undel.cell import Cell, Port
from undel.char import CharError
from undel.char.deck import Arc, arc_of, check_netlist, deck, point_lines
from undel.char.liberty_writer import liberty_text, table
from undel.char.plan import (LOADS_FF_DRIVE_1, TRANSITIONS_NS, Corner, Window, drive, load_corner,
                             loads_ff)
from undel.char.results import CAPACITANCE_POINT, parse_log, tables

ROOT = Path(__file__).resolve().parents[1]
INV = Arc("Y", "A", inverting=True)
BUF = Arc("X", "A", inverting=False)
TT = Corner("tt", "tt", 1.8, 25)


# ==============================================================================
# Plan
# ==============================================================================

def test_corners_come_from_the_signoff_configuration():
    assert load_corner("tt", ROOT / "signoff/undel.toml") == TT
    ss = load_corner("ss", ROOT / "signoff/undel.toml")
    assert (ss.process, ss.vdd, ss.temp) == ("ss", 1.6, 100)
    assert ss.library_name == "undel__ss_100C_1v60"
    assert TT.library_name == "undel__tt_025C_1v80"


def test_unknown_corner_fails():
    with pytest.raises(CharError, match="corner nokit"):
        load_corner("nokit", ROOT / "signoff/undel.toml")


def test_corner_without_model_section_fails(tmp_path):
    config = tmp_path / "undel.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(CharError, match="no section nokit"):
        load_corner("tt", config)


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        load_corner("tt", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(CharError):
        load_corner("tt", garbled)


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match="combined model library"):
        load_corner("tt", ROOT / "signoff/undel.toml")


def test_loads_scale_with_drive():
    assert drive("undel__clkbuf_4") == 4
    assert loads_ff("undel__inv_2") == tuple(2 * load for load in LOADS_FF_DRIVE_1)
    assert loads_ff("undel__clkbuf_4")[0] == 2.0 and loads_ff("undel__clkbuf_4")[-1] == 480.0
    assert TRANSITIONS_NS[0] == 0.01 and TRANSITIONS_NS[-1] == 1.5 and len(TRANSITIONS_NS) == 7
    with pytest.raises(CharError):
        drive("undel__tap")


def test_target_conditions_are_table_points():
    assert 0.1 in TRANSITIONS_NS
    assert 10.0 in loads_ff("undel__inv_2")
    assert 40.0 in loads_ff("undel__clkbuf_4")


def test_ramp_is_scaled_to_its_20_to_80_time():
    window = Window(0.3, 10, 2, 0.0)
    assert window.ramp_ns == pytest.approx(0.5)
    assert window.end_ns - window.edge_ns == pytest.approx(window.half_ns)
    assert window.stop_ns > window.end_ns


def test_driver_window_is_unchanged():
    # ramp 0.5 + 0.5 + 0.08 * 10 / 2 = 1.4 ns per half
    for name in ("undel__inv_2", "undel__clkbuf_4"):
        window = Window(0.3, 10, 2, cells.get(name).settle_ns)
        assert window.half_ns == pytest.approx(1.4, abs=1e-12)
        assert window.edge_ns == 0.05
        assert window.end_ns == pytest.approx(1.45, abs=1e-12)
        assert window.stop_ns == pytest.approx(1.46, abs=1e-12)


def test_settle_time_lengthens_both_halves():
    base, slow = Window(0.3, 10, 2, 0.0), Window(0.3, 10, 2, 2.0)
    assert slow.half_ns == pytest.approx(base.half_ns + 2.0)
    assert slow.edge_ns == base.edge_ns
    assert slow.end_ns == pytest.approx(base.end_ns + 2.0)
    assert slow.stop_ns == pytest.approx(base.stop_ns + 2.0)
    assert slow.max_step_ns == base.max_step_ns

    # the measure at the end of each edge moves with its half
    def ends(window):
        lines = point_lines(BUF, 1.8, 0, 0, window)
        return [float(line.split("at=")[1]) for line in lines if "_end find" in line]
    assert [b - a for a, b in zip(ends(base), ends(slow))] == pytest.approx([2e-9, 2e-9])


def test_each_edge_starts_from_its_dc_state():
    window = Window(0.1, 5, 1, 4.0)
    lines = point_lines(BUF, 1.8, 2, 2, window)
    sources = [line.split("= [")[1].split("]")[0].split() for line in lines if line.startswith("alter @vin")]
    transients = [line for line in lines if line.startswith("tran ")]
    assert len(sources) == len(transients) == 2
    assert [source[:2] for source in sources] == [["0", "1.8"], ["1.8", "0"]]
    for source in sources:
        # one edge only: the pulse stays at its second level past the stop time
        assert float(source[2]) == pytest.approx(window.edge_ns * 1e-9)
        assert float(source[5]) > window.stop_ns * 1e-9
    assert sum(line.startswith('echo "RESULT point 2 2') for line in lines) == 2


def test_delay_cells_get_their_settle_time():
    assert cells.get("undel__dly2_1").settle_ns == 2.0
    assert cells.get("undel__dly4_1").settle_ns == 4.0


@pytest.mark.parametrize("settle", [-0.1, math.nan, math.inf, "2"])
def test_bad_settle_time_is_refused(settle):
    with pytest.raises(CharError, match="settle time"):
        Window(0.3, 10, 2, settle)


# ==============================================================================
# Deck
# ==============================================================================

def test_arc_sense_follows_function():
    assert arc_of(cells.get("undel__inv_2")) == INV
    assert arc_of(cells.get("undel__clkbuf_4")) == BUF
    assert INV.output_edge("rise") == "fall" and BUF.output_edge("rise") == "rise"
    assert INV.input_state(1) == "!A" and BUF.input_state(1) == "A"


def test_cell_with_two_inputs_is_refused():
    cell = cells.get("undel__inv_2")
    cell.ports.insert(1, Port("B", "input"))
    cell.function = {"Y": "!(A&B)"}
    with pytest.raises(CharError, match="one input"):
        arc_of(cell)


def test_constant_function_is_refused():
    cell = cells.get("undel__inv_2")
    cell.function = {"Y": "A|!A"}
    with pytest.raises(CharError):
        arc_of(cell)


def write_netlist(folder, text):
    path = folder / "cell.spice"
    path.write_text(text)
    return path


GOOD = """* cell
.subckt undel__inv_2 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends undel__inv_2
"""


def test_good_netlist_passes(tmp_path):
    check_netlist(cells.get("undel__inv_2"), write_netlist(tmp_path, GOOD))


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("A Y VGND", "Y A VGND"), "ports"),
    (GOOD.replace(".subckt undel__inv_2", ".subckt undel__inv_4"), "no single"),
    (GOOD.replace(".ends undel__inv_2\n", ""), ".ends"),
    (GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"), "unexpected device"),
    (GOOD.replace("X0 Y A", "M0 Y A"), "unexpected device"),
    ("\x00\x01garbage\n", "no single"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(CharError, match=message):
        check_netlist(cells.get("undel__inv_2"), write_netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        check_netlist(cells.get("undel__inv_2"), tmp_path / "none.spice")


def test_deck_measures_the_output_edge_that_the_input_edge_causes(tmp_path):
    text = deck(cells.get("undel__inv_2"), TT, write_netlist(tmp_path, GOOD), "models.lib")
    assert "meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1" in text
    assert "meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1" in text
    assert "set num_threads=1" in text
    assert text.count("\ntran ") == 2 * 49 and text.count("\nop\n") == 2

    buffer = GOOD.replace("undel__inv_2", "undel__clkbuf_4").replace("A Y VGND", "A X VGND")
    text = deck(cells.get("undel__clkbuf_4"), TT, write_netlist(tmp_path, buffer), "models.lib")
    assert "meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1" in text


# ==============================================================================
# Result reader
# ==============================================================================

def point_line(i, j, **changes):
    values = {"fall_delay": "2e-11", "fall_transition": "1.5e-11", "fall_supply": "1e-15",
              "fall_input": "-1.08e-14", "fall_end": "1e-6",
              "rise_delay": "3e-11", "rise_transition": "2.5e-11", "rise_supply": "-2e-14",
              "rise_input": "1.06e-14", "rise_end": "1.8"}
    values.update(changes)
    return f"RESULT point {i} {j} " + " ".join(f"{key}={value}" for key, value in values.items())


def log(*replace, extra=""):
    lines = ["RESULT leakage !A 1e-11", "RESULT leakage A 1e-9"]
    for i in range(7):
        for j in range(7):
            lines.append(replace[0][1] if replace and replace[0][0] == (i, j) else point_line(i, j))
    return "\n".join(lines) + extra + "\nRESULT done\n"


def test_good_log_parses():
    leakage, points = parse_log(log(), "undel__inv_2", "tt", INV)
    assert leakage == {"!A": 1e-11, "A": 1e-9}
    assert len(points) == 49


def test_point_in_one_line_per_edge_parses():
    lines = []
    for line in log().splitlines():
        words = line.split()
        if words[1] == "point":
            head = " ".join(words[:4])
            lines += [" ".join([head] + [w for w in words[4:] if w.startswith(edge)])
                      for edge in ("rise", "fall")]
        else:
            lines.append(line)
    _, points = parse_log("\n".join(lines) + "\n", "undel__inv_2", "tt", INV)
    _, whole = parse_log(log(), "undel__inv_2", "tt", INV)
    assert points == whole


def test_measure_given_twice_fails():
    text = log(extra="\nRESULT point 2 2 rise_delay=3e-11")
    with pytest.raises(CharError, match="0.1 ns, 10 fF: measure rise_delay given twice"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_failed_measure_names_cell_corner_and_arc():
    text = log(((3, 4), point_line(3, 4, rise_delay="")))
    with pytest.raises(CharError, match=r"undel__inv_2 tt A to Y at 0.2 ns, 50 fF: measure rise_delay failed"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_garbled_value_fails():
    text = log(((0, 0), point_line(0, 0, fall_delay="1.2.3e-11")))
    with pytest.raises(CharError, match="no number"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_garbled_result_line_fails():
    with pytest.raises(CharError, match="unparsed"):
        parse_log(log(extra="\nRESULT leak"), "undel__inv_2", "tt", INV)


def test_missing_point_fails():
    text = log(((6, 6), ""))
    with pytest.raises(CharError, match="no result at 1.5 ns, 240 fF"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_missing_measure_fails():
    text = log(((1, 1), point_line(1, 1).replace(" rise_end=1.8", "")))
    with pytest.raises(CharError, match="rise_end"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_stopped_session_fails():
    with pytest.raises(CharError, match="stopped"):
        parse_log(log().replace("RESULT done\n", ""), "undel__inv_2", "tt", INV)


def test_ngspice_error_fails():
    text = "Error: unknown subckt: xdut\n" + log()
    with pytest.raises(CharError, match="unknown subckt"):
        parse_log(text, "undel__inv_2", "tt", INV)


def test_missing_leakage_fails():
    with pytest.raises(CharError, match="leakage"):
        parse_log(log().replace("RESULT leakage A 1e-9\n", ""), "undel__inv_2", "tt", INV)


def test_energy_and_capacitance_by_hand():
    leakage, points = parse_log(log(), "undel__inv_2", "tt", INV)
    result = tables("undel__inv_2", "tt", 1.8, INV, leakage, points, settle_ns=0.0)
    arc = result["arcs"][0]

    # rising output at 0.01 ns and 1 fF: 2e-14 C from 1.8 V, less leakage of !A
    # over the half window, less the load's C V^2
    window = Window(0.01, 1.0, 2, 0.0)
    hand = 2e-14 * 1.8 - 1e-11 * window.half_ns * 1e-9 - 1e-15 * 1.8 ** 2
    assert arc["rise_power"][0][0] == pytest.approx(hand * 1e12, rel=1e-9)
    assert arc["rise_power"][0][0] == pytest.approx(0.03276, abs=1e-5)

    # falling output: the supply took 1e-15 C back, less leakage of A
    hand = -1e-15 * 1.8 - 1e-9 * window.half_ns * 1e-9
    assert arc["fall_power"][0][0] == pytest.approx(hand * 1e12, rel=1e-9)

    # input charge over swing, picked at one point; the inverting arc's rising
    # input is its falling output
    i, j = CAPACITANCE_POINT
    assert result["inputs"]["A"]["rise_capacitance"] == pytest.approx(1.08e-14 / 1.8 * 1e12)
    assert result["inputs"]["A"]["fall_capacitance"] == pytest.approx(1.06e-14 / 1.8 * 1e12)
    assert arc["cell_rise"][i][j] == pytest.approx(0.03) and arc["cell_fall"][i][j] == pytest.approx(0.02)
    assert result["leakage"] == [{"when": "!A", "value": pytest.approx(0.01)},
                                 {"when": "A", "value": pytest.approx(1.0)}]


def test_settle_time_counts_in_leakage_energy():
    leakage, points = parse_log(log(), "undel__inv_2", "tt", INV)
    base = tables("undel__inv_2", "tt", 1.8, INV, leakage, points, settle_ns=0.0)["arcs"][0]
    slow = tables("undel__inv_2", "tt", 1.8, INV, leakage, points, settle_ns=2.0)["arcs"][0]

    # 2 ns more of leakage of !A (10 pW) after the rising output
    assert base["rise_power"][0][0] - slow["rise_power"][0][0] == pytest.approx(1e-11 * 2e-9 * 1e12)
    with pytest.raises(CharError, match="settle time"):
        tables("undel__inv_2", "tt", 1.8, INV, leakage, points, settle_ns=-1.0)


def test_settling_limit():
    # 1 % of 1.8 V is 18 mV
    inside = log(((2, 2), point_line(2, 2, rise_end="1.783")))
    tables("undel__inv_2", "tt", 1.8, INV, *parse_log(inside, "undel__inv_2", "tt", INV), settle_ns=0.0)
    outside = log(((2, 2), point_line(2, 2, rise_end="1.781")))
    with pytest.raises(CharError, match="did not settle"):
        tables("undel__inv_2", "tt", 1.8, INV, *parse_log(outside, "undel__inv_2", "tt", INV),
               settle_ns=0.0)
    outside = log(((2, 2), point_line(2, 2, fall_end="0.019")))
    with pytest.raises(CharError, match="fall did not settle"):
        tables("undel__inv_2", "tt", 1.8, INV, *parse_log(outside, "undel__inv_2", "tt", INV),
               settle_ns=0.0)


@pytest.mark.parametrize("change, message", [
    ({"rise_delay": "-1e-12"}, "not positive"),
    ({"fall_transition": "0"}, "not positive"),
    ({"rise_supply": "1e-15"}, "no energy"),
    ({"rise_input": "-1e-14"}, "wrong sign"),
])
def test_impossible_values_fail(change, message):
    text = log(((4, 4), point_line(4, 4, **change)))
    with pytest.raises(CharError, match=message):
        tables("undel__inv_2", "tt", 1.8, INV, *parse_log(text, "undel__inv_2", "tt", INV), settle_ns=0.0)


# ==============================================================================
# Liberty writer
# ==============================================================================

def fake_result():
    leakage, points = parse_log(log(), "undel__inv_2", "tt", INV)
    return {"cell": "undel__inv_2", "corner": "tt", "index_1": list(TRANSITIONS_NS),
            "index_2": [load / 1000 for load in loads_ff("undel__inv_2")],
            **tables("undel__inv_2", "tt", 1.8, INV, leakage, points, settle_ns=0.0)}


def test_liberty_reads_back_with_its_tables():
    from liberty.parser import parse_liberty
    inv = cells.resolved("undel__inv_2", ROOT / "spec/sizing.toml")
    tap = cells.get("undel__tap_1")
    text = liberty_text(TT, [(inv, fake_result(), 4.7952), (tap, None, 1.5984)])
    assert text.startswith("/* undel__tt_025C_1v80\n   Generated by undel.char")
    library = parse_liberty(text)
    cell = library.get_groups("cell", "undel__inv_2")[0]
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    assert timing["timing_sense"] == "negative_unate"
    assert timing.get_groups("cell_rise")[0].get_array("values")[0][0] == pytest.approx(0.03)
    assert timing.get_groups("cell_fall")[0].get_array("values")[0][0] == pytest.approx(0.02)
    tap_group = library.get_groups("cell", "undel__tap_1")[0]
    assert not tap_group.get_groups("pin")
    assert [group.args[0] for group in tap_group.get_groups("pg_pin")] == ["VGND", "VPWR"]


def test_combinational_library_has_no_flop_groups():
    inv = cells.resolved("undel__inv_2", ROOT / "spec/sizing.toml")
    text = liberty_text(TT, [(inv, fake_result(), 4.7952)])
    assert '"undel_power_7"' not in text and "clock" not in text and "ff (" not in text
    assert text.count("power_lut_template") == 1 and text.count("internal_power") == 1


def test_footprint_is_written_only_where_the_cell_has_one():
    from liberty.parser import parse_liberty
    inv = cells.resolved("undel__inv_2", ROOT / "spec/sizing.toml")
    plain = parse_liberty(liberty_text(TT, [(inv, fake_result(), 4.7952)]))
    assert plain.get_groups("cell", "undel__inv_2")[0]["cell_footprint"] is None
    marked = parse_liberty(liberty_text(TT, [(replace(inv, footprint="DLY"), fake_result(), 4.7952)]))
    assert marked.get_groups("cell", "undel__inv_2")[0]["cell_footprint"] == "DLY"


def test_delay_cells_carry_the_hold_footprint():
    footprints = {name: cells.get(name).footprint for name in cells.CELLS}
    assert footprints == {"undel__inv_2": "", "undel__clkbuf_4": "", "undel__dly2_1": "DLY",
                          "undel__dly4_1": "DLY", "undel__div2_1": "", "undel__tap_1": ""}
    assert cells.resolved("undel__dly4_1", ROOT / "spec/sizing.toml").footprint == "DLY"


def test_logic_cell_without_result_fails():
    inv = cells.resolved("undel__inv_2", ROOT / "spec/sizing.toml")
    with pytest.raises(CharError, match="no characterisation result"):
        liberty_text(TT, [(inv, None, 4.7952)])


def test_table_shape_must_match_index():
    with pytest.raises(CharError, match="shape"):
        table("cell_rise", "t", [0.1, 0.2], [0.001], [[1.0], [2.0], [3.0]])


# ==============================================================================
# Command line
# ==============================================================================

def command(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "undel.char", *args], cwd=cwd,
                          capture_output=True, text=True)


def test_garbled_netlist_stops_the_run_with_one_line(tmp_path):
    netlist = write_netlist(tmp_path, "garbage\n")
    folder = tmp_path / "run"
    done = command("run", "undel__inv_2", "--corner", "tt", "--netlist", str(netlist),
                   "--folder", str(folder))
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1
    assert done.stderr.startswith("undel.char: undel__inv_2 at tt:")
    assert not (folder / "result.json").exists()


def test_unknown_corner_stops_the_run(tmp_path):
    done = command("run", "undel__inv_2", "--corner", "nokit", "--netlist", "x.spice",
                   "--folder", str(tmp_path / "run"))
    assert done.returncode == 1 and "corner nokit" in done.stderr


def test_liberty_is_not_written_without_every_result(tmp_path):
    result = tmp_path / "result.json"
    result.write_text(json.dumps(fake_result()))
    out = tmp_path / "lib" / "undel.lib"
    done = command("liberty", "--corner", "tt", "--cells", "undel__inv_2", "undel__clkbuf_4",
                   "--lef", str(ROOT / "cells/undel__inv_2"), "--out", str(out), str(result))
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1
    assert not out.exists() and not list(out.parent.glob("*")) if out.parent.exists() else True


def test_garbled_result_file_fails(tmp_path):
    result = tmp_path / "result.json"
    result.write_text('{"cell": ')
    out = tmp_path / "undel.lib"
    done = command("liberty", "--corner", "tt", "--cells", "undel__inv_2", "--out", str(out),
                   str(result))
    assert done.returncode == 1 and "result.json" in done.stderr
    assert not out.exists()
