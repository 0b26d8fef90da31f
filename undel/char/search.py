# ------------------------------------------------------------------------------
# search.py
# Bracketed bisection of a constraint boundary
# ------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from undel.char import CharError

# Every constraint here is safer at a larger value. A search starts from a
# bracket of this width around its neighbour's boundary and doubles it, one
# new point at a time, only while both ends agree.
BRACKET_PS    = 25.0
MAX_WIDENINGS = 6
RESOLUTION_PS = 0.1
MAX_STEPS     = 22

# Margin on the safe side of a boundary b: min(MARGIN_PS, MARGIN_SHARE * |b|)
MARGIN_PS    = 2.0
MARGIN_SHARE = 0.15

# Sign-off simulates each value again and also 30 % short of it, which a
# boundary this close to zero can't satisfy both ways
SHORT_SHARE  = 0.3
NEAR_ZERO_PS = 1.0


@dataclass(frozen=True)
class Verdict:
    works: bool
    why: str = ""


@dataclass
class Boundary:
    value_ps: float
    steps: int
    trace: list[tuple[float, bool, str]] = field(default_factory=list)

    @property
    def written_ps(self) -> float:
        return written(self.value_ps)


def margin(boundary_ps: float) -> float:
    return min(MARGIN_PS, MARGIN_SHARE * abs(boundary_ps))


def written(boundary_ps: float) -> float:
    """Value for Liberty, on the safe (larger) side of the boundary."""
    return boundary_ps + margin(boundary_ps)


def short_of(value_ps: float) -> float:
    """The value 30 % short of a written one, towards the unsafe side."""
    return value_ps - SHORT_SHARE * abs(value_ps)


def near_zero(boundary_ps: float) -> bool:
    return abs(boundary_ps) < NEAR_ZERO_PS


def search(evaluate: Callable[[float], Verdict], start_ps: float, where: str,
           floor_ps: float | None = None) -> Boundary:
    """Least working value to RESOLUTION_PS; evaluate runs one point."""
    trace = []

    def run(value):
        if len(trace) == MAX_STEPS:
            raise CharError(f"{where}: out of steps ({MAX_STEPS}) with the boundary between "
                            f"{low:.1f} and {high:.1f} ps")
        verdict = evaluate(value)
        trace.append((value, verdict.works, verdict.why))
        return verdict.works

    low, high = start_ps - BRACKET_PS / 2, start_ps + BRACKET_PS / 2
    if floor_ps is not None:
        low = max(low, floor_ps)
        high = max(high, low + BRACKET_PS)
    low_works, high_works = run(low), run(high)

    # widen towards the side where the boundary must lie
    widenings = 0
    while low_works == high_works:
        if widenings == MAX_WIDENINGS or (low_works and floor_ps is not None and low <= floor_ps):
            state = "works" if low_works else "fails"
            raise CharError(f"{where}: the cell {state} at both ends of the widest bracket, "
                            f"{low:.1f} to {high:.1f} ps")
        width = high - low
        widenings += 1
        if low_works:
            high, low = low, low - 2 * width
            if floor_ps is not None:
                low = max(low, floor_ps)
            low_works = run(low)
        else:
            low, high = high, high + 2 * width
            high_works = run(high)

    # bisect with the working end above the failing one
    if low_works:
        raise CharError(f"{where}: the cell works at {low:.1f} ps and fails at {high:.1f} ps, "
                        f"so a larger value is not the safer one")
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if run(middle):
            high = middle
        else:
            low = middle
    return Boundary(high, len(trace), trace)
