# ------------------------------------------------------------------------------
# plan.py
# Column plan: placement, diffusion, gates, pads and terminals
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from undel.cell import Break, Cell, Diff, Gate
from undel.layout import LayoutRefused
from undel.layout.band import reach

GRID = 0.005
EPS  = 1e-9

# Vertical plan of a logic cell, um from the cell's bottom edge
NDIFF_BOTTOM = 0.275
PDIFF_TOP    = 3.055

# A strip that stays out of the band ends here, so a pad beside it clears li1
N_LI_TOP     = 1.04
P_LI_BOTTOM  = 1.92


@dataclass(frozen=True)
class PadRow:
    name:  str
    licon: tuple[float, float]
    poly:  tuple[float, float]
    li1:   tuple[float, float]


# The main row serves whole gates, one-row gates and hosted pads. A split
# gate puts its n half in the lower row and its p half in the upper row.
MAIN  = PadRow("main",  (1.32, 1.49), (1.24, 1.57), (1.21, 1.75))
LOWER = PadRow("lower", (1.04, 1.21), (0.96, 1.29), (0.96, 1.38))
UPPER = PadRow("upper", (1.66, 1.83), (1.58, 1.91), (1.58, 1.91))
BAND  = MAIN.li1
LI_HALF = 0.085
NPC_BAND = (1.22, 1.59)


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def track_y(tech, index: int) -> float:
    return round(tech.met1_offset + tech.met1_pitch * index, 4)


def signal_tracks(tech) -> list[int]:
    """met1 tracks between the rails."""
    rail = tech.rail_width_met1 / 2
    half = tech.rules["met1_width"] / 2
    space = tech.rules["met1_space"]
    found = []
    for index in range(round(tech.row_height / tech.met1_pitch) + 1):
        y = track_y(tech, index)
        if y - half >= rail + space - EPS and y + half <= tech.row_height - rail - space + EPS:
            found.append(index)
    return found


def reached(tech, y0: float, y1: float) -> frozenset[int]:
    """Tracks whose mcon lies inside an li1 span."""
    half = tech.rules["mcon_size"] / 2
    return frozenset(index for index in signal_tracks(tech)
                     if y0 <= track_y(tech, index) - half + EPS and track_y(tech, index) + half <= y1 + EPS)


# ------------------------------------------------------------------------------
# Plan records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Feature:
    """A shape of one column, in x relative to the column's centre."""
    layer: str                     # diff, poly, licon_diff, licon_poly, li1
    x0: float
    x1: float
    y0: float
    y1: float
    net: str | None = None         # li1 net, or poly group
    segments: frozenset = frozenset()
    line: bool = False             # a gate line crossing a diffusion row
    reach: bool = False            # li1 held for a pin to reach the next track right


@dataclass
class Pad:
    net: str
    row: PadRow
    host: int                      # column index the pad sits on
    gates: list[int]               # gate columns it joins
    group: str
    channel: bool = False
    reach: bool = False            # li1 room beside the pad for the pin to reach a track


@dataclass
class Column:
    index: int
    item: object
    run: int = 0                   # diffusion break count before it
    x: float = 0.0
    length: float = 0.0
    devices: dict = field(default_factory=dict)      # gate: row -> Device
    nets: dict = field(default_factory=dict)         # contact: row -> net or None
    segment: dict = field(default_factory=dict)      # row -> segment id
    width: dict = field(default_factory=dict)        # contact: row -> contact width
    top: dict = field(default_factory=dict)          # row -> diffusion top of p row
    contacts: dict = field(default_factory=dict)     # row -> [(y0, y1)]
    strips: list = field(default_factory=list)       # (net, y0, y1)
    features: list = field(default_factory=list)

    @property
    def is_gate(self) -> bool:
        return isinstance(self.item, Gate)


@dataclass(frozen=True)
class Terminal:
    """Where a net's li1 can be joined: a span in x and the tracks it reaches."""
    net:     str
    x:       float
    x0:      float
    x1:      float
    tracks:  frozenset[int]
    lane:    bool
    channel: frozenset[int] = frozenset()
    key:     str = ""


@dataclass
class Plan:
    cell: Cell
    columns: list[Column]
    pads: list[Pad]
    width: float
    diffusion: list[tuple]         # (x0, y0, x1, y1)
    hvtp: list[tuple]
    terminals: list[Terminal]
    band: list[tuple]              # li1 in the band row: (x0, x1, net)
    extensions: list[tuple]        # pin li1 added in the band row: (x0, x1, net, y0, y1)
    straps: list[tuple]            # (column index, row)


# ------------------------------------------------------------------------------
# Columns, rows and segments
# ------------------------------------------------------------------------------

ROWS = ("n", "p")
RAIL = {"n": "VGND", "p": "VPWR"}


