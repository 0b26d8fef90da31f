# ------------------------------------------------------------------------------
# test_plan.py
# Column planner: topologies, spacing limits and refusals
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from undel.cell import Break, Cell, Device, Diff, Gate, Port
from undel.cells.stages import LOGIC_SUPPLIES, inverter, stacked_inverter
from undel.layout import LayoutRefused, draw
from undel.layout.plan import (BAND, LOWER, MAIN, N_LI_TOP, P_LI_BOTTOM, UPPER, Column, Feature, band_free,
                               branch_span, make_plan, pad_x, place, reached, signal_tracks, spacing, track_y)
from undel.layout.terminals import load_cell
from undel.tech import load_tech

TECH = load_tech()
RULES = TECH.rules


def device(name, kind, drain, gate, source, width, length=0.15):
    body = "VNB" if kind == "nfet" else "VPB"
    return Device(name, kind, drain, gate, source, body, width, length)


def probe(devices, columns, inputs=("A",), outputs=("Y",)):
    ports = [Port(name, "input") for name in inputs] + [Port(name, "output") for name in outputs]
    cell = Cell("undel__probe", ports + LOGIC_SUPPLIES, devices, columns)
    cell.check()
    return cell


def nand(wn=0.64, wp=0.84):
    return probe([device("MNa", "nfet", "nx", "A", "VGND", wn), device("MNb", "nfet", "Y", "B", "nx", wn),
                  device("MPa", "pfet", "Y", "A", "VPWR", wp), device("MPb", "pfet", "Y", "B", "VPWR", wp)],
                 [Diff("VGND", "VPWR"), Gate("MNa", "MPa"), Diff("nx", "Y"), Gate("MNb", "MPb"),
                  Diff("Y", "VPWR")], inputs=("A", "B"))


def transmission_gate(wn=0.42, wp=0.84):
    """An inverter into a transmission gate whose two halves take different inputs."""
    return probe([device("MN0", "nfet", "a_b", "A", "VGND", 0.42), device("MP0", "pfet", "a_b", "A", "VPWR", 0.84),
                  device("MNt", "nfet", "Y", "C", "a_b", wn), device("MPt", "pfet", "Y", "B", "a_b", wp)],
                 [Diff("VGND", "VPWR"), Gate("MN0", "MP0"), Diff("a_b", "a_b"), Gate("MNt", "MPt"), Diff("Y", "Y")],
                 inputs=("A", "B", "C"))


def stepped(first=0.42, second=0.84, strap=False, first_p=0.84, second_p=1.2):
    """Two inverter stages sharing a rail column, the second with two fingers."""
    one, one_columns = inverter("0", "A", "a_b", 1, first, first_p)
    two, two_columns = inverter("1", "a_b", "Y", 2, second, second_p, strap=strap)
    return probe(one + two, one_columns[::-1][:-1] + two_columns)


def strip_of(plan, index, net):
    return next((y0, y1) for strip_net, y0, y1 in plan.columns[index].strips if strip_net == net)


# ------------------------------------------------------------------------------
# Contact columns whose nets differ
# ------------------------------------------------------------------------------

def test_split_column_strips_stay_out_of_the_band():
    plan = make_plan(nand(), TECH)
    assert strip_of(plan, 2, "nx")[1] <= N_LI_TOP
    assert strip_of(plan, 4, "Y")[1] <= N_LI_TOP
    assert N_LI_TOP == pytest.approx(BAND[0] - RULES["li1_space"])
    assert P_LI_BOTTOM == pytest.approx(BAND[1] + RULES["li1_space"])


def test_split_strips_reach_the_tracks_over_their_row():
    plan = make_plan(nand(), TECH)
    assert reached(TECH, *strip_of(plan, 2, "nx")) == {1, 2}
    assert reached(TECH, *strip_of(plan, 4, "Y")) == {1, 2}


