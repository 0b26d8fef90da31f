# ------------------------------------------------------------------------------
# models.py
# Kit model library, corner sections, cards and bins
# ------------------------------------------------------------------------------

from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
MICRON  = 1e-6   # m, the kit sets .option scale=1.0u
LIMITS  = ("lmin", "lmax", "wmin", "wmax")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Model library
# ------------------------------------------------------------------------------

def model_library(library: str | Path | None = None) -> Path:
    """The combined model library, by default the one under $PDK_ROOT."""
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set")
        library = Path(root) / LIBRARY
    library = Path(library)
    if not library.is_file():
        raise ModelError(f"model library missing: {library}")
    return library


def corner_lines(library: Path, corner: str) -> list[str]:
    """Lines of the library's .lib section for one corner."""
    inside = False
    lines = []
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == corner:
            inside = True
            continue
        if inside and len(words) >= 1 and words[0].lower() == ".endl":
            return lines
        if inside:
            lines.append(line)
    if inside:
        raise ModelError(f"{library.name}: section {corner} has no .endl")
    raise ModelError(f"{library.name}: no corner {corner!r}")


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
            raise ModelError(f"corner {self.corner}: parameter {name} depends on itself")
        if key not in self.params:
            raise ModelError(f"corner {self.corner}: parameter {name} is not defined")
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
            raise ModelError(f"corner {self.corner}: cannot evaluate {expression!r}")

        try:
            tree = ast.parse(expression.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise ModelError(f"corner {self.corner}: cannot evaluate {expression!r}") from None
        try:
            return walk(tree)
        except (ArithmeticError, TypeError, ValueError) as error:
            raise ModelError(f"corner {self.corner}: {expression!r}: {error}") from None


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
    section = corner_lines(library, corner)
    kit = Kit(library, corner)
    for number, line in spice_lines("\n".join(section)):
        words = line.split()
        if words[0].lower() == ".include":
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise ModelError(f"{library.name}: section {corner} includes a missing file {words[1]}")
            read_kit_file(kit, path, spice_lines(path.read_text(errors="replace")))
        elif words[0].lower() == ".lib":
            raise ModelError(f"{library.name}: section {corner} calls another section, not handled")
        else:
            read_kit_file(kit, library, [(number, line)])
    return kit


def model_cards(kit: Kit, model: str) -> tuple[str, list[Card]]:
    """The MOSFET model a device calls and every card of its bins."""
    if model in kit.subckts:
        called, cards = kit.subckts[model]
        if called is None:
            raise ModelError(f"corner {kit.corner}: subcircuit {model} calls no MOSFET")
        cards = cards + kit.cards
    else:
        called, cards = model, kit.cards
    family = [card for card in cards if card.name.lower().rsplit(".", 1)[0] == called.lower()]
    if not family:
        raise ModelError(f"corner {kit.corner}: no model cards for {model}")
    return called, family


# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    card: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float


def model_bins(kit: Kit, model: str) -> list[Bin]:
    """Bin limits in m of every card that ngspice can pick for a model."""
    _, family = model_cards(kit, model)

    bins = []
    for card in family:
        missing = [key for key in LIMITS if key not in card.values]
        if missing:
            raise ModelError(f"{card.file} line {card.line}: card {card.name} of {model} "
                             f"has no bin limit {', '.join(missing)}")
        bins.append(Bin(card.name, *(kit.value(card.values[key]) for key in LIMITS)))
    return bins


def bin_card(kit: Kit, model: str, width: float, length: float,
             keys: tuple[str, ...]) -> tuple[Card, list[str]]:
    """The card ngspice bins a device into, from the drawn W and L in um.

    A size on the edge between two bins is held by both. ngspice's pick
    between them depends on its compatibility mode, so the edge is accepted
    only when the two cards agree on every value named in keys.
    """
    called, family = model_cards(kit, model)

    held = []
    for card in family:
        try:
            limits = [kit.value(card.values[key]) for key in LIMITS]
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
        raise ModelError(f"corner {kit.corner}: no bin of {model} holds W={width:g} L={length:g}")

    first = held[0]
    for other in held[1:]:
        for key in keys:
            if first.values.get(key) != other.values.get(key):
                raise ModelError(f"corner {kit.corner}: {model} W={width:g} L={length:g} sits on the "
                                 f"edge of {first.name} and {other.name}, which differ in {key}")
    return first, [card.name for card in held[1:]]
