# ------------------------------------------------------------------------------
# inv_2.py
# Inverter, drive 2
# ------------------------------------------------------------------------------

from undel.cell import Cell, Port
from undel.cells.stages import LOGIC_SUPPLIES, inverter


def build() -> Cell:
    # Three fingers: two missed the 70 ps target at 10 fF even with strapped sources
    devices, columns = inverter("0", "A", "Y", 3, "wn", "wp", strap=True)
    return Cell(
        name="undel__inv_2",
        ports=[Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
        devices=devices,
        columns=columns,
        function={"Y": "!A"},
        size_names=("wn", "wp"),
    )
