# ------------------------------------------------------------------------------
# band.py
# Edge band shared by every logic cell
# ------------------------------------------------------------------------------

from __future__ import annotations

import gdstk

# Layers of the band, each with the rules that reach across a junction
BAND_LAYERS = {
    "nwell": ("nwell_width", "nwell_space"),
    "nsdm":  ("implant_width", "implant_space"),
    "psdm":  ("implant_width", "implant_space"),
    "npc":   ("npc_width", "npc_space"),
    "hvtp":  ("hvtp_width", "hvtp_space"),
    "li1":   ("li1_width", "li1_space"),
}

# The kit's names of those rules, width first
RULE_NAMES = {
    "nwell": ("nwell.1", "nwell.2a"),
    "nsdm":  ("nsdm.2", "nsdm.1"),
    "psdm":  ("psdm.2", "psdm.1"),
    "npc":   ("npc.1", "npc.2"),
    "hvtp":  ("hvtp.1", "hvtp.2"),
    "li1":   ("li.1", "li.3"),
}

# Far enough past the side to hold the n-well overhang
OUTSIDE = 1.0


def reach(tech, layer: str) -> float:
    """How far from a side edge the band fixes a layer: its largest rule."""
    return max(tech.rules[name] for name in BAND_LAYERS[layer])


def band_shapes(tech) -> dict[str, list[tuple]]:
    """The band at a left side edge, as rectangles (x0, y0, x1, y1) per layer."""
    rules = tech.rules
    height = tech.row_height
    li_rail = tech.rail_width_li1 / 2
    found = {layer: [] for layer in BAND_LAYERS}
    found["nwell"].append((-tech.nwell_overhang, tech.nwell_bottom, reach(tech, "nwell"), tech.nwell_top))
    found["nsdm"].append((0.0, -tech.nwell_overhang, reach(tech, "nsdm"), tech.implant_split))
    found["psdm"].append((0.0, tech.implant_split, reach(tech, "psdm"), tech.nwell_top))
    found["npc"].append((0.0, rules["edge_npc_bottom"], reach(tech, "npc"), rules["edge_npc_top"]))
    for y in (0.0, height):
        found["li1"].append((0.0, y - li_rail, reach(tech, "li1"), y + li_rail))
    return found


def side_shapes(cell: gdstk.Cell, tech, layer: str, width: float, side: str) -> list[gdstk.Polygon]:
    """A cell's shapes on one layer within the band's reach of one side.

    The right side is mirrored onto the left, so both sides of every cell
    compare with one band.
    """
    number, datatype = tech.layers[layer]
    depth = reach(tech, layer)
    polygons = [polygon for polygon in cell.get_polygons(layer=number, datatype=datatype)]
    if side == "right":
        for polygon in polygons:
            polygon.mirror((width / 2, 0.0), (width / 2, 1.0))
    window = gdstk.rectangle((-OUTSIDE, -OUTSIDE), (depth, tech.row_height + OUTSIDE))
    return gdstk.boolean(polygons, window, "and") if polygons else []


def band_difference(cell: gdstk.Cell, tech, width: float) -> list[str]:
    """Layer and side of every place where a cell's edge leaves the band."""
    differences = []
    reference = band_shapes(tech)
    for layer in BAND_LAYERS:
        expected = [gdstk.rectangle(rect[:2], rect[2:]) for rect in reference[layer]]
        for side in ("left", "right"):
            drawn = side_shapes(cell, tech, layer, width, side)
            extra = gdstk.boolean(drawn, expected, "not") if drawn else []
            missing = gdstk.boolean(expected, drawn, "not") if expected else []
            if any(polygon.area() > 1e-6 for polygon in extra + missing):
                differences.append(f"{layer} at the {side} side")
    return differences
