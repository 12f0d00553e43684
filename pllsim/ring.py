"""Ring oscillator decks: tuning curves over band codes and control voltages."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .spice import SimulationError, deck_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
CODES = range(32)
SETTLE = 1.5e-9
# A point without an estimated period runs to SHORT_STOP, 2 ns after SETTLE. A point with fewer than
# MIN_RISES rising edges in its window runs again, in one more deck, to STOP.
SHORT_STOP = 3.5e-9
STOP = 5.0e-9
MIN_RISES = 3
STEP = 1e-12

# A point with an estimated period takes STEPS_PER_CYCLE steps a cycle where that is coarser than STEP.
# It settles over SETTLE_CYCLES, but never past SETTLE, and is timed over TIMED_CYCLES, but never past
# STOP. A point that shows fewer than LEAST_STEPS_PER_CYCLE runs again at STEP. Every tuning point read
# within 0.03% of its frequency at STEP this way. The ring settles within two cycles of its start
# pattern, so this window reads within 7e-5 of one that settles over eight cycles and times eight.
STEPS_PER_CYCLE = 125
LEAST_STEPS_PER_CYCLE = 100
SETTLE_CYCLES = 2
TIMED_CYCLES = 4
# Code 0 keeps STEP and is timed on the period of the mode check, which runs code 0 at mid control.
# At the ends of the control window code 0 runs up to 1.35 times slower or 1.2 times faster than
# that, so its window is wider.
ANCHOR_SETTLE_CYCLES = 3
ANCHOR_TIMED_CYCLES = 6
# From code 0 to code 31 the period grows by 1.86 (ff) to 2.2 times (ss) its own value. A straight line
# with the lower span comes within 3.5% above and 17% below every period of the tuning curves.
BANK_SPAN = 1.8
# The loop's band search only compares bands with the target, so it may read them at 2 ps, which reads
# the loaded ring 0.014 to 0.021% slow near 4 GHz at the three corners. The two bands that end the
# search are read again at STEP if their distances from the target differ by less than SEARCH_TIE of it.
SEARCH_STEP = 2e-12
SEARCH_TIE = 2e-3


class FewCycles(SimulationError):
    """Too few cycles after the settling time to time the ring."""

# Node k+1 lags node k by 4/7 of a period in the intended mode (about 154 degrees). Through the
# node k-3 devices alone the ring has a second mode in which node k+1 leads by 1/7 instead.
INTENDED_LAG = 4 / 7
OTHER_STEP = 1 / 7


@dataclass
class Timing:
    """Time step, settling time and stop of one point's run."""
    step: float = STEP
    settle: float = SETTLE
    stop: float = SHORT_STOP


def timing(period):
    """Step, settling time and stop for a ring of about the given period; STEP and SHORT_STOP without one."""
    if period is None:
        return Timing()
    settle = min(SETTLE, SETTLE_CYCLES * period)
    return Timing(float(f"{max(STEP, period / STEPS_PER_CYCLE):.3g}"), settle,
                  min(STOP, settle + TIMED_CYCLES * period))


def anchor_timing(period):
    """STEP, with settling time and stop for code 0 from the period of code 0 at mid control."""
    settle = min(SETTLE, ANCHOR_SETTLE_CYCLES * period)
    return Timing(STEP, settle, min(SHORT_STOP, settle + ANCHOR_TIMED_CYCLES * period))


def band_periods(period, codes):
    """Estimated periods of the given codes, from the period measured at code 0."""
    return [period * (1 + BANK_SPAN * code / 31) for code in codes]


@dataclass
class Point:
    code: int
    vctrl: float
    freq: float
    power: float
    lag: float

    @property
    def intended(self):
        """Oscillating, with node k+1 lagging node k as in the intended mode."""
        return self.lag is not None and in_intended_mode(self.lag)


def in_intended_mode(lag):
    """A node phase, in periods, within 0.05 of the intended mode's."""
    return abs(lag - INTENDED_LAG) <= 0.05


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def initial_pattern(vdd, step, prefix=""):
    """Node voltages that start the ring in a mode with `step` periods of phase a node."""
    return " ".join(f"v({node})={vdd / 2 + 0.3 * vdd * np.cos(2 * np.pi * step * index):.4f}"
                    for index, node in enumerate(ring_nodes(prefix)))


