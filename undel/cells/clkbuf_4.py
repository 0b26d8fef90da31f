# ------------------------------------------------------------------------------
# clkbuf_4.py
# Clock buffer, drive 4, two inverter stages
# ------------------------------------------------------------------------------

from undel.cell import Break, Cell, Port
from undel.cells.stages import LOGIC_SUPPLIES, inverter


def build() -> Cell:
    first, first_columns = inverter("0", "A", "net_a_b", 1, "wn1", "wp1")
    second, second_columns = inverter("1", "net_a_b", "X", 4, "wn2", "wp2")
    return Cell(
        name="undel__clkbuf_4",
        ports=[Port("A", "input"), Port("X", "output")] + LOGIC_SUPPLIES,
        devices=first + second,
        columns=first_columns + [Break()] + second_columns,
        function={"X": "A"},
        size_names=("wn1", "wp1", "wn2", "wp2"),
    )
