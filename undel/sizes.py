# ------------------------------------------------------------------------------
# sizes.py
# Device sizes that each corner's models accept
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from undel import cells
from undel.cell import CellError
from undel.files import write_atomic
from undel.models import (LIBRARY, MICRON, Bin, ModelError, corner_lines, load_kit, model_bins,
                          model_library)

SUPPLY = 1.8
EDGE   = 1e-9   # m, distance from a shared bin limit that counts as on it


class SizeError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Size:
    model: str
    width: float
    length: float

    def __str__(self) -> str:
        return f"{self.model} W={self.width:g} L={self.length:g}"


# ------------------------------------------------------------------------------
# Bin edges
# ------------------------------------------------------------------------------

def shared_range(value: float, first: tuple[float, float], second: tuple[float, float]) -> bool:
    """Value within both ranges, which overlap by more than a point."""
    low, high = max(first[0], second[0]), min(first[1], second[1])
    return high - low > EDGE and low - EDGE <= value <= high + EDGE


def edge_reason(size: Size, bins: list[Bin]) -> str | None:
    width, length = size.width * MICRON, size.length * MICRON
    reasons = []
    for lower in bins:
        for upper in bins:
            if upper is lower:
                continue

            # Two bins that touch only at a corner share no edge, so a size
            # at a corner is named by its four neighbour pairs, not six.
            if (abs(lower.wmax - upper.wmin) <= EDGE and abs(width - lower.wmax) <= EDGE
                    and shared_range(length, (lower.lmin, lower.lmax), (upper.lmin, upper.lmax))):
                reasons.append(f"on the edge of bins {lower.card} and {upper.card} "
                               f"(W = {size.width:g} um)")
            if (abs(lower.lmax - upper.lmin) <= EDGE and abs(length - lower.lmax) <= EDGE
                    and shared_range(width, (lower.wmin, lower.wmax), (upper.wmin, upper.wmax))):
                reasons.append(f"on the edge of bins {lower.card} and {upper.card} "
                               f"(L = {size.length:g} um)")
    return "; ".join(reasons) or None


def bin_edges(sizes, corner: str, library: str | Path | None = None) -> dict[Size, str]:
    """Sizes that lie on the edge of two bins of the corner's model cards.

    ngspice's pick between the two cards of an edge depends on its
    compatibility mode, so a size on an edge can run with different cards in
    characterisation and in a later simulation. The cards are read from the
    files that the corner's section includes, and no session is run.
    """
    try:
        path = model_library(library)
        checked = sorted({as_size(item) for item in sizes})
        kit = load_kit(path, corner)
        bins = {model: model_bins(kit, model) for model in {size.model for size in checked}}
    except ModelError as error:
        raise SizeError(str(error)) from None
    edges = {}
    for size in checked:
        reason = edge_reason(size, bins[size.model])
        if reason:
            edges[size] = reason
    return edges


# ------------------------------------------------------------------------------
# Sizes of the cells
# ------------------------------------------------------------------------------

def device_size(device) -> Size:
    """Model, W per finger and L of a resolved device."""
    return Size(device.model, round(device.width, 6), round(device.length, 6))


def sizes_in_use(sizing: str | Path = "spec/sizing.toml") -> list[Size]:
    """Every (model, W per finger, L) that a cell of the library uses."""
    found = set()
    for name in cells.CELLS:
        try:
            cell = cells.resolved(name, sizing)
        except CellError as error:
            raise SizeError(str(error)) from None
        found.update(device_size(device) for device in cell.devices)
    return sorted(found)


def as_size(item) -> Size:
    if isinstance(item, Size):
        size = item
    else:
        try:
            model, width, length = item
            size = Size(str(model), float(width), float(length))
        except (TypeError, ValueError):
            raise SizeError(f"not a size (model, W, L): {item!r}") from None
    if not re.fullmatch(r"[A-Za-z]\w*", size.model):
        raise SizeError(f"not a model name: {size.model!r}")
    for value in (size.width, size.length):
        if not (math.isfinite(value) and value > 0):
            raise SizeError(f"{size}: W and L must be positive")
    return size


# ------------------------------------------------------------------------------
# ngspice sessions
# ------------------------------------------------------------------------------

