"""The closed transistor loop: deck, reference timing and the figures taken from it."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, operating_point, ring, trim
from .spice import SimulationError, deck_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
FREF = 250e6
PERIOD = 1 / FREF
N = 16
TARGET = FREF * N
EDGE = 20e-12
SOURCE_OHMS = 200
STEP = 1e-12
PRESET_CYCLES = 4
PHASE_STEP = 100e-12
WINDOW_CYCLES = 20

# the short transistor runs, in reference cycles after the release
RUN_CYCLES = 25
LOCK_PRESET_CYCLES = 2
OFFSET = 20e-12
OFFSET_CYCLES = 5
CORRECTION_SHARE = 0.1
TRANSISTOR_STEP = 3e-12

# the settling run, long enough for the step to settle within a picosecond
SETTLING_STOP = 1e-6
SETTLING_STEP = 50e-12
# (method, largest step) of the repeats after a stop on a short step, in turn. The stops so far
# followed the method more than the step, and a run at 5 ps costs three at 50 ps.
SETTLING_REPEATS = (("gear", 50e-12), ("trap", 20e-12), ("trap", 5e-12))
# ohms from every node to ground in the settling run
SETTLING_RSHUNT = 1e12
SETTLING_FINE_CYCLES = 30
# short-step windows of the settling run around the rising (before, after) and falling reference edges
SETTLING_RISE_WINDOW = (150e-12, 400e-12)
SETTLING_FALL_WINDOW = (150e-12, 150e-12)

SIGNALS = ["v(xpll.vctrl)", "v(xpll.c1)", "v(xpll.ref)", "v(xpll.div)", "v(clk_out)", "v(phase_ok)",
           "i(vsupply)"]
SETTLING_SIGNALS = ["v(xpll.vctrl)", "v(xpll.c1)", "v(xpll.ref)", "v(xpll.div)", "v(phase_ok)"]


@dataclass
class Calibration:
    band: int
    icp: int
    gain: float
    projected: float
    vstart: float
    points: list = field(default_factory=list)
    trim: object = None
    rstep: int = 0

    @property
    def slope(self):
        """Gain of the secant through the last two points, the one that placed vstart."""
        (v_a, f_a), (v_b, f_b) = sorted(self.points[-2:])
        return (f_b - f_a) / (v_b - v_a) if v_b - v_a > 1e-4 else self.gain


@dataclass
class Setting:
    band: int
    icp: int
    stop: float
    step: float = STEP
    pace: object = None
    method: str = "trap"
    rstep: int = 0


def probe_currents(corner, folder, code=trim.PROBE_CODE):
    """Up and down currents of the transistor pump at the trim's probe code with vctrl at mid (A), and
    the CPU time. The down state starts from the up state's solved point."""
    # model.blocks_fit imports this module, so its deck is taken here
    from model.blocks_fit import case_currents, pump_op_circuit
    folder = Path(folder)
    start = f".nodeset {ANALOG_NODESETS}"
    currents = {}
    cpu = 0.0
    for name, up in (("up", True), ("down", False)):
        point = operating_point.solve(pump_op_circuit(corner, code, up), folder / name, corner.vdd,
                                      bias="xpll.xbias", start=start, name="probe")
        cpu += point.cpu_s
        currents.update(case_currents({name: point}, up))
        start = point.nodeset_line()
    for name, current in currents.items():
        if current <= 0:
            raise SimulationError(f"the pump's {name} current at code {code} is zero or flows the wrong way")
    return currents["up"], currents["down"], cpu


