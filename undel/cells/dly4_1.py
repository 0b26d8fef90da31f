# ------------------------------------------------------------------------------
# dly4_1.py
# Delay cell DLY4, stacked long-channel stages
# ------------------------------------------------------------------------------

from undel.cell import Cell
from undel.cells.stages import delay_chain


def build() -> Cell:
    return delay_chain("undel__dly4_1", depth=2, settle_ns=4.0)
