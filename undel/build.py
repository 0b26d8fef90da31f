# ------------------------------------------------------------------------------
# build.py
# Command line that writes each cell's views
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from undel import cells
from undel.cell import CellError, backend_name, load_sizes
from undel.layout import LayoutRefused, draw
from undel.schematic import cdl
from undel.tech import TechError, load_tech
from undel.views.verilog import verilog


def resolved(name: str, sizing: str):
    cell = cells.get(name)
    return cell.resolve(load_sizes(name, sizing))


def write_atomic(path: Path, text: str | None = None, library=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    if library is not None:
        library.write_gds(partial)
    else:
        partial.write_text(text)
    os.replace(partial, path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.build")
    parser.add_argument("view", choices=["gds", "cdl", "verilog"])
    parser.add_argument("cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tech", default="tech/sky130hs.toml")
    parser.add_argument("--sizing", default="spec/sizing.toml")
    args = parser.parse_args(argv)

    try:
        cell = resolved(args.cell, args.sizing)
        out = Path(args.out)
        if args.view == "gds":
            library = draw(cell, load_tech(args.tech), backend_name(args.cell, args.sizing))
            write_atomic(out, library=library)
        elif args.view == "cdl":
            write_atomic(out, cdl(cell))
        elif args.view == "verilog":
            write_atomic(out, verilog(cell))
    except (CellError, LayoutRefused, TechError) as error:
        print(f"undel.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