def calibrate(corner, folder):
    """Band, pump code and start voltage as calibration sets them, on the loaded ring.

    The band nearest the target at mid, the ring's frequency at mid - 0.05 V and mid + 0.05 V, and the
    code that pllsim.trim finds from the gain counts and the loop gain count. The count takes the ring
    as the straight line through those two points, the transistor pump's up and down currents at the
    probe code and the filter at the corner. The lock voltage is calibration's projection from the two
    gain points refined by two secant steps. A frequency error left at the start decays only with
    R C1 (175 ns at tt), far slower than the phase step, so the loop must start within about 0.01% of
    the target.
    """
    folder = Path(folder)
    vdd = corner.vdd
    mid = vdd / 2
    band, _, cpu = ring.pick_band(corner, folder, TARGET, step=ring.SEARCH_STEP)
    f_low, seconds = ring.frequency(corner, folder, band, mid - trim.GAIN_STEP, "gain_low")
    cpu += seconds
    f_high, seconds = ring.frequency(corner, folder, band, mid + trim.GAIN_STEP, "gain_high")
    cpu += seconds
    gain = (f_high - f_low) / (2 * trim.GAIN_STEP)
    if gain <= 0:
        raise SimulationError(f"band {band} does not speed up with vctrl")

    up, down, seconds = probe_currents(corner, folder / "probe")
    cpu += seconds

    def secant(vctrl):
        return f_low + gain * (np.asarray(vctrl, dtype=float) - (mid - trim.GAIN_STEP))

    try:
        chosen, _ = trim.predict(secant, up, down, vdd, corner.rscale, corner.cscale)
    except trim.TrimError as error:
        raise SimulationError(f"the trim fails on band {band}: {error}") from error

    low, _, high = ring.window(vdd)
    projected = mid + 0.1 * (TARGET - (f_low + f_high) / 2) / (f_high - f_low)
    points = [(mid - 0.05, f_low), (mid + 0.05, f_high)]
    vstart = projected
    for step in range(2):
        f_start, seconds = ring.frequency(corner, folder, band, vstart, f"start_{step}")
        cpu += seconds
        points.append((vstart, f_start))
        (v_a, f_a), (v_b, f_b) = sorted(points[-2:], key=lambda point: point[0])
        slope = (f_b - f_a) / (v_b - v_a) if v_b - v_a > 1e-4 else gain
        vstart = float(np.clip(vstart + (TARGET - f_start) / slope, low, high))
    return Calibration(band, chosen.code, gain, projected, vstart, points, chosen, chosen.step), cpu


@dataclass
class Pace:
    """Where the settling run must take short steps: the start, a window (before, after) around each
    rising and each falling reference edge, and the spacing of the flat points in them, finer from
    fine_from on."""
    rise: tuple
    fall: tuple
    spacing: float
    fine_spacing: float
    fine_from: float = np.inf
    start: float = 1e-9

    def windows(self, edges):
        """(start, stop) of every window, rising edges first."""
        rises = np.asarray(edges, dtype=float)
        falls = rises + PERIOD / 2
        return np.concatenate([[[0.0, self.start]],
                               np.column_stack([rises - self.rise[0], rises + self.rise[1]]),
                               np.column_stack([falls - self.fall[0], falls + self.fall[1]])])

    def marks(self, edges):
        # the first nanosecond, in which the device charges that the initial state leaves out settle
        marks = [np.arange(self.fine_spacing, self.start, self.fine_spacing)]
        for edge in edges:
            spacing = self.fine_spacing if edge >= self.fine_from else self.spacing
            for centre, (before, after) in ((edge, self.rise), (edge + PERIOD / 2, self.fall)):
                offsets = np.arange(-before, after, spacing)
                # a mark next to a ramp corner would only add steps
                offsets = offsets[np.abs(np.abs(offsets) - EDGE / 2) > spacing / 4]
                marks.append(centre + offsets)
        return np.concatenate(marks)


def reference_pwl(vdd, edges, stop, pace=None):
    """A 50% reference with 20 ps edges whose rising edges fall at the given times.

    With a Pace, flat points are added in windows around every edge. They change nothing in the
    waveform, but ngspice stops at each corner of a PWL source and goes on with a short step, which is
    how the settling run keeps its steps short where the PFD switches and long elsewhere.
    """
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        for time, value in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)):
            if points[-1][0] < time < stop:
                points.append((time, value))
    if pace is not None:
        times, values = np.array(points).T
        marks = pace.marks(edges)
        marks = marks[(marks > 0) & (marks < stop)]
        points = sorted(points + list(zip(marks, np.interp(marks, times, values))))
    return " ".join(f"{time:.9e} {value:.4g}" for time, value in points)


