# ------------------------------------------------------------------------------
# gdstk_backend.py
# Row-template layout drawn with gdstk
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from undel.cell import Break, Cell, Diff, Gate
from undel.layout import LayoutRefused

GRID = 0.005

# Vertical plan of a logic cell, um from the cell's bottom edge
NDIFF_BOTTOM  = 0.275
PDIFF_TOP     = 3.055
POLY_CONTACT  = (1.32, 1.49)
POLY_PAD      = (1.24, 1.57)
LI_PAD        = (1.21, 1.57)
PIN_PAD       = (1.21, 1.75)
LI_LINK       = (1.32, 1.49)
NPC_BAND      = (1.22, 1.59)
RAIL_STUB_TOP = 0.96
RAIL_STUB_BOTTOM = 1.82
EDGE_CONTACT  = 0.26
EDGE_POLY     = 0.105


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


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
# Column plan
# ------------------------------------------------------------------------------

@dataclass
class Run:
    diffs: list = field(default_factory=list)   # indices into the column plan
    gates: list = field(default_factory=list)
    wn: float | None = None
    wp: float | None = None
    pfet_kinds: set = field(default_factory=set)


@dataclass
class Placed:
    column: object
    x: float = 0.0
    length: float = 0.0
    run: int = 0


def plan_columns(cell: Cell) -> tuple[list[Placed], list[Run]]:
    columns = cell.columns
    if not columns or not isinstance(columns[0], Diff) or not isinstance(columns[-1], Diff):
        raise LayoutRefused(f"{cell.name}: columns must start and end with a contact column")

    placed, runs = [], [Run()]
    previous = None
    for column in columns:
        if isinstance(column, Break):
            if not isinstance(previous, Diff):
                raise LayoutRefused(f"{cell.name}: a break must follow a contact column")
            runs.append(Run())
        elif isinstance(column, Gate):
            if isinstance(previous, Break):
                raise LayoutRefused(f"{cell.name}: a gate must follow a contact column or a gate")
            placed.append(Placed(column, run=len(runs) - 1))
            runs[-1].gates.append(len(placed) - 1)
        elif isinstance(column, Diff):
            if isinstance(previous, Diff):
                raise LayoutRefused(f"{cell.name}: two contact columns without a gate between")
            placed.append(Placed(column, run=len(runs) - 1))
            runs[-1].diffs.append(len(placed) - 1)
        else:
            raise LayoutRefused(f"{cell.name}: unknown column {column!r}")
        previous = column

    # nets beside each gate must be the device's drain and source
    for index, item in enumerate(placed):
        column = item.column
        if not isinstance(column, Gate):
            continue
        gate_nets, lengths = set(), set()
        for row in ("n", "p"):
            name = getattr(column, row)
            if name is None:
                other = column.n or column.p
                raise LayoutRefused(f"{cell.name}/{other}: a gate column with one device is not drawn by gdstk")
            device = cell.device(name)
            if device.is_pfet != (row == "p"):
                raise LayoutRefused(f"{cell.name}/{name}: {device.model} can't be drawn in the "
                                    f"{'pfet' if row == 'p' else 'nfet'} row")
            sides = {side_net(cell, placed, index + step, row, device) for step in (-1, 1)}
            if sides != {device.drain, device.source}:
                raise LayoutRefused(f"{cell.name}/{name}: columns beside the gate are not its drain and source")
            gate_nets.add(device.gate)
            lengths.add(device.length)
            run = runs[item.run]
            width = device.width
            current = run.wn if row == "n" else run.wp
            if current is not None and abs(current - width) > 1e-9:
                raise LayoutRefused(f"{cell.name}/{name}: W {width:g} um differs from the {current:g} um "
                                    f"of the other {row}fets in its diffusion run")
            if row == "n":
                run.wn = width
            else:
                run.wp = width
                kinds = run.pfet_kinds
                kinds.add(device.kind)
                if len(kinds) > 1:
                    # hvtp must stay 0.18 um off a standard pfet gate, and a shared
                    # contact column leaves only 0.28 um between the two gates
                    raise LayoutRefused(f"{cell.name}/{name}: {' and '.join(sorted(kinds))} in one "
                                        "diffusion run; pull-ups of different types need a break")
        if len(gate_nets) != 1:
            raise LayoutRefused(f"{cell.name}/{column.p}: split gates are not drawn by gdstk")
        if len(lengths) != 1:
            raise LayoutRefused(f"{cell.name}/{column.p}: L differs from {column.n}'s in one gate column")
        item.length = lengths.pop()

    for run in runs:
        if not run.gates:
            raise LayoutRefused(f"{cell.name}: a diffusion run without a gate")
    return placed, runs


