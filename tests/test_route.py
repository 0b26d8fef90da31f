# ------------------------------------------------------------------------------
# test_route.py
# Trunk router on abstract terminal lists
# ------------------------------------------------------------------------------

import random
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from undel.layout.plan import Terminal
from undel.layout.route import ChannelRequest, RouteRefused, Rules, Trunk, route
from undel.layout.terminals import TerminalError, load_cell, read_terminals, terminal_text
from undel.tech import load_tech

CASES = Path(__file__).resolve().parent / "cases" / "route"

TECH      = load_tech()
RULES     = Rules(li1_gap=0.17, met1_gap=0.14, met1_end=0.145, access=0.285)
TRACKS    = [1, 2, 3, 4, 5, 6, 7]
PITCH     = 0.43
LI_HALF   = 0.085
MCON_HALF = 0.085


def terminal(net, x, tracks=TRACKS, lane=False, channel=(), key=""):
    return Terminal(net, x, round(x - LI_HALF, 4), round(x + LI_HALF, 4), frozenset(tracks), lane,
                    frozenset(channel), key)


def column(net, index, **options):
    return terminal(net, round(PITCH * index, 4), **options)


def band_of(terminals):
    """The li1 of lane terminals, as the planner lists it in the band row."""
    return [(t.x0, t.x1, t.net) for t in terminals if t.lane]


def run(terminals, band=(), pins=None, tracks=TRACKS, fixed=(), lane_tracks=(), li1_xs=()):
    return route(list(terminals), list(band), dict(pins or {}), list(tracks), list(lane_tracks),
                 list(li1_xs), RULES, list(fixed), MCON_HALF)


def placed(trunks):
    return [(t.net, t.layer, t.track) for t in trunks]


def load(name):
    table = tomllib.loads((CASES / name).read_text())
    terminals = [column(row["net"], row["column"], tracks=row["tracks"], lane=row["lane"])
                 for row in table["terminal"]]
    pins = {}
    for row in table.get("pin", []):
        pins.setdefault(row["net"], []).append((row["x"], row["track"]))
    fixed = [(row["track"], row["x0"], row["x1"], row["net"]) for row in table.get("fixed", [])]
    trunks = [Trunk(row["net"], row["layer"], row.get("track"), row["x0"], row["x1"], tuple(row["taps"]))
              for row in table.get("trunk", [])]
    inputs = dict(band=band_of(terminals), pins=pins, tracks=table["tracks"], fixed=fixed,
                  lane_tracks=table["lane_tracks"], li1_xs=table["li1_xs"])
    return terminals, inputs, trunks


def check_legal(terminals, trunks, band=(), fixed=()):
    """Every net joined at its terminals, met1 and band row spaced, taps on reached tracks."""
    nets = {}
    for t in terminals:
        nets.setdefault(t.net, []).append(t)
    for net, group in nets.items():
        taps = {x for trunk in trunks if trunk.net == net for x in trunk.taps}
        assert taps == ({t.x for t in group} if len(group) > 1 else set()), net

    met1 = [(t.track, t.x0, t.x1, t.net) for t in trunks if t.layer == "met1"] + list(fixed)
    for i, (track, x0, x1, net) in enumerate(met1):
        for other, o0, o1, other_net in met1[i + 1:]:
            if other == track and other_net != net:
                assert o0 - x1 >= RULES.met1_gap - 1e-9 or x0 - o1 >= RULES.met1_gap - 1e-9, (net, other_net)

    li1 = [(t.x0, t.x1, t.net) for t in trunks if t.layer == "li1"]
    for x0, x1, net in li1:
        for o0, o1, other_net in list(band) + li1:
            if other_net != net:
                assert o0 - x1 >= RULES.li1_gap - 1e-9 or x0 - o1 >= RULES.li1_gap - 1e-9, (net, other_net)

    for trunk in trunks:
        if trunk.layer == "met1":
            at = [t for t in nets[trunk.net] if t.x in trunk.taps]
            assert at and all(trunk.track in t.tracks for t in at), trunk


