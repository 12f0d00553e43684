#!/usr/bin/env python3
"""Pump current, compliance and up/down mismatch over the control window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import operating_point  # noqa: E402
from pllsim.corner import cpu_seconds, from_environment, report  # noqa: E402
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

CODES = (1, 20, 63)
NOMINAL_CODE = 20
WINDOW_MARGIN_V = 0.2
POINTS = 7


def window(vdd):
    return np.linspace(WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V, POINTS)


# the bias also has a zero-current state, so the operating point's search starts near the running one
BIAS_NODESET = {"nbias": 0.22, "pbias": 0.48, "xbias.enb": 0.0, "xbias.kick": 0.0}
PUMP_NODESET = {"xpump.pref": 0.4, "xpump.nref": 0.27}
# every node of the bias, pump and amplifier, whose voltages start each sweep
BLOCK_NODES = {name: name for name in ("nbias", "pbias", "dummy", "xbias.", "xpump.", "xbuffer.")}
CASES = [(code, direction) for code in CODES for direction in ("up", "down")]


def switch_levels(vdd, code, up):
    """Source levels of the code bits and steering switches, by source name."""
    levels = {f"vicp{bit}": vdd if code >> bit & 1 else 0 for bit in range(6)}
    levels.update(vup=vdd if up else 0, vupb=0 if up else vdd, vdn=0 if up else vdd, vdnb=vdd if up else 0)
    return levels


def circuit(corner, code=NOMINAL_CODE, up=True, vctrl=None):
    """Bias, pump and amplifier with the pump steering one way at `code`, vctrl at mid-window unless given."""
    vdd = corner.vdd
    levels = switch_levels(vdd, code, up)
    return [
        "* pump current over the control window",
        corner.includes(),
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "xbias vdd nbias pbias vdd vss bias",
        *(f"{name} {name[1:]} 0 {level}" for name, level in levels.items()),
        "xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl dummy nbias pbias vdd vss cp",
        "xbuffer vctrl dummy nbias vdd vss cp_amp",
        f"vctrl vctrl 0 {vdd / 2 if vctrl is None else vctrl}",
    ]


def case_points(corner, folder):
    """The operating point at the start of every sweep, each judged by the bias cell's figures.

    The nominal code steering up is found from the hand nodesets, and every sweep's first point from
    that one. A sweep started from another case's point warned of a singular matrix at a device's
    internal node at ss, 0.665 V and -40 °C.
    """
    nominal = operating_point.solve(circuit(corner), folder / "nominal", corner.vdd,
                                    start={**BIAS_NODESET, **PUMP_NODESET})
    low = window(corner.vdd)[0]
    cases = []
    for code, direction in CASES:
        levels = switch_levels(corner.vdd, code, direction == "up")
        cases.append((f"{direction}{code}", [f"alter {name} dc = {level}" for name, level in levels.items()]
                      + [f"alter vctrl dc = {low}"]))
    return operating_point.solve(circuit(corner), folder / "cases", corner.vdd, start=nominal.nodeset_line(),
                                 cases=cases)


def deck(corner, code, direction, start):
    """One window sweep, starting from `start`, a .nodeset line."""
    low, high = window(corner.vdd)[[0, -1]]
    step = (high - low) / (POINTS - 1)
    return "\n".join([
        *circuit(corner, code, direction == "up", low), start, ".control",
        # the stop is nudged past the last point so the sweep always ends on it
        f"dc vctrl {low:.6f} {high + step / 100:.6f} {step:.6f}",
        f"wrdata {direction}{code}.txt i(vctrl) v(dummy)",
        "echo DECK-END", ".endc", ".end", ""])


def read_case(path, vdd):
    data = read_wrdata(path, ["v-sweep", "i(vctrl)", "v(dummy)"])
    sweep = data["v-sweep"]
    if sweep.size != POINTS or not np.allclose(sweep, window(vdd), atol=1e-4):
        raise SimulationError(f"{path} does not hold the {POINTS} window points")
    return data


def mismatch_pct(up, down):
    """Worst |up - down| over the window, as a share of their mean at each point."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise SimulationError("up and down currents do not cover the same points")
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError("a pump current is zero or flows the wrong way")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def droop_pct(current):
    """Worst departure of the window ends from the mid-window current."""
    current = np.asarray(current, dtype=float)
    middle = current[current.size // 2]
    if middle <= 0:
        raise SimulationError("a pump current is zero or flows the wrong way")
    return float(np.max(np.abs(current[[0, -1]] - middle)) / middle * 100)


def main():
    corner = from_environment()
    points = case_points(corner, corner.folder / "operating_point")
    folder = corner.folder / "window"
    for code, direction in CASES:
        tag = f"{direction}{code}"
        run_deck(deck(corner, code, direction, points[tag].nodeset_line(BLOCK_NODES)), folder / tag, tag)

    middle = POINTS // 2
    droop = 0.0
    offset = 0.0
    currents = {}
    for code in CODES:
        up = read_case(folder / f"up{code}" / f"up{code}.txt", corner.vdd)
        down = read_case(folder / f"down{code}" / f"down{code}.txt", corner.vdd)
        # vctrl takes the up current into its positive node; the down current leaves it
        currents[code] = (up["i(vctrl)"], -down["i(vctrl)"])
        mismatch_pct(*currents[code])
        droop = max(droop, droop_pct(currents[code][0]), droop_pct(currents[code][1]))
        for case in (up, down):
            offset = max(offset, float(np.max(np.abs(case["v(dummy)"] - case["v-sweep"]))))
        for label, index in (("low", 0), ("mid", middle), ("high", POINTS - 1)):
            report(f"icp{code}_up_{label}_ua", currents[code][0][index] * 1e6)
            report(f"icp{code}_down_{label}_ua", currents[code][1][index] * 1e6)

    up, down = currents[NOMINAL_CODE]
    report("icp20_ua", (up[middle] + down[middle]) / 2 * 1e6)
    report("mismatch_pct", mismatch_pct(up, down))
    report("droop_pct", droop)
    report("buffer_offset_mv", offset * 1e3)
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
