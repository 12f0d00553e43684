"""Model bench: the blocks measured at the corner, then the behavioural loop from reset to lock with
pll_ctrl deciding every step, and the linear loop where it locked."""

import csv
import sys
from dataclasses import replace
from functools import partial

import numpy as np

from model import loop_model
from model.blocks_fit import PRESET_STEP, FitError, band_frequency, measure_blocks, pump_seeds
from model.linear_loop import LoopError
from pllsim import mismatch, pool, trim
from pllsim.corner import CornerError, cpu_seconds, from_environment, report
from pllsim.measure import MeasureError
from pllsim.spice import SimulationError

# the CI's fixed seeds; a yield run names others in PLL_SEEDS (pllsim.mismatch)
SEEDS = mismatch.bench_seeds(range(1, 21))


def noise_estimate(corner, folder, calibration, loop):
    """The noise budget's estimate at the typical corner, or None where the budget is not built yet."""
    try:
        from model import noise_budget
    except ModuleNotFoundError as error:
        if error.name != "model.noise_budget":
            raise
        noise_budget = None
    estimate = getattr(noise_budget, "estimate", None)
    if estimate is None:
        print("the noise budget has no estimate yet, so jitter_ps is not printed", file=sys.stderr)
        return None
    return estimate(corner, folder, band=calibration.band, icp=calibration.icp, vlock=calibration.lock_vctrl,
                    loop=loop)


class Probe:
    """The trim's inputs on the fitted blocks: the band's curve, the nominal gain counts at the preset's
    taps and the filter at the corner."""

    def __init__(self, blocks, band):
        self.blocks = blocks
        self.band = band
        self.mid = blocks.vdd / 2
        self.count_low, self.count_high = trim.gain_counts(self.ring, self.mid, PRESET_STEP * blocks.vdd)

    def ring(self, vctrl):
        return band_frequency(self.blocks.v_points, self.blocks.curve(self.band), vctrl)

    def code(self, up, down):
        """The trim of pump currents (A) at the probe code, with the nominal gain counts."""
        measured = trim.loop_gain_count(self.ring, up, down, self.mid, self.blocks.rscale, self.blocks.cscale)
        return trim.trim_code(measured.count, self.count_low, self.count_high), measured


def seeded_codes(corner, folder, probe):
    """Each seed's own code and resistor step from its up and down currents at the probe code, and its
    currents at that code: {seed: code}, {seed: step}, {seed: (up, down)}, the mismatched device count
    and the CPU time."""
    at_probe, devices, cpu = pump_seeds(corner, folder / "probe", trim.PROBE_CODE, SEEDS)
    trims = {seed: probe.code(*at_probe[seed])[0] for seed in SEEDS}
    codes = {seed: trims[seed].code for seed in SEEDS}
    steps = {seed: trims[seed].step for seed in SEEDS}
    # a seed that trims to the probe code keeps the currents measured there
    currents = {seed: at_probe[seed] for seed in SEEDS if codes[seed] == trim.PROBE_CODE}
    chosen = {code: [seed for seed in SEEDS if codes[seed] == code]
              for code in sorted(set(codes.values()) - {trim.PROBE_CODE})}
    jobs = [partial(pump_seeds, corner, folder / f"code{code}", code, seeds) for code, seeds in chosen.items()]
    for at_code, _, seconds in pool.run_all(jobs):
        currents.update(at_code)
        cpu += seconds
    return codes, steps, currents, devices, cpu


