# ------------------------------------------------------------------------------
# route.py
# Trunks on li1 and met1 from a list of terminals
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations

EPS = 1e-9


class RouteRefused(Exception):
    def __init__(self, net: str, reason: str):
        super().__init__(f"net {net}: {reason}")
        self.net = net


class ChannelRequest(Exception):
    """The cell routes once each named pad or strip is opened to more tracks."""

    def __init__(self, keys: list[str]):
        super().__init__(f"needs more tracks at {', '.join(keys)}")
        self.keys = keys


@dataclass(frozen=True)
class Rules:
    li1_gap:  float          # li1 spacing in the band row
    met1_gap: float          # met1 spacing along a track
    met1_end: float          # met1 past the centre of a trunk's last tap
    access:   float          # met1 a free crossing keeps clear either side of its x


@dataclass(frozen=True)
class Trunk:
    net:   str
    layer: str               # li1 (the band row) or met1
    track: int | None
    x0:    float
    x1:    float
    taps:  tuple[float, ...]


class Board:
    """Occupancy of the band row and of each met1 track."""

    def __init__(self, band, pins, rules: Rules):
        self.band = list(band)
        self.tracks = {}
        self.pins = {net: set(places) for net, places in pins.items()}
        self.rules = rules

    def band_clear(self, x0: float, x1: float, net: str) -> bool:
        gap = self.rules.li1_gap
        return all(other == net or o1 + gap <= x0 + EPS or o0 - gap >= x1 - EPS
                   for o0, o1, other in self.band)

    def track_clear(self, track: int, x0: float, x1: float) -> bool:
        gap = self.rules.met1_gap
        return all(o1 + gap <= x0 + EPS or o0 - gap >= x1 - EPS for o0, o1, _ in self.tracks.get(track, []))

    def blocked(self, x: float, track: int, extra=()) -> bool:
        access = self.rules.access
        spans = list(self.tracks.get(track, [])) + [span[1:] for span in extra if span[0] == track]
        return any(o0 < x + access - EPS and o1 > x - access + EPS for o0, o1, *_ in spans)

    def pins_kept(self, extra) -> bool:
        """Every pin keeps a free crossing with these spans added."""
        return all(any(not self.blocked(x, index, extra) for x, index in places)
                   for places in self.pins.values() if places)

    def fits(self, spans) -> bool:
        return all(self.track_clear(track, x0, x1) for track, x0, x1 in spans) and self.pins_kept(spans)

    def take(self, spans, net: str) -> None:
        for track, x0, x1 in spans:
            self.tracks.setdefault(track, []).append((x0, x1, net))

    def save(self):
        return (list(self.band), {track: list(spans) for track, spans in self.tracks.items()},
                {net: set(places) for net, places in self.pins.items()})

    def restore(self, saved) -> None:
        self.band, self.tracks, self.pins = saved[0], saved[1], saved[2]


def lane_crossings(x0: float, x1: float, li1_xs, lane_tracks, half: float) -> set:
    return {(x, track) for x in li1_xs if x0 <= x - half + EPS and x + half <= x1 + EPS
            for track in lane_tracks}


def options(group, tracks, reach):
    """Trunk sets for one net: one track all terminals reach, then two tracks
    joined at a terminal that reaches both. Each is [(track, taps)], in order."""
    for track in tracks:
        if all(track in reach(t) for t in group):
            yield [(track, tuple(t.x for t in group))]
    for first, second in combinations(tracks, 2):
        if not all(first in reach(t) or second in reach(t) for t in group):
            continue
        both = [t for t in group if first in reach(t) and second in reach(t)]
        for joint in sorted(both, key=lambda t: t.x):
            lower = [t.x for t in group if t is joint or (first in reach(t) and second not in reach(t))]
            upper = [t.x for t in group if t is joint or (second in reach(t) and first not in reach(t))]
            # terminals that reach both go to the trunk whose span they already lie in
            for t in both:
                if t is joint:
                    continue
                if min(lower) <= t.x <= max(lower):
                    lower.append(t.x)
                else:
                    upper.append(t.x)
            yield [(first, tuple(sorted(set(lower)))), (second, tuple(sorted(set(upper))))]


def spans_of(choice, end: float) -> list[tuple]:
    return [(track, round(taps[0] - end, 4), round(taps[-1] + end, 4)) for track, taps in choice]


# Routing choices tried in one search, over every net
SEARCH_LIMIT = 20000


def candidates(group, board: Board, tracks, reach, rules: Rules):
    """Each way to join one net, the band row first, then met1 in track order."""
    x0, x1 = min(t.x0 for t in group), max(t.x1 for t in group)
    if all(t.lane for t in group):
        yield ("li1", x0, x1)

    # Choices that open fewer branch channels come first, so the cell
    # widens as little as the routing allows
    def opens(choice):
        return sum(1 for t in group for track, taps in choice if t.x in taps and track not in t.tracks)
    for choice in sorted(options(group, tracks, reach), key=opens):
        yield ("met1", choice)


