"""Plots for the datasheet: tuning curves and the lock transient.

Usage: python3 -m pllsim.plots tuning RUN_FOLDER OUT.png
       python3 -m pllsim.plots lock RUN_FOLDER OUT.png
"""

import csv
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


def lock(folder, out):
    folder = Path(folder)
    rows = list(csv.DictReader(open(folder / "lock.csv")))
    if not rows:
        raise SystemExit(f"{folder}/lock.csv holds no cycles")
    wave = np.load(folder / "vctrl.npz")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(wave["time"] * 1e9, wave["vctrl"] * 1e3, linewidth=0.8)
    top.axvline(float(wave["release"]) * 1e9, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    top.set_title(f"Transistor loop, schematic, {folder.name} corner")
    top.grid(alpha=0.3)
    edges = np.array([float(row["reference_edge_s"]) for row in rows])
    errors = np.array([float(row["phase_error_s"]) for row in rows])
    bottom.plot(edges * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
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
