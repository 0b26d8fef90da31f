# ------------------------------------------------------------------------------
# periodbench.py
# Divider toggling at its Liberty min_period
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from undel.liberty import (LibertyError, attribute, check_units, find_cell, find_timing, index,
                           numbers, read_library, text)

CELL   = "undel__div2_1"
CLOCK  = "CLK"
CLEAR  = "RESET_B"
OUTPUT = "Q"
PORTS  = {"CLK", "RESET_B", "Q", "VGND", "VNB", "VPB", "VPWR"}
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

CYCLES              = 16
CLOCK_TRANSITION_NS = 0.1
RAMP_NS             = CLOCK_TRANSITION_NS / 0.6   # 20 to 80 % is 0.6 of a straight ramp
LOAD_FF             = 5.0
MAX_STEP_NS         = 0.02    # as the constraint searches; the bench counts toggles
RELEASE_NS          = 0.5    # RESET_B 50 % point
FIRST_RISE_NS       = 1.5    # first CLK 50 % point
STOP_PAD_NS         = 0.05   # past the window of the last rise

CONFIG = "signoff/undel.toml"
DECK   = "period.sp"
LOG    = "period.log"
WAVES  = "period_waves.txt"

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

NGSPICE_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open|Too (few|many) parameters for subcircuit|can't find model|unknown subckt", re.I)


class BenchError(Exception):
    def __init__(self, step: str, message: str):
        super().__init__(message)
        self.step = step


# ==============================================================================
# Liberty
# ==============================================================================

@dataclass(frozen=True)
class Widths:
    period_ns: float
    high_ns: float
    low_ns: float


def library_files(config: Path, corner: str) -> list[Path]:
    """Liberty files of one [[corner]] of a sign-off configuration."""
    try:
        table = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise BenchError("config", f"{config} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError("config", f"{config} is unreadable ({error})") from None

    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise BenchError("config", f"{config}: corner is not a list of tables")
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == corner]
    if len(found) != 1:
        raise BenchError("config", f"{config} names corner {corner} {len(found)} times")
    files = found[0].get("lib")
    if not isinstance(files, list) or not files or not all(isinstance(name, str) for name in files):
        raise BenchError("config", f"{config}: corner {corner} gives no lib files")
    return [Path(name) for name in files]


def positive(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where} is {text(value)!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{where} is {value}, not a positive time")
    return float(value)


def pulse_width(timing, table: str) -> float:
    """The one value of a pulse width table at the bench's CLK transition."""
    where = f"pin {CLOCK} min_pulse_width {table}"
    tables = timing.get_groups(table)
    if not tables:
        raise LibertyError(f"pin {CLOCK} min_pulse_width has no {table}")
    if len(tables) > 1:
        raise LibertyError(f"{where}: {len(tables)} tables, not 1")

    points = index(where, tables[0], "index_1")
    if points is None:
        raise LibertyError(f"{where}: index_1 missing")
    if len(points) != 1 or abs(points[0] - CLOCK_TRANSITION_NS) > 1e-9:
        raise LibertyError(f"{where}: index_1 is {', '.join(f'{point:g}' for point in points)}, "
                           f"not the one point {CLOCK_TRANSITION_NS:g} ns of the bench's CLK transition")

    rows = attribute(tables[0], "values")
    if rows is None:
        raise LibertyError(f"{where}: values missing")
    rows = rows if isinstance(rows, list) else [rows]
    values = [number for row in rows for number in numbers(f"{where} values", row)]
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} values, not 1")
    return positive(f"{where} value", values[0])