def test_pin_on_split_strips_takes_one_into_the_band():
    # neither Y strip lies on an li1 track, so the pin needs the band row to reach one
    plan = make_plan(nand(), TECH)
    assert strip_of(plan, 2, "Y")[0] == BAND[0]
    assert any(net == "Y" for _, _, net, _, _ in plan.extensions)


def test_band_free_limit():
    def column(top):
        return Column(0, Diff("a", "b"), strips=[("a", 0.255, top), ("b", 2.0, 3.0)])
    assert band_free(column(N_LI_TOP))
    assert not band_free(column(N_LI_TOP + 0.005))


def test_strip_taken_into_the_band():
    plan = make_plan(nand(), TECH, {"strip:4:n"})
    assert strip_of(plan, 4, "Y") [1] == BAND[1]
    assert {3, 4} <= reached(TECH, *strip_of(plan, 4, "Y"))
    with pytest.raises(LayoutRefused, match="column 2 can't take both its nets into the band"):
        make_plan(nand(), TECH, {"strip:2:n", "strip:2:p"})


def test_nand_routes_through_the_band():
    library = draw(nand(), TECH)
    assert library.top_level()[0].name == "undel__probe"


# ------------------------------------------------------------------------------
# Gates with a device in one row
# ------------------------------------------------------------------------------

def one_row_cell():
    one, one_columns = inverter("0", "A", "Y", 1, 0.64, 0.84)
    return probe(one + [device("MN1", "nfet", "Y", "B", "VGND", 0.64),
                        device("MN2", "nfet", "Z", "C", "VGND", 0.64), device("MP2", "pfet", "Z", "C", "VPWR", 0.84)],
                 one_columns + [Gate("MN1", None), Diff("VGND", "VPWR"), Gate("MN2", "MP2"), Diff("Z", "Z")],
                 inputs=("A", "B", "C"), outputs=("Y", "Z"))


def test_one_row_gate_breaks_the_other_row():
    plan = make_plan(one_row_cell(), TECH)
    pdiff = sorted(rect for rect in plan.diffusion if rect[1] > TECH.implant_split)
    gaps = [b[0] - a[2] for a, b in zip(pdiff, pdiff[1:]) if b[0] > a[2]]
    assert len(gaps) == 1 and gaps[0] >= RULES["diff_space"] - 1e-9
    assert not any(rect[0] < plan.columns[3].x < rect[2] for rect in pdiff)


def test_diffusion_segments_keep_their_spacing():
    half = RULES["licon_size"] / 2 + RULES["licon_diff_enclosure"]
    left = Column(0, Diff("a", "b"), features=[Feature("diff", -half, half, 2.0, 3.0, segments=frozenset({("p", 1)}))])
    right = Column(1, Diff("c", "d"), features=[Feature("diff", -half, half, 2.0, 3.0, segments=frozenset({("p", 2)}))])
    place(None, [left, right], TECH)
    assert right.x - left.x == pytest.approx(2 * half + RULES["diff_space"])
    joined = Column(1, Diff("c", "d"), features=[Feature("diff", -half, half, 2.0, 3.0, segments=frozenset({("p", 1)}))])
    place(None, [left, joined], TECH)
    assert joined.x - left.x < 2 * half + RULES["diff_space"]


def test_spacing_rules_by_layer():
    line = Feature("poly", -0.075, 0.075, 0, 3, "g1", frozenset({("n", 1)}), True)
    other = Feature("poly", -0.075, 0.075, 0, 3, "g2", frozenset({("n", 1)}), True)
    pad = Feature("poly", -0.135, 0.135, 1.24, 1.57, "g1")
    assert spacing(line, other, RULES) == RULES["poly_space"]
    assert spacing(line, pad, RULES) is None
    assert spacing(Feature("poly", 0, 0.1, 0, 1, "g2"), pad, RULES) == RULES["poly_space"]
    strip = Feature("li1", -0.085, 0.085, 0, 3, "a")
    assert spacing(strip, Feature("li1", -0.085, 0.085, 0, 3, "b"), RULES) == RULES["li1_space"]
    assert spacing(strip, Feature("li1", -0.085, 0.085, 0, 3, "a"), RULES) is None
    channel = Feature("diff", -0.075, 0.075, 0.275, 0.9, segments=frozenset({("n", 1)}))
    assert spacing(line, channel, RULES) is None
    assert spacing(line, Feature("diff", 0, 1, 0.275, 0.9, segments=frozenset({("n", 2)})), RULES) == \
        RULES["poly_diff_space"]


