"""Loop bench: a settling run with the ring and divider fitted, then two short runs on transistors alone."""

import csv
import dataclasses
import json
import sys
import time
from functools import partial

import numpy as np

from model import blocks_fit, loop_model
from pllsim import loop, measure, pool, ring
from pllsim.corner import from_environment, report
from pllsim.spice import SimulationError, stopped_on_short_step

# The model's comparison run keeps within about 1 ps of a 1 ps step at 5 ps (doc/notes/model.md).
MODEL_STEP = 5e-12

# Runs after calibration go side by side, so each keeps its figures in a log of its own, and the bench
# prints the logs in this order under their headers, whichever run ends first.
HEADERS = {
    "align": "run align: all transistors, pump off, vctrl at the calibrated start",
    "fit": None,
    "settling": "run settling: ring and divider fitted at this corner, every other block on transistors, "
                "100 ps step after four cycles with the pump off",
    "step": "run step: all transistors, 100 ps step after four cycles with the pump off, 25 cycles",
    "model": "run model: the behavioural model from the step run's start, same band, code and reference",
    "lock": "run lock: all transistors, started in lock, 25 cycles, then the reference 20 ps late",
}


class Log:
    """Figures and notes of one run, held until flush()."""

    def __init__(self, header=None):
        self.header = header
        self.lines = []
        self.printed = 0

    def report(self, name, value):
        self.lines.append(f"{name} = {value:.6g}")

    def say(self, text):
        self.lines.append(text)

    def flush(self):
        """Print what is new, under the header the first time. A run that reported nothing prints nothing."""
        if not self.lines[self.printed:]:
            return
        if self.printed == 0 and self.header:
            print(self.header, flush=True)
        for line in self.lines[self.printed:]:
            print(line, flush=True)
        self.printed = len(self.lines)


def write_errors(path, reference, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["reference_edge_s", "phase_error_s"])
        for edge, error in zip(reference, errors):
            writer.writerow([edge, error])


def until_through(attempt, tries, folder, log, tag="settling"):
    """attempt(method, step, name) for each (method, largest step) in turn, until a run does not stop on
    a short step. Returns the data, the run, the number of repeats and the CPU of the runs that stopped.

    Each repeat starts over, so the stopped runs' CPU is part of the bench's.
    """
    stopped_cpu = 0.0
    for retry, (method, step) in enumerate(tries):
        name = tag if retry == 0 else f"{tag}_retry_{retry}"
        try:
            data, result = attempt(method, step, name)
            return data, result, retry, stopped_cpu
        except SimulationError as error:
            if retry + 1 == len(tries) or not stopped_on_short_step(folder / name / f"{tag}.log"):
                raise
            stopped_cpu += getattr(error, "cpu_s", 0.0)
            method, step = tries[retry + 1]
            log.say(f"run {tag}: ngspice stopped on a short time step, repeated with {method} at a "
                    f"{step * 1e12:g} ps largest step")