def settling_pace(stop):
    """Short steps from 150 ps before to 400 ps after every rising edge of the reference source and
    150 ps either side of every falling edge, where the receivers, PFD, pump and lock window switch
    (the lock window's sampling ends about 190 ps after the edge at tt). Steps stay under 5 ps there,
    and under 2 ps over the first nanosecond and the last 30 cycles, which hold the figures. The
    windows reach 100 ps past the lock window's sampling because trap at 50 ps stopped at ss 332 ps
    after a rising edge, where the steps grew again."""
    return Pace(SETTLING_RISE_WINDOW, SETTLING_FALL_WINDOW, 12e-12, 5e-12,
                stop - SETTLING_FINE_CYCLES * PERIOD)


def outside(times, windows):
    """The times that fall in none of the windows."""
    times = np.asarray(times, dtype=float)
    inside = np.zeros(times.size, dtype=bool)
    for start, stop in windows:
        inside |= (times >= start) & (times <= stop)
    return times[~inside]


def logic_source(name, node, level, vdd, at=None, falls=False):
    """A control input from the logic: a DC level, or one 20 ps edge at `at`, through 200 ohm."""
    start, end = (vdd, 0.0) if falls else (0.0, vdd)
    if at is None:
        wave = f"dc {level * vdd}"
    else:
        wave = f"pwl(0 {start} {at} {start} {at + EDGE} {end})"
    return f"v{name} {name}_drive 0 {wave}\nr{name} {name}_drive {node} {SOURCE_OHMS}"


ANALOG_PORTS = "bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd vss"
IDLE_SWITCHES = "vss vdd vss vdd"


def pump_blocks(switches):
    """Bias, pump and amplifier under the top level's instance names, the pump's switches on `switches`."""
    return ("xbias bias_en nbias pbias vdd vss bias\n"
            f"xcp {switches} icp0 icp1 icp2 icp3 icp4 icp5 vctrl dummy nbias pbias vdd vss cp\n"
            "xcp_amp vctrl dummy nbias vdd vss cp_amp\n")


def analog_subckt(more=""):
    """pll_analog: the pump blocks with their switches idle, and any further instances."""
    return f"\n.subckt pll_analog {ANALOG_PORTS}\n{pump_blocks(IDLE_SWITCHES)}{more}.ends pll_analog\n"


# the filter at trim step 0, its bits on vss
ANALOG = analog_subckt("xfilter vctrl c1 vss vss vss vdd vss loop_filter\nxpreset vctrl c1 vss vss vss vdd vss vctrl_preset\n")

# The whole loop has no operating point that ngspice can find, because the divider's and PFD's
# dynamic nodes have no DC path, so its bias and pump nodes start from that of the analog blocks.
# These nodesets serve only to find that point with nominal devices, and sit near it at every corner:
# with pbias at the 0.48 V of the undegenerated mirror, the pump's point at code 0 failed at ff.
ANALOG_NODESETS = ("v(xpll.nbias)=0.23 v(xpll.pbias)=0.4 v(xpll.xbias.enb)=0 v(xpll.xbias.kick)=0 "
                   "v(xpll.xcp.pref)=0.41 v(xpll.xcp.nref)=0.3 v(xpll.xcp.nleg)=0.3")


def analog_circuit(corner, icp, vstart, analog=ANALOG, merged=False):
    """Deck lines of the analog blocks under xpll with the pump off and vctrl forced to its start, on
    the cells as drawn or with their parallel transistors merged (pllsim.netlist)."""
    vdd = corner.vdd
    lines = ["* analog operating point", corner.includes(merged=merged), analog,
             f"vsupply vdd 0 {vdd}", f"ven bias_en 0 {vdd}", f"vstart vctrl 0 {vstart}"]
    lines += [f"vicp{bit} icp{bit} 0 {((icp >> bit) & 1) * vdd}" for bit in range(6)]
    lines.append("xpll bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pll_analog")
    return lines


