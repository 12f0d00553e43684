#!/usr/bin/env python3
"""Run the behavioural loop with chosen blocks swapped for their transistor cells.

Usage: python3 model/swap.py BLOCK [BLOCK ...] [--stop-ns 400]
Blocks: ring divider ref_rx pfd lock_window bias cp cp_amp loop_filter vctrl_preset out_buffer
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from behavioural_loop import (DECK, TRAN, absolute_includes, deck_parameter, lock_phase,  # noqa: E402
                              transient_stop)
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

# transistor netlists of each block: leaf cells from build/, levels above from spice/
TRANSISTORS = {
    "ring": ["build/ffnsd_stage.spice", "build/nsd_stage.spice", "build/band_bank.spice", "spice/ring.spice"],
    "divider": ["build/divider_buffer.spice", "build/tspc_div2.spice", "spice/divider.spice"],
}
MODELS = "/asap7/models/ngspice/7nm_TT.pm"

# the transistor ring runs band 15 with pump code 10 at the typical corner (loop bench, tt)
RING_CODES = {"vband": 15, "vicp": 10}


def swap(text, blocks, pdk_root):
    for block in blocks:
        files = TRANSISTORS.get(block, [f"build/{block}.spice"])
        lines = "\n".join(f".include {ROOT / name}" for name in files)
        pattern = rf"^\.include blocks/{block}\.spice$"
        if not re.search(pattern, text, re.MULTILINE):
            raise SystemExit(f"no behavioural block {block}")
        text = re.sub(pattern, lines, text, flags=re.MULTILINE)
    if "ring" in blocks:
        for prefix, code in RING_CODES.items():
            bits = 5 if prefix == "vband" else 6
            for bit in range(bits):
                level = "{vdd}" if (code >> bit) & 1 else "0"
                text = re.sub(rf"^({prefix}{bit} \S+ 0) \S+$", rf"\1 {level}", text, flags=re.MULTILINE)
    models = f".include {pdk_root}{MODELS}\n.temp 25\n"
    return text.replace(".options method=trap", ".options method=trap\n" + models, 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--stop-ns", type=float, default=400)
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()

    import os
    text = swap(DECK.read_text(), arguments.blocks, os.environ.get("PDK_ROOT", "/opt/pdk"))
    # The transistor divider and PFD have no operating point that ngspice finds, so start from zero.
    text = TRAN.sub(lambda match: f"{match.group(1)}{arguments.stop_ns:g}n", text)
    text = re.sub(r"^(\s*tran\s.*)$", r"\1 uic", text, count=1, flags=re.MULTILINE | re.IGNORECASE)
    folder = arguments.folder or ROOT / "build" / "swap" / "_".join(arguments.blocks)
    vdd = deck_parameter(text, "vdd")
    stop = transient_stop(text)
    run = run_deck(absolute_includes(text, DECK.parent), folder, name="swap")
    data = read_wrdata(folder / "behavioural_loop.dat", names=["v(xpll.ref)", "v(xpll.div16)"], tstop=stop)
    if "release" not in run.measures:
        raise SimulationError("the deck did not print its release time")
    error = lock_phase(data["time"], data["v(xpll.ref)"], data["v(xpll.div16)"], vdd / 2,
                       run.measures["release"])
    print(f"blocks = {' '.join(arguments.blocks)}")
    print(f"lock_phase_ps = {error * 1e12:.4g}")
    print(f"cpu_s = {run.cpu_s:.4g}")


if __name__ == "__main__":
    main()
