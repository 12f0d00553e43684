#!/usr/bin/env python3
"""Testbench of the control voltage preset on the loop filter, and of the filter's resistor trim."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim.corner import cpu_seconds, from_environment, report  # noqa: E402
from pllsim.spice import FATAL_PATTERNS, SimulationError, deck_time, read_wrdata, run_deck  # noqa: E402

STEP = 0.1
SETTLE_TIME = 64e-9
HOLD_EDGE_TIME = 0.1e-9
HOLD_WIDTH = 70e-9
RELEASE_WAIT = 20e-9
LEAK_TIME = 300e-9
EDGE = 20e-12
DRIVE_RESISTANCE = 200
OFFSETS = {"low": -0.05, "mid": 0.0, "high": 0.05}

# Step cases as (level, start relative to the level); mid is stepped from both sides
STEPS = [("low", STEP), ("mid", -STEP), ("mid", STEP), ("high", -STEP)]

# The default charge tolerance (1e-14 C) is far above the charge on the preset's own nodes, so the
# truncation error would never shorten a step. At 1e-18 C it sets short steps through the hold edges,
# and the largest steps apply only while C1 settles or drifts.
CHARGE_TOLERANCE = 1e-18
STEP_MAX_STEP = 50e-12
LEAK_MAX_STEP = 1e-9

# Limits
SETTLE_MAX_PCT = 0.2
TAU_MAX_NS = 10.0
RELEASE_MAX_MV = 2.0

# The ladder scales with the supply, so the low and high levels are 2.5 mV off at ss and ff
# before any switch drop; the limit leaves room for that.
LEVEL_MAX_MV = 5.0

# 5 nA against the 22 uA pump at the trimmed code is 0.9 ps of static phase offset at lock.
LEAK_MAX_NA = 5.0

# The leakage is taken from the charge on the filter capacitors, so these must follow loop_filter.
C1_FARADS = 70e-12
C2_FARADS = 3e-12

# The filter's resistor trim (loop_filter, rstep[2:0]): R = 2.2 kOhm x rscale x 14 / (14 - step).
# Its resistance is read at each step and at three levels of the control window, from the voltage
# that a small current forced from c1 into vctrl sets across the filter, once in each direction, so
# that what the switches leak cancels. 1 uA sets 1.8 to 5.3 mV, where the switches are linear.
FILTER_R_STEP0 = 2.2e3
FILTER_STEPS = range(8)
FILTER_LEVELS = ("low", "mid", "high")
FORCE_CURRENT = 1e-6
# Each transistor of the kit brings internal nodes, among them a thermal node that ngspice once named
# as singular here. Without help a solve at some levels took gmin stepping, and once at tt gmin and source
# stepping both failed and a transient op ended it. 1 TOhm from every node to ground (0.5 pA at the
# level, 4e-9 of R) and 400 Newton iterations carry every level of every corner, and a transient op,
# which would leave capacitor current in the leakage, fails the run. Tolerances of 1e-5 gave R within
# 3e-7 of the defaults', and failed to converge at tt.
FILTER_OPTIONS = "itl1=400 rshunt=1e12"
FILTER_FATAL = FATAL_PATTERNS + [r"Transient op"]
FILTER_R_MAX_PCT = 0.5
# off branches, every bit high: 1 nA against the 20 to 35 uA pump is 0.2 ps of static phase offset
FILTER_LEAK_MAX_NA = 1.0


class MeasurementError(RuntimeError):
    pass


def _checked(time, value, count=4):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < count:
        raise MeasurementError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def value_at(time, value, when):
    time, value = _checked(time, value, count=2)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def settle_error_pct(time, value, final, start, step, settle_time):
    """Distance from the final value after settle_time, as a share of the step."""
    if step <= 0:
        raise MeasurementError("step must be positive")
    return 100.0 * abs(value_at(time, value, start + settle_time) - final) / step


def fit_tau(time, value, final, start, stop, step, upper=0.5, lower=0.005):
    """Time constant of an exponential approach to final, fitted between start and stop where
    the error falls from upper to lower shares of the step."""
    time, value = _checked(time, value)
    error = np.abs(value - final) / step
    inside = (time >= start) & (time <= stop) & (error <= upper) & (error >= lower)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("too few points between the fit bounds")
    first = np.argmax(inside)
    last = len(inside) - 1 - np.argmax(inside[::-1])
    if not np.all(inside[first:last + 1]):
        raise MeasurementError("the error leaves the fit bounds and comes back")
    slope, _ = np.polyfit(time[first:last + 1], np.log(error[first:last + 1]), 1)
    if slope >= 0:
        raise MeasurementError("the error does not decay")
    return -1.0 / slope


def drift(time, value, start, duration):
    return value_at(time, value, start + duration) - value_at(time, value, start)


# Filter resistor trim

def filter_level(vdd, level):
    """The c1 level of a filter measurement: the control window's edges and its middle."""
    levels = {"low": 0.2, "mid": vdd / 2, "high": vdd - 0.2}
    if level not in levels:
        raise MeasurementError(f"no filter level {level!r}")
    return levels[level]


