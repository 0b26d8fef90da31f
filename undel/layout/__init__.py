# ------------------------------------------------------------------------------
# __init__.py
# Layout back ends behind one draw() interface
# ------------------------------------------------------------------------------

class LayoutRefused(Exception):
    """A back end can't draw the cell exactly as described."""


def draw(cell, tech, backend="gdstk"):
    if backend == "gdstk":
        from undel.layout import gdstk_backend
        return gdstk_backend.draw(cell, tech)
    raise LayoutRefused(f"{cell.name}: no back end named {backend!r}")