def write_seeds(path, codes, steps, currents, loops):
    """Each seed's code and resistor step, its currents there and its trimmed loop, one row a seed."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "code", "rstep", "up_ua", "down_ua", "icp_ua", "bandwidth_mhz",
                         "phase_margin_deg"])
        for seed, seeded_loop in zip(SEEDS, loops):
            up, down = currents[seed]
            writer.writerow([seed, codes[seed], steps[seed], up * 1e6, down * 1e6, seeded_loop.icp * 1e6,
                             seeded_loop.bandwidth_hz() / 1e6, seeded_loop.phase_margin_deg()])


def run(corner):
    folder = corner.folder
    blocks = measure_blocks(corner, folder / "blocks")
    report("reset_pulse_ps", blocks.reset_pulse * 1e12)
    report("window_threshold_ps", blocks.threshold * 1e12)
    report("divider_delay_ps", blocks.divider_delay * 1e12)
    for name, seconds in blocks.cpu_s.items():
        report(f"{name}_cpu_s", seconds)

    calibration = loop_model.calibrate(blocks, folder / "calibration")
    report("locked", 0 if calibration.failure else 1)
    report("band", calibration.band)
    report("icp_code", calibration.icp)
    report("rstep", calibration.rstep)
    if calibration.failure:
        try:
            predicted, _ = Probe(blocks, calibration.band).code(blocks.pump_up[trim.PROBE_CODE],
                                                                 blocks.pump_down[trim.PROBE_CODE])
            report("icp_code_predicted", predicted.code)
        except trim.TrimError as error:
            print(f"pllsim.trim predicts no code on band {calibration.band}: {error}", file=sys.stderr)
        print(f"the model did not lock ({calibration.failure}), so its lock time, linear loop, seeds and noise "
              "budget are not reported", file=sys.stderr)
        report("model_cpu_s", calibration.cpu_s)
        report("cpu_s", cpu_seconds())
        return

    loop = loop_model.linear_loop(blocks, calibration.band, calibration.icp, calibration.lock_vctrl,
                                  calibration.rstep)
    report("lock_time_us", calibration.lock_time * 1e6)
    report("lock_vctrl_mv", calibration.lock_vctrl * 1e3)
    report("kvco_ghz_per_v", loop.kvco / 1e9)
    report("icp_ua", loop.icp * 1e6)
    report("bandwidth_mhz", loop.bandwidth_hz() / 1e6)
    report("phase_margin_deg", loop.phase_margin_deg())
    report("model_cpu_s", calibration.cpu_s)
    offset = loop_model.mismatch_offset(blocks.reset_pulse, blocks.pump_up[calibration.icp],
                                        blocks.pump_down[calibration.icp])
    report("mismatch_offset_ps", offset * 1e12)

    # the code that pllsim.trim predicts for the nominal blocks, beside the one the logic chose
    probe = Probe(blocks, calibration.band)
    predicted, measured = probe.code(blocks.pump_up[trim.PROBE_CODE], blocks.pump_down[trim.PROBE_CODE])
    report("probe_up_ua", blocks.pump_up[trim.PROBE_CODE] * 1e6)
    report("probe_down_ua", blocks.pump_down[trim.PROBE_CODE] * 1e6)
    report("icp_code_predicted", predicted.code)
    report("rstep_predicted", predicted.step)
    report("loop_gain_count", predicted.loop_gain)
    report("gain_count_low", predicted.count_low)
    report("gain_count_high", predicted.count_high)
    report("code_ceiling", predicted.ceiling)
    report("probe_swing_mv", measured.excursion * 1e3)

    # every seed trims its own code from its own currents at the probe code
    codes, steps, currents, devices, seeds_cpu = seeded_codes(corner, folder / "mismatch", probe)
    loops = []
    for seed in SEEDS:
        code = codes[seed]
        pump_up = list(blocks.pump_up)
        pump_down = list(blocks.pump_down)
        pump_up[code], pump_down[code] = currents[seed]
        seeded = replace(blocks, pump_up=pump_up, pump_down=pump_down)
        loops.append(loop_model.linear_loop(seeded, calibration.band, code, calibration.lock_vctrl, steps[seed]))
    bandwidths = [seeded_loop.bandwidth_hz() for seeded_loop in loops]
    write_seeds(folder / "seeds.csv", codes, steps, currents, loops)
    report("icp_seed_min", min(codes.values()))
    report("icp_seed_max", max(codes.values()))
    report("rstep_seed_min", min(steps.values()))
    report("rstep_seed_max", max(steps.values()))
    report("seeds_cpu_s", seeds_cpu)
    report("mismatch_devices", devices)
    report("icp_min_ua", min(seeded_loop.icp for seeded_loop in loops) * 1e6)
    report("icp_max_ua", max(seeded_loop.icp for seeded_loop in loops) * 1e6)
    report("bandwidth_min_mhz", min(bandwidths) / 1e6)
    report("bandwidth_max_mhz", max(bandwidths) / 1e6)
    report("phase_margin_min_deg", min(seeded_loop.phase_margin_deg() for seeded_loop in loops))

    report("cpu_s", cpu_seconds())

    if corner.name == "tt":
        noise = noise_estimate(corner, folder / "noise", calibration, loop)
        if noise is not None:
            report("jitter_ps", noise.jitter_ps)
            for name, value in noise.source_jitter_ps.items():
                report(f"jitter_{name}_ps", value)
            for name in ("ring_free_white_1mhz_dbc", "ring_free_flicker_1mhz_dbc", "ring_free_jitter_ps",
                         "isf_rms_rad_per_fc", "isf_mean_rad_per_fc", "kick_linearity", "pump_on_time_ps"):
                report(name, noise.details[name])
            report("noise_budget_cpu_s", noise.cpu_s)
            noise_check(corner, folder / "noise_transient", calibration, noise, loop)


def noise_check(corner, folder, calibration, noise, loop):
    """The short transient-noise run of the ring against the estimate's white part, and the jitter with the
    ring's white part scaled to the transient."""
    from model import noise_budget, noise_transient

    before = cpu_seconds()
    ring = noise.ring
    estimate_white, _ = noise_transient.estimate_parts(ring["isf"], ring["white"], ring["flicker"])
    result = noise_transient.short_run(corner, folder, calibration.band, calibration.lock_vctrl, ring["solved"],
                                       estimate_white)
    report("noise_floor_fs", result.floor_fs)
    report("noise_jitter_fs", result.jitter_fs)
    report("noise_fit_error_pct", result.worst_white_fit * 100)
    for offset, transient_value, estimate_value in zip(noise_transient.OFFSETS_HZ, result.transient_white,
                                                       result.estimate_white):
        report(f"noise_white_{offset / 1e6:g}mhz_dbc", 10 * np.log10(transient_value))
        report(f"noise_estimate_white_{offset / 1e6:g}mhz_dbc", 10 * np.log10(estimate_value))
    report("noise_ratio", result.ratio)
    report("jitter_transient_ps", noise_budget.jitter_with_ring_white(noise, loop, result.ratio))
    report("noise_transient_cpu_s", cpu_seconds() - before)
    report("total_cpu_s", cpu_seconds())


def main():
    corner = from_environment()
    try:
        run(corner)
    except (CornerError, SimulationError, loop_model.ModelError, FitError, MeasureError, LoopError,
            trim.TrimError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