def side_net(cell: Cell, placed: list[Placed], index: int, row: str, device) -> str | None:
    """Net of one row beside a gate: a contact column's, or the inner node of a stack."""
    column = placed[index].column
    if isinstance(column, Diff):
        return getattr(column, row)
    neighbour = cell.device(getattr(column, row))
    shared = {device.drain, device.source} & {neighbour.drain, neighbour.source}
    if len(shared) != 1:
        raise LayoutRefused(f"{cell.name}/{device.name}: no single node shared with "
                            f"{neighbour.name} in its series stack")
    node = shared.pop()
    ports = set(cell.port_names)
    users = [other.name for other in cell.devices if node in (other.drain, other.source, other.gate)]
    if node in ports or sorted(users) != sorted((device.name, neighbour.name)):
        raise LayoutRefused(f"{cell.name}/{device.name}: stack node {node} with {neighbour.name} "
                            "has no contact, so it must join those two devices only")
    if abs(device.width - neighbour.width) > 1e-9:
        raise LayoutRefused(f"{cell.name}/{device.name}: W {device.width:g} um differs from "
                            f"{neighbour.name}'s {neighbour.width:g} um in one series stack")
    return node


def hvtp_top(tech) -> float:
    """hvtp stops half its spacing inside the cell, so flipped rows keep clear."""
    return snap(tech.row_height - tech.rules["hvtp_space"] / 2)


def hvt_pdiff_top(tech) -> float:
    return snap(hvtp_top(tech) - tech.rules["hvtp_enclosure"])


def hvtp_areas(cell: Cell, placed: list[Placed], runs: list[Run], tech) -> list[tuple]:
    """hvtp over each group of neighbouring hvt runs."""
    rules = tech.rules
    enclosure = rules["hvtp_enclosure"]
    groups = []
    for index, run in enumerate(runs):
        if run.pfet_kinds != {"pfet_hvt"}:
            continue
        if groups and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])

    areas = []
    for group in groups:
        members = [runs[index] for index in group]
        areas.append((snap(members[0].left - enclosure),
                      snap(min(run.p_bottom for run in members) - enclosure),
                      snap(members[-1].right + enclosure),
                      hvtp_top(tech)))
    return check_hvtp(cell, areas, standard_gates(cell, placed, runs), rules)


def standard_gates(cell: Cell, placed: list[Placed], runs: list[Run]) -> list[tuple]:
    """Gate areas of the pfets that hvtp must keep clear of."""
    gates = []
    for item in placed:
        if isinstance(item.column, Gate) and cell.device(item.column.p).kind != "pfet_hvt":
            run = runs[item.run]
            gates.append((item.column.p, item.x - item.length / 2, run.p_bottom,
                          item.x + item.length / 2, run.p_top))
    return gates


def check_hvtp(cell: Cell, areas: list[tuple], gates: list[tuple], rules) -> list[tuple]:
    for x0, y0, x1, y1 in areas:
        if x1 - x0 < rules["hvtp_width"] - 1e-9 or y1 - y0 < rules["hvtp_width"] - 1e-9:
            raise LayoutRefused(f"{cell.name}: hvtp at x = {x0:g} um narrower than {rules['hvtp_width']:g} um")
    for first, second in zip(areas, areas[1:]):
        if second[0] - first[2] < rules["hvtp_space"] - 1e-9:
            raise LayoutRefused(f"{cell.name}: hvtp areas {second[0] - first[2]:g} um apart, "
                                f"under {rules['hvtp_space']:g} um")
    for name, g0, gy0, g1, gy1 in gates:
        for x0, y0, x1, y1 in areas:
            gap_x = max(x0 - g1, g0 - x1)
            gap_y = max(y0 - gy1, gy0 - y1)
            if max(gap_x, gap_y) < rules["hvtp_gate_space"] - 1e-9:
                raise LayoutRefused(f"{cell.name}/{name}: standard pfet gate {max(gap_x, gap_y):g} um "
                                    f"from hvtp, under {rules['hvtp_gate_space']:g} um")
    return areas