def read_widths(library, vdd: float) -> Widths:
    """min_period and the least CLK pulses of the divider, in ns."""
    check_units(library)
    voltage = attribute(library, "nom_voltage")
    if not isinstance(voltage, (int, float)) or abs(voltage - vdd) > 1e-6:
        raise LibertyError(f"nom_voltage is {voltage}, not the corner's {vdd:g} V")

    # A high pulse is the rise_constraint and a low one the fall_constraint
    cell = find_cell(library, CELL)
    timing = find_timing(cell, CLOCK, CLOCK, "min_pulse_width")
    where = f"pin {CLOCK}"
    when = attribute(timing, "when")
    if when is not None:
        raise LibertyError(f"{where} min_pulse_width is conditional (when {text(when)!r})")
    pin = [group for group in cell.get_groups("pin") if CLOCK in [text(arg) for arg in group.args]][0]
    period = attribute(pin, "min_period")
    if period is None:
        raise LibertyError(f"{where} has no min_period")

    widths = Widths(positive(f"{where} min_period", period),
                    pulse_width(timing, "rise_constraint"),
                    pulse_width(timing, "fall_constraint"))
    if widths.high_ns + widths.low_ns > widths.period_ns + 1e-9:
        raise LibertyError(f"{where}: min_period {widths.period_ns:g} ns is shorter than the least "
                           f"high pulse plus the least low pulse "
                           f"({widths.high_ns + widths.low_ns:g} ns)")
    return widths


def corner_widths(config: Path, corner: str, vdd: float) -> Widths:
    holding = []
    for path in library_files(config, corner):
        try:
            library = read_library(path)
        except LibertyError as error:
            raise BenchError("liberty", str(error)) from None
        if any([text(arg) for arg in cell.args] == [CELL] for cell in library.get_groups("cell")):
            holding.append((path, library))
    if len(holding) != 1:
        raise BenchError("liberty", f"{len(holding)} lib files of corner {corner} hold {CELL}")
    path, library = holding[0]
    try:
        return read_widths(library, vdd)
    except LibertyError as error:
        raise BenchError("liberty", f"{path}: {error}") from None


# ==============================================================================
# Stimulus
# ==============================================================================

@dataclass(frozen=True)
class Duty:
    name: str
    period_ns: float
    high_ns: float

    @property
    def rises_ns(self) -> list[float]:
        return [FIRST_RISE_NS + cycle * self.period_ns for cycle in range(CYCLES)]


def duties(widths: Widths) -> list[Duty]:
    """The two duty extremes: the least high phase and the least low phase."""
    return [Duty("short_high", widths.period_ns, widths.high_ns),
            Duty("short_low", widths.period_ns, widths.period_ns - widths.low_ns)]


def ramps(edges: list[tuple[float, bool]], vdd: float) -> list[tuple[float, float]]:
    """PWL points of a signal that starts low, as the clipped sum of straight
    ramps centred on each 50 % point, so a phase shorter than the ramp gives
    a pulse that stops short of the rail."""
    spans = [(middle - RAMP_NS / 2, middle + RAMP_NS / 2, rising) for middle, rising in edges]
    if any(start < 0 for start, _, _ in spans):
        raise BenchError("deck", "an edge starts before 0")

    def level(time):
        total = 0.0
        for start, end, rising in spans:
            share = 0.0 if time <= start else 1.0 if time >= end else (time - start) / RAMP_NS
            total += share if rising else -share
        return min(max(total, 0.0), 1.0) * vdd

    # corners closer than 1 fs are one corner, since the PWL times must increase
    times = []
    for time in sorted({0.0} | {start for start, _, _ in spans} | {end for _, end, _ in spans}):
        if not times or time - times[-1] > 1e-6:
            times.append(time)
    return [(time, level(time)) for time in times]


def clock_edges(duty: Duty) -> list[tuple[float, bool]]:
    edges = []
    for rise in duty.rises_ns:
        edges += [(rise, True), (rise + duty.high_ns, False)]
    return edges


def stop_ns(items: list[Duty]) -> float:
    return max(duty.rises_ns[-1] + duty.period_ns for duty in items) + STOP_PAD_NS


