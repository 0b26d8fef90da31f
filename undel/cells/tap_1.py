# ------------------------------------------------------------------------------
# tap_1.py
# Well tap, one site
# ------------------------------------------------------------------------------

from undel.cell import Cell, Port


def build() -> Cell:
    # VGND and VPWR only: the layout ties the n-well to VPWR and the
    # substrate to VGND, so body ports of their own could never match in LVS.
    return Cell(
        name="undel__tap_1",
        ports=[Port("VGND", "inout", "ground"), Port("VPWR", "inout", "power")],
        role="tap",
        lef_class="CORE WELLTAP",
    )
