# ------------------------------------------------------------------------------
# build.py
# Command line that writes each cell's views
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from undel import cells
from undel.cell import CellError, backend_name
from undel.files import write_atomic
from undel.layout import LayoutRefused, draw
from undel.liberty import LibertyError, read_library
from undel.schematic import cdl
from undel.sizes import SizeError, device_size, read_table
from undel.targets import TargetError, load_targets
from undel.tech import TechError, load_tech
from undel.views.verilog import outputs, verilog


def timed_verilog(cell, liberty: str, targets: str) -> str:
    # A cell without outputs (the tap) has no arcs, so it reads neither file
    if not outputs(cell):
        return verilog(cell)
    try:
        library = read_library(liberty)
        target = load_targets(targets).get(cell.name)
    except (LibertyError, TargetError) as error:
        raise CellError(f"{cell.name}: {error}") from None
    if target is None:
        raise CellError(f"{cell.name}: no delay target in {targets}")
    return verilog(cell, library, target)


def check_sizes(cell, paths: list[str]) -> None:
    """Refuse a cell with a device size that the models of a corner reject."""
    tables = {}
    for path in paths:
        corner, table = read_table(path)
        if corner in tables:
            raise SizeError(f"{path}: a second size table of corner {corner}")
        tables[corner] = table

    for corner, table in tables.items():
        for device in cell.devices:
            size = device_size(device)
            result = table.get(size)
            if result is None:
                raise CellError(f"{cell.name}/{device.name}: {size} not in the size table of {corner}")
            if result != "ok":
                raise CellError(f"{cell.name}/{device.name}: {size} rejected at {corner}: {result}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.build")
    parser.add_argument("view", choices=["gds", "cdl", "verilog"])
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tech", default="tech/sky130hs.toml")
    parser.add_argument("--sizing", default="spec/sizing.toml")
    parser.add_argument("--liberty", default="build/lib/undel__tt_025C_1v80.lib")
    parser.add_argument("--targets", default="spec/targets.toml")
    parser.add_argument("--sizes", action="append", default=[], metavar="TABLE",
                        help="size table of one corner from undel.sizes, repeated for each corner")
    args = parser.parse_args(argv)

    try:
        cell = cells.resolved(args.cell, args.sizing)
        check_sizes(cell, args.sizes)

        # Every view waits for a layout that can be drawn, so a cell that
        # the back end refuses leaves no view of its own behind
        library = draw(cell, load_tech(args.tech), backend_name(args.cell, args.sizing))
        out = Path(args.out)
        if args.view == "gds":
            write_atomic(out, library=library)
        elif args.view == "cdl":
            write_atomic(out, cdl(cell))
        elif args.view == "verilog":
            write_atomic(out, timed_verilog(cell, args.liberty, args.targets))
    except (CellError, LayoutRefused, SizeError, TechError) as error:
        print(f"undel.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