def pwl(points: list[tuple[float, float]]) -> str:
    words = [f"{time * 1e-9:.12g} {level:.6g}" for time, level in points]
    lines = [" ".join(words[start:start + 4]) for start in range(0, len(words), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# ==============================================================================
# Deck
# ==============================================================================

def subckt_ports(netlist: Path) -> list[str]:
    try:
        lines = netlist.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise BenchError("netlist", f"{netlist} is missing") from None
    except OSError as error:
        raise BenchError("netlist", f"{netlist} is unreadable ({error})") from None
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    found = [words[2:] for words in headers if len(words) > 1 and words[1] == CELL]
    if len(found) != 1:
        raise BenchError("netlist", f"{netlist} holds .subckt {CELL} {len(found)} times")
    if sorted(found[0]) != sorted(PORTS):
        raise BenchError("netlist", f"{netlist}: ports {' '.join(found[0])} are not "
                                    f"{' '.join(sorted(PORTS))}")
    return found[0]


def deck_text(items: list[Duty], corner: str, vdd: float, header: Path, netlist: Path,
              ports: list[str]) -> str:
    names = [duty.name for duty in items]
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z][a-z0-9_]*", name) for name in names):
        raise BenchError("deck", f"duty names {names} are not distinct lower-case words")
    release = [(RELEASE_NS, True)]
    lines = [f"* {CELL} min_period bench at {corner}, {vdd:g} V, {CYCLES} cycles a duty",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             f"vsupply vpwr 0 {vdd:g}",
             f"vclear reset_b 0 {pwl(ramps(release, vdd))}"]

    for duty in items:
        nets = {CLOCK: f"clk_{duty.name}", CLEAR: "reset_b", OUTPUT: f"q_{duty.name}"} | SUPPLY
        lines += ["",
                  f"* {duty.name}: {duty.period_ns * 1000:.2f} ps period, "
                  f"{duty.high_ns * 1000:.2f} ps high",
                  f"vclk_{duty.name} clk_{duty.name} 0 {pwl(ramps(clock_edges(duty), vdd))}",
                  f"cload_{duty.name} q_{duty.name} 0 {LOAD_FF:g}f",
                  f"x{duty.name} {' '.join(nets[port] for port in ports)} {CELL}"]

    vectors = " ".join(f"v(clk_{name}) v(q_{name})" for name in names)
    step = f"{MAX_STEP_NS * 1e-9:.6g}"
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step} {stop_ns(items) * 1e-9:.12g} 0 {step}",
              f"wrdata {WAVES} {vectors}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def simulate(folder: Path, deck: str) -> Path:
    """Runs the deck with ngspice -b in folder and returns its waveform file."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice", "ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck)
    waves = folder / WAVES
    waves.unlink(missing_ok=True)

    with open(folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError("ngspice", f"{errors[0]} (see {folder / LOG})")
    if done.returncode != 0:
        raise BenchError("ngspice", f"exit status {done.returncode} (see {folder / LOG})")
    if not waves.is_file():
        raise BenchError("ngspice", f"no {WAVES} written (see {folder / LOG})")
    return waves


# ==============================================================================
# Waveforms and toggles
# ==============================================================================

@dataclass(frozen=True)
class Wave:
    time_ns: list[float]
    clock: list[float]
    output: list[float]


def read_waves(path: Path, names: list[str]) -> dict[str, Wave]:
    """Columns that wrdata wrote for the clock and Q of each duty."""
    lines = path.read_text(errors="replace").splitlines()
    expected = ["time"] + [f"v({net}_{name})" for name in names for net in ("clk", "q")]
    if not lines or lines[0].split() != expected:
        raise BenchError("waveform", f"{path}: heading {lines[0].strip() if lines else 'missing'!r} "
                                     f"is not {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise BenchError("waveform", f"{path} line {number} unparsed: {line.strip()[:80]!r}")
        if rows and values[0] <= rows[-1][0]:
            raise BenchError("waveform", f"{path} line {number}: time does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError("waveform", f"{path} holds {len(rows)} time points")

    time = [row[0] * 1e9 for row in rows]
    return {name: Wave(time, [row[1 + 2 * k] for row in rows], [row[2 + 2 * k] for row in rows])
            for k, name in enumerate(names)}


def crossings(time: list[float], values: list[float], level: float) -> list[tuple[float, bool]]:
    """Times where the signal passes level, linearly interpolated, and whether it rose."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] >= level, values[k] >= level
        if before != after:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append((time[k - 1] + share * (time[k] - time[k - 1]), after))
    return found