# ------------------------------------------------------------------------------
# Interleaved nets
# ------------------------------------------------------------------------------

# Design review findings, DR-15
def interleaved():
    return [column("a", 1, lane=True), column("a", 4, lane=True),
            column("b", 2, lane=True), column("b", 5, lane=True)]


def test_interleaved_pair_with_band_items_goes_to_met1():
    terminals = interleaved()
    trunks = run(terminals, band=band_of(terminals))
    assert trunks == [Trunk("a", "met1", 1, 0.285, 1.865, (0.43, 1.72)),
                      Trunk("b", "met1", 2, 0.715, 2.295, (0.86, 2.15))]


def test_interleaved_pair_from_terminals_alone_goes_to_met1():
    assert placed(run(interleaved())) == [("a", "met1", 1), ("b", "met1", 2)]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_net_without_common_track_is_refused():
    terminals = [column("x", 1, tracks=[1, 2]), column("x", 4, tracks=[5, 6]), column("x", 6, tracks=[2, 3])]
    with pytest.raises(RouteRefused) as refused:
        run(terminals)
    assert refused.value.net == "x"


def test_refusal_names_net_after_a_routed_one():
    terminals = [column("a", 1), column("a", 3),
                 column("x", 4, tracks=[1, 2]), column("x", 6, tracks=[5, 6])]
    with pytest.raises(RouteRefused) as refused:
        run(terminals)
    assert refused.value.net == "x"


# ------------------------------------------------------------------------------
# Filling the met1 tracks
# ------------------------------------------------------------------------------

def stacked(count):
    """Nets spanning columns i to i + 8, so every pair overlaps."""
    return [column(f"n{i}", i + offset) for i in range(1, count + 1) for offset in (0, 8)]


def test_seven_nets_fill_seven_tracks():
    trunks = run(stacked(7))
    assert placed(trunks) == [(f"n{i}", "met1", i) for i in range(1, 8)]
    check_legal(stacked(7), trunks)


def test_eighth_net_is_refused():
    with pytest.raises(RouteRefused) as refused:
        run(stacked(8))
    assert refused.value.net == "n8"


# ------------------------------------------------------------------------------
# Branch channels
# ------------------------------------------------------------------------------

def test_pad_asks_for_branch_channel():
    strip = column("y", 5, tracks=[5, 6, 7], key="strip:5")
    closed = column("y", 2, tracks=[3, 4], lane=True, channel=[1, 2, 5, 6, 7], key="pad:2")
    with pytest.raises(ChannelRequest) as request:
        run([closed, strip])
    assert request.value.keys == ["pad:2"]

    opened = column("y", 2, lane=True, key="pad:2")
    assert run([opened, strip]) == [Trunk("y", "met1", 5, 0.715, 2.295, (0.86, 2.15))]


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Net a runs 0.345 to 1.375 in the band row
@pytest.mark.parametrize("gap, layer", [(0.17, "li1"), (0.165, "met1")])
@pytest.mark.parametrize("side", ["right", "left"])
def test_band_row_clearance(side, gap, layer):
    terminals = [column("a", 1, lane=True), column("a", 3, lane=True)]
    if side == "right":
        other = (round(1.375 + gap, 4), round(1.375 + gap + 0.17, 4), "c")
    else:
        other = (round(0.345 - gap - 0.17, 4), round(0.345 - gap, 4), "c")
    trunks = run(terminals, band=band_of(terminals) + [other])
    assert placed(trunks) == [("a", layer, None if layer == "li1" else 1)]


# Net a covers 0.285 to 1.005 on track 1, so b starting at 1.145 is met1_gap clear
@pytest.mark.parametrize("start, track", [(1.29, 1), (1.285, 2)])
def test_met1_spacing_on_one_track(start, track):
    terminals = [column("a", 1), column("a", 2), terminal("b", start), terminal("b", round(start + 0.43, 4))]
    trunks = run(terminals)
    assert placed(trunks) == [("a", "met1", 1), ("b", "met1", track)]
    check_legal(terminals, trunks)


