# ------------------------------------------------------------------------------
# handcalc.py
# Hand sum of a pin's input capacitance
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import ast
import math
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from undel.sizes import SizeError, corner_lines, model_library

EPSILON_0 = 8.8541878128e-12   # F/m
MICRON    = 1e-6               # the kit sets .option scale=1.0u
SUPPLIES  = ("VGND", "VNB", "VPB", "VPWR")
CARD_KEYS = ("toxe", "epsrox", "cgso", "cgdo")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class HandcalcError(Exception):
    pass


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                         text.strip().strip("'\""), re.I)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(text: str) -> list[tuple[int, str]]:
    """Logical lines with continuations joined and comments dropped."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")


# ------------------------------------------------------------------------------
# Model cards of one corner
# ------------------------------------------------------------------------------

@dataclass
class Card:
    name: str
    file: str
    line: int
    values: dict[str, str]


@dataclass
class Kit:
    library: Path
    corner: str
    params: dict[str, str] = field(default_factory=dict)
    # subcircuit name: (model called by its M line, cards defined inside)
    subckts: dict[str, tuple[str | None, list[Card]]] = field(default_factory=dict)
    cards: list[Card] = field(default_factory=list)

    def value(self, text: str, seen: tuple[str, ...] = ()) -> float:
        text = text.strip()
        if (text.startswith("{") and text.endswith("}")) or text.startswith("'"):
            return self.evaluate(text.strip("{}'"), seen)
        try:
            return spice_number(text)
        except ValueError:
            return self.evaluate(text, seen)

    def parameter(self, name: str, seen: tuple[str, ...]) -> float:
        key = name.lower()
        if key in seen:
            raise HandcalcError(f"corner {self.corner}: parameter {name} depends on itself")
        if key not in self.params:
            raise HandcalcError(f"corner {self.corner}: parameter {name} is not defined")
        return self.value(self.params[key], seen + (key,))

    def evaluate(self, expression: str, seen: tuple[str, ...]) -> float:
        functions = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
                     "min": min, "max": max}
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                     ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                     ast.Pow: lambda a, b: a ** b}

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.Name):
                return self.parameter(node.id, seen)
            if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
                operand = walk(node.operand)
                return -operand if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp) and type(node.op) in operators:
                return operators[type(node.op)](walk(node.left), walk(node.right))
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                    and node.func.id.lower() in functions and not node.keywords):
                return functions[node.func.id.lower()](*[walk(argument) for argument in node.args])
            raise HandcalcError(f"corner {self.corner}: cannot evaluate {expression!r}")

        try:
            tree = ast.parse(expression.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise HandcalcError(f"corner {self.corner}: cannot evaluate {expression!r}") from None
        try:
            return walk(tree)
        except (ArithmeticError, TypeError, ValueError) as error:
            raise HandcalcError(f"corner {self.corner}: {expression!r}: {error}") from None


def read_kit_file(kit: Kit, path: Path, lines: list[tuple[int, str]]) -> None:
    name = str(path.relative_to(kit.library.parent)) if path.is_relative_to(kit.library.parent) else path.name
    subckt = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1]
            kit.subckts[subckt] = (None, [])
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".param" and subckt is None:
            for key, value in ASSIGNMENT.findall(line[len(words[0]):]):
                kit.params[key.lower()] = value
        elif keyword == ".model" and len(words) > 2:
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            values = {key.lower(): value for key, value in ASSIGNMENT.findall(body.replace("(", " ").replace(")", " "))}
            card = Card(words[1], name, number, values)
            (kit.subckts[subckt][1] if subckt else kit.cards).append(card)
        elif keyword.startswith("m") and subckt is not None and len(words) > 5:
            called, cards = kit.subckts[subckt]
            if called is None:
                kit.subckts[subckt] = (words[5], cards)


@lru_cache(maxsize=8)
def load_kit(library: Path, corner: str) -> Kit:
    """Parameters and cards of one corner: the section and the files it includes."""
    try:
        section = corner_lines(library, corner)
    except SizeError as error:
        raise HandcalcError(str(error)) from None
    kit = Kit(library, corner)
    for number, line in spice_lines("\n".join(section)):
        words = line.split()
        if words[0].lower() == ".include":
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise HandcalcError(f"{library.name}: section {corner} includes a missing file {words[1]}")
            read_kit_file(kit, path, spice_lines(path.read_text(errors="replace")))
        elif words[0].lower() == ".lib":
            raise HandcalcError(f"{library.name}: section {corner} calls another section, not handled")
        else:
            read_kit_file(kit, library, [(number, line)])
    return kit


def model_cards(kit: Kit, model: str) -> tuple[str, list[Card]]:
    """The MOSFET model a device calls and every card of its bins."""
    if model in kit.subckts:
        called, cards = kit.subckts[model]
        if called is None:
            raise HandcalcError(f"corner {kit.corner}: subcircuit {model} calls no MOSFET")
        cards = cards + kit.cards
    else:
        called, cards = model, kit.cards
    family = [card for card in cards if card.name.lower().rsplit(".", 1)[0] == called.lower()]
    if not family:
        raise HandcalcError(f"corner {kit.corner}: no model cards for {model}")
    return called, family


def bin_card(kit: Kit, model: str, width: float, length: float) -> tuple[Card, list[str]]:
    """The card ngspice bins a device into, from the drawn W and L in um.

    A size on the edge between two bins is held by both. ngspice's pick
    between them depends on its compatibility mode, so the edge is accepted
    only when the two cards agree on every value the hand sum reads.
    """
    called, family = model_cards(kit, model)

    held = []
    for card in family:
        try:
            limits = [kit.value(card.values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError:
            if card.name.lower() == called.lower():
                held.append(card)
            continue
        tolerance = 1e-9 * MICRON
        lmin, lmax, wmin, wmax = limits
        if (lmin - tolerance <= length * MICRON <= lmax + tolerance
                and wmin - tolerance <= width * MICRON <= wmax + tolerance):
            held.append(card)
    if not held:
        raise HandcalcError(f"corner {kit.corner}: no bin of {model} holds W={width:g} L={length:g}")

    first = held[0]
    for other in held[1:]:
        for key in CARD_KEYS:
            if first.values.get(key) != other.values.get(key):
                raise HandcalcError(f"corner {kit.corner}: {model} W={width:g} L={length:g} sits on the "
                                    f"edge of {first.name} and {other.name}, which differ in {key}")
    return first, [card.name for card in held[1:]]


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
    except SizeError as error:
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

    kit = load_kit(kit_path, corner)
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

        card, edge = bin_card(kit, model, width, length)
        try:
            toxe, epsrox, cgso, cgdo = (kit.value(card.values[key]) for key in CARD_KEYS)
        except KeyError as error:
            raise HandcalcError(f"{card.file}: card {card.name} has no {error.args[0]}") from None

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