def read_columns(cell: Cell) -> list[Column]:
    items = cell.columns
    if not items or not isinstance(items[0], Diff) or not isinstance(items[-1], Diff):
        raise LayoutRefused(f"{cell.name}: columns must start and end with a contact column")

    columns, run, previous = [], 0, None
    for item in items:
        if isinstance(item, Break):
            if not isinstance(previous, Diff):
                raise LayoutRefused(f"{cell.name}: a break must follow a contact column")
            run += 1
        elif isinstance(item, Gate):
            if isinstance(previous, Break):
                raise LayoutRefused(f"{cell.name}: a gate must follow a contact column or a gate")
            column = Column(len(columns), item, run)
            for row in ROWS:
                name = getattr(item, row)
                if name is None:
                    continue
                device = cell.device(name)
                if device.is_pfet != (row == "p"):
                    raise LayoutRefused(f"{cell.name}/{name}: {device.model} can't be drawn in the "
                                        f"{'pfet' if row == 'p' else 'nfet'} row")
                column.devices[row] = device
            if not column.devices:
                raise LayoutRefused(f"{cell.name}: gate column {len(columns)} holds no device")
            lengths = {device.length for device in column.devices.values()}
            if len(lengths) != 1:
                raise LayoutRefused(f"{cell.name}/{item.p}: L differs from {item.n}'s in one gate column")
            column.length = lengths.pop()
            columns.append(column)
        elif isinstance(item, Diff):
            if isinstance(previous, Diff):
                raise LayoutRefused(f"{cell.name}: columns {len(columns) - 1} and {len(columns)} are contact "
                                    "columns without a gate between")
            if item.n is None and item.p is None:
                raise LayoutRefused(f"{cell.name}: contact column {len(columns)} holds no net")
            for row in ROWS:
                net = getattr(item, row)
                if net in RAIL.values() and net != RAIL[row]:
                    raise LayoutRefused(f"{cell.name}: {net} can't be contacted in the "
                                        f"{'pfet' if row == 'p' else 'nfet'} row")
            columns.append(Column(len(columns), item, run, nets={"n": item.n, "p": item.p}))
        else:
            raise LayoutRefused(f"{cell.name}: unknown column {item!r}")
        previous = item
    return columns


def gate_net(column: Column, row: str) -> str | None:
    device = column.devices.get(row)
    return device.gate if device else None


def is_split(column: Column) -> bool:
    return len(column.devices) == 2 and gate_net(column, "n") != gate_net(column, "p")


def side_net(cell: Cell, columns: list[Column], index: int, row: str, device) -> str:
    """Net of one row beside a gate: a contact column's, or the inner node of a stack."""
    if index < 0 or index >= len(columns):
        raise LayoutRefused(f"{cell.name}/{device.name}: no diffusion beside the gate")
    column = columns[index]
    if not column.is_gate:
        net = column.nets[row]
        if net is None:
            raise LayoutRefused(f"{cell.name}/{device.name}: the contact column beside it has no "
                                f"{'pfet' if row == 'p' else 'nfet'} diffusion")
        return net
    neighbour = column.devices.get(row)
    if neighbour is None:
        raise LayoutRefused(f"{cell.name}/{device.name}: the gate beside it has no device in its row")
    shared = {device.drain, device.source} & {neighbour.drain, neighbour.source}
    if len(shared) != 1:
        raise LayoutRefused(f"{cell.name}/{device.name}: no single node shared with "
                            f"{neighbour.name} in its series stack")
    node = shared.pop()
    users = [other.name for other in cell.devices if node in (other.drain, other.source, other.gate)]
    if node in cell.port_names or sorted(users) != sorted((device.name, neighbour.name)):
        raise LayoutRefused(f"{cell.name}/{device.name}: stack node {node} with {neighbour.name} "
                            "has no contact, so it must join those two devices only")
    if abs(device.width - neighbour.width) > EPS:
        raise LayoutRefused(f"{cell.name}/{device.name}: W {device.width:g} um differs from "
                            f"{neighbour.name}'s {neighbour.width:g} um in one series stack")
    return node


def check_devices(cell: Cell, columns: list[Column]) -> None:
    for column in columns:
        if not column.is_gate:
            continue
        for row, device in column.devices.items():
            for step in (-1, 1):
                neighbour = column.index + step
                if neighbour < 0 or neighbour >= len(columns) or columns[neighbour].run != column.run:
                    raise LayoutRefused(f"{cell.name}/{device.name}: no diffusion beside the gate")
            sides = {side_net(cell, columns, column.index + step, row, device) for step in (-1, 1)}
            if sides != {device.drain, device.source}:
                raise LayoutRefused(f"{cell.name}/{device.name}: columns beside the gate are not "
                                    "its drain and source")


def mark_segments(cell: Cell, columns: list[Column], tech) -> None:
    """Diffusion segments of each row, and the widths and tops they carry."""
    for row in ROWS:
        segment, previous = 0, None
        for column in columns:
            present = (row in column.devices) if column.is_gate else column.nets[row] is not None
            joined = (present and previous is not None and previous[1]
                      and previous[0].run == column.run)
            if present:
                if not joined:
                    segment += 1
                column.segment[row] = segment
            previous = (column, present)

        # pull-up type and top of each p segment
        if row == "p":
            kinds = {}
            for column in columns:
                device = column.devices.get("p")
                if device is None:
                    continue
                found = kinds.setdefault(column.segment["p"], set())
                found.add(device.kind)
                if len(found) > 1:
                    # hvtp must stay 0.18 um off a standard pfet gate, and a shared
                    # contact column leaves only 0.28 um between the two gates
                    raise LayoutRefused(f"{cell.name}/{device.name}: {' and '.join(sorted(found))} in one "
                                        "diffusion run; pull-ups of different types need a break")
            for column in columns:
                if "p" in column.segment:
                    hvt = kinds.get(column.segment["p"]) == {"pfet_hvt"}
                    column.top["p"] = hvt_pdiff_top(tech) if hvt else PDIFF_TOP

    # contact widths: the narrower of the devices either side, within the segment
    for column in columns:
        if column.is_gate:
            continue
        for row in ROWS:
            if column.nets[row] is None:
                continue
            widths = [columns[index].devices[row].width
                      for index in (column.index - 1, column.index + 1)
                      if 0 <= index < len(columns) and columns[index].is_gate
                      and row in columns[index].devices and columns[index].run == column.run]
            if not widths:
                raise LayoutRefused(f"{cell.name}: contact column {column.index} has no device "
                                    f"in its {'pfet' if row == 'p' else 'nfet'} row")
            column.width[row] = min(widths)


