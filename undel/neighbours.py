# ------------------------------------------------------------------------------
# neighbours.py
# hs cells that come closest to the edge band
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from undel.files import write_atomic
from undel.layout.band import BAND_LAYERS, RULE_NAMES, reach
from undel.tech import TechError, load_tech, platform_dir

# Side-by-side junctions an ordinary sign-off run lays
JUNCTION_LIMIT = 500

# Distances are measured up to this many times the rule, so that edges that
# pass are ranked as well as edges that fail
PROBE = 2.0

# Far enough past a side to hold the n-well overhang, um
OUTSIDE = 1.0

HS_PREFIX = "sky130_fd_sc_hs__"
DBU = 0.001


class NeighbourError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str          # the kit's name, npc.1
    layer: str
    kind: str          # width or space
    value: float


@dataclass(frozen=True)
class Choice:
    rule: Rule
    cell: str
    side: str
    distance: float
    profile: str


def rules_of(tech) -> list[Rule]:
    found = []
    for layer, keys in BAND_LAYERS.items():
        for kind, key, name in zip(("width", "space"), keys, RULE_NAMES[layer]):
            found.append(Rule(name, layer, kind, tech.rules[key]))
    return found


def junctions(cells: int, neighbours: int) -> int:
    """Side-by-side junctions of a run: every pair of row cells in both
    flips, and each row cell beside each neighbour on both sides."""
    return 2 * cells * cells + cells * (4 * neighbours + 1)


# ------------------------------------------------------------------------------
# Platform files
# ------------------------------------------------------------------------------

def core_cells(lef: Path) -> dict[str, float]:
    """Width of every hs macro of class CORE, from the cell LEF."""
    try:
        text = lef.read_text()
    except OSError as error:
        raise NeighbourError(f"{lef}: can't be read ({error.strerror})") from None
    found = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        kind = re.search(r"^\s*CLASS\s+([A-Z ]+?)\s*;", body, re.M)
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
        if kind is None or size is None:
            raise NeighbourError(f"{lef}: macro {name} has no CLASS or SIZE")
        if kind.group(1).split()[0] == "CORE" and name.startswith(HS_PREFIX):
            found[name] = float(size.group(1))
    if not found:
        raise NeighbourError(f"{lef}: no hs core cell")
    return found


def read_layout(path: Path) -> db.Layout:
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "unreadable"
        raise NeighbourError(f"{path}: can't be read as GDS ({first})") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise NeighbourError(f"{path}: database unit {layout.dbu:g} um, not {DBU:g} um")
    return layout


def units(value: float) -> int:
    return round(value / DBU)


def side_region(layout: db.Layout, cell, layer: tuple[int, int], width: float,
                side: str, depth: float, facing: str) -> db.Region:
    """One layer within depth of one side, moved so that the side lies on
    x = 0 and the cell on the facing side of it (left or right)."""
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    if side == "right":
        shapes.transform(db.Trans(db.Trans.M90, db.Vector(units(width), 0)))
    window = db.Region(db.Box(-units(OUTSIDE), -units(OUTSIDE), units(depth), units(5.0)))
    shapes &= window
    if facing == "left":
        shapes.transform(db.Trans(db.Trans.M90, db.Vector(0, 0)))
    return shapes


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def origin(edge: db.Edge, hs_edges: db.Edges, undel_edges: db.Edges) -> str:
    """Whose outline a merged edge lies on: hs, undel or shared by both."""
    alone = db.Edges([edge])
    on_hs = not (alone & hs_edges).is_empty()
    on_undel = not (alone & undel_edges).is_empty()
    if on_hs and on_undel:
        return "shared"
    return "hs" if on_hs else "undel" if on_undel else "none"


def measure(undel: db.Region, hs: db.Region, rule: Rule, depth: float) -> float | None:
    """Least width or space that the junction leaves on one layer, or None
    when no edge pair across it comes within the probe distance."""
    joined = (undel + hs).merged()
    limit = units(PROBE * rule.value)
    if rule.kind == "width":
        pairs = joined.width_check(limit)
    else:
        pairs = joined.space_check(limit)
    cut = units(depth)
    hs_edges, undel_edges = hs.edges(), undel.edges()
    least = None
    for pair in pairs.each():
        edges = (pair.first, pair.second)
        # a window's own cut is not an edge of either layout
        if any(edge.dx() == 0 and abs(edge.p1.x) == cut for edge in edges):
            continue

        # A pair on one cell's outline alone is that cell's own, and a pair
        # on outlines both cells share, such as the rails, is the same
        # beside any neighbour
        kinds = sorted(origin(edge, hs_edges, undel_edges) for edge in edges)
        if kinds not in (["hs", "undel"], ["hs", "shared"], ["shared", "undel"]):
            continue
        distance = round(pair.distance() * DBU, 4)
        if least is None or distance < least:
            least = distance
    return least