def test_one_row_gate_has_its_pad_in_the_main_row():
    plan = make_plan(one_row_cell(), TECH)
    pad = next(pad for pad in plan.pads if pad.net == "B")
    assert pad.row is MAIN and pad.host == 3


def test_one_row_gate_in_the_wrong_row():
    cell = one_row_cell()
    cell.columns[3] = Gate(None, "MN1")
    with pytest.raises(LayoutRefused, match="MN1: sky130_fd_pr__nfet_01v8 can't be drawn in the pfet row"):
        make_plan(cell, TECH)


# ------------------------------------------------------------------------------
# Split gates
# ------------------------------------------------------------------------------

def test_split_gate_pads_in_two_rows():
    plan = make_plan(transmission_gate(), TECH)
    rows = {pad.net: pad.row for pad in plan.pads if pad.host == 3}
    assert rows == {"C": LOWER, "B": UPPER}
    assert UPPER.poly[0] - LOWER.poly[1] >= RULES["poly_space"]
    assert UPPER.li1[0] - LOWER.li1[1] >= RULES["li1_space"]
    assert reached(TECH, *LOWER.li1) == {3} and reached(TECH, *UPPER.li1) == {4}


def test_split_gate_width_limits():
    # the pad contacts keep 0.19 um from the n diffusion below them and
    # 0.235 um from the p diffusion above them
    gap = RULES["licon_poly_diff_space"]
    assert round(LOWER.licon[0] - gap - 0.275, 4) == 0.575
    make_plan(transmission_gate(wn=0.575), TECH)
    with pytest.raises(LayoutRefused, match="diffusion too wide for the lower pad row of C"):
        make_plan(transmission_gate(wn=0.58), TECH)
    gap = RULES["licon_poly_pdiff_space"]
    assert round(3.055 - UPPER.licon[1] - gap, 4) == 0.99
    make_plan(transmission_gate(wp=0.99), TECH)
    with pytest.raises(LayoutRefused, match="diffusion too wide for the upper pad row of B"):
        make_plan(transmission_gate(wp=0.995), TECH)


def test_split_gate_draws():
    library = draw(transmission_gate(), TECH)
    assert library.top_level()[0].name == "undel__probe"


# ------------------------------------------------------------------------------
# Shared rail columns and width steps
# ------------------------------------------------------------------------------

def test_width_step_spacing():
    plan = make_plan(stepped(), TECH)
    first, second = plan.columns[1], plan.columns[3]
    step = RULES["poly_diff_space"] + RULES["diff_extension"] + (first.length + second.length) / 2
    assert second.x - first.x == pytest.approx(step)
    wide = [rect for rect in plan.diffusion if rect[1] < 1 and rect[3] - rect[1] > 0.8]
    left = min(rect[0] for rect in wide)
    assert second.x - second.length / 2 - left == pytest.approx(RULES["diff_extension"])
    assert left - (first.x + first.length / 2) == pytest.approx(RULES["poly_diff_space"])


def test_equal_widths_keep_the_contacted_pitch():
    plan = make_plan(stepped(first=0.84, first_p=1.2), TECH)
    pitch = RULES["licon_size"] + 2 * RULES["licon_gate_space"] + 0.15
    assert plan.columns[3].x - plan.columns[1].x == pytest.approx(pitch)


