"""The behavioural loop in ngspice: Verilog-A oscillator, behavioural blocks and pll_ctrl in d_cosim."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pllsim import loop as transistor_loop
from pllsim import measure
from pllsim.spice import deck_time, read_wrdata, run_deck
from pllsim.trim import filter_values

from .blocks_fit import Blocks

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "model" / "blocks"
OSCILLATOR = ROOT / "model" / "oscillator.va"
WRAPPER = ROOT / "model" / "pll_ctrl_cosim.sv"
RTL = ROOT / "rtl"

FREF = 250e6
PERIOD = 1 / FREF
N = 16
EDGE = 20e-12
# the largest miss of fixed_run's aligned divider edge that it leaves for a second run
ALIGN_TOLERANCE = 0.1e-12
RELEASE = 10e-9
# Calibration takes about 752 reference cycles up to acquisition (bias 16, preset 32, band search 120,
# neighbour 24, gain counts 2 x 84, probe preset 16, loop gain 352 and a few to capture, trim 16), and
# acquisition times out after 384 more, so the logic has decided by about 1136 cycles (4.54 us).
CALIBRATION_STOP = RELEASE + 5.0e-6
MAX_STEP = 40e-12
# control points of model/oscillator.va
OSCILLATOR_POINTS = 8

# d_cosim vectors, most significant bit first
CONTROL = ["clk_ref", "rst_n", "div4", "phase_ok"]
STATUS = (["band4", "band3", "band2", "band1", "band0", "icp5", "icp4", "icp3", "icp2", "icp1", "icp0",
           "rstep2", "rstep1", "rstep0", "bias_en", "pump_en", "hold_low", "hold_mid", "hold_high", "force_up", "force_dn",
           "locked", "loss", "cal_error", "busy"])


class ModelError(RuntimeError):
    pass


# tools

def compile_oscillator(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "oscillator.osdi"
    _tool(["openvaf", str(OSCILLATOR), "-o", str(target)], folder, "openvaf")
    if not target.is_file():
        raise ModelError(f"openvaf wrote no {target}")
    return target


def compile_controller(folder, sources=None):
    """pll_ctrl and the d_cosim wrapper, compiled by Icarus into folder/pll_ctrl.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if sources is None:
        sources = sorted(RTL.glob("*.sv"))
        if not any(path.name == "pll_ctrl.sv" for path in sources):
            raise ModelError(f"no pll_ctrl.sv in {RTL}")
    target = folder / "pll_ctrl.vvp"
    _tool(["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", str(target), str(WRAPPER),
           *map(str, sources)], folder, "iverilog")
    return target


def _tool(command, folder, name):
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name} failed ({result.returncode}): {(result.stdout + result.stderr).strip()[-2000:]}")


# deck

def oscillator_card(blocks, offset=0.0, phase_start=0.0):
    """The oscillator's model card. A band that was not measured keeps the model's default curve, so
    the runs must never select it."""
    if len(blocks.v_points) != OSCILLATOR_POINTS:
        raise ModelError(f"the oscillator model takes {OSCILLATOR_POINTS} control points, "
                         f"not {len(blocks.v_points)}")
    values = [f"vdd={blocks.vdd:.6g}",
              " ".join(f"v_{index}={v:.9g}" for index, v in enumerate(blocks.v_points)),
              f"offset={offset:.9g}", f"divider_delay={blocks.divider_delay:.6g}",
              f"phase_start={phase_start:.12g}"]
    for code in blocks.bands:
        values.append(" ".join(f"f_{index}_{code}={freq:.9g}" for index, freq in enumerate(blocks.frequencies[code])))
    return ".model model_oscillator pll_oscillator\n" + "\n".join(f"+ {value}" for value in values)


def pump_functions(blocks):
    lines = []
    for name, table in (("pump_up", blocks.pump_up), ("pump_down", blocks.pump_down)):
        measured = [(code, current) for code, current in enumerate(table) if current is not None]
        if len(measured) == 1:
            # pwl needs two points; a single code holds its current either side
            code, current = measured[0]
            measured = [(code - 0.5, current), (code + 0.5, current)]
        pairs = ", ".join(f"{code:g}, {current:.6g}" for code, current in measured)
        lines.append(f".func {name}(code) {{pwl(code, {pairs})}}")
    return "\n".join(lines)


