"""Block parameters of the behavioural model, measured on the transistor cells at the bench's corner."""

from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from pllsim import loop, measure, operating_point, pool, ring
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
CODES = 64
BANDS = 32


class FitError(ValueError):
    pass


# The preset's ladder puts its outer taps this share of vdd from mid, where the logic counts the gain.
PRESET_STEP = 16.05 / 220.1


def control_points(vdd):
    """The control voltages at which every band is measured: the window's ends, mid, the preset's two
    gain taps, the points halfway between mid and each tap, where the loop locks, and the point
    halfway between the low end and the low tap, where the curve bends most."""
    low, mid, high = ring.window(vdd)
    step = PRESET_STEP * vdd
    return (low, (low + mid - step) / 2, mid - step, mid - step / 2, mid, mid + step / 2, mid + step, high)


def curve_slopes(points, frequencies):
    """Slopes of the monotone cubic at its points (Hz/V), by the Fritsch-Carlson rule.

    Each inner point starts from the slope of the parabola through it and its neighbours, or zero
    where the secants on either side differ in sign, and each end from its secant. Then, interval by
    interval from the low end, a pair of slopes whose ratios (a, b) to the secant lie outside
    a^2 + b^2 = 9 is scaled back onto that circle, which keeps the cubic monotone.
    This must match model/oscillator.va.
    """
    v = np.asarray(points, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    widths = np.diff(v)
    secants = np.diff(f) / widths
    slopes = np.empty_like(f)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    for k in range(1, len(f) - 1):
        if secants[k - 1] * secants[k] > 0:
            slopes[k] = ((widths[k] * secants[k - 1] + widths[k - 1] * secants[k])
                         / (widths[k - 1] + widths[k]))
        else:
            slopes[k] = 0.0

    for k, secant in enumerate(secants):
        if secant == 0:
            slopes[k] = slopes[k + 1] = 0.0
            continue
        a, b = slopes[k] / secant, slopes[k + 1] / secant
        radius = a * a + b * b
        if radius > 9:
            scale = 3 / np.sqrt(radius)
            slopes[k], slopes[k + 1] = scale * a * secant, scale * b * secant
    return slopes


def band_frequency(points, frequencies, v):
    """The oscillator model's curve: a monotone cubic through the points, straight past the ends.

    Outside the points it follows the end slopes, so the curve and its slope stay continuous.
    This must match model/oscillator.va.
    """
    v_points = np.asarray(points, dtype=float)
    f_points = np.asarray(frequencies, dtype=float)
    if v_points.size < 2 or v_points.size != f_points.size or np.any(np.diff(v_points) <= 0):
        raise FitError(f"a band curve needs rising control points, each with a frequency, not {points}")
    slopes = curve_slopes(v_points, f_points)
    v = np.asarray(v, dtype=float)

    k = np.clip(np.searchsorted(v_points, v, side="right") - 1, 0, v_points.size - 2)
    width = v_points[k + 1] - v_points[k]
    t = (v - v_points[k]) / width
    cubic = ((2 * t ** 3 - 3 * t ** 2 + 1) * f_points[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
             + (3 * t ** 2 - 2 * t ** 3) * f_points[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])
    below = f_points[0] + slopes[0] * (v - v_points[0])
    above = f_points[-1] + slopes[-1] * (v - v_points[-1])
    return np.where(v < v_points[0], below, np.where(v > v_points[-1], above, cubic))


def band_gain(points, frequencies, v, step=1e-4):
    """d f / d vctrl of the curve (Hz/V)."""
    return float((band_frequency(points, frequencies, v + step) - band_frequency(points, frequencies, v - step))
                 / (2 * step))


@dataclass
class Blocks:
    vdd: float
    rscale: float
    cscale: float
    v_points: tuple
    frequencies: list
    pump_up: list
    pump_down: list
    reset_pulse: float
    divider_delay: float
    threshold: float = 25e-12
    cpu_s: dict = field(default_factory=dict)

    def __post_init__(self):
        count = len(self.v_points)
        if count < 2 or np.any(np.diff(np.asarray(self.v_points, dtype=float)) <= 0):
            raise FitError(f"control points {self.v_points} are not in order")
        if len(self.frequencies) != BANDS or any(row is not None and len(row) != count
                                                 for row in self.frequencies):
            raise FitError(f"the oscillator needs {count} frequencies, or none, for each of {BANDS} bands")
        if not self.bands:
            raise FitError("no band of the oscillator is measured")
        values = np.array([self.frequencies[band] for band in self.bands], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError("a band frequency is not a positive number")
        if len(self.pump_up) != CODES or len(self.pump_down) != CODES:
            raise FitError(f"the pump needs an up and a down current, or neither, for each of {CODES} codes")
        if any((up is None) != (down is None) for up, down in zip(self.pump_up, self.pump_down)):
            raise FitError("a pump code has its up current without its down current, or the reverse")
        if not self.codes:
            raise FitError("no pump code is measured")
        for name in ("reset_pulse", "divider_delay", "threshold"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0 or value > 1e-9:
                raise FitError(f"{name} of {value!r} s is not a delay of the blocks")
        if self.reset_pulse < 2e-12:
            raise FitError(f"a reset pulse of {self.reset_pulse!r} s is shorter than the PFD model allows")

    @property
    def bands(self):
        """The band codes whose curves were measured."""
        return [band for band, row in enumerate(self.frequencies) if row is not None]

    @property
    def codes(self):
        """The pump codes whose currents were measured."""
        return [code for code, current in enumerate(self.pump_up) if current is not None]

    @property
    def complete(self):
        return len(self.bands) == BANDS and len(self.codes) == CODES

    def curve(self, band):
        if not 0 <= band < BANDS or self.frequencies[band] is None:
            raise FitError(f"band {band} was not measured")
        return self.frequencies[band]

    def frequency(self, band, v):
        return float(band_frequency(self.v_points, self.curve(band), v))

    def gain(self, band, v):
        return band_gain(self.v_points, self.curve(band), v)

    def pump_current(self, code):
        """Mean of the up and down currents at a code (A)."""
        if not 0 <= code < CODES or self.pump_up[code] is None:
            raise FitError(f"pump code {code} was not measured")
        return (self.pump_up[code] + self.pump_down[code]) / 2


# oscillator

# Each point is held for RING_HOLD times a factor that follows the ring's period, which grows about
# threefold from code 0 to code 31 and by a third from mid to low control, and the frequency is
# timed over the last RING_TIMED of the hold. At ss the slowest points then hold three periods, and
# the ring reads within 0.03% of its final frequency from 0.9 periods after a change.
RING_HOLD = 0.72e-9
RING_TIMED = 0.69
RING_STEP = 3e-12
# Control and band steps take 50 ps, since with 20 ps the eight-point sweep stopped on a time step
# too small at tt and at ss.
RING_EDGE = 50e-12
CONTROL_FACTORS = (1.35, 1.0, 0.9)


def hold_factor(code, v, v_points):
    """The share of RING_HOLD that a point gets, from the code and the control's place in the window."""
    low, high = v_points[0], v_points[-1]
    control = np.interp(v, (low, (low + high) / 2, high), CONTROL_FACTORS)
    return (1 + 2.1 * code / (BANDS - 1)) * float(control)


def ring_schedule(v_points, bands=range(BANDS), hold=RING_HOLD):
    """(code, point index, start, stop) of every point. The codes go up while the control runs low to
    high and back, so vctrl never steps further than to the next point.

    hold: the hold of a point whose factor is 1. The first point also starts the ring, so it keeps
    its share of RING_HOLD.
    """
    schedule = []
    time = 0.0
    indices = range(len(v_points))
    for position, code in enumerate(bands):
        for index in (indices if position % 2 == 0 else reversed(indices)):
            unit = RING_HOLD if not schedule else hold
            length = unit * hold_factor(code, v_points[index], v_points)
            schedule.append((code, index, time, time + length))
            time += length
    return schedule


# The holds were sized for ss, where the slowest points get three periods. A faster corner would hold
# every point five to eight periods, so a short run first times the ring at the points whose period is
# longest against its factor (band 0 near the low end at tt and ff, band 31 at mid and the high end
# at ss), and the holds shrink to RING_PERIODS of that period. They never grow past RING_HOLD.
RING_PERIODS = 3.3
RING_PROBES = ((0, 0), (0, 1), (31, 4), (31, 7))


def probe_schedule(v_points, probes=RING_PROBES):
    """(code, point index, start, stop) of the probe run, each point with its whole hold."""
    schedule = []
    time = 0.0
    for code, index in probes:
        length = RING_HOLD * hold_factor(code, v_points[index], v_points)
        schedule.append((code, index, time, time + length))
        time += length
    return schedule


def ring_hold(v_points, schedule, frequencies):
    """The hold of a point whose factor is 1, from the probe run's frequency at each of its points."""
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (len(schedule),) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"the ring probe gave frequencies {frequencies} for {len(schedule)} points")
    period = max(1 / (frequency * hold_factor(code, v_points[index], v_points))
                 for (code, index, _, _), frequency in zip(schedule, values))
    return min(RING_HOLD, RING_PERIODS * period)


def ring_deck(corner, points, max_step, name="ring"):
    """One transient of the loaded ring that holds each (code, vctrl, start, stop) point in turn.

    The ring is kicked into its intended mode once and then keeps running, so each point needs only
    the few cycles that the ring takes to follow a new load or control voltage.
    """
    vdd = corner.vdd
    stop_text, stop = deck_time(points[-1][3])
    starts = [start for _, _, start, _ in points]
    lines = [f"* loaded ring, {len(points)} points of band and control", corner.includes(),
             f".include {ROOT}/spice/ring.spice",
             ".options method=trap",
             f"vsupply vdd 0 {vdd}"]
    # The sources drive through 10 ohm and vctrl holds 1 pF, because with ideal sources on the gates
    # the sweep stopped on a time step too small at a source's branch.
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code, *_ in points]
        lines += [f"vband{bit} band{bit}_source 0 pwl({_steps(levels, starts, stop)})",
                  f"rband{bit} band{bit}_source band{bit} 10"]
    lines += [f"vcontrol control_source 0 pwl({_steps([v for _, v, _, _ in points], starts, stop)})",
              "rcontrol control_source vctrl 10",
              "ccontrol vctrl 0 1p"]
    lines += ["xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring",
              *ring.tap_loads(),
              f".ic {ring.initial_pattern(vdd, -ring.INTENDED_LAG)}",
              ".control",
              f"tran {max_step:.6g} {stop_text} 0 {max_step:.6g} uic",
              f"wrdata {name}.txt v(tap_div) v(xring.n2)",
              "echo DECK-END",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def _steps(levels, starts, stop, edge=RING_EDGE):
    # A source gets corners only where its level changes, because every corner is a breakpoint and
    # the sweep once stopped on a time step too small at one where nothing changed.
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(starts[index], levels[index - 1]), (starts[index] + edge, levels[index])]
    points.append((stop, levels[-1]))
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def segment_frequencies(time, tap, later, vdd, windows, timed=RING_TIMED):
    """Frequency and node lag of each (start, stop) window, from the rising crossings in its last
    `timed` share."""
    rises = measure.crossings(time, tap, vdd / 2, "rise")
    later_rises = measure.crossings(time, later, vdd / 2, "rise")
    results = []
    for index, (start, stop) in enumerate(windows):
        inside = rises[(rises >= stop - timed * (stop - start)) & (rises <= stop)]
        if inside.size < 2:
            raise FitError(f"segment {index} holds no whole ring cycle to time")
        freq = (inside.size - 1) / (inside[-1] - inside[0])
        following = later_rises[later_rises > inside[0]]
        if following.size == 0:
            raise FitError(f"segment {index} has no edge on the second node")
        results.append((freq, ((following[0] - inside[0]) * freq) % 1.0))
    return results


def probe_ring(corner, folder, v_points):
    """The hold of a point whose factor is 1 at this corner, and the CPU time."""
    schedule = probe_schedule(v_points)
    points = [(code, v_points[index], start, stop) for code, index, start, stop in schedule]
    text, stop = ring_deck(corner, points, RING_STEP, "probe")
    run = run_deck(text, folder, "probe")
    data = read_wrdata(Path(folder) / "probe.txt", ["v(tap_div)", "v(xring.n2)"], tstop=stop)
    results = segment_frequencies(data["time"], data["v(tap_div)"], data["v(xring.n2)"], corner.vdd,
                                  [(start, stop) for *_, start, stop in schedule])
    for (code, index, _, _), (_, lag) in zip(schedule, results):
        if not ring.in_intended_mode(lag):
            raise FitError(f"the probe of band {code} at {v_points[index]:.3f} V runs in the wrong mode "
                           f"(lag {lag:.3f})")
    return ring_hold(v_points, schedule, [frequency for frequency, _ in results]), run.cpu_s


def fit_oscillator(corner, folder, bands=range(BANDS)):
    """The bands at every control point, in one run after the probe: v_points, frequencies by band
    (None where a band was not measured) and the CPU time."""
    folder = Path(folder)
    v_points = control_points(corner.vdd)
    if not list(bands):
        raise FitError("no band to measure")
    hold, probe_cpu = probe_ring(corner, folder / "probe", v_points)
    schedule = ring_schedule(v_points, bands, hold)
    points = [(code, v_points[index], start, stop) for code, index, start, stop in schedule]
    text, stop = ring_deck(corner, points, RING_STEP)
    run = run_deck(text, folder, "ring")
    frequencies = ring_frequencies(folder / "ring.txt", schedule, v_points, corner.vdd, stop)
    return v_points, frequencies, probe_cpu + run.cpu_s


def ring_frequencies(path, schedule, v_points, vdd, stop):
    """Frequencies by band at every control point from the ring deck's output, None where a band was
    not measured. stop is the deck's stop as printed."""
    data = read_wrdata(path, ["v(tap_div)", "v(xring.n2)"], tstop=stop)
    results = segment_frequencies(data["time"], data["v(tap_div)"], data["v(xring.n2)"], vdd,
                                  [(start, stop) for *_, start, stop in schedule])
    frequencies = [None] * BANDS
    for (code, index, _, _), (freq, lag) in zip(schedule, results):
        if not ring.in_intended_mode(lag):
            raise FitError(f"band {code} at {v_points[index]:.3f} V runs in the wrong mode (lag {lag:.3f})")
        if frequencies[code] is None:
            frequencies[code] = [0.0] * len(v_points)
        frequencies[code][index] = float(freq)
    return [None if row is None else tuple(row) for row in frequencies]


# pump

PUMP_PORTS = "bias_en up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd vss"
# Every code is held for PUMP_SETTLE with the pump steering up, then for PUMP_UP up and PUMP_DOWN
# down. A DC sweep over the codes loses the bias cell's solution at some codes, a unit that turns
# on needs a few nanoseconds to charge its nodes, and the down current settles slowest after the
# switches change over.
PUMP_SETTLE = 3e-9
# Code 1 follows code 0, where no leg carries current, and its up source needs far longer than 3 ns to
# charge the mirror gates at 1 uA: after 4 ns it read 6.7% low at tt against its operating point.
PUMP_FIRST_SETTLE = 20e-9
PUMP_UP = 1e-9
PUMP_DOWN = 3e-9
PUMP_AVERAGE = 0.3e-9
PUMP_EDGE = 20e-12
# Between the switch edges the currents settle slowly, so a 100 ps step reads every code within 0.13%
# of a 20 ps step (codes 4 to 63 within 0.03%) at a third of the CPU. The edges are breakpoints.
PUMP_STEP = 100e-12


def pump_schedule(codes=range(CODES)):
    """(start, stop, code, up) of every held case."""
    cases = []
    time = 0.0
    for code in codes:
        settle = PUMP_FIRST_SETTLE if code == 1 else PUMP_SETTLE
        cases.append((time, time + settle + PUMP_UP, code, True))
        cases.append((time + settle + PUMP_UP, time + settle + PUMP_UP + PUMP_DOWN, code, False))
        time += settle + PUMP_UP + PUMP_DOWN
    return cases


def pump_circuit(corner, extra="", codes=range(CODES)):
    """Bias, pump and amplifier with vctrl held at mid, every code with up on and then down on.

    The instances sit in a pll_analog wrapper under the loop's instance names. `extra` holds further
    deck lines, such as mismatch parameters. Returns the deck's lines up to .control and the stop.
    """
    vdd = corner.vdd
    cases = pump_schedule(codes)
    _, stop = deck_time(cases[-1][1])

    def wave(levels):
        points = [(0.0, levels[0])]
        for (start, _, _, _), before, after in zip(cases[1:], levels, levels[1:]):
            points += [(start, before), (start + PUMP_EDGE, after)]
        points.append((stop, levels[-1]))
        return "pwl(" + " ".join(f"{time:.6e} {vdd * level:.4g}" for time, level in points) + ")"

    lines = ["* pump currents at every code, vctrl at mid", corner.includes(merged=not extra), extra,
             f".subckt pll_analog {PUMP_PORTS}", loop.pump_blocks("up upb dn dnb").rstrip(), ".ends pll_analog",
             f"vsupply vdd 0 {vdd}", f"ven bias_en 0 {vdd}", f"vctrl vctrl 0 {vdd / 2}",
             f"vup up 0 {wave([int(up) for *_, up in cases])}",
             f"vupb upb 0 {wave([int(not up) for *_, up in cases])}",
             f"vdn dn 0 {wave([int(not up) for *_, up in cases])}",
             f"vdnb dnb 0 {wave([int(up) for *_, up in cases])}",
             *(f"vicp{bit} icp{bit} 0 {wave([(code >> bit) & 1 for _, _, code, _ in cases])}" for bit in range(6)),
             f"xpll {PUMP_PORTS.replace('vss', '0')} pll_analog"]
    return lines, stop


def pump_deck(corner, start, extra="", codes=range(CODES)):
    """The pump currents' transient, whose first point is found from `start`, an .ic line."""
    lines, stop = pump_circuit(corner, extra, codes)
    lines += [start,
              ".options method=trap",
              ".control",
              f"tran 1p {deck_time(stop)[0]} 0 {PUMP_STEP:.6g}",
              "wrdata pump.txt i(vctrl)",
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def pump_currents(time, current, codes=range(CODES)):
    """Up and down currents by code, each the mean over the end of its case (A, positive when the
    pump works), None at a code that was not measured."""
    up, down = [None] * CODES, [None] * CODES
    for _, end, code, is_up in pump_schedule(codes):
        inside = (time >= end - PUMP_AVERAGE) & (time <= end - PUMP_EDGE / 2)
        if np.count_nonzero(inside) < 2:
            raise FitError(f"no samples at the end of pump code {code}")
        mean = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        # vctrl takes the up current into its positive node; the down current leaves it
        if is_up:
            up[code] = mean
        else:
            down[code] = -mean
    if any(up[code] is None or down[code] is None for code in codes):
        raise FitError("the pump schedule does not cover every code")
    for code in codes:
        if code > 0 and (up[code] <= 0 or down[code] <= 0):
            raise FitError(f"the pump current at code {code} is zero or flows the wrong way")
    return up, down


# The nodesets of loop.ANALOG_NODESETS without the pump's own. With the source mirror at half its fins (the planted
# fault half_source_mirror) the pump's nodes of the full set left ff without a point at code 0, where
# no leg carries current, while the bias nodes alone found it.
BIAS_NODESETS = " ".join(value for value in loop.ANALOG_NODESETS.split() if not value.startswith("v(xpll.xcp."))


def pump_point(lines, folder, vdd, solve=None):
    """The first case's operating point, from the loop's nodesets, or else from those of the bias alone."""
    solve = solve or operating_point.solve
    try:
        return solve(lines, folder / "operating_point", vdd, bias="xpll.xbias",
                     start=f".nodeset {loop.ANALOG_NODESETS}")
    except SimulationError:
        return solve(lines, folder / "operating_point_bias", vdd, bias="xpll.xbias",
                     start=f".nodeset {BIAS_NODESETS}")


def fit_pump(corner, folder, extra="", codes=range(CODES)):
    """Up and down currents by code, from the operating point of the first case on."""
    if not codes:
        raise FitError("no pump code to measure")
    folder = Path(folder)
    # The sources' values at time zero are the first case, so the circuit's own operating point starts
    # the transient's. Its nodes are held there by .ic while the transient finds its first point,
    # without uic: with uic the devices' internal nodes began at 0 V and code 1 read no current at tt,
    # and a .nodeset alone lost that point at ss, 0.665 V and -40 C.
    lines, _ = pump_circuit(corner, extra, codes)
    point = pump_point(lines, folder, corner.vdd)
    text, stop = pump_deck(corner, point.ic_line({"xpll.": "xpll."}), extra, codes)
    run = run_deck(text, folder, "pump")
    data = read_wrdata(folder / "pump.txt", ["i(vctrl)"], tstop=stop)
    up, down = pump_currents(data["time"], data["i(vctrl)"], codes)
    return up, down, point.cpu_s + run.cpu_s


# PFD and lock window

# The PFD and lock window settle well within a nanosecond, so they are clocked at 1 GHz to save time.
PFD_PERIOD = 1e-9
PFD_START = 1e-9
PFD_EDGE = 20e-12
# A 3 ps step moves the reset pulse by 0.08 to 0.16 ps against 1 ps and leaves every lock window
# reading as it was, for a third of the CPU. At 5 ps one offset flipped at tt.
PFD_STEP = 3e-12
ALIGNED_CYCLES = 3
# The window is 35 to 43 ps over the corners and 30 ps at the cold crossing, so 2 ps steps from 20 to
# 56 ps on each side bracket it to within a picosecond.
WINDOW_OFFSETS = [sign * step * 2e-12 for step in range(10, 29) for sign in (-1, 1)]


def clock_pwl(rises, vdd, edge=PFD_EDGE, period=PFD_PERIOD):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def pfd_schedule(window=True):
    """Reference rises and divider offsets: aligned cycles, then the divider leading and lagging
    unless the lock window is left out."""
    offsets = [0.0] * ALIGNED_CYCLES + (WINDOW_OFFSETS if window else [])
    rises = [PFD_START + PFD_PERIOD * (cycle + 1) for cycle in range(len(offsets))]
    return rises, offsets


def pfd_deck(corner, window=True):
    """Two reference receivers from sources 200 ohm away, into the PFD and lock window, loaded by the
    pump's switch gates."""
    vdd = corner.vdd
    rises, offsets = pfd_schedule(window)
    stop_text, stop = deck_time(rises[-1] + PFD_PERIOD)
    lines = ["* PFD reset pulse and lock window threshold", corner.includes(),
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vreference reference_source 0 {clock_pwl(rises, vdd)}",
             "rreference reference_source ref_in {200*rscale}",
             f"vdivider divider_source 0 {clock_pwl([r + o for r, o in zip(rises, offsets)], vdd)}",
             "rdivider divider_source div_in {200*rscale}",
             f"venable en 0 pwl(0 0 {PFD_START:.6e} 0 {PFD_START + PFD_EDGE:.6e} {vdd})",
             "xreference ref_in ref vdd 0 ref_rx",
             "xdivider div_in div vdd 0 ref_rx",
             "xdetector ref div en 0 0 up upb dn dnb vdd 0 pfd",
             "xwindow up dn phase_ok vdd 0 lock_window",
             *(f"c{name} {name} 0 {{2f*cscale}}" for name in ("up", "upb", "dn", "dnb")),
             "cphase phase_ok 0 {0.5f*cscale}",
             ".control",
             f"tran 1p {stop_text} 0 {PFD_STEP:.6g} uic",
             "wrdata pfd.txt v(ref) v(div) v(up) v(dn) v(phase_ok)",
             "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def pulse_after(time, value, level, start, stop):
    """(rise, fall) of the first pulse that rises in [start, stop)."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise FitError(f"no pulse between {start:.4g} and {stop:.4g} s")
    falls = measure.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError(f"the pulse at {rises[0]:.4g} s never ends")
    return float(rises[0]), float(falls[0])


def window_threshold(offsets, in_lock):
    """Threshold of the lock window from (offset, phase_ok) pairs: on each side the midpoint between
    the largest offset read in lock and the smallest read out of it, then the mean of both sides."""
    sides = []
    for sign in (-1, 1):
        cases = sorted((abs(offset), ok) for offset, ok in zip(offsets, in_lock) if offset * sign > 0)
        inside = [size for size, ok in cases if ok]
        outside = [size for size, ok in cases if not ok]
        if not inside or not outside:
            raise FitError(f"the lock window reads {'all in lock' if not outside else 'all out of lock'} "
                           f"on the {'leading' if sign < 0 else 'lagging'} side")
        if max(inside) > min(outside):
            raise FitError("the lock window reads in lock past an offset that it reads out of lock")
        sides.append((max(inside) + min(outside)) / 2)
    return sum(sides) / 2


def pfd_figures(data, vdd, window=True):
    """Reset pulse (mean up and dn width with aligned inputs, s) and lock window threshold (s, None
    without the window's cycles)."""
    time = data["time"]
    level = vdd / 2
    rises, offsets = pfd_schedule(window)
    reference = measure.crossings(time, data["v(ref)"], level, "rise")
    divider = measure.crossings(time, data["v(div)"], level, "rise")
    widths, measured, in_lock = [], [], []
    for cycle, (rise, offset) in enumerate(zip(rises, offsets)):
        start, stop = rise - PFD_PERIOD / 4, rise + PFD_PERIOD / 4
        ref_edge = reference[(reference >= start) & (reference < stop)]
        div_edge = divider[(divider >= start) & (divider < stop)]
        if ref_edge.size != 1 or div_edge.size != 1:
            raise FitError(f"cycle {cycle}: the PFD pins do not show one edge each")
        first = min(ref_edge[0], div_edge[0])
        up = pulse_after(time, data["v(up)"], level, first - 20e-12, first + PFD_PERIOD / 2)
        dn = pulse_after(time, data["v(dn)"], level, first - 20e-12, first + PFD_PERIOD / 2)
        if offset == 0:
            # the first cycle after enable starts from the cleared state
            if cycle > 0:
                widths += [up[1] - up[0], dn[1] - dn[0]]
            continue
        held = data["v(phase_ok)"][np.searchsorted(time, first + PFD_PERIOD * 0.9)]
        if 0.1 * vdd < held < 0.9 * vdd:
            raise FitError(f"cycle {cycle}: phase_ok is not a logic level")
        measured.append(div_edge[0] - ref_edge[0])
        in_lock.append(bool(held > vdd / 2))
    if not widths:
        raise FitError("no aligned cycle to time the reset pulse")
    return float(np.mean(widths)), window_threshold(measured, in_lock) if window else None


def fit_pfd(corner, folder, window=True):
    text, stop = pfd_deck(corner, window)
    run = run_deck(text, folder, "pfd")
    data = read_wrdata(Path(folder) / "pfd.txt", ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(phase_ok)"],
                       tstop=stop)
    reset_pulse, threshold = pfd_figures(data, corner.vdd, window)
    return reset_pulse, threshold, run.cpu_s


# divider

DIVIDER_CLOCK = 4e9
DIVIDER_EDGES = 3


def divider_deck(corner):
    """The divider clocked at 4 GHz through 200 ohm, its output through a copy of the reference
    receiver, as in the loop."""
    vdd = corner.vdd
    period = 1 / DIVIDER_CLOCK
    stop_text, stop = deck_time((DIVIDER_EDGES + 1.5) * 16 * period)
    lines = ["* divider delay to the PFD pin", corner.includes(),
             f".include {ROOT}/spice/divider.spice",
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vclock source 0 pulse(0 {vdd} {period / 4:.6e} {PFD_EDGE:.6e} {PFD_EDGE:.6e} "
             f"{period / 2 - PFD_EDGE:.6e} {period:.6e})",
             "rsource source clk {200*rscale}",
             "xdivider clk div2 div4 div8 div16 vdd 0 divider",
             "xreceiver div16 div vdd 0 ref_rx",
             "cdiv4 div4 0 {1f*cscale}",
             "cdiv div 0 {1f*cscale}",
             ".control",
             f"tran 1p {stop_text} 0 2p uic",
             "wrdata divider.txt v(source) v(div)",
             "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def divider_delay(time, clock, divided, vdd, edges=2):
    """Mean time from the last clock rise before each of the last divider rises to that rise (s)."""
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    divider_rises = measure.crossings(time, divided, vdd / 2, "rise")
    if divider_rises.size < edges + 1:
        raise FitError(f"the divider rose {divider_rises.size} times, fewer than {edges + 1}")
    if divider_rises.size > 1:
        ratio = np.diff(divider_rises) * DIVIDER_CLOCK
        if np.any(np.abs(ratio[-edges:] - 16) > 0.5):
            raise FitError(f"the divider does not divide by 16 (periods of {np.round(ratio, 2)} clocks)")
    delays = []
    for rise in divider_rises[-edges:]:
        before = clock_rises[clock_rises < rise]
        if before.size == 0:
            raise FitError("no clock edge before a divider edge")
        delays.append(rise - before[-1])
    return float(np.mean(delays))


def fit_divider(corner, folder):
    text, stop = divider_deck(corner)
    run = run_deck(text, folder, "divider")
    data = read_wrdata(Path(folder) / "divider.txt", ["v(source)", "v(div)"], tstop=stop)
    return divider_delay(data["time"], data["v(source)"], data["v(div)"], corner.vdd), run.cpu_s


# all blocks

def measure_blocks(corner, folder, bands=None, codes=None, window=True):
    """Every block of the model at the corner, each from its own deck.

    bands: band codes at which the ring is measured, every band when None.
    codes: pump codes at which the pump is measured, every code when None.
    window: False leaves out the PFD deck's lock window cycles, so the Blocks keeps its default
    threshold. The reset pulse comes from the aligned cycles, which run first either way.
    A run restricted to one band and one code costs a small share of the whole ring and pump sweeps.
    Each point and code keeps the hold of the whole sweep, but starts from another history, so the
    figures can differ slightly from the whole sweep's. The first point, which starts the ring, keeps
    its whole hold as in any sweep. The Blocks holds None at the bands and codes that were not
    measured. It serves model.loop_model.fixed_run at a measured band and code, while calibrate
    refuses it, because the logic visits other bands and codes.

    For example, measure_blocks(corner, folder, bands=[14], codes=[21]) measures band 14 at every
    control point and pump code 21 alone, with the PFD, lock window and divider as always.
    """
    folder = Path(folder)
    bands = range(BANDS) if bands is None else sorted(set(bands))
    codes = range(CODES) if codes is None else sorted(set(codes))
    if any(not 0 <= band < BANDS for band in bands) or any(not 0 <= code < CODES for code in codes):
        raise FitError(f"bands {list(bands)} or pump codes {list(codes)} are out of range")
    # longest first, the others on idle cores
    oscillator, pump, pfd, divider = pool.run_all([partial(fit_oscillator, corner, folder / "ring", bands),
                                                   partial(fit_pump, corner, folder / "pump", codes=codes),
                                                   partial(fit_pfd, corner, folder / "pfd", window),
                                                   partial(fit_divider, corner, folder / "divider")])
    v_points, frequencies, ring_cpu = oscillator
    pump_up, pump_down, pump_cpu = pump
    reset_pulse, threshold, pfd_cpu = pfd
    delay, divider_cpu = divider
    measured = {} if threshold is None else {"threshold": threshold}
    return Blocks(corner.vdd, corner.rscale, corner.cscale, v_points, frequencies, pump_up, pump_down,
                  reset_pulse, delay, **measured,
                  cpu_s={"ring": ring_cpu, "pump": pump_cpu, "pfd": pfd_cpu, "divider": divider_cpu})


# pump over mismatch seeds

PUMP_CELLS = [("xpll.xbias", "bias"), ("xpll.xcp", "cp"), ("xpll.xcp_amp", "cp_amp")]


def pump_wrapper():
    return f".subckt pll_analog {PUMP_PORTS}\n{loop.pump_blocks('up upb dn dnb').rstrip()}\n.ends pll_analog"


def pump_op_circuit(corner, code, up):
    """The pump at one code and switch state, vctrl at mid, as deck lines up to .control."""
    vdd = corner.vdd
    return ["* pump current at one code over mismatch seeds", corner.includes(), pump_wrapper(),
            f"vsupply vdd 0 {vdd}", f"ven bias_en 0 {vdd}", f"vctrl vctrl 0 {vdd / 2}",
            f"vup up 0 {vdd * up}", f"vupb upb 0 {vdd * (not up)}",
            f"vdn dn 0 {vdd * (not up)}", f"vdnb dnb 0 {vdd * up}",
            *(f"vicp{bit} icp{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6)),
            f"xpll {PUMP_PORTS.replace('vss', '0')} pll_analog"]


def case_currents(points, up):
    """Pump current of each case's operating point, positive when the pump works."""
    currents = {}
    for tag, point in points.items():
        if "vctrl" not in point.currents:
            raise FitError(f"{tag}: the operating point printed no pump current")
        # vctrl takes the up current into its positive node; the down current leaves it
        currents[tag] = point.currents["vctrl"] * (1 if up else -1)
    return currents


def pump_seeds(corner, folder, code, seeds):
    """Up and down current at one code for each mismatch seed: {seed: (up, down)} and the CPU time.

    Each switch state first gets its nominal operating point, which then starts every seed. The up
    state starts from the loop's nodesets and the down state from the up state's operating point,
    because at ss, 0.665 V and -40 °C the loop's nodesets alone left the bias mirror without current
    at the start of the down state's search.
    """
    from pllsim import mismatch
    folder = Path(folder)
    texts = [corner.netlist.read_text(), pump_wrapper()]
    paths = mismatch.paths(texts, PUMP_CELLS)
    start = f".nodeset {loop.ANALOG_NODESETS}"
    currents = {seed: [None, None] for seed in seeds}
    cpu = 0.0
    for index, (name, up) in enumerate((("up", True), ("down", False))):
        circuit = pump_op_circuit(corner, code, up)
        nominal = operating_point.solve(circuit, folder / f"{name}_nominal", corner.vdd, bias="xpll.xbias",
                                        start=start, name="nominal")
        cpu += nominal.cpu_s
        start = nominal.nodeset_line()
        cases = [(f"seed{seed:02d}", mismatch.alter_lines(paths, seed)) for seed in seeds]
        points = operating_point.solve(circuit, folder / name, corner.vdd, bias="xpll.xbias", start=start,
                                       limits=operating_point.SEEDS, cases=cases, name="seeds")
        cpu += next(iter(points.values())).cpu_s
        mismatch.check_readback((folder / name / "seeds.log").read_text(), paths, list(seeds))
        results = case_currents(points, up)
        for seed in seeds:
            current = results[f"seed{seed:02d}"]
            if current <= 0:
                raise FitError(f"seed {seed}: the {name} current at code {code} is zero or flows the wrong way")
            currents[seed][index] = current
    return {seed: tuple(pair) for seed, pair in currents.items()}, len(paths), cpu
