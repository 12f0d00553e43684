"""Synthesis timing bench: pll_ctrl from the flow's own synthesis step, timed in OpenSTA at the flow's corners."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.flow import CORNERS, STAGE, FlowBenchError, derate_pct, parse_corner_report, read, report_timing, \
    run_logged  # noqa: E402
from pllsim.corner import report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
SCRIPT = ROOT / "flow" / "synth_timing.tcl"
TIMER = ["sta", "-no_init", "-no_splash", "-exit"]
DESIGN = "pll_ctrl"
LIBRARY_LINE = re.compile(r"([A-Z]+)_LIB_FILES: (\S.*)")

# The netlist has no wires, so its net arcs carry no delay to derate.
DERATE_ARCS = ("cell",)


def flow_make(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowBenchError("FLOW_HOME is not set")
    return ["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            *targets]


def parse_libraries(text):
    """{corner: Liberty files} from the flow's printed SLOW_LIB_FILES and FAST_LIB_FILES."""
    libraries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LIBRARY_LINE.fullmatch(line)
        if not match:
            raise FlowBenchError(f"library list line {number}: unexpected line {line!r}")
        corner = match.group(1).lower()
        if corner in libraries:
            raise FlowBenchError(f"library list line {number}: corner {corner} given twice")
        libraries[corner] = match.group(2).split()
    for corner in CORNERS:
        if not libraries.get(corner):
            raise FlowBenchError(f"the flow gives no Liberty files for corner {corner}")
        for path in libraries[corner]:
            if not Path(path).is_file():
                raise FlowBenchError(f"no Liberty file {path} at corner {corner}")
    return libraries


def run_bench(work):
    """Synthesis, then the corner report of its netlist. Returns the report's path and the CPU seconds."""
    netlist = work / "results" / STAGE / "1_2_yosys.v"
    reports = work / "reports" / STAGE
    reports.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    cpu = run_logged("synthesis", flow_make(work, str(netlist)), work / "synth.log", environment)
    if not netlist.is_file():
        raise FlowBenchError(f"synthesis wrote no netlist at {netlist}")

    variables = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    listing = work / "libraries.log"
    cpu += run_logged("the flow's library list", flow_make(work, "-s", *variables), listing)
    libraries = parse_libraries(listing.read_text())

    environment.update({f"{corner.upper()}_LIB_FILES": " ".join(libraries[corner]) for corner in CORNERS})
    environment.update(CORNERS=" ".join(CORNERS), NETLIST=str(netlist), DESIGN_NAME=DESIGN, SDC_FILE=str(SDC),
                       REPORTS_DIR=str(reports))
    cpu += run_logged("the timer", [*TIMER, str(SCRIPT)], work / "sta.log", environment)
    return reports / "6_corners.rpt", cpu


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "synth_timing").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        corner_report, cpu = run_bench(work)
        slacks, paths = parse_corner_report(read(corner_report))
        derate = derate_pct(paths, DERATE_ARCS)
    except FlowBenchError as error:
        raise SystemExit(f"synth_timing bench: {error}")

    report_timing(slacks, derate)
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
