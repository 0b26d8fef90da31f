# ------------------------------------------------------------------------------
# handcalc.py
# Hand sum of a pin's input capacitance
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from undel.models import MICRON, ModelError, bin_card, load_kit, model_library, spice_lines, spice_number

EPSILON_0 = 8.8541878128e-12   # F/m
SUPPLIES  = ("VGND", "VNB", "VPB", "VPWR")
CARD_KEYS = ("toxe", "epsrox", "cgso", "cgdo")


class HandcalcError(Exception):
    pass


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class Wire:
    name: str
    net: str
    other: str
    farads: float


@dataclass
class GateCap:
    name: str
    model: str
    width: float
    length: float
    card: str
    source: str
    cox: float              # F/m2
    channel: float          # F
    source_overlap: float   # F, Miller factor included
    drain_overlap: float    # F, Miller factor included
    note: str = ""

    @property
    def farads(self) -> float:
        return self.channel + self.source_overlap + self.drain_overlap


@dataclass
class InputCap:
    pin: str
    corner: str
    wires: list[Wire]
    gates: list[GateCap]

    @property
    def wire_ff(self) -> float:
        return sum(wire.farads for wire in self.wires) * 1e15

    @property
    def gate_ff(self) -> float:
        return sum(gate.farads for gate in self.gates) * 1e15

    @property
    def total_ff(self) -> float:
        return self.wire_ff + self.gate_ff


def base_net(net: str) -> str:
    return net.split("__", 1)[0]


def instance_values(words: list[str], line_number: int, path: Path) -> tuple[list[str], dict[str, str]]:
    positional, values = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        else:
            positional.append(word)
    if not positional or any(not value for value in values.values()):
        raise HandcalcError(f"{path}:{line_number}: unparsed line")
    return positional, values


def input_cap_parts(extracted_netlist: str | Path, pin: str = "A", corner: str = "tt",
                    library: str | Path | None = None, supplies=SUPPLIES) -> InputCap:
    """Parts of the hand sum that input_cap_hand adds up."""
    path = Path(extracted_netlist)
    if not path.is_file():
        raise HandcalcError(f"{path}: missing")
    try:
        kit_path = model_library(library)
    except ModelError as error:
        raise HandcalcError(str(error)) from None
    # '=' split off its neighbours so that "w = 1" reads as "w=1"
    text = re.sub(r"\s*=\s*", "=", path.read_text(errors="replace"))

    wires, devices = [], []
    ports = None
    for number, line in spice_lines(text):
        words = line.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise HandcalcError(f"{path}: more than one subcircuit")
            ports = words[2:]
        elif words[0].lower() in (".ends", ".end"):
            continue
        elif kind == "c":
            positional, _ = instance_values(words, number, path)
            if len(positional) != 4:
                raise HandcalcError(f"{path}:{number}: unparsed line")
            try:
                farads = spice_number(positional[3])
            except ValueError:
                raise HandcalcError(f"{path}:{number}: unparsed capacitor value") from None
            ends = [net for net in positional[1:3] if base_net(net) == pin]
            if len(ends) == 1:
                other = positional[2] if ends[0] == positional[1] else positional[1]
                wires.append(Wire(positional[0], ends[0], other, farads))
        elif kind in ("x", "m"):
            positional, values = instance_values(words, number, path)
            if len(positional) != 6 or "w" not in values or "l" not in values:
                raise HandcalcError(f"{path}:{number}: unparsed device line")
            devices.append((number, positional, values))
        elif kind == "r":
            continue
        else:
            raise HandcalcError(f"{path}:{number}: unparsed line")
    if ports is None:
        raise HandcalcError(f"{path}: no subcircuit")
    if pin not in ports:
        raise HandcalcError(f"{path}: no pin {pin}")

    try:
        kit = load_kit(kit_path, corner)
    except ModelError as error:
        raise HandcalcError(str(error)) from None

    gates = []
    for number, (name, drain, gate, source, _body, model), values in devices:
        if base_net(gate) != pin:
            continue
        try:
            width, length = spice_number(values["w"]), spice_number(values["l"])
            multiplier = spice_number(values.get("m", values.get("mult", "1")))
            fingers = spice_number(values.get("nf", "1"))
        except ValueError:
            raise HandcalcError(f"{path}:{number}: unparsed device size") from None
        if fingers != 1:
            raise HandcalcError(f"{path}:{number}: nf={fingers:g} not handled, one finger a device")

        try:
            card, edge = bin_card(kit, model, width, length, CARD_KEYS)
        except ModelError as error:
            raise HandcalcError(str(error)) from None
        try:
            toxe, epsrox, cgso, cgdo = (kit.value(card.values[key]) for key in CARD_KEYS)
        except KeyError as error:
            raise HandcalcError(f"{card.file}: card {card.name} has no {error.args[0]}") from None
        except ModelError as error:
            raise HandcalcError(str(error)) from None

        # Extraction names drain and source in no particular order, so the
        # overlap on the side that is not a supply is the one doubled.
        source_factor = 1 if base_net(source) in supplies else 2
        drain_factor = 1 if base_net(drain) in supplies else 2
        area_width = width * MICRON * multiplier
        cox = epsrox * EPSILON_0 / toxe
        gates.append(GateCap(
            name=name, model=model, width=width, length=length,
            card=card.name, source=f"{card.file} line {card.line}", cox=cox,
            channel=cox * area_width * length * MICRON,
            source_overlap=source_factor * cgso * area_width,
            drain_overlap=drain_factor * cgdo * area_width,
            note=f"on the bin edge with {', '.join(edge)}" if edge else ""))
    if not gates:
        raise HandcalcError(f"{path}: no device gate on pin {pin}")
    return InputCap(pin, corner, wires, gates)


