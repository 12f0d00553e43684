"""Flow bench: pll_ctrl through the stock ORFS flow, with slacks and derate read from its reports."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllsim.corner import report  # noqa: E402

SCRIPT = ROOT / "flow" / "flow.tcl"
STAGE = Path("asap7") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATE_PATHS = (("slow", "max"), ("fast", "min"))


class FlowBenchError(RuntimeError):
    """A flow run or report that leaves the bench without a result."""


# corner report (flow.tcl, in the flow's final report step)

UNIT_LINE = re.compile(r"time unit (\S+) s")
SLACK_HEAD = re.compile(r"slack (\S+) (max|min)")
GROUP_LINE = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)")
PATH_HEAD = re.compile(r"derate path (\S+) (max|min) (derated|unset)")
POINT_LINE = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+) [\^v] (\S+) \((\S+)\)")
ARRIVAL_LINE = re.compile(r"\s*-?\d+\.\d+\s+data arrival time")
IDEAL_CAPTURE_LINE = re.compile(r"\s+-?\d+\.\d+ [\^v] \S+ \(\S+\)")
PATH_TEXT = [re.compile(pattern) for pattern in (
    r"(Startpoint|Endpoint|Path Group|Path Type|Corner): \S.*", r"\s+\(.+\)", r"\s*Delay\s+Time\s+Description",
    r"\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[a-z][\w ]*( \((rise|fall) edge\))?", r"\s*-?\d+\.\d+\s+[a-z]+ [a-z ]+",
    r"\s*-?\d+\.\d+\s+slack \((MET|VIOLATED)\)", r"\s*-?\d+\.\d+\s+-?\d+\.\d+\s+clock network delay \(ideal\)")]
GROUP_TEXT = [re.compile(r"Group\s+Slack")]


def parse_corner_report(text):
    """Worst slack in ns by (corner, max or min), over every path group, and the points (pin, delay in the
    report's unit) of each derate path up to its data arrival, by (corner, max or min, derated or unset)."""
    lines = text.splitlines()
    if not lines or not (match := UNIT_LINE.fullmatch(lines[0])):
        raise FlowBenchError("the corner report does not begin with its time unit")
    try:
        to_ns = float(match.group(1)) / 1e-9
    except ValueError as error:
        raise FlowBenchError(f"corner report: unreadable time unit {match.group(1)!r}") from error

    groups, paths = {}, {}
    section, arrived = None, False
    for number, line in enumerate(lines[1:], start=2):
        if match := SLACK_HEAD.fullmatch(line):
            section = ("slack", *match.groups())
            if section[1:] in groups:
                raise FlowBenchError(f"corner report line {number}: slack {' '.join(section[1:])} given twice")
            groups[section[1:]] = []
        elif match := PATH_HEAD.fullmatch(line):
            section, arrived = ("path", *match.groups()), False
            if section[1:] in paths:
                raise FlowBenchError(f"corner report line {number}: derate path {' '.join(section[1:])} given twice")
            paths[section[1:]] = []
        elif not line.strip() or set(line) == {"-"}:
            continue
        elif section and section[0] == "slack" and (match := GROUP_LINE.fullmatch(line)):
            groups[section[1:]].append(float(match.group(2)) * to_ns)
        elif section and section[0] == "slack" and any(pattern.fullmatch(line) for pattern in GROUP_TEXT):
            continue
        elif section and section[0] == "path" and (match := POINT_LINE.fullmatch(line)):
            if not arrived:
                paths[section[1:]].append((match.group(3), float(match.group(1))))
        elif section and section[0] == "path" and ARRIVAL_LINE.fullmatch(line):
            arrived = True
        elif section and section[0] == "path" and arrived and IDEAL_CAPTURE_LINE.fullmatch(line):
            continue
        elif section and section[0] == "path" and any(pattern.fullmatch(line) for pattern in PATH_TEXT):
            continue
        else:
            raise FlowBenchError(f"corner report line {number}: unexpected line {line!r}")

    slacks = {}
    for corner in CORNERS:
        for kind in ("max", "min"):
            if not groups.get((corner, kind)):
                raise FlowBenchError(f"the corner report has no {kind} slack at corner {corner}")
            slacks[(corner, kind)] = min(groups[(corner, kind)])
    for key, points in paths.items():
        if not points:
            raise FlowBenchError(f"derate path {' '.join(key)} has no points")
    return slacks, paths


def arc_sums(points):
    """Delays of cell arcs (within one instance) and of net arcs (between instances or from a port)."""
    cell = net = 0.0
    for (before, _), (pin, delay) in zip(points, points[1:]):
        if "/" in pin and "/" in before and pin.rsplit("/", 1)[0] == before.rsplit("/", 1)[0]:
            cell += delay
        else:
            net += delay
    return cell, net


def derate_pct(paths, arcs=("cell", "net")):
    """Least derate, in %, over the arcs named (cells and nets), late at slow and early at fast, from paths with
    and without it."""
    shares = []
    for corner, kind in DERATE_PATHS:
        derated = paths.get((corner, kind, "derated"))
        unset = paths.get((corner, kind, "unset"))
        if not derated or not unset:
            raise FlowBenchError(f"corner report lacks the {kind} derate path at corner {corner}")
        if [name for name, _ in derated] != [name for name, _ in unset] or len(derated) < 3:
            raise FlowBenchError(f"the {kind} path at corner {corner} is not the same with the derate unset")
        for label, with_derate, without in zip(("cell", "net"), arc_sums(derated), arc_sums(unset)):
            if label not in arcs:
                continue
            if without <= 0:
                raise FlowBenchError(f"the {kind} path at corner {corner} has no {label} delay to compare")
            ratio = with_derate / without
            shares.append(100 * (ratio - 1) if kind == "max" else 100 * (1 - ratio))
    return min(shares)


# route and design reports

VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
USAGE_HEAD = re.compile(r"Cell type report:\s+Count\s+Area")
USAGE_LINE = re.compile(r"\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)")
AREA_LINE = re.compile(r"Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.")
PHYSICAL_ONLY = ("Fill cell", "Tap cell")


def route_violations(text):
    """Violations left by the last detailed-route iteration of a finished run."""
    counts = [int(match.group(1)) for match in VIOLATION_LINE.finditer(text)]
    if not counts or not ROUTED_LINE.search(text):
        raise FlowBenchError("the detailed-route log has no violation count or did not finish")
    return counts[-1]


def design_size(text):
    """Cells other than fill and taps, and the design area in um^2, from the final report's log."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if USAGE_HEAD.fullmatch(line)]
    areas = [match for line in lines if (match := AREA_LINE.fullmatch(line))]
    if not heads or not areas:
        raise FlowBenchError("the final report's log has no cell type report or design area")
    usage = {}
    for line in lines[heads[-1] + 1:]:
        match = USAGE_LINE.fullmatch(line)
        if not match:
            break
        usage[match.group(1)] = int(match.group(2))
    if "Total" not in usage:
        raise FlowBenchError("the cell type report has no total")
    cells = usage["Total"] - sum(usage.get(name, 0) for name in PHYSICAL_ONLY)
    return cells, float(areas[-1].group(1))


def read(path):
    if not path.is_file():
        raise FlowBenchError(f"no report at {path}")
    return path.read_text()


# flow

def run_logged(step, command, log, env=None):
    """Runs one tool into its log and returns the CPU seconds it took. A tool that is missing or exits non-zero
    fails the bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
        except OSError as error:
            raise FlowBenchError(f"{step} could not start: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowBenchError(f"{step} failed with exit code {result.returncode} (see {log}):\n" + "\n".join(tail))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_flow(work):
    return run_logged("the flow", ["tclsh", str(SCRIPT), str(work)], work / "flow.log")


def report_timing(slacks, derate):
    for corner in CORNERS:
        report(f"setup_slack_{corner}_ns", slacks[(corner, "max")])
        report(f"hold_slack_{corner}_ns", slacks[(corner, "min")])
    report("derate_pct", round(derate, 2))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        cpu = run_flow(work)
        slacks, paths = parse_corner_report(read(work / "reports" / STAGE / "6_corners.rpt"))
        derate = derate_pct(paths)
        violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log"))
        cells, area = design_size(read(work / "logs" / STAGE / "6_report.log"))
    except FlowBenchError as error:
        raise SystemExit(f"flow bench: {error}")

    report_timing(slacks, derate)
    report("route_violations", violations)
    report("cells", cells)
    report("area_um2", area)
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