def analog_lines(blocks, offset=0.0, phase_start=0.0):
    """The loop around the logic's nets: band0..4, icp0..5, rstep0..2, pump_en, force_up, force_dn and the three
    holds."""
    vdd = blocks.vdd
    return [
        f".param rscale={blocks.rscale:.6g} cscale={blocks.cscale:.6g}",
        ".options method=trap",
        *(f".include {BLOCKS / name}.spice" for name in
          ("model_pfd", "model_lock_window", "model_pump", "model_loop_filter", "model_preset")),
        pump_functions(blocks),
        f"vsupply vdd 0 {vdd:.6g}",
        "nosc vctrl band0 band1 band2 band3 band4 div4 div16 phase model_oscillator",
        oscillator_card(blocks, offset, phase_start),
        f"xpfd ref div16 pump_en force_up force_dn up dn vdd 0 model_pfd reset_pulse={blocks.reset_pulse:.6g}",
        f"xlock up dn phase_ok vdd 0 model_lock_window threshold={blocks.threshold:.6g}",
        "xpump up dn icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 model_pump",
        "xfilter vctrl c1 rstep0 rstep1 rstep2 vdd 0 model_loop_filter",
        "xpreset vctrl c1 hold_low hold_mid hold_high vdd 0 model_preset",
    ]


def calibration_deck(blocks, osdi, vvp, stop=CALIBRATION_STOP):
    vdd = blocks.vdd
    digital_in = " ".join(f"d_{name}" for name in CONTROL)
    digital_out = " ".join(f"d_{name}" for name in STATUS)
    analog_in = "ref reset div4 phase_ok"
    lines = [
        "* behavioural PLL from reset, pll_ctrl in d_cosim",
        *analog_lines(blocks),
        f"vref ref 0 pulse(0 {vdd:.6g} {PERIOD / 4 - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"vreset reset 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd:.6g})",
        f"aadc [{analog_in}] [{digital_in}] model_adc",
        f".model model_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p",
        f"actrl [{digital_in}] [{digital_out}] model_ctrl",
        f'.model model_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"adac [{digital_out}] [{' '.join(STATUS)}] model_dac",
        f".model model_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef=0 t_rise=20p t_fall=20p",
        ".control",
        f"pre_osdi {osdi}",
        f"tran 1p {deck_time(stop)[0]} 0 {MAX_STEP:.6g}",
        f"eprvcd {digital_out} > status.vcd",
        "wrdata calibration.txt v(vctrl) v(c1)",
        "echo DECK-END",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# status from the d_cosim outputs

