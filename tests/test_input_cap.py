# ------------------------------------------------------------------------------
# test_input_cap.py
# Hand input capacitance against the characterised Liberty
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from undel import cells
from undel.handcalc import HandcalcError, input_cap_hand, input_cap_parts
from undel.schematic import cdl

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
NOKIT   = CASES / "nokit.lib.spice"
LIBERTY = ROOT / "build" / "lib" / "undel__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "undel__inv_2.spice"

TOLERANCE = 0.30
EPSILON_0 = 8.8541878128e-12

UNITS = {"ff": 1.0, "pf": 1e3}


def unquoted(value) -> str:
    return str(value).strip().strip('"')


def liberty_pin_cap_ff(path: Path, cell_name: str, pin_name: str) -> float:
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    library = parse_liberty(path.read_text())
    unit = library.get_attribute("capacitive_load_unit")
    if not unit or len(unit) != 2 or unquoted(unit[1]).lower() not in UNITS:
        raise ValueError(f"{path}: capacitive_load_unit missing or not in ff or pf")
    scale = float(unit[0]) * UNITS[unquoted(unit[1]).lower()]

    cells = [cell for cell in library.get_groups("cell") if unquoted(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise ValueError(f"{path}: {len(cells)} cells named {cell_name}")
    pins = [pin for pin in cells[0].get_groups("pin") if unquoted(pin.args[0]) == pin_name]
    if len(pins) != 1:
        raise ValueError(f"{path}: {cell_name} has {len(pins)} pins named {pin_name}")
    capacitance = pins[0].get_attribute("capacitance")
    if capacitance is None:
        raise ValueError(f"{path}: {cell_name}/{pin_name} has no capacitance")
    return float(capacitance) * scale


def near_hand_sum(measured: float, hand: float) -> bool:
    return abs(measured - hand) <= TOLERANCE * hand


# ------------------------------------------------------------------------------
# Liberty against the hand sum
# ------------------------------------------------------------------------------

def test_inv_2_liberty_input_cap_near_hand_sum():
    hand = input_cap_hand(NETLIST, "A", "tt")
    measured = liberty_pin_cap_ff(LIBERTY, "undel__inv_2", "A")
    assert near_hand_sum(measured, hand), \
        f"undel__inv_2/A: Liberty {measured:.3f} fF, hand sum {hand:.3f} fF, over {TOLERANCE:.0%} apart"


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(HandcalcError, match="missing"):
        input_cap_hand(tmp_path / "undel__inv_2.spice")


def test_window_limits():
    assert near_hand_sum(1.29, 1.0) and near_hand_sum(0.71, 1.0)
    assert not near_hand_sum(1.31, 1.0)
    assert not near_hand_sum(0.69, 1.0)
    assert not near_hand_sum(2.0, 1.0)
    assert not near_hand_sum(1.0, 2.0)


# ------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------

LIBERTY_CASE = """library (probe) {{
    capacitive_load_unit({unit});
    cell ("undel__inv_2") {{
        pin ("A") {{
            direction : input;
            {capacitance}
        }}
    }}
}}
"""


def write_liberty(tmp_path, unit='1, "pf"', capacitance="capacitance : 0.0070;"):
    path = tmp_path / "probe.lib"
    path.write_text(LIBERTY_CASE.format(unit=unit, capacitance=capacitance))
    return path


def test_liberty_reader_units(tmp_path):
    assert liberty_pin_cap_ff(write_liberty(tmp_path), "undel__inv_2", "A") == pytest.approx(7.0)
    path = write_liberty(tmp_path, unit='1, "ff"', capacitance="capacitance : 7.0;")
    assert liberty_pin_cap_ff(path, "undel__inv_2", "A") == pytest.approx(7.0)


def test_liberty_reader_refuses_missing_parts(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty_pin_cap_ff(tmp_path / "none.lib", "undel__inv_2", "A")
    with pytest.raises(ValueError, match="no capacitance"):
        liberty_pin_cap_ff(write_liberty(tmp_path, capacitance=""), "undel__inv_2", "A")
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        liberty_pin_cap_ff(write_liberty(tmp_path, unit='1, "nokit"'), "undel__inv_2", "A")
    with pytest.raises(ValueError, match="pins named B"):
        liberty_pin_cap_ff(write_liberty(tmp_path), "undel__inv_2", "B")


# ------------------------------------------------------------------------------
# Hand sum on small netlists
# ------------------------------------------------------------------------------

def gate_ff(toxe, cgso, cgdo, width, length, source_factor, drain_factor):
    cox = 3.9 * EPSILON_0 / toxe
    return 1e15 * (cox * width * length * 1e-12
                   + (source_factor * cgso + drain_factor * cgdo) * width * 1e-6)


def test_pieces_counted_and_other_pin_not():
    parts = input_cap_parts(CASES / "handcalc_two_pieces.spice", "A", "tt")
    assert sorted(wire.name for wire in parts.wires) == ["Cw0", "Cw1", "Cw2"]
    assert parts.wire_ff == pytest.approx(3.5)
    assert [gate.name for gate in parts.gates] == ["X0", "X1"]

    # nshort_model.40 and pshort_model.32 of the kit's continuous models at tt
    nfet = gate_ff(4.148e-9, 2.449068e-10, 2.449068e-10, 0.84, 0.15, 1, 2)
    pfet = gate_ff(4.23e-9, 5.248925e-11, 5.248925e-11, 1.2, 0.15, 2, 1)
    assert [gate.card for gate in parts.gates] == ["nshort_model.40", "pshort_model.32"]
    assert parts.total_ff == pytest.approx(3.5 + nfet + pfet, rel=1e-6)
    assert input_cap_hand(CASES / "handcalc_two_pieces.spice") == pytest.approx(parts.total_ff)


def test_miller_side_in_both_orders():
    parts = input_cap_parts(CASES / "handcalc_nokit.spice", "A", "tt", library=NOKIT)
    by_name = {gate.name: gate for gate in parts.gates}
    # X0 has its drain on Y, X1 its source; cgso 2e-10 and cgdo 1e-10 F/m
    assert by_name["X0"].source_overlap * 1e15 == pytest.approx(0.2)
    assert by_name["X0"].drain_overlap * 1e15 == pytest.approx(0.2)
    assert by_name["X1"].source_overlap * 1e15 == pytest.approx(0.4)
    assert by_name["X1"].drain_overlap * 1e15 == pytest.approx(0.1)
    expected = gate_ff(4e-9, 2e-10, 1e-10, 1, 0.2, 1, 2) + gate_ff(4e-9, 2e-10, 1e-10, 1, 0.2, 2, 1)
    assert parts.total_ff == pytest.approx(expected, rel=1e-9)


def test_corner_parameters_reach_the_card():
    tt = input_cap_parts(CASES / "handcalc_nokit.spice", "A", "tt", library=NOKIT)
    ss = input_cap_parts(CASES / "handcalc_nokit.spice", "A", "ss", library=NOKIT)
    assert ss.gates[0].source_overlap == pytest.approx(tt.gates[0].source_overlap / 2)
    assert ss.gates[0].channel == pytest.approx(tt.gates[0].channel)


def test_bin_edge_with_unequal_cards_fails():
    with pytest.raises(HandcalcError, match="edge of nokit_model.1 and nokit_model.2"):
        input_cap_hand(CASES / "handcalc_nokit_edge.spice", library=NOKIT)


def test_card_without_parameter_fails():
    with pytest.raises(HandcalcError, match="nokit_model.3 has no cgdo"):
        input_cap_hand(CASES / "handcalc_nokit_short.spice", library=NOKIT)


def test_pin_without_gate_fails():
    with pytest.raises(HandcalcError, match="no device gate on pin A"):
        input_cap_hand(CASES / "handcalc_no_gate.spice")


def test_unparsed_line_fails():
    with pytest.raises(HandcalcError, match=":8: unparsed line"):
        input_cap_hand(CASES / "handcalc_garbled.spice")


def test_unknown_pin_and_corner_fail():
    with pytest.raises(HandcalcError, match="no pin B"):
        input_cap_hand(CASES / "handcalc_two_pieces.spice", pin="B")
    with pytest.raises(HandcalcError, match="no corner 'nokit'"):
        input_cap_hand(CASES / "handcalc_two_pieces.spice", corner="nokit")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(HandcalcError, match="model library missing"):
        input_cap_hand(CASES / "handcalc_two_pieces.spice", library=tmp_path / "nokit.lib.spice")


# ------------------------------------------------------------------------------
# Divider input pins
# ------------------------------------------------------------------------------

DIV2 = "undel__div2_1"
DIV2_NETLIST = ROOT / "build" / "extracted" / "undel__div2_1.spice"

# Kit cards at tt: nshort_model.48 and .40 share the values of nshort_model.40
# above, and pshort_model.40 those of pshort_model.32
NFET = (4.148e-9, 2.449068e-10, 2.449068e-10)
PFET = (4.23e-9, 5.248925e-11, 5.248925e-11)


@pytest.mark.parametrize("pin", ["RESET_B", "CLK"])
def test_div2_liberty_input_cap_near_hand_sum(pin):
    hand = input_cap_hand(DIV2_NETLIST, pin, "tt")
    measured = liberty_pin_cap_ff(LIBERTY, DIV2, pin)
    assert near_hand_sum(measured, hand), \
        f"{DIV2}/{pin}: Liberty {measured:.3f} fF, hand sum {hand:.3f} fF, over {TOLERANCE:.0%} apart"


@pytest.fixture(scope="module")
def divider_schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("div2") / f"{DIV2}.cdl"
    path.write_text(cdl(cells.resolved(DIV2, ROOT / "spec" / "sizing.toml")))
    return path


@pytest.mark.parametrize("pin, names", [
    ("RESET_B", ["MNr", "MPr", "MNa2", "MPa2", "MNg3", "MPs"]),
    ("CLK", ["MNc0", "MPc0"]),
])
def test_div2_schematic_gates(divider_schematic, pin, names):
    cell = cells.resolved(DIV2, ROOT / "spec" / "sizing.toml")
    assert [device.name for device in cell.devices if device.gate == pin] == names

    parts = input_cap_parts(divider_schematic, pin, "tt")
    assert [gate.name for gate in parts.gates] == [f"X{name}" for name in names]
    assert parts.wires == []

    # Every device has one side on a supply and the other on a node that
    # swings against the pin, and each finger is one more device
    expected = 0.0
    for name in names:
        device = cell.device(name)
        card = PFET if device.is_pfet else NFET
        expected += device.fingers * gate_ff(*card, device.width, device.length, 1, 2)
    assert parts.total_ff == pytest.approx(expected, rel=1e-6)


def test_div2_pins_in_pieces():
    reset = input_cap_parts(CASES / "handcalc_div2_pins.spice", "RESET_B", "tt")
    clock = input_cap_parts(CASES / "handcalc_div2_pins.spice", "CLK", "tt")
    assert [gate.name for gate in reset.gates] == ["X2", "X3", "X4", "X5"]
    assert [gate.name for gate in clock.gates] == ["X0", "X1"]

    # C2 joins the two pins and counts for each, C3 joins two pieces of RESET_B
    assert [wire.name for wire in reset.wires] == ["C0", "C1", "C2"]
    assert [wire.name for wire in clock.wires] == ["C2", "C4"]
    assert reset.wire_ff == pytest.approx(0.6)
    assert clock.wire_ff == pytest.approx(0.35)

    # Drain and source named the other way round give the same sum
    nfet, pfet = gate_ff(*NFET, 0.42, 0.15, 1, 2), gate_ff(*PFET, 0.64, 0.15, 1, 2)
    assert reset.total_ff == pytest.approx(0.6 + 2 * nfet + 2 * pfet, rel=1e-6)
    by_name = {gate.name: gate for gate in reset.gates}
    assert by_name["X2"].farads == pytest.approx(by_name["X4"].farads)
    assert by_name["X3"].farads == pytest.approx(by_name["X5"].farads)
