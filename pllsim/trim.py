"""The pump trim on the loop gain, counted as pll_ctrl counts it."""

from dataclasses import dataclass
from numbers import Integral

import numpy as np

FREF = 250e6
PERIOD = 1 / FREF

# loop filter of the loop_filter cell, before the corner's rscale and cscale
FILTER_R = 2.2e3
FILTER_C1 = 70e-12
FILTER_C2 = 3e-12

# The filter's branches are binary in conductance with half of 1 / R always in, so step s of the
# resistor trim gives R x 14 / (14 - s)
STEP_SHARES = 14
STEP_BITS = 3

PROBE_CODE = 14
GAIN_CYCLES = 64
GAIN_STEP = 0.05
WINDOW = 64

# Forced windows from the probe preset, in order: direction, reference cycles and the sign with which
# the window's div4 edges enter the count (0 where they are not counted).
FORCED_WINDOWS = (("down", WINDOW // 2, 0), ("up", WINDOW, 1), ("down", WINDOW, -1),
                  ("up", WINDOW, 0), ("down", WINDOW, -1), ("up", WINDOW, 1))

# Target of Kvco x I x R. The linear loop gives 6.4 MHz at tt with this product and Kvco 7.73 GHz/V.
TARGET_PRODUCT = 4.338e8
# M per unit of Kvco x I16 x R at tt: (64 x 4 ns - 2 tau) (C1 / (C1 + C2))^2, tau = 6.33 ns
WINDOW_SECONDS = 223.8e-9
# 14 x 4.338e8 Hz x 223.8 ns is 1359.2; the logic holds the nearest whole count
TRIM_PRODUCT = 1359

# The ceiling holds I R at the chosen code to 60 mV. With G the gain count over 64 cycles for 0.1 V,
# I14 R = M / G x (64 x 4 ns x 0.1 V / 4) / 223.8 ns = 0.028597 M / G, so c M <= 29.37 G, which the
# logic checks as 4 c M <= 117 G (59.7 mV).
CEILING_VOLTS = 0.060
CEILING_NUMERATOR = 117
CEILING_DENOMINATOR = 4

# cal_fail past 0.12 V of projected lock voltage from mid, checked as 5 |512 - sum| > 12 G
PROJECTION_LIMIT = 0.12
GAIN_CENTRE = 2 * GAIN_CYCLES * 4
CODE_BITS = 6
COUNT_BITS = 12
LOOP_GAIN_BITS = 16


class TrimError(ValueError):
    pass


class CalibrationFailure(TrimError):
    """The logic raises cal_fail."""


def resistance_ratio(step):
    """R at a step of the resistor trim over R at step 0."""
    if isinstance(step, bool) or not isinstance(step, Integral) or not 0 <= step < 1 << STEP_BITS:
        raise TrimError(f"the resistor step must be a whole number from 0 to {(1 << STEP_BITS) - 1}, not {step!r}")
    return STEP_SHARES / (STEP_SHARES - step)


def filter_values(rscale=1.0, cscale=1.0, step=0):
    """(R, C1, C2) of the loop filter at a corner's passive spread and a step of the resistor trim."""
    for name, value in (("rscale", rscale), ("cscale", cscale)):
        if not np.isfinite(value) or value <= 0:
            raise TrimError(f"{name} must be a positive number, not {value!r}")
    return FILTER_R * rscale * resistance_ratio(step), FILTER_C1 * cscale, FILTER_C2 * cscale


def settling_time(rscale=1.0, cscale=1.0):
    """tau = R C1 C2 / (C1 + C2), the time constant of the R step."""
    r, c1, c2 = filter_values(rscale, cscale)
    return r * c1 * c2 / (c1 + c2)


def window_seconds(rscale=1.0, cscale=1.0, cycles=WINDOW):
    """M / (Kvco I R) of a linear ring: each counted window loses 2 tau of the R step, and vctrl
    takes C1 / (C1 + C2) of the step across R twice."""
    _, c1, c2 = filter_values(rscale, cscale)
    return (cycles * PERIOD - 2 * settling_time(rscale, cscale)) * (c1 / (c1 + c2)) ** 2


def _ring(frequency, vctrl):
    vctrl = np.asarray(vctrl, dtype=float)
    try:
        values = np.asarray(frequency(vctrl), dtype=float)
    except (TypeError, ValueError):
        values = None
    try:
        # a curve that takes one voltage at a time
        if values is None or values.shape != vctrl.shape:
            values = np.array([float(frequency(float(v))) for v in vctrl.ravel()]).reshape(vctrl.shape)
    except (TypeError, ValueError) as error:
        raise TrimError(f"the ring curve cannot be evaluated: {error}") from error
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError("the ring curve gives a frequency that is not positive and finite")
    return values


def _current(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise TrimError(f"the {name} current is not a number: {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise TrimError(f"the {name} current must be positive, not {value!r}")
    return value


def _count(name, value, bits, signed=False):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TrimError(f"{name} must be a whole count, not {value!r}")
    value = int(value)
    low, high = (-(1 << (bits - 1)), (1 << (bits - 1)) - 1) if signed else (0, (1 << bits) - 1)
    if not low <= value <= high:
        raise TrimError(f"{name} of {value} does not fit the logic's {bits} bits")
    return value


def quarter_edges(start, end):
    """div4 rising edges while the ring's phase runs from start to end (ring cycles)."""
    return int(np.floor(end / 4) - np.floor(start / 4))


def gain_counts(frequency, mid, step=GAIN_STEP, phase=0.0):
    """(count_low, count_high): div4 edges over 64 reference cycles with vctrl held at mid - step and
    at mid + step, each window starting at `phase` ring cycles."""
    low, high = _ring(frequency, np.array([mid - step, mid + step]))
    span = GAIN_CYCLES * PERIOD
    return quarter_edges(phase, phase + low * span), quarter_edges(phase, phase + high * span)


@dataclass
class LoopGain:
    count: int
    windows: tuple
    exact: float
    excursion: float
    final_phase: float


def loop_gain_count(frequency, up, down, mid, rscale=1.0, cscale=1.0, phase=0.0, step=5e-12):
    """M as the logic counts it through the forced windows, from both filter nodes at mid.

    The filter is solved exactly in each window: the charge on C1 + C2 ramps with the pump current,
    and the voltage across R settles to I R C1 / (C1 + C2) with tau. The ring's phase (ring cycles)
    starts at `phase` and runs on through every window, and each counted window adds or takes its
    whole div4 edges. `exact` is the same sum without the quantisation, and `excursion` the largest
    |vctrl - mid|.

    The counter takes gate and direction through two div4 flops and counts an edge when the gate was
    high two edges before, so its count is that of the edges inside the forced window itself.
    """
    up = _current("up", up)
    down = _current("down", down)
    r, c1, c2 = filter_values(rscale, cscale)
    tau = settling_time(rscale, cscale)
    if not np.isfinite(step) or not 0 < step <= tau / 10:
        raise TrimError(f"a step of {step!r} s does not resolve the filter's {tau * 1e9:.3g} ns")

    charge = 0.0
    across = 0.0
    count = 0
    exact = 0.0
    windows = []
    excursion = 0.0
    for direction, cycles, sign in FORCED_WINDOWS:
        current = up if direction == "up" else -down
        duration = cycles * PERIOD
        time = np.linspace(0.0, duration, int(round(duration / step)) + 1)
        settled = current * r * c1 / (c1 + c2)
        across_t = settled + (across - settled) * np.exp(-time / tau)
        charge_t = charge + current * time
        vctrl = mid + (charge_t + c1 * across_t) / (c1 + c2)
        ring = _ring(frequency, vctrl)
        end = phase + float(np.sum((ring[1:] + ring[:-1]) / 2 * np.diff(time)))
        if sign:
            edges = quarter_edges(phase, end)
            windows.append(sign * edges)
            count += sign * edges
            exact += sign * (end - phase) / 4
        excursion = max(excursion, float(np.max(np.abs(vctrl - mid))))
        phase, charge, across = end, float(charge_t[-1]), float(across_t[-1])
    return LoopGain(count, tuple(windows), exact, excursion, phase)


@dataclass
class Trim:
    code: int
    rounded: int
    ceiling: int
    loop_gain: int
    count_low: int
    count_high: int
    step: int = 0

    @property
    def gain(self):
        return self.count_high - self.count_low


def projected_offset(count_low, count_high):
    """Lock voltage projected from the gain counts, less mid (V)."""
    return GAIN_STEP * (GAIN_CENTRE - (count_low + count_high)) / (count_high - count_low)


def largest_code(accepts):
    """The code found bit by bit from the top: each bit stays where the trial code passes."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if accepts(trial):
            code = trial
    return code


def rounded_code(loop_gain, step=0):
    """round(1359 (14 - s) / (14 M)) bit by bit, as the logic finds it at resistor step s."""
    shares = STEP_SHARES - step
    return largest_code(lambda code: code * 2 * STEP_SHARES * loop_gain <= 2 * TRIM_PRODUCT * shares
                        + STEP_SHARES * loop_gain)


def fitting_step(loop_gain, ceiling):
    """The smallest resistor step whose rounded code is at most the ceiling, or the last step."""
    for step in range(1 << STEP_BITS):
        if 2 * TRIM_PRODUCT * (STEP_SHARES - step) <= (2 * ceiling + 1) * STEP_SHARES * loop_gain:
            return step
    return (1 << STEP_BITS) - 1


def trim_code(loop_gain, count_low, count_high):
    """The code and resistor step that pll_ctrl loads: the ceiling 4 c M <= 117 G, then the smallest step
    whose code round(1359 (14 - s) / (14 M)) fits under it, then that code, at most the ceiling and at
    least 1. Raises CalibrationFailure where the logic raises cal_fail."""
    loop_gain = _count("M", loop_gain, LOOP_GAIN_BITS, signed=True)
    count_low = _count("count_low", count_low, COUNT_BITS)
    count_high = _count("count_high", count_high, COUNT_BITS)
    gain = count_high - count_low
    if gain <= 0:
        raise CalibrationFailure(f"count_high {count_high} is not above count_low {count_low}")
    if 5 * abs(GAIN_CENTRE - (count_low + count_high)) > 12 * gain:
        raise CalibrationFailure(f"the lock voltage projected from the gain counts lies "
                                 f"{projected_offset(count_low, count_high) * 1e3:.0f} mV from mid")
    if loop_gain <= 0:
        raise CalibrationFailure(f"the loop gain count M is {loop_gain}")

    ceiling = largest_code(lambda code: CEILING_DENOMINATOR * code * loop_gain <= CEILING_NUMERATOR * gain)
    step = fitting_step(loop_gain, ceiling)
    rounded = rounded_code(loop_gain, step)
    return Trim(max(1, min(rounded, ceiling)), rounded, ceiling, loop_gain, count_low, count_high, step)


def predict(frequency, up, down, vdd, rscale=1.0, cscale=1.0, gain_step=GAIN_STEP, phase=0.0):
    """The trim of a ring curve (Hz against vctrl) and the pump's up and down currents at the probe
    code, at the corner's supply and passives. Returns (Trim, LoopGain)."""
    mid = vdd / 2
    count_low, count_high = gain_counts(frequency, mid, gain_step, phase)
    measured = loop_gain_count(frequency, up, down, mid, rscale, cscale, phase)
    return trim_code(measured.count, count_low, count_high), measured


def ceiling_code(current, rscale=1.0):
    """The highest code whose mean current (A a code, by code from 1) times 2.2 kOhm x rscale is at
    most 60 mV. current maps a code to its mean current at vctrl = vdd/2."""
    r, _, _ = filter_values(rscale, 1.0)
    passing = [code for code in sorted(current) if _current(f"code {code}", current[code]) * r <= CEILING_VOLTS]
    if not passing:
        raise TrimError("no measured code keeps I R within 60 mV")
    highest = passing[-1]
    # the next code must have been measured and fail, or a higher one might pass too
    if highest + 1 not in current:
        raise TrimError(f"code {highest} passes but code {highest + 1} was not measured")
    return highest
