"""Loop bench: the whole PLL on transistors, from the lock voltage through a 100 ps reference step."""

import csv
import sys

import numpy as np

from pllsim import loop, measure, ring
from pllsim.corner import from_environment, report

NOMINAL_ICP_UA = 20
NOMINAL_KVCO = 4e9
STOP = 400e-9


def main():
    corner = from_environment()
    folder = corner.folder
    vdd = corner.vdd
    mid = vdd / 2

    # band and pump code, as calibration would set them
    band, f_mid, cpu = ring.pick_band(corner, folder, loop.TARGET)
    f_low, seconds = ring.frequency(corner, folder, band, mid - 0.05, "gain_low")
    cpu += seconds
    f_high, seconds = ring.frequency(corner, folder, band, mid + 0.05, "gain_high")
    cpu += seconds
    gain = (f_high - f_low) / 0.1
    icp = int(np.clip(round(NOMINAL_ICP_UA * NOMINAL_KVCO / gain), 1, 63))
    report("band", band)
    report("icp_code", icp)
    report("kvco_ghz_per_v", gain / 1e9)

    # Start voltage: calibration's projection from the two gain points, then two secant steps on
    # the loaded ring. A frequency error left at the start decays only with R C1 (175 ns at tt),
    # far slower than the phase step, so the loop must start within about 0.01% of 4.0 GHz.
    low, _, high = ring.window(vdd)
    projected = mid + 0.1 * (loop.TARGET - (f_low + f_high) / 2) / (f_high - f_low)
    report("projected_vctrl_mv", projected * 1e3)
    points = [(mid - 0.05, f_low), (mid + 0.05, f_high)]
    vstart = projected
    for step in range(2):
        f_start, seconds = ring.frequency(corner, folder, band, vstart, f"start_{step}")
        cpu += seconds
        points.append((vstart, f_start))
        (v_a, f_a), (v_b, f_b) = sorted(points[-2:], key=lambda point: point[0])
        slope = (f_b - f_a) / (v_b - v_a) if v_b - v_a > 1e-4 else gain
        vstart = float(np.clip(vstart + (loop.TARGET - f_start) / slope, low, high))
    report("start_vctrl_mv", vstart * 1e3)
    operating_point = loop.analog_operating_point(corner, icp, vstart, folder / "operating_point")

    # alignment run: pump off, filter holding the start voltage
    settle = (loop.PRESET_CYCLES + 1) * loop.PERIOD
    probe_edges = [2e-9 + cycle * loop.PERIOD for cycle in range(8)]
    setting = loop.Setting(band, icp, settle + loop.PERIOD)
    data, result = loop.run(corner, setting, probe_edges, 10.0, folder / "align", "align", operating_point)
    cpu += result.cpu_s
    divider = loop.rising_edges(data, "v(xpll.div16)", vdd)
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
    report("step_ps", loop.STEP * 1e12)

    time = data["time"]
    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    divider = loop.rising_edges(data, "v(xpll.div16)", vdd)
    reference = reference[reference > release]
    start = reference[-loop.WINDOW_CYCLES - 1]
    stop = reference[-1]
    last = measure.edge_errors(reference[-loop.WINDOW_CYCLES:], divider)
    report("lock_phase_ps", float(np.max(np.abs(last))) * 1e12)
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
