#!/usr/bin/env python3
"""Close the loop on the behavioural blocks and report how well it settles after the phase step."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllsim import measure  # noqa: E402
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

DECK = Path(__file__).with_name("behavioural_loop.sp")
SETTLED_CYCLES = 20
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)", re.MULTILINE | re.IGNORECASE)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_parameter(text, name):
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                if key.lower() == name.lower():
                    return spice_number(value)
    raise SimulationError(f"the deck sets no .param {name}")


def transient_stop(text):
    matches = TRAN.findall(text)
    if len(matches) != 1:
        raise SimulationError(f"the deck has {len(matches)} tran lines, not one")
    return spice_number(matches[0][1])


def absolute_includes(text, folder):
    """run_deck runs a copy of the deck in its own folder, so the block includes must be absolute."""
    def resolve(match):
        return f"{match.group(1)}{(folder / match.group(2)).resolve()}"
    return re.sub(r"^(\.include\s+)(\S+)", resolve, text, flags=re.MULTILINE | re.IGNORECASE)


def lock_phase(time, reference, divided, level, release, cycles=SETTLED_CYCLES):
    """Largest |divider edge - reference edge| over the last reference cycles, in seconds."""
    reference_edges = measure.crossings(time, reference, level, "rise")
    reference_edges = reference_edges[reference_edges > release]
    if reference_edges.size < cycles:
        raise measure.MeasureError(f"{reference_edges.size} reference edges after the release, "
                                   f"fewer than {cycles}")
    errors = measure.edge_errors(reference_edges, measure.crossings(time, divided, level, "rise"))
    return float(np.max(np.abs(errors[-cycles:])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "behavioural_loop",
                        help="run folder")
    parser.add_argument("--stop-ns", type=float, help="run length in place of the deck's own")
    arguments = parser.parse_args()

    text = DECK.read_text()
    if arguments.stop_ns is not None:
        text = TRAN.sub(lambda match: f"{match.group(1)}{arguments.stop_ns:g}n", text)
    vdd = deck_parameter(text, "vdd")
    stop = transient_stop(text)
    run = run_deck(absolute_includes(text, DECK.parent), arguments.folder, name="behavioural_loop")

    columns = ["v(xpll.vctrl)", "v(xpll.ref)", "v(xpll.div16)"]
    data = read_wrdata(arguments.folder / "behavioural_loop.dat", names=columns, tstop=stop)
    time = data["time"]
    if "release" not in run.measures:
        raise SimulationError("the deck did not print its release time")
    release = run.measures["release"]
    error = lock_phase(time, data["v(xpll.ref)"], data["v(xpll.div16)"], vdd / 2, release)

    print(f"lock_phase_ps = {error * 1e12:.4g}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.6g}")
    print(f"cpu_s = {run.cpu_s:.4g}")


if __name__ == "__main__":
    main()
