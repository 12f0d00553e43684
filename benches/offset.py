"""Static phase offset of receiver, PFD, pump and amplifier with identical edges at both PFD pins."""

import sys
from dataclasses import dataclass

import numpy as np

from pllsim import loop
from pllsim.corner import from_environment, report
from pllsim.spice import SimulationError, read_wrdata, run_deck

PERIOD = loop.PERIOD
START = 1e-9
WARM_CYCLES = 3
CYCLES = 3
SKEW = 10e-12
SPAN = 3
SIGNALS = ["i(vhold)", "v(ref)", "v(div)"]

# divider edge minus reference edge at the sources, one segment each
SEGMENTS = (0.0, SKEW, -SKEW)


@dataclass
class Offset:
    code: int
    charge_fc: float
    slope_fc_per_ps: float
    offset_ps: float


def reference_rises():
    count = WARM_CYCLES + CYCLES * len(SEGMENTS)
    return [START + cycle * PERIOD for cycle in range(count)]


def divider_rises():
    rises = reference_rises()
    shifts = [0.0] * WARM_CYCLES + [skew for skew in SEGMENTS for _ in range(CYCLES)]
    return [rise + shift for rise, shift in zip(rises, shifts)]


def stop_time():
    return reference_rises()[-1] + PERIOD * 3 / 4


# the instance names of the loop's analog blocks, so their operating point applies here
PUMP = f"\n.subckt pump up upb dn dnb {loop.ANALOG_PORTS}\n{loop.pump_blocks('up upb dn dnb')}.ends pump\n"

# the same blocks with the switches idle, for the operating point
PUMP_IDLE = loop.analog_subckt()
PUMP_NODES = ("xpll.nbias", "xpll.pbias", "xpll.dummy", "xpll.xbias.", "xpll.xcp.", "xpll.xcp_amp.")


def deck(corner, code, vhold, start):
    vdd = corner.vdd
    icp = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"* static phase offset, pump code {code}", corner.includes(),
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vreference reference_source 0 pwl({loop.reference_pwl(vdd, reference_rises(), stop_time())})",
             f"rreference reference_source ref_in {{{loop.SOURCE_OHMS}*rscale}}",
             f"vdivider divider_source 0 pwl({loop.reference_pwl(vdd, divider_rises(), stop_time())})",
             f"rdivider divider_source div_in {{{loop.SOURCE_OHMS}*rscale}}",
             loop.logic_source("en", "en", 0, vdd, at=START - PERIOD / 2),
             loop.logic_source("bias_en", "bias_en", 1, vdd)]
    for bit, value in enumerate(icp):
        lines.append(loop.logic_source(f"icp{bit}", f"icp{bit}", value, vdd))
    lines += ["xref_rx ref_in ref vdd 0 ref_rx",
              "xdiv_rx div_in div vdd 0 ref_rx",
              "xpfd ref div en up upb dn dnb vdd 0 pfd",
              "xlock up dn phase_ok vdd 0 lock_window",
              "cphase phase_ok 0 1f",
              PUMP,
              "xpll up upb dn dnb bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pump",
              f"vhold vctrl 0 {vhold}",
              ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()),
              ".control",
              f"tran {loop.STEP} {stop_time():.6e} 0 {loop.STEP} uic",
              f"wrdata offset_{code}.txt " + " ".join(SIGNALS),
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_per_cycle(time, current, rises):
    """Charge into vctrl in each reference cycle, from a quarter period before each edge."""
    charges = []
    for rise in rises:
        inside = (time >= rise - PERIOD / 4) & (time <= rise + PERIOD * 3 / 4)
        if np.count_nonzero(inside) < 10:
            raise SimulationError(f"no samples in the cycle at {rise:.4g} s")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def worst_offset(results):
    """Largest offset magnitude over the codes."""
    if not results:
        raise SimulationError("no pump code was measured")
    return max(abs(result.offset_ps) for result in results)


def offset_from_charges(charge_aligned, charge_late, charge_early, skew):
    """Divider delay at which the net charge a cycle is zero, from three skews."""
    slope = (charge_late - charge_early) / (2 * skew)
    if slope <= 0:
        raise SimulationError("the pump charge does not rise as the divider lags: wrong polarity or no pump")
    return -charge_aligned / slope, slope


def measure_code(corner, code, vhold, folder):
    tag = f"code{code:02d}"
    voltages = loop.analog_operating_point(corner, code, vhold, folder / tag / "operating_point", PUMP_IDLE,
                                            needed=("xpll.nbias", "xpll.dummy"))
    start = {name: value for name, value in voltages.items() if name.startswith(PUMP_NODES)}
    run = run_deck(deck(corner, code, vhold, start), folder / tag, tag)
    data = read_wrdata(folder / tag / f"offset_{code}.txt", SIGNALS, tstop=stop_time())
    time = data["time"]
    # vhold takes the up current into its positive node
    charges = charge_per_cycle(time, data["i(vhold)"], reference_rises())
    means = []
    for index in range(len(SEGMENTS)):
        first = WARM_CYCLES + index * CYCLES
        means.append(float(np.mean(charges[first + 1:first + CYCLES])))
    offset, slope = offset_from_charges(*means, SKEW)
    return Offset(code, means[0] * 1e15, slope * 1e15 * 1e-12, offset * 1e12), run.cpu_s


def main():
    corner = from_environment()
    folder = corner.folder
    calibration, cpu = loop.calibrate(corner, folder / "calibration")
    report("icp_code", calibration.icp)
    report("vctrl_mv", calibration.vstart * 1e3)

    # the trimmed code and three codes either side, at the lock voltage
    results = []
    for code in range(calibration.icp - SPAN, calibration.icp + SPAN + 1):
        if 1 <= code <= 63:
            result, seconds = measure_code(corner, code, calibration.vstart, folder)
            cpu += seconds
            results.append(result)
            report(f"charge_code{code}_fc", result.charge_fc)
            report(f"offset_code{code}_ps", result.offset_ps)
    trimmed = next(result for result in results if result.code == calibration.icp)
    report("current_ua", trimmed.slope_fc_per_ps * 1e3)
    report("offset_trim_ps", abs(trimmed.offset_ps))
    report("offset_ps", worst_offset(results))
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
