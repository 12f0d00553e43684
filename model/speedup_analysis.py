#!/usr/bin/env python3
"""FFNSD over NSD ring frequency predicted by the square-law, step-input analysis, for our stage.

Usage: python3 model/speedup_analysis.py [--folder build/speedup_analysis]
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllsim import ring  # noqa: E402
from pllsim.corner import report  # noqa: E402
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

STAGE = ROOT / "cells" / "ffnsd_stage.sch"
DEVICES = ("Nmn", "Nmp", "Nmf", "Nfv")
MODELS = "/asap7/models/ngspice/7nm_TT.pm"
VDD = 0.7
TEMP = 25
SWEEP_STEP = 0.005
LINEAR_VDS = 0.05


class AnalysisError(ValueError):
    pass


@dataclass
class Device:
    model: str
    nfin: int
    nf: int


@dataclass
class Stage:
    """The stage in the analysis' terms, with currents relative to Mn's at full gate drive."""
    x_n: float
    x_p: float
    p_over_n: float
    f_over_n: float

    def __post_init__(self):
        for name in ("x_n", "x_p"):
            if not 0 < getattr(self, name) < 0.5:
                raise AnalysisError(f"{name} must lie between 0 and 0.5, not {getattr(self, name)!r}")
        if not self.p_over_n > 0:
            raise AnalysisError(f"p_over_n must be positive, not {self.p_over_n!r}")
        if not self.f_over_n >= 0:
            raise AnalysisError(f"f_over_n must be zero or more, not {self.f_over_n!r}")


# schematic

def stage_devices(path=STAGE):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no stage schematic at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"C \{devices/[np]fet\.sym\}.*\{(.*)\}\s*$", line)
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        name = fields.get("name")
        if name not in DEVICES:
            continue
        try:
            found[name] = Device(fields["model"], int(fields["nfin"]), int(fields["nf"]))
        except (KeyError, ValueError) as error:
            raise AnalysisError(f"{path}: device {name} has no usable size ({error})") from error
        if found[name].nfin < 1 or found[name].nf < 1:
            raise AnalysisError(f"{path}: device {name} has no fins")
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise AnalysisError(f"{path} has no {', '.join(missing)}")
    return found


# single-device DC deck

def instance(name, drain, gate, source, bulk, device):
    fins = f"{device.nfin} * {device.nf}"
    return (f"{name} {drain} {gate} {source} {bulk} {device.model} l=20n nfin={device.nfin} nf={device.nf} "
            f"asej='{fins} * 7.3e-16' adej='{fins} * 7.3e-16' psej='{fins} * 5.4e-8' pdej='{fins} * 5.4e-8'")


def dc_deck(devices, pdk_root):
    sweep = f"0 {VDD} {SWEEP_STEP}"
    return "\n".join([
        "* FFNSD stage devices one at a time, tt",
        f".include {pdk_root}{MODELS}",
        f".temp {TEMP}",
        f"vsupply vdd 0 {VDD}",
        f"vgn gn 0 {VDD}",
        f"vdn dn 0 {LINEAR_VDS}",
        instance("Nmn", "dn", "gn", "0", "0", devices["Nmn"]),
        "vgp gp 0 0",
        f"vdp dp 0 {VDD - LINEAR_VDS}",
        instance("Nmp", "dp", "gp", "vdd", "vdd", devices["Nmp"]),
        f"vgf gf 0 {VDD}",
        f"vdf df 0 {VDD}",
        "vcontrol vctrl 0 0",
        instance("Nmf", "df", "gf", "foot", "0", devices["Nmf"]),
        instance("Nfv", "foot", "vctrl", "0", "0", devices["Nfv"]),
        ".control",
        f"dc vgn {sweep}",
        "wrdata n_linear.txt i(vdn)",
        f"alter vdn dc={VDD}",
        f"dc vgn {sweep}",
        "wrdata n_saturated.txt i(vdn)",
        f"dc vgp {sweep}",
        "wrdata p_linear.txt i(vdp)",
        "alter vdp dc=0",
        f"dc vgp {sweep}",
        "wrdata p_saturated.txt i(vdp)",
        f"dc vcontrol {sweep}",
        "wrdata stack.txt i(vdf)",
        "echo DECK-END",
        ".endc",
        ".end"]) + "\n"


def curve(path, column):
    data = read_wrdata(path, [column])
    sweep = data[next(iter(data))]
    if sweep.size < 10 or np.any(np.diff(sweep) <= 0):
        raise SimulationError(f"{path} is not a rising DC sweep")
    return sweep, np.abs(data[column.lower()])


def threshold(gate, current, vds):
    """Extrapolated threshold at the peak of gm, at small drain voltage."""
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if peak in (0, gate.size - 1) or gm[peak] <= 0:
        raise AnalysisError("the linear transfer curve has no gm peak inside the sweep")
    return gate[peak] - current[peak] / gm[peak] - vds / 2


def measure_devices(folder):
    folder = Path(folder)
    gate_n, linear_n = curve(folder / "n_linear.txt", "i(vdn)")
    _, saturated_n = curve(folder / "n_saturated.txt", "i(vdn)")
    # the pfet gate sweeps up from 0, so its gate drive falls along the sweep
    gate_p, linear_p = curve(folder / "p_linear.txt", "i(vdp)")
    _, saturated_p = curve(folder / "p_saturated.txt", "i(vdp)")
    control, stack = curve(folder / "stack.txt", "i(vdf)")
    drive_n = saturated_n[-1]
    drive_p = saturated_p[0]
    if not (drive_n > 0 and drive_p > 0 and drive_n > saturated_n[0] and drive_p > saturated_p[-1]):
        raise AnalysisError("a device does not turn on over its sweep")
    return {
        "vth_n": threshold(gate_n, linear_n, LINEAR_VDS),
        "vth_p": threshold(VDD - gate_p[::-1], linear_p[::-1], LINEAR_VDS),
        "drive_n": drive_n,
        "drive_p": drive_p,
        "control": control,
        "stack": stack,
    }


def stage_at(figures, vctrl):
    lowest, highest = figures["control"][0], figures["control"][-1]
    if not lowest <= vctrl <= highest:
        raise AnalysisError(f"vctrl {vctrl} V lies outside the swept {lowest} to {highest} V")
    stack = float(np.interp(vctrl, figures["control"], figures["stack"]))
    return Stage(figures["vth_n"] / VDD, figures["vth_p"] / VDD, figures["drive_p"] / figures["drive_n"],
                 stack / figures["drive_n"])


# analysis

# Voltages are in units of vdd, currents in units of Mn's saturation current and times in units of
# C vdd over that current, so only the ratios of the stage enter. Every device is a square-law device
# whose gate steps to the full rail, and Mf on its footer is one such device of the stack's current.

def square_law(current, overdrive, vds):
    """Drain current of a square-law device at full gate drive, with saturation current `current`."""
    vds = max(vds, 0.0)
    if vds >= overdrive:
        return current
    return current * (2 * overdrive * vds - vds * vds) / overdrive ** 2


def pull_time(start, end, current, overdrive):
    """Time for a device to take its drain-source voltage from start down to end, alone."""
    if end >= start:
        return 0.0
    if current <= 0:
        raise AnalysisError("a device without current never completes the edge")
    time = max(0.0, start - max(overdrive, end)) / current
    high = min(start, overdrive)
    if end < high:
        ratio = high * (2 * overdrive - end) / (end * (2 * overdrive - high))
        time += overdrive * math.log(ratio) / (2 * current)
    return time


def pulled_to(start, time, current, overdrive):
    """Drain-source voltage of a device that has pulled alone for `time` from start."""
    if current <= 0 or time <= 0:
        return start
    saturated = max(0.0, start - overdrive) / current
    if time <= saturated:
        return start - current * time
    high = min(start, overdrive)
    ratio = high / (2 * overdrive - high) * math.exp(-2 * current * (time - saturated) / overdrive)
    return 2 * overdrive * ratio / (1 + ratio)


def precharge(stage, skew):
    """Output after the early pull-up fights Mn, which is still on, for the skew time.

    Returns the level at t = 0 and, if the output crossed mid-rail already, the time of that
    crossing (negative, from Mn's input edge).
    """
    overdrive_n, overdrive_p = 1 - stage.x_n, 1 - stage.x_p

    def slope(_, level):
        return [square_law(stage.p_over_n, overdrive_p, 1 - level[0]) - square_law(1.0, overdrive_n, level[0])]

    def middle(_, level):
        return level[0] - 0.5
    middle.terminal = True
    middle.direction = 1

    if skew <= 0:
        return 0.0, None
    run = solve_ivp(slope, (0.0, skew), [0.0], events=middle, rtol=1e-10, atol=1e-12, max_step=skew / 50)
    if not run.success:
        raise AnalysisError(f"the precharge integration failed: {run.message}")
    if run.t_events[0].size:
        return 0.5, run.t_events[0][0] - skew
    return float(run.y[0, -1]), None


def rise_delay(stage, skew, printed=False):
    """Mid-rail to mid-rail delay of a rising output, from Mn's input edge."""
    level, early = precharge(stage, skew)
    if early is not None:
        return early
    overdrive_p = 1 - stage.x_p
    if printed:
        # the closed form written for the rise after t = 0, with Mp's resistance, the device that conducts
        if level >= 0.75:
            raise AnalysisError("the closed form has no rising delay for a precharge past 3/4 of vdd")
        return overdrive_p / (2 * stage.p_over_n) * math.log(3 - 4 * level)
    return pull_time(1 - level, 0.5, stage.p_over_n, overdrive_p)


def fall_delay(stage, skew, feed_forward, printed=False):
    """Mid-rail to mid-rail delay of a falling output, from Mn's input edge."""
    overdrive = 1 - stage.x_n
    if not feed_forward:
        return pull_time(1.0, 0.5, 1.0, overdrive)
    # Mf pulls alone before t = 0, because Mp shares its gate and is already off.
    current = stage.f_over_n
    if current > 0:
        alone = pull_time(1.0, 0.5, current, overdrive)
        if alone <= skew:
            return alone - skew
    level = pulled_to(1.0, skew, current, overdrive)
    if printed:
        # the closed form written for the fall after t = 0, its resistance read as Mn and Mf in parallel
        drop = 1 - level
        if drop >= 0.75:
            raise AnalysisError("the closed form has no falling delay for a drop past 3/4 of vdd")
        return overdrive / (2 * (1 + current)) * math.log(3 - 4 * drop)
    return pull_time(level, 0.5, 1.0 + current, overdrive)


def skew_time(stage, feed_forward, printed=False):
    """The ring's tNSD, which is two stage delays, found so that it equals a fall plus a rise."""
    def excess(skew):
        return fall_delay(stage, skew, feed_forward, printed) + rise_delay(stage, skew, printed) - skew

    high = 1.0
    while excess(high) > 0:
        high *= 2
        if high > 1e4:
            raise AnalysisError("no ring period satisfies the stage delays")
    if excess(0.0) <= 0:
        raise AnalysisError("the stage delays add to nothing at zero skew")
    return brentq(excess, 0.0, high, xtol=1e-12)


def speedup(stage, printed=False):
    """FFNSD ring frequency over the NSD ring's, at equal node load."""
    return skew_time(stage, False, printed) / skew_time(stage, True, printed)


# run

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "speedup_analysis")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args()
    try:
        devices = stage_devices()
        run_deck(dc_deck(devices, arguments.pdk_root), arguments.folder, "devices")
        figures = measure_devices(arguments.folder)
        report("vth_n_v", figures["vth_n"])
        report("vth_p_v", figures["vth_p"])
        report("mn_drive_ma", figures["drive_n"] * 1e3)
        report("mp_over_mn", figures["drive_p"] / figures["drive_n"])
        for tag, vctrl in zip(("low", "mid", "high"), ring.window(VDD)):
            stage = stage_at(figures, vctrl)
            report(f"mf_over_mn_{tag}", stage.f_over_n)
            report(f"speedup_{tag}", speedup(stage))
            report(f"speedup_printed_{tag}", speedup(stage, printed=True))

        # the paper's own case, Vth / vdd = 0.3 and one drive for Mn, Mp and Mf
        paper = Stage(0.3, 0.3, 1.0, 1.0)
        report("speedup_paper_ratios", speedup(paper))
        report("speedup_printed_paper_ratios", speedup(paper, printed=True))
    except (AnalysisError, SimulationError) as error:
        print(f"speedup analysis failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
