# ------------------------------------------------------------------------------
# run.py
# One ngspice session for one cell at one corner
# ------------------------------------------------------------------------------

from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

from undel.cell import Cell
from undel.char import CharError, flop
from undel.char.deck import arc_of, deck
from undel.char.plan import TRANSITIONS_NS, Corner, loads_ff, model_library
from undel.char.results import parse_log, tables
from undel.files import write_atomic

MODEL_LIBRARY_TEXT = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def characterise(cell: Cell, corner: Corner, netlist: Path, folder: Path) -> dict:
    """Runs the deck in its own folder and returns the cell's tables."""
    model_library()
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)

    deck_path = folder / "char.sp"
    if cell.flop:
        deck_path.write_text(flop.deck(cell, corner, netlist, MODEL_LIBRARY_TEXT))
    else:
        arc = arc_of(cell)
        deck_path.write_text(deck(cell, corner, netlist, MODEL_LIBRARY_TEXT))

    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise CharError(f"{cell.name} {corner.name}: ngspice exited with {status}, see {log_path}")

    if cell.flop:
        leakage, points = flop.parse_log(text, cell.name, corner.name)
        measured = flop.tables(cell, corner.name, corner.vdd, leakage, points)
    else:
        leakage, points = parse_log(text, cell.name, corner.name, arc)
        measured = tables(cell.name, corner.name, corner.vdd, arc, leakage, points,
                          settle_ns=cell.settle_ns)
    result = {
        "cell": cell.name,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "index_1": list(TRANSITIONS_NS),
        "index_2": [load / 1000 for load in loads_ff(cell.name)],
        **measured,
    }
    write_atomic(result_path, json.dumps(result, indent=1) + "\n")
    return result
