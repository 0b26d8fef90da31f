# ------------------------------------------------------------------------------
# results.py
# Reader of the characterisation deck's ngspice output
# ------------------------------------------------------------------------------

from __future__ import annotations

import math

from undel.char import CharError
from undel.char.deck import Arc
from undel.char.plan import SETTLED_SHARE, TRANSITIONS_NS, Window, drive, loads_ff

MEASURES = ("delay", "transition", "supply", "input", "end")

# Input charge is taken at this point of the table
CAPACITANCE_POINT = (2, 3)


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise CharError(f"{where}: {text!r} is no finite number")
    return value


def result_lines(text: str, where: str):
    """Each RESULT line and its words; an ngspice error stops the reading."""
    for line in text.splitlines():
        if line.startswith("Error") and "measure" not in line and "no such variable" not in line:
            raise CharError(f"{where}: ngspice: {line.strip()}")
        if line.startswith("RESULT"):
            yield line, line.split()


def parse_log(text: str, cell: str, corner: str, arc: Arc) -> tuple[dict, dict]:
    """Leakage by state and raw measures by table point, from the RESULT lines."""
    where = f"{cell} {corner}"
    leakage, points, done = {}, {}, False
    states = {arc.related_pin, f"!{arc.related_pin}"}

    for line, words in result_lines(text, where):
        if words[1:] == ["done"]:
            done = True
        elif len(words) == 4 and words[1] == "leakage" and words[2] in states:
            leakage[words[2]] = number(words[3], f"{where} leakage {words[2]}")
        elif len(words) >= 4 and words[1] == "point":
            i, j = int(words[2]), int(words[3])
            point = f"{where} {arc.related_pin} to {arc.pin} at {TRANSITIONS_NS[i]} ns, " \
                    f"{loads_ff(cell)[j]:g} fF"
            values = points.setdefault((i, j), {})
            for field in words[4:]:
                key, _, value = field.partition("=")
                if value == "":
                    raise CharError(f"{point}: measure {key} failed")
                if key in values:
                    raise CharError(f"{point}: measure {key} given twice")
                values[key] = number(value, f"{point} {key}")
        else:
            raise CharError(f"{where}: unparsed result line {line.strip()!r}")

    if not done:
        raise CharError(f"{where}: ngspice stopped before the last table point")
    if set(leakage) != states:
        raise CharError(f"{where}: leakage missing for {sorted(states - set(leakage))}")
    size = (len(TRANSITIONS_NS), len(loads_ff(cell)))
    missing = [(i, j) for i in range(size[0]) for j in range(size[1]) if (i, j) not in points]
    if missing:
        i, j = missing[0]
        raise CharError(f"{where}: no result at {TRANSITIONS_NS[i]} ns, {loads_ff(cell)[j]:g} fF")
    expected = {f"{edge}_{name}" for edge in ("rise", "fall") for name in MEASURES}
    for (i, j), values in points.items():
        if set(values) != expected:
            point = f"{where} {arc.related_pin} to {arc.pin} at {TRANSITIONS_NS[i]} ns, " \
                    f"{loads_ff(cell)[j]:g} fF"
            odd = sorted(expected - set(values)) or sorted(set(values) - expected)
            raise CharError(f"{point}: measure {odd[0]} missing or unexpected")
    return leakage, points


def tables(cell: str, corner: str, vdd: float, arc: Arc, leakage: dict, points: dict, *,
           settle_ns: float) -> dict:
    """Liberty tables in ns, pF, pJ and nW from the raw measures in SI units."""
    transitions, loads = TRANSITIONS_NS, loads_ff(cell)
    result = {name: [[0.0] * len(loads) for _ in transitions]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power")}
    charge = {}

    for (i, j), values in points.items():
        point = f"{cell} {corner} {arc.related_pin} to {arc.pin} at {transitions[i]} ns, {loads[j]:g} fF"
        window = Window(transitions[i], loads[j], drive(cell), settle_ns)
        for edge in ("rise", "fall"):
            delay = values[f"{edge}_delay"]
            slew = values[f"{edge}_transition"]
            if delay <= 0 or slew <= 0:
                raise CharError(f"{point}: {edge} delay {delay:g} s or transition {slew:g} s not positive")

            rail = vdd if edge == "rise" else 0.0
            if abs(values[f"{edge}_end"] - rail) > SETTLED_SHARE * vdd:
                raise CharError(f"{point}: output {edge} did not settle within the window "
                                f"({values[f'{edge}_end']:.4g} V)")

            # the output level after the edge fixes the input state that leaks
            state = arc.input_state(1 if edge == "rise" else 0)
            supplied = -values[f"{edge}_supply"] * vdd
            energy = supplied - leakage[state] * window.half_ns * 1e-9
            if edge == "rise":
                if supplied <= 0:
                    raise CharError(f"{point}: the supply gave no energy on a rising output")
                energy -= loads[j] * 1e-15 * vdd ** 2

            result[f"cell_{edge}"][i][j] = delay * 1e9
            result[f"{edge}_transition"][i][j] = slew * 1e9
            result[f"{edge}_power"][i][j] = energy * 1e12

            # input charge, positive while the input rises
            input_edge = edge if not arc.inverting else ("fall" if edge == "rise" else "rise")
            delivered = -values[f"{edge}_input"]
            if (delivered > 0) != (input_edge == "rise"):
                raise CharError(f"{point}: input charge {delivered:g} C has the wrong sign "
                                f"for a {input_edge} input")
            if (i, j) == CAPACITANCE_POINT:
                charge[input_edge] = abs(delivered)

    for state, value in leakage.items():
        if value < 0:
            raise CharError(f"{cell} {corner}: leakage of {state} is negative ({value:g} W)")

    return {
        "arcs": [dict(pin=arc.pin, related_pin=arc.related_pin, timing_sense=arc.timing_sense,
                      **result)],
        "inputs": {arc.related_pin: {"rise_capacitance": charge["rise"] / vdd * 1e12,
                                     "fall_capacitance": charge["fall"] / vdd * 1e12}},
        "leakage": [{"when": state, "value": leakage[state] * 1e9} for state in sorted(leakage)],
    }
