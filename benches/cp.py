#!/usr/bin/env python3
"""Pump current, compliance and up/down mismatch over the control window, and their spread over the
mismatch seeds."""

import csv
import sys
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import mismatch, operating_point, pool, trim  # noqa: E402
from pllsim.corner import cpu_seconds, from_environment, report  # noqa: E402
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

NOMINAL_CODE = 20
LOW_CODE = 1
# codes around the estimated ceiling whose mean current is measured, then more on either side if needed
CEILING_SPAN = 2
CEILING_WIDE_SPAN = 6

# The seeds run at the code that calibration chooses (21 at tt and ff, 22 at ss in the offset bench),
# held fixed here, since calibration takes about 40 s of CPU at tt on the ring's cells, more than this
# whole bench.
SPREAD_CODE = 21
# the CI's fixed seeds; a yield run names others in PLL_SEEDS (pllsim.mismatch)
SEEDS = mismatch.bench_seeds(range(1, 21))
# in the offset bench's order, so every device takes the same draw as there
MISMATCH_CELLS = [("xbias", "bias"), ("xpump", "cp"), ("xbuffer", "cp_amp")]
WINDOW_MARGIN_V = 0.2
POINTS = 7
DIRECTIONS = ("up", "down")


def window(vdd):
    return np.linspace(WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V, POINTS)


# the bias also has a zero-current state, so the operating point's search starts near the running one
BIAS_NODESET = {"nbias": 0.23, "pbias": 0.4, "xbias.enb": 0.0, "xbias.kick": 0.0}
PUMP_NODESET = {"xpump.pref": 0.41, "xpump.nref": 0.3, "xpump.nleg": 0.3}
# every node of the bias, pump and amplifier, whose voltages start every other point
BLOCK_NODES = {name: name for name in ("nbias", "pbias", "dummy", "xbias.", "xpump.", "xbuffer.")}