def ideal_resistance(step, rscale):
    if step not in FILTER_STEPS:
        raise MeasurementError(f"no trim step {step!r}")
    return FILTER_R_STEP0 * rscale * 14 / (14 - step)


def _measure(measures, name):
    if name not in measures:
        raise MeasurementError(f"no {name} in the log")
    value = measures[name]
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value!r}")
    return float(value)


def filter_resistances(measures, current=FORCE_CURRENT):
    """{(step, level): R} from the voltages across the filter with the current forced each way."""
    resistances = {}
    for step in FILTER_STEPS:
        for level in FILTER_LEVELS:
            forward = _measure(measures, f"dv_s{step}_{level}_p")
            backward = _measure(measures, f"dv_s{step}_{level}_n")
            resistance = (forward - backward) / (2 * current)
            if not resistance > 0:
                raise MeasurementError(f"step {step} at {level}: {forward:.4g} V forward and {backward:.4g} V "
                                       "backward give no positive resistance")
            resistances[step, level] = resistance
    return resistances


def filter_r_error_pct(resistances, rscale):
    """Worst |R / R_ideal - 1| in %, over every step and level, which must all be there."""
    missing = [(step, level) for step in FILTER_STEPS for level in FILTER_LEVELS if (step, level) not in resistances]
    if missing:
        raise MeasurementError(f"no resistance at step {missing[0][0]}, {missing[0][1]}")
    return 100 * max(abs(resistance / ideal_resistance(step, rscale) - 1)
                     for (step, level), resistance in resistances.items())


def filter_leak_na(measures, node="c1"):
    """Worst current over the levels that the filter with every branch off takes from a node held at the
    level, vctrl and c1 alike, in nA."""
    return 1e9 * max(abs(_measure(measures, f"leak_{node}_{level}")) for level in FILTER_LEVELS)


# Decks

def _hold_sources(corner, asserted, pulse):
    lines = []
    for level in OFFSETS:
        name = f"hold_{level}"
        if level == asserted and pulse:
            rise, fall = HOLD_EDGE_TIME, HOLD_EDGE_TIME + HOLD_WIDTH
            wave = (f"pwl(0 0 {rise - EDGE / 2:.4g} 0 {rise + EDGE / 2:.4g} {corner.vdd} "
                    f"{fall - EDGE / 2:.4g} {corner.vdd} {fall + EDGE / 2:.4g} 0)")
        elif level == asserted:
            wave = f"dc {corner.vdd}"
        else:
            wave = "dc 0"
        lines.append(f"vdrive_{level} drive_{level} 0 {wave}")
        lines.append(f"rdrive_{level} drive_{level} {name} {DRIVE_RESISTANCE}")
        lines.append(f"cwire_{level} {name} 0 {{cwire}}")
    return "\n".join(lines)


def _deck(corner, title, sources, body):
    # the filter at step 0, its bits on vss, as in every other instance
    return f"""* {title}
{corner.includes(merged=True)}
.options method=trap chgtol={CHARGE_TOLERANCE}
vsupply vdd 0 {corner.vdd}
xfilter vctrl c1 0 0 0 vdd 0 loop_filter
xpreset vctrl c1 hold_low hold_mid hold_high vdd 0 vctrl_preset
{sources}
{body}
.end
"""