def gate_net(cell: Cell, column: Gate) -> str:
    return cell.device(column.n).gate


def strip_net(column: Diff) -> str | None:
    """Net of a contact column joined across the rows, or None for rail columns."""
    if column.n == "VGND" and column.p == "VPWR":
        return None
    if column.n != column.p:
        raise LayoutRefused(f"contact column {column.n}/{column.p}: only rail or joined columns are drawn")
    return column.n


def place_columns(cell: Cell, placed: list[Placed], tech) -> float:
    rules = tech.rules
    contact = rules["licon_size"] / 2
    to_gate = contact + rules["licon_gate_space"]
    end = contact + rules["licon_diff_enclosure"]
    outputs = {port.name for port in cell.ports if port.direction == "output"}

    x = EDGE_CONTACT
    for index, item in enumerate(placed):
        if index == 0:
            item.x = x
            continue
        previous = placed[index - 1]
        if isinstance(item.column, Gate):
            # the gate's edges sit on the grid, so an odd length leaves its centre between
            if isinstance(previous.column, Gate):
                edge = snap_up(previous.x + previous.length / 2 + rules["poly_space"])
            else:
                edge = snap_up(previous.x + to_gate)
            item.x = round(edge + item.length / 2, 6)
        else:
            if item.run != previous.run:
                item.x = snap_up(previous.x + 2 * end + rules["diff_space"])
            else:
                item.x = snap_up(previous.x + previous.length / 2 + to_gate)
            if strip_net(item.column) in outputs:
                pitch, offset = tech.li1_pitch, tech.li1_offset
                track = offset + pitch * math.ceil((item.x - offset) / pitch - 1e-6)
                item.x = snap(track)
                if item.run == previous.run and isinstance(placed[index - 2].column, Diff):
                    middle = (placed[index - 2].x + item.x) / 2
                    edge = snap(middle - previous.length / 2)
                    previous.x = round(edge + previous.length / 2, 6)

    last = placed[-1].x + end + rules["diff_space"] / 2
    sites = math.ceil(last / tech.site_width - 1e-6)
    return round(sites * tech.site_width, 4)


# ------------------------------------------------------------------------------
# Logic cell
# ------------------------------------------------------------------------------