def read_vcd(path):
    """Value changes of one-bit signals in a VCD file: {name: [(time_s, '0' | '1' | 'x' | 'z')]}."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no VCD file at {path}")
    names = {}
    changes = {}
    scale = None
    time = None
    in_header = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if in_header:
            if words[0] == "$timescale":
                scale = _timescale(" ".join(words[1:-1]) if words[-1] == "$end" else " ".join(words[1:]))
            elif words[0] == "$var":
                if len(words) < 6 or words[2] != "1":
                    raise ModelError(f"{path}:{number}: not a one-bit $var line")
                names[words[3]] = words[4]
                changes[words[4]] = []
            elif words[0] == "$enddefinitions":
                in_header = False
            continue
        if words[0] in ("$dumpvars", "$end"):
            if time is None:
                time = 0.0
            continue
        if words[0].startswith("#"):
            try:
                time = int(words[0][1:]) * scale
            except (TypeError, ValueError) as error:
                raise ModelError(f"{path}:{number}: bad time {words[0]!r}") from error
            continue
        value, code = words[0][0].lower(), words[0][1:]
        if value not in "01xz" or code not in names or time is None:
            raise ModelError(f"{path}:{number}: cannot read {line!r}")
        changes[names[code]].append((time, value))
    if scale is None or in_header or not names:
        raise ModelError(f"{path} has no complete VCD header")
    return changes


def _timescale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = text.replace(" ", "")
    digits = text.rstrip("abcdefghijklmnopqrstuvwxyz")
    unit = text[len(digits):]
    if unit not in units or digits not in ("1", "10", "100"):
        raise ModelError(f"unknown VCD timescale {text!r}")
    return int(digits) * units[unit]


def value_at(changes, name, time):
    """The value of a signal just after `time`."""
    if name not in changes:
        raise ModelError(f"the status dump has no signal {name}")
    value = None
    for when, state in changes[name]:
        if when <= time:
            value = state
    if value is None:
        raise ModelError(f"{name} has no value at {time:.4g} s")
    return value


def first_rise(changes, name, after=0.0):
    if name not in changes:
        raise ModelError(f"the status dump has no signal {name}")
    for when, state in changes[name]:
        if when > after and state == "1":
            return when
    return None


def word_at(changes, names, time):
    """Bits listed most significant first, read as an unsigned number; an unknown bit fails."""
    word = 0
    for name in names:
        bit = value_at(changes, name, time)
        if bit not in "01":
            raise ModelError(f"{name} is unknown ({bit}) at {time:.4g} s")
        word = 2 * word + int(bit)
    return word


def check_cosim(log):
    """A logic whose ports do not match leaves d_cosim running with none, and ngspice only warns."""
    for line in log.splitlines():
        if "co-simulator" in line or "Unable to open input file" in line:
            raise ModelError(f"d_cosim did not start pll_ctrl: {line.strip()}")


# runs

@dataclass
class Calibration:
    """Where the logic left the loop. lock_time and lock_vctrl are None, and failure says why, where
    locked never rose or cal_error did; band, icp and rstep are then the codes at the end of the run."""
    lock_time: float | None
    band: int
    icp: int
    lock_vctrl: float | None
    cpu_s: float
    failure: str = ""
    rstep: int = 0


def lock_outcome(changes, stop):
    """The first rise of locked after the reset release, or None and the reason. A rise of cal_error
    counts as no lock, before or after locked."""
    error = first_rise(changes, "cal_error", RELEASE)
    locked = first_rise(changes, "locked", RELEASE)
    if error is not None:
        return None, f"cal_error rose at {error * 1e6:.4g} us"
    if locked is None:
        return None, f"locked never rose within {(stop - RELEASE) * 1e6:.3g} us of the reset release"
    return locked, ""


def calibrate(blocks, folder, vvp=None, stop=CALIBRATION_STOP):
    """Run the model from reset release to locked with the logic deciding every step."""
    folder = Path(folder)
    if not blocks.complete:
        raise ModelError("calibration needs every band and pump code measured")
    vvp = compile_controller(folder) if vvp is None else Path(vvp)
    # ngspice can hang when d_cosim is given a file that vvp cannot open
    if not vvp.is_file():
        raise ModelError(f"no compiled logic at {vvp}")
    osdi = compile_oscillator(folder)
    result = run_deck(calibration_deck(blocks, osdi, vvp, stop), folder, "calibration")
    check_cosim(result.log)
    changes = {name.removeprefix("d_"): values for name, values in read_vcd(folder / "status.vcd").items()}
    if not any(changes[name] and changes[name][-1][0] > 0 for name in ("busy", "bias_en", "hold_mid")):
        raise ModelError("d_cosim never reported a change of pll_ctrl's outputs")

    locked, failure = lock_outcome(changes, stop)
    if locked is None:
        return Calibration(None, word_at(changes, STATUS[0:5], stop), word_at(changes, STATUS[5:11], stop), None,
                           result.cpu_s, failure, word_at(changes, STATUS[11:14], stop))
    for name in STATUS:
        if value_at(changes, name, locked) not in "01":
            raise ModelError(f"{name} is unknown when locked rises")

    band = word_at(changes, STATUS[0:5], locked)
    icp = word_at(changes, STATUS[5:11], locked)
    rstep = word_at(changes, STATUS[11:14], locked)
    data = read_wrdata(folder / "calibration.txt", ["v(vctrl)"], tstop=deck_time(stop)[1])
    time = data["time"]
    window = (time >= locked - 8 * PERIOD) & (time <= locked)
    if np.count_nonzero(window) < 2:
        raise ModelError("too few samples of vctrl before lock")
    lock_vctrl = float(np.trapezoid(data["v(vctrl)"][window], time[window]) / (time[window][-1] - time[window][0]))
    return Calibration(locked - RELEASE, band, icp, lock_vctrl, result.cpu_s, rstep=rstep)


def fixed_run(blocks, folder, band, icp, vctrl_start, c1_start, reference_edges, release, stop,
              first_divider_edge, frequency_hz=None, offset_hz=0.0, max_step=1e-12, rstep=0):
    """Repeat a run of the loop at a fixed band and pump code, as the loop bench runs its transistors.

    blocks: the Blocks fitted at the corner (model.blocks_fit.measure_blocks), which may be restricted
        to this band and pump code.
    band, icp: band code (0 to 31) and pump code (1 to 63), held for the whole run.
    vctrl_start, c1_start: filter node voltages at t = 0 (V); the preset stays open.
    reference_edges: rising-edge times of the reference at the PFD pin (s), each a 20 ps ramp.
    release: time at which pump_en rises (s); the pump is off before it.
    stop: end of the run (s).
    first_divider_edge: time at which a divider edge must cross vdd/2 at the PFD (s); the edges before
        it follow the model's own frequency.
    frequency_hz: the oscillator frequency at vctrl_start, as measured on transistors. When given, it
        replaces offset_hz with the difference from the band's fit.
    offset_hz: frequency offset added to the fit (Hz).
    max_step: the largest time step (s).
    rstep: the filter resistor's step (0 to 7), held for the whole run.

    Returns (divider_edges, reference_edges, cpu_s): rising vdd/2 crossings of the divider and the
    reference at the PFD pins, as arrays of seconds, and the CPU time of the run.
    """
    folder = Path(folder)
    if not 0 <= band <= 31 or not 1 <= icp <= 63 or not 0 <= rstep <= 7:
        raise ModelError(f"band {band}, pump code {icp} or resistor step {rstep} is out of range")
    if band not in blocks.bands or icp not in blocks.codes:
        raise ModelError(f"band {band} or pump code {icp} was not measured")
    if not 0 < first_divider_edge < stop or not 0 < release < stop:
        raise ModelError("the aligned divider edge and the release must fall inside the run")
    if frequency_hz is not None:
        offset_hz = frequency_hz - blocks.frequency(band, vctrl_start)
    f_start = blocks.frequency(band, vctrl_start) + offset_hz
    if f_start <= 0:
        raise ModelError(f"the oscillator would start at {f_start:.4g} Hz")

    # phase at t = 0 that puts a delayed-phase multiple of 16 on the aligned divider edge
    phase_start = -f_start * (first_divider_edge - blocks.divider_delay)
    osdi = compile_oscillator(folder)
    edges = [edge for edge in reference_edges if edge > EDGE]

    # Where the filter nodes start apart, vctrl settles towards C1 after t = 0 and the ring runs off
    # f_start meanwhile, so the first run's edge misses its time. The pump is off before the release,
    # so a second run with the phase moved by that miss lands the edge.
    divider, reference, cpu = _fixed_deck(blocks, folder, osdi, band, icp, rstep, vctrl_start, c1_start, edges,
                                          release, stop, offset_hz, phase_start, max_step)
    miss, local = _alignment_miss(divider, first_divider_edge, f_start)
    if abs(miss) > ALIGN_TOLERANCE:
        divider, reference, seconds = _fixed_deck(blocks, folder, osdi, band, icp, rstep, vctrl_start, c1_start,
                                                  edges, release, stop, offset_hz, phase_start + local * miss,
                                                  max_step)
        cpu += seconds
        miss, _ = _alignment_miss(divider, first_divider_edge, f_start)
        if abs(miss) > 10 * ALIGN_TOLERANCE:
            raise ModelError(f"the aligned divider edge still misses its time by {miss * 1e12:.3g} ps")
    return divider, reference, cpu


def _alignment_miss(divider, target, f_start):
    """The nearest divider edge less its target time, and the ring's frequency over the cycle before it."""
    if divider.size == 0:
        raise ModelError("the model's divider never rose")
    nearest = int(np.argmin(np.abs(divider - target)))
    local = N / (divider[nearest] - divider[nearest - 1]) if nearest > 0 else f_start
    return float(divider[nearest] - target), float(local)


