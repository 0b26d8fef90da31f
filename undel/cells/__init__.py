# ------------------------------------------------------------------------------
# __init__.py
# Registry of the library's cells
# ------------------------------------------------------------------------------

from undel.cell import Cell, CellError, load_sizes
from undel.cells import clkbuf_4, div2_1, dly2_1, dly4_1, inv_2, tap_1

BUILDERS = {
    "undel__inv_2":    inv_2.build,
    "undel__clkbuf_4": clkbuf_4.build,
    "undel__dly2_1":   dly2_1.build,
    "undel__dly4_1":   dly4_1.build,
    "undel__div2_1":   div2_1.build,
    "undel__tap_1":    tap_1.build,
}

CELLS = tuple(BUILDERS)


def get(name: str) -> Cell:
    if name not in BUILDERS:
        raise CellError(f"no cell named {name}")
    cell = BUILDERS[name]()
    cell.check()
    return cell


def resolved(name: str, sizing="spec/sizing.toml") -> Cell:
    """The cell with its named sizes replaced by the values in the sizing file."""
    return get(name).resolve(load_sizes(name, sizing))
