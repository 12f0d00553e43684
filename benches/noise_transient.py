"""Transient-noise run of the free-running ring at one band and control voltage, outside CI."""

import os
import sys

import numpy as np

from model import noise_budget as budget
from model import noise_transient as transient
from pllsim import pool
from pllsim.corner import CornerError, cpu_seconds, from_environment, report
from pllsim.spice import SimulationError


def setting(name, kind):
    value = os.environ.get(name)
    if not value:
        raise CornerError(f"{name} is not set: give the band and control voltage of the lock point")
    try:
        return kind(value)
    except ValueError as error:
        raise CornerError(f"{name}={value!r} is not a {kind.__name__}") from error


def run(corner, band, vlock, cycles, seeds):
    folder = corner.folder
    isf, bias, cpu = budget.measure_isf(corner, folder / "ring_kicks", band, vlock)
    white, flicker, seconds = budget.ring_noise(corner, folder / "ring_noise", band, vlock, bias)
    estimate_white, estimate_flicker = transient.estimate_parts(isf, white, flicker)
    report("estimate_cpu_s", cpu + seconds)

    solved = budget.solved_points(folder / "ring_noise", len(bias))
    netlist_text, devices, fits, worst, seconds = transient.prepare(corner, folder, solved)
    report("devices", len(devices))
    report("white_fit_error_pct", worst["white"][0] * 100)
    report("flicker_fit_error_pct", worst["flicker"][0] * 100)
    print(f"worst fits: white {worst['white'][1]}, flicker {worst['flicker'][1]}", file=sys.stderr)
    report("fit_cpu_s", seconds)

    def job(seed, white_on, flicker_on, count, name):
        return lambda: transient.record(corner, folder / name, band, vlock, netlist_text, devices, fits, count,
                                        seed, white_on, flicker_on)

    jobs = [job(seeds[0], False, False, transient.FLOOR_CYCLES, "floor")]
    jobs += [job(seed, True, True, cycles, f"seed{seed}") for seed in seeds]
    floor, *records = pool.run_all(jobs)
    report("floor_cpu_s", floor.cpu_s)
    report("records_cpu_s", sum(item.cpu_s for item in records))

    # white part from two-cycle jitter, less the floor
    level, diffusion, f0, variance, floor_variance = transient.white_phase_noise(records, floor)
    report("f0_ghz", f0 / 1e9)
    report("floor_fs", np.sqrt(floor_variance / transient.SPAN) * 1e15)
    report("jitter_fs", np.sqrt(variance / transient.SPAN) * 1e15)

    # white and flicker shares from the accumulated jitter, against the estimate's own shapes
    length = max(item.edges.size for item in records) - 1
    lags = np.unique(np.round(np.logspace(np.log10(transient.SPAN), np.log10(length // 8), 12)).astype(int))
    delays = lags / f0
    estimate_level = estimate_white[0] * transient.OFFSETS_HZ[0] ** 2 / f0 ** 2
    coefficient = estimate_flicker[0] * transient.OFFSETS_HZ[0] ** 3
    run_length = (transient.SETTLE_CYCLES + cycles + 4) * budget.PERIOD
    count = 2 ** np.ceil(np.log2(run_length / transient.FLICKER_STEP + 2))
    low, high = 1 / (count * transient.FLICKER_STEP), 1 / (2 * transient.FLICKER_STEP)
    white_shape = transient.white_variance(estimate_level, delays)
    flicker_shape = transient.flicker_variance(coefficient, f0, delays, low, high)
    shares = []
    for item in records:
        measured = transient.interval_variance(item.edges, lags)
        shares.append(transient.fit_shares(measured, white_shape, flicker_shape))
    shares = np.array(shares)
    pooled = np.mean([transient.interval_variance(item.edges, lags) for item in records], axis=0)
    white_share, flicker_share = transient.fit_shares(pooled, white_shape, flicker_shape)
    report("white_share", white_share)
    report("flicker_share", flicker_share)
    report("flicker_share_seed_spread", float(np.std(shares[:, 1], ddof=1)) if len(records) > 1 else float("nan"))
    for lag, value, white_value, flicker_value in zip(lags, pooled, white_shape, flicker_shape):
        print(f"lag {lag}: measured {value:.4e} s^2, estimate white {white_value:.4e}, flicker {flicker_value:.4e}",
              file=sys.stderr)

    for offset, transient_value, white_value, flicker_value in zip(transient.OFFSETS_HZ, level, estimate_white,
                                                                   estimate_flicker):
        tag = f"{offset / 1e6:g}mhz"
        report(f"transient_white_{tag}_dbc", budget.dbc(transient_value))
        report(f"estimate_white_{tag}_dbc", budget.dbc(white_value))
        report(f"estimate_flicker_{tag}_dbc", budget.dbc(flicker_value))
    report("noise_ratio", transient.noise_ratio(level, estimate_white))

    # direct periodogram where the record holds enough bins
    frequency, density = transient.phase_periodogram([item.edges[:length + 1] for item in records
                                                      if item.edges.size - 1 >= length], f0)
    for offset, white_value, flicker_value in zip(transient.OFFSETS_HZ, estimate_white, estimate_flicker):
        tag = f"{offset / 1e6:g}mhz"
        try:
            value, bins = transient.band_average(frequency, density, offset)
        except transient.NoiseRunError as error:
            print(f"periodogram at {tag}: {error}", file=sys.stderr)
            continue
        report(f"periodogram_{tag}_dbc", budget.dbc(value))
        report(f"periodogram_{tag}_bins", bins)
        report(f"estimate_total_{tag}_dbc", budget.dbc(white_value + flicker_value))
    report("cpu_s", cpu_seconds())


def main():
    try:
        corner = from_environment()
        band = setting("NOISE_BAND", int)
        vlock = setting("NOISE_VCTRL", float)
        cycles = int(os.environ.get("NOISE_CYCLES") or transient.LONG_CYCLES)
        seeds = tuple(int(seed) for seed in (os.environ.get("NOISE_SEEDS") or
                                             ",".join(map(str, transient.LONG_SEEDS))).split(","))
        run(corner, band, vlock, cycles, seeds)
    except (CornerError, SimulationError, ValueError) as error:
        print(f"noise transient bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