# Net a on track 1 ends at 1.005
@pytest.mark.parametrize("crossing, track", [(1.29, 1), (1.285, 2)])
def test_trunk_end_from_pin_crossing(crossing, track):
    terminals = [column("a", 1), column("a", 2)]
    assert placed(run(terminals, pins={"p": [(crossing, 1)]})) == [("a", "met1", track)]


def test_trunk_past_pin_access_with_no_other_track():
    terminals = [column("a", 1), column("a", 2)]
    assert placed(run(terminals, pins={"p": [(1.29, 1)]}, tracks=[1])) == [("a", "met1", 1)]
    with pytest.raises(RouteRefused) as refused:
        run(terminals, pins={"p": [(1.285, 1)]}, tracks=[1])
    assert refused.value.net == "a"


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x1, refused", [(2.1, True), (1.465, False), (1.47, True)])
def test_fixed_met1_over_pin_crossings(x1, refused):
    pins = {"y": [(1.29, 2), (1.75, 2)]}
    fixed = [(2, 1.0, x1, "rail")]
    if not refused:
        assert run([], pins=pins, fixed=fixed) == []
        return
    with pytest.raises(RouteRefused) as error:
        run([], pins=pins, fixed=fixed)
    assert error.value.net == "y"


def test_pin_without_crossings_is_refused():
    with pytest.raises(RouteRefused) as refused:
        run([column("a", 1), column("a", 2)], pins={"a": [(0.23, 1)], "y": []})
    assert refused.value.net == "y"


# Pin y's only crossing lies under z's trunk, which z may cover once y runs in the band row.
def band_pin_case():
    terminals = [column("y", 1, lane=True), column("y", 3, lane=True),
                 column("z", 2, tracks=[1]), column("z", 4, tracks=[1])]
    return terminals, dict(band=band_of(terminals), pins={"y": [(1.61, 1)]}, lane_tracks=[4])


def test_band_row_pin_gains_crossings():
    terminals, inputs = band_pin_case()
    trunks = run(terminals, li1_xs=[0.23, 0.69, 1.15, 1.61, 2.07], **inputs)
    assert trunks == [Trunk("y", "li1", None, 0.345, 1.375, (0.43, 1.29)),
                      Trunk("z", "met1", 1, 0.715, 1.865, (0.86, 1.72))]


def test_band_row_pin_without_li1_tracks_keeps_its_crossing():
    terminals, inputs = band_pin_case()
    with pytest.raises(RouteRefused) as refused:
        run(terminals, li1_xs=[], **inputs)
    assert refused.value.net == "z"


# ------------------------------------------------------------------------------
# Order independence
# ------------------------------------------------------------------------------

def test_mixed_row_in_shuffled_orders():
    terminals, inputs, expected = load("mixed.toml")
    assert run(terminals, **inputs) == expected
    check_legal(terminals, expected, inputs["band"], inputs["fixed"])

    shuffler = random.Random(7)
    for _ in range(20):
        shuffled = list(terminals)
        shuffler.shuffle(shuffled)
        band = list(inputs["band"])
        shuffler.shuffle(band)
        pins = dict(reversed(list(inputs["pins"].items())))
        assert run(shuffled, **{**inputs, "band": band, "pins": pins}) == expected


def both_orders(terminals, **inputs):
    forward = run(terminals, **inputs)
    assert run(list(reversed(terminals)), **inputs) == forward
    return forward


def test_left_ends_in_both_orders():
    terminals = [column("b", 2, tracks=[1, 2]), column("b", 5, tracks=[1, 2]),
                 column("a", 1, tracks=[1, 2]), column("a", 4, tracks=[1, 2])]
    assert placed(both_orders(terminals)) == [("a", "met1", 1), ("b", "met1", 2)]


def test_tied_left_ends_in_both_orders():
    terminals = [column("q", 1), column("q", 4), column("p", 1), column("p", 5)]
    assert placed(both_orders(terminals)) == [("p", "met1", 1), ("q", "met1", 2)]