def session_deck(sizes: list[Size], library: str, corner: str, title: str) -> str:
    """Each device on its own drain node, gate fully on, with a 0 V ammeter."""
    lines = [f"* {title}",
             f'.lib "{library}" {corner}',
             f"vhigh high 0 {SUPPLY}"]
    for index, size in enumerate(sizes):
        size_dims = f"w={size.width:g} l={size.length:g}"
        if "pfet" in size.model:
            lines.append(f"xsize{index} d{index} 0 high high {size.model} {size_dims}")
            lines.append(f"vdsize{index} d{index} 0 0")
        else:
            lines.append(f"xsize{index} d{index} high 0 0 {size.model} {size_dims}")
            lines.append(f"vdsize{index} high d{index} 0")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# The runner reads no .spiceinit (-n) and sources the deck from .control, so
# ng_nomodcheck in a user's init file can never switch off the BSIM4
# parameter check, which is the check that rejects the bad hvt bins.
RUNNER = """* size table runner
.control
set num_threads=1
set ngbehavior=hsa
source {deck}
op
print all
.endc
.end
"""


def run_session(sizes: list[Size], library: str, corner: str, folder: Path,
                number: int, ngspice: str) -> tuple[int, str]:
    deck = folder / f"session{number}.cir"
    runner = folder / f"session{number}.sp"
    deck.write_text(session_deck(sizes, library, corner, f"size table, corner {corner}, session {number}"))
    runner.write_text(RUNNER.format(deck=deck.name))
    try:
        result = subprocess.run([ngspice, "-b", "-n", runner.name], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SizeError(f"ngspice did not start: {error}") from None
    (folder / f"session{number}.log").write_text(result.stdout)
    return result.returncode, result.stdout


def drain_currents(log: str) -> dict[int, float]:
    currents = {}
    for match in re.finditer(r"^vdsize(\d+)#branch\s*=\s*(\S+)", log, re.M):
        try:
            currents[int(match.group(1))] = float(match.group(2))
        except ValueError:
            currents[int(match.group(1))] = math.nan
    return currents


def offenders(log: str) -> dict[int, str]:
    """Devices that a failed session's log blames, with ngspice's reason."""
    blamed: dict[int, list[str]] = {}
    bins: dict[int, str] = {}
    device = None
    for line in log.splitlines():
        named = re.search(r"\bxsize(\d+)[.:](\S*)", line)
        if named:
            device = int(named.group(1))
            card = re.search(r"model xsize\d+:(\S+)", line)
            if card:
                bins[device] = card.group(1)
        if device is None:
            continue
        text = line.strip()
        if "could not find a valid modelname" in text:
            blamed.setdefault(device, []).append("could not find a valid modelname")
        elif text.startswith("Fatal:"):
            blamed.setdefault(device, []).append(text.removeprefix("Fatal:").strip().rstrip("."))
    reasons = {}
    for device, messages in blamed.items():
        reason = "; ".join(dict.fromkeys(messages))
        if device in bins:
            reason += f" ({bins[device]})"
        reasons[device] = reason
    return reasons


def failure_line(log: str, code: int) -> str:
    for line in log.splitlines():
        if re.search(r"error|fatal|abort|singular|too small", line, re.I):
            return line.strip()
    return f"ngspice exited with code {code}"


def size_table(sizes, corner: str, folder: str | Path, library: str | Path | None = None,
               ngspice: str = "ngspice") -> dict[Size, str]:
    """Run every size at one corner and return {size: "ok" or the reason}.

    A size on the edge of two model bins is rejected from the model cards
    alone and is left out of the sessions. A failing session is rerun without
    the device that ngspice's log blames. When the log blames none, the set is
    halved. The count of sessions is capped at the number of sizes run plus
    one, and a table left incomplete at the cap raises SizeError.
    """
    try:
        path = model_library(library)
        corner_lines(path, corner)
    except ModelError as error:
        raise SizeError(str(error)) from None
    if library is None and Path(os.environ["PDK_ROOT"]).is_absolute():
        deck_library = f"$PDK_ROOT/{LIBRARY}"
    else:
        deck_library = str(path.resolve())
    pending = sorted({as_size(item) for item in sizes})
    if not pending:
        raise SizeError("no sizes given")
    table = bin_edges(pending, corner, path)
    pending = [size for size in pending if size not in table]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("session*"):
        old.unlink()

    groups = [pending] if pending else []
    limit = len(pending) + 1
    sessions = 0
    while groups:
        if sessions >= limit:
            left = ", ".join(str(size) for group in groups for size in group)
            raise SizeError(f"corner {corner}: {limit} sessions used, still open: {left}")
        group = groups.pop(0)
        sessions += 1
        code, log = run_session(group, deck_library, corner, folder, sessions, ngspice)
        loading = re.search(r"^.*(could not find (library|include) file|fatal error in ngspice).*$",
                            log, re.I | re.M)
        if loading:
            raise SizeError(f"corner {corner}: models did not load: {loading.group(0).strip()}")
        currents = drain_currents(log)

        if code == 0 and set(currents) == set(range(len(group))):
            for index, size in enumerate(group):
                current = currents[index]
                if math.isfinite(current) and current > 0:
                    table[size] = "ok"
                else:
                    table[size] = f"no drain current with the gate on ({current:g} A)"
            continue

        blamed = {index: reason for index, reason in offenders(log).items() if index < len(group)}
        if blamed:
            for index, reason in blamed.items():
                table[group[index]] = reason
            rest = [size for index, size in enumerate(group) if index not in blamed]
            if rest:
                groups.insert(0, rest)
        elif len(group) == 1:
            table[group[0]] = failure_line(log, code)
        else:
            half = len(group) // 2
            groups[:0] = [group[:half], group[half:]]
    return table


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

def table_text(table: dict[Size, str], corner: str) -> str:
    lines = ["# Device sizes run at one corner, written by undel.sizes",
             f"corner = {json.dumps(corner)}", ""]
    for size in sorted(table):
        lines += ["[[size]]",
                  f"model  = {json.dumps(size.model)}",
                  f"width  = {size.width!r}",
                  f"length = {size.length!r}",
                  f"result = {json.dumps(table[size])}",
                  ""]
    return "\n".join(lines)


def read_table(path: str | Path) -> tuple[str, dict[Size, str]]:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
        corner = data["corner"]
        if not isinstance(corner, str) or not corner:
            raise TypeError(f"corner {corner!r} is not a name")
        table = {}
        for entry in data.get("size", []):
            size = as_size((entry["model"], entry["width"], entry["length"]))
            size = Size(size.model, round(size.width, 6), round(size.length, 6))
            result = entry["result"]
            if not isinstance(result, str) or not result.strip():
                raise TypeError(f"{size}: result {result!r} is not a text")
            if size in table:
                raise TypeError(f"{size} appears twice")
            table[size] = " ".join(result.split())
    except (ValueError, KeyError, TypeError, SizeError) as error:
        # TOMLDecodeError and UnicodeDecodeError are ValueErrors
        message = " ".join(str(error).split())
        raise SizeError(f"{path}: not a size table ({message})") from None
    return corner, table


def write_table(path: str | Path, table: dict[Size, str], corner: str) -> None:
    write_atomic(path, table_text(table, corner))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.sizes")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--sizing", default="spec/sizing.toml")
    parser.add_argument("--candidates", help="size table whose sizes are run as well")
    parser.add_argument("--folder", help="run folder, by default next to --out, named after the corner")
    parser.add_argument("--report-only", action="store_true",
                        help="exit 0 when a size in use is rejected, so each cell's build can refuse it")
    args = parser.parse_args(argv)

    out = Path(args.out)
    folder = Path(args.folder) if args.folder else out.parent / args.corner
    try:
        used = sizes_in_use(args.sizing)
        candidates = list(read_table(args.candidates)[1]) if args.candidates else []
        table = size_table(used + candidates, args.corner, folder)
        write_table(out, table, args.corner)
    except SizeError as error:
        print(f"undel.sizes: {error}", file=sys.stderr)
        return 1

    rejected = [size for size in used if table[size] != "ok"]
    for size in rejected:
        print(f"undel.sizes: {args.corner}: {size} in use but rejected: {table[size]}", file=sys.stderr)
    return 1 if rejected and not args.report_only else 0


if __name__ == "__main__":
    sys.exit(main())
