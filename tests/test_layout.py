# ------------------------------------------------------------------------------
# test_layout.py
# gdstk back end: template, pins and refusals
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from undel import cells
from undel.cell import Break, Cell, Device, Diff, Gate, Port, load_sizes
from undel.cells.stages import LOGIC_SUPPLIES, inverter, stacked_inverter
from undel.layout import LayoutRefused, draw
from undel.layout.plan import check_hvtp
from undel.tech import load_tech

TECH = load_tech()
ROOT = Path(__file__).resolve().parent.parent


def shapes(library, layer):
    number, datatype = TECH.layers[layer]
    found = []
    for polygon in library.top_level()[0].polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def labels(library):
    return {(label.text, label.layer, label.texttype) for label in library.top_level()[0].labels}


def drawn(name):
    return draw(cells.get(name).resolve(load_sizes(name)), TECH)


def outline(library):
    return shapes(library, "prboundary")[0]


@pytest.mark.parametrize("name", cells.CELLS)
def test_template(name):
    library = drawn(name)
    x0, y0, x1, y1 = outline(library)
    assert (x0, y0, y1) == (0, 0, 3.33)
    assert abs(x1 / 0.48 - round(x1 / 0.48)) < 1e-6
    assert shapes(library, "areaid_sc") == [(x0, y0, x1, y1)]
    rails = sorted(shapes(library, "met1"))[:2]
    assert (0, -0.245, x1, 0.245) in rails or (0, -0.245, x1, 0.245) in shapes(library, "met1")
    assert (0, 3.085, x1, 3.575) in shapes(library, "met1")
    assert shapes(library, "nwell") == [(-0.19, 1.66, round(x1 + 0.19, 4), 3.52)]


def test_widths_in_sites():
    assert outline(drawn("undel__inv_2"))[2] == 1.92
    assert outline(drawn("undel__clkbuf_4"))[2] == 3.36
    assert outline(drawn("undel__tap_1"))[2] == 0.48


def crossings(rect):
    """li1 and met1 track crossings whose mcon-sized square lies inside rect."""
    x0, y0, x1, y1 = rect
    count = 0
    for i in range(40):
        x = 0.24 + 0.48 * i
        for j in range(9):
            y = 0.185 + 0.37 * j
            if x0 <= x - 0.085 + 1e-9 and x + 0.085 <= x1 + 1e-9 and y0 <= y - 0.085 + 1e-9 and y + 0.085 <= y1 + 1e-9:
                count += 1
    return count


def covers_crossing(rect):
    return crossings(rect) > 0


def pin_crossings(library, name):
    """Track crossings that the li1 pin shapes of one port cover together."""
    rects = pin_rects(library, name)
    found = set()
    for i in range(40):
        x = 0.24 + 0.48 * i
        for j in range(9):
            y = 0.185 + 0.37 * j
            if any(crossings((x0, y0, x1, y1)) and x0 <= x - 0.085 + 1e-9 and x + 0.085 <= x1 + 1e-9
                   and y0 <= y - 0.085 + 1e-9 and y + 0.085 <= y1 + 1e-9 for x0, y0, x1, y1 in rects):
                found.add((round(x, 4), round(y, 4)))
    return found


def pin_rects(library, name):
    """li1 pin rectangles that touch the port's label or each other."""
    rects = shapes(library, "li1_pin")
    label = next(label for label in library.top_level()[0].labels
                 if label.text == name and label.layer == TECH.layers["li1_label"][0])
    x, y = label.origin
    group = [rect for rect in rects if rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]]
    grown = True
    while grown:
        grown = False
        for rect in rects:
            if rect not in group and any(rect[0] <= other[2] and other[0] <= rect[2] and rect[1] <= other[3]
                                         and other[1] <= rect[3] for other in group):
                group.append(rect)
                grown = True
    return group