def test_step_contacts_fit_the_narrower_device():
    plan = make_plan(stepped(), TECH)
    top = max(y1 for y0, y1 in plan.columns[2].contacts["n"])
    assert top <= 0.275 + 0.42 - RULES["licon_diff_enclosure_end"] + 1e-9


def test_stack_of_unequal_widths_still_refused():
    cell = stepped()
    cell.columns = cell.columns[:2] + cell.columns[3:4] + cell.columns[4:]
    with pytest.raises(LayoutRefused):
        make_plan(cell, TECH)


# ------------------------------------------------------------------------------
# Straps and branch channels
# ------------------------------------------------------------------------------

def test_straps_sit_on_the_rail_columns_of_their_stage():
    plan = make_plan(stepped(strap=True), TECH)
    assert {index for index, row in plan.straps} == {2, 6}
    assert {row for index, row in plan.straps} == {"n", "p"}


def test_branch_channel_widens_both_neighbours():
    cell = stepped()
    closed = make_plan(cell, TECH)
    pad = next(pad for pad in closed.pads if pad.net == "a_b")
    opened = make_plan(cell, TECH, {pad.group})
    branch = next(pad for pad in opened.pads if pad.net == "a_b")
    assert branch.channel and opened.columns[branch.host].is_gate
    x = opened.columns[branch.host].x
    for step in (-1, 1):
        neighbour = opened.columns[branch.host + step]
        assert abs(neighbour.x - x) >= 2 * 0.085 + RULES["li1_space"] - 1e-9
    low, high = branch_span(MAIN, TECH)
    tracks = signal_tracks(TECH)
    assert low == pytest.approx(track_y(TECH, tracks[0]) - 0.085)
    assert high == pytest.approx(track_y(TECH, tracks[-1]) + 0.085)


