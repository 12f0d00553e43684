"""Ring bench: tuning curves of every band, the picked band's margin, overlap and speed-up."""

import csv
import sys

from pllsim import measure, ring
from pllsim.corner import from_environment, report

TARGET = 4.0e9


def main():
    corner = from_environment()
    folder = corner.folder
    low, mid, high = ring.window(corner.vdd)

    # Start in the slower mode at the fastest band, where it would do most harm. A ring that does not
    # come out of it, or does not run at all, has no tuning curves worth the sweep.
    other, cpu = ring.sweep(corner, folder / "mode", "ring", [(0, mid)], "mode", start_step=ring.OTHER_STEP,
                            loaded=True, stopped_ok=True)
    if not other[0].intended:
        return stopped(other, cpu)

    # One run at a time, since signoff already runs eight bench-corners side by side. Code 16 at mid
    # control runs at the NSD ring's step, so the speed-up compares two runs of equal timing. The
    # mode check has run code 0 at mid control, and its period times code 0 of each curve.
    settings = (("low", low, ()), ("mid", mid, (16,)), ("high", high, ()))
    curves = {}
    for tag, vctrl, exact in settings:
        curves[tag], seconds = ring.curve(corner, folder / tag, "ring", vctrl, tag, exact, 1 / other[0].freq)
        cpu += seconds
    wrong = [point for points in curves.values() for point in points if not point.intended]
    if wrong:
        return stopped(wrong, cpu)

    bands = [(code, curves["low"][code].freq, curves["mid"][code].freq, curves["high"][code].freq)
             for code in ring.CODES]
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_low_hz", "f_mid_hz", "f_high_hz", "power_mid_w"])
        for code, f_low, f_mid, f_high in bands:
            writer.writerow([code, f_low, f_mid, f_high, curves["mid"][code].power])

    picked = measure.picked_band(bands, TARGET)
    code = picked[0]
    report("mode_ok", 1)
    report("picked_code", code)
    report("f_mid_ghz", picked[2] / 1e9)
    report("band_margin_pct", measure.band_margin_pct(bands, TARGET))
    report("band_overlap_pct", measure.band_overlap_pct(bands))
    report("kvco_ghz_per_v", (picked[3] - picked[1]) / (high - low) / 1e9)
    report("power_mw", curves["mid"][code].power * 1e3)

    # feed-forward speed-up at equal code
    nsd, seconds = ring.sweep(corner, folder / "nsd", "ring_nsd", [(16, mid)], "nsd", loaded=True)
    cpu += seconds
    report("speedup", curves["mid"][16].freq / nsd[0].freq)
    report("cpu_s", cpu)
    return 0


def stopped(points, cpu):
    """mode_ok = 0 for a ring that stops or runs in the wrong mode; the tuning figures are left out."""
    for point in points:
        state = "does not oscillate" if point.lag is None else f"runs in the wrong mode (lag {point.lag:.3f})"
        print(f"code {point.code} at {point.vctrl:.3f} V {state}", file=sys.stderr)
    report("mode_ok", 0)
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
