# ------------------------------------------------------------------------------
# inv_2.py
# Inverter, drive 2
# ------------------------------------------------------------------------------

from undel.cell import Cell, Port
from undel.cells.stages import LOGIC_SUPPLIES, inverter


def build() -> Cell:
    devices, columns = inverter("0", "A", "Y", 2, "wn", "wp")
    return Cell(
        name="undel__inv_2",
        ports=[Port("A", "input"), Port("Y", "output")] + LOGIC_SUPPLIES,
        devices=devices,
        columns=columns,
        function={"Y": "!A"},
        size_names=("wn", "wp"),
    )