def input_cap_hand(extracted_netlist: str | Path, pin: str = "A", corner: str = "tt",
                   library: str | Path | None = None, supplies=SUPPLIES) -> float:
    """Hand sum of a pin's input capacitance in fF.

        C_in = sum(C_wire) + sum over gates on the pin of
               (Cox W L + k_s cgso W + k_d cgdo W),   Cox = epsrox eps_0 / toxe

    C_wire is every extracted capacitor with exactly one end on the pin's net
    (the pin or a piece named PIN__*). W and L are the drawn sizes of the
    device line. toxe, epsrox, cgso and cgdo are read from the card of the bin
    that holds W and L, in the model files that the corner's section of the
    combined library includes, with the corner's parameters. k is 1 for an
    overlap whose diffusion is on a supply net and 2 otherwise, because that
    node swings opposite to the input (Miller effect).

    `python -m undel.handcalc NETLIST` prints every part with the card, file
    and line it was read from.
    """
    return input_cap_parts(extracted_netlist, pin, corner, library, supplies).total_ff


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(parts: InputCap) -> str:
    lines = [f"pin {parts.pin}, corner {parts.corner}",
             f"{'wires':<12}{len(parts.wires):>4} capacitors {parts.wire_ff:10.4f} fF"]
    for gate in parts.gates:
        lines.append(f"{gate.name:<12}{gate.model} W={gate.width:g} L={gate.length:g} "
                     f"card {gate.card} ({gate.source}) Cox={gate.cox * 1e3:.4f} fF/um2 "
                     f"channel {gate.channel * 1e15:.4f} overlap {gate.source_overlap * 1e15:.4f}"
                     f" + {gate.drain_overlap * 1e15:.4f} = {gate.farads * 1e15:.4f} fF {gate.note}".rstrip())
    lines.append(f"{'gates':<12}{len(parts.gates):>4} devices    {parts.gate_ff:10.4f} fF")
    lines.append(f"{'total':<27}{parts.total_ff:10.4f} fF")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.handcalc")
    parser.add_argument("netlist")
    parser.add_argument("--pin", default="A")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(report(input_cap_parts(args.netlist, args.pin, args.corner)))
    except HandcalcError as error:
        print(f"undel.handcalc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