@dataclass(frozen=True)
class Count:
    rises: int
    toggles: int
    worst_ps: float | None   # CLK to Q over the toggles that came


def count(wave: Wave, period_ns: float, vdd: float) -> Count:
    """Rising CLK edges, and those after which Q crosses 50 % exactly once,
    towards its next level, before the next rise (or a period on, for the last)."""
    half = vdd / 2
    rises = [time for time, rising in crossings(wave.time_ns, wave.clock, half) if rising]
    answers = crossings(wave.time_ns, wave.output, half)
    if rises and wave.time_ns[-1] < rises[-1] + period_ns:
        raise BenchError("waveform", f"the run stops at {wave.time_ns[-1]:.4g} ns, before the window "
                                     f"of the last CLK rise ends at {rises[-1] + period_ns:.4g} ns")

    toggles, worst = 0, None
    for k, start in enumerate(rises):
        end = rises[k + 1] if k + 1 < len(rises) else start + period_ns
        inside = [(time, rising) for time, rising in answers if start < time < end]
        if len(inside) == 1 and inside[0][1] == (k % 2 == 0):
            toggles += 1
            delay = (inside[0][0] - start) * 1000
            worst = delay if worst is None else max(worst, delay)
    return Count(len(rises), toggles, worst)


def figure_lines(widths: Widths, counts: dict[str, Count]) -> list[str]:
    lines = [f"min_period_ps = {widths.period_ns * 1000:.2f}",
             f"min_pulse_width_high_ps = {widths.high_ns * 1000:.2f}",
             f"min_pulse_width_low_ps = {widths.low_ns * 1000:.2f}"]
    for name, found in counts.items():
        worst = "nan" if found.worst_ps is None else f"{found.worst_ps:.2f}"
        lines += [f"{name}_rises = {found.rises}",
                  f"{name}_toggles = {found.toggles}",
                  f"{name}_clk_to_q_ps = {worst}"]
    return lines


# ==============================================================================
# Run
# ==============================================================================

def environment() -> dict[str, str]:
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError("environment", f"{missing[0]} is not set")
    return {name: os.environ[name] for name in ENVIRONMENT}


def run(config: Path, told: dict[str, str]) -> list[str]:
    corner = told["SIGNOFF_CORNER"]
    try:
        vdd = float(told["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("environment", f"SIGNOFF_VDD is {told['SIGNOFF_VDD']!r}") from None
    header, netlist = Path(told["SIGNOFF_HEADER"]), Path(told["SIGNOFF_NETLIST"])
    if not header.is_file():
        raise BenchError("header", f"{header} is missing")

    widths = corner_widths(config, corner, vdd)
    ports = subckt_ports(netlist)
    items = duties(widths)
    deck = deck_text(items, corner, vdd, header.resolve(), netlist.resolve(), ports)
    waves = read_waves(simulate(Path(told["SIGNOFF_DIR"]), deck), [duty.name for duty in items])
    counts = {duty.name: count(waves[duty.name], duty.period_ns, vdd) for duty in items}
    return figure_lines(widths, counts)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.periodbench")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER") or "no corner"
    try:
        lines = run(Path(args.config), environment())
    except BenchError as error:
        print(f"undel.periodbench: {CELL} at {corner}, {error.step}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
