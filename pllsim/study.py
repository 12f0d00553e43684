"""Margin studies: every row at doubled wire loads and at the corner crossings, written as reStructuredText.

Usage: python3 -m pllsim.study wire STUDY_FOLDER BASE_RUN --source TEXT --out FILE.rst
       python3 -m pllsim.study crossings STUDY_FOLDER BASE_RUN --source TEXT --out FILE.rst
       python3 -m pllsim.study margins BASE_RUN WIRE_FOLDER CROSSING_FOLDER [--source BASE_LABEL]
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/pll.toml")
CORNERS = ("tt", "ss", "ff")

# crossing: the CI corner it departs from, and what changes
CROSSINGS = {
    "cold": ("ss", "ss at 0.665 V and -40 °C"),
    "hot": ("ff", "ff at 0.665 V and 125 °C"),
    "passive_low": ("ss", "ss devices with rscale and cscale at 0.8"),
    "passive_high": ("ff", "ff devices with rscale and cscale at 1.2"),
}

NOT_AT_CROSSINGS = {
    "loop": "the whole PLL, not a block's bench; lock, bandwidth and phase margin at the crossings come from "
            "the model bench, which fits the ring, pump and filter at the crossing",
    "loop_full": "the whole PLL on transistors for 600 ns, outside CI and not a block's bench",
    "logic": "an RTL simulation that no corner bears on",
}
NOT_AT_WIRES = {
    "logic": "an RTL simulation that no wire load bears on",
}

# the whole-transistor run has no rows of its own, so it is held to the loop bench's rows of the same figure
FULL_RUN = "loop_full"
FULL_RUN_ROWS = "loop"


class StudyError(Exception):
    pass


@dataclass
class Limit:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    stretch: bool
    about: str = ""


def read_limits(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise StudyError(f"no configuration {config}")
    data = tomllib.loads(config.read_text())
    limits = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        limits += read_limits(config.parent.parent / path)
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise StudyError(f"row {row.get('name')} of {config} has no limit")
        bench, figure = row["figure"].split(".", 1)
        limits.append(Limit(row["name"], bench, figure, row.get("min"), row.get("max"), row.get("unit", ""),
                            tuple(row.get("corners", CORNERS)), bool(row.get("stretch", False)),
                            row.get("about", "")))
    return limits


def read_values(path):
    """{(row, corner): value} from a signoff values.csv; the corner is the first word of its place."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no figures: {path} is missing")
    values = {}
    with open(path) as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} has no row, where and value columns")
        for line in reader:
            if None in line or not line["row"] or not line["where"]:
                raise StudyError(f"{path}: unreadable line {reader.line_num}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: unreadable value {line['value']!r} of row {line['row']}") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}: row {line['row']} is {value}")
            values[(line["row"], line["where"].split()[0])] = value
    return values


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def command_logs(spec_folder, bench):
    """{corner folder: command.log} of one bench in a signoff spec folder."""
    return {path.parent.name: path for path in sorted((Path(spec_folder) / bench).glob("*/command.log"))}


def read_printed(log):
    """The figures a command bench printed as 'name = number'."""
    printed = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{log}: unreadable figure {line.strip()!r}") from None
    return printed


TIME = re.compile(r"^(real|user|sys)\s+(\d+)m([\d.]+)s$")


def read_times(log):
    """(wall, cpu) seconds from the shell's time report at the end of a run's log."""
    seconds = {}
    for line in Path(log).read_text().splitlines():
        match = TIME.match(line.strip())
        if match:
            seconds[match.group(1)] = int(match.group(2)) * 60 + float(match.group(3))
    if set(seconds) != {"real", "user", "sys"}:
        raise StudyError(f"{log} has no complete time report")
    return seconds["real"], seconds["user"] + seconds["sys"]


@dataclass
class Run:
    bench: str
    case: str
    exit_code: int
    commit: str
    wall_s: float
    cpu_s: float
    values: dict
    printed: dict
    error: str = ""


