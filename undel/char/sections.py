# ------------------------------------------------------------------------------
# sections.py
# Measured skew of the kit's model sections
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from undel.char import CharError
from undel.char.plan import COMBINED_LIBRARY, model_library, model_sections

# Test devices
WIDTH_UM  = 0.42
LENGTH_UM = 0.15
BIAS_V    = 1.8
TEMP_C    = 25

# A section is fast or slow only past this share of its tt current
SKEW_LIMIT = 0.02

# The kit's model load costs about 10 s, and the machine is shared
WORKERS = 2

DECK = """\
* nfet_01v8 and pfet_01v8 drain currents, section {section}
.lib "$PDK_ROOT/{library}" {section}
.temp {temp}

vsupply supply 0 {bias}
xn ndrain supply 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
vnsense supply ndrain 0
xp pdrain 0 supply supply sky130_fd_pr__pfet_01v8 w={width} l={length}
vpsense pdrain 0 0

.control
set num_threads=1
op
let nfet = 1e6 * abs(vnsense#branch)
let pfet = 1e6 * abs(vpsense#branch)
echo "RESULT nfet_ua $&nfet"
echo "RESULT pfet_ua $&pfet"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Drain currents
# ------------------------------------------------------------------------------

def deck(section: str) -> str:
    return DECK.format(section=section, library=COMBINED_LIBRARY, temp=TEMP_C, bias=BIAS_V,
                       width=WIDTH_UM, length=LENGTH_UM)


def current(text: str, section: str, device: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"section {section}: {device} drain current {text!r} is no number") from None
    if not (math.isfinite(value) and value > 0):
        raise CharError(f"section {section}: {device} drain current {text!r} is not a positive number")
    return value


def parse_currents(log: str, section: str) -> tuple[float, float]:
    """nfet and pfet drain currents in uA from the RESULT lines of a session log."""
    found: dict[str, str] = {}
    for line in log.splitlines():
        if line.startswith("Error"):
            raise CharError(f"section {section}: ngspice: {line.strip()}")
        if not line.startswith("RESULT"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in ("nfet_ua", "pfet_ua") or words[1] in found:
            raise CharError(f"section {section}: unparsed result line {line.strip()!r}")
        found[words[1]] = words[2]

    for name in ("nfet_ua", "pfet_ua"):
        if name not in found:
            raise CharError(f"section {section}: no {name.removesuffix('_ua')} drain current in the log")
    return current(found["nfet_ua"], section, "nfet"), current(found["pfet_ua"], section, "pfet")


def check_section(section: str) -> None:
    try:
        library = model_library()
    except CharError as error:
        raise CharError(f"section {section}: {error}") from None
    if section not in model_sections(library):
        raise CharError(f"section {section}: not in the kit's model library")


def drain_currents(section: str, folder: str | Path, ngspice: str = "ngspice") -> tuple[float, float]:
    """Saturation currents of both devices in one ngspice session, in uA."""
    check_section(section)
    if shutil.which(ngspice) is None:
        raise CharError(f"section {section}: {ngspice} is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "currents.sp"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck(section))
    log_path.unlink(missing_ok=True)

    # -n keeps a user's .spiceinit out of the session
    with open(log_path, "w") as log:
        status = subprocess.run([ngspice, "-b", "-n", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise CharError(f"section {section}: ngspice exited with {status}, see {log_path}")
    return parse_currents(log_path.read_text(errors="replace"), section)


def measure(sections, root: str | Path) -> dict[str, tuple[float, float]]:
    """Currents of every section, each in its own folder under root."""
    root = Path(root)
    sections = list(dict.fromkeys(sections))
    for section in sections:
        check_section(section)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {section: pool.submit(drain_currents, section, root / section)
                   for section in sections}
        return {section: future.result() for section, future in futures.items()}


# ------------------------------------------------------------------------------
# Skew against tt
# ------------------------------------------------------------------------------

def pair(values, section: str, name: str) -> tuple[float, float]:
    try:
        nfet, pfet = values
        nfet, pfet = float(nfet), float(pfet)
    except (TypeError, ValueError):
        raise CharError(f"section {section}: {name} {values!r} is not an (nfet, pfet) pair of currents") from None
    for value in (nfet, pfet):
        if not (math.isfinite(value) and value > 0):
            raise CharError(f"section {section}: {name} {values!r} holds a current that is not positive")
    return nfet, pfet


def letter(value: float, typical: float) -> str:
    if value > typical * (1 + SKEW_LIMIT):
        return "f"
    if value < typical * (1 - SKEW_LIMIT):
        return "s"
    return "t"


def skew(section: str, tt_currents, currents) -> str:
    """Measured behaviour against tt, n first then p (the kit's sf measures fs)."""
    typical = pair(tt_currents, section, "tt currents")
    measured = pair(currents, section, "currents")
    return letter(measured[0], typical[0]) + letter(measured[1], typical[1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.char.sections",
                                     description="Drain currents and measured skew of model sections")
    parser.add_argument("sections", nargs="+", metavar="SECTION")
    parser.add_argument("--folder", default="build/sections")
    args = parser.parse_args(argv)

    try:
        currents = measure(["tt", *args.sections], args.folder)
        for section in dict.fromkeys(args.sections):
            nfet, pfet = currents[section]
            measured = skew(section, currents["tt"], currents[section])
            print(f"{section:<8} nfet {nfet:8.2f} uA   pfet {pfet:8.2f} uA   measured {measured}")
    except CharError as error:
        print(f"undel.char.sections: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
