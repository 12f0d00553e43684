"""The closed transistor loop: deck, reference timing and the figures taken from it."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ring
from .spice import SimulationError, read_wrdata, run_deck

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

# The trim holds code times gain at 40 uA times 4 GHz/V, the product that the filter is scaled for.
NOMINAL_ICP_UA = 40
NOMINAL_KVCO = 4e9
SIGNALS = ["v(xpll.vctrl)", "v(xpll.ref)", "v(xpll.div)", "v(clk_out)", "v(phase_ok)", "i(vsupply)"]


@dataclass
class Calibration:
    band: int
    icp: int
    gain: float
    projected: float
    vstart: float


@dataclass
class Setting:
    band: int
    icp: int
    stop: float


def calibrate(corner, folder):
    """Band, pump code and start voltage as calibration sets them, on the loaded ring.

    The band nearest the target at mid, the gain between mid - 0.05 V and mid + 0.05 V, the code
    that holds code times gain, and the lock voltage: calibration's projection from the two gain
    points refined by two secant steps. A frequency error left at the start decays only with R C1
    (175 ns at tt), far slower than the phase step, so the loop must start within about 0.01% of
    the target.
    """
    vdd = corner.vdd
    mid = vdd / 2
    band, _, cpu = ring.pick_band(corner, folder, TARGET)
    f_low, seconds = ring.frequency(corner, folder, band, mid - 0.05, "gain_low")
    cpu += seconds
    f_high, seconds = ring.frequency(corner, folder, band, mid + 0.05, "gain_high")
    cpu += seconds
    gain = (f_high - f_low) / 0.1
    if gain <= 0:
        raise SimulationError(f"band {band} does not speed up with vctrl")
    icp = int(np.clip(round(NOMINAL_ICP_UA * NOMINAL_KVCO / gain), 1, 63))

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
    return Calibration(band, icp, gain, projected, vstart), cpu


def reference_pwl(vdd, edges, stop):
    """A 50% reference with 20 ps edges whose rising edges fall at the given times."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + PERIOD / 2
        for time, value in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)):
            if points[-1][0] < time < stop:
                points.append((time, value))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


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


ANALOG = analog_subckt("xfilter vctrl c1 vss loop_filter\nxpreset vctrl c1 vss vss vss vdd vss vctrl_preset\n")

# The bias and pump nodes of the loop start from this operating point. The whole loop has none
# that ngspice can find, because the divider's and PFD's dynamic nodes have no DC path.
ANALOG_NODESETS = ("v(xpll.nbias)=0.22 v(xpll.pbias)=0.48 v(xpll.xbias.enb)=0 v(xpll.xbias.kick)=0 "
                   "v(xpll.xcp.pref)=0.4 v(xpll.xcp.nref)=0.27")
OP_LINE = re.compile(r"^\s*(xpll\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def analog_operating_point(corner, icp, vstart, folder, analog=ANALOG, needed=("xpll.c1", "xpll.nbias")):
    """Node voltages of bias, pump, filter and preset with the pump off and vctrl at its start.

    vctrl is forced by a source in this deck alone, since with the preset open the filter has no DC path.
    `analog` may hold another pll_analog with the same ports and instance names, and `needed` the
    nodes that it must print.
    """
    vdd = corner.vdd
    icp_levels = " ".join(str(((icp >> bit) & 1) * vdd) for bit in range(6))
    lines = [f"* analog operating point", corner.includes(), analog,
             f"vsupply vdd 0 {vdd}", f"ven bias_en 0 {vdd}", f"vstart vctrl 0 {vstart}"]
    for bit, level in enumerate(icp_levels.split()):
        lines.append(f"vicp{bit} icp{bit} 0 {level}")
    lines += ["xpll bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pll_analog",
              f".nodeset {ANALOG_NODESETS}",
              ".control", "op", "print all", "echo DECK-END", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", folder, "analog_op")
    voltages = {name.lower(): float(value) for name, value in OP_LINE.findall(result.log)}
    voltages["xpll.vctrl"] = vstart
    missing = [name for name in needed if name not in voltages]
    if missing:
        raise SimulationError(f"the analog operating point printed no voltage for {', '.join(missing)}")
    return voltages


def deck(corner, setting, edges, release, tag, start):
    vdd = corner.vdd
    band_bits = [(setting.band >> bit) & 1 for bit in range(5)]
    icp_bits = [(setting.icp >> bit) & 1 for bit in range(6)]
    lines = [f"* closed loop on transistors, {tag}", corner.includes(),
             f".include {ROOT}/spice/ring.spice", f".include {ROOT}/spice/divider.spice",
             f".include {ROOT}/spice/pll.spice",
             f"vsupply vdd 0 {vdd}",
             f"vref ref_drive 0 pwl({reference_pwl(vdd, edges, setting.stop)})",
             f"rref ref_drive ref_in {SOURCE_OHMS}"]
    for bit, value in enumerate(band_bits):
        lines.append(logic_source(f"band{bit}", f"band{bit}", value, vdd))
    for bit, value in enumerate(icp_bits):
        lines.append(logic_source(f"icp{bit}", f"icp{bit}", value, vdd))
    lines += [logic_source("bias_en", "bias_en", 1, vdd),
              logic_source("hold_low", "hold_low", 0, vdd),
              logic_source("hold_high", "hold_high", 0, vdd),
              logic_source("hold_mid", "hold_mid", 0, vdd),
              logic_source("pump_en", "pump_en", 0, vdd, at=release),
              "cload clk_out 0 50f",
              "cdiv4 div4 0 1f",
              "cphase phase_ok 0 1f",
              "xpll ref_in clk_out div4 phase_ok band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5",
              "+ bias_en pump_en hold_low hold_mid hold_high vdd 0 pll",
              ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()),
              ".ic " + ring_kick(vdd),
              ".control",
              f"tran {STEP} {setting.stop} 0 {STEP} uic",
              f"wrdata {tag}.txt " + " ".join(SIGNALS),
              "echo DECK-END",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_kick(vdd):
    """Start the ring in its intended mode; its mid-rail point would otherwise hold in simulation."""
    return ring.initial_pattern(vdd, -ring.INTENDED_LAG, prefix="xpll.")


def run(corner, setting, edges, release, folder, tag, start):
    result = run_deck(deck(corner, setting, edges, release, tag, start), folder, tag)
    data = read_wrdata(Path(folder) / f"{tag}.txt", SIGNALS, tstop=setting.stop)
    return data, result


def rising_edges(data, name, vdd):
    time = data["time"]
    return measure.crossings(time, data[name], vdd / 2, "rise")


def largest_step(time):
    """The longest interval between the time points that the simulator accepted."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SimulationError("the time points are too few or out of order")
    return float(np.max(np.diff(time)))


def least_level(time, value, start, stop):
    """Lowest value of a trace between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return float(np.min(value[inside]))