def read_run(folder):
    """One study run: BENCH-CASE/ with rc, log and the signoff output in run/."""
    folder = Path(folder)
    bench, _, case = folder.name.partition("-")
    if not case:
        raise StudyError(f"{folder.name} is not BENCH-CASE")
    rc, log = folder / "rc", folder / "log"
    if not rc.is_file() or not log.is_file():
        raise StudyError(f"{folder} has no rc or log: the run did not finish")
    try:
        exit_code = int(rc.read_text().strip())
    except ValueError:
        raise StudyError(f"{rc} holds no exit code") from None
    commit = folder / "commit"
    if not commit.is_file() or not commit.read_text().strip():
        raise StudyError(f"{folder} does not name the commit it ran")
    wall, cpu = read_times(log)
    values = {}
    table = folder / "run" / "spec" / "values.csv"
    if exit_code == 0 or table.is_file():
        values = {row: value for (row, _), value in read_values(table).items()}
    printed = {}
    for command_log in command_logs(folder / "run" / "spec", bench).values():
        printed.update(read_printed(command_log))
    # signoff sim also exits non-zero when a row is missed, so only a run without figures failed
    error = ""
    if exit_code != 0 and not values:
        lines = [line for line in log.read_text().splitlines() if line.strip() and not TIME.match(line.strip())]
        error = lines[-1] if lines else "no output"
    return Run(bench, case, exit_code, commit.read_text().strip(), wall, cpu, values, printed, error)