def undel_profiles(paths: list[Path], tech) -> dict[str, dict[str, db.Region]]:
    """Distinct edge profiles of the Undel row cells, each facing right."""
    profiles, seen = {}, []
    for path in paths:
        layout = read_layout(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise NeighbourError(f"{path}: {len(tops)} top cells, not one")
        cell = tops[0]
        outline = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers["areaid_sc"]))).bbox()
        if outline.empty():
            raise NeighbourError(f"{path}: no areaid.sc outline")
        width = outline.width() * DBU
        for side in ("left", "right"):
            shapes = {layer: side_region(layout, cell, tech.layers[layer], width, side,
                                         reach(tech, layer), "right")
                      for layer in BAND_LAYERS}
            if any(all((shapes[layer] ^ other[layer]).is_empty() for layer in BAND_LAYERS)
                   for other in seen):
                continue
            seen.append(shapes)
            profiles[f"{cell.name} {side} side"] = shapes
    if not profiles:
        raise NeighbourError("no Undel layout given")
    return profiles


def choose(profiles, hs_layout: db.Layout, hs_cells: dict[str, float], tech) -> list[Choice]:
    """For each rule and profile, the hs edge that leaves the least distance.

    Ties go to the cell whose name sorts first. A distance under the rule
    stops the search with the first such edge and the count of all of them.
    """
    best: dict[tuple, Choice] = {}
    breaches = []
    rules = rules_of(tech)
    for name in sorted(hs_cells):
        cell = hs_layout.cell(name)
        if cell is None:
            raise NeighbourError(f"{name} is in the hs LEF but not in the hs GDS")
        for side in ("left", "right"):
            hs = {layer: side_region(hs_layout, cell, tech.layers[layer], hs_cells[name], side,
                                     reach(tech, layer), "left")
                  for layer in BAND_LAYERS}
            for label, undel in profiles.items():
                for rule in rules:
                    distance = measure(undel[rule.layer], hs[rule.layer], rule, reach(tech, rule.layer))
                    if distance is None:
                        continue
                    choice = Choice(rule, name, side, distance, label)
                    if distance < rule.value - 1e-9:
                        breaches.append(choice)
                    key = (rule.name, label)
                    if key not in best or distance < best[key].distance - 1e-9:
                        best[key] = choice
    if breaches:
        first = breaches[0]
        raise NeighbourError(
            f"{first.rule.name}: {first.cell} {first.side} side leaves {first.distance:g} um "
            f"against the {first.profile}, under {first.rule.value:g} um "
            f"({len(breaches)} such edges in all)")
    return [best[key] for key in sorted(best)]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(choices: list[Choice], cells: int) -> str:
    names = sorted({choice.cell for choice in choices})
    count = junctions(cells, len(names))
    lines = [
        "# " + "-" * 78,
        "# abuts.toml",
        "# hs neighbours of the abutment check",
        "# " + "-" * 78,
        "",
        "# Generated by undel.neighbours from the platform's hs GDS and LEF, do not edit.",
        "# Each cell leaves the least width or space of one rule across a junction",
        "# with an Undel edge:",
        "#",
    ]
    rule_width = max(len(choice.rule.name) for choice in choices) if choices else 0
    cell_width = max(len(choice.cell) for choice in choices) if choices else 0
    for choice in choices:
        lines.append(f"#   {choice.rule.name:<{rule_width}}  {choice.cell:<{cell_width}}  "
                     f"{choice.side:<5} side  {choice.distance:.3f} um  against the {choice.profile}")
    lines += [
        "#",
        f"# A run lays 2 x {cells}^2 + {cells} x (4 x {len(names)} + 1) = {count} side-by-side junctions.",
        "",
        "[library]",
        "abuts = [",
    ]
    lines += [f'    "{name}",' for name in names]
    lines += ["]", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.neighbours")
    parser.add_argument("layouts", nargs="+", help="GDS of every Undel row cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tech", default="tech/sky130hs.toml")
    parser.add_argument("--gds", help="hs GDS, by default the platform's")
    parser.add_argument("--lef", help="hs cell LEF, by default the platform's")
    args = parser.parse_args(argv)

    try:
        tech = load_tech(args.tech)
        gds = Path(args.gds) if args.gds else platform_dir() / tech.platform["gds"]
        lef = Path(args.lef) if args.lef else platform_dir() / tech.platform["cell_lef"]
        hs_cells = core_cells(lef)
        profiles = undel_profiles([Path(path) for path in args.layouts], tech)
        choices = choose(profiles, read_layout(gds), hs_cells, tech)
        cells = len(args.layouts)
        count = junctions(cells, len({choice.cell for choice in choices}))
        if count > JUNCTION_LIMIT:
            raise NeighbourError(f"{len({c.cell for c in choices})} neighbours and {cells} row cells "
                                 f"give {count} junctions, over the {JUNCTION_LIMIT} a run lays")
        write_atomic(Path(args.out), render(choices, cells))
    except (NeighbourError, TechError) as error:
        print(f"undel.neighbours: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