def level_deck(corner, level):
    body = f""".control
op
let level_vctrl = v(vctrl)
let level_c1 = v(c1)
let supply_current = i(vsupply)
print level_vctrl level_c1 supply_current
echo DECK-END
.endc"""
    return _deck(corner, f"preset level {level}", _hold_sources(corner, level, pulse=False), body)


def _transient_body(start_voltage, step, max_step, stop):
    return f""".ic v(vctrl)={start_voltage:.6f} v(c1)={start_voltage:.6f}
.control
tran {step} {deck_time(stop)[0]} 0 {max_step:g}
wrdata wave.txt v(c1) v(vctrl)
echo DECK-END
.endc"""


def step_deck(corner, level, start_voltage):
    body = _transient_body(start_voltage, "1p", STEP_MAX_STEP, HOLD_EDGE_TIME + HOLD_WIDTH + RELEASE_WAIT)
    return _deck(corner, f"preset step to {level}", _hold_sources(corner, level, pulse=True), body)


def leak_deck(corner):
    body = _transient_body(corner.vdd / 2, "10p", LEAK_MAX_STEP, LEAK_TIME)
    return _deck(corner, "preset off, leakage", _hold_sources(corner, None, pulse=False), body)


def filter_deck(corner, current=FORCE_CURRENT, start_inverters=True):
    """The filter alone, once at each trim step with its bits tied to vss or vdd: every c1 on the level, held
    by a source, and a current forced from it into each vctrl, in each direction at each level. One more,
    xoff, has every bit high and both nodes on the level through sources that read the off branches'
    leakage. The preset stays out, since its own leakage is its row.

    Each instance keeps its bits, and the outputs of the cell's bit inverters start at their rails. A deck
    that flipped the bits of one instance between solves needed gmin stepping in most of them, and at
    tt and ss gmin and source stepping both failed and a transient op ended the solve, which leaves
    capacitor current in the leakage. start_inverters=False leaves the start values out, for a filter
    without those nets (the behavioural block)."""
    vdd = corner.vdd
    lines = ["* filter resistor trim", corner.includes(), f".options {FILTER_OPTIONS}",
             f"vsupply vdd 0 {vdd}", f"vlevel level 0 {filter_level(vdd, 'mid'):.6g}"]
    starts = []
    for step in FILTER_STEPS:
        bits = " ".join("vdd" if (step >> bit) & 1 else "0" for bit in range(3))
        lines += [f"xstep{step} vctrl{step} level {bits} vdd 0 loop_filter", f"iforce{step} level vctrl{step} dc 0"]
        starts += [f"v(xstep{step}.rstep{bit}_n)={0 if (step >> bit) & 1 else vdd:.6g}" for bit in range(3)]
    starts += [f"v(xoff.rstep{bit}_n)=0" for bit in range(3)]
    if start_inverters:
        lines.append(".nodeset " + " ".join(starts))
    lines += ["xoff off_vctrl off_c1 vdd vdd vdd vdd 0 loop_filter",
              "voff_c1 level off_c1 0", "voff_vctrl level off_vctrl 0",
              ".control", "set numdgt=12"]
    for level in FILTER_LEVELS:
        lines.append(f"alter vlevel dc={filter_level(vdd, level):.6g}")
        for sign, name in ((1, "p"), (-1, "n")):
            lines += [f"alter iforce{step} dc={sign * current:g}" for step in FILTER_STEPS]
            lines.append("op")
            for step in FILTER_STEPS:
                lines += [f"let dv_s{step}_{level}_{name} = v(vctrl{step}) - v(level)",
                          f"print dv_s{step}_{level}_{name}"]
        # the current that each held node gives the off filter
        lines += [f"let leak_c1_{level} = i(voff_c1)", f"let leak_vctrl_{level} = i(voff_vctrl)",
                  f"print leak_c1_{level} leak_vctrl_{level}"]
    lines += ["echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_filter(corner, failures):
    """The trim's resistance error and the off branches' leakage, reported and held to their limits."""
    run = run_deck(filter_deck(corner), corner.folder / "filter", "filter", fatal=FILTER_FATAL)
    resistances = filter_resistances(run.measures)
    error = filter_r_error_pct(resistances, corner.rscale)
    leak_c1 = filter_leak_na(run.measures, "c1")
    report("filter_r_error_pct", error)
    report("filter_r_step0_kohm", 1e-3 * resistances[0, "mid"])
    report("filter_r_step7_kohm", 1e-3 * resistances[7, "mid"])
    report("filter_leak_na", leak_c1)
    report("filter_leak_vctrl_na", filter_leak_na(run.measures, "vctrl"))
    if error > FILTER_R_MAX_PCT:
        failures.append(f"filter resistance {error:.3f}% from 2.2k x 14 / (14 - step)")
    if leak_c1 > FILTER_LEAK_MAX_NA:
        failures.append(f"off filter branches leak {leak_c1:.3f} nA into c1")
    return resistances


def main():
    corner = from_environment()
    failures = []

    levels = {}
    ladder_ua = 0.0
    for level, offset in OFFSETS.items():
        run = run_deck(level_deck(corner, level), corner.folder / f"level_{level}", "level")
        for key in ("level_vctrl", "level_c1", "supply_current"):
            if key not in run.measures:
                raise SimulationError(f"level {level}: no {key} in the log")
        levels[level] = run.measures["level_c1"]
        ideal = corner.vdd / 2 + offset
        offset_mv = 1e3 * max(abs(run.measures["level_c1"] - ideal),
                              abs(run.measures["level_vctrl"] - ideal))
        report(f"level_{level}_mv", offset_mv)
        if offset_mv > LEVEL_MAX_MV:
            failures.append(f"{level} level is {offset_mv:.2f} mV from vdd/2 {offset:+.2f} V")
        ladder_ua = max(ladder_ua, -1e6 * run.measures["supply_current"])
    report("ladder_ua", ladder_ua)
    report("step_error_pct", 100 * abs((levels["high"] - levels["low"]) / (2 * OFFSETS["high"]) - 1))

    settle, tau, release = 0.0, 0.0, 0.0
    for index, (level, start) in enumerate(STEPS):
        final = levels[level]
        run = run_deck(step_deck(corner, level, final + start), corner.folder / f"step_{index}", "step")
        _, stop = deck_time(HOLD_EDGE_TIME + HOLD_WIDTH + RELEASE_WAIT)
        wave = read_wrdata(run.folder / "wave.txt", ["time", "v(c1)", "v(vctrl)"], tstop=stop)
        time = wave["time"]
        settle = max(settle, settle_error_pct(time, wave["v(c1)"], final, HOLD_EDGE_TIME, STEP, SETTLE_TIME))
        held = HOLD_EDGE_TIME + HOLD_WIDTH - EDGE
        tau = max(tau, fit_tau(time, wave["v(c1)"], final, HOLD_EDGE_TIME, held, STEP))
        for node in ("v(c1)", "v(vctrl)"):
            release = max(release, abs(drift(time, wave[node], held, stop - held)))
    report("settle_error_pct", settle)
    report("tau_ns", 1e9 * tau)
    report("release_step_mv", 1e3 * release)
    if settle > SETTLE_MAX_PCT:
        failures.append(f"settling error {settle:.3f}% after {SETTLE_TIME * 1e9:.0f} ns")
    if tau > TAU_MAX_NS * 1e-9:
        failures.append(f"time constant {tau * 1e9:.2f} ns")
    if release > RELEASE_MAX_MV * 1e-3:
        failures.append(f"release step {release * 1e3:.2f} mV")

    # Charge from both capacitors gives the leakage current, since vctrl alone only shows
    # how it splits through R
    run = run_deck(leak_deck(corner), corner.folder / "leak", "leak")
    wave = read_wrdata(run.folder / "wave.txt", ["time", "v(c1)", "v(vctrl)"], tstop=deck_time(LEAK_TIME)[1])
    vctrl_drift = drift(wave["time"], wave["v(vctrl)"], 0.0, LEAK_TIME)
    c1_drift = drift(wave["time"], wave["v(c1)"], 0.0, LEAK_TIME)
    charge = corner.cscale * (C2_FARADS * vctrl_drift + C1_FARADS * c1_drift)
    leak_na = 1e9 * abs(charge) / LEAK_TIME
    report("leak_drift_mv", 1e3 * abs(vctrl_drift))
    report("leak_na", leak_na)
    if leak_na > LEAK_MAX_NA:
        failures.append(f"leakage {leak_na:.3f} nA with no hold asserted")

    measure_filter(corner, failures)
    report("cpu_s", cpu_seconds())

    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
