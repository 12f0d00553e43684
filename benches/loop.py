"""Loop bench: the whole PLL on transistors, from the lock voltage through a 100 ps reference step."""

import csv
import sys

import numpy as np

from pllsim import loop, measure, ring
from pllsim.corner import from_environment, report

STOP = 500e-9


def main():
    corner = from_environment()
    folder = corner.folder
    vdd = corner.vdd

    calibration, cpu = loop.calibrate(corner, folder)
    band, icp, vstart = calibration.band, calibration.icp, calibration.vstart
    report("band", band)
    report("icp_code", icp)
    report("kvco_ghz_per_v", calibration.gain / 1e9)
    report("projected_vctrl_mv", calibration.projected * 1e3)
    report("start_vctrl_mv", vstart * 1e3)
    operating_point = loop.analog_operating_point(corner, icp, vstart, folder / "operating_point")

    # alignment run: pump off, filter holding the start voltage
    settle = (loop.PRESET_CYCLES + 1) * loop.PERIOD
    probe_edges = [2e-9 + cycle * loop.PERIOD for cycle in range(8)]
    setting = loop.Setting(band, icp, settle + loop.PERIOD)
    data, result = loop.run(corner, setting, probe_edges, 10.0, folder / "align", "align", operating_point)
    cpu += result.cpu_s
    divider = loop.rising_edges(data, "v(xpll.div)", vdd)
    aligned = divider[divider > loop.PRESET_CYCLES * loop.PERIOD - loop.PERIOD / 2]
    if len(aligned) == 0:
        raise SystemExit("no divider edge in the alignment run")
    anchor = aligned[0]
    output = loop.rising_edges(data, "v(clk_out)", vdd)
    free_running = measure.frequency(output[output > anchor - 2 * loop.PERIOD])
    report("preset_freq_ghz", free_running / 1e9)

    # closed loop with the reference step
    release = anchor + loop.PERIOD / 2
    edges = [anchor - cycle * loop.PERIOD for cycle in range(loop.PRESET_CYCLES, -1, -1)]
    edges += [anchor + cycle * loop.PERIOD + loop.PHASE_STEP
              for cycle in range(1, int(STOP / loop.PERIOD) + 1)]
    edges = [edge for edge in edges if edge > loop.EDGE]
    setting = loop.Setting(band, icp, STOP)
    data, result = loop.run(corner, setting, edges, release, folder / "closed", "closed", operating_point)
    cpu += result.cpu_s
    report("cpu_s", result.cpu_s)
    report("step_ps", loop.largest_step(data["time"]) * 1e12)

    time = data["time"]
    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    divider = loop.rising_edges(data, "v(xpll.div)", vdd)
    reference = reference[reference > release]
    start = reference[-loop.WINDOW_CYCLES - 1]
    stop = reference[-1]
    last = measure.edge_errors(reference[-loop.WINDOW_CYCLES:], divider)
    report("lock_phase_ps", float(np.max(np.abs(last))) * 1e12)
    report("phase_ok_min", loop.least_level(time, data["v(phase_ok)"], start, stop) / vdd)
    report("freq_error_ppm", measure.frequency_error_ppm(time, data["v(clk_out)"], vdd / 2,
                                                              start, stop, loop.TARGET))

    vctrl = data["v(xpll.vctrl)"]
    inside = (time >= start) & (time <= stop)
    lock_voltage = float(np.mean(vctrl[inside]))
    report("lock_vctrl_mv", lock_voltage * 1e3)
    f_below, seconds = ring.frequency(corner, folder, band, lock_voltage - 0.01, "spur_low")
    cpu += seconds
    f_above, seconds = ring.frequency(corner, folder, band, lock_voltage + 0.01, "spur_high")
    cpu += seconds
    kvco_lock = (f_above - f_below) / 0.02
    ripple = measure.tone_amplitude(time, vctrl, loop.FREF, start, stop)
    report("spur_dbc", measure.spur_dbc(kvco_lock, ripple, loop.FREF))
    current = -np.trapezoid(data["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    report("power_mw", current * vdd * 1e3)
    report("total_cpu_s", cpu)

    # for the plot only: the nearest divider edge, which may be a cycle away while the loop slips
    index = np.searchsorted(divider, reference)
    before = divider[np.clip(index - 1, 0, len(divider) - 1)] - reference
    after = divider[np.clip(index, 0, len(divider) - 1)] - reference
    errors = np.where(np.abs(after) < np.abs(before), after, before)
    with open(folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["reference_edge_s", "phase_error_s"])
        for edge, error in zip(reference, errors):
            writer.writerow([edge, error])
    np.savez_compressed(folder / "vctrl.npz", time=time[::20], vctrl=vctrl[::20], release=release)
    return 0


if __name__ == "__main__":
    sys.exit(main())
