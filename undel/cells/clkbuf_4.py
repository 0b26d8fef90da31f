# ------------------------------------------------------------------------------
# clkbuf_4.py
# Clock buffer, drive 4, two inverter stages
# ------------------------------------------------------------------------------

from undel.cell import Cell, Port
from undel.cells.stages import LOGIC_SUPPLIES, inverter


def build() -> Cell:
    # The stages share a rail column, with a width step between the narrower
    # input fingers and the output fingers. Straps lower the source resistance.
    first, first_columns = inverter("0", "A", "net_a_b", 2, "wn1", "wp1", strap=True)
    second, second_columns = inverter("1", "net_a_b", "X", 4, "wn2", "wp2", strap=True)
    return Cell(
        name="undel__clkbuf_4",
        ports=[Port("A", "input"), Port("X", "output")] + LOGIC_SUPPLIES,
        devices=first + second,
        columns=first_columns[:-1] + second_columns,
        function={"X": "A"},
        size_names=("wn1", "wp1", "wn2", "wp2"),
    )
