# ------------------------------------------------------------------------------
# dly2_1.py
# Delay cell DLY2, stacked long-channel stages
# ------------------------------------------------------------------------------

from undel.cell import Cell
from undel.cells.stages import delay_chain


def build() -> Cell:
    return delay_chain("undel__dly2_1", depth=2, settle_ns=2.0)