def settling(corner, calibration, operating_point, fit, folder, log):
    """Ring and divider fitted at this corner, every other block on transistors, through the 100 ps step."""
    vdd = corner.vdd
    delay, rise, cpu = loop.divider_timing(corner, folder / "divider", loop.TARGET)
    oscillator = loop.Oscillator(fit, delay, rise)
    log.report("divider_delay_ps", delay * 1e12)
    log.report("divider_rise_ps", rise * 1e12)
    log.report("fit_cpu_s", cpu)

    setting = loop.Setting(calibration.band, calibration.icp, loop.SETTLING_STOP, loop.SETTLING_STEP,
                           loop.settling_pace(loop.SETTLING_STOP), rstep=calibration.rstep)
    probes = oscillator.divider_edges(calibration.vstart, loop.PRESET_CYCLES)
    alignment, result = loop.align(corner, setting, folder / "settling_align", operating_point, oscillator,
                                   probes=probes)
    cpu += result.cpu_s
    anchor = alignment.anchor(loop.PRESET_CYCLES)
    release = anchor + loop.PERIOD / 2
    edges = loop.reference_edges(anchor - alignment.reference_delay, loop.PRESET_CYCLES, setting.stop,
                                 step=loop.PHASE_STEP)

    # ngspice can stop on "timestep too small" shortly after a PFD edge, and another method or a shorter
    # largest step between the windows gets past it
    def attempt(method, step, name):
        return loop.run(corner, dataclasses.replace(setting, method=method, step=step), edges, release,
                        folder / name, "settling", operating_point, oscillator)

    tries = ((setting.method, setting.step), *loop.SETTLING_REPEATS)
    data, result, retry, stopped_cpu = until_through(attempt, tries, folder, log)
    log.report("settling_retry", retry)
    log.report("settling_stopped_cpu_s", stopped_cpu)
    cpu += result.cpu_s + stopped_cpu

    time = data["time"]
    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    divider = loop.rising_edges(data, "v(xpll.div)", vdd)

    # Every divider edge and phase_ok change must fall where the steps were short.
    windows = setting.pace.windows(edges)
    for name in ("v(xpll.div)", "v(phase_ok)"):
        changes = measure._crossings(time, data[name], vdd / 2, "both")
        late = loop.outside(changes[changes > edges[0]], windows)
        if late.size:
            raise SystemExit(f"{name} switched at {late[0] * 1e9:.4f} ns, outside the short-step windows")

    reference, start, stop = loop.last_window(reference, release, "settling")
    last = measure.edge_errors(reference[-loop.WINDOW_CYCLES:], divider)
    inside = (time >= start) & (time <= stop)
    log.report("settling_preset_freq_ghz", alignment.frequency / 1e9)
    log.report("lock_phase_ps", float(np.max(np.abs(last))) * 1e12)
    log.report("phase_ok_min", loop.least_level(time, data["v(phase_ok)"], start, stop) / vdd)
    log.report("settling_vctrl_mv", float(np.mean(data["v(xpll.vctrl)"][inside])) * 1e3)
    log.report("settling_c1_mv", float(np.mean(data["v(xpll.c1)"][inside])) * 1e3)
    log.report("settling_cpu_s", result.cpu_s)
    log.report("settling_step_ps", loop.largest_step(time) * 1e12)

    write_errors(folder / "lock.csv", reference, loop.nearest_errors(reference, divider))
    keep = slice(None, None, 4)
    np.savez_compressed(folder / "vctrl.npz", time=time[keep], vctrl=data["v(xpll.vctrl)"][keep], release=release)
    return cpu


def step_run(corner, calibration, operating_point, alignment, folder, log):
    """All transistors, from the calibrated start through the 100 ps step, for 25 reference cycles."""
    vdd = corner.vdd
    anchor = alignment.anchor(loop.PRESET_CYCLES)
    release = anchor + loop.PERIOD / 2
    stop = anchor + (loop.RUN_CYCLES + 0.5) * loop.PERIOD
    edges = loop.reference_edges(anchor - alignment.reference_delay, loop.PRESET_CYCLES, stop,
                                 step=loop.PHASE_STEP)
    setting = loop.Setting(calibration.band, calibration.icp, stop, loop.TRANSISTOR_STEP,
                           rstep=calibration.rstep)
    data, result = loop.run(corner, setting, edges, release, folder / "step", "step", operating_point)

    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    reference = reference[reference > release]
    if reference.size != loop.RUN_CYCLES:
        raise SystemExit(f"the step run holds {reference.size} reference edges after the release, "
                         f"not {loop.RUN_CYCLES}")
    errors = measure.edge_errors(reference, loop.rising_edges(data, "v(xpll.div)", vdd))
    log.report("step_first_error_ps", errors[0] * 1e12)
    log.report("step_last_error_ps", errors[-1] * 1e12)
    log.report("step_cpu_s", result.cpu_s)
    log.report("step_step_ps", loop.largest_step(data["time"]) * 1e12)

    # the per-cycle record that the model repeats from the same start
    write_errors(folder / "step.csv", reference, errors)
    start = {"band": calibration.band, "icp": calibration.icp, "rstep": calibration.rstep,
             "vctrl_start_v": operating_point["xpll.vctrl"] + alignment.jumps["xpll.vctrl"],
             "c1_start_v": operating_point["xpll.c1"] + alignment.jumps["xpll.c1"], "start_s": loop.JUMP_TIME,
             "preset_freq_hz": alignment.frequency, "preset_vctrl_v": alignment.vctrl,
             "first_divider_edge_s": anchor, "release_s": release, "stop_s": stop,
             "reference_edges_at_pin_s": [edge + alignment.reference_delay for edge in edges],
             "phase_step_s": loop.PHASE_STEP, "cycles": loop.RUN_CYCLES}
    (folder / "step_start.json").write_text(json.dumps(start, indent=1) + "\n")
    return result.cpu_s, errors