def check_rows(cell: Cell, columns: list[Column], tech) -> None:
    """Each device fits its row: the nfet clears a main-row pad, the pfet sits in the n-well."""
    rules = tech.rules
    for column in columns:
        for row, device in column.devices.items():
            low, high = row_span(column, row, device.width)
            if row == "n" and high > MAIN.licon[0] - rules["licon_poly_diff_space"] + EPS:
                raise LayoutRefused(f"{cell.name}/{device.name}: nfet width {device.width:g} um exceeds the row")
            if row == "p" and low < tech.nwell_bottom + rules["nwell_pdiff_enclosure"] - EPS:
                raise LayoutRefused(f"{cell.name}/{device.name}: pfet width {device.width:g} um exceeds the row")


def hvtp_top(tech) -> float:
    """hvtp stops half its spacing inside the cell, so flipped rows keep clear."""
    return snap(tech.row_height - tech.rules["hvtp_space"] / 2)


def hvt_pdiff_top(tech) -> float:
    return snap(hvtp_top(tech) - tech.rules["hvtp_enclosure"])


def row_span(column: Column, row: str, width: float) -> tuple[float, float]:
    if row == "n":
        return NDIFF_BOTTOM, snap(NDIFF_BOTTOM + width)
    top = column.top["p"]
    return snap(top - width), top


# ------------------------------------------------------------------------------
# Contacts and strips
# ------------------------------------------------------------------------------

