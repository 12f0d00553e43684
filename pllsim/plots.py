"""Plots for the datasheet: tuning curves and the lock transient.

Usage: python3 -m pllsim.plots tuning RUN_FOLDER OUT.png
       python3 -m pllsim.plots lock RUN_FOLDER OUT.png
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def tuning(folder, out):
    rows = list(csv.DictReader(open(Path(folder) / "tuning.csv")))
    if not rows:
        raise SystemExit(f"{folder}/tuning.csv holds no bands")
    codes = [int(row["code"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for column, label in (("f_low_hz", "vctrl 0.2 V"), ("f_mid_hz", "vctrl vdd/2"),
                          ("f_high_hz", "vctrl vdd - 0.2 V")):
        axis.plot(codes, [float(row[column]) / 1e9 for row in rows], marker=".", label=label)
    axis.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning, schematic, {Path(folder).name} corner")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def read_errors(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise SystemExit(f"{path} holds no cycles")
    edges = np.array([float(row["reference_edge_s"]) for row in rows])
    errors = np.array([float(row["phase_error_s"]) for row in rows])
    return edges, errors


def lock(folder, out):
    """vctrl and the per-cycle edge error after the release. A loop bench folder holds the settling
    run (lock.csv) and the transistor step run (step.csv); a loop_full folder holds its one run."""
    folder = Path(folder)
    wave = np.load(folder / "vctrl.npz")
    release = float(wave["release"])
    edges, errors = read_errors(folder / "lock.csv")
    step_file = folder / "step.csv"
    two_runs = step_file.is_file()
    label = "settling run, ring and divider fitted" if two_runs else "transistors"

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot((wave["time"] - release) * 1e9, wave["vctrl"] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    top.set_title(f"Loop after the 100 ps step, schematic, {folder.name} corner")
    top.grid(alpha=0.3)
    bottom.plot((edges - release) * 1e9, errors * 1e12, marker=".", markersize=3, linewidth=0.8, label=label)
    if two_runs:
        start = json.loads((folder / "step_start.json").read_text())
        step_edges, step_errors = read_errors(step_file)
        bottom.plot((step_edges - start["release_s"]) * 1e9, step_errors * 1e12, marker="o", markersize=3,
                    linestyle="none", label="step run, transistors")
        model_file = folder / "model_step.csv"
        if model_file.is_file():
            model_edges, model_errors = read_errors(model_file)
            bottom.plot((model_edges - start["release_s"]) * 1e9, model_errors * 1e12, marker="x", markersize=4,
                        linestyle="none", label="step run, model")
        bottom.legend()
    bottom.set_xlabel("time after the release (ns)")
    bottom.set_ylabel("divider - reference (ps)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 4 or argv[1] not in ("tuning", "lock"):
        raise SystemExit(__doc__)
    {"tuning": tuning, "lock": lock}[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