def model_step(corner, folder, transistor_errors, log):
    """The behavioural model repeats the step run from its start, for model_error_pct."""
    start = json.loads((folder / "step_start.json").read_text())
    # The pump sweep runs from code 0, because a lone code started from the operating point can lose the
    # bias's solution. It ends one code past the run's, so the model's current table is the same as
    # after the whole sweep around that code. The run reads no lock window, so the PFD deck leaves it out.
    codes = range(min(start["icp"] + 2, blocks_fit.CODES))
    blocks = blocks_fit.measure_blocks(corner, folder / "model_blocks", bands=[start["band"]], codes=codes,
                                       window=False)
    for name, seconds in blocks.cpu_s.items():
        log.report(f"model_{name}_cpu_s", seconds)

    # oscillator offset from the transistor ring's frequency during the alignment cycles
    offset = start["preset_freq_hz"] - blocks.frequency(start["band"], start["preset_vctrl_v"])
    log.report("model_offset_ppm", offset / loop.TARGET * 1e6)
    divider, reference, cpu = loop_model.fixed_run(
        blocks, folder / "model_step", start["band"], start["icp"], start["vctrl_start_v"], start["c1_start_v"],
        start["reference_edges_at_pin_s"], start["release_s"], start["stop_s"], start["first_divider_edge_s"],
        offset_hz=offset, max_step=MODEL_STEP, rstep=start["rstep"])
    reference = reference[reference > start["release_s"]]
    if reference.size != start["cycles"]:
        raise SystemExit(f"the model's step run holds {reference.size} reference edges after the release, "
                         f"not {start['cycles']}")
    errors = measure.edge_errors(reference, divider)
    write_errors(folder / "model_step.csv", reference, errors)

    log.report("model_error_pct", loop.model_error_pct(errors, transistor_errors, start["phase_step_s"]))
    log.report("model_step_cpu_s", cpu)
    return cpu + sum(blocks.cpu_s.values())