def contact_stack(bottom: float, top: float, size: float, space: float, from_top=False):
    """Contacts of one column between two limits, packed from one end."""
    count = int((top - bottom + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    if from_top:
        return [(round(top - size - i * (size + space), 4), round(top - i * (size + space), 4))
                for i in range(count)][::-1]
    return [(round(bottom + i * (size + space), 4), round(bottom + size + i * (size + space), 4))
            for i in range(count)]


def strip_key(column: Column, row: str) -> str:
    return f"strip:{column.index}:{row}"


def plan_contacts(cell: Cell, column: Column, tech, channels=frozenset()) -> None:
    rules = tech.rules
    size, space = rules["licon_size"], rules["licon_space"]
    end_y = rules["licon_diff_enclosure_end"]
    li_end = rules["li1_licon_enclosure_end"]
    joined = column.nets["n"] is not None and column.nets["n"] == column.nets["p"]

    for row in ROWS:
        net = column.nets[row]
        if net is None:
            continue
        low, high = row_span(column, row, column.width[row])
        low, high = low + end_y, high - end_y
        if row == "n" and not joined:
            high = min(high, N_LI_TOP - li_end)
        if row == "p" and not joined:
            low = max(low, P_LI_BOTTOM + li_end)
        found = contact_stack(low, high, size, space, from_top=(row == "p"))
        if not found:
            raise LayoutRefused(f"{cell.name}: no room for a contact in column {column.index}")
        column.contacts[row] = found

    n_li = p_li = None
    if "n" in column.contacts:
        n_li = (column.contacts["n"][0][0] - li_end, column.contacts["n"][-1][1] + li_end)
    if "p" in column.contacts:
        p_li = (column.contacts["p"][0][0] - li_end, column.contacts["p"][-1][1] + li_end)

    # Signal strips reach the tracks over their row; rail stubs run to the rail
    reach_n = track_y(tech, 2) + rules["mcon_size"] / 2
    reach_p = track_y(tech, 5) - rules["mcon_size"] / 2
    if joined:
        column.strips.append((column.nets["n"], round(n_li[0], 4), round(p_li[1], 4)))
        return
    # A strip asked into the band runs across the band row, where its
    # column's other strip can't follow
    into_band = {row for row in ROWS if strip_key(column, row) in channels}
    if len(into_band) > 1:
        raise LayoutRefused(f"{cell.name}: column {column.index} can't take both its nets into the band")
    if n_li:
        net = column.nets["n"]
        if net == "VGND":
            column.strips.append((net, 0.0, round(n_li[1], 4)))
        else:
            top = BAND[1] if "n" in into_band else max(n_li[1], reach_n)
            column.strips.append((net, round(n_li[0], 4), round(top, 4)))
    if p_li:
        net = column.nets["p"]
        if net == "VPWR":
            column.strips.append((net, round(p_li[0], 4), tech.row_height))
        else:
            bottom = BAND[0] if "p" in into_band else min(p_li[0], reach_p)
            column.strips.append((net, round(bottom, 4), round(p_li[1], 4)))


def band_free(column: Column) -> bool:
    """A contact column with no li1 in the band row."""
    if column.is_gate:
        return False
    return all(y1 <= BAND[0] - 0.17 + EPS or y0 >= BAND[1] + 0.17 - EPS for _, y0, y1 in column.strips)


# ------------------------------------------------------------------------------
# Gate pieces and pads
# ------------------------------------------------------------------------------

def gate_groups(cell: Cell, columns: list[Column]) -> list[list[int]]:
    """Whole gates of one net joined by a poly bar, with no other net's gate between."""
    groups = []
    for column in columns:
        if not column.is_gate or is_split(column) or len(column.devices) != 2:
            continue
        net = gate_net(column, "n")
        if groups:
            last = columns[groups[-1][-1]]
            between = columns[last.index + 1:column.index]
            if (gate_net(last, "n") == net and len(last.devices) == 2 and not is_split(last)
                    and not any(other.is_gate for other in between)):
                groups[-1].append(column.index)
                continue
        groups.append([column.index])
    return groups


def choose_pads(cell: Cell, columns: list[Column], channels: set[str], reaches: set[str]) -> list[Pad]:
    pads, hosts = [], set()
    pins = {port.name for port in cell.signal_ports}

    def in_line_free(index):
        column = columns[index]
        net = gate_net(column, "n")
        for step in (-1, 1):
            other = index + step
            if other < 0 or other >= len(columns):
                continue
            neighbour = columns[other]
            if neighbour.is_gate:
                if gate_net(neighbour, "n") != net or is_split(neighbour):
                    return False
            elif not band_free(neighbour):
                return False
        return True

    def host_free(index, away, crowded=False):
        """A band-free contact column whose far side holds no gate of another
        net, or does when crowded, and placement then moves that gate clear."""
        if index < 0 or index >= len(columns) or index in hosts:
            return False
        column = columns[index]
        if not band_free(column):
            return False
        beyond = index + away
        if not crowded and 0 <= beyond < len(columns) and columns[beyond].run == column.run:
            return False
        return True

    for group in gate_groups(cell, columns):
        net = gate_net(columns[group[0]], "n")
        name = f"pad:{net}:{group[0]}"
        if name in channels:
            pads.append(Pad(net, MAIN, group[0], group, name, channel=True))
            continue
        choice = next((index for index in group if in_line_free(index)), None)
        if choice is None:
            # A pin's pad on an outer column can't reach the outer li1 track,
            # which the edge band keeps free, so a column between its gates,
            # or one whose far gate placement must move, comes first
            inner = [(index, 0) for index in range(group[0] + 1, group[-1])
                     if not columns[index].is_gate] if net in pins else []
            ends = [(group[0] - 1, -1), (group[-1] + 1, 1)]
            outer = {0, len(columns) - 1}
            candidates = ends + inner
            found = [host for host, away in candidates if host_free(host, away)]
            choice = next((host for host in found if host not in outer or net not in pins), None)
            if choice is None and found:
                crowded = [host for host, away in candidates
                           if host not in outer and host_free(host, away, crowded=True)]
                choice = crowded[0] if crowded else found[0]
            if choice is not None:
                hosts.add(choice)
        if choice is None:
            choice = group[0]
        pads.append(Pad(net, MAIN, choice, group, name))

    for column in columns:
        if not column.is_gate or (len(column.devices) == 2 and not is_split(column)):
            continue
        if is_split(column):
            for row, pad_row in (("n", LOWER), ("p", UPPER)):
                net = gate_net(column, row)
                name = f"pad:{net}:{column.index}{row}"
                pads.append(Pad(net, pad_row, column.index, [column.index], name,
                                channel=name in channels))
        else:
            row = next(iter(column.devices))
            net = gate_net(column, row)
            name = f"pad:{net}:{column.index}"
            pads.append(Pad(net, MAIN, column.index, [column.index], name,
                            channel=name in channels))

    for pad in pads:
        pad.reach = pad.group in reaches
    return pads


# ------------------------------------------------------------------------------
# Features and placement
# ------------------------------------------------------------------------------

def column_features(cell: Cell, column: Column, pads: list[Pad], tech, reaches=frozenset()) -> list[Feature]:
    rules = tech.rules
    licon_half = rules["licon_size"] / 2
    li_half = rules["li1_width"] / 2
    diff_half = licon_half + rules["licon_diff_enclosure"]
    poly_half = licon_half + rules["licon_poly_enclosure"]
    endcap = rules["poly_endcap"]
    found = []

    if column.is_gate:
        half = column.length / 2
        split = is_split(column)
        for row, device in column.devices.items():
            low, high = row_span(column, row, device.width)
            found.append(Feature("diff", -half, half, low, high,
                                 segments=frozenset({(row, column.segment[row])})))
        segments = frozenset((row, column.segment[row]) for row in column.devices)
        serving = [pad for pad in pads if column.index in pad.gates]
        if len(column.devices) == 2 and not split:
            low = NDIFF_BOTTOM - endcap
            high = column.top["p"] + endcap
            found.append(Feature("poly", -half, half, low, high, serving[0].group, segments, True))
        else:
            for row, device in column.devices.items():
                pad = next(pad for pad in serving if not split or pad.row is (LOWER if row == "n" else UPPER))
                low, high = row_span(column, row, device.width)
                if row == "n":
                    found.append(Feature("poly", -half, half, low - endcap, pad.row.poly[1], pad.group,
                                         frozenset({("n", column.segment["n"])}), True))
                else:
                    found.append(Feature("poly", -half, half, pad.row.poly[0], high + endcap, pad.group,
                                         frozenset({("p", column.segment["p"])}), True))
    else:
        for row in ROWS:
            if column.nets[row] is None:
                continue
            low, high = row_span(column, row, column.width[row])
            found.append(Feature("diff", -diff_half, diff_half, low, high,
                                 segments=frozenset({(row, column.segment[row])})))
            for y0, y1 in column.contacts[row]:
                found.append(Feature("licon_diff", -licon_half, licon_half, y0, y1))
        for net, y0, y1 in column.strips:
            found.append(Feature("li1", -li_half, li_half, y0, y1, net))
            if f"column:{column.index}:{net}" in reaches:
                found.append(Feature("li1", -li_half, li_half + tech.li1_pitch, *BAND, net, reach=True))

    # An odd-length gate's centre lies half a grid step off the grid, and its
    # pad goes to the grid point left of it
    slack = GRID / 2 if column.is_gate and round(column.length / GRID) % 2 else 0.0
    for pad in pads:
        if pad.host != column.index:
            continue
        row = pad.row
        width = max(poly_half, column.length / 2) if column.is_gate else poly_half
        found.append(Feature("poly", -width - slack, width, row.poly[0], row.poly[1], pad.group))
        found.append(Feature("licon_poly", -licon_half - slack, licon_half, row.licon[0], row.licon[1]))
        found.append(Feature("li1", -li_half - slack, li_half, row.li1[0], row.li1[1], pad.net))
        if pad.channel:
            found.append(Feature("li1", -li_half - slack, li_half, *branch_span(pad.row, tech), pad.net))
        if pad.reach:
            found.append(Feature("li1", -li_half - slack, li_half + tech.li1_pitch, *reach_span(*row.li1), pad.net,
                                 reach=True))
    return found


def branch_span(row: PadRow, tech) -> tuple[float, float]:
    """li1 of a branch channel: from the pad over its gate to the farthest track it opens."""
    half = tech.rules["mcon_size"] / 2
    tracks = signal_tracks(tech)
    low = track_y(tech, tracks[0]) - half
    high = track_y(tech, tracks[-1]) + half
    if row is LOWER:
        return low, row.li1[1]
    if row is UPPER:
        return row.li1[0], high
    return low, high


def spacing(first: Feature, second: Feature, rules) -> float | None:
    layers = {first.layer, second.layer}
    if layers == {"li1"}:
        return rules["li1_space"] if first.net != second.net else None
    if layers == {"poly"}:
        if (first.line and second.line) or first.net != second.net:
            return rules["poly_space"]
        return None
    if layers == {"diff"}:
        return rules["diff_space"] if first.segments != second.segments else None
    if layers <= {"licon_diff", "licon_poly"}:
        return rules["licon_space"]
    if layers == {"licon_diff", "poly"}:
        return rules["licon_gate_space"]
    if layers == {"licon_poly", "diff"}:
        return rules["licon_poly_diff_space"]
    if layers == {"poly", "diff"}:
        poly = first if first.layer == "poly" else second
        diff = second if poly is first else first
        if poly.line and diff.segments <= poly.segments:
            return None
        return rules["poly_diff_space"]
    return None


EDGE_LAYERS = {"diff": "diff_space", "poly": "poly_space", "li1": "li1_space",
               "licon_diff": "licon_space", "licon_poly": "licon_space"}


def tighten_reaches(columns: list[Column], tech) -> bool:
    """Cuts each held reach back to the first li1 track right of its column.

    A column's place depends only on the columns before it, so a second
    placement leaves every reaching column where it was.
    """
    li_half = tech.rules["li1_width"] / 2
    changed = False
    for column in columns:
        for index, feature in enumerate(column.features):
            if not feature.reach:
                continue
            steps = math.ceil((column.x - tech.li1_offset) / tech.li1_pitch - 1e-6)
            track = tech.li1_offset + tech.li1_pitch * max(steps, 0)
            if track <= column.x + EPS:
                track += tech.li1_pitch
            x1 = round(track + li_half - column.x, 4)
            if x1 < feature.x1 - EPS:
                column.features[index] = replace(feature, x1=x1)
                changed = True
    return changed


def edge_keep(layer: str, rules) -> float:
    """Distance a feature keeps from the cell's side edges.

    Every layer keeps half its spacing, as the kit's cells do, except li1,
    which keeps its whole spacing so that the edge band holds only the rails
    and no hs li1 at its own edge can come closer than li.3 allows.
    """
    space = rules[EDGE_LAYERS[layer]]
    return space if layer == "li1" else space / 2


def place(cell: Cell, columns: list[Column], tech, margin=(0.0, 0.0)) -> float:
    rules = tech.rules
    for column in columns:
        low = margin[0] + max(edge_keep(f.layer, rules) - f.x0 for f in column.features)
        for earlier in columns[:column.index]:
            for first in earlier.features:
                for second in column.features:
                    space = spacing(first, second, rules)
                    if space is None:
                        continue
                    if second.y0 >= first.y1 + space - EPS or first.y0 >= second.y1 + space - EPS:
                        continue
                    low = max(low, earlier.x + first.x1 + space - second.x0)

        # A width step at a shared contact column: the wider diffusion keeps
        # its extension past its own gate and its spacing to the other gate
        if column.is_gate and column.index >= 2:
            shared, other = columns[column.index - 1], columns[column.index - 2]
            if not shared.is_gate and other.is_gate:
                for row, device in column.devices.items():
                    before = other.devices.get(row)
                    if (before is None or shared.nets[row] is None
                            or abs(before.width - device.width) < EPS):
                        continue
                    step = (rules["poly_diff_space"] + rules["diff_extension"]
                            + (before.length + device.length) / 2)
                    low = max(low, other.x + step)

        if column.is_gate:
            # the gate's edges sit on the grid, so an odd length leaves its centre between
            edge = snap_up(low - column.length / 2)
            column.x = round(edge + column.length / 2, 6)
        else:
            column.x = snap_up(low)

    right = margin[1] + max(column.x + f.x1 + edge_keep(f.layer, rules)
                            for column in columns for f in column.features)
    sites = math.ceil(right / tech.site_width - 1e-6)
    return round(sites * tech.site_width, 4)


# ------------------------------------------------------------------------------
# Diffusion and hvtp
# ------------------------------------------------------------------------------

def diffusion(columns: list[Column], tech) -> list[tuple]:
    """One rectangle per device; at a width step the wider one stops short."""
    rules = tech.rules
    diff_half = rules["licon_size"] / 2 + rules["licon_diff_enclosure"]
    rects = []
    for column in columns:
        if not column.is_gate:
            continue
        for row, device in column.devices.items():
            ends = []
            for step in (-1, 1):
                neighbour = columns[column.index + step]
                if neighbour.is_gate:
                    ends.append(neighbour.x)
                    continue
                beyond = column.index + 2 * step
                other = columns[beyond].devices.get(row) if 0 <= beyond < len(columns) \
                    and columns[beyond].is_gate and columns[beyond].run == column.run else None
                if other is not None and other.width < device.width - EPS:
                    ends.append(column.x + step * (column.length / 2 + rules["diff_extension"]))
                else:
                    ends.append(neighbour.x + step * diff_half)
            low, high = row_span(column, row, device.width)
            rects.append((snap(ends[0]), low, snap(ends[1]), high))
    return rects


def p_segments(columns: list[Column]) -> dict[int, dict]:
    found = {}
    for column in columns:
        if "p" not in column.segment:
            continue
        entry = found.setdefault(column.segment["p"], {"kinds": set(), "left": math.inf,
                                                       "right": -math.inf, "bottom": math.inf})
        entry["left"] = min(entry["left"], column.x)
        entry["right"] = max(entry["right"], column.x)
        if column.is_gate:
            device = column.devices["p"]
            entry["kinds"].add(device.kind)
            entry["bottom"] = min(entry["bottom"], row_span(column, "p", device.width)[0])
    return found


def hvtp_areas(cell: Cell, columns: list[Column], tech) -> list[tuple]:
    """hvtp over each group of neighbouring hvt segments of the p row."""
    rules = tech.rules
    enclosure = rules["hvtp_enclosure"]
    diff_half = rules["licon_size"] / 2 + rules["licon_diff_enclosure"]
    segments = p_segments(columns)
    groups = []
    for number in sorted(segments):
        if segments[number]["kinds"] != {"pfet_hvt"}:
            continue
        if groups and groups[-1][-1] == number - 1:
            groups[-1].append(number)
        else:
            groups.append([number])

    areas = []
    for group in groups:
        members = [segments[number] for number in group]
        areas.append((snap(members[0]["left"] - diff_half - enclosure),
                      snap(min(member["bottom"] for member in members) - enclosure),
                      snap(members[-1]["right"] + diff_half + enclosure),
                      hvtp_top(tech)))

    gates = []
    for column in columns:
        device = column.devices.get("p") if column.is_gate else None
        if device is not None and device.kind != "pfet_hvt":
            low, high = row_span(column, "p", device.width)
            gates.append((device.name, column.x - column.length / 2, low, column.x + column.length / 2, high))
    return check_hvtp(cell, areas, gates, rules)


def check_hvtp(cell: Cell, areas: list[tuple], gates: list[tuple], rules) -> list[tuple]:
    for x0, y0, x1, y1 in areas:
        if x1 - x0 < rules["hvtp_width"] - EPS or y1 - y0 < rules["hvtp_width"] - EPS:
            raise LayoutRefused(f"{cell.name}: hvtp at x = {x0:g} um narrower than {rules['hvtp_width']:g} um")
    for first, second in zip(areas, areas[1:]):
        if second[0] - first[2] < rules["hvtp_space"] - EPS:
            raise LayoutRefused(f"{cell.name}: hvtp areas {second[0] - first[2]:g} um apart, "
                                f"under {rules['hvtp_space']:g} um")
    for name, g0, gy0, g1, gy1 in gates:
        for x0, y0, x1, y1 in areas:
            gap_x = max(x0 - g1, g0 - x1)
            gap_y = max(y0 - gy1, gy0 - y1)
            if max(gap_x, gap_y) < rules["hvtp_gate_space"] - EPS:
                raise LayoutRefused(f"{cell.name}/{name}: standard pfet gate {max(gap_x, gap_y):g} um "
                                    f"from hvtp, under {rules['hvtp_gate_space']:g} um")
    return areas


# ------------------------------------------------------------------------------
# Terminals and pins
# ------------------------------------------------------------------------------

def pad_x(columns: list[Column], pad: Pad) -> float:
    """Pad centre on the grid; an odd-length gate leaves its own centre between."""
    return round(math.floor(columns[pad.host].x / GRID + 1e-6) * GRID, 4)


def terminals(columns: list[Column], pads: list[Pad], tech) -> list[Terminal]:
    li_half = tech.rules["li1_width"] / 2
    found = []
    for column in columns:
        for net, y0, y1 in column.strips:
            if net in RAIL.values():
                continue
            lane = y0 <= BAND[0] + EPS and y1 >= BAND[1] - EPS
            own = reached(tech, y0, y1)
            key, opened = f"column:{column.index}:{net}", frozenset()
            if not lane and column.nets["n"] != column.nets["p"]:
                row = "n" if y1 < BAND[0] else "p"
                key = strip_key(column, row)
                opened = reached(tech, min(y0, BAND[0]), max(y1, BAND[1])) - own
            found.append(Terminal(net, column.x, round(column.x - li_half, 4), round(column.x + li_half, 4),
                                  own, lane, opened, key))
    for pad in pads:
        x = pad_x(columns, pad)
        own = reached(tech, *pad.row.li1)
        opened = reached(tech, *branch_span(pad.row, tech)) if columns[pad.host].is_gate or pad.row is MAIN \
            else frozenset()
        tracks = own | opened if pad.channel else own
        found.append(Terminal(pad.net, x, round(x - li_half, 4), round(x + li_half, 4), tracks,
                              True, frozenset() if pad.channel else opened - own, pad.group))
    return found


def band_items(columns: list[Column], extensions: list[tuple], tech,
               heights=False) -> list[tuple]:
    """li1 that a trunk in the band row must clear: (x0, x1, net), with its y span if asked."""
    space = tech.rules["li1_space"]
    items = []
    for column in columns:
        for feature in column.features:
            if feature.layer != "li1":
                continue
            if feature.y0 < BAND[1] + space - EPS and feature.y1 > BAND[0] - space + EPS:
                items.append((round(column.x + feature.x0, 4), round(column.x + feature.x1, 4), feature.net,
                              feature.y0, feature.y1))
    items += [(x0, x1, net, y0, y1) for x0, x1, net, y0, y1 in extensions]
    if not heights:
        items = [item[:3] for item in items]
    return sorted(set(items))


def li1_tracks(tech, width: float) -> list[float]:
    count = math.floor((width - tech.li1_offset) / tech.li1_pitch + 1e-6) + 1
    return [round(tech.li1_offset + tech.li1_pitch * index, 4) for index in range(count)]


def covers(x0, x1, y0, y1, x, y, half) -> bool:
    return x0 <= x - half + EPS and x + half <= x1 + EPS and y0 <= y - half + EPS and y + half <= y1 + EPS


def pin_shapes(cell: Cell, columns: list[Column], pads: list[Pad], extensions: list[tuple]) -> dict:
    """li1 rectangles of each signal pin before routing."""
    shapes = {port.name: [] for port in cell.signal_ports}
    li_half = LI_HALF
    for column in columns:
        for net, y0, y1 in column.strips:
            if net in shapes:
                shapes[net].append((round(column.x - li_half, 4), y0, round(column.x + li_half, 4), y1))
    for pad in pads:
        if pad.net in shapes:
            x = pad_x(columns, pad)
            shapes[pad.net].append((round(x - li_half, 4), pad.row.li1[0], round(x + li_half, 4), pad.row.li1[1]))
    for x0, x1, net, y0, y1 in extensions:
        if net in shapes:
            shapes[net].append((x0, y0, x1, y1))
    return shapes


def crossings(shapes: list[tuple], tech, width: float) -> list[tuple]:
    half = tech.rules["mcon_size"] / 2
    found = set()
    for x0, y0, x1, y1 in shapes:
        for x in li1_tracks(tech, width):
            for index in signal_tracks(tech):
                if covers(x0, x1, y0, y1, x, track_y(tech, index), half):
                    found.add((x, index))
    return sorted(found)


class PinReach(Exception):
    """A pin finds no li1 track in the band row that its pad can reach."""

    def __init__(self, net: str):
        super().__init__(net)
        self.net = net


def reach_span(y0: float, y1: float) -> tuple[float, float] | None:
    """Height of a pin extension from an li1 shape: the part of the band row it
    covers, which stays clear of the strips above and below the band."""
    low, high = max(y0, BAND[0]), min(y1, BAND[1])
    return (low, high) if high - low >= 0.17 - EPS else None


def extend_pins(cell: Cell, columns: list[Column], pads: list[Pad], width: float, tech) -> list[tuple]:
    """Join each pin that covers no track crossing to its nearest li1 track in the band row."""
    space = tech.rules["li1_space"]
    li_half = tech.rules["li1_width"] / 2
    extensions = []
    shapes = pin_shapes(cell, columns, pads, [])
    for port in cell.signal_ports:
        if crossings(shapes[port.name], tech, width):
            continue
        others = [item for item in band_items(columns, extensions, tech, heights=True)
                  if item[2] != port.name]
        options = []
        for x0, y0, x1, y1 in shapes[port.name]:
            span = reach_span(y0, y1)
            if span is None:
                continue
            for track in li1_tracks(tech, width):
                low, high = min(x0, track - li_half), max(x1, track + li_half)
                if low < space - EPS or high > width - space + EPS:
                    continue
                if all(o1 + space <= low + EPS or o0 - space >= high - EPS
                       or oy1 + space <= span[0] + EPS or oy0 - space >= span[1] - EPS
                       for o0, o1, _, oy0, oy1 in others):
                    extra = round(high - low - (x1 - x0), 4)
                    options.append((extra, track, round(low, 4), round(high, 4), *span))
        if not options:
            raise PinReach(port.name)
        _, _, low, high, y0, y1 = min(options)
        extensions.append((low, high, port.name, y0, y1))
    return extensions


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def check_pads(cell: Cell, columns: list[Column], pads: list[Pad], tech) -> None:
    rules = tech.rules
    for pad in pads:
        host = columns[pad.host]
        low = high = None
        for column in (columns[index] for index in range(max(0, pad.host - 1), min(len(columns), pad.host + 2))):
            for feature in column.features:
                if feature.layer == "diff":
                    if feature.y1 <= pad.row.licon[0] and (low is None or feature.y1 > low):
                        low = feature.y1
                    if feature.y0 >= pad.row.licon[1] and (high is None or feature.y0 < high):
                        high = feature.y0
        # the diffusion above a pad is p-type, which Magic keeps 0.235 um
        # from a poly contact (licon.9 with psdm.5a), not the plain 0.19 um
        if (low is not None and pad.row.licon[0] - low < rules["licon_poly_diff_space"] - EPS) or \
                (high is not None and high - pad.row.licon[1] < rules["licon_poly_pdiff_space"] - EPS):
            name = "/".join(device.name for device in host.devices.values()) or f"column {pad.host}"
            raise LayoutRefused(f"{cell.name}/{name}: diffusion too wide for the {pad.row.name} "
                                f"pad row of {pad.net}")


def pin_rooms(cell: Cell, columns: list[Column], pads: list[Pad]) -> dict[str, list[str]]:
    """Ways each pin can gain room to reach a track: its main pads, then its
    joined strips, then its split strips taken into the band."""
    rooms = {}
    for port in cell.signal_ports:
        found = [pad.group for pad in pads if pad.net == port.name]
        for column in columns:
            for net, y0, y1 in column.strips:
                if net != port.name:
                    continue
                if column.nets["n"] == column.nets["p"]:
                    found.append(f"column:{column.index}:{net}")
                else:
                    found.append(strip_key(column, "n" if y1 < BAND[0] else "p"))
        rooms[port.name] = found
    return rooms


def make_plan(cell: Cell, tech, channels: set[str] = frozenset()) -> Plan:
    """The first plan that keeps the edge band and gives every pin a track,
    taking an empty site at the left side, the right side or both only when
    no plan does without."""
    site = tech.site_width
    first = None
    for margin in ((0.0, 0.0), (site, 0.0), (0.0, site), (site, site)):
        try:
            return plan_with_margin(cell, tech, set(channels), margin)
        except MarginNeeded as refusal:
            first = first or refusal
    raise first


class MarginNeeded(LayoutRefused):
    """A plan that reaches into the edge band or leaves a pin without a track."""


def plan_with_margin(cell: Cell, tech, channels: set[str], margin: tuple[float, float]) -> Plan:
    reaches, added = set(), False
    for _ in range(4 * len(cell.columns) + 1):
        try:
            plan = plan_once(cell, tech, channels, reaches, margin)
        except PinReach as short:
            plan = short.plan
            tried = channels | reaches
            room = next((key for key in pin_rooms(cell, plan[0], plan[1])[short.net] if key not in tried), None)
            if room is None:
                raise MarginNeeded(f"{cell.name}: pin {short.net} can't reach an li1 track in the band") from None
            if room.startswith("strip:"):
                channels.add(room)
            else:
                reaches.add(room)
            added = True
            continue
        except LayoutRefused as refusal:
            # a room taken for a pin can make the plan impossible, which a
            # margin may avoid, while the caller's own channels stand
            if added:
                raise MarginNeeded(str(refusal)) from None
            raise
        keep = reach(tech, "hvtp")
        if any(x0 < keep - EPS or x1 > plan.width - keep + EPS for x0, _, x1, _ in plan.hvtp):
            raise MarginNeeded(f"{cell.name}: hvtp within {keep:g} um of a side edge")
        return plan
    raise MarginNeeded(f"{cell.name}: pins still without a track after {4 * len(cell.columns)} plans")


def plan_once(cell: Cell, tech, channels: set[str], reaches: set[str], margin=(0.0, 0.0)) -> Plan:
    columns = read_columns(cell)
    check_devices(cell, columns)
    mark_segments(cell, columns, tech)
    check_rows(cell, columns, tech)
    for column in columns:
        if not column.is_gate:
            plan_contacts(cell, column, tech, channels)
    pads = choose_pads(cell, columns, channels, reaches)
    for column in columns:
        column.features = column_features(cell, column, pads, tech, reaches)
    check_pads(cell, columns, pads, tech)
    width = place(cell, columns, tech, margin)
    if tighten_reaches(columns, tech):
        width = place(cell, columns, tech, margin)

    straps = [(column.index, row) for column in columns if not column.is_gate
              and getattr(column.item, "strap", False) for row in ROWS if column.nets[row] == RAIL[row]]
    try:
        extensions = extend_pins(cell, columns, pads, width, tech)
    except PinReach as short:
        short.plan = (columns, pads)
        raise
    return Plan(cell, columns, pads, width, diffusion(columns, tech), hvtp_areas(cell, columns, tech),
                terminals(columns, pads, tech), band_items(columns, extensions, tech),
                extensions, straps)