# Both middle terminals reach tracks 2 and 6, so either could join the two trunks.
def test_split_joint_in_both_orders():
    terminals = [column("s", 1, tracks=[2]), column("s", 3, tracks=[2, 6]),
                 column("s", 5, tracks=[2, 6]), column("s", 7, tracks=[6])]
    assert both_orders(terminals) == [Trunk("s", "met1", 2, 0.285, 1.435, (0.43, 1.29)),
                                      Trunk("s", "met1", 6, 1.145, 3.155, (1.29, 2.15, 3.01))]


def test_channel_keys_in_both_orders():
    terminals = [column("y", 2, tracks=[3], lane=True, channel=[5], key="pad:2"),
                 column("y", 4, tracks=[3], lane=True, channel=[5], key="pad:4"),
                 column("y", 6, tracks=[5], key="strip:6")]
    with pytest.raises(ChannelRequest) as forward:
        run(terminals)
    with pytest.raises(ChannelRequest) as backward:
        run(list(reversed(terminals)))
    assert forward.value.keys == backward.value.keys == ["pad:2", "pad:4"]


def test_refused_pins_in_both_orders():
    pins = [("y", []), ("w", [])]
    names = set()
    for order in (pins, list(reversed(pins))):
        with pytest.raises(RouteRefused) as refused:
            run([], pins=dict(order))
        names.add(refused.value.net)
    assert len(names) == 1


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_terminal_without_tracks_off_the_lane_is_refused():
    terminals = [column("g", 1, lane=True), column("g", 3, tracks=[], lane=False)]
    with pytest.raises(RouteRefused) as refused:
        run(terminals)
    assert refused.value.net == "g"


def test_tracks_outside_the_row_are_refused():
    terminals = [column("g", 1, tracks=[0, 9]), column("g", 3, tracks=[0, 9])]
    with pytest.raises(RouteRefused) as refused:
        run(terminals)
    assert refused.value.net == "g"


def test_centre_outside_its_li1_fails():
    terminals = [Terminal("g", 0.43, 1.0, 1.17, frozenset(TRACKS), False),
                 Terminal("g", 1.72, 1.635, 1.805, frozenset(TRACKS), False)]
    with pytest.raises((RouteRefused, ValueError)):
        run(terminals)


# ------------------------------------------------------------------------------
# Divider column plan
# ------------------------------------------------------------------------------

DIVIDER = Path(__file__).resolve().parent / "cases" / "div2_columns.py"
DIVIDER_TERMINALS = Path(__file__).resolve().parent / "cases" / "route" / "div2_terminals.toml"


def test_divider_terminal_list_is_current():
    text = terminal_text(load_cell(DIVIDER), TECH, "tests/cases/div2_columns.py")
    assert text == DIVIDER_TERMINALS.read_text()


@pytest.mark.xfail(strict=True, reason="the draft divider needs eight trunks where its latches meet, because "
                                       "each clock net has pads in both split-gate rows, against seven met1 "
                                       "tracks and the band row")
def test_divider_terminal_list_routes():
    case = read_terminals(DIVIDER_TERMINALS)
    terminals = case["terminals"]
    for _ in range(len(terminals)):
        try:
            route(terminals, case["band"], case["pins"], case["tracks"], case["lane_tracks"],
                  case["li1_xs"], RULES)
            return
        except ChannelRequest as request:
            terminals = [replace(t, tracks=t.tracks | t.channel, channel=frozenset())
                         if t.key in request.keys else t for t in terminals]
    pytest.fail("still asking for channels")


def test_terminal_list_inputs_that_fail(tmp_path):
    with pytest.raises(TerminalError, match="missing"):
        load_cell(tmp_path / "nokit.py")
    empty = tmp_path / "empty.py"
    empty.write_text("def build():\n    return None\n")
    with pytest.raises(TerminalError, match="returned no Cell"):
        load_cell(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DIVIDER_TERMINALS.read_text().replace("[pins]", "[pins"))
    with pytest.raises(TerminalError):
        read_terminals(garbled)
    short = tmp_path / "short.toml"
    short.write_text(DIVIDER_TERMINALS.read_text().split("[pins]")[0])
    with pytest.raises(TerminalError, match="pins"):
        read_terminals(short)
