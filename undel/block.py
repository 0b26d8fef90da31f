# ------------------------------------------------------------------------------
# block.py
# Routed block through OpenROAD-flow-scripts, and its report
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from undel.files import write_atomic

PLATFORM = "sky130hs"
DESIGN   = "undel_block"
SEED     = 1

# The platform's fill cells hold no device, so they may fill the rows
HS_PREFIX = "sky130_fd_sc_hs__"
HS_FILL   = tuple(f"{HS_PREFIX}fill_{width}" for width in (1, 2, 4, 8))

# Copied out of the flow's run folder into the block folder
RESULTS = ("6_final.odb", "6_final.gds", "6_final.def", "6_final.v", "6_final.sdc")
FINISH  = "6_finish.rpt"
PATHS   = "6_paths.rpt"
REPORTS = (FINISH, PATHS)
METRICS = "6_report.json"


class BlockError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def platform_files(flow_home: Path) -> list[Path]:
    """Flow files the block reads, in the order they are checked."""
    platform = flow_home / "platforms" / PLATFORM
    return [
        flow_home / "Makefile",
        platform / "config.mk",
        platform / "lef" / "sky130_fd_sc_hs_merged.lef",
        platform / f"{PLATFORM}.lyt",
        flow_home / "platforms" / "sky130hd" / "sky130hd.lyt",
    ]


def check_inputs(flow_home: str | None, config: Path, views: list[Path]) -> Path:
    """Returns the flow's folder, or names the first input that is missing."""
    if not flow_home:
        raise BlockError("FLOW_HOME is not set")
    home = Path(flow_home)
    if not home.is_dir():
        raise BlockError(f"FLOW_HOME {home} is not a folder")
    for path in platform_files(home) + [config] + views:
        if not path.is_file():
            raise BlockError(f"missing {path}")
    return home


def klayout_tech(flow_home: Path) -> str:
    """The platform's KLayout technology with LEF/DEF reader options that work.

    The sky130hs technology file names its routing and via layers with the
    keys of an older KLayout, so KLayout 0.30 reads the routed DEF onto
    layers 1 to 12 and the final GDS loses every wire. The sky130hd file of
    the same flow has the current keys and the same sky130 layer map.
    """
    platform = flow_home / "platforms" / PLATFORM
    own = (platform / f"{PLATFORM}.lyt").read_text()
    other = (flow_home / "platforms" / "sky130hd" / "sky130hd.lyt").read_text()

    section = re.compile(r"<lefdef>.*?</lefdef>", re.S)
    own_match = section.search(own)
    other_match = section.search(other)
    if own_match is None or other_match is None:
        raise BlockError("a KLayout technology file has no <lefdef> section")
    if "<special-routing-suffix-string>" not in other_match.group(0):
        raise BlockError("the sky130hd technology file has no routing suffix key")

    text = own[:own_match.start()] + other_match.group(0) + own[own_match.end():]
    properties = f"<layer-properties_file>{platform / (PLATFORM + '.lyp')}"
    return text.replace(f"<layer-properties_file>{PLATFORM}.lyp", properties)


# ==============================================================================
# Instances
# ==============================================================================

INSTANCE = re.compile(r"^\s*(undel__\w+)\s+(\w+)\s*\(", re.M)
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")


def source_instances(verilog: str) -> dict[str, str]:
    """Instance name to cell of every Undel instance in a structural netlist."""
    found = {}
    for cell, name in INSTANCE.findall(verilog):
        if name in found:
            raise BlockError(f"instance {name} appears twice in the source netlist")
        found[name] = cell
    if not found:
        raise BlockError("the source netlist has no undel__ instance")
    return found