def own(terminal) -> frozenset:
    return terminal.tracks


def opened(terminal) -> frozenset:
    return terminal.tracks | terminal.channel


def route(terminals, band, pins, tracks, lane_tracks=(), li1_xs=(), rules=None, fixed=(),
          mcon_half=0.085) -> list[Trunk]:
    """Nets in order of their left ends take the band row or the lowest met1
    tracks that all their terminals reach, with backtracking limited by count.
    A net that fits only through pads not yet open asks for branch channels."""
    nets = {}
    for terminal in terminals:
        if not terminal.x0 - EPS <= terminal.x <= terminal.x1 + EPS:
            raise RouteRefused(terminal.net, f"terminal {terminal.key} has its centre outside its li1")
        nets.setdefault(terminal.net, []).append(terminal)

    # every terminal on the lane holds its place in the band row
    lane = [(t.x0, t.x1, t.net) for t in terminals if t.lane]
    board = Board(list(band) + lane, pins, rules)
    for track, x0, x1, net in fixed:
        board.tracks.setdefault(track, []).append((x0, x1, net))
    for net, places in sorted(board.pins.items()):
        if not places:
            raise RouteRefused(net, "its pin covers no track crossing")
        if all(board.blocked(x, track) for x, track in places):
            raise RouteRefused(net, "fixed met1 covers every track crossing of its pin")

    order = [net for _, net in sorted((min(t.x0 for t in group), net)
                                      for net, group in nets.items() if len(group) > 1)]
    groups = {net: sorted(nets[net], key=lambda t: (t.x, t.key)) for net in order}

    for reach in (own, opened):
        found, blocker, spent = search(order, groups, board, tracks, reach, rules, li1_xs, lane_tracks,
                                       mcon_half)
        if found is not None:
            break
    else:
        if spent:
            raise RouteRefused(blocker, f"no routing found within {SEARCH_LIMIT} choices")
        raise RouteRefused(blocker, "no free met1 tracks that its terminals reach")

    trunks, keys = [], set()
    for net, choice in zip(order, found):
        group = groups[net]
        if choice[0] == "li1":
            trunks.append(Trunk(net, "li1", None, choice[1], choice[2], tuple(t.x for t in group)))
            continue
        for (track, a, b), (_, taps) in zip(spans_of(choice[1], rules.met1_end), choice[1]):
            trunks.append(Trunk(net, "met1", track, a, b, taps))
            keys |= {t.key for t in group if t.x in taps and track not in t.tracks}
    if keys:
        raise ChannelRequest(sorted(keys))
    return trunks


def search(order, groups, board: Board, tracks, reach, rules, li1_xs, lane_tracks, mcon_half):
    """Depth-first over the nets. Returns the choices or None, the net that
    found no way at the deepest point reached, and whether the count ran out."""
    count = 0
    blocker = [0]

    def fits(net, choice, pins=True):
        if choice[0] == "li1":
            return board.band_clear(choice[1], choice[2], net)
        spans = spans_of(choice[1], rules.met1_end)
        if not pins:
            return all(board.track_clear(track, x0, x1) for track, x0, x1 in spans)
        return board.fits(spans)

    def stuck(index):
        """First later net with no way left, or None. Pins are left out here,
        because a pin net that takes the band row later gains crossings."""
        for later in range(index, len(order)):
            net = order[later]
            if not any(fits(net, option, pins=False)
                       for option in candidates(groups[net], board, tracks, reach, rules)):
                return later
        return None

    def place(index):
        nonlocal count
        if index == len(order):
            return []
        net = order[index]
        for choice in candidates(groups[net], board, tracks, reach, rules):
            count += 1
            if count > SEARCH_LIMIT:
                raise Spent()
            if not fits(net, choice):
                continue
            saved = board.save()
            if choice[0] == "li1":
                board.band.append((choice[1], choice[2], net))
                if net in board.pins:
                    board.pins[net] |= lane_crossings(choice[1], choice[2], li1_xs, lane_tracks, mcon_half)
            else:
                board.take(spans_of(choice[1], rules.met1_end), net)

            # a later net with no way left ends this branch at once
            later = stuck(index + 1)
            if later is None:
                rest = place(index + 1)
                if rest is not None:
                    return [choice] + rest
            else:
                blocker[0] = max(blocker[0], later)
            board.restore(saved)
        blocker[0] = max(blocker[0], index)
        return None

    saved = board.save()
    try:
        first = stuck(0)
        result = place(0) if first is None else None
        if first is not None:
            blocker[0] = first
        spent = False
    except Spent:
        result, spent = None, True
    if result is None:
        board.restore(saved)
    return result, order[blocker[0]] if order else None, spent


class Spent(Exception):
    """The search used up its count of choices."""
