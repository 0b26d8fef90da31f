# ------------------------------------------------------------------------------
# test_edge_band.py
# One edge band in every row cell and flip
# ------------------------------------------------------------------------------

import functools

import gdstk
import pytest

from undel import cells
from undel.cell import load_sizes
from undel.layout import LayoutRefused, draw
from undel.layout.band import BAND_LAYERS, band_difference, band_shapes, reach
from undel.layout.plan import make_plan
from undel.layout import gdstk_backend
from undel.tech import load_tech

TECH = load_tech()
LOGIC = ["undel__inv_2", "undel__clkbuf_4", "undel__dly2_1", "undel__dly4_1", "undel__div2_1"]


@functools.cache
def drawing(name):
    library = draw(cells.get(name).resolve(load_sizes(name)), TECH)
    cell = library.top_level()[0]
    areaid = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == TECH.layers["areaid_sc"]]
    (x0, _), (x1, _) = areaid[0].bounding_box()
    return cell, round(x1 - x0, 4)


def drawn(name):
    """A copy of the cell's drawing, which a test may add to."""
    cell, width = drawing(name)
    return cell.copy(cell.name), width


def flipped(cell: gdstk.Cell, width: float) -> gdstk.Cell:
    """The cell as placed flipped about its vertical centre (FN)."""
    copy = cell.copy(f"{cell.name}_fn")
    for polygon in copy.polygons:
        polygon.mirror((width / 2, 0), (width / 2, 1))
    return copy


# ==============================================================================
# Every logic cell
# ==============================================================================

# A row flipped about the horizontal axis turns every cell in it over alike,
# so the junctions of N and FN cover those of FS and S
@pytest.mark.parametrize("flip", ["N", "FN"])
@pytest.mark.parametrize("name", LOGIC)
def test_logic_cell_draws_the_band(name, flip):
    cell, width = drawn(name)
    if flip == "FN":
        cell = flipped(cell, width)
    assert band_difference(cell, TECH, width) == []


def test_bands_of_two_cells_are_identical():
    # both cells' sides, cut to the band's reach and laid on one another
    first, first_width = drawn("undel__inv_2")
    second, second_width = drawn("undel__div2_1")
    for layer in BAND_LAYERS:
        number, datatype = TECH.layers[layer]
        window = gdstk.rectangle((-1, -1), (reach(TECH, layer), TECH.row_height + 1))
        pieces = []
        for cell, width in ((first, first_width), (second, second_width)):
            for side in ("left", "right"):
                polygons = cell.get_polygons(layer=number, datatype=datatype)
                if side == "right":
                    for polygon in polygons:
                        polygon.mirror((width / 2, 0), (width / 2, 1))
                pieces.append(gdstk.boolean(polygons, window, "and"))
        for other in pieces[1:]:
            assert sum(p.area() for p in gdstk.boolean(pieces[0], other, "xor")) < 1e-6, layer


@pytest.mark.xfail(strict=True, reason="a tap of one site holds its tap implants and li1 inside the band's reach")
def test_tap_draws_the_band():
    cell, width = drawn("undel__tap_1")
    assert band_difference(cell, TECH, width) == []


# ==============================================================================
# The check that compares a drawing with the band
# ==============================================================================

@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer, rect", [
    ("npc", (0.0, 2.2, 0.27, 2.6)),
    ("li1", (0.16, 1.0, 0.4, 1.4)),
    ("hvtp", (0.37, 2.0, 1.0, 3.0)),
    ("psdm", (0.0, 1.0, 0.3, 1.66)),
])
def test_extra_shape_in_the_band_is_found(side, layer, rect):
    cell, width = drawn("undel__inv_2")
    x0, y0, x1, y1 = rect
    if side == "right":
        x0, x1 = width - x1, width - x0
    number, datatype = TECH.layers[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    assert band_difference(cell, TECH, width) == [f"{layer} at the {side} side"]


def test_shape_just_past_the_reach_is_not_the_band():
    cell, width = drawn("undel__inv_2")
    number, datatype = TECH.layers["li1"]
    cell.add(gdstk.rectangle((TECH.rules["li1_space"], 1.0), (0.5, 1.4), layer=number, datatype=datatype))
    assert band_difference(cell, TECH, width) == []


def test_missing_band_npc_is_found():
    cell, width = drawn("undel__inv_2")
    number, datatype = TECH.layers["npc"]
    rest = [p for p in cell.polygons if (p.layer, p.datatype) != (number, datatype)]
    npc = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)],
                        gdstk.rectangle((width - 0.1, -1), (width + 1, 5)), "not", layer=number, datatype=datatype)
    bare = gdstk.Cell("bare")
    bare.add(*rest, *npc)
    assert band_difference(bare, TECH, width) == ["npc at the right side"]


def test_band_npc_holds_the_split_pad_rows():
    bottom, top = TECH.rules["edge_npc_bottom"], TECH.rules["edge_npc_top"]
    enclosure = TECH.rules["npc_licon_enclosure"]
    assert bottom <= gdstk_backend.LOWER.licon[0] - enclosure + 1e-9
    assert top >= gdstk_backend.UPPER.licon[1] + enclosure - 1e-9
    assert band_shapes(TECH)["npc"] == [(0.0, bottom, TECH.rules["npc_space"], top)]


# ==============================================================================
# Refusals
# ==============================================================================

def test_contact_under_the_band_npc_is_refused(monkeypatch):
    # Pulls the band's npc down onto the n contacts of undel__inv_2's outer column
    plan = make_plan(cells.get("undel__inv_2").resolve(load_sizes("undel__inv_2")), TECH)
    top = max(y1 for y0, y1 in plan.columns[0].contacts["n"])
    rules = dict(TECH.rules, edge_npc_bottom=round(top + TECH.rules["licon_npc_space"] - 0.005, 3))
    tech = type(TECH)(**{**TECH.__dict__, "rules": rules})
    with pytest.raises(LayoutRefused, match="under 0.09 um from the edge band's npc"):
        gdstk_backend.check_npc_contacts(plan.cell, plan, tech)

    rules["edge_npc_bottom"] = round(top + TECH.rules["licon_npc_space"], 3)
    gdstk_backend.check_npc_contacts(plan.cell, plan, tech)


@pytest.mark.parametrize("piece, expected", [
    ((0.94, 1.31, 0.53, 0.9), (0.94, 1.31, 0.0, 0.9)),
    ((1.56, 1.93, 1.5, 2.345), (1.56, 1.93, 1.5, 2.88)),
    ((0.94, 1.31, 0.54, 0.9), (0.94, 1.31, 0.54, 0.9)),
])
def test_pad_npc_near_a_side_runs_out_to_the_band(piece, expected):
    # a piece that starts under 0.27 + 0.27 um from a side is joined to the band
    assert gdstk_backend.edge_npc("undel__probe", [piece], 2.88, TECH) == [expected]


def test_pad_npc_outside_the_band_near_a_side_is_refused():
    with pytest.raises(LayoutRefused, match="undel__probe: npc of a pad at x = 0.3 um leaves"):
        gdstk_backend.edge_npc("undel__probe", [(0.9, 1.31, 0.3, 0.8)], 2.88, TECH)