@pytest.mark.parametrize("name", [name for name in cells.CELLS if name != "undel__tap_1"])
def test_signal_pins_on_track_crossings(name):
    library = drawn(name)
    texts = {text for text, layer, _ in labels(library) if layer == TECH.layers["li1_label"][0]}
    cell = cells.get(name)
    assert texts == {port.name for port in cell.signal_ports}
    for port in cell.signal_ports:
        label = next(label for label in library.top_level()[0].labels if label.text == port.name)
        assert (round(label.origin[0], 4), round(label.origin[1], 4)) in pin_crossings(library, port.name)


def test_input_pins_reach_two_crossings():
    for name in ("undel__inv_2", "undel__clkbuf_4"):
        assert len(pin_crossings(drawn(name), "A")) >= 2


def test_crossing_helper_both_ways():
    assert covers_crossing((0.155, 1.21, 0.325, 1.57))
    assert not covers_crossing((0.16, 1.21, 0.325, 1.57))
    assert not covers_crossing((0.155, 1.215, 0.325, 1.57))


def test_supply_labels():
    library = drawn("undel__inv_2")
    texts = {text for text, _, _ in labels(library)}
    assert {"VGND", "VPWR", "VPB", "VNB"} <= texts
    tap_texts = {text for text, _, _ in labels(drawn("undel__tap_1"))}
    assert tap_texts == {"VGND", "VPWR"}


