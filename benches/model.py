"""Model bench: the blocks measured at the corner, then the behavioural loop from reset to lock with
pll_ctrl deciding every step, and the linear loop where it locked."""

import sys
from dataclasses import replace

from model import loop_model
from model.blocks_fit import FitError, measure_blocks, pump_seeds
from model.linear_loop import LoopError
from pllsim.corner import CornerError, cpu_seconds, from_environment, report
from pllsim.measure import MeasureError
from pllsim.spice import SimulationError

SEEDS = range(1, 21)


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
    if calibration.failure:
        print(f"the model did not lock ({calibration.failure}), so its lock time, linear loop, seeds and noise "
              "budget are not reported", file=sys.stderr)
        report("model_cpu_s", calibration.cpu_s)
        report("cpu_s", cpu_seconds())
        return

    loop = loop_model.linear_loop(blocks, calibration.band, calibration.icp, calibration.lock_vctrl)
    report("lock_time_us", calibration.lock_time * 1e6)
    report("lock_vctrl_mv", calibration.lock_vctrl * 1e3)
    report("kvco_ghz_per_v", loop.kvco / 1e9)
    report("icp_ua", loop.icp * 1e6)
    report("bandwidth_mhz", loop.bandwidth_hz() / 1e6)
    report("phase_margin_deg", loop.phase_margin_deg())
    report("model_cpu_s", calibration.cpu_s)

    # The trim sees only the ring's gain, so every seed keeps the calibrated code.
    seeds, devices, _ = pump_seeds(corner, folder / "mismatch", calibration.icp, SEEDS)
    loops = []
    for up, down in seeds.values():
        pump_up = list(blocks.pump_up)
        pump_down = list(blocks.pump_down)
        pump_up[calibration.icp], pump_down[calibration.icp] = up, down
        seeded = replace(blocks, pump_up=pump_up, pump_down=pump_down)
        loops.append(loop_model.linear_loop(seeded, calibration.band, calibration.icp, calibration.lock_vctrl))
    bandwidths = [seeded_loop.bandwidth_hz() for seeded_loop in loops]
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
            report("total_cpu_s", cpu_seconds())


def main():
    corner = from_environment()
    try:
        run(corner)
    except (CornerError, SimulationError, loop_model.ModelError, FitError, MeasureError, LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
