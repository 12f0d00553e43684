"""The closed transistor loop: deck, reference timing and the figures taken from it."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .spice import read_wrdata, run_deck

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
SIGNALS = ["v(xpll.vctrl)", "v(xpll.ref)", "v(xpll.div16)", "v(clk_out)", "v(phase_ok)", "i(vsupply)"]


@dataclass
class Setting:
    band: int
    icp: int
    stop: float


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


def deck(corner, setting, edges, release, tag):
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
              logic_source("hold_mid", "hold_mid", 1, vdd, at=release, falls=True),
              logic_source("pump_en", "pump_en", 0, vdd, at=release),
              "cload clk_out 0 50f",
              "cdiv4 div4 0 1f",
              "cphase phase_ok 0 1f",
              "xpll ref_in clk_out div4 phase_ok band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5",
              "+ bias_en pump_en hold_low hold_mid hold_high vdd 0 pll",
              f".ic v(xpll.vctrl)={vdd / 2} v(xpll.c1)={vdd / 2} "
              + ring_kick(vdd),
              ".control",
              f"tran {STEP} {setting.stop} 0 {STEP}",
              f"wrdata {tag}.txt " + " ".join(SIGNALS),
              "echo DECK-END",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_kick(vdd):
    """Start the ring in its intended mode; its mid-rail point would otherwise hold in simulation."""
    nodes = ["tap_div", "n2", "n3", "tap_out", "n5", "n6", "n7"]
    return " ".join(f"v(xpll.xring.{node})={vdd / 2 + 0.3 * vdd * np.cos(-2 * np.pi * 4 / 7 * index):.4f}"
                    for index, node in enumerate(nodes))


def run(corner, setting, edges, release, folder, tag):
    result = run_deck(deck(corner, setting, edges, release, tag), folder, tag)
    data = read_wrdata(Path(folder) / f"{tag}.txt", SIGNALS, tstop=setting.stop)
    return data, result


def rising_edges(data, name, vdd):
    time = data["time"]
    return measure.crossings(time, data[name], vdd / 2, "rise")