def read_study(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no study folder {folder}")
    runs = [read_run(path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise StudyError(f"{folder} holds no runs")
    return {(run.bench, run.case): run for run in runs}


def is_flag(limit):
    """A row judged by pass or fail alone: an exact count, or a 0/1 flag."""
    return (limit.minimum is not None and limit.minimum == limit.maximum) or \
        (limit.maximum is None and limit.minimum == 1) or (limit.minimum is None and limit.maximum == 0)


def margins(limit, value):
    """[(side, margin in the row's unit, margin as a percentage of that limit)]; negative is a miss."""
    sides = []
    if limit.minimum is not None:
        sides.append(("min", value - limit.minimum, limit.minimum))
    if limit.maximum is not None:
        sides.append(("max", limit.maximum - value, limit.maximum))
    return [(side, margin, 100 * margin / abs(bound) if bound else None) for side, margin, bound in sides]


def least(limit, value):
    """The tighter side of a row: (margin, percent), by percentage where both sides have one."""
    sides = margins(limit, value)
    if all(percent is not None for _, _, percent in sides):
        return min(((margin, percent) for _, margin, percent in sides), key=lambda item: item[1])
    return min(((margin, percent) for _, margin, percent in sides), key=lambda item: item[0])


def number(value):
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def margin_text(limit, value):
    if value is None:
        return ""
    if is_flag(limit):
        return "met" if all(margin >= 0 for _, margin, _ in margins(limit, value)) else "missed"
    parts = []
    for _, margin, percent in margins(limit, value):
        text = f"{number(margin)}"
        if percent is not None:
            text += f" ({percent:+.1f}%)" if abs(percent) < 10 else f" ({percent:+.0f}%)"
        parts.append(text)
    return " / ".join(parts)


def limit_text(limit):
    parts = []
    if limit.minimum is not None and limit.minimum == limit.maximum:
        parts.append(f"exactly {number(limit.minimum)}")
    else:
        if limit.minimum is not None:
            parts.append(f"≥ {number(limit.minimum)}")
        if limit.maximum is not None:
            parts.append(f"≤ {number(limit.maximum)}")
    text = ", ".join(parts) + (f" {limit.unit}" if limit.unit else "")
    if limit.corners != CORNERS:
        text += f" at {', '.join(limit.corners)}"
    if limit.stretch:
        text += " (stretch)"
    return text


def read_tables(path):
    """[(header, rows)] of every csv-table in a document that this module wrote, each row a list of cells."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no study document {path}")
    lines = path.read_text().splitlines()
    tables = []
    for start, line in enumerate(lines):
        if line.strip() != ".. csv-table::":
            continue
        if start + 1 >= len(lines) or not lines[start + 1].strip().startswith(":header:"):
            raise StudyError(f"{path}: the table at line {start + 1} has no header")
        header = next(csv.reader([lines[start + 1].strip()[len(":header:"):]], skipinitialspace=True))
        rows = []
        for line_number, text in enumerate(lines[start + 3:], start + 4):
            if not text.startswith("   "):
                break
            row = next(csv.reader([text.strip()], skipinitialspace=True))
            if len(row) != len(header):
                raise StudyError(f"{path}: line {line_number} has {len(row)} cells, not {len(header)}")
            rows.append(row)
        tables.append((header, rows))
    if not tables:
        raise StudyError(f"{path} holds no table")
    return tables


def table(header, rows):
    def cell(text):
        return '"' + (text or "").replace('"', '""') + '"'
    lines = [".. csv-table::", "   :header: " + ", ".join(cell(text) for text in header), ""]
    lines += ["   " + ", ".join(cell(text) for text in row) for row in rows]
    return lines + [""]


def row_value(run, limit):
    """A row's figure in a run, or None; the whole-transistor run answers for the loop's rows."""
    if run is None:
        return None
    if run.bench == FULL_RUN:
        return run.printed.get(limit.figure)
    return run.values.get(limit.name)


def study_rows(limits, base, study, cases, departs_from, skipped):
    """Row, limit, case, base figure and margin, study figure and margin, for every row and case."""
    lines = []
    for limit in limits:
        benches = [limit.bench] + ([FULL_RUN] if limit.bench == FULL_RUN_ROWS else [])
        for bench in benches:
            if bench in skipped:
                continue
            for case in cases:
                corner = departs_from(case)
                run = study.get((bench, case))
                base_value = base.get((bench, limit.name, corner))
                value = row_value(run, limit)
                if base_value is None and value is None and run is not None and not run.error and \
                        (corner not in limit.corners or bench == FULL_RUN):
                    continue
                figure = number(value) if value is not None else (
                    "no run" if run is None else f"failed (exit {run.exit_code})" if run.error else "not printed")
                name = limit.name if bench == limit.bench else f"{limit.name} ({bench})"
                lines.append([name, limit_text(limit), case,
                              number(base_value) if base_value is not None else "",
                              margin_text(limit, base_value),
                              figure, margin_text(limit, value)])
    return lines


def read_base(base_run, full_base=None):
    """{(bench, row, corner): value} of the sign-off run, and of the loop_full runs when given."""
    limits = read_limits()
    benches = {limit.name: limit.bench for limit in limits}
    base = {}
    for (row, corner), value in read_values(Path(base_run) / "spec" / "values.csv").items():
        if row in benches:
            base[(benches[row], row, corner)] = value
    if full_base is not None:
        for corner in CORNERS:
            logs = list(command_logs(Path(full_base) / f"loop_full_{corner}" / "spec", FULL_RUN).values())
            if not logs:
                raise StudyError(f"no loop_full run at {corner} under {full_base}")
            printed = read_printed(logs[0])
            for limit in limits:
                if limit.bench == FULL_RUN_ROWS and limit.figure in printed:
                    base[(FULL_RUN, limit.name, corner)] = printed[limit.figure]
    return base


CASE_ORDER = CORNERS + tuple(CROSSINGS)


def order(item):
    (bench, case), _ = item
    return bench, CASE_ORDER.index(case) if case in CASE_ORDER else len(CASE_ORDER), case


def commits(study):
    """The commits of a study's runs, as the report names them."""
    names = sorted({run.commit for run in study.values()})
    return names[0] if len(names) == 1 else "that the table names for each (" + ", ".join(names) + ")"


def run_table(study):
    rows = []
    for (bench, case), run in sorted(study.items(), key=order):
        status = f"{run.exit_code}: {run.error}" if run.error else f"{run.exit_code}, a row missed" \
            if run.exit_code else "0"
        rows.append([bench, case, run.commit, status, f"{run.wall_s:,.0f}", f"{run.cpu_s:,.0f}"])
    total = sum(run.cpu_s for run in study.values())
    return table(["Bench", "Case", "Commit", "Exit", "Wall (s)", "CPU (s)"], rows), total


def misses(limits, study, cases, departs_from):
    """Rows that a study run misses where the row holds."""
    found = []
    for limit in limits:
        if limit.stretch:
            continue
        for (bench, case), run in sorted(study.items(), key=order):
            if bench not in (limit.bench, FULL_RUN if limit.bench == FULL_RUN_ROWS else None):
                continue
            if departs_from(case) not in limit.corners:
                continue
            value = row_value(run, limit)
            if value is not None and any(margin < 0 for _, margin, _ in margins(limit, value)):
                found.append(f"{limit.name} at {case} ({bench}): {number(value)} {limit.unit}".rstrip())
    return found


def wire_document(study, base, source, study_name):
    limits = read_limits()
    lines = [".. written by pllsim/study.py (make wire-study); do not edit", "",
             "Wire-load study", "===============", "",
             "Nothing analog is drawn yet, so this study stands where an extracted layout would. Every local "
             "net of the schematics carries one capacitor of cwire, 0.15 fF at the three CI corners. Here "
             "every bench of the sign-off configuration ran again at tt, ss and ff with cwire at 0.30 fF "
             f"(`make wire-study`, runs in {study_name}), and each row is set beside its figure from "
             f"{source}. Figures come from the schematic netlists, except the model bench's rows "
             "(bandwidth, phase margin, lock time, jitter and the seed rows), which come from the "
             "behavioural model fitted at the same corner and wire load by the same bench. Jitter is an "
             "estimate.", "",
             "A margin is the distance from the figure to the limit, in the row's unit and as a share of the "
             "limit, and is negative for a miss. Rows with two limits give both. A row that is a pass/fail "
             "flag or an exact count shows met or missed. The whole-transistor run (loop_full) has no rows "
             "of its own and is held to the loop bench's rows of the same figures.", ""]
    rows = study_rows(limits, base, study, CORNERS, lambda case: case, NOT_AT_WIRES)
    lines += table(["Row", "Limit", "Corner", "0.15 fF", "Margin", "0.30 fF", "Margin"], rows)
    found = misses(limits, study, CORNERS, lambda case: case)
    lines += ["Misses at 0.30 fF", "-----------------", ""]
    lines += [f"- {item}" for item in found] if found else ["No row is missed at 0.30 fF where it holds."]
    lines += ["", "Benches not run", "---------------", ""]
    lines += [f"- {bench}: {reason}." for bench, reason in NOT_AT_WIRES.items()]
    runs, total = run_table(study)
    lines += ["", "Runs", "----", "",
              f"Each run is one `signoff sim` of one bench at one corner, at the commit {commits(study)}. CPU "
              f"is the user and system time of that command and its simulators, {total:,.0f} s in all.", ""] + runs
    return "\n".join(lines).rstrip() + "\n"


# The committed crossing runs predate the filter resistor trim, so this sentence goes with them and must
# change when the study runs again.
CROSSING_DESIGN = ("Its figures are of commit ae026e8, before the filter resistor trim, and doc/notes/yield.md "
                   "gives the model bench at the crossings for the present design.")


def crossing_document(study, base, source, study_name):
    limits = read_limits()
    cases = [case for case in CROSSINGS if any(key[1] == case for key in study)]
    lines = [".. written by pllsim/study.py (make crossings); do not edit", "",
             "Corner crossings", "================", "",
             "The CI corners pair slow devices with the hot end and low supply, and fast devices with the "
             "cold end and high supply. The crossings below are the other ends that the specification's "
             "ranges allow, run outside CI with each block's shortest bench, the offset bench and the model "
             f"bench (`make crossings`, runs in {study_name}). Each is set beside its CI corner from {source}. "
             f"{CROSSING_DESIGN}", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Conditions",
             "     - CI corner"]
    for case in cases:
        corner, about = CROSSINGS[case]
        lines += [f"   * - {case}", f"     - {about}", f"     - {corner}"]
    lines += ["",
              "Figures come from the schematic netlists, except the model bench's rows, which come from the "
              "behavioural model fitted at the crossing by the same bench. A margin is the distance from the "
              "figure to the limit, in the row's unit and as a share of the limit, negative for a miss. A "
              "row that holds at named corners only is judged at a crossing of those corners.", ""]
    skipped = set(NOT_AT_CROSSINGS)
    rows = study_rows(limits, base, study, cases, lambda case: CROSSINGS[case][0], skipped)
    lines += table(["Row", "Limit", "Crossing", "CI corner", "Margin", "Crossing", "Margin"], rows)
    found = misses(limits, study, cases, lambda case: CROSSINGS[case][0])
    lines += ["Misses at the crossings", "-----------------------", ""]
    lines += [f"- {item}" for item in found] if found else ["No row is missed at a crossing where it holds."]
    lines += ["", "Benches not run at the crossings", "--------------------------------", ""]
    for bench, reason in NOT_AT_CROSSINGS.items():
        names = ", ".join(limit.name for limit in limits if limit.bench == bench) or "no rows"
        lines.append(f"- {bench} ({names}): {reason}.")
    runs, total = run_table(study)
    lines += ["", "Runs", "----", "",
              f"Each run is one `signoff sim` of one bench at one crossing, at the commit {commits(study)}. "
              f"CPU is the user and system time of that command and its simulators, {total:,.0f} s in all.",
              ""] + runs
    return "\n".join(lines).rstrip() + "\n"


def worst_margins(limits, base, wire, crossings, base_label=None):
    """{row: (margin, percent, where)} of the least margin over the corners, wires and crossings."""
    worst = {}

    def consider(limit, value, where):
        if value is None:
            return
        margin, percent = least(limit, value)
        key = percent if percent is not None else margin
        if limit.name not in worst or key < worst[limit.name][3]:
            worst[limit.name] = (margin, percent, where, key)

    for limit in limits:
        for corner in limit.corners:
            consider(limit, base.get((limit.bench, limit.name, corner)),
                     f"{corner}, 0.15 fF" + (f", {base_label}" if base_label else ""))
        for (bench, case), run in wire.items():
            if bench == limit.bench and case in limit.corners:
                consider(limit, row_value(run, limit), f"{case}, 0.30 fF, {run.commit}")
        for (bench, case), run in crossings.items():
            if bench == limit.bench and CROSSINGS[case][0] in limit.corners:
                consider(limit, row_value(run, limit), f"crossing {case}, {run.commit}")
    return {name: item[:3] for name, item in worst.items()}


def emit(text, out=None):
    """A generated document into its file, or to standard output without one."""
    if out:
        Path(out).write_text(text)
    else:
        print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("wire", "crossings", "margins"))
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--source", default=None, help="the base run, as the document names it")
    parser.add_argument("--full-base", default="build", help="folder of the loop_full_CORNER runs at 0.15 fF")
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "margins":
            base_run, wire_folder, crossing_folder = arguments.folders
            limits = read_limits()
            worst = worst_margins(limits, read_base(base_run), read_study(wire_folder),
                                  read_study(crossing_folder), arguments.source)
            for limit in limits:
                if limit.name in worst:
                    margin, percent, where = worst[limit.name]
                    text = ("met" if margin >= 0 else "missed") if is_flag(limit) else (
                        f"{number(margin)}" + (f" ({percent:+.1f}%)" if percent is not None else ""))
                    print(f"{limit.name}\t{text}\t{where}")
            return 0
        study_folder, base_run = arguments.folders
        study = read_study(study_folder)
        full_base = arguments.full_base if arguments.kind == "wire" else None
        base = read_base(base_run, full_base)
        source = arguments.source or f"the sign-off run in {base_run}"
        writer = wire_document if arguments.kind == "wire" else crossing_document
        text = writer(study, base, source, study_folder)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    emit(text, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
