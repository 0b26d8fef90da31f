# ------------------------------------------------------------------------------
# files.py
# Atomic writes of generated files
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
from pathlib import Path


def write_atomic(path: str | Path, text: str | None = None, library=None) -> None:
    """Writes a text or a gdstk library beside the path, then renames it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    if library is not None:
        library.write_gds(partial)
    else:
        partial.write_text(text)
    os.replace(partial, path)
