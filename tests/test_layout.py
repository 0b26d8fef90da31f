# ------------------------------------------------------------------------------
# test_layout.py
# gdstk back end: template, pins and refusals
# ------------------------------------------------------------------------------

import pytest

from undel import cells
from undel.cell import Break, Cell, Device, Diff, Gate, Port, load_sizes
from undel.cells.stages import LOGIC_SUPPLIES, inverter
from undel.layout import LayoutRefused, draw
from undel.tech import load_tech

TECH = load_tech()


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
    assert outline(drawn("undel__inv_2"))[2] == 1.44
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


@pytest.mark.parametrize("name", ["undel__inv_2", "undel__clkbuf_4"])
def test_signal_pins_on_track_crossings(name):
    library = drawn(name)
    pins = shapes(library, "li1_pin")
    texts = {text for text, layer, _ in labels(library) if layer == TECH.layers["li1_label"][0]}
    cell = cells.get(name)
    assert texts == {port.name for port in cell.signal_ports}
    assert pins and all(covers_crossing(rect) for rect in pins)


def test_input_pins_reach_two_crossings():
    for name in ("undel__inv_2", "undel__clkbuf_4"):
        library = drawn(name)
        pad = [rect for rect in shapes(library, "li1_pin") if rect[3] - rect[1] < 1.0]
        assert len(pad) == 1 and crossings(pad[0]) >= 2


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


def test_refuses_unequal_widths_in_a_run():
    devices, columns = inverter("0", "A", "Y", 1, 0.42, 0.84)
    other, more = inverter("1", "A", "Y", 1, 0.55, 0.84)
    joined = columns + [more[1], more[0]]
    with pytest.raises(LayoutRefused, match="unequal nfet widths"):
        draw(probe(devices=devices + other, columns=joined), TECH)


def test_refuses_column_sequence():
    devices, columns = inverter("0", "A", "Y", 2, 0.42, 0.84)
    with pytest.raises(LayoutRefused, match="start and end"):
        draw(probe(columns=[Break()] + columns), TECH)
    with pytest.raises(LayoutRefused, match="two gates"):
        draw(probe(columns=columns[:2] + [columns[1]] + columns[2:]), TECH)


def test_refuses_split_gate():
    devices, columns = inverter("0", "A", "Y", 1, 0.42, 0.84)
    devices[1] = Device("MP0", "pfet", "Y", "B", "VPWR", "VPB", 0.84, 0.15)
    cell = probe(devices=devices, columns=columns)
    cell.ports.insert(1, Port("B", "input"))
    with pytest.raises(LayoutRefused, match="split gates"):
        draw(cell, TECH)


def test_refuses_unknown_role():
    cell = probe()
    cell.role = "nokit"
    with pytest.raises(LayoutRefused, match="role"):
        draw(cell, TECH)