def _fixed_deck(blocks, folder, osdi, band, icp, rstep, vctrl_start, c1_start, edges, release, stop, offset_hz,
                phase_start, max_step):
    vdd = blocks.vdd
    lines = [
        "* behavioural PLL at a fixed band and pump code",
        *analog_lines(blocks, offset_hz, float(np.mod(phase_start, N))),
        f"vref ref 0 pwl({transistor_loop.reference_pwl(vdd, edges, stop)})",
        *(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.6g}" for bit in range(5)),
        *(f"vicp{bit} icp{bit} 0 {vdd * ((icp >> bit) & 1):.6g}" for bit in range(6)),
        *(f"vrstep{bit} rstep{bit} 0 {vdd * ((rstep >> bit) & 1):.6g}" for bit in range(3)),
        f"vpump_en pump_en 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {vdd:.6g})",
        "vhold_low hold_low 0 0", "vhold_mid hold_mid 0 0", "vhold_high hold_high 0 0",
        "vforce_up force_up 0 0", "vforce_dn force_dn 0 0",
        f".ic v(vctrl)={vctrl_start:.9g} v(c1)={c1_start:.9g}",
        ".control",
        f"pre_osdi {osdi}",
        f"tran 1p {deck_time(stop)[0]} 0 {max_step:.6g}",
        "wrdata fixed.txt v(ref) v(div16) v(vctrl)",
        "echo DECK-END",
        ".endc",
        ".end",
    ]
    result = run_deck("\n".join(lines) + "\n", folder, "fixed")
    data = read_wrdata(folder / "fixed.txt", ["v(ref)", "v(div16)", "v(vctrl)"], tstop=deck_time(stop)[1])
    time = data["time"]
    divider = measure.crossings(time, data["v(div16)"], vdd / 2, "rise")
    reference = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    return divider, reference, result.cpu_s


