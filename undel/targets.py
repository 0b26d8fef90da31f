# ------------------------------------------------------------------------------
# targets.py
# Reader of the specification's delay targets
# ------------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL_KEYS = {"load_ff", "slow_max_ps", "fast_min_ps", "balance_max_pct", "clear_max_ps"}
CONDITION_KEYS = {"transition_ns", "ss_factor"}


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    cell: str
    load_ff: float
    transition_ns: float
    ss_factor: float
    slow_max_ps: float
    fast_min_ps: float | None = None
    balance_max_pct: float | None = None
    clear_max_ps: float | None = None

    @property
    def window(self) -> bool:
        return self.fast_min_ps is not None

    @property
    def ss_slow_max_ps(self) -> float:
        return self.ss_factor * self.slow_max_ps

    @property
    def ss_clear_max_ps(self) -> float | None:
        return None if self.clear_max_ps is None else self.ss_factor * self.clear_max_ps


def positive(where: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise TargetError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def load_targets(path: str | Path = "spec/targets.toml") -> dict[str, Target]:
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TargetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: {error}") from None

    condition = table.pop("condition", None)
    if not isinstance(condition, dict) or set(condition) != CONDITION_KEYS:
        raise TargetError(f"{path}: [condition] must give exactly {sorted(CONDITION_KEYS)}")
    transition = positive(f"{path} [condition]", "transition_ns", condition["transition_ns"])
    ss_factor = positive(f"{path} [condition]", "ss_factor", condition["ss_factor"])

    targets = {}
    for cell, entry in table.items():
        where = f"{path} [{cell}]"
        if not isinstance(entry, dict):
            raise TargetError(f"{where} is not a table")
        unknown = set(entry) - CELL_KEYS
        if unknown:
            raise TargetError(f"{where}: unknown key {sorted(unknown)[0]}")
        if "load_ff" not in entry:
            raise TargetError(f"{where}: load_ff is missing")
        if "slow_max_ps" not in entry:
            raise TargetError(f"{where}: slow_max_ps is missing")
        values = {key: positive(where, key, value) for key, value in entry.items()}
        if values.get("fast_min_ps", 0) > values["slow_max_ps"]:
            raise TargetError(f"{where}: fast_min_ps {values['fast_min_ps']:.10g} is above "
                              f"slow_max_ps {values['slow_max_ps']:.10g}")
        targets[cell] = Target(cell=cell, transition_ns=transition, ss_factor=ss_factor, **values)
    return targets