def ring_nodes(prefix):
    """The seven ring nodes in order; the two taps are nets of the level above the ring."""
    inner = [f"{prefix}xring.{node}" for node in ("n2", "n3", "n5", "n6", "n7")]
    return [f"{prefix}tap_div", inner[0], inner[1], f"{prefix}tap_out", inner[2], inner[3], inner[4]]


def tap_loads(supply="vdd"):
    """Deck lines that load the taps as in the loop: the divider's clock buffer and first stage on
    tap_div, and the output buffer into 50 fF on tap_out."""
    return [f"xdivider_buffer tap_div divider_clock {supply} 0 divider_buffer",
            f"xdivider divider_clock div2 div2b {supply} 0 tspc_div2",
            f"xbuffer tap_out clk_out {supply} 0 out_buffer",
            "cload clk_out 0 50f"]


def deck(corner, cell, points, tag, start_step=-INTENDED_LAG, loaded=False, stop=SHORT_STOP, timings=None):
    """One deck that runs every (code, vctrl) point in turn and writes one file a point.

    timings: the step and stop of each point; without them every point runs at STEP to stop.
    """
    timings = timings or [Timing(stop=stop)] * len(points)
    vdd = corner.vdd
    lines = [f"* ring tuning, {cell}, {tag}", corner.includes(),
             f".include {ROOT}/spice/ring.spice",
             f".include {ROOT}/spice/ring_nsd.spice",
             f"vsupply vdd 0 {vdd}",
             f"vcontrol vctrl 0 {vdd / 2}"]
    for bit in range(5):
        lines.append(f"vband{bit} band{bit} 0 0")
    lines.append(f"xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 {cell}")
    if loaded:
        # The loads run from a supply of their own, so the power figure is the ring's alone.
        lines += [f"vload vdd_load 0 {vdd}", *tap_loads("vdd_load")]
    lines.append(f".ic {initial_pattern(vdd, start_step)}")
    lines.append(".control")
    for index, (code, vctrl) in enumerate(points):
        for bit, value in enumerate(bits(code)):
            lines.append(f"alter vband{bit} dc={value * vdd}")
        lines.append(f"alter vcontrol dc={vctrl}")
        lines.append(f"tran {timings[index].step:.4g} {deck_time(timings[index].stop)[0]} uic")
        lines.append(f"wrdata {tag}_{index}.txt v(tap_div) v(xring.n2) i(vsupply)")
        lines.append("destroy all")
    lines.append("echo DECK-END")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def analyse(path, vdd, stop=STOP, settle=SETTLE):
    """Frequency, supply power over whole cycles and node phase of one point's run."""
    data = read_wrdata(path, ["v(tap_div)", "v(xring.n2)", "i(vsupply)"], tstop=deck_time(stop)[1])
    time = data[next(iter(data))]
    window = time >= settle
    try:
        rises = measure.crossings(time[window], data["v(tap_div)"][window], vdd / 2, "rise")
        later = measure.crossings(time[window], data["v(xring.n2)"][window], vdd / 2, "rise")
    except measure.MeasureError as error:
        raise FewCycles(f"{path}: the ring is not oscillating ({error})") from error
    if len(rises) < MIN_RISES or len(later) < 2:
        raise FewCycles(f"{path}: the ring is not oscillating ({len(rises)} rising edges after {settle:g} s)")
    freq = measure.frequency(rises)
    lag = ((later[0] - rises[0]) * freq) % 1.0
    cycles = (time >= rises[0]) & (time <= rises[-1])
    current = -np.trapezoid(data["i(vsupply)"][cycles], time[cycles]) / (time[cycles][-1] - time[cycles][0])
    return freq, current * vdd, lag