def def_components(text: str) -> dict[str, str]:
    """Instance name to cell from the COMPONENTS section of a DEF file."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if match is None:
        raise BlockError("the DEF file has no COMPONENTS section")

    components = {}
    for line in match.group(2).splitlines():
        if not line.strip().startswith("-"):
            continue
        found = COMPONENT.match(line)
        if found is None:
            raise BlockError(f"unread DEF component line: {line.strip()}")
        name = found.group(1).replace("\\", "")
        components[name] = found.group(2)

    if len(components) != int(match.group(1)):
        raise BlockError(f"the DEF file declares {match.group(1)} components and lists {len(components)}")
    return components


def instance_problems(source: dict[str, str], final: dict[str, str]) -> list[str]:
    """What the flow removed, replaced or added against the source netlist."""
    problems = []
    for name, cell in sorted(source.items()):
        if name not in final:
            problems.append(f"{name} ({cell}) is missing from the routed block")
        elif final[name] != cell:
            problems.append(f"{name} is {final[name]} in the routed block, {cell} in the source")
    for name, cell in sorted(final.items()):
        if cell.startswith(HS_PREFIX) and cell not in HS_FILL:
            problems.append(f"{name} ({cell}) is an hs cell with devices")
        elif not cell.startswith(HS_PREFIX) and not cell.startswith("undel__"):
            problems.append(f"{name} ({cell}) is from neither library")
    return problems


DIVIDER = "undel__div2_1"
DIVIDER_PINS = ("CLK", "RESET_B", "Q")
DIVIDER_INSTANCE = re.compile(rf"^\s*{DIVIDER}\s+(\w+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def divider_chain(verilog: str) -> list[tuple[str, list[str]]]:
    """Each divider of a netlist, by name, with the dividers its Q clocks."""
    pins = {}
    for name, body in DIVIDER_INSTANCE.findall(verilog):
        connections = dict(CONNECTION.findall(body))
        for pin in DIVIDER_PINS:
            if not connections.get(pin):
                raise BlockError(f"divider {name} has no {pin} connection in the source netlist")
        pins[name] = connections
    if not pins:
        raise BlockError(f"the source netlist has no {DIVIDER} instance")

    return [(name, [other for other in sorted(pins) if pins[other]["CLK"] == pins[name]["Q"]])
            for name in sorted(pins)]


def cell_counts(final: dict[str, str]) -> dict[str, int]:
    counts: dict[str, int] = {}
    for cell in final.values():
        counts[cell] = counts.get(cell, 0) + 1
    return dict(sorted(counts.items()))


# ==============================================================================
# Flow
# ==============================================================================

def flow_environment(lefs, libs, gds) -> dict[str, str]:
    environment = dict(os.environ)

    # The flow is a make of its own, outside the caller's job server
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)

    # Yosys's abc can hang on a long TMPDIR where TERM is unset
    environment["TMPDIR"] = "/tmp"
    environment["UNDEL_LEFS"] = " ".join(str(Path(path).resolve()) for path in lefs)
    environment["UNDEL_LIBS"] = " ".join(str(Path(path).resolve()) for path in libs)
    environment["UNDEL_GDS"] = " ".join(str(Path(path).resolve()) for path in gds)
    return environment


def run(config: Path, source: Path, folder: Path, lefs, libs, gds, flow_home: str | None) -> None:
    # Nothing of an earlier run is left to be taken for this one's result
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    views = [Path(path) for path in [*lefs, *libs, *gds]]
    if not lefs or not libs or not gds:
        raise BlockError("the block needs at least one LEF, one Liberty and one GDS file")
    home = check_inputs(flow_home, config, [source] + views)

    tech = folder / f"{PLATFORM}.lyt"
    write_atomic(tech, klayout_tech(home))

    work = folder / "flow"
    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={config.resolve()}",
        f"WORK_HOME={work.resolve()}",
        f"KLAYOUT_TECH_FILE={tech.resolve()}",
        "NUM_CORES=1",
    ]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=flow_environment(lefs, libs, gds)).returncode
    if status != 0:
        lines = [line for line in log.read_text().splitlines() if "ERROR" in line or "Error" in line]
        reason = lines[0].strip() if lines else f"exit status {status}"
        raise BlockError(f"the flow stopped ({reason}), log in {log}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    wanted = [results / name for name in RESULTS] + [reports / name for name in REPORTS] + [logs / METRICS]
    for path in wanted:
        if not path.is_file():
            raise BlockError(f"the flow left no {path}")

    # Checked before anything is copied, so a bad block leaves no result
    problems = instance_problems(source_instances(source.read_text()),
                                 def_components((results / "6_final.def").read_text()))
    if problems:
        raise BlockError("; ".join(problems))

    for path in wanted:
        shutil.copyfile(path, folder / path.name)


# ==============================================================================
# Report
# ==============================================================================

@dataclass(frozen=True)
class TimingPath:
    kind: str
    check: str
    startpoint: str
    endpoint: str
    arrival_ns: float
    required_ns: float | None
    slack_ns: float | None


RULE = re.compile(r"^={20,}\n(.*)\n-{20,}$", re.M)
NUMBER = r"(-?\d+\.\d+)"

# Marker and reading of every line that a path is built from
PATH_LINES = (
    ("startpoint", lambda line: line.startswith("Startpoint:"), re.compile(r"^Startpoint: (\S+)( \(.*\))?$")),
    ("endpoint", lambda line: line.startswith("Endpoint:"), re.compile(r"^Endpoint: (\S+)( \(.*\))?$")),
    ("path type", lambda line: line.startswith("Path Type:"), re.compile(r"^Path Type: (max|min)$")),
    ("arrival", lambda line: "data arrival time" in line, re.compile(rf"^\s*{NUMBER}\s+data arrival time$")),
    ("required", lambda line: "data required time" in line, re.compile(rf"^\s*{NUMBER}\s+data required time$")),
    ("slack", lambda line: "slack" in line.split(), re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)$")),
)
UNCONSTRAINED = "(Path is unconstrained)"

# Arrival, required and slack are each rounded to 0.005 ns in the report
SLACK_ROUNDING_NS = 0.015 + 1e-9


def report_sections(report: str, name: str) -> dict[str, str]:
    """Title to body of each ruled section of an OpenROAD report."""
    titles = list(RULE.finditer(report))
    sections = {}
    for index, title in enumerate(titles):
        end = titles[index + 1].start() if index + 1 < len(titles) else len(report)
        key = title.group(1).strip()
        if key in sections:
            raise BlockError(f"the {name} has the section '{key}' twice")
        sections[key] = report[title.end():end]
    return sections


def section(sections: dict[str, str], title: str, name: str) -> str:
    if title not in sections:
        raise BlockError(f"the {name} has no section '{title}'")
    return sections[title]


def read_path(text: str, kind: str, where: str) -> TimingPath:
    """One path of report_checks in its full format."""
    name = f"the {kind} path of {where}"
    found: dict[str, list[re.Match]] = {key: [] for key, _, _ in PATH_LINES}
    unconstrained = 0
    for line in text.splitlines():
        line = line.rstrip()
        if line.strip() == UNCONSTRAINED:
            unconstrained += 1
            continue
        for key, marked, pattern in PATH_LINES:
            if marked(line):
                match = pattern.match(line)
                if match is None:
                    raise BlockError(f"{name} has an unread {key} line: {line.strip()}")
                found[key].append(match)
                break

    # A checked path gives arrival and required twice, the second time in its
    # summary, and an unconstrained one gives its arrival once
    checked = bool(found["slack"])
    if not checked and not unconstrained:
        raise BlockError(f"{name} has no slack")
    if checked and unconstrained:
        raise BlockError(f"{name} has a slack and is unconstrained")
    expected = {"startpoint": 1, "endpoint": 1, "path type": 1, "arrival": 2 if checked else 1,
                "required": 2 if checked else 0, "slack": 1 if checked else 0}
    for key, count in expected.items():
        if len(found[key]) != count:
            raise BlockError(f"{name} has {len(found[key])} {key} lines, where {count} are expected")
    if unconstrained > 1:
        raise BlockError(f"{name} is marked unconstrained {unconstrained} times")
    if found["path type"][0].group(1) != kind:
        raise BlockError(f"{name} is a {found['path type'][0].group(1)} path")

    def values(key: str) -> list[float]:
        return [float(match.group(1)) for match in found[key]]

    arrival = values("arrival")
    required = values("required")
    slack = values("slack")
    if checked:
        if arrival[1] != -arrival[0] or required[1] != required[0]:
            raise BlockError(f"{name} has a summary that differs from its arrival or required time")
        margin = required[0] - arrival[0] if kind == "max" else arrival[0] - required[0]
        if abs(slack[0] - margin) > SLACK_ROUNDING_NS:
            raise BlockError(f"{name} has a slack of {slack[0]:.2f} ns against {margin:.2f} ns from its times")

    ending = found["endpoint"][0].group(2) or ""
    if not checked:
        check = "unconstrained"
    elif "recovery check" in ending:
        check = "recovery"
    elif "removal check" in ending:
        check = "removal"
    else:
        check = "setup" if kind == "max" else "hold"

    return TimingPath(kind, check, found["startpoint"][0].group(1), found["endpoint"][0].group(1), arrival[0],
                      required[0] if checked else None, slack[0] if checked else None)


def section_paths(text: str, kind: str, where: str) -> list[TimingPath]:
    """Every path of one section, in the order OpenSTA reported them."""
    if "No paths found." in text:
        raise BlockError(f"{where} holds no path")
    pieces = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    if pieces[0].strip():
        raise BlockError(f"{where} has text ahead of its first path: {pieces[0].strip().splitlines()[0]}")
    if len(pieces) < 2:
        raise BlockError(f"{where} has no path")
    return [read_path(piece, kind, where) for piece in pieces[1:]]


def worst_path(paths: list[TimingPath]) -> TimingPath:
    """The least slack, or with no checked path the latest max or earliest min arrival."""
    checked = [path for path in paths if path.slack_ns is not None]
    if checked:
        return min(checked, key=lambda path: path.slack_ns)
    if paths[0].kind == "max":
        return max(paths, key=lambda path: path.arrival_ns)
    return min(paths, key=lambda path: path.arrival_ns)


def finish_paths(report: str) -> list[TimingPath]:
    """The worst max and min paths over every path group of the finish report."""
    name = "finish report"
    sections = report_sections(report, name)
    paths = []
    for kind in ("max", "min"):
        title = f"finish report_checks -path_delay {kind}"
        worst = worst_path(section_paths(section(sections, title, name), kind, f"the {name}"))
        if worst.slack_ns is None:
            raise BlockError(f"the {kind} path of the {name} has no slack")
        paths.append(worst)
    return paths


def divider_titles(chain: list[tuple[str, list[str]]]) -> list[tuple[str, str, bool]]:
    """Title, path kind and whether a check must end it, for each section of the paths report."""
    titles = []
    for divider, following in chain:
        titles += [(f"divider {divider} max", "max", True), (f"divider {divider} min", "min", True)]
        titles += [(f"divider {divider} next {name}", "max", False) for name in following]
    return titles + [("reset max", "max", True), ("reset min", "min", True)]


def divider_paths(report: str, chain: list[tuple[str, list[str]]]) -> list[TimingPath]:
    """The worst path of each section of the report that block/paths.tcl writes."""
    name = "paths report"
    sections = report_sections(report, name)
    titles = divider_titles(chain)
    expected = {title for title, _, _ in titles}
    for title in sections:
        if title not in expected:
            raise BlockError(f"the {name} has the section '{title}', which the source netlist does not explain")

    paths = []
    for title, kind, checked in titles:
        where = f"'{title}' of the {name}"
        worst = worst_path(section_paths(section(sections, title, name), kind, where))
        if checked and worst.slack_ns is None:
            raise BlockError(f"{where} is unconstrained")
        paths.append(worst)
    return paths


def time_cell(value: float | None) -> str:
    return "none" if value is None else f"{value:.2f} ns"


def path_rows(paths: list[TimingPath]) -> list[str]:
    rows = ["| Check | Startpoint | Endpoint | Arrival | Required | Slack |",
            "|---|---|---|---|---|---|"]
    for path in paths:
        rows.append(f"| {path.check} | {path.startpoint} | {path.endpoint} | {time_cell(path.arrival_ns)} | "
                    f"{time_cell(path.required_ns)} | {time_cell(path.slack_ns)} |")
    return rows


def metric(metrics: dict, key: str) -> float:
    if key not in metrics:
        raise BlockError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise BlockError(f"the flow's metric {key} is not a number")
    return float(value)


def report_text(metrics: dict, paths: list[TimingPath], divider: list[TimingPath],
                counts: dict[str, int], period_ns: float) -> str:
    setup = metric(metrics, "finish__timing__setup__ws")
    hold = metric(metrics, "finish__timing__hold__ws")
    tns = metric(metrics, "finish__timing__setup__tns")
    fmax = metric(metrics, "finish__timing__fmax") / 1e6
    slew = metric(metrics, "finish__timing__drv__max_slew")
    capacitance = metric(metrics, "finish__timing__drv__max_cap")
    die = metric(metrics, "finish__design__die__area")
    core = metric(metrics, "finish__design__core__area")
    area = metric(metrics, "finish__design__instance__area")
    utilisation = metric(metrics, "finish__design__instance__utilization") * 100
    rows = metric(metrics, "finish__design__rows")

    lines = [
        "<!-- Generated by python -m undel.block report from the run of make block -->",
        "",
        "# Undel block",
        "",
        "The block distributes one clock through a tree of undel__clkbuf_4 with a fan-out of two at each",
        "level, to true outputs from the last level and, through undel__inv_2, to inverted ones from the",
        "level before. A ripple chain of three undel__div2_1 is clocked from the first true output",
        "(clk_out[0]) and divides the clock by 2, 4 and 8 on clk_div[0] to clk_div[2], and reset_b clears",
        "every stage while it is low. A strobe input runs through four undel__inv_2 to its own output.",
        "The netlist, constraints and flow settings are block.v, constraint.sdc and config.mk. Every",
        "figure below comes from the run of `make block` (python -m undel.block run), which takes the",
        f"netlist through OpenROAD-flow-scripts on the {PLATFORM} platform in build/block, on one core with",
        f"OR_SEED {SEED}, at the typical corner of the flow (tt, 25 C, 1.8 V, the library's tt Liberty).",
        "",
        "## 1 Timing",
        "",
        f"The table below gives the timing at the end of the flow against the {period_ns:g} ns clock.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Worst setup slack | {setup:.3f} ns |",
        f"| Total negative setup slack | {tns:.3f} ns |",
        f"| Worst hold slack | {hold:.3f} ns |",
        f"| Highest clock frequency | {fmax:.1f} MHz |",
        f"| Slew limit violations | {slew:.0f} |",
        f"| Capacitance limit violations | {capacitance:.0f} |",
        "",
        "The worst path of each kind is listed below.",
        "",
        *path_rows(paths),
        "",
        "### 1.1 Divider chain",
        "",
        "Each divider's Q is the source of a generated clock of constraint.sdc, so OpenSTA starts the",
        "divider's paths at Q and counts the tree and the CLK to Q delay as that clock's source latency.",
        "The table below gives, for each divider in turn, the worst setup and hold paths from Q to its",
        "output port and the arrival of Q's rising edge at the next stage's CLK, and then the worst",
        "paths from the reset input to a RESET_B pin, checked against the divider's recovery (max) and",
        "removal (min) tables. A path that ends on no timing check is listed as unconstrained. Times",
        "count from a rising edge of clk, so a path launched by a later edge of a divided clock carries",
        "that edge's time.",
        "",
        *path_rows(divider),
        "",
        "## 2 Area",
        "",
        "The table below gives the floorplan and the share of the core that holds cells other than fill.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Die area | {die:.1f} um2 |",
        f"| Core area | {core:.1f} um2 |",
        f"| Rows | {rows:.0f} |",
        f"| Cell area without fill | {area:.1f} um2 |",
        f"| Utilisation | {utilisation:.1f} % |",
        "",
        "## 3 Cells",
        "",
        "The routed block holds the cells below, read from its final DEF.",
        "",
        "| Cell | Count |",
        "|---|---|",
    ]
    for cell, count in counts.items():
        lines.append(f"| {cell} | {count} |")
    lines.append("")
    return "\n".join(lines)


def clock_period(sdc: str) -> float:
    found = re.search(r"create_clock\b[^\n]*-period\s+(\d+(?:\.\d+)?)", sdc)
    if found is None:
        raise BlockError("the constraints have no create_clock -period")
    return float(found.group(1))


def report(folder: Path, sdc: Path, source: Path) -> str:
    for path in [folder / name for name in (METRICS, FINISH, PATHS, "6_final.def")] + [source]:
        if not path.is_file():
            raise BlockError(f"missing {path}")
    try:
        metrics = json.loads((folder / METRICS).read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{folder / METRICS} is not JSON: {error}") from error
    paths = finish_paths((folder / FINISH).read_text())
    divider = divider_paths((folder / PATHS).read_text(), divider_chain(source.read_text()))
    counts = cell_counts(def_components((folder / "6_final.def").read_text()))
    return report_text(metrics, paths, divider, counts, clock_period(sdc.read_text()))


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="undel.block")
    commands = parser.add_subparsers(dest="command", required=True)

    flow = commands.add_parser("run")
    flow.add_argument("--config", default="block/config.mk")
    flow.add_argument("--source", default="block/block.v")
    flow.add_argument("--folder", default="build/block")
    flow.add_argument("--lef", nargs="+", default=[])
    flow.add_argument("--lib", nargs="+", default=[])
    flow.add_argument("--gds", nargs="+", default=[])

    written = commands.add_parser("report")
    written.add_argument("--folder", default="build/block")
    written.add_argument("--sdc", default="block/constraint.sdc")
    written.add_argument("--source", default="block/block.v")
    written.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(Path(args.config), Path(args.source), Path(args.folder), args.lef, args.lib, args.gds,
                os.environ.get("FLOW_HOME"))
        else:
            write_atomic(Path(args.out), report(Path(args.folder), Path(args.sdc), Path(args.source)))
    except (BlockError, OSError) as error:
        print(f"undel.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