def analog_operating_point(corner, icp, vstart, folder, analog=ANALOG, needed=("xpll.c1", "xpll.nbias"),
                           merged=False):
    """Node voltages under xpll of bias, pump, filter and preset with the pump off and vctrl at its start.

    vctrl is forced by a source in this deck alone, since with the preset open the filter has no DC path.
    `analog` may hold another pll_analog with the same ports and instance names, and `needed` the
    nodes that it must print. The point is judged by the bias cell's figures.
    """
    point = operating_point.solve(analog_circuit(corner, icp, vstart, analog, merged), folder, corner.vdd,
                                  bias="xpll.xbias", start=f".nodeset {ANALOG_NODESETS}", name="analog_op")
    voltages = point.renamed({"xpll.": "xpll."})
    voltages["xpll.vctrl"] = vstart
    missing = [name for name in needed if name not in voltages]
    if missing:
        raise SimulationError(f"the analog operating point printed no voltage for {', '.join(missing)}")
    return voltages


def deck(corner, setting, edges, release, tag, start, oscillator=None):
    """The loop deck: the whole top level on transistors, or with `oscillator` in place of ring and divider."""
    vdd = corner.vdd
    icp_bits = [(setting.icp >> bit) & 1 for bit in range(6)]
    lines = [f"* closed loop, {tag}", corner.includes(merged=True)]
    if oscillator is None:
        lines += [f".include {ROOT}/spice/ring.spice", f".include {ROOT}/spice/divider.spice",
                  f".include {ROOT}/spice/pll.spice"]
    else:
        lines += [f".include {ROOT}/spice/oscillator_fit.spice", settling_top(oscillator)]
    lines += [f"vsupply vdd 0 {vdd}",
              f"vref ref_drive 0 pwl({reference_pwl(vdd, edges, setting.stop, setting.pace)})",
              f"rref ref_drive ref_in {SOURCE_OHMS}"]
    if oscillator is None:
        for bit in range(5):
            lines.append(logic_source(f"band{bit}", f"band{bit}", (setting.band >> bit) & 1, vdd))
    for bit, value in enumerate(icp_bits):
        lines.append(logic_source(f"icp{bit}", f"icp{bit}", value, vdd))
    for bit in range(3):
        lines.append(logic_source(f"rstep{bit}", f"rstep{bit}", (setting.rstep >> bit) & 1, vdd))
    lines += [logic_source("bias_en", "bias_en", 1, vdd),
              logic_source("hold_low", "hold_low", 0, vdd),
              logic_source("hold_high", "hold_high", 0, vdd),
              logic_source("hold_mid", "hold_mid", 0, vdd),
              logic_source("pump_en", "pump_en", 0, vdd, at=release),
              logic_source("force_up", "force_up", 0, vdd),
              logic_source("force_dn", "force_dn", 0, vdd),
              "cphase phase_ok 0 1f"]
    if oscillator is None:
        lines += ["cload clk_out 0 50f",
                  "cdiv4 div4 0 1f",
                  "xpll ref_in clk_out div4 phase_ok band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5",
                  "+ rstep0 rstep1 rstep2 bias_en pump_en force_up force_dn hold_low hold_mid hold_high vdd 0 pll"]
    else:
        lines += [f"xpll {SETTLING_PORTS.replace('vss', '0')} pll_settling"]
    lines.append(".ic " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()))
    if oscillator is None:
        lines.append(".ic " + ring_kick(vdd))
    signals = SIGNALS if oscillator is None else SETTLING_SIGNALS
    # On the whole transistor loop KLU gave the sparse solver's edges to 1e-5 ps in 22% less CPU (10 ns
    # of the lock run at tt); on the settling run it saved nothing, and at ss it stopped on a short step
    # too. The settling run keeps 1 TOhm from every node to ground (at most 0.7 pA a node, against the
    # 20 uA pump), which once carried the ff deck past such a stop.
    solver = " klu" if oscillator is None else f" rshunt={SETTLING_RSHUNT:g}"
    lines += [f".options method={setting.method}{solver}",
              ".control",
              f"tran {setting.step} {deck_time(setting.stop)[0]} 0 {setting.step} uic",
              f"wrdata {tag}.txt " + " ".join(signals),
              "echo DECK-END",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_kick(vdd):
    """Start the ring in its intended mode; its mid-rail point would otherwise hold in simulation."""
    return ring.initial_pattern(vdd, -ring.INTENDED_LAG, prefix="xpll.")


def run(corner, setting, edges, release, folder, tag, start, oscillator=None):
    result = run_deck(deck(corner, setting, edges, release, tag, start, oscillator), folder, tag)
    signals = SIGNALS if oscillator is None else SETTLING_SIGNALS
    data = read_wrdata(Path(folder) / f"{tag}.txt", signals, tstop=deck_time(setting.stop)[1])
    return data, result


# settling run: the top level with the ring and divider fitted

SETTLING_PORTS = ("ref_in phase_ok icp0 icp1 icp2 icp3 icp4 icp5 rstep0 rstep1 rstep2 bias_en pump_en force_up "
                  "force_dn hold_low hold_mid hold_high vdd vss")
REPLACED = ("xring", "xdivider", "xbuffer")


@dataclass
class RingFit:
    """Loaded ring frequency at one band against vctrl: f0 + f1 x + f2 x^2, x = vctrl - centre."""
    centre: float
    coefficients: tuple

    def frequency(self, vctrl):
        f0, f1, f2 = self.coefficients
        x = np.asarray(vctrl, dtype=float) - self.centre
        return f0 + f1 * x + f2 * x * x

    def slope(self, vctrl):
        _, f1, f2 = self.coefficients
        return f1 + 2 * f2 * (vctrl - self.centre)

    def voltage(self, freq):
        """The control voltage on the rising branch at which the fit gives freq."""
        f0, f1, f2 = self.coefficients
        discriminant = f1 * f1 + 4 * f2 * (freq - f0)
        if discriminant <= 0:
            raise measure.MeasureError(f"the ring fit never reaches {freq / 1e9:.6g} GHz on its rising branch")
        return self.centre + 2 * (freq - f0) / (f1 + np.sqrt(discriminant))


def nearest_points(points, vctrl, count=4):
    """The count ring points nearest a control voltage."""
    return sorted(points, key=lambda point: abs(point[0] - vctrl))[:count]


def fit_ring(points, centre):
    """Quadratic fit of (vctrl, frequency) points, with the worst residual as a share of the frequency."""
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"ring points are not numeric: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise measure.MeasureError("ring points must be (vctrl, frequency) pairs")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise measure.MeasureError("ring points hold a frequency that is not positive and finite")
    if np.unique(np.round(table[:, 0], 6)).size < 3:
        raise measure.MeasureError(f"{np.unique(np.round(table[:, 0], 6)).size} distinct control voltages, "
                                   "fewer than the 3 of a quadratic fit")
    f2, f1, f0 = np.polyfit(table[:, 0] - centre, table[:, 1], 2)
    fit = RingFit(float(centre), (float(f0), float(f1), float(f2)))
    low, high = table[:, 0].min(), table[:, 0].max()
    if min(fit.slope(low), fit.slope(high)) <= 0:
        raise measure.MeasureError("the fitted ring does not speed up with vctrl over its points")
    residual = float(np.max(np.abs(fit.frequency(table[:, 0]) / table[:, 1] - 1)))
    return fit, residual


@dataclass
class Oscillator:
    fit: RingFit
    delay: float
    rise: float

    def divider_edges(self, vctrl, cycles):
        """When div16 rises in the first cycles with vctrl held, for probes where the steps are short."""
        return [(N * cycle + TARGET * self.delay) / float(self.fit.frequency(vctrl)) for cycle in range(cycles + 1)]

    def parameters(self):
        """Instance parameters of oscillator_fit. sharp sets the 10-90% rise of the tanh edge."""
        f0, f1, f2 = self.fit.coefficients
        sharp = 2 * np.arctanh(0.8) / (2 * np.pi * FREF * self.rise)
        return (f"target={TARGET:.10g} centre={self.fit.centre:.8g} f0={f0:.10g} f1={f1:.8g} f2={f2:.8g} "
                f"delay={self.delay:.6g} sharp={sharp:.6g}")


def settling_top(oscillator):
    """pll_settling: the top level of spice/pll.spice with the fitted oscillator in place of ring, divider
    and output buffer, so every other block is the same instance line."""
    text = (ROOT / "spice" / "pll.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "pll":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("*") and keyword not in REPLACED:
            body.append(line)
    if not body or not any(line.split()[0].lower() == "xpfd" for line in body):
        raise SimulationError("spice/pll.spice holds no pll subcircuit with a PFD")
    body.append(f"xoscillator vctrl div16 vdd vss oscillator_fit {oscillator.parameters()}")
    return "\n".join([f".subckt pll_settling {SETTLING_PORTS}", *body, ".ends pll_settling"])


DIVIDER_SIGNALS = ["v(clk)", "v(div16)"]


def divider_deck(corner, freq, stop):
    vdd = corner.vdd
    period = 1 / freq
    return "\n".join([
        f"* divider timing at {freq / 1e9:.6g} GHz", corner.includes(merged=True),
        f".include {ROOT}/spice/divider.spice",
        f"vsupply vdd 0 {vdd}",
        f"vclock clock_drive 0 pulse(0 {vdd} {period / 4:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        f"rclock clock_drive clk {SOURCE_OHMS}",
        "xdivider clk div2 div4 div8 div16 vdd 0 divider",
        "xdiv_rx div16 div vdd 0 ref_rx",
        "cdiv4 div4 0 1f",
        ".control",
        f"tran {STEP} {deck_time(stop)[0]} 0 {STEP} uic",
        "wrdata divider.txt " + " ".join(DIVIDER_SIGNALS),
        "echo DECK-END", ".endc", ".end"]) + "\n"


def divider_timing(corner, folder, freq):
    """Delay from a clock rise at the divider's input to div16's rise, and div16's 10-90% rise time,
    on the transistor divider loaded by its receiver copy. Returns (delay, rise, cpu)."""
    _, stop = deck_time(3.5 * N / freq)
    result = run_deck(divider_deck(corner, freq, stop), folder, "divider")
    data = read_wrdata(Path(folder) / "divider.txt", DIVIDER_SIGNALS, tstop=stop)
    delay, rise = clock_to_output(data["time"], data["v(clk)"], data["v(div16)"], corner.vdd, 1.5 * N / freq)
    return delay, rise, result.cpu_s


def clock_to_output(time, clock, output, vdd, after):
    """Mean delay from the last clock rise before each output rise after `after`, and the output's
    10-90% rise time at its last edge."""
    clocks = measure.crossings(time, clock, vdd / 2, "rise")
    outputs = measure.crossings(time, output, vdd / 2, "rise")
    outputs = outputs[outputs > after]
    if outputs.size < 1:
        raise measure.MeasureError(f"the divider output has no rising edge after {after:g} s")
    before = np.searchsorted(clocks, outputs) - 1
    if np.any(before < 0):
        raise measure.MeasureError("a divider output edge has no clock edge before it")
    delay = float(np.mean(outputs - clocks[before]))
    low = measure.crossings(time, output, 0.1 * vdd, "rise")
    high = measure.crossings(time, output, 0.9 * vdd, "rise")
    last = outputs[-1]
    low = low[low <= last]
    high = high[high >= last]
    if low.size == 0 or high.size == 0:
        raise measure.MeasureError("the last divider edge does not span 10% to 90% of vdd")
    return delay, float(high[0] - low[-1])


# alignment and reference timing

@dataclass
class Alignment:
    divider: np.ndarray
    reference_delay: float
    frequency: float
    vctrl: float
    jumps: dict

    def anchor(self, cycles):
        """The first divider edge at the PFD pin after cycles - 1/2 reference periods."""
        later = self.divider[self.divider > (cycles - 0.5) * PERIOD]
        if later.size == 0:
            raise SimulationError(f"no divider edge after {cycles - 0.5} reference periods in the alignment run")
        return float(later[0])


ALIGN_STOP = (PRESET_CYCLES + 0.75) * PERIOD
PROBE_EDGES = [2e-9 + cycle * PERIOD for cycle in range(PRESET_CYCLES + 1)]
FILTER_NODES = ("xpll.vctrl", "xpll.c1")

# The filter nodes move by a fraction of a millivolt in the first 100 ps from their initial values,
# as the device charges that the initial state leaves out settle. Each run repeats the same move.
JUMP_TIME = 0.5e-9


def align(corner, setting, folder, start, oscillator=None, stop=ALIGN_STOP, probes=PROBE_EDGES):
    """Pump off and vctrl held by the filter: where the divider's edges reach the PFD pin, how long the
    reference takes from its source to the other pin, the ring's frequency over the last two cycles
    and vctrl meanwhile, and how far the filter nodes moved at the start. Returns (alignment, run)."""
    setting = Setting(setting.band, setting.icp, stop, setting.step, setting.pace, setting.method, setting.rstep)
    edges = [edge for edge in probes if edge < stop - PERIOD / 4]
    data, result = run(corner, setting, edges, 10.0, folder, "align", start, oscillator)
    vdd = corner.vdd
    time = data["time"]
    divider = rising_edges(data, "v(xpll.div)", vdd)
    reference = rising_edges(data, "v(xpll.ref)", vdd)
    delay = reference_delay(edges, reference)
    last = stop - 2 * PERIOD
    if oscillator is None:
        output = rising_edges(data, "v(clk_out)", vdd)
        frequency = measure.frequency(output[output > last])
    else:
        frequency = N * measure.frequency(divider[divider > last - PERIOD])
    inside = time >= last
    vctrl = float(np.trapezoid(data["v(xpll.vctrl)"][inside], time[inside]) / (time[-1] - time[inside][0]))
    after = np.searchsorted(time, JUMP_TIME)
    jumps = {node: float(data[f"v({node})"][after] - start[node]) for node in FILTER_NODES}
    return Alignment(divider, delay, frequency, vctrl, jumps), result


def lock_start(operating_point, alignment, slope):
    """Initial filter voltages that bring the ring in the loop to the target once the start has moved
    them: one more secant step from the alignment run's frequency and vctrl. Returns (start, voltage)."""
    voltage = alignment.vctrl + (TARGET - alignment.frequency) / slope
    start = dict(operating_point)
    for node in FILTER_NODES:
        start[node] = voltage - alignment.jumps[node]
    return start, voltage


def reference_delay(source_edges, pin_edges):
    """Median delay from the last three source edges to the reference pin's edges that follow them."""
    source = np.asarray(source_edges[-3:], dtype=float)
    pin = np.asarray(pin_edges, dtype=float)
    following = np.searchsorted(pin, source)
    if np.any(following >= pin.size):
        raise SimulationError("a reference edge did not reach the PFD pin")
    delays = pin[following] - source
    if np.any(delays > PERIOD / 4):
        raise SimulationError("the reference reached the PFD pin over a quarter period late")
    return float(np.median(delays))


def reference_edges(anchor, preset_cycles, stop, step=0.0, offset=0.0, offset_cycle=None):
    """Source edges that reach the PFD pin on the divider edge at anchor (and preset_cycles before it),
    then step later from the next cycle on, and offset later again from cycle offset_cycle on."""
    edges = [anchor - cycle * PERIOD for cycle in range(preset_cycles, -1, -1)]
    cycle = 1
    while anchor + cycle * PERIOD < stop:
        late = step + (offset if offset_cycle is not None and cycle >= offset_cycle else 0.0)
        edges.append(anchor + cycle * PERIOD + late)
        cycle += 1
    return [edge for edge in edges if EDGE < edge < stop]


# figures

def cycle_counts(output_edges, reference_edges):
    """Output rising edges in each reference cycle.

    The cycle boundaries are the reference edges moved by one common shift that puts them half an
    output period from the output edges, so an output edge that falls on a reference edge is not
    counted twice or lost.
    """
    output = measure._edge_times(output_edges, "output edges", minimum=2)
    reference = measure._edge_times(reference_edges, "reference edges", minimum=2)
    period = float(np.median(np.diff(output)))
    before = np.searchsorted(output, reference) - 1
    if np.any(before < 0) or reference[-1] + period > output[-1]:
        raise measure.MeasureError("the output edges do not cover the reference cycles")
    angle = 2 * np.pi * (reference - output[before]) / period
    phase = float(np.angle(np.mean(np.exp(1j * angle)))) % (2 * np.pi) / (2 * np.pi) * period
    boundaries = reference - phase + period / 2
    return np.diff(np.searchsorted(output, boundaries)).astype(int)


def worst_count(counts, ratio=N):
    """The count farthest from the ratio."""
    counts = np.asarray(counts, dtype=int)
    if counts.size == 0:
        raise measure.MeasureError("no reference cycle to count")
    return int(counts[np.argmax(np.abs(counts - ratio))])


def correction(errors, offset):
    """How far the divider-minus-reference error moved the way of a reference offset, from the first
    edge after the offset to the last (positive when the loop follows the reference)."""
    errors = measure._vector(errors, "edge errors", minimum=2)
    offset = measure._number(offset, "offset")
    if offset == 0:
        raise measure.MeasureError("a zero offset asks for no correction")
    return float((errors[-1] - errors[0]) * np.sign(offset))


def error_difference(first, second):
    """Largest difference of two per-cycle phase-error records of the same cycles."""
    first = measure._vector(first, "first errors")
    second = measure._vector(second, "second errors")
    if first.size != second.size:
        raise measure.MeasureError(f"{first.size} cycles against {second.size}")
    return float(np.max(np.abs(first - second)))


def model_error_pct(model, transistors, step=PHASE_STEP):
    """Largest per-cycle difference of the model's phase error from the transistors', as a share of the step."""
    step = measure._number(step, "phase step")
    if step == 0:
        raise measure.MeasureError("the phase step is zero")
    return error_difference(model, transistors) / abs(step) * 100


def rising_edges(data, name, vdd):
    time = data["time"]
    return measure.crossings(time, data[name], vdd / 2, "rise")


def nearest_errors(reference, divider):
    """Nearest divider edge minus each reference edge, for plots: it may be a cycle away while the loop slips."""
    index = np.searchsorted(divider, reference)
    before = divider[np.clip(index - 1, 0, len(divider) - 1)] - reference
    after = divider[np.clip(index, 0, len(divider) - 1)] - reference
    return np.where(np.abs(after) < np.abs(before), after, before)


def last_window(reference, release, run):
    """Reference edges after the release, and the start and end of the last WINDOW_CYCLES cycles."""
    reference = reference[reference > release]
    if reference.size < WINDOW_CYCLES + 1:
        raise SimulationError(f"the {run} run holds {reference.size} reference edges after the release")
    return reference, reference[-WINDOW_CYCLES - 1], reference[-1]


def largest_step(time):
    """The longest interval between the time points that the simulator accepted. ngspice may write
    a breakpoint twice, so a repeated time is allowed."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise SimulationError("the time points are too few or out of order")
    return float(np.max(np.diff(time)))


def least_level(time, value, start, stop):
    """Lowest value of a trace between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.min(value[inside]))
