"""Buffer bench: clk_out duty cycle over mismatch seeds, and the buffer's power."""

import csv
import resource
import sys
from functools import partial

import numpy as np

from pllsim import measure, mismatch, pool, ring
from pllsim.corner import from_environment, report
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck

TARGET = 4.0e9

# At ff even the slowest band runs about 11% fast at mid control, so this bound only catches
# a ring with no band anywhere near the target.
BAND_TOLERANCE = 0.15
# the CI's fixed seeds; a yield run names others in PLL_SEEDS (pllsim.mismatch)
SEEDS = mismatch.bench_seeds(range(1, 31))
SEEDS_PER_DECK = 8
LOAD_F = 50e-15
# The run without mismatch, which gives the printed duty and power, keeps a 1 ps step and the window
# from 2 ns to 4 ns. The seeds run at 2.5 ps and are timed from 1.5 ns to 3.5 ns. The bias node still
# drifts by a few millivolts a nanosecond there, so an earlier window moves the duty (by 0.14 point at
# ss for 1 ns to 3 ns). The seeds' power is not printed, and it moves by a few percent with the step.
NOMINAL = (1e-12, 2.0e-9, 4.0e-9)
SEEDS_TIMING = (2.5e-12, 1.5e-9, 3.5e-9)
SETTLED_PCT = 0.5
MODE_TOLERANCE = 0.10
LEAST_SPREAD = 0.001
COLUMNS = ["v(clk_out)", "v(tap_out)", "i(vbuffer)"]


# decks

def deck(corner, code, paths, seeds):
    vdd = corner.vdd
    lines = [f"* buffer duty, band {code}, seeds {seeds[0]} to {seeds[-1]}", corner.includes(),
             f".include {ring.ROOT / 'spice' / 'ring.spice'}",
             ".option method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vbuffer vdd_buffer 0 {vdd}",
             f"vcontrol vctrl 0 {vdd / 2}"]
    for bit, value in enumerate(ring.bits(code)):
        lines.append(f"vband{bit} band{bit} 0 {value * vdd}")
    # The divider's clock buffer and first two stages load the tap as in the loop. The last two, two
    # flip-flops away from the ring, moved no duty by more than 0.001 point in eight seeds at tt and
    # are left out, which saves a quarter of each run.
    lines += ["xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring",
              "xdivider_buffer tap_div divider_clock vdd 0 divider_buffer",
              "xdivider1 divider_clock div2 div2b vdd 0 tspc_div2",
              "xdivider2 div2 div4 div4b vdd 0 tspc_div2",
              "xbuffer tap_out clk_out vdd_buffer 0 out_buffer",
              f"cload clk_out 0 {LOAD_F}",
              "cdiv4 div4 0 1f"]

    # The bias node starts at mid-rail, so Cc needs no charging from zero.
    lines.append(f".ic {ring.initial_pattern(vdd, -ring.INTENDED_LAG)} v(xbuffer.bias)={vdd / 2:.4f}")

    lines.append(".control")
    for seed in seeds:
        lines += mismatch.alter_lines(paths, seed)
        step, _, stop = timing(seed)
        lines.append(f"tran {step} {deck_time(stop)[0]} uic")
        lines.append(f"wrdata seed_{seed:02d}.txt {' '.join(COLUMNS)}")
        lines.append("destroy all")
    lines.append("echo DECK-END")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def timing(seed):
    """Step, start and end of the timed window, and stop of one seed's run."""
    return NOMINAL if seed == 0 else SEEDS_TIMING


def analyse(path, vdd, seed=0):
    _, settle, stop = timing(seed)
    data = read_wrdata(path, COLUMNS, tstop=deck_time(stop)[1])
    time = data["time"]
    duty = measure.duty_cycle(time, data["v(clk_out)"], vdd / 2, settle, stop)

    # the two halves of the window must agree, or the bias has not settled
    middle = (settle + stop) / 2
    early = measure.duty_cycle(time, data["v(clk_out)"], vdd / 2, settle, middle)
    late = measure.duty_cycle(time, data["v(clk_out)"], vdd / 2, middle, stop)
    if abs(early - late) > SETTLED_PCT:
        raise SimulationError(f"{path}: duty moves from {early:.2f}% to {late:.2f}% inside the window")

    rises = measure.crossings(time, data["v(clk_out)"], vdd / 2, "rise")
    rises = rises[(rises >= settle) & (rises <= stop)]
    inside = (time >= rises[0]) & (time <= rises[-1])
    current = -np.trapezoid(data["i(vbuffer)"][inside], time[inside]) / (rises[-1] - rises[0])
    tap = measure.duty_cycle(time, data["v(tap_out)"], vdd / 2, settle, stop)
    return {"duty": duty, "tap": tap, "frequency": measure.frequency(rises), "power": current * vdd}


def run_group(corner, code, paths, seeds):
    folder = corner.folder / f"seeds_{seeds[0]:02d}"
    run = run_deck(deck(corner, code, paths, seeds), folder, "buffer")
    mismatch.check_readback(run.log, paths, seeds)
    return {seed: analyse(folder / f"seed_{seed:02d}.txt", corner.vdd, seed) for seed in seeds}


def main():
    corner = from_environment()

    code, freq, _ = ring.pick_band(corner, corner.folder / "band", TARGET, timed=True)
    if abs(freq - TARGET) > BAND_TOLERANCE * TARGET:
        raise SystemExit(f"band {code} runs at {freq / 1e9:.3f} GHz, more than {BAND_TOLERANCE:.0%} from 4 GHz")

    netlists = [corner.netlist, ring.ROOT / "spice" / "ring.spice"]
    paths = mismatch.paths([path.read_text() for path in netlists], [("xring", "ring"), ("xbuffer", "out_buffer")])

    # seed 0 rides with the first group as the run without mismatch
    seeds = [0, *SEEDS]
    groups = [seeds[start:start + SEEDS_PER_DECK] for start in range(0, len(seeds), SEEDS_PER_DECK)]
    results = {}
    for found in pool.run_all([partial(run_group, corner, code, paths, group) for group in groups]):
        results.update(found)

    # a ring that started in its other mode runs far from the picked band
    for seed, result in results.items():
        if abs(result["frequency"] - freq) > MODE_TOLERANCE * freq:
            raise SystemExit(f"seed {seed}: the ring runs at {result['frequency'] / 1e9:.3f} GHz, "
                             f"not near the band's {freq / 1e9:.3f} GHz")

    # offsets that never reach the transient leave every seed at the nominal frequency
    spread = np.std([results[seed]["frequency"] for seed in SEEDS]) / freq
    if spread < LEAST_SPREAD:
        raise SystemExit(f"the seeds' frequencies spread by {spread:.2%}, so the offsets had no effect")

    with open(corner.folder / "duty.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "duty_pct", "tap_duty_pct", "frequency_hz", "buffer_power_w"])
        for seed in seeds:
            result = results[seed]
            writer.writerow([seed, result["duty"], result["tap"], result["frequency"], result["power"]])

    duties = [results[seed]["duty"] for seed in SEEDS]
    report("picked_code", code)
    report("f_mid_ghz", freq / 1e9)
    report("mismatch_devices", len(paths))
    report("duty_nominal_pct", results[0]["duty"])
    report("duty_min_pct", min(duties))
    report("duty_max_pct", max(duties))
    report("power_mw", results[0]["power"] * 1e3)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
