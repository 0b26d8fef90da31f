# ------------------------------------------------------------------------------
# gdstk_backend.py
# Row-template layout painted with gdstk
# ------------------------------------------------------------------------------

from __future__ import annotations

import gdstk

from undel.cell import Cell
from undel.layout import LayoutRefused
from undel.layout.band import band_difference, band_shapes, reach
from undel.layout.plan import (BAND, LOWER, MAIN, NDIFF_BOTTOM, NPC_BAND, UPPER, Plan,
                               contact_stack, crossings, is_split, li1_tracks, make_plan, pad_x,
                               pin_shapes, reached, signal_tracks, snap, track_y)
from undel.layout.route import ChannelRequest, RouteRefused, Rules, route

# Plans tried while the router asks for branch channels, beyond the first
CHANNEL_ROUNDS = 8


class Canvas:
    def __init__(self, cell_name: str, tech):
        self.tech = tech
        self.cell = gdstk.Cell(cell_name)

    def rect(self, layer: str, x0, y0, x1, y1):
        number, datatype = self.tech.layers[layer]
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutRefused(f"{self.cell.name}: empty {layer} rectangle")
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def label(self, layer: str, text: str, x, y):
        number, datatype = self.tech.layers[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


# ------------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------------

def draw_template(canvas: Canvas, width: float, tech, implants=True):
    height = tech.row_height
    rules = tech.rules
    rail = tech.rail_width_met1 / 2
    li_rail = tech.rail_width_li1 / 2

    canvas.rect("areaid_sc", 0, 0, width, height)
    canvas.rect("prboundary", 0, 0, width, height)
    canvas.rect("nwell", -tech.nwell_overhang, tech.nwell_bottom,
                width + tech.nwell_overhang, tech.nwell_top)
    if implants:
        canvas.rect("nsdm", 0, -tech.nwell_overhang, width, tech.implant_split)
        canvas.rect("psdm", 0, tech.implant_split, width, tech.nwell_top)

    # rails with mcon on every site
    for y in (0.0, height):
        canvas.rect("met1", 0, y - rail, width, y + rail)
        canvas.rect("li1", 0, y - li_rail, width, y + li_rail)
        half = rules["mcon_size"] / 2
        for site in range(round(width / tech.site_width)):
            x = (site + 0.5) * tech.site_width
            canvas.rect("mcon", x - half, y - half, x + half, y + half)

    canvas.rect("met1_pin", 0, -rail, width, rail)
    canvas.label("met1_label", "VGND", width / 2, 0)
    canvas.rect("met1_pin", 0, height - rail, width, height + rail)
    canvas.label("met1_label", "VPWR", width / 2, height)


def label_bodies(canvas: Canvas, width: float, tech):
    canvas.rect("nwell_pin", 0, tech.nwell_bottom, width, tech.row_height)
    canvas.label("nwell_label", "VPB", width / 2, (tech.nwell_bottom + tech.row_height) / 2)
    canvas.rect("pwell_pin", 0, 0, width, tech.implant_split)
    canvas.label("pwell_label", "VNB", width / 2, tech.implant_split / 2)


# ------------------------------------------------------------------------------
# Straps and routes
# ------------------------------------------------------------------------------

def strap_shapes(plan: Plan, tech) -> list[tuple]:
    """met1 and mcon of each strapped rail column: (layer, x0, y0, x1, y1)."""
    rules = tech.rules
    half = rules["mcon_size"] / 2
    side = half + rules["met1_mcon_enclosure"]
    end = rules["met1_mcon_enclosure_end"]
    pitch = rules["mcon_size"] + rules["mcon_space"]
    first = half + rules["mcon_space"]
    shapes = []
    for index, row in plan.straps:
        column = plan.columns[index]
        net = column.nets[row]
        y0, y1 = next((y0, y1) for strip_net, y0, y1 in column.strips if strip_net == net)
        if row == "n":
            tops = [first + rules["mcon_size"] + i * pitch for i in range(8)]
            places = [(top - rules["mcon_size"], top) for top in tops if top <= y1 + 1e-9]
            metal = (0.0, places[-1][1] + end) if places else None
        else:
            bottoms = [tech.row_height - first - rules["mcon_size"] - i * pitch for i in range(8)]
            places = [(bottom, bottom + rules["mcon_size"]) for bottom in bottoms if bottom >= y0 - 1e-9]
            metal = (places[-1][0] - end, tech.row_height) if places else None
        if not places:
            raise LayoutRefused(f"{plan.cell.name}: no room for a strap mcon in column {index}")
        for m0, m1 in places:
            shapes.append(("mcon", column.x - half, m0, column.x + half, m1))
        shapes.append(("met1", column.x - side, metal[0], column.x + side, metal[1]))
    return shapes


def track_spans(shapes: list[tuple], tech) -> list[tuple]:
    """met1 tracks that fixed met1 shapes cover: (track, x0, x1, net)."""
    half = tech.rules["mcon_size"] / 2 + tech.rules["met1_mcon_enclosure"]
    gap = tech.rules["met1_space"]
    spans = []
    for layer, x0, y0, x1, y1 in shapes:
        if layer != "met1":
            continue
        for index in signal_tracks(tech):
            y = track_y(tech, index)
            if y0 < y + half + gap - 1e-9 and y1 > y - half - gap + 1e-9:
                spans.append((index, round(x0, 4), round(x1, 4), "rail"))
    return spans


def route_rules(tech) -> Rules:
    rules = tech.rules
    end = rules["mcon_size"] / 2 + rules["met1_mcon_enclosure_end"]
    return Rules(li1_gap=rules["li1_space"], met1_gap=rules["met1_space"], met1_end=end,
                 access=end + rules["met1_space"])


def routed_plan(cell: Cell, tech):
    """Plan and route, opening branch channels for as long as the router asks."""
    channels = set()
    for _ in range(CHANNEL_ROUNDS + 1):
        plan = make_plan(cell, tech, channels)
        straps = strap_shapes(plan, tech)
        shapes = pin_shapes(cell, plan.columns, plan.pads, plan.extensions)
        pins = {net: crossings(places, tech, plan.width) for net, places in shapes.items()}
        try:
            trunks = route(plan.terminals, plan.band, pins, signal_tracks(tech),
                           reached(tech, *BAND), li1_tracks(tech, plan.width), route_rules(tech),
                           track_spans(straps, tech), tech.rules["mcon_size"] / 2)
        except ChannelRequest as request:
            fresh = set(request.keys) - channels
            if not fresh:
                raise LayoutRefused(f"{cell.name}: {request}") from None
            channels |= fresh
            continue
        except RouteRefused as error:
            raise LayoutRefused(f"{cell.name}: {error}") from None
        return plan, trunks, straps, shapes
    raise LayoutRefused(f"{cell.name}: still asking for branch channels after {CHANNEL_ROUNDS} plans")


# ------------------------------------------------------------------------------
# Logic cell
# ------------------------------------------------------------------------------

def draw_logic(cell: Cell, tech) -> gdstk.Library:
    rules = tech.rules
    plan, trunks, straps, pin_li1 = routed_plan(cell, tech)
    columns, width = plan.columns, plan.width
    canvas = Canvas(cell.name, tech)
    draw_template(canvas, width, tech)
    label_bodies(canvas, width, tech)

    half = rules["licon_size"] / 2
    li_half = rules["li1_width"] / 2
    poly_half = half + rules["licon_poly_enclosure"]
    endcap = rules["poly_endcap"]
    mcon_half = rules["mcon_size"] / 2

    for rect in plan.diffusion:
        canvas.rect("diff", *rect)
    for rect in plan.hvtp:
        canvas.rect("hvtp", *rect)

    # gate lines
    pads_at = {}
    for pad in plan.pads:
        for index in pad.gates:
            pads_at.setdefault(index, []).append(pad)
    for column in columns:
        if not column.is_gate:
            continue
        gate0, gate1 = column.x - column.length / 2, column.x + column.length / 2
        if len(column.devices) == 2 and not is_split(column):
            canvas.rect("poly", gate0, NDIFF_BOTTOM - endcap, gate1, column.top["p"] + endcap)
            continue
        for row, device in column.devices.items():
            pad = next(pad for pad in pads_at[column.index]
                       if not is_split(column) or pad.row is (LOWER if row == "n" else UPPER))
            if row == "n":
                canvas.rect("poly", gate0, NDIFF_BOTTOM - endcap, gate1, pad.row.poly[1])
            else:
                canvas.rect("poly", gate0, pad.row.poly[0], gate1, column.top["p"] + endcap)

    # pads, and the bar that joins a group's gates to its pad
    npc = [NPC_BAND]
    for pad in plan.pads:
        x = pad_x(columns, pad)
        row = pad.row
        gates = [columns[index] for index in pad.gates]
        bar0 = min([x - poly_half] + [g.x - g.length / 2 for g in gates])
        bar1 = max([x + poly_half] + [g.x + g.length / 2 for g in gates])
        canvas.rect("poly", bar0, row.poly[0], bar1, row.poly[1])
        canvas.rect("licon", x - half, row.licon[0], x + half, row.licon[1])
        canvas.rect("li1", x - li_half, row.li1[0], x + li_half, row.li1[1])
        if row is not MAIN:
            npc.append((row.licon[0] - rules["npc_licon_enclosure"], row.licon[1] + rules["npc_licon_enclosure"],
                        x - half - rules["npc_licon_enclosure"], x + half + rules["npc_licon_enclosure"]))
    canvas.rect("npc", 0, NPC_BAND[0], width, NPC_BAND[1])
    for y0, y1, x0, x1 in edge_npc(cell.name, merged_npc(npc[1:], rules), width, tech):
        canvas.rect("npc", x0, y0, x1, y1)
    for x0, y0, x1, y1 in band_shapes(tech)["npc"]:
        canvas.rect("npc", x0, y0, x1, y1)
        canvas.rect("npc", width - x1, y0, width - x0, y1)
    check_npc_contacts(cell, plan, tech)

    # contact columns
    for column in columns:
        if column.is_gate:
            continue
        for y0, y1 in column.contacts.get("n", []) + column.contacts.get("p", []):
            canvas.rect("licon", column.x - half, y0, column.x + half, y1)
        for net, y0, y1 in column.strips:
            canvas.rect("li1", column.x - li_half, y0, column.x + li_half, y1)

    # pin extensions, trunks and branches
    for x0, x1, net, y0, y1 in plan.extensions:
        canvas.rect("li1", x0, y0, x1, y1)
    met1 = []
    for trunk in trunks:
        if trunk.layer == "li1":
            canvas.rect("li1", trunk.x0, BAND[0], trunk.x1, BAND[1])
            continue
        y = track_y(tech, trunk.track)
        enclosure = rules["met1_mcon_enclosure"]
        canvas.rect("met1", trunk.x0, y - mcon_half - enclosure, trunk.x1, y + mcon_half + enclosure)
        met1.append((trunk.x0, trunk.x1, trunk.track))
        for x in trunk.taps:
            canvas.rect("mcon", x - mcon_half, y - mcon_half, x + mcon_half, y + mcon_half)
            for pad in plan.pads:
                if pad.net == trunk.net and pad.channel and abs(pad_x(columns, pad) - x) < 1e-6:
                    low = min(pad.row.li1[0], y - mcon_half)
                    high = max(pad.row.li1[1], y + mcon_half)
                    canvas.rect("li1", x - li_half, low, x + li_half, high)
    for layer, x0, y0, x1, y1 in straps:
        canvas.rect(layer, x0, y0, x1, y1)

    # signal pins, each labelled at a crossing that no internal met1 covers
    blocked = met1 + [(x0, x1, track) for track, x0, x1, _ in track_spans(straps, tech)]
    access = route_rules(tech).access
    for port in cell.signal_ports:
        shapes = list(pin_li1[port.name])
        shapes += [(t.x0, BAND[0], t.x1, BAND[1]) for t in trunks if t.net == port.name and t.layer == "li1"]
        if not shapes:
            raise LayoutRefused(f"{cell.name}: port {port.name} has no pin shape")
        free = [(x, index) for x, index in crossings(shapes, tech, width)
                if not any(x0 < x + access and x1 > x - access and track == index
                           for x0, x1, track in blocked)]
        if not free:
            raise LayoutRefused(f"{cell.name}: pin {port.name} has no met1 track crossing free")
        for rect in shapes:
            canvas.rect("li1_pin", *rect)
        x, index = free[0]
        canvas.label("li1_label", port.name, x, track_y(tech, index))

    differences = band_difference(canvas.cell, tech, width)
    if differences:
        raise LayoutRefused(f"{cell.name}: the edge band differs in " + ", ".join(differences))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    return library


def edge_npc(name: str, pieces: list[tuple], width: float, tech) -> list[tuple]:
    """Split-pad npc near a side, run out to the band so that no gap is left."""
    rules = tech.rules
    bottom, top = rules["edge_npc_bottom"], rules["edge_npc_top"]
    near = reach(tech, "npc") + rules["npc_space"]
    joined = []
    for y0, y1, x0, x1 in pieces:
        if x0 < near - 1e-9 or x1 > width - near + 1e-9:
            if y0 < bottom - 1e-9 or y1 > top + 1e-9:
                raise LayoutRefused(f"{name}: npc of a pad at x = {x0:g} um leaves the edge band's npc")
            x0 = 0.0 if x0 < near - 1e-9 else x0
            x1 = width if x1 > width - near + 1e-9 else x1
        joined.append((y0, y1, x0, x1))
    return joined


def check_npc_contacts(cell: Cell, plan: Plan, tech) -> None:
    """Refuses a diffusion contact too near the edge band's npc (licon.4)."""
    rules = tech.rules
    half = rules["licon_size"] / 2
    space = rules["licon_npc_space"]
    depth = reach(tech, "npc")
    bottom, top = rules["edge_npc_bottom"], rules["edge_npc_top"]
    for column in plan.columns:
        if column.is_gate:
            continue
        if depth + space <= column.x - half + 1e-9 and column.x + half <= plan.width - depth - space + 1e-9:
            continue
        for y0, y1 in column.contacts.get("n", []) + column.contacts.get("p", []):
            if y1 > bottom - space + 1e-9 and y0 < top + space - 1e-9:
                raise LayoutRefused(f"{cell.name}: the diffusion contact at x = {column.x:g} um, "
                                    f"y = {y0:g} um is under {space:g} um from the edge band's npc")


def merged_npc(pieces: list[tuple], rules) -> list[tuple]:
    """npc pieces of split pads, merged where a gap would be under the npc spacing."""
    space = rules.get("npc_space", 0.27)
    merged = []
    for piece in sorted(pieces, key=lambda item: (item[0], item[2])):
        if merged and merged[-1][0] == piece[0] and piece[2] - merged[-1][3] < space - 1e-9:
            last = merged[-1]
            merged[-1] = (last[0], last[1], last[2], max(last[3], piece[3]))
        else:
            merged.append(piece)
    return merged


# ------------------------------------------------------------------------------
# Tap cell
# ------------------------------------------------------------------------------

# Tap islands, um from the cell's bottom edge
PTAP = (0.33, 1.04)
NTAP = (2.24, 3.00)


def draw_tap(cell: Cell, tech) -> gdstk.Library:
    rules = tech.rules
    width = tech.site_width
    canvas = Canvas(cell.name, tech)
    draw_template(canvas, width, tech, implants=False)

    size = rules["licon_size"]
    half = size / 2
    x = width / 2
    split = tech.implant_split
    island = rules["implant_diff_enclosure"]
    inset = rules["licon_tap_enclosure_end"]

    # p tap to VGND, n tap to VPWR
    for (y0, y1), implant, net_y in ((PTAP, "psdm", 0.0), (NTAP, "nsdm", tech.row_height)):
        canvas.rect("tap", x - half, y0, x + half, y1)
        contacts = contact_stack(y0 + inset, y1 - inset, size, rules["licon_space"])
        if not contacts:
            raise LayoutRefused(f"{cell.name}: no room for a tap contact")
        for c0, c1 in contacts:
            canvas.rect("licon", x - half, c0, x + half, c1)
        canvas.rect(implant, 0, y0 - island, width, y1 + island)
        if net_y == 0.0:
            canvas.rect("li1", x - half, 0, x + half, contacts[-1][1] + rules["li1_licon_enclosure_end"])
        else:
            canvas.rect("li1", x - half, contacts[0][0] - rules["li1_licon_enclosure_end"], x + half, net_y)

    # implant bands that meet the neighbours' at the cell's top and bottom
    canvas.rect("nsdm", 0, -tech.nwell_overhang, width, PTAP[0] - island)
    canvas.rect("psdm", 0, NTAP[1] + island, width, tech.nwell_top)
    space = rules["implant_space"]
    if PTAP[1] + island > split - space + 1e-9 or NTAP[0] - island < split + space - 1e-9:
        raise LayoutRefused(f"{cell.name}: tap implants too near the neighbours' implant split")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    return library


def draw(cell: Cell, tech) -> gdstk.Library:
    if cell.role == "tap":
        return draw_tap(cell, tech)
    if cell.role == "logic":
        return draw_logic(cell, tech)
    raise LayoutRefused(f"{cell.name}: role {cell.role!r} is not drawn by gdstk")