def probe(wn=0.42, wp=0.84, columns=None, devices=None):
    stage_devices, stage_columns = inverter("0", "A", "Y", 2, wn, wp)
    return Cell(
        name="undel__probe",
        ports=[Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
        devices=devices or stage_devices,
        columns=columns or stage_columns,
    )


def test_row_width_limits():
    draw(probe(wn=0.855, wp=1.215), TECH)
    with pytest.raises(LayoutRefused, match="nfet width"):
        draw(probe(wn=0.86), TECH)
    with pytest.raises(LayoutRefused, match="pfet width"):
        draw(probe(wp=1.22), TECH)


def test_refuses_wrong_neighbours():
    devices, columns = inverter("0", "A", "Y", 2, 0.42, 0.84)
    columns[2] = Diff("VGND", "VPWR")
    with pytest.raises(LayoutRefused, match="drain and source"):
        draw(probe(columns=columns), TECH)


def test_refuses_column_sequence():
    devices, columns = inverter("0", "A", "Y", 2, 0.42, 0.84)
    with pytest.raises(LayoutRefused, match="start and end"):
        draw(probe(columns=[Break()] + columns), TECH)
    with pytest.raises(LayoutRefused, match="no single node shared with MN0"):
        draw(probe(columns=columns[:2] + [columns[1]] + columns[2:]), TECH)
    with pytest.raises(LayoutRefused, match="a gate must follow"):
        draw(probe(columns=columns[:1] + [Break()] + columns[1:]), TECH)


def test_refuses_unknown_role():
    cell = probe()
    cell.role = "nokit"
    with pytest.raises(LayoutRefused, match="role"):
        draw(cell, TECH)


# ------------------------------------------------------------------------------
# Series stacks, long channels and hvt pull-ups
# ------------------------------------------------------------------------------

def stacked(depth=2, wn=0.42, wp=0.84, length=0.5, pfet="pfet_hvt"):
    devices, columns = stacked_inverter("0", "A", "Y", depth, wn, wp, length, pfet)
    return Cell(
        name="undel__probe",
        ports=[Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
        devices=devices,
        columns=columns,
    )


def gate_lines(library):
    """Poly rectangles that cross both diffusion rows."""
    return sorted(rect for rect in shapes(library, "poly") if rect[3] - rect[1] > 2.5)


@pytest.mark.parametrize("name", ["undel__dly2_1", "undel__dly4_1"])
def test_stack_gates_at_poly_space(name):
    cell = cells.get(name).resolve(load_sizes(name))
    lines = gate_lines(drawn(name))
    length = load_sizes(name)["l_d"]
    longs = [rect for rect in lines if abs(rect[2] - rect[0] - length) < 1e-6]
    assert len(longs) == 4
    gaps = [round(b[0] - a[2], 4) for a, b in zip(longs, longs[1:])]
    assert gaps[0] == gaps[2] == TECH.rules["poly_space"]
    assert len(cell.devices) == 12


def test_stack_drawn_with_long_channel():
    library = draw(stacked(length=0.505), TECH)
    lines = gate_lines(library)
    assert [round(x1 - x0, 4) for x0, _, x1, _ in lines] == [0.505, 0.505]


def test_stack_refuses_unequal_widths():
    cell = stacked()
    cell.devices[1] = replace(cell.devices[1], width=0.48)
    with pytest.raises(LayoutRefused, match=r"undel__probe/MN0_0: W 0.42 um differs from MN0_1's 0.48 um in one series stack"):
        draw(cell, TECH)


def test_stack_refuses_node_with_a_contact_elsewhere():
    cell = stacked()
    cell.devices.append(Device("MX", "nfet", "n0_1", "A", "VGND", "VNB", 0.42, 0.15))
    with pytest.raises(LayoutRefused, match="stack node n0_1"):
        draw(cell, TECH)


def test_stack_refuses_devices_without_a_shared_node():
    cell = stacked()
    cell.devices[1] = replace(cell.devices[1], source="n0_2")
    with pytest.raises(LayoutRefused, match="MN0_0: no single node shared with MN0_1"):
        draw(cell, TECH)


def test_refuses_hvt_device_in_the_nfet_row():
    cell = stacked()
    cell.columns[1] = Gate("MP0_0", "MP0_0")
    with pytest.raises(LayoutRefused, match=r"undel__probe/MP0_0: sky130_fd_pr__pfet_01v8_hvt can't be drawn in the nfet row"):
        draw(cell, TECH)


def test_refuses_mixed_pull_ups_in_one_run():
    cell = stacked()
    cell.devices[3] = replace(cell.devices[3], kind="pfet")
    with pytest.raises(LayoutRefused, match=r"MP0_1: pfet and pfet_hvt in one diffusion run"):
        draw(cell, TECH)


def test_hvt_pfet_width_limit():
    draw(stacked(wp=1.12), TECH)
    with pytest.raises(LayoutRefused, match="pfet width"):
        draw(stacked(wp=1.125), TECH)
    draw(stacked(wp=1.215, pfet="pfet"), TECH)


@pytest.mark.parametrize("name", ["undel__dly2_1", "undel__dly4_1"])
def test_hvtp_encloses_hvt_gates_and_clears_the_others(name):
    cell = cells.get(name).resolve(load_sizes(name))
    library = drawn(name)
    areas = shapes(library, "hvtp")
    assert len(areas) == 1
    x0, y0, x1, y1 = areas[0]
    assert y1 == round(3.33 - TECH.rules["hvtp_space"] / 2, 4)
    enclosure = TECH.rules["hvtp_enclosure"]
    lines = gate_lines(library)
    hvt = [rect for rect in lines if rect[2] - rect[0] > 0.2]
    standard = [rect for rect in lines if rect[2] - rect[0] < 0.2]
    assert len(hvt) == 4 and len(standard) == 2
    pdiff = [rect for rect in shapes(library, "diff") if rect[1] > 1.66]
    for gate in hvt:
        assert gate[0] - x0 >= enclosure - 1e-9 and x1 - gate[2] >= enclosure - 1e-9
        under = [d for d in pdiff if d[0] <= gate[0] and gate[2] <= d[2]]
        assert under and under[0][1] - y0 >= enclosure - 1e-9 and y1 - under[0][3] >= enclosure - 1e-9
    for gate in standard:
        assert min(abs(gate[2] - x0), abs(gate[0] - x1)) >= TECH.rules["hvtp_gate_space"]


def test_hvtp_limits():
    rules = TECH.rules
    probe_cell = stacked()
    check_hvtp(probe_cell, [(0, 0, 0.38, 1.0)], [], rules)
    with pytest.raises(LayoutRefused, match="narrower"):
        check_hvtp(probe_cell, [(0, 0, 0.375, 1.0)], [], rules)
    check_hvtp(probe_cell, [(0, 0, 1, 1), (1.38, 0, 2.5, 1)], [], rules)
    with pytest.raises(LayoutRefused, match="apart"):
        check_hvtp(probe_cell, [(0, 0, 1, 1), (1.375, 0, 2.5, 1)], [], rules)
    for gate, fails in (((1.18, 0, 1.33, 1), False), ((1.175, 0, 1.325, 1), True),
                        ((-0.33, 0, -0.18, 1), False), ((-0.325, 0, -0.175, 1), True)):
        if fails:
            with pytest.raises(LayoutRefused, match="MP9: standard pfet gate"):
                check_hvtp(probe_cell, [(0, 0, 1, 1)], [("MP9", *gate)], rules)
        else:
            check_hvtp(probe_cell, [(0, 0, 1, 1)], [("MP9", *gate)], rules)


def contact_on_gate(library, gate):
    x0, _, x1, _ = gate
    return [c for c in shapes(library, "licon") if x0 <= c[0] and c[2] <= x1 and 1.3 < c[1] < 1.35]


def test_refuses_unequal_lengths_in_a_gate_column():
    cell = stacked()
    cell.devices[2] = replace(cell.devices[2], length=0.505)
    cell.devices[3] = replace(cell.devices[3], length=0.505)
    with pytest.raises(LayoutRefused, match="undel__probe/MP0_0: L differs from MN0_0's"):
        draw(cell, TECH)


# ------------------------------------------------------------------------------
# Internal met1 in the abstract
# ------------------------------------------------------------------------------

def lef_rects(block, layer):
    rects, current = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            rects.append(tuple(round(float(value), 3) for value in words[1:5]))
    return rects


def lef_obs(text, layer):
    block = text[text.index("  OBS\n"):text.index("  END\n", text.index("  OBS\n"))] if "  OBS\n" in text else ""
    return sorted(lef_rects(block, layer))


def lef_signal_pins(text, layer):
    """Rectangles of one layer in the ports of the signal pins."""
    rects = []
    for block in text.split("  PIN ")[1:]:
        block = block[:block.index("  END ")]
        if "USE SIGNAL" in block:
            rects += lef_rects(block, layer)
    return rects


@pytest.mark.parametrize("name", [name for name in cells.CELLS if name != "undel__tap_1"])
def test_lef_obs_covers_internal_met1_exactly(name):
    # rails and straps touch the rails, so what is left is the trunks; a
    # trunk of a pin's own net is part of that pin in the LEF
    library = drawn(name)
    internal = sorted(rect for rect in shapes(library, "met1")
                      if rect[1] > TECH.rail_width_met1 / 2 and rect[3] < TECH.row_height - TECH.rail_width_met1 / 2)
    lef = (ROOT / "cells" / name / f"{name}.lef").read_text()
    listed = sorted(lef_obs(lef, "met1") + lef_signal_pins(lef, "met1"))
    assert listed == [tuple(round(value, 3) for value in rect) for rect in internal]


def test_divider_reset_trunk_is_in_its_pin():
    lef = (ROOT / "cells" / "undel__div2_1" / "undel__div2_1.lef").read_text()
    assert lef_signal_pins(lef, "met1") and all(rect not in lef_obs(lef, "met1")
                                                for rect in lef_signal_pins(lef, "met1"))


def test_signal_pin_helper_skips_supplies():
    text = ("  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;\n        RECT 1 1 2 2 ;\n    END\n  END A\n"
            "  PIN VGND\n    USE GROUND ;\n    PORT\n      LAYER met1 ;\n        RECT 0 0 5 0.2 ;\n    END\n  END VGND\n")
    assert lef_signal_pins(text, "met1") == [(1.0, 1.0, 2.0, 2.0)]


def test_clkbuf_4_routes_its_inner_net_on_met1():
    library = drawn("undel__clkbuf_4")
    internal = [rect for rect in shapes(library, "met1") if rect[1] > 0.245 and rect[3] < 3.085]
    assert len(internal) == 1
    x0, y0, x1, y1 = internal[0]
    assert round((y0 + y1) / 2, 3) in {round(0.185 + 0.37 * track, 3) for track in range(1, 8)}