def contact_stack(bottom: float, top: float, size: float, space: float, from_top=False):
    """Contacts of one column between two limits, packed from one end."""
    count = int((top - bottom + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    if from_top:
        return [(top - size - i * (size + space), top - i * (size + space)) for i in range(count)][::-1]
    return [(bottom + i * (size + space), bottom + size + i * (size + space)) for i in range(count)]


def draw_logic(cell: Cell, tech) -> gdstk.Library:
    rules = tech.rules
    placed, runs = plan_columns(cell)
    width = place_columns(cell, placed, tech)
    canvas = Canvas(cell.name, tech)
    draw_template(canvas, width, tech)
    label_bodies(canvas, width, tech)

    size = rules["licon_size"]
    space = rules["licon_space"]
    end = size / 2 + rules["licon_diff_enclosure"]
    end_y = rules["licon_diff_enclosure_end"]
    li_end = rules["li1_licon_enclosure_end"]
    half = size / 2
    li_half = rules["li1_width"] / 2
    poly_end = rules["poly_endcap"]

    # diffusion runs
    for run in runs:
        left = placed[run.diffs[0]].x - end
        right = placed[run.diffs[-1]].x + end
        if run.wn + NDIFF_BOTTOM > POLY_CONTACT[0] - rules["licon_poly_diff_space"] + 1e-9:
            raise LayoutRefused(f"{cell.name}/{placed[run.gates[0]].column.n}: nfet width {run.wn} um "
                                "exceeds the row")
        run.p_top = hvt_pdiff_top(tech) if run.pfet_kinds == {"pfet_hvt"} else PDIFF_TOP
        if run.p_top - run.wp < tech.nwell_bottom + rules["nwell_pdiff_enclosure"] - 1e-9:
            raise LayoutRefused(f"{cell.name}/{placed[run.gates[0]].column.p}: pfet width {run.wp} um "
                                "exceeds the row")
        run.n_top = snap(NDIFF_BOTTOM + run.wn)
        run.p_bottom = snap(run.p_top - run.wp)
        run.left, run.right = left, right
        canvas.rect("diff", left, NDIFF_BOTTOM, right, run.n_top)
        canvas.rect("diff", left, run.p_bottom, right, run.p_top)

    for x0, y0, x1, y1 in hvtp_areas(cell, placed, runs, tech):
        canvas.rect("hvtp", x0, y0, x1, y1)

    # gates
    for item in placed:
        if isinstance(item.column, Gate):
            half_length = item.length / 2
            canvas.rect("poly", item.x - half_length, NDIFF_BOTTOM - poly_end,
                        item.x + half_length, PDIFF_TOP + poly_end)

    # contact columns
    band = []          # li1 in the middle band: (x0, x1, net)
    strips = {}
    for index in (i for run in runs for i in run.diffs):
        item = placed[index]
        run = runs[item.run]
        net = strip_net(item.column)
        x = item.x
        n_low, n_high = NDIFF_BOTTOM + end_y, run.n_top - end_y
        p_low, p_high = run.p_bottom + end_y, run.p_top - end_y
        if net is None:
            n_high = min(n_high, RAIL_STUB_TOP - li_end)
            p_low = max(p_low, RAIL_STUB_BOTTOM + li_end)
        n_contacts = contact_stack(n_low, n_high, size, space)
        p_contacts = contact_stack(p_low, p_high, size, space, from_top=True)
        if not n_contacts or not p_contacts:
            raise LayoutRefused(f"{cell.name}: no room for a contact at x = {x}")
        for y0, y1 in n_contacts + p_contacts:
            canvas.rect("licon", x - half, y0, x + half, y1)
        n_li = (n_contacts[0][0] - li_end, n_contacts[-1][1] + li_end)
        p_li = (p_contacts[0][0] - li_end, p_contacts[-1][1] + li_end)
        if net is None:
            canvas.rect("li1", x - li_half, 0, x + li_half, n_li[1])
            canvas.rect("li1", x - li_half, p_li[0], x + li_half, tech.row_height)
        else:
            canvas.rect("li1", x - li_half, n_li[0], x + li_half, p_li[1])
            band.append((x - li_half, x + li_half, net))
            strips.setdefault(net, []).append((x, (x - li_half, n_li[0], x + li_half, p_li[1])))

    # joined strips of one net
    for net, members in strips.items():
        if len(members) < 2:
            continue
        x0 = members[0][0] - li_half
        x1 = members[-1][0] + li_half
        for other0, other1, other in band:
            if other != net and other1 > x0 and other0 < x1:
                raise LayoutRefused(f"{cell.name}: net {net} can't be joined past {other}")
        canvas.rect("li1", x0, LI_LINK[0], x1, LI_LINK[1])
        band.append((x0, x1, net))

    # gate nets: poly bar, contact and li1 pad
    canvas.rect("npc", 0, NPC_BAND[0], width, NPC_BAND[1])
    gates_of = {}
    for item in placed:
        if isinstance(item.column, Gate):
            gates_of.setdefault(gate_net(cell, item.column), []).append(item)
    inputs = {port.name for port in cell.ports if port.direction == "input"}
    poly_half = half + rules["licon_poly_enclosure"]
    bars = []
    pins = {}
    for net, gates in gates_of.items():
        low = min(g.x - g.length / 2 for g in gates)
        high = max(g.x + g.length / 2 for g in gates)
        if net in inputs:
            x = pin_track(cell, net, low, band, tech)
            pad = (x - li_half, PIN_PAD[0], x + li_half, PIN_PAD[1])
            canvas.rect("li1", *pad)
            band.append((pad[0], pad[2], net))
            pins[net] = (x, pad)
        elif net in strips:
            strip_x = strips[net][-1][0]
            side = 1 if low > strip_x else -1
            nearest = min(gates, key=lambda gate: abs(gate.x - strip_x))
            if nearest.length >= 2 * poly_half - 1e-9:
                # a long gate holds the contact on its own line
                x = round(math.floor(nearest.x / GRID + 1e-6) * GRID, 4)
            else:
                # poly pad clears the gate on the strip's far side
                offset = rules["poly_space"] + poly_half - half - rules["licon_gate_space"]
                x = snap(strip_x + side * offset)
            x0, x1 = sorted((strip_x - side * li_half, x + side * li_half))
            canvas.rect("li1", x0, LI_PAD[0], x1, LI_PAD[1])
            band.append((x0, x1, net))
        else:
            raise LayoutRefused(f"{cell.name}: gate net {net} is neither an input nor a joined column")
        bar0 = min(low, x - poly_half)
        bar1 = max(high, x + poly_half)
        if bar0 < EDGE_POLY - 1e-9 or bar1 > width - EDGE_POLY + 1e-9:
            raise LayoutRefused(f"{cell.name}: poly of {net} too near the cell edge")
        for other0, other1, other in bars:
            if bar1 + rules["poly_space"] > other0 + 1e-9 and bar0 - rules["poly_space"] < other1 - 1e-9:
                raise LayoutRefused(f"{cell.name}: poly of {net} meets poly of {other}")
        for item in placed:
            if isinstance(item.column, Gate) and gate_net(cell, item.column) != net:
                edge0, edge1 = item.x - item.length / 2, item.x + item.length / 2
                if bar1 + rules["poly_space"] > edge0 + 1e-9 and bar0 - rules["poly_space"] < edge1 - 1e-9:
                    raise LayoutRefused(f"{cell.name}: poly of {net} meets a gate of another net")
        bars.append((bar0, bar1, net))
        canvas.rect("poly", bar0, POLY_PAD[0], bar1, POLY_PAD[1])
        canvas.rect("licon", x - half, POLY_CONTACT[0], x + half, POLY_CONTACT[1])

    check_band(cell, band, rules)

    # signal pins
    crossing = tech.met1_offset + tech.met1_pitch * 3
    for port in cell.signal_ports:
        if port.name in pins:
            x, pad = pins[port.name]
            canvas.rect("li1_pin", *pad)
            canvas.label("li1_label", port.name, x, crossing)
        elif port.name in strips:
            x, rect = strips[port.name][0]
            canvas.rect("li1_pin", *rect)
            canvas.label("li1_label", port.name, x, crossing)
            for x, rect in strips[port.name][1:]:
                canvas.rect("li1_pin", *rect)
        else:
            raise LayoutRefused(f"{cell.name}: port {port.name} has no pin shape")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    return library


def pin_track(cell: Cell, net: str, first_gate: float, band, tech) -> float:
    """Nearest li1 track left of the net's first gate where its pad fits."""
    rules = tech.rules
    half = rules["licon_size"] / 2
    poly_half = half + rules["licon_poly_enclosure"]
    li_half = rules["li1_width"] / 2
    track = tech.li1_offset + tech.li1_pitch * math.floor((first_gate - tech.li1_offset) / tech.li1_pitch)
    while track - poly_half >= EDGE_POLY - 1e-9:
        clear = all(x1 + rules["li1_space"] <= track - li_half + 1e-9 or
                    x0 - rules["li1_space"] >= track + li_half - 1e-9 for x0, x1, _ in band)
        if clear:
            return snap(track)
        track -= tech.li1_pitch
    raise LayoutRefused(f"{cell.name}: no li1 track free for pin {net}")


def check_band(cell: Cell, band, rules):
    ordered = sorted(band)
    for (a0, a1, net_a), (b0, b1, net_b) in zip(ordered, ordered[1:]):
        if net_a != net_b and b0 - a1 < rules["li1_space"] - 1e-9:
            raise LayoutRefused(f"{cell.name}: li1 of {net_a} and {net_b} too close in the middle band")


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
