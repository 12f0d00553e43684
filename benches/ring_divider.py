"""Divider clocked by the ring's own node: every band at mid control, from a supply ramp."""

import csv
import sys

import numpy as np

from benches.divider import interval_counts
from pllsim import measure, ring
from pllsim.corner import cpu_seconds, from_environment, report
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck

RAMP = 200e-12
# Code 0 runs first at 1 ps, long enough for about ten cycles of the slowest code 0 of any case.
ANCHOR_STOP = 4e-9
# Every other band runs for RUN_PERIODS of its estimated period after the ramp, and the second half
# of the run is counted: at least four div2 periods where the bank line's estimate runs 17% short.
RUN_PERIODS = 20
STEPS_PER_CYCLE = 125
LOAD_F = 1e-15
CLOCK_OUT_F = 50e-15
COLUMNS = ["v(tap_div)", "v(div2)"]


def deck(corner, codes, stops, tag):
    """One deck that runs each band in turn from a supply ramp, with no initial condition."""
    vdd = corner.vdd
    lines = [f"* divider on the ring node, {tag}", corner.includes(),
             f".include {ring.ROOT / 'spice' / 'ring.spice'}",
             f".include {ring.ROOT / 'spice' / 'divider.spice'}",
             ".option method=trap",
             f"vsupply vdd 0 pwl(0 0 {RAMP:g} {vdd})",
             f"vcontrol vctrl 0 {vdd / 2}"]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(5)]

    # wired as the top level wires them
    lines += ["xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring",
              "xdivider tap_div div2 div4 div8 div16 vdd 0 divider",
              "xbuffer tap_out clk_out vdd 0 out_buffer",
              f"cload clk_out 0 {CLOCK_OUT_F}",
              f"cdiv4 div4 0 {LOAD_F}",
              f"cdiv16 div16 0 {LOAD_F}"]

    lines.append(".control")
    for code, stop in zip(codes, stops):
        lines += [f"alter vband{bit} dc={value * vdd}" for bit, value in enumerate(ring.bits(code))]
        step = 1e-12 if code == 0 else max(1e-12, (stop - RAMP) / RUN_PERIODS / STEPS_PER_CYCLE)
        lines.append(f"tran {step:.3g} {deck_time(stop)[0]} 0 {step:.3g}")
        lines.append(f"wrdata {tag}_{code:02d}.txt {' '.join(COLUMNS)}")
        lines.append("destroy all")
    lines += ["echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def halving(time, tap, divided, vdd, start):
    """Ring frequency, ring over div2 frequency, and whether every div2 period after start holds two
    ring rises. A div2 with fewer than three rises after start does not divide."""
    try:
        rises = measure.crossings(time, tap, vdd / 2, "rise")
    except measure.MeasureError as error:
        raise SimulationError(f"the ring does not run ({error})") from error
    rises = rises[rises > RAMP]
    counted = rises[rises > start]
    if counted.size < 3:
        raise SimulationError(f"the ring rose {counted.size} times after {start:g} s, too few to time it")
    ring_hz = measure.frequency(counted)
    try:
        halves = measure.crossings(time, divided, vdd / 2, "rise")
    except measure.MeasureError:
        return ring_hz, np.inf, False
    halves = halves[halves > max(start, rises[0])]
    if halves.size < 3:
        return ring_hz, np.inf if halves.size < 2 else ring_hz / measure.frequency(halves), False
    counts = interval_counts(rises, halves)
    return ring_hz, ring_hz / measure.frequency(halves), bool(np.all(counts == 2))


def run(corner, folder, codes, stops, tag):
    run_deck(deck(corner, codes, stops, tag), folder, tag)
    found = {}
    for code, stop in zip(codes, stops):
        data = read_wrdata(folder / f"{tag}_{code:02d}.txt", COLUMNS, tstop=deck_time(stop)[1])
        found[code] = halving(data["time"], data["v(tap_div)"], data["v(div2)"], corner.vdd, stop / 2)
    return found


def main():
    corner = from_environment()
    folder = corner.folder
    found = run(corner, folder / "anchor", [0], [ANCHOR_STOP], "anchor")
    rest = [code for code in ring.CODES if code != 0]
    periods = ring.band_periods(1 / found[0][0], rest)
    found.update(run(corner, folder / "bands", rest, [RAMP + RUN_PERIODS * period for period in periods], "bands"))

    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "ring_hz", "ring_over_div2", "halves"])
        for code in ring.CODES:
            ring_hz, ratio, halves = found[code]
            writer.writerow([code, f"{ring_hz:.6g}", f"{ratio:.4g}", int(halves)])
    failing = [code for code in ring.CODES if not found[code][2]]
    for code in failing:
        print(f"band {code}: div2 does not halve the ring at {found[code][0] / 1e9:.3f} GHz "
              f"(ratio {found[code][1]:.3f})", file=sys.stderr)
    report("undivided_bands", len(failing))
    report("ring_max_ghz", found[0][0] / 1e9)
    report("ring_min_ghz", found[31][0] / 1e9)
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
