# ------------------------------------------------------------------------------
# divider_sim.py
# ngspice runs and measure reading for divider tests
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from undel import periodbench

MEASURE_FAILED = re.compile(r"^\s*(Error: measure\s+(\w+)\b.*|meas\S*\s+tran\s+(\w+)\s.*failed!)\s*$")


def run_deck(folder: Path, text: str) -> str:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if periodbench.NGSPICE_ERROR.search(line)]
    assert not errors and done.returncode == 0, f"ngspice: {errors[:1] or done.returncode}"
    return output


def measures(output: str, names: list[str]) -> dict[str, float]:
    """Each named measure as printed; a failed, garbled or missing one fails."""
    found = {}
    for line in output.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed:
            raise AssertionError(f"ngspice failed measure {(failed[2] or failed[3]).lower()}")
        words = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if words and words[1].lower() in names:
            try:
                found[words[1].lower()] = float(words[2])
            except ValueError:
                raise AssertionError(f"{words[1]} printed as {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"ngspice printed nothing for {missing[0]}")
    return found