def lock_run(corner, calibration, start, kvco_lock, folder, log):
    """All transistors, started in lock: 25 reference cycles, then a 20 ps reference offset."""
    vdd = corner.vdd
    setting = loop.Setting(calibration.band, calibration.icp, 0.0, loop.TRANSISTOR_STEP,
                           rstep=calibration.rstep)
    alignment, result = loop.align(corner, setting, folder / "lock_align", start,
                                   stop=(loop.LOCK_PRESET_CYCLES + 0.75) * loop.PERIOD)
    log.report("lock_preset_freq_ghz", alignment.frequency / 1e9)
    log.report("lock_align_cpu_s", result.cpu_s)
    cpu = result.cpu_s

    anchor = alignment.anchor(loop.LOCK_PRESET_CYCLES)
    release = anchor + loop.PERIOD / 2
    stop = anchor + (loop.RUN_CYCLES + loop.OFFSET_CYCLES + 0.5) * loop.PERIOD
    edges = loop.reference_edges(anchor - alignment.reference_delay, loop.LOCK_PRESET_CYCLES, stop,
                                 offset=loop.OFFSET, offset_cycle=loop.RUN_CYCLES + 1)
    setting = loop.Setting(calibration.band, calibration.icp, stop, loop.TRANSISTOR_STEP,
                           rstep=calibration.rstep)
    data, result = loop.run(corner, setting, edges, release, folder / "lock", "lock", start)

    time = data["time"]
    reference = loop.rising_edges(data, "v(xpll.ref)", vdd)
    reference = reference[reference > release]
    if reference.size != loop.RUN_CYCLES + loop.OFFSET_CYCLES:
        raise SystemExit(f"the lock run holds {reference.size} reference edges after the release, "
                         f"not {loop.RUN_CYCLES + loop.OFFSET_CYCLES}")
    divider = loop.rising_edges(data, "v(xpll.div)", vdd)
    output = loop.rising_edges(data, "v(clk_out)", vdd)
    errors = measure.edge_errors(reference, divider)
    window = reference[loop.RUN_CYCLES - loop.WINDOW_CYCLES - 1:loop.RUN_CYCLES]
    start, stop = window[0], window[-1]
    inside = (time >= start) & (time <= stop)

    log.report("lock_first_error_ps", errors[0] * 1e12)
    log.report("lock_phase_window_ps", float(np.max(np.abs(errors[loop.RUN_CYCLES - loop.WINDOW_CYCLES:
                                                                  loop.RUN_CYCLES]))) * 1e12)
    log.report("freq_error_ppm", measure.frequency_error_ppm(time, data["v(clk_out)"], vdd / 2, start, stop,
                                                                  loop.TARGET))
    counts = loop.cycle_counts(output, reference[:loop.RUN_CYCLES + 1])
    log.report("divide_count", loop.worst_count(counts))
    vctrl = data["v(xpll.vctrl)"]
    log.report("lock_vctrl_mv", float(np.mean(vctrl[inside])) * 1e3)
    ripple = measure.tone_amplitude(time, vctrl, loop.FREF, start, stop)
    log.report("spur_dbc", measure.spur_dbc(kvco_lock, ripple, loop.FREF))
    current = -np.trapezoid(data["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    log.report("power_mw", current * vdd * 1e3)

    # the reference 20 ps late from cycle 26 on: the divider must follow it
    response = loop.correction(errors[loop.RUN_CYCLES:], loop.OFFSET)
    log.report("correction_ps", response * 1e12)
    log.report("correction_ok", int(response >= loop.CORRECTION_SHARE * loop.OFFSET))
    log.report("lock_cpu_s", result.cpu_s)
    log.report("lock_step_ps", loop.largest_step(time) * 1e12)
    write_errors(folder / "lock_run.csv", reference, errors)
    return cpu + result.cpu_s


def calibrated_start(corner, folder):
    """Calibration at this corner, and the operating point of the analog blocks at its start voltage."""
    calibration, cpu = loop.calibrate(corner, folder)
    report("band", calibration.band)
    report("icp_code", calibration.icp)
    report("rstep", calibration.rstep)
    report("kvco_ghz_per_v", calibration.gain / 1e9)
    report("projected_vctrl_mv", calibration.projected * 1e3)
    report("start_vctrl_mv", calibration.vstart * 1e3)
    report("calibration_cpu_s", cpu)
    operating_point = loop.analog_operating_point(corner, calibration.icp, calibration.vstart,
                                                  folder / "operating_point", merged=True)
    return calibration, operating_point, cpu


def calibrated_runs(corner, calibration, operating_point, folder, logs):
    """Every run after calibration, those that need no other's result side by side. Returns their CPU."""
    log = logs["align"]
    setting = loop.Setting(calibration.band, calibration.icp, loop.ALIGN_STOP, loop.TRANSISTOR_STEP,
                           rstep=calibration.rstep)
    alignment, result = loop.align(corner, setting, folder / "align", operating_point)
    cpu = result.cpu_s
    log.report("preset_freq_ghz", alignment.frequency / 1e9)
    log.report("reference_delay_ps", alignment.reference_delay * 1e12)
    log.report("align_cpu_s", result.cpu_s)
    log.flush()

    # The ring deck's gain at the lock voltage serves the spur and, with the calibration points, the
    # settling run's fit.
    log = logs["fit"]
    lock, vlock = loop.lock_start(operating_point, alignment, calibration.slope)
    spur = [vlock - 0.01, vlock + 0.01]
    measured = pool.run_all([partial(ring.frequency, corner, folder, calibration.band, vctrl, tag)
                             for vctrl, tag in zip(spur, ("spur_low", "spur_high"))])
    cpu += sum(seconds for _, seconds in measured)
    points = list(calibration.points) + [(vctrl, freq) for vctrl, (freq, _) in zip(spur, measured)]
    kvco_lock = (points[-1][1] - points[-2][1]) / 0.02
    fit, residual = loop.fit_ring(loop.nearest_points(points, vlock), vlock)
    log.report("lock_start_vctrl_mv", vlock * 1e3)
    log.report("kvco_lock_ghz_per_v", kvco_lock / 1e9)
    log.report("fit_kvco_ghz_per_v", fit.slope(vlock) / 1e9)
    log.report("fit_residual_ppm", residual * 1e6)
    log.flush()

    def step_and_model():
        seconds, errors = step_run(corner, calibration, operating_point, alignment, folder, logs["step"])
        return seconds + model_step(corner, folder, errors, logs["model"])

    # The settling job goes first, since the pool always starts its first job and at ff the settling
    # run may repeat at a 5 ps step.
    jobs = [partial(settling, corner, calibration, operating_point, fit, folder, logs["settling"]),
            step_and_model,
            partial(lock_run, corner, calibration, lock, kvco_lock, folder, logs["lock"])]
    return cpu + sum(pool.run_all(jobs))


def main():
    began = time.monotonic()
    corner = from_environment()
    folder = corner.folder

    calibration, operating_point, cpu = calibrated_start(corner, folder)

    logs = {name: Log(header) for name, header in HEADERS.items()}
    try:
        cpu += calibrated_runs(corner, calibration, operating_point, folder, logs)
    finally:
        for log in logs.values():
            log.flush()
    report("total_cpu_s", cpu)
    report("wall_s", time.monotonic() - began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
