#!/usr/bin/env python3
"""The model's pump and PFD fits at the corner, and the static offset that the pump's up/down ratio
gives over the reset pulse at every code that the trim may load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_model  # noqa: E402
from model.blocks_fit import CODES, FitError, fit_pfd, fit_pump  # noqa: E402
from pllsim import pool, trim  # noqa: E402
from pllsim.corner import CornerError, cpu_seconds, from_environment, report  # noqa: E402
from pllsim.measure import MeasureError  # noqa: E402
from pllsim.spice import SimulationError  # noqa: E402

# pllsim.trim.trim_code never loads a code below 1, whatever the loop gain count
LOWEST_CODE = 1


def ceiling(pump_up, pump_down, rscale):
    """The trim's ceiling code from the mean of the fitted up and down currents at each code from 1."""
    currents = {}
    for code in range(LOWEST_CODE, CODES):
        up, down = pump_up[code], pump_down[code]
        if up is None or down is None:
            raise FitError(f"pump code {code} was not measured")
        currents[code] = (up + down) / 2
    return trim.ceiling_code(currents, rscale)


def code_offsets(reset_pulse, pump_up, pump_down, codes):
    """{code: static offset (s)} from the up and down currents at each code."""
    offsets = {}
    for code in codes:
        if not 0 <= code < min(len(pump_up), len(pump_down)):
            raise FitError(f"pump code {code} is out of range")
        up, down = pump_up[code], pump_down[code]
        if up is None or down is None:
            raise FitError(f"pump code {code} was not measured")
        offsets[code] = loop_model.mismatch_offset(reset_pulse, up, down)
    if not offsets:
        raise FitError("no pump code to judge")
    return offsets


def worst(offsets):
    """(code, offset) of the largest offset, the lowest such code on a tie."""
    code = min(offsets, key=lambda code: (-offsets[code], code))
    return code, offsets[code]


def run(corner):
    folder = corner.folder / "blocks"
    # the model bench's own decks and folders, so both read the same figures
    pump, pfd = pool.run_all([lambda: fit_pump(corner, folder / "pump"), lambda: fit_pfd(corner, folder / "pfd")])
    pump_up, pump_down, pump_cpu = pump
    reset_pulse, _, pfd_cpu = pfd

    top = ceiling(pump_up, pump_down, corner.rscale)
    codes = range(LOWEST_CODE, top + 1)
    offsets = code_offsets(reset_pulse, pump_up, pump_down, codes)
    code, offset = worst(offsets)
    for each in codes:
        print(f"code {each:2d}: up {pump_up[each] * 1e6:7.3f} uA, down {pump_down[each] * 1e6:7.3f} uA, "
              f"offset {offsets[each] * 1e12:.3f} ps", file=sys.stderr)

    report("reset_pulse_ps", reset_pulse * 1e12)
    report("code_ceiling", top)
    report("mismatch_offset_ps", offset * 1e12)
    report("mismatch_offset_code", code)
    report("pump_cpu_s", pump_cpu)
    report("pfd_cpu_s", pfd_cpu)
    report("cpu_s", cpu_seconds())


def main():
    corner = from_environment()
    try:
        run(corner)
    except (CornerError, SimulationError, loop_model.ModelError, FitError, MeasureError, trim.TrimError) as error:
        print(f"pump_fit bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
