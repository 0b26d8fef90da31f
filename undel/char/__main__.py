# ------------------------------------------------------------------------------
# __main__.py
# Command line of the characteriser
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from undel import cells
from undel.cell import CellError
from undel.char import CharError
from undel.char.constraints import characterise_constraints
from undel.char.liberty_writer import lef_area, liberty_text
from undel.char.plan import load_corner
from undel.char.run import MODEL_LIBRARY_TEXT, characterise
from undel.files import write_atomic


def run(args) -> None:
    corner = load_corner(args.corner, args.config)
    cell = cells.resolved(args.cell, args.sizing)
    characterise(cell, corner, Path(args.netlist), Path(args.folder))


def constraints(args) -> None:
    corner = load_corner(args.corner, args.config)
    cell = cells.resolved(args.cell, args.sizing)
    if not cell.flop:
        raise CharError(f"{cell.name} is no flop, so it has no constraints to search")
    characterise_constraints(cell, corner, Path(args.netlist), Path(args.folder), MODEL_LIBRARY_TEXT)


def read_result(path: Path, corner: str) -> dict:
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    if result.get("corner") != corner:
        raise CharError(f"{path}: result of corner {result.get('corner')!r}, not {corner}")
    return result


def liberty(args) -> None:
    corner = load_corner(args.corner, args.config)
    results = {}
    for path in map(Path, args.results):
        result = read_result(path, corner.name)
        results[result["cell"]] = result
    for path in map(Path, args.constraints):
        result = read_result(path, corner.name)
        if result["cell"] not in results:
            raise CharError(f"{path}: constraints of {result['cell']}, which has no result")
        results[result["cell"]]["constraints"] = result

    entries = []
    for name in args.cells:
        cell = cells.resolved(name, args.sizing)
        area = lef_area(Path(args.lef) / f"{name}.lef", name)
        entries.append((cell, results.pop(name, None), area))
    if results:
        raise CharError(f"result of {sorted(results)[0]} names no cell of the library")
    write_atomic(Path(args.out), liberty_text(corner, entries))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.char")
    parser.add_argument("--config", default="signoff/undel.toml")
    parser.add_argument("--sizing", default="spec/sizing.toml")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("run", help="characterise one cell at one corner")
    one.add_argument("cell")
    one.add_argument("--corner", required=True)
    one.add_argument("--netlist", required=True)
    one.add_argument("--folder", required=True)

    search = commands.add_parser("constraints", help="search one flop's constraints at one corner")
    search.add_argument("cell")
    search.add_argument("--corner", required=True)
    search.add_argument("--netlist", required=True)
    search.add_argument("--folder", required=True)

    lib = commands.add_parser("liberty", help="write the Liberty of one corner")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--cells", nargs="+", required=True)
    lib.add_argument("--lef", default="build/lef")
    lib.add_argument("--constraints", action="append", default=[])
    lib.add_argument("--out", required=True)
    lib.add_argument("results", nargs="*")

    args = parser.parse_args(argv)
    where = f"{getattr(args, 'cell', 'liberty')} at {args.corner}"
    try:
        {"run": run, "constraints": constraints, "liberty": liberty}[args.command](args)
    except (CharError, CellError) as error:
        message = str(error)
        if not message.startswith(getattr(args, "cell", "liberty")):
            message = f"{where}: {message}"
        print(f"undel.char: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
