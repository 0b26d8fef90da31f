# ------------------------------------------------------------------------------
# plan.py
# Corners, table indices and stimulus timing
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from undel.char import CharError

# Table indices
TRANSITIONS_NS = (0.01, 0.03, 0.1, 0.2, 0.4, 0.8, 1.5)
LOADS_FF_DRIVE_1 = (0.5, 2.0, 5.0, 10.0, 25.0, 60.0, 120.0)

# The input is a straight ramp, and its 20 to 80 % time is the index value
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_PER_INDEX = 1.0 / (SLEW_HIGH - SLEW_LOW)

# Stimulus timing
START_NS = 0.05
SETTLE_NS = 0.5
SETTLE_NS_PER_FF = 0.08
SETTLED_SHARE = 0.01
STEPS_PER_RAMP = 20
MAX_STEP_NS = 0.005

# Keeps the last settled sample inside the simulated interval
TAIL_NS = 0.01

COMBINED_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library_name(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"undel__{self.name}_{self.temp:03.0f}C_{volts}"


def model_library() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / COMBINED_LIBRARY
    if not path.is_file():
        raise CharError(f"the kit's combined model library $PDK_ROOT/{COMBINED_LIBRARY} is missing")
    return path


def model_sections(path: Path) -> set[str]:
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", path.read_text(), flags=re.MULTILINE | re.IGNORECASE))


def load_corner(name: str, config: str | Path = "signoff/undel.toml") -> Corner:
    """Corner of the sign-off configuration, checked against the kit's model sections."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise CharError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{config}: {error}") from None

    found = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CharError(f"corner {name}: not defined once in {config}")
    entry = found[0]
    try:
        corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise CharError(f"corner {name}: incomplete in {config} ({error})") from None

    if corner.process not in model_sections(model_library()):
        raise CharError(f"corner {name}: the kit's combined models have no section {corner.process}")
    return corner


def drive(cell_name: str) -> int:
    match = re.search(r"_(\d+)$", cell_name)
    if not match or int(match.group(1)) < 1:
        raise CharError(f"{cell_name}: no drive strength at the end of the name")
    return int(match.group(1))


def loads_ff(cell_name: str) -> tuple[float, ...]:
    scale = drive(cell_name)
    return tuple(load * scale for load in LOADS_FF_DRIVE_1)


@dataclass(frozen=True)
class Window:
    """Timing of one input edge of a table point, from the DC state before it."""
    transition_ns: float
    load_ff: float
    drive: int
    settle_ns: float

    def __post_init__(self):
        value = self.settle_ns
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise CharError(f"settle time {value!r} ns is negative or not finite")

    @property
    def ramp_ns(self) -> float:
        return self.transition_ns * RAMP_PER_INDEX

    @property
    def half_ns(self) -> float:
        return (self.ramp_ns + SETTLE_NS + SETTLE_NS_PER_FF * self.load_ff / self.drive
                + self.settle_ns)

    @property
    def edge_ns(self) -> float:
        return START_NS

    @property
    def end_ns(self) -> float:
        return START_NS + self.half_ns

    @property
    def stop_ns(self) -> float:
        return self.end_ns + TAIL_NS

    @property
    def max_step_ns(self) -> float:
        return min(self.ramp_ns / STEPS_PER_RAMP, MAX_STEP_NS)