def circuit(corner, code=NOMINAL_CODE):
    """Bias, pump and amplifier with the pump steering up at `code` and vctrl at mid-window."""
    vdd = corner.vdd
    return [
        "* pump current over the control window",
        corner.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias vdd nbias pbias vdd vss bias",
        f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        *(f"vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)),
        "xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl dummy nbias pbias vdd vss cp",
        "xbuffer vctrl dummy nbias vdd vss cp_amp",
        f"vctrl vctrl 0 {vdd / 2}",
    ]


def nominal_point(corner, folder, code=NOMINAL_CODE):
    """The operating point at `code`, found from the hand nodesets and judged by the bias."""
    return operating_point.solve(circuit(corner, code), folder, corner.vdd, start={**BIAS_NODESET, **PUMP_NODESET})


def steering(direction, vdd):
    """Control lines that steer both pump currents up (source into vctrl) or down."""
    up = direction == "up"
    return [f"alter vup dc = {vdd if up else 0}", f"alter vupb dc = {0 if up else vdd}",
            f"alter vdn dc = {0 if up else vdd}", f"alter vdnb dc = {vdd if up else 0}"]


def codes(ceiling):
    """The swept codes: the lowest, the nominal and the highest that the trim may choose."""
    return tuple(sorted({LOW_CODE, NOMINAL_CODE, ceiling}))


def mismatch_codes(ceiling):
    """Codes whose up/down mismatch is held: the nominal one and the highest the trim may choose."""
    return (NOMINAL_CODE, ceiling)


def code_lines(code, vdd):
    return [f"alter vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def code_cases(candidates, vdd):
    """Operating point cases with vctrl at mid, each code steering up and then down."""
    return [(f"{direction}{code}", code_lines(code, vdd) + steering(direction, vdd))
            for code in candidates for direction in ("up", "down")]


def mean_currents(points, candidates):
    """{code: mean of the up and down currents} from the cases' points."""
    currents = {}
    for code in candidates:
        if "vctrl" not in points[f"up{code}"].currents or "vctrl" not in points[f"down{code}"].currents:
            raise SimulationError(f"code {code}: no current through vctrl")
        # vctrl takes the up current into its positive node; the down current leaves it
        currents[code] = (points[f"up{code}"].currents["vctrl"] - points[f"down{code}"].currents["vctrl"]) / 2
    return currents


def ceiling_search(corner, folder, start, unit):
    """The highest code whose mean current at vctrl = vdd/2 keeps I R within 60 mV, from codes around
    the estimate that a unit current `unit` (A a code) gives. Returns (code, {code: current})."""
    estimate = int(trim.CEILING_VOLTS / (unit * trim.FILTER_R * corner.rscale))
    measured = {}
    for attempt, span in enumerate((CEILING_SPAN, CEILING_WIDE_SPAN)):
        candidates = [code for code in range(max(1, estimate - span), min(63, estimate + span) + 1)
                      if code not in measured]
        points = operating_point.solve(circuit(corner), Path(folder) / f"attempt{attempt}", corner.vdd, start=start,
                                       cases=code_cases(candidates, corner.vdd), name="codes")
        measured.update(mean_currents(points, candidates))
        try:
            return trim.ceiling_code(measured, corner.rscale), measured
        except trim.TrimError as error:
            failure = error
    raise SimulationError(f"the trim's ceiling was not found within codes {min(measured)} to {max(measured)}: "
                          f"{failure}")


def sweep_starts(vdd, swept):
    """Operating point cases at the low end of the window, one for each code and direction."""
    cases = []
    for code in swept:
        bits = [f"alter vicp{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        for direction in ("up", "down"):
            cases.append((f"{direction}{code}", bits + steering(direction, vdd)
                          + [f"alter vctrl dc = {WINDOW_MARGIN_V:.6f}"]))
    return cases


def sweep_deck(corner, tag, control, start):
    """One sweep over the window from `start`, the .nodeset line of its own first point."""
    low, high = window(corner.vdd)[[0, -1]]
    step = (high - low) / (POINTS - 1)
    # the stop is nudged past the last point so the sweep always ends on it
    return "\n".join([*circuit(corner), start, ".control", *control,
                      f"dc vctrl {low:.6f} {high + step / 100:.6f} {step:.6f}",
                      f"wrdata {tag}.txt i(vctrl) v(dummy)", "echo DECK-END", ".endc", ".end", ""])


def read_case(path, vdd):
    data = read_wrdata(path, ["v-sweep", "i(vctrl)", "v(dummy)"])
    sweep = data["v-sweep"]
    if sweep.size != POINTS or not np.allclose(sweep, window(vdd), atol=1e-4):
        raise SimulationError(f"{path} does not hold the {POINTS} window points")
    return data


def window_sweeps(corner, folder, start, swept):
    """{code: (up, down)} currents over the window and the worst |dummy - vctrl|.

    A sweep whose first point lay far from its start failed to converge there at ff (code 1 at the
    low end against the nominal point), and lone operating points at ss sometimes settled on a pump
    current 9% off its neighbours. So each sweep's first point is solved and judged on its own, and
    the sweep then starts from every node of that point and follows it over the window.
    """
    cases = sweep_starts(corner.vdd, swept)
    points = operating_point.solve(circuit(corner), folder / "starts", corner.vdd, start=start, cases=cases,
                                   name="starts")
    currents = {}
    offset = 0.0
    for tag, control in cases:
        run_deck(sweep_deck(corner, tag, control, points[tag].nodeset_line(BLOCK_NODES)), folder / tag)
        data = read_case(folder / tag / f"{tag}.txt", corner.vdd)
        currents[tag] = data["i(vctrl)"]
        offset = max(offset, float(np.max(np.abs(data["v(dummy)"] - data["v-sweep"]))))
    # vctrl takes the up current into its positive node; the down current leaves it
    return {code: (currents[f"up{code}"], -currents[f"down{code}"]) for code in swept}, offset


def mismatch_pct(up, down):
    """Worst |up - down| over the window, as a share of their mean at each point."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise SimulationError("up and down currents do not cover the same points")
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError("a pump current is zero or flows the wrong way")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def seed_currents(up, down):
    """Up and down currents of the seeds as arrays, refused unless both are positive for every seed."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size < 2:
        raise SimulationError("the seeds' up and down currents do not pair up")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise SimulationError("a seed's pump current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError("a seed's pump current is zero or flows the wrong way")
    return up, down


def current_spread_pct(up, down):
    """Sigma over the seeds of ln I, I the mean of up and down, in percent."""
    up, down = seed_currents(up, down)
    return float(np.std(np.log((up + down) / 2)) * 100)


def ratios(up, down):
    """(up - down) / their mean, seed by seed."""
    up, down = seed_currents(up, down)
    return 2 * (up - down) / (up + down)


def ratio_spread_pct(up, down):
    """Sigma over the seeds of (up - down) / their mean, in percent."""
    return float(np.std(ratios(up, down)) * 100)


def seed_cases(paths, vdd, direction):
    """Operating point cases of every seed steering one way, each setting its own offsets."""
    return [(f"seed{seed:02d}_{direction}", mismatch.alter_lines(paths, seed) + steering(direction, vdd),
             operating_point.SEEDS) for seed in SEEDS]


def direction_starts(corner, folder, code=SPREAD_CODE):
    """Nodesets of the nominal point at `code` steering up and steering down. Each direction's seeds
    start from their own: from the up point, the down cases of seeds 31, 54, 80, 107 and 175 at ff
    found no operating point by gmin or source stepping, and from the down point all of them did."""
    points = operating_point.solve(circuit(corner, code), folder, corner.vdd, start={**BIAS_NODESET, **PUMP_NODESET},
                                   cases=[(direction, steering(direction, corner.vdd)) for direction in DIRECTIONS])
    return {direction: points[direction].nodeset_line(BLOCK_NODES) for direction in DIRECTIONS}


def seed_spread(corner, folder, starts):
    """Up and down currents at SPREAD_CODE with vctrl at mid-window, seed by seed, every device's offset
    read back. The seeds steering up and those steering down are two decks, each from its own start."""
    texts = [corner.netlist.read_text()]
    paths = mismatch.paths(texts, MISMATCH_CELLS)
    folder = Path(folder)
    jobs = [partial(operating_point.solve, circuit(corner, SPREAD_CODE), folder / direction, corner.vdd,
                    start=starts[direction], cases=seed_cases(paths, corner.vdd, direction), name="seeds")
            for direction in DIRECTIONS]
    points = {}
    for direction, found in zip(DIRECTIONS, pool.run_all(jobs)):
        mismatch.check_readback((folder / direction / "seeds.log").read_text(), paths, list(SEEDS))
        points.update(found)
    up, down = [], []
    for seed in SEEDS:
        for direction, values in (("up", up), ("down", down)):
            currents = points[f"seed{seed:02d}_{direction}"].currents
            if "vctrl" not in currents:
                raise SimulationError(f"seed {seed}: no current through vctrl")
            values.append(currents["vctrl"])
    # vctrl takes the up current into its positive node; the down current leaves it
    return np.array(up), -np.array(down), len(paths)


def droop_pct(current):
    """Worst departure of the window ends from the mid-window current."""
    current = np.asarray(current, dtype=float)
    middle = current[current.size // 2]
    if middle <= 0:
        raise SimulationError("a pump current is zero or flows the wrong way")
    return float(np.max(np.abs(current[[0, -1]] - middle)) / middle * 100)


def main():
    corner = from_environment()
    point = nominal_point(corner, corner.folder / "operating_point")
    start = point.nodeset_line(BLOCK_NODES)

    # the up current at the nominal code gives the first estimate of the ceiling
    if point.currents.get("vctrl", 0.0) <= 0:
        raise SimulationError(f"the nominal point has no up current at code {NOMINAL_CODE}")
    ceiling, ceiling_currents = ceiling_search(corner, corner.folder / "ceiling", start,
                                               point.currents["vctrl"] / NOMINAL_CODE)
    report("ceiling_code", ceiling)
    report("ceiling_current_ua", ceiling_currents[ceiling] * 1e6)
    report("ceiling_mv", ceiling_currents[ceiling] * trim.FILTER_R * corner.rscale * 1e3)

    swept = codes(ceiling)
    currents, offset = window_sweeps(corner, corner.folder / "window", start, swept)

    middle = POINTS // 2
    droop = 0.0
    mismatches = {code: mismatch_pct(*currents[code]) for code in swept}
    for code in swept:
        droop = max(droop, droop_pct(currents[code][0]), droop_pct(currents[code][1]))
        for label, index in (("low", 0), ("mid", middle), ("high", POINTS - 1)):
            report(f"icp{code}_up_{label}_ua", currents[code][0][index] * 1e6)
            report(f"icp{code}_down_{label}_ua", currents[code][1][index] * 1e6)

    up, down = currents[NOMINAL_CODE]
    report("icp20_ua", (up[middle] + down[middle]) / 2 * 1e6)
    for code in swept:
        report(f"mismatch_code{code}_pct", mismatches[code])
    report("mismatch_pct", max(mismatches[code] for code in mismatch_codes(ceiling)))
    report("droop_pct", droop)
    report("buffer_offset_mv", offset * 1e3)

    # seeds at the trimmed code, each from the nominal point at that code
    starts = direction_starts(corner, corner.folder / "spread_point")
    up, down, devices = seed_spread(corner, corner.folder / "seeds", starts)
    with open(corner.folder / "seeds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "up_ua", "down_ua"])
        writer.writerows([seed, up_a * 1e6, down_a * 1e6] for seed, up_a, down_a in zip(SEEDS, up, down))
    for seed, up_a, down_a in zip(SEEDS, up, down):
        report(f"seed{seed:02d}_up_ua", up_a * 1e6)
        report(f"seed{seed:02d}_down_ua", down_a * 1e6)
    mean = (up + down) / 2
    seed_ratios = ratios(up, down)
    worst = seed_ratios[np.argmax(np.abs(seed_ratios))]
    report("mismatch_devices", devices)
    report("seed_current_min_ua", mean.min() * 1e6)
    report("seed_current_max_ua", mean.max() * 1e6)
    report("seed_ratio_worst_pct", abs(worst) * 100)
    report("current_spread_pct", current_spread_pct(up, down))
    report("ratio_spread_pct", ratio_spread_pct(up, down))
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
