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
REPORTS = ("6_finish.rpt",)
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
    startpoint: str
    endpoint: str
    arrival_ns: float
    required_ns: float
    slack_ns: float


def finish_paths(report: str) -> list[TimingPath]:
    """The worst max and min paths of the flow's finish report."""
    paths = []
    for kind in ("max", "min"):
        heading = f"finish report_checks -path_delay {kind}\n"
        start = report.find(heading)
        if start < 0:
            raise BlockError(f"the finish report has no report_checks -path_delay {kind}")
        body = report[start:report.find("=" * 20, start + len(heading))]
        fields = {}
        for key, pattern in (("startpoint", r"Startpoint: (\S+)"),
                             ("endpoint", r"Endpoint: (\S+)"),
                             ("arrival", r"(-?\d+\.\d+)\s+data arrival time"),
                             ("required", r"(-?\d+\.\d+)\s+data required time"),
                             ("slack", r"(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)")):
            found = re.search(pattern, body)
            if found is None:
                raise BlockError(f"the {kind} path of the finish report has no {key}")
            fields[key] = found.group(1)
        paths.append(TimingPath(kind, fields["startpoint"], fields["endpoint"],
                           float(fields["arrival"]), float(fields["required"]), float(fields["slack"])))
    return paths


def metric(metrics: dict, key: str) -> float:
    if key not in metrics:
        raise BlockError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise BlockError(f"the flow's metric {key} is not a number")
    return float(value)


def report_text(metrics: dict, paths: list[TimingPath], counts: dict[str, int], period_ns: float) -> str:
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
        "level before. A strobe input runs through four undel__inv_2 to its own output. The netlist,",
        "constraints and flow settings are block.v, constraint.sdc and config.mk. Every figure below comes",
        "from the run of `make block` (python -m undel.block run), which takes the netlist through",
        f"OpenROAD-flow-scripts on the {PLATFORM} platform in build/block, on one core with OR_SEED {SEED},",
        "at the typical corner of the flow (tt, 25 C, 1.8 V, the library's tt Liberty).",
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
        "| Check | Startpoint | Endpoint | Arrival | Required | Slack |",
        "|---|---|---|---|---|---|",
    ]
    for path in paths:
        check = "setup" if path.kind == "max" else "hold"
        lines.append(f"| {check} | {path.startpoint} | {path.endpoint} | {path.arrival_ns:.2f} ns | "
                     f"{path.required_ns:.2f} ns | {path.slack_ns:.2f} ns |")
    lines += [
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


def report(folder: Path, sdc: Path) -> str:
    for name in (METRICS, REPORTS[0], "6_final.def"):
        if not (folder / name).is_file():
            raise BlockError(f"missing {folder / name}")
    try:
        metrics = json.loads((folder / METRICS).read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{folder / METRICS} is not JSON: {error}") from error
    paths = finish_paths((folder / REPORTS[0]).read_text())
    counts = cell_counts(def_components((folder / "6_final.def").read_text()))
    return report_text(metrics, paths, counts, clock_period(sdc.read_text()))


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
    written.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(Path(args.config), Path(args.source), Path(args.folder), args.lef, args.lib, args.gds,
                os.environ.get("FLOW_HOME"))
        else:
            write_atomic(Path(args.out), report(Path(args.folder), Path(args.sdc)))
    except (BlockError, OSError) as error:
        print(f"undel.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
