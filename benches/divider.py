#!/usr/bin/env python3

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllsim.corner import cpu_seconds, from_environment, report  # noqa: E402
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck  # noqa: E402

RATIO = 16
NOMINAL_HZ = 4.0e9
EXTREME_HZ = {"ff": 8.0e9, "ss": 2.0e9}
SOURCE_OHM = 200.0
EDGE_S = 20e-12
LOAD_F = 1e-15
SETTLE_PERIODS = 2
COUNT_PERIODS = 4
COLUMNS = ["time", "v(source)", "v(clk)", "v(div2)", "v(div4)", "v(div8)", "v(div16)", "i(vsupply)",
           "v(xdivider.xstage4.state)", "v(xdivider.xstage4.precharge)"]


def deck(corner, clock_hz):
    period = 1.0 / clock_hz
    width = period / 2 - EDGE_S
    tstop_text, tstop = deck_time(RATIO * period * (SETTLE_PERIODS + COUNT_PERIODS + 1.5))
    probes = " ".join(COLUMNS[1:])
    text = f"""* divider at {clock_hz / 1e9:g} GHz, corner {corner.name}
{corner.includes()}.include {ROOT / 'spice' / 'divider.spice'}
.option method=trap

* Clock from a ring node
Vclock source 0 PULSE(0 {corner.vdd} {period / 4} {EDGE_S} {EDGE_S} {width} {period})
Rsource source clk {SOURCE_OHM}

Vsupply vdd 0 {corner.vdd}
Xdivider clk div2 div4 div8 div16 vdd 0 divider

* Logic and PFD inputs
Cdiv4 div4 0 {LOAD_F}
Cdiv16 div16 0 {LOAD_F}

.control
tran 1p {tstop_text} 0 1p uic
wrdata divider.txt {probes}
echo DECK-END
.endc
.end
"""
    return text, tstop


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise SimulationError("a waveform is empty or its columns differ in length")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def interval_counts(clock_edges, divided_edges):
    """Clock edges within each period of the divided clock."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise SimulationError("the divided clock has fewer than two rising edges")
    counts = np.diff(np.searchsorted(clock_edges, divided_edges))
    return counts.astype(int)


def worst_ratio(counts, target=RATIO):
    """The count farthest from target."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise SimulationError("no divided-clock period to count")
    return int(counts[np.argmax(np.abs(counts - target))])


def window_mean(time, value, start, stop):
    """Time average of value between start and stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def hold_droop(time, node, clock, vdd, start, stop, ends_rising):
    """Largest distance of a dynamic node from its nearer rail at the end of each floating phase."""
    ends = crossings(time, clock, vdd / 2, rising=ends_rising)
    ends = ends[(ends > start) & (ends < stop)]
    if ends.size == 0:
        raise SimulationError("no floating phase of the last stage inside the window")
    values = np.interp(ends - 2 * EDGE_S, time, node)
    return float(np.max(np.minimum(values, vdd - values)))


def simulate(corner, clock_hz, label):
    text, tstop = deck(corner, clock_hz)
    folder = corner.folder / label
    run_deck(text, folder, name="divider")
    data = read_wrdata(folder / "divider.txt", names=COLUMNS, tstop=tstop)
    time = data["time"]
    vdd = corner.vdd
    period = 1.0 / clock_hz
    start = RATIO * period * SETTLE_PERIODS

    clock_edges = crossings(time, data["v(clk)"], vdd / 2)
    divided_edges = crossings(time, data["v(div16)"], vdd / 2)
    divided_edges = divided_edges[divided_edges > start]
    if divided_edges.size < COUNT_PERIODS + 1:
        raise SimulationError(f"div16 at {clock_hz / 1e9:g} GHz has {divided_edges.size} rising edges "
                              f"after settling, fewer than {COUNT_PERIODS + 1}")
    divided_edges = divided_edges[:COUNT_PERIODS + 1]
    counts = interval_counts(clock_edges, divided_edges)
    first, last = divided_edges[0], divided_edges[-1]

    # Full swing on every stage
    for name in ("v(div2)", "v(div4)", "v(div8)", "v(div16)"):
        inside = (time > first) & (time < last)
        low, high = np.min(data[name][inside]), np.max(data[name][inside])
        if low > 0.1 * vdd or high < 0.9 * vdd:
            raise SimulationError(f"{name} swings {low:.3f} to {high:.3f} V at {clock_hz / 1e9:g} GHz")

    power = -vdd * window_mean(time, data["i(vsupply)"], first, last)
    clock_current = (data["v(source)"] - data["v(clk)"]) / SOURCE_OHM
    charge = window_mean(time, np.maximum(clock_current, 0.0), first, last) * (last - first)
    clock_cap = charge / counts.sum() / vdd

    # The state node floats while div8 is low, the precharge node while it is high
    droop = max(
        hold_droop(time, data["v(xdivider.xstage4.state)"], data["v(div8)"], vdd, first, last, True),
        hold_droop(time, data["v(xdivider.xstage4.precharge)"], data["v(div8)"], vdd, first, last, False))
    return {"counts": counts, "power": power, "clock_cap": clock_cap, "droop": droop}


def main():
    corner = from_environment()
    clocks = sorted({NOMINAL_HZ, EXTREME_HZ.get(corner.name, NOMINAL_HZ)})
    results = {clock: simulate(corner, clock, f"clock_{clock / 1e9:g}ghz") for clock in clocks}

    fast, slow = results[clocks[-1]], results[clocks[0]]
    nominal = results[NOMINAL_HZ]
    report("ratio_fast", worst_ratio(fast["counts"]))
    report("ratio_slow", worst_ratio(slow["counts"]))
    report("power_uw", nominal["power"] * 1e6)
    report("clk_cap_ff", nominal["clock_cap"] * 1e15)
    report("hold_droop_mv", slow["droop"] * 1e3)
    report("cpu_s", cpu_seconds())

    failures = [clock for clock, result in results.items() if np.any(result["counts"] != RATIO)]
    for clock in failures:
        print(f"div16 periods at {clock / 1e9:g} GHz hold {results[clock]['counts'].tolist()} clock edges",
              file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
