"""The whole PLL on transistors for 600 ns through the 100 ps reference step, outside CI."""

import sys

import numpy as np

from benches.loop import calibrated_start, write_errors
from pllsim import loop, measure, ring
from pllsim.corner import from_environment, report

STOP = 600e-9
# The lock and step runs' 3 ps largest step, which kept the first 12 cycles after the step within
# 0.45 ps of a 1 ps run (doc/notes/loop.md). At 1 ps the three corners side by side had not finished
# 600 ns after 120 minutes.
STEP = loop.TRANSISTOR_STEP


def main():
    corner = from_environment()
    folder = corner.folder
    vdd = corner.vdd

    calibration, operating_point, cpu = calibrated_start(corner, folder)

    setting = loop.Setting(calibration.band, calibration.icp, loop.ALIGN_STOP, STEP, rstep=calibration.rstep)
    alignment, result = loop.align(corner, setting, folder / "align", operating_point)
    cpu += result.cpu_s
    report("preset_freq_ghz", alignment.frequency / 1e9)

    # closed loop with the reference step
    anchor = alignment.anchor(loop.PRESET_CYCLES)
    release = anchor + loop.PERIOD / 2
    edges = loop.reference_edges(anchor - alignment.reference_delay, loop.PRESET_CYCLES, STOP,
                                 step=loop.PHASE_STEP)
    setting = loop.Setting(calibration.band, calibration.icp, STOP, STEP, rstep=calibration.rstep)
    data, result = loop.run(corner, setting, edges, release, folder / "closed", "closed", operating_point)
    cpu += result.cpu_s
    report("cpu_s", result.cpu_s)
    report("step_ps", loop.largest_step(data["time"]) * 1e12)

    time = data["time"]
    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    divider = loop.rising_edges(data, "v(xpll.div)", vdd)
    reference, start, stop = loop.last_window(reference, release, "closed")
    last = measure.edge_errors(reference[-loop.WINDOW_CYCLES:], divider)
    report("lock_phase_ps", float(np.max(np.abs(last))) * 1e12)
    report("phase_ok_min", loop.least_level(time, data["v(phase_ok)"], start, stop) / vdd)
    report("freq_error_ppm", measure.frequency_error_ppm(time, data["v(clk_out)"], vdd / 2,
                                                              start, stop, loop.TARGET))
    counts = loop.cycle_counts(loop.rising_edges(data, "v(clk_out)", vdd), reference[:-1])
    report("divide_count", loop.worst_count(counts))

    vctrl = data["v(xpll.vctrl)"]
    inside = (time >= start) & (time <= stop)
    lock_voltage = float(np.mean(vctrl[inside]))
    report("lock_vctrl_mv", lock_voltage * 1e3)
    f_below, seconds = ring.frequency(corner, folder, calibration.band, lock_voltage - 0.01, "spur_low")
    cpu += seconds
    f_above, seconds = ring.frequency(corner, folder, calibration.band, lock_voltage + 0.01, "spur_high")
    cpu += seconds
    kvco_lock = (f_above - f_below) / 0.02
    ripple = measure.tone_amplitude(time, vctrl, loop.FREF, start, stop)
    report("spur_dbc", measure.spur_dbc(kvco_lock, ripple, loop.FREF))
    current = -np.trapezoid(data["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    report("power_mw", current * vdd * 1e3)
    report("total_cpu_s", cpu)

    write_errors(folder / "lock.csv", reference, loop.nearest_errors(reference, divider))
    np.savez_compressed(folder / "vctrl.npz", time=time[::4], vctrl=vctrl[::4], release=release)
    return 0


if __name__ == "__main__":
    sys.exit(main())
