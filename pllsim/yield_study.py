"""Yield over mismatch: each seed figure's distribution over many seeds, from the runs of `make yield`."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .study import number

CORNERS = ("tt", "ss", "ff")
# the model bench runs at the crossings too, since the trim's weakest places lie there
CROSSINGS = ("cold", "hot", "passive_low", "passive_high")
# each bench and the table of seeds that it writes in its folder
TABLES = {"model": "seeds.csv", "cp": "seeds.csv", "offset": "seeds.csv", "buffer": "duty.csv"}
BENCHES = tuple(TABLES)
PLACES = {bench: CORNERS + CROSSINGS if bench == "model" else CORNERS for bench in BENCHES}
# the bandwidth's aim over the seeds, and the phase margin's least mean - 3 sigma
BANDWIDTH_AIM_MHZ = (4.5, 9.0)
PHASE_MARGIN_AIM_DEG = 55.0

# (bench, figure, function of a row of its table, unit)
FIGURES = [
    ("model", "trimmed pump code", lambda row: float(row["code"]), ""),
    ("model", "filter resistor step", lambda row: float(row["rstep"]), ""),
    ("model", "pump current at the trimmed code", lambda row: float(row["icp_ua"]), "µA"),
    ("model", "closed-loop bandwidth", lambda row: float(row["bandwidth_mhz"]), "MHz"),
    ("model", "phase margin", lambda row: float(row["phase_margin_deg"]), "degrees"),
    ("cp", "pump current at code 21, mean of up and down",
     lambda row: (float(row["up_ua"]) + float(row["down_ua"])) / 2, "µA"),
    ("cp", "pump up/down difference over their mean",
     lambda row: 200 * (float(row["up_ua"]) - float(row["down_ua"])) / (float(row["up_ua"]) + float(row["down_ua"])),
     "%"),
    ("offset", "static offset at the PFD pins", lambda row: float(row["offset_pins_ps"]), "ps"),
    ("buffer", "clk_out duty cycle", lambda row: float(row["duty_pct"]), "%"),
]


class YieldError(Exception):
    pass


@dataclass
class Distribution:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def distribution(values):
    """Mean, sample sigma, least and greatest of at least two values."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise YieldError(f"a distribution needs at least two values, not {len(values)}")
    if any(not math.isfinite(value) for value in values):
        raise YieldError("a value is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Distribution(len(values), mean, sigma, min(values), max(values))


def correlation(xs, ys):
    """Pearson correlation of two equal-length series of at least three values."""
    xs = [float(x) for x in xs]
    ys = [float(y) for y in ys]
    if len(xs) != len(ys) or len(xs) < 3:
        raise YieldError("a correlation needs two series of equal length, at least three values each")
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    sxx = sum((x - mx) ** 2 for x in xs)
    syy = sum((y - my) ** 2 for y in ys)
    if sxx == 0 or syy == 0:
        raise YieldError("a series of a correlation does not vary")
    return sxy / math.sqrt(sxx * syy)


# what each seed's trimmed bandwidth is set against: (name, function of a model seeds.csv row)
CAUSES = [
    ("up/down difference over their mean at the trimmed code",
     lambda row: 2 * (float(row["up_ua"]) - float(row["down_ua"])) / (float(row["up_ua"]) + float(row["down_ua"]))),
    ("trimmed code", lambda row: float(row["code"])),
    ("mean pump current a code at the trimmed code",
     lambda row: (float(row["up_ua"]) + float(row["down_ua"])) / 2 / float(row["code"])),
]


def causes(results):
    """Lines of the correlation of the trimmed bandwidth with each cause, corner by corner."""
    lines = ["| Corner | " + " | ".join(name for name, _ in CAUSES) + " |",
             "|---|" + "---|" * len(CAUSES)]
    for corner in PLACES["model"]:
        rows, _ = results[("model", corner)]
        if not rows:
            lines.append(f"| {corner} | " + " | ".join("none" for _ in CAUSES) + " |")
            continue
        bandwidth = [float(row["bandwidth_mhz"]) for row in rows]
        cells = []
        for _, cause in CAUSES:
            try:
                cells.append(f"{correlation([cause(row) for row in rows], bandwidth):+.2f}")
            except YieldError as error:
                cells.append(f"none ({error})")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def read_table(path):
    """Rows of a bench's seed table, without seed 0 (the run without mismatch)."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "seed" not in rows[0]:
        raise YieldError(f"{path} has no seed column")
    try:
        return [row for row in rows if int(row["seed"]) != 0]
    except (TypeError, ValueError) as error:
        raise YieldError(f"{path}: a seed is not a number") from error


def run_folder(study, bench, corner):
    """The bench-corner's folder of `signoff sim` under the study, and what made it. A crossing's folder
    is named by signoff after its settings, so it must be the only one the run made."""
    case = Path(study) / f"{bench}-{corner}"
    rc = case / "rc"
    if not rc.is_file():
        raise YieldError(f"{case} holds no exit code: the run was not made")
    if corner in CORNERS:
        return case / "run" / "spec" / bench / corner, rc.read_text().strip(), case
    folders = sorted(path for path in (case / "run" / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise YieldError(f"{case} holds {len(folders)} run folders of {bench}, not one")
    return folders[0], rc.read_text().strip(), case


def run_notes(case, folder):
    """The rows that a run missed, from its log, and the bench's last words, from its command.log
    (where a bench that stopped prints its error) or else the log's last line that names an error."""
    log = case / "log"
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    missed = [line.strip() for line in lines if line.startswith("row ") and ", missed " in line]
    command = folder / "command.log"
    own = [line.strip() for line in command.read_text(errors="replace").splitlines()
           if line.strip()] if command.is_file() else []
    errors = [line.strip() for line in lines if "rror" in line or "stopped" in line or "failed" in line]
    return missed, (own or errors or ["no log"])[-1]


def collect(study, benches=BENCHES):
    """{(bench, corner): (rows or None, notes)} and the commits that the runs name. A run that missed
    a row over these seeds still gives its table; one that stopped before writing it gives none."""
    results = {}
    commits = set()
    for bench in benches:
        for corner in PLACES[bench]:
            folder, code, case = run_folder(study, bench, corner)
            commit_file = case / "commit"
            if commit_file.is_file():
                commits.add(commit_file.read_text().strip())
            table = folder / TABLES[bench]
            missed, error = run_notes(case, folder)
            if not table.is_file():
                results[(bench, corner)] = (None, f"the run exited {code} with no table of seeds: {error}")
                continue
            # signoff sim also exits 1 for the mode rows that no bench prints yet, so only a missed row is noted
            results[(bench, corner)] = (read_table(table), "; ".join(missed))
    return results, sorted(commits)


def figure_table(results):
    lines = ["| Bench | Figure | Corner | Seeds | Mean | Sigma | Least | Greatest | Mean - 3 sigma | Mean + 3 sigma |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for bench, name, value, unit in FIGURES:
        if (bench, PLACES[bench][0]) not in results:
            continue
        for corner in PLACES[bench]:
            rows, note = results[(bench, corner)]
            label = f"{name} ({unit})" if unit else name
            if rows is None:
                lines.append(f"| {bench} | {label} | {corner} | none | {note} | | | | | |")
                continue
            spread = distribution([value(row) for row in rows])
            lines.append(f"| {bench} | {label} | {corner} | {spread.count} | {number(spread.mean)} | "
                         f"{number(spread.sigma)} | {number(spread.least)} | {number(spread.greatest)} | "
                         f"{number(spread.low)} | {number(spread.high)} |")
    return lines


def aims(results):
    """Lines on the bandwidth's and the phase margin's aims, corner by corner."""
    lines = []
    for corner in PLACES["model"]:
        rows, note = results[("model", corner)]
        if rows is None:
            lines.append(f"- {corner}: the model bench gave no seeds ({note}).")
            continue
        bandwidth = distribution([float(row["bandwidth_mhz"]) for row in rows])
        margin = distribution([float(row["phase_margin_deg"]) for row in rows])
        inside = BANDWIDTH_AIM_MHZ[0] <= bandwidth.low and bandwidth.high <= BANDWIDTH_AIM_MHZ[1]
        lines.append(f"- {corner}: bandwidth mean ± 3 sigma {bandwidth.low:.2f} to {bandwidth.high:.2f} MHz, "
                     f"{'inside' if inside else 'not inside'} {BANDWIDTH_AIM_MHZ[0]} to {BANDWIDTH_AIM_MHZ[1]} MHz; "
                     f"phase margin mean - 3 sigma {margin.low:.1f} degrees, "
                     f"{'at least' if margin.low >= PHASE_MARGIN_AIM_DEG else 'below'} {PHASE_MARGIN_AIM_DEG:g}.")
    return lines


def document(results, commits, command):
    noted = [f"- {bench} at {corner}: {note}" for (bench, corner), (rows, note) in results.items() if note]
    missing = [bench for bench in BENCHES if (bench, CORNERS[0]) not in results]
    skipped = [f"This run did not include the {', '.join(missing)} bench{'es' if len(missing) > 1 else ''}, so "
               "the note gives no distribution of their figures.", ""] if missing else []
    lines = ["# Yield over mismatch seeds", "",
             f"Generated by pllsim/yield_study.py from the runs of `{command}` (commit "
             f"{', '.join(commits) or 'not recorded'}). Every figure comes from the bench named, on the "
             "schematic netlists, with the model bench's loop computed from the pump currents that each seed "
             "gives at its own trimmed code. Sigma is the sample standard deviation over the seeds, and mean ± "
             "3 sigma is where a normal distribution of that mean and sigma puts its 3-sigma points; it is an "
             "extrapolation, not a seed that was run.", "",
             "Seeds are drawn as in CI (pllsim.mismatch), so seeds 1 to 20 (1 to 30 for the buffer bench) are "
             "the sign-off's own.", "", *skipped,
             "## Aims", "", *aims(results), "",
             "## Distributions", "", *figure_table(results), "",
             "## What moves the trimmed bandwidth", "",
             "Correlation over the seeds of the model bench's trimmed bandwidth with each seed's figures at the "
             "code it trimmed to (Pearson r; +1 moves with the bandwidth, 0 not at all).", "",
             *causes(results), "",
             "## Runs that missed a row or gave no figure", "",
             "A row of the sign-off held over these seeds may miss its limit; the bench's table of seeds is "
             "still read. A bench that stopped before writing its table gives no figure.", ""]
    lines += noted or ["None: every bench-corner ran through, solved every seed and met its rows."]
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    places = PLACES["model"]
    figure, axes = plt.subplots(1, len(places), figsize=(2.2 * len(places), 2.6), sharex=True)
    for axis, corner in zip(axes, places):
        rows, _ = results[("model", corner)]
        if rows:
            axis.hist([float(row["bandwidth_mhz"]) for row in rows], bins=20, color="tab:blue")
        for edge in BANDWIDTH_AIM_MHZ:
            axis.axvline(edge, color="tab:red", linestyle="--", linewidth=1)
        axis.set_title(corner)
        axis.set_xlabel("bandwidth (MHz)")
    axes[0].set_ylabel("seeds")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--command", default="make yield")
    parser.add_argument("--benches", default=",".join(BENCHES), help="the benches that the run made, comma separated")
    args = parser.parse_args(argv)
    benches = tuple(args.benches.split(","))
    if not benches or any(bench not in BENCHES for bench in benches) or "model" not in benches:
        print(f"yield study: --benches must name the model bench and others of {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    try:
        results, commits = collect(args.study, benches)
        text = document(results, commits, args.command)
    except YieldError as error:
        print(f"yield study: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