def sweep(corner, folder, cell, points, tag, start_step=-INTENDED_LAG, loaded=False, stopped_ok=False,
          periods=None, timings=None, step=None):
    """Every point to its own stop, and again to STOP those too slow to time there.

    periods: an estimate of each point's period, which sets its step and window (see timing). Without
    them every point runs at STEP and is timed from SETTLE. A point that turns out faster than its step
    allows runs again at STEP. timings, where given, set each point's run instead.
    step: every point at this step and timed from SETTLE, however fast it turns out.

    A point that is still not oscillating at STOP raises FewCycles, or with stopped_ok comes back with
    freq, power and lag set to None.
    """
    folder = Path(folder)
    timings = timings or [timing(period) for period in (periods or [None] * len(points))]
    if step is not None:
        timings = [Timing(step=step)] * len(points)
    run = run_deck(deck(corner, cell, points, tag, start_step, loaded, timings=timings), folder, tag)
    cpu = run.cpu_s
    found = {}
    again = {}
    for index, planned in enumerate(timings):
        try:
            found[index] = analyse(folder / f"{tag}_{index}.txt", corner.vdd, planned.stop, planned.settle)
        except FewCycles:
            if planned.stop < STOP:
                again[index] = Timing(planned.step, SETTLE, STOP)
                continue
            if not stopped_ok:
                raise
            found[index] = (None, None, None)
            continue
        if step is None and planned.step > STEP and found[index][0] * planned.step > 1 / LEAST_STEPS_PER_CYCLE:
            again[index] = Timing(stop=STOP)
    if again:
        name = f"{tag}_long"
        run = run_deck(deck(corner, cell, [points[index] for index in again], name, start_step, loaded,
                            timings=list(again.values())), folder / "long", name)
        cpu += run.cpu_s
        for position, index in enumerate(again):
            try:
                found[index] = analyse(folder / "long" / f"{name}_{position}.txt", corner.vdd, STOP)
            except FewCycles:
                if not stopped_ok:
                    raise
                found[index] = (None, None, None)
    results = [Point(code, vctrl, *found[index]) for index, (code, vctrl) in enumerate(points)]
    return results, cpu


def curve(corner, folder, cell, vctrl, tag, exact=(), period=None):
    """Every band at one control voltage, the slower bands at a step sized from code 0's period.

    Code 0 and the codes in exact run at STEP and are timed from SETTLE, as a lone point is. With the
    period of code 0 at mid control, code 0 is timed on it instead (anchor_timing).
    """
    first = sorted({0, *exact})
    timings = [anchor_timing(period) if code == 0 and period else Timing() for code in first]
    points, cpu = sweep(corner, folder, cell, [(code, vctrl) for code in first], tag, loaded=True,
                        stopped_ok=True, timings=timings)
    found = dict(zip(first, points))
    rest = [code for code in CODES if code not in found]
    periods = None if found[0].freq is None else band_periods(1 / found[0].freq, rest)
    points, seconds = sweep(corner, Path(folder) / "rest", cell, [(code, vctrl) for code in rest], f"{tag}_rest",
                            loaded=True, stopped_ok=True, periods=periods)
    found.update(zip(rest, points))
    return [found[code] for code in CODES], cpu + seconds


def window(vdd):
    """The control window: 0.2 V from each rail, and its middle."""
    return 0.2, vdd / 2, vdd - 0.2


def frequency(corner, folder, code, vctrl, tag, period=None, step=None):
    """Loaded ring frequency at one point; with an estimated period it is timed as the tuning curves are,
    and with a step it runs at that step throughout."""
    points, seconds = sweep(corner, Path(folder) / tag, "ring", [(code, vctrl)], tag, loaded=True,
                            periods=None if period is None else [period], step=step)
    return points[0].freq, seconds


def pick_band(corner, folder, target, timed=False, step=None):
    """The code whose loaded ring runs nearest the target at mid control, by bisection.

    timed: every probe after the first takes its step and window from a period estimated from the
    nearest code probed so far, on the bank line (band_periods).
    step: the search reads every band at that step, and the frequency returned is read at it too.
    """
    mid = corner.vdd / 2
    cpu = 0.0
    seen = {}

    def estimate(code):
        if not timed or not seen:
            return None
        nearest = min(seen, key=lambda probed: abs(probed - code))
        return band_periods(1 / seen[nearest], [code])[0] / band_periods(1.0, [nearest])[0]

    def freq(code):
        nonlocal cpu
        if code not in seen:
            seen[code], seconds = frequency(corner, folder, code, mid, f"band{code:02d}", period=estimate(code),
                                            step=step)
            cpu += seconds
        return seen[code]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if freq(middle) > target:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(freq(code) - target))
    if step is not None and abs(abs(freq(low) - target) - abs(freq(high) - target)) < SEARCH_TIE * target:
        exact = {}
        for code in (low, high):
            exact[code], seconds = frequency(corner, folder, code, mid, f"band{code:02d}_exact")
            cpu += seconds
        best = min((low, high), key=lambda code: abs(exact[code] - target))
    return best, seen[best], cpu
