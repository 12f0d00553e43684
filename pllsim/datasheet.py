"""The PLL's datasheet from a sign-off run, the design notes and the two margin studies, as reStructuredText.

Usage: python3 -m pllsim.datasheet RUN --source TEXT [--plots-source TEXT] --out doc/datasheet.rst
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from .loop import FREF
from .study import (CONFIG, CORNERS, CROSSINGS, FULL_RUN, NOT_AT_CROSSINGS, NOT_AT_WIRES, StudyError, command_logs,
                    emit, limit_text, margins, number, read_limits, read_printed, read_tables, read_values, table)

README = Path("README.md")
LOGIC_NOTES = Path("doc/notes/logic.md")
TOP = Path("spice/pll.spice")
CONTROL = Path("rtl/pll_ctrl.sv")
PENDING = Path("signoff/pending")
WIRE_STUDY = Path("doc/wire_load_study.rst")
CROSSING_STUDY = Path("doc/crossings.rst")

FIRST_LINE = ".. written by pllsim/datasheet.py (make datasheet); do not edit"

# where a bench's figures come from; FIGURE_SOURCES overrides single figures
SOURCES = {
    "ring": "schematic",
    "divider": "schematic",
    "ring_divider": "schematic",
    "bias": "schematic",
    "cp": "schematic",
    "preset": "schematic",
    "lock_window": "schematic",
    "buffer": "schematic",
    "offset": "schematic",
    "loop": "schematic",
    "loop_full": "schematic, whole transistor loop",
    "model": "model",
    "pump_fit": "model's pump and PFD fits of the schematic",
    "logic": "RTL in Icarus",
    "flow": "routed layout of the logic",
    "synth_timing": "synthesised logic, ideal clocks and no wires",
}
FIGURE_SOURCES = {
    "loop.lock_phase_ps": "ring and divider fitted, the rest schematic",
    "loop.phase_ok_min": "ring and divider fitted, the rest schematic",
    "loop.model_error_pct": "schematic and model",
    "model.locked": "model with the RTL",
    "model.lock_time_us": "model with the RTL",
    "model.bandwidth_min_mhz": "model, pump currents from the schematic",
    "model.bandwidth_max_mhz": "model, pump currents from the schematic",
    "model.phase_margin_min_deg": "model, pump currents from the schematic",
    "model.bandwidth_mhz": "linear loop from simulated band, code, lock voltage and pump current",
    "model.phase_margin_deg": "linear loop from simulated band, code, lock voltage and pump current",
    "model.jitter_ps": "noise budget from schematic device noise through the linear loop, reference path by "
                       "hand, an estimate",
    "model.noise_ratio": "schematic transient-noise run against the estimate, both estimates",
}

# the loop bench's runs, by figure
LOOP_RUNS = {
    "lock_phase_ps": "settling run",
    "phase_ok_min": "settling run",
    "model_error_pct": "step run and its model run",
}
MODEL_RUNS = {"jitter_ps": "noise budget", "noise_ratio": "noise budget and transient-noise check"}

# the jitter by both methods, printed by the model bench at tt
JITTER_FIGURES = ("jitter_ps", "jitter_transient_ps", "noise_ratio", "jitter_ring_ps", "jitter_pump_ps",
                  "jitter_bias_ps", "jitter_resistor_ps", "jitter_reference_ps")

# pins of the analog top that the logic does not share
ANALOG_PINS = {
    "ref_in": ("in", "250 MHz reference, into ref_rx"),
    "clk_out": ("out", "4.0 GHz clock into 50 fF"),
    "rstep0": ("in", "filter resistor trim, bit 0 (doc/notes/filter.md); tied to vss, step 0, until the logic drives it"),
    "rstep1": ("in", "filter resistor trim, bit 1; tied to vss, step 0, until the logic drives it"),
    "rstep2": ("in", "filter resistor trim, bit 2; tied to vss, step 0, until the logic drives it"),
    "vdd": ("supply", "0.7 V ±5%"),
    "vss": ("ground", "ground"),
}

# block, bench, figure, factor to mW, what the bench measures
POWER = [
    ("Ring", "ring", "power_mw", 1.0,
     "the ring alone at the band nearest 4.0 GHz, control at mid (the divider's clock buffer and first stage "
     "and the output buffer run from a supply of their own in that bench)"),
    ("Output buffer", "buffer", "power_mw", 1.0, "into 50 fF, without mismatch"),
    ("Divider", "divider", "power_uw", 1e-3, "clock buffer and div16, clocked at 4.0 GHz"),
]
TOTAL_POWER = ("loop", "power_mw")

PLOTS = [
    ("doc/plots/tuning_tt.png", "tuning curves",
     "Tuning curves of every band, the ring bench at tt (schematic)"),
    ("doc/plots/lock_tt.png", "lock transient",
     "Lock transient, the loop bench at tt: vctrl of the settling run, and the divider-to-reference edge error "
     "at the PFD pins after the release and the 100 ps step, in the settling run, the transistor step run and "
     "the model's repeat of the step run (model over transistors)"),
    ("doc/plots/phase_noise_tt.png", "phase noise by source",
     "Phase noise by source, the model bench's noise budget at tt (an estimate from the model and the "
     "schematic's device noise)"),
    ("doc/plots/logic_layout.png", "routed layout of the logic",
     "Routed layout of pll_ctrl, the flow bench (routed layout of the logic)"),
]


# inputs

def need(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path.read_text()


def markdown_table(text, heading, source):
    """Header and rows of the first table after a heading of a markdown file."""
    lines = text.splitlines()
    if heading not in lines:
        raise StudyError(f"{source} has no section {heading!r}")
    rows = []
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3 or not set(rows[1][0]) <= set("-: "):
        raise StudyError(f"{source}: no table under {heading!r}")
    return rows[0], rows[2:]


def block_diagram(readme=README):
    match = re.search(r"^```\n(.*?ref_in.*?)^```", need(readme), re.S | re.M)
    if not match:
        raise StudyError(f"{readme} has no block diagram")
    return match.group(1).rstrip("\n").splitlines()


def top_ports(path=TOP):
    text = need(path).replace("\n+", " ")
    match = re.search(r"^\.subckt pll ([^\n]+)", text, re.M)
    if not match:
        raise StudyError(f"{path} has no subcircuit pll")
    return match.group(1).split()


CONTROL_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+?)\s*,?\s*$")


def control_ports(path=CONTROL):
    """[(name, direction, width)] of pll_ctrl, from its ANSI port list."""
    text = need(path)
    match = re.search(r"module pll_ctrl\s*\((.*?)\);", text, re.S)
    if not match:
        raise StudyError(f"{path} has no module pll_ctrl")
    ports = []
    for line in match.group(1).splitlines():
        if not line.strip():
            continue
        port = CONTROL_PORT.match(line)
        if not port:
            raise StudyError(f"{path}: unread port line {line.strip()!r}")
        direction, high, low, names = port.groups()
        width = int(high) - int(low) + 1 if high is not None else 1
        ports += [(name.strip(), "in" if direction == "input" else "out", width) for name in names.split(",")]
    return ports


def port_functions(notes):
    header, rows = markdown_table(notes, "## Ports", LOGIC_NOTES)
    if header != ["Port", "Width", "Direction", "Function"]:
        raise StudyError(f"{LOGIC_NOTES}: the port table has columns {header}")
    functions = {}
    for names, width, direction, function in rows:
        for name in names.split(","):
            functions[name.strip()] = (int(width), direction, function)
    return functions


def read_pending(path=PENDING):
    reasons = {}
    for line in need(path).splitlines():
        name, _, reason = line.partition(" ")
        if name.startswith("pll:spec:"):
            reasons[name.removeprefix("pll:spec:")] = reason.strip()
    return reasons


def read_benches(config=CONFIG):
    """{bench: its corners} of the configuration; a bench that no corner bears on runs at tt."""
    data = tomllib.loads(need(config))
    return {bench["name"]: ("tt",) if "no_corners" in bench else CORNERS for bench in data.get("bench", [])}


def find_log(run, bench, corner):
    """RUN/spec/BENCH/CORNER/command.log; the folder's name starts with its corner. A row's `at` adds
    folders that start with the corner too, so a folder named by the corner alone comes first."""
    folders = command_logs(Path(run) / "spec", bench)
    if corner in folders:
        return folders[corner]
    logs = [path for name, path in folders.items() if re.split(r"[_ ]", name)[0] == corner]
    if len(logs) != 1:
        found = "no" if not logs else f"{len(logs)}"
        raise StudyError(f"{run}: {found} command.log of the {bench} bench at {corner}")
    return logs[0]


def read_logs(run, benches):
    """{(bench, corner): printed figures} of every bench at each of its corners."""
    printed = {}
    for bench, corners in benches.items():
        for corner in corners:
            log = find_log(run, bench, corner)
            figures = read_printed(log)
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise StudyError(f"{log}: {name} is {value}")
            printed[(bench, corner)] = figures
    return printed


def read_verdict(run):
    path = Path(run) / "report.json"
    try:
        verdict = json.loads(need(path)).get("verdict")
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    if not isinstance(verdict, str) or not verdict:
        raise StudyError(f"{path} has no verdict")
    return verdict


def printed_figure(logs, bench, corner, figure):
    figures = logs.get((bench, corner))
    if figures is None or figure not in figures:
        raise StudyError(f"the {bench} bench printed no {figure} at {corner}")
    return figures[figure]


# pieces

def merged(rows):
    """Neighbouring pins that differ in name alone share one row, as in the design notes."""
    result = []
    for row in rows:
        if result and result[-1][1:] == row[1:]:
            result[-1][0] += f", {row[0]}"
        else:
            result.append(list(row))
    return result


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def source_of(limit):
    key = f"{limit.bench}.{limit.figure}"
    if key in FIGURE_SOURCES:
        return FIGURE_SOURCES[key]
    if limit.bench not in SOURCES:
        raise StudyError(f"no source is known for the {limit.bench} bench")
    return SOURCES[limit.bench]


def bench_of(limit):
    run = {"loop": LOOP_RUNS.get(limit.figure, "lock run"), "model": MODEL_RUNS.get(limit.figure)}.get(limit.bench)
    return f"{limit.bench}, {run}" if run else limit.bench


# the flow's rows carry no about text in the locked limits
FLOW_FIGURES = {
    "setup_slack_slow_ns": "worst setup slack of the routed logic at the slow corner, 5% derate",
    "hold_slack_slow_ns": "worst hold slack of the routed logic at the slow corner, 5% derate",
    "setup_slack_fast_ns": "worst setup slack of the routed logic at the fast corner, 5% derate",
    "hold_slack_fast_ns": "worst hold slack of the routed logic at the fast corner, 5% derate",
}


def row_label(limit):
    text = limit.about or FLOW_FIGURES.get(limit.figure) or f"{limit.bench}.{limit.figure}"
    if limit.figure == "jitter_ps" and "estimate" not in text:
        text += " (an estimate)"
    return text


def heading(text, underline):
    return [text, underline * len(text), ""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def kilo(value):
    return f"{value:,.0f}"


# sections

def introduction(readme):
    lines = [FIRST_LINE, ""] + heading("4.0 GHz FFNSD ring PLL", "=")
    lines += paragraph(
        "This IP is the forwarded-clock PLL of a chiplet die-to-die link on the ASAP7 predictive FinFET models.",
        "It multiplies a 250 MHz reference by 16 in an integer-N charge-pump loop and drives a 4.0 GHz clock into "
        "50 fF, from 0.7 V ±5% over -40 to 125 °C.",
        "The oscillator is a ring of seven feed-forward negative-skewed-delay (FFNSD) stages, with a 5-bit "
        "capacitor bank on every node for the band and vctrl tuning the feed-forward path.",
        "The control logic pll_ctrl brings the loop up from reset, picks the band, trims the pump current to the "
        "oscillator's gain and reports lock, and a small register bus reaches it.")
    lines += paragraph(
        "Nothing analog is drawn yet, so the analog figures below come from schematic netlists or from the "
        "behavioural model, and the Source column of every table says which.")
    lines += ["::", ""] + ["   " + line for line in block_diagram(readme)] + [""]
    return lines


def pins(notes):
    top = top_ports()
    control = control_ports()
    functions = port_functions(notes)
    directions = {name: (direction, width) for name, direction, width in control}

    # the analog top's buses are numbered pins, band0 to band4
    analog = {}
    for port in top:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", port)
        name = match.group(1) if match and directions.get(match.group(1), ("", 1))[1] > 1 else port
        analog[name] = analog.get(name, 0) + 1

    for name, direction, width in control:
        if name not in functions:
            raise StudyError(f"{LOGIC_NOTES} gives no function for pll_ctrl's port {name}")
        if functions[name][0] != width or functions[name][1] != direction:
            raise StudyError(f"{LOGIC_NOTES} gives {name} as {functions[name][:2]}, {CONTROL} as {width}, {direction}")
        if name in analog and analog[name] != width:
            raise StudyError(f"{name} is {analog[name]} bits on {TOP} and {width} on {CONTROL}")

    outside, inside = [], []
    for name, count in analog.items():
        if name in directions:
            continue
        if name not in ANALOG_PINS:
            raise StudyError(f"{TOP}: no function is known for the pin {name} of pll")
        direction, function = ANALOG_PINS[name]
        outside.append([name, "pll", direction, str(count), function])
    for name, direction, width in control:
        bits = f"{name}[{width - 1}:0]" if width > 1 else name
        if name in analog:
            source, target = ("pll", "pll_ctrl") if direction == "in" else ("pll_ctrl", "pll")
            inside.append([bits, source, target, str(width), functions[name][2]])
        else:
            outside.append([bits, "pll_ctrl", direction, str(width), functions[name][2]])

    outside, inside = merged(outside), merged(inside)
    lines = heading("Pins", "-")
    lines += paragraph(
        "The IP is the analog top pll (spice/pll.spice) and the control logic pll_ctrl (rtl/pll_ctrl.sv).",
        "The pins below are those the integrating design connects.")
    lines += table(["Pin", "Block", "Direction", "Width", "Function"], outside)
    lines += paragraph(
        "The signals below join the analog top to the logic inside the IP and are not brought out.")
    lines += table(["Signal", "From", "To", "Width", "Function"], inside)
    if "clk_ref" not in analog:
        lines += paragraph(
            "Note that clk_ref is a pin of its own.",
            "The logic runs on the reference after ref_rx, but the analog top does not bring ref_rx's output "
            "out, so the reference must reach clk_ref as well as ref_in.")
    return lines


def registers(notes):
    header, rows = markdown_table(notes, "## Registers", LOGIC_NOTES)
    lines = heading("Registers", "-")
    lines += paragraph(
        "The registers are 16 bits wide and sit on the reference clock.",
        "A write takes bus_en and bus_we high for one cycle with bus_addr and bus_wdata, and a read takes bus_en "
        "alone, after which bus_rdata holds the register until the next read.",
        "The bus answers from the third reference edge after rst_n rises.",
        "Addresses 6 and 7 read zero, and writes to read-only registers are ignored.")
    lines += table(header, rows)
    lines += paragraph(
        "A restart returns the sequencer to its bias step from any step.",
        "With manual set, the sequencer goes from the preset straight to acquisition with the band and pump code "
        "of the manual register, without the search, the trim or the calibration check.",
        "Manual mode is entered by writing the manual register and then 3 (restart and manual) to control.")
    return lines


def cycles_of(text):
    """Reference cycles of a step, written as a sum of products such as '16 + 132' or '5 × 24'."""
    try:
        return sum(math.prod(int(factor) for factor in term.split("×")) for term in text.split("+"))
    except ValueError:
        raise StudyError(f"{LOGIC_NOTES}: unread cycle count {text!r}") from None


def start_up(notes, values, source):
    header, rows = markdown_table(notes, "## Sequence", LOGIC_NOTES)
    if header != ["Step", "Cycles", "Step cycles", "Outputs", "Action"]:
        raise StudyError(f"{LOGIC_NOTES}: the sequence table has columns {header}")
    detector = re.search(r"The earliest lock is (\d+)\s+cycles into acquisition", notes)
    if not detector:
        raise StudyError(f"{LOGIC_NOTES} does not give the earliest lock")
    detector = int(detector.group(1))

    period_ns = 1e9 / FREF
    lines, start, acquire, timeout = [], 0, None, None
    for step, count, _, outputs, action in rows:
        bounded = re.fullmatch(r"up to (\d+)", count)
        if bounded:
            acquire, timeout = start, int(bounded.group(1))
            lines.append([step, count, str(start), f"{start * period_ns:,.0f}", outputs, action])
            start += timeout
        elif count:
            length = cycles_of(count)
            lines.append([step, count, str(start), f"{start * period_ns:,.0f}", outputs, action])
            start += length
        elif acquire is not None:
            lines.append([step, "open-ended", "on lock", "", outputs, action])
        else:
            lines.append([step, "open-ended", str(start), f"{start * period_ns:,.0f}", outputs, action])
    if acquire is None:
        raise StudyError(f"{LOGIC_NOTES}: the sequence table has no step that ends on the lock detector")
    earliest = acquire + detector
    latest = acquire + timeout

    lock = [values.get(("lock_time", corner)) for corner in CORNERS]
    if None in lock:
        raise StudyError(f"the run has no lock_time at {CORNERS[lock.index(None)]}")

    text = heading("Start-up", "-")
    text += paragraph(
        "After rst_n rises, the reset synchronizer releases the logic two reference edges later.",
        "The sequencer then runs the steps below. Every step before acquisition has a fixed number of "
        "reference cycles, unless a reference fault repeats it, and acquisition ends when the lock detector "
        "raises locked.",
        "Every output is registered, so the outputs of a step change together on its first edge.")
    text += table(["Step", "Cycles", "Starts at cycle", "Starts at (ns)", "Outputs", "Action"], lines)
    text += paragraph(
        f"The lock detector raises locked after {detector} cycles of phase_ok in a row (32 good cycles and the "
        f"two flops of phase_ok), so locked rises at the earliest {earliest} cycles "
        f"({earliest * period_ns / 1e3:.2f} µs) after the bias step begins.",
        f"When locked has not risen {timeout} cycles into acquisition ({latest * period_ns / 1e3:.2f} µs after "
        "the bias step begins), the loop parks at mid with cal_error high, and a failed calibration check "
        "parks it the same way instead of acquiring.",
        "Once locked, phase_ok low in 4 of 8 cycles drops locked and sets the sticky loss bit.",
        "The band, pump code and resistor step suit the supply and temperature at which the calibration ran, "
        "and the sequencer does not calibrate again in track.",
        "A later change of temperature or supply can take 4.0 GHz outside the held band or move the bandwidth "
        "and phase margin away from their trim, so the system should write restart after such a change, or "
        "when loss sets.",
        "The specification's rows hold for a calibration made at the conditions of operation.")
    text += paragraph(
        f"The model bench, which runs pll_ctrl in the behavioural loop, measured {number(lock[0])}, "
        f"{number(lock[1])} and {number(lock[2])} µs from reset release to locked at tt, ss and ff (model with "
        f"the RTL, {source}).")
    return text


def specification(limits, values, logs, pending, source, verdict):
    rows, unmeasured = [], []
    for limit in limits:
        held = [corner for corner in CORNERS if corner in limit.corners]
        found = [corner for corner in held if (limit.name, corner) in values]
        if found and len(found) < len(held):
            missing = ", ".join(corner for corner in held if corner not in found)
            raise StudyError(f"the run has row {limit.name} at {', '.join(found)} but not at {missing}")

        cells, missed = [], []
        for corner in CORNERS:
            if corner in held:
                if not found:
                    cells.append("not measured")
                    continue
                value = values[(limit.name, corner)]
                cells.append(number(value))
                if any(margin < 0 for _, margin, _ in margins(limit, value)):
                    missed.append(corner)
            else:
                figure = logs.get((limit.bench, corner), {}).get(limit.figure)
                cells.append("no limit" if figure is None else f"{number(figure)} (no limit)")

        if not found:
            met = "not measured"
            unmeasured.append(f"- {limit.name}: " + (pending.get(limit.name) or "no figure in this run, and the "
                                                     "row is not listed as pending") + ".")
        else:
            met = f"no, at {', '.join(missed)}" if missed else "yes"
            if limit.stretch:
                met += " (stretch)"
        rows.append([limit.name, row_label(limit), limit_text(limit), *cells, met, bench_of(limit),
                     source_of(limit)])

    lines = heading("Specification", "-")
    lines += paragraph(
        f"Every figure in the table comes from {source} (`signoff run signoff/pll.toml`), whose verdict is "
        f"{verdict}.",
        "The rows are those of the specification and then the project's own, in the order of the sign-off "
        "configuration, and the Bench column names the bench of that run and, for the loop and model benches, "
        "the run within it.",
        "Rows marked stretch are printed but gate nothing.",
        "A corner marked no limit is one at which the row does not hold, and the figure there, where the bench "
        "printed one, is given for reference.",
        "Random jitter is an estimate from simulated sensitivities and device noise.")
    lines += table(["Row", "Figure", "Limit", "tt", "ss", "ff", "Met", "Bench", "Source"], rows)
    if unmeasured:
        lines += paragraph("The rows below were not measured in this run, for the reasons that signoff/pending "
                           "records:")
        lines += unmeasured + [""]
    return lines


def study_document(path, table_header, base_pattern):
    """Figures by (row as written, case), commits by (bench, case), and the base run as the document names it."""
    tables = read_tables(path)
    if len(tables) != 2 or tables[0][0] != table_header or \
            tables[1][0] != ["Bench", "Case", "Commit", "Exit", "Wall (s)", "CPU (s)"]:
        raise StudyError(f"{path} does not hold a row table and a run table")
    figures = {}
    for row in tables[0][1]:
        if not row[0] or not row[2] or not row[5]:
            raise StudyError(f"{path}: row {row} has an empty row name, case or figure")
        figures[(row[0], row[2])] = row[5]
    commits = {(bench, case): commit for bench, case, commit, *_ in tables[1][1]}
    base = re.search(base_pattern, Path(path).read_text())
    if not base:
        raise StudyError(f"{path} does not name the run it is set beside")
    return figures, commits, base.group(1)


def study_lines(limits, figures, commits, cases, holds, skipped, path):
    rows = []
    for limit in limits:
        if limit.bench in skipped:
            rows.append([limit.name, limit_text(limit), *["not run"] * len(cases), "none", source_of(limit)])
            continue
        names = [name for name in (limit.name, f"{limit.name} ({FULL_RUN})") if any(
            key[0] == name for key in figures)]
        if not names:
            rows.append([limit.name, limit_text(limit), *["not in the study"] * len(cases), "none",
                         source_of(limit)])
            continue
        for name in names:
            bench = FULL_RUN if name != limit.name else limit.bench
            cells = []
            for case in cases:
                figure = figures.get((name, case))
                if figure is None and holds(limit, case):
                    raise StudyError(f"{path} has row {name} but not at {case}")
                cells.append("no limit" if figure is None else figure)
            used = sorted({commits[(bench, case)] for case in cases if (bench, case) in commits})
            source = SOURCES[FULL_RUN] if bench == FULL_RUN else source_of(limit)
            rows.append([name, limit_text(limit), *cells, ", ".join(used) or "no run", source])
    return rows


def studies(limits, source, wire_path=WIRE_STUDY, crossing_path=CROSSING_STUDY):
    wire, wire_commits, wire_base = study_document(
        wire_path, ["Row", "Limit", "Corner", "0.15 fF", "Margin", "0.30 fF", "Margin"],
        r"each row is set beside its figure from (.+?)\.(?:\s|$)")
    crossing, crossing_commits, crossing_base = study_document(
        crossing_path, ["Row", "Limit", "Crossing", "CI corner", "Margin", "Crossing", "Margin"],
        r"Each is set beside its CI corner from (.+?)\.(?:\s|$)")
    wire_rows = study_lines(limits, wire, wire_commits, CORNERS, lambda limit, case: case in limit.corners,
                            NOT_AT_WIRES, wire_path)
    crossing_rows = study_lines(limits, crossing, crossing_commits, list(CROSSINGS),
                                lambda limit, case: CROSSINGS[case][0] in limit.corners, NOT_AT_CROSSINGS,
                                crossing_path)

    def commit_list(commits):
        names = sorted(set(commits.values()))
        return f"commit {names[0]}" if len(names) == 1 else "commits " + ", ".join(names)

    lines = heading("Margins over wire loads and crossings", "-")
    lines += paragraph(
        "Two studies outside CI repeat the rows away from the three corners, and their figures below are taken "
        "from their own documents.",
        f"Both ran at the older commits named below, not at that of {source}, so a design change made after a "
        "study's commit is not in its figures.",
        "Figures come from the schematic netlists, except the model bench's rows, which come from the "
        "behavioural model fitted at the same conditions by the same bench.")
    lines += heading("Doubled wire loads", "~")
    lines += paragraph(
        "Every local net of the schematics carries 0.15 fF of wire at the CI corners.",
        f"The wire-load study (`make wire-study`) ran every bench at tt, ss and ff with 0.30 fF at "
        f"{commit_list(wire_commits)}, and its document sets each row beside {wire_base}.",
        "A row marked loop_full is the whole transistor loop of 600 ns, held to the loop bench's row of the same "
        "figure.")
    lines += table(["Row", "Limit", "tt", "ss", "ff", "Commit", "Source"], wire_rows)
    lines += [f"- {bench} was not run: {reason}." for bench, reason in NOT_AT_WIRES.items()] + [""]
    lines += heading("Corner crossings", "~")
    lines += paragraph(
        "The CI corners pair slow devices with the hot end and low supply, and fast devices with the cold end "
        "and high supply.",
        f"The crossing study (`make crossings`) ran each block's shortest bench, the offset bench and the model "
        f"bench at the other ends at {commit_list(crossing_commits)}, and its document sets each row beside "
        f"{crossing_base}.",
        "The crossings are " + ", ".join(f"{case} ({about})" for case, (_, about) in CROSSINGS.items()) + ".")
    lines += table(["Row", "Limit", *CROSSINGS, "Commit", "Source"], crossing_rows)
    lines += [f"- {bench} was not run: {reason}." for bench, reason in NOT_AT_CROSSINGS.items()] + [""]
    return lines


def power(logs, source):
    corners = [corner for corner in CORNERS if all(
        figure in logs.get((bench, corner), {}) for _, bench, figure, _, _ in POWER + [("", *TOTAL_POWER, 1, "")])]
    if "tt" not in corners:
        for _, bench, figure, _, _ in POWER:
            printed_figure(logs, bench, "tt", figure)
        printed_figure(logs, *TOTAL_POWER[:1], "tt", TOTAL_POWER[1])

    blocks = {name: [printed_figure(logs, bench, corner, figure) * scale for corner in corners]
              for name, bench, figure, scale, _ in POWER}
    total = [printed_figure(logs, TOTAL_POWER[0], corner, TOTAL_POWER[1]) for corner in corners]
    rest = [whole - sum(column) for whole, *column in zip(total, *blocks.values())]

    rows = [[name, *(number(value) for value in blocks[name]), f"{bench}.{figure}", about]
            for name, bench, figure, _, about in POWER]
    rows.append(["Rest of the PLL", *(number(value) for value in rest), "difference",
                 "PFD, lock window, receivers, pump, amplifier, bias and preset, as the total less the three "
                 "blocks above"])
    rows.append(["Total", *(number(value) for value in total), f"{TOTAL_POWER[0]}.{TOTAL_POWER[1]}",
                 "the transistor loop in lock (lock run)"])

    lines = heading("Power", "-")
    lines += paragraph(
        f"Supply power in mW by block, from the benches of {source} (schematic netlists).",
        "The rest of the PLL is not measured on its own but is the difference between the loop's total and the "
        "three blocks that their own benches measure, so it also carries any difference in operating point "
        "between those benches and the loop.")
    if len(corners) < len(CORNERS):
        absent = [corner for corner in CORNERS if corner not in corners]
        lines += paragraph(f"The benches did not print every power figure at {listed(absent)}, so the table "
                           "leaves it out.")
    lines += table(["Block", *corners, "Figure", "What"], rows)
    return lines


def jitter(logs, source):
    figures = {name: printed_figure(logs, "model", "tt", name) for name in JITTER_FIGURES}
    rows = [["Ring, through 1 - H", number(figures["jitter_ring_ps"]),
             "impulse sensitivity from 48 charge kicks, device noise from .noise at 24 bias points"],
            ["Pump", number(figures["jitter_pump_ps"]), ".noise of the pump in lock, weighted by its on-time"],
            ["Bias", number(figures["jitter_bias_ps"]), "the bias devices' share of the same run"],
            ["Filter resistor", number(figures["jitter_resistor_ps"]), "4kTR through the linear loop"],
            ["Reference path, PFD, divider", number(figures["jitter_reference_ps"]), "estimated by hand"],
            ["Total, impulse-sensitivity method", number(figures["jitter_ps"]), "model.jitter_ps"],
            ["Total, ring white part from the transient-noise run", number(figures["jitter_transient_ps"]),
             f"model.jitter_transient_ps, the ring's white part times {figures['noise_ratio']:.3g}"]]
    lines = heading("Random jitter", "-")
    lines += paragraph(
        f"Random jitter at tt in ps rms from 1 to 100 MHz, from the model bench of {source}.",
        "Both totals are estimates. ngspice has no periodic noise analysis, so the first takes the ring's "
        "phase noise from its impulse sensitivity and the devices' .noise, and every source through its own "
        "transfer of the linear loop.",
        "The second replaces the ring's white part by that of a seeded 200-cycle transient-noise run of the "
        f"free-running ring with a noise source on every ring device, which read {figures['noise_ratio']:.3g} "
        "times the first method's white level (the row noise_transient_ratio).",
        "The ring's flicker part is the first method's in both, because a record of a few thousand cycles "
        "cannot resolve it (doc/notes/noise.md).")
    lines += table(["Source", "Jitter (ps)", "Method"], rows)
    return lines


def cpu(benches, logs, source, verdict):
    rows, sums, silent = [], dict.fromkeys(CORNERS, 0.0), []
    for bench, corners in benches.items():
        seconds = {}
        for corner in corners:
            printed = logs[(bench, corner)]
            value = printed.get("total_cpu_s", printed.get("cpu_s"))
            if value is not None:
                seconds[corner] = value
                sums[corner] += value
        if not seconds:
            silent.append(bench)
            continue
        rows.append([bench, *(kilo(seconds[corner]) if corner in seconds else "none printed" if corner in corners
                              else "no corner" for corner in CORNERS), kilo(sum(seconds.values()))])
    rows.append(["Sum", *(kilo(sums[corner]) for corner in CORNERS), kilo(sum(sums.values()))])

    lines = heading("CPU time", "-")
    lines += paragraph(
        f"CPU seconds that each bench of {source} printed for its own processes (total_cpu_s where the bench "
        "prints one, which the loop bench and the model bench's noise budget do, and cpu_s otherwise).",
        f"The run's verdict is {verdict}.")
    lines += table(["Bench", *CORNERS, "Sum"], rows)
    if silent:
        lines += paragraph(f"The {listed(silent)} {'bench prints' if len(silent) == 1 else 'benches print'} "
                           "no CPU figure, so the sums leave them out.")
    return lines


def plots(source):
    lines = heading("Plots", "-")
    for path, name, caption in PLOTS:
        lines += [f".. figure:: {Path(path).relative_to('doc')}", f"   :alt: {name}", "",
                  f"   {caption}, from {source}.", ""]
    return lines


def datasheet(run, source, plots_source=None, wire=WIRE_STUDY, crossings=CROSSING_STUDY, pending=PENDING):
    run = Path(run)
    if not run.is_dir():
        raise StudyError(f"no run folder {run}")
    limits = read_limits()
    values = read_values(run / "spec" / "values.csv")
    benches = read_benches()
    benches = {bench: corners for bench, corners in benches.items()
               if any(limit.bench == bench for limit in limits) or (run / "spec" / bench).is_dir()}
    logs = read_logs(run, benches)
    verdict = read_verdict(run)
    notes = need(LOGIC_NOTES)
    pending = read_pending(pending)

    lines = introduction(README)
    lines += pins(notes)
    lines += registers(notes)
    lines += start_up(notes, values, source)
    lines += specification(limits, values, logs, pending, source, verdict)
    lines += studies(limits, source, wire, crossings)
    lines += power(logs, source)
    lines += jitter(logs, source)
    lines += cpu(benches, logs, source, verdict)
    lines += plots(plots_source or source)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a whole `signoff run signoff/pll.toml`")
    parser.add_argument("--source", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--plots-source", help="the run that made doc/plots (default: the --source run)")
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    try:
        text = datasheet(arguments.run, arguments.source, arguments.plots_source)
    except StudyError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    emit(text, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