def test_lower_and_upper_channels_open_one_direction():
    assert reached(TECH, *branch_span(LOWER, TECH)) == {1, 2, 3}
    assert reached(TECH, *branch_span(UPPER, TECH)) == {4, 5, 6, 7}


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("columns, message", [
    ([Diff("VGND", "VPWR"), Diff("Y", "Y"), Gate("MN0", "MP0"), Diff("Y", "Y")],
     "columns 0 and 1 are contact columns without a gate between"),
    ([Diff("VGND", "VPWR"), Gate("MN0", "MP0"), Diff(None, None)], "contact column 2 holds no net"),
    ([Diff("VGND", "VPWR"), Gate(None, None), Diff("Y", "Y")], "gate column 1 holds no device"),
    ([Diff("VPWR", "VGND"), Gate("MN0", "MP0"), Diff("Y", "Y")], "VPWR can't be contacted in the nfet row"),
    ([Diff("VGND", "VPWR"), Gate("MN0", "MP0"), Break(), Diff("Y", "Y")], "a break must follow a contact column"),
    ([Diff("VGND", "VPWR"), Gate("MN0", "MP0"), Diff("Y", None)], "MP0: the contact column beside it has no pfet"),
])
def test_refused_column_plans(columns, message):
    devices, _ = inverter("0", "A", "Y", 1, 0.42, 0.84)
    cell = Cell("undel__probe", [Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES, devices, columns)
    with pytest.raises(LayoutRefused, match=message):
        make_plan(cell, TECH)


@pytest.mark.xfail(strict=True, reason="the draft divider in tests/cases does not route yet, see "
                                       "test_route.py::test_divider_terminal_list_routes")
def test_divider_draft_is_drawn():
    cell = load_cell(Path(__file__).resolve().parent / "cases" / "div2_columns.py")
    assert draw(cell, TECH).top_level()[0].name == "undel__div2_1"


@pytest.mark.parametrize("length", [0.265, 0.27, 0.275])
def test_stack_pad_sits_on_its_first_gate(length):
    # the pad's poly joins the gate line, and its contact keeps its enclosure on either side
    one, one_columns = inverter("0", "A", "B", 1, 0.42, 0.84)
    two, two_columns = stacked_inverter("1", "B", "Y", 2, 0.42, 0.84, length, "pfet")
    plan = make_plan(probe(one + two, one_columns + [Break()] + two_columns), TECH)
    pad = next(pad for pad in plan.pads if pad.net == "B")
    gate = plan.columns[pad.host]
    assert gate.is_gate and pad.host == min(pad.gates)
    x = pad_x(plan.columns, pad)
    half = RULES["licon_size"] / 2 + RULES["licon_poly_enclosure"]
    poly0, poly1 = min(x - half, gate.x - length / 2), max(x + half, gate.x + length / 2)
    assert x - RULES["licon_size"] / 2 - poly0 >= RULES["licon_poly_enclosure"] - 1e-9
    assert poly1 - x - RULES["licon_size"] / 2 >= RULES["licon_poly_enclosure"] - 1e-9
    assert abs(round(x / 0.005) * 0.005 - x) < 1e-9


# ------------------------------------------------------------------------------
# Edge band
# ------------------------------------------------------------------------------

LOGIC_CELLS = ["undel__inv_2", "undel__clkbuf_4", "undel__dly2_1", "undel__dly4_1", "undel__div2_1"]


def library_plan(name):
    from undel import cells
    from undel.cell import load_sizes
    return make_plan(cells.get(name).resolve(load_sizes(name)), TECH)


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_li1_keeps_its_whole_spacing_from_the_sides(name):
    plan = library_plan(name)
    edges = [(column.x + feature.x0, column.x + feature.x1)
             for column in plan.columns for feature in column.features if feature.layer == "li1"]
    edges += [(x0, x1) for x0, x1, *_ in plan.extensions]
    assert min(x0 for x0, _ in edges) >= RULES["li1_space"] - 1e-9
    assert max(x1 for _, x1 in edges) <= plan.width - RULES["li1_space"] + 1e-9


def test_pin_pad_leaves_the_outer_column():
    # undel__inv_2's input takes the rail column between its fingers and
    # reaches the track at 1.2 um, and no site is added
    plan = library_plan("undel__inv_2")
    pad = next(pad for pad in plan.pads if pad.net == "A")
    assert pad.host == 4 and plan.width == pytest.approx(1.92)
    assert plan.columns[0].x == pytest.approx(0.26)
    assert any(x0 <= 1.2 - 0.085 + 1e-9 and x1 >= 1.2 + 0.085 - 1e-9
               for x0, x1, net, *_ in plan.extensions if net == "A")


def test_inner_net_pad_may_stay_on_an_outer_column():
    plan = library_plan("undel__clkbuf_4")
    assert next(pad.host for pad in plan.pads if pad.net == "net_a_b") == len(plan.columns) - 1


def test_reach_cut_back_to_the_next_track():
    # a reach held a whole pitch would put undel__dly2_1 in 12 sites
    plan = library_plan("undel__dly2_1")
    assert plan.width == pytest.approx(5.28)
    x0, x1 = next((x0, x1) for x0, x1, net, *_ in plan.extensions if net == "X")
    assert x1 == pytest.approx(4.56 + 0.085)


def test_margin_only_where_a_pin_has_no_track():
    # three pins over three sites leave one free track, so the probe NAND
    # takes an empty site at each side
    plan = make_plan(nand(), TECH)
    assert plan.columns[0].x == pytest.approx(0.26 + TECH.site_width)
    assert plan.width == pytest.approx(2.4)


def test_margin_keeps_hvtp_out_of_the_band():
    from undel.cells.stages import stacked_inverter
    devices, columns = stacked_inverter("0", "A", "Y", 2, 0.42, 0.84, 0.5, "pfet_hvt")
    plan = make_plan(probe(devices, columns), TECH)
    keep = RULES["hvtp_space"]
    assert plan.hvtp and all(x0 >= keep - 1e-9 and x1 <= plan.width - keep + 1e-9 for x0, _, x1, _ in plan.hvtp)
    assert plan.width == pytest.approx(3.36)