# linear loop at the calibrated point

def loop_current(up, down):
    """The pump's small-signal gain in lock: the weaker side's current.

    With unequal currents the loop settles at a static offset where the weaker side's pulse is the
    wider, so a small phase error moves only the width that the weaker side drives.
    """
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ModelError(f"pump currents of {up!r} A up and {down!r} A down")
    return min(up, down)


def mismatch_offset(reset_pulse, up, down):
    """Static phase offset that unequal pump currents give in lock, in seconds (positive).

    Both sides conduct for the reset pulse, and the weaker side's pulse must be longer by the
    offset for the charge of a cycle to be zero: offset = reset_pulse x (stronger / weaker - 1).
    """
    weaker = loop_current(up, down)
    if not np.isfinite(reset_pulse) or reset_pulse <= 0:
        raise ModelError(f"a reset pulse of {reset_pulse!r} s")
    return float(reset_pulse * (max(up, down) / weaker - 1))


def linear_loop(blocks, band, icp, vlock, rstep=0):
    """LinearLoop with the band's gain at the lock voltage, the weaker pump side's current at the code and
    the filter resistor at its step.

    The filter values must match model/blocks/model_loop_filter.spice and the loop_filter cell.
    """
    from .linear_loop import LinearLoop
    gain = blocks.gain(band, vlock)
    if gain <= 0:
        raise ModelError(f"band {band} does not speed up with vctrl at {vlock:.3f} V")
    # refuses a code that was not measured
    blocks.pump_current(icp)
    current = loop_current(blocks.pump_up[icp], blocks.pump_down[icp])
    resistor, c1, c2 = filter_values(blocks.rscale, blocks.cscale, rstep)
    return LinearLoop(gain, current, resistor, c1, c2, n=N, fref=FREF)
