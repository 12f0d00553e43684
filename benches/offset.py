"""Static phase offset of receiver, PFD, pump and amplifier with identical edges at both PFD pins."""

import csv
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from pllsim import loop, measure, mismatch, operating_point, pool
from pllsim.corner import from_environment, report
from pllsim.spice import FATAL_PATTERNS, SimulationError, deck_time, read_wrdata, run_deck

PERIOD = loop.PERIOD
START = 1e-9
# An offset run solves its own operating point with the pump nodes held at its case's solved point,
# so the charge a cycle has settled from the first edges. One warm-up cycle at the centre then goes
# before the aligned one, and the two make the settling check. Repeats of a run that has not settled
# take more warm-up cycles.
WARM_STEPS = (1, 10, 20)
WARM_CYCLES = WARM_STEPS[0]
# Where that operating point is not found, the run falls back to uic. ngspice then starts the charges
# of the BSIM-CMG devices from zero bias whatever the .ic, so the first step pulls the bias nodes far
# from their operating point (pbias at tt falls from 0.40 to 0.09 V). Their recovery sets the charge
# a cycle for about 30 ns at ss, and it takes far fewer steps with the edges held off, so such a run
# starts its edges this late.
QUIET_START = 29e-9
QUIET_WARM_STEPS = (2, 10, 20)
CYCLES = 1
SKEW = 10e-12
# The bracket of three skews moves to each new estimate of the zero of charge until it holds it. The
# seeds furthest out at ff (near 43 to 69 ps) took two moves, so four leave room.
RECENTRES = 4
SKEW_LIMIT = 150e-12
SPAN = 3
# the CI's fixed seeds; a yield run names others in PLL_SEEDS (pllsim.mismatch)
SEEDS = mismatch.bench_seeds(range(1, 21))
SIGNALS = ["i(vhold)", "v(ref)", "v(div)", "v(phase_ok)"]

# A charge tolerance far below the default lets the step control follow the pump pulses, so the
# quiet part of each cycle can take long steps. Against a 1 ps fixed step a 10 ps limit moved the
# charge a cycle by less than 0.001 fC at ff, and 40 ps moved the offsets of codes 20 and 23 at tt by
# 0.011 and 0.001 ps against 10 ps.
MAX_STEP = 40e-12
CHARGE_TOLERANCE = 1e-18

# a run whose last warm-up cycle and aligned cycle differ by more than this is repeated with more warm-up
SETTLED_FC = 0.01

# The solved start may warn of a singular matrix on a device's internal node, or fail in dynamic gmin
# stepping, before true gmin or source stepping finds it. So the warning is taken only before the
# initial transient solution, which is then judged against the case's own point (the held pump
# nodes) and a cleared PFD.
SOLVED_START_FATAL = operating_point.SOLVE_FATAL
INITIAL_SOLUTION = "Initial Transient Solution"
START_TOLERANCE = 1e-3

# divider edge minus reference edge at the sources, one segment each
SEGMENTS = (0.0, SKEW, -SKEW)

# lock window sweep: a coarse pass, then a fine one inside the bracket it finds
COARSE_SKEWS = np.arange(6e-12, 60.1e-12, 6e-12)
FINE_STEP = 1e-12
WINDOW_WARM_CYCLES = 1

# offsets that never reach the simulation leave every seed at the nominal offset
LEAST_SPREAD_PS = 0.05


@dataclass
class Offset:
    code: int
    charge_fc: float
    slope_fc_per_ps: float
    offset_ps: float
    input_skew_ps: float = 0.0
    runs: int = 1
    held_starts: int = 0
    quiet_starts: int = 0


@dataclass
class Bracket:
    """Charges a cycle with the divider at the centre, late and early, and the skew that the receivers add."""

    charges: tuple
    input_skew: float


# stimulus

def schedule(shifts, start=START):
    """Reference and divider rising edges for one divider shift a cycle."""
    reference = [start + cycle * PERIOD for cycle in range(len(shifts))]
    return reference, [rise + shift for rise, shift in zip(reference, shifts)]


def offset_shifts(warm=WARM_CYCLES, centre=0.0):
    return [centre] * warm + [centre + skew for skew in SEGMENTS for _ in range(CYCLES)]


def reference_rises():
    return schedule(offset_shifts())[0]


def divider_rises():
    return schedule(offset_shifts())[1]


def stop_time(rises):
    """The deck's stop as it prints it, three quarters of a period after the last edge."""
    return deck_time(rises[-1] + PERIOD * 3 / 4)[1]


# the instance names of the loop's analog blocks, so their operating point applies here
PUMP = f"\n.subckt pump up upb dn dnb {loop.ANALOG_PORTS}\n{loop.pump_blocks('up upb dn dnb')}.ends pump\n"

# the same blocks with the switches idle, for the operating point
PUMP_IDLE = loop.analog_subckt()
PUMP_NODES = ("xpll.nbias", "xpll.pbias", "xpll.dummy", "xpll.xbias.", "xpll.xcp.", "xpll.xcp_amp.")

# receivers, PFD and lock window, with the ports that the offset deck gives them
DETECTORS = ["xref_rx ref_in ref vdd 0 ref_rx",
             "xdiv_rx div_in div vdd 0 ref_rx",
             "xpfd ref div en 0 0 up upb dn dnb vdd 0 pfd",
             "xlock up dn phase_ok vdd 0 lock_window",
             "cphase phase_ok 0 1f"]

# (instance, cell) of every device that takes an offset
DETECTOR_CELLS = [("xref_rx", "ref_rx"), ("xdiv_rx", "ref_rx"), ("xpfd", "pfd"), ("xlock", "lock_window")]
PUMP_CELLS = [("xpll.xbias", "bias"), ("xpll.xcp", "cp"), ("xpll.xcp_amp", "cp_amp")]


def deck(corner, code, vhold, start, shifts, tag, control=(), first=START, uic=True, hold=False):
    vdd = corner.vdd
    reference, divider = schedule(shifts, first)
    stop = stop_time(reference)
    icp = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"* static phase offset, pump code {code}, {tag}", corner.includes(),
             f".options method=trap chgtol={CHARGE_TOLERANCE}",
             f"vsupply vdd 0 {vdd}",
             f"vreference reference_source 0 pwl({loop.reference_pwl(vdd, reference, stop)})",
             f"rreference reference_source ref_in {{{loop.SOURCE_OHMS}*rscale}}",
             f"vdivider divider_source 0 pwl({loop.reference_pwl(vdd, divider, stop)})",
             f"rdivider divider_source div_in {{{loop.SOURCE_OHMS}*rscale}}",
             # en rises before the first edge, so both flip-flops start cleared
             loop.logic_source("en", "en", 0, vdd, at=first / 2),
             loop.logic_source("bias_en", "bias_en", 1, vdd)]
    for bit, value in enumerate(icp):
        lines.append(loop.logic_source(f"icp{bit}", f"icp{bit}", value, vdd))
    held = {name: value for name, value in start.items() if hold or name.startswith(PUMP_NODES)}
    guess = {name: value for name, value in start.items() if name not in held}
    lines += [*DETECTORS,
              PUMP,
              "xpll up upb dn dnb bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pump",
              f"vhold vctrl 0 {vhold}",
              ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in held.items()),
              *([".nodeset " + operating_point.node_list(guess)] if guess else []),
              ".control",
              *control,
              f"save {' '.join(SIGNALS)}",
              f"tran 1e-12 {deck_time(stop)[0]} 0 {MAX_STEP}" + (" uic" if uic else ""),
              f"wrdata {tag}.txt " + " ".join(SIGNALS),
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# charge and offset

def charge_per_cycle(time, current, rises):
    """Charge into vctrl in each reference cycle, from a quarter period before each edge."""
    charges = []
    for rise in rises:
        inside = (time >= rise - PERIOD / 4) & (time <= rise + PERIOD * 3 / 4)
        if np.count_nonzero(inside) < 10:
            raise SimulationError(f"no samples in the cycle at {rise:.4g} s")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


class SettlingError(SimulationError):
    """The charge a cycle still moved at the end of the warm-up; cpu_s is what the run took."""

    cpu_s = 0.0


def segment_means(charges, warm=WARM_CYCLES):
    """Mean charge of each segment, after the warm-up cycles, the last of which must match the aligned one."""
    if warm < 1 or len(charges) != warm + CYCLES * len(SEGMENTS):
        raise SimulationError(f"{len(charges)} cycles of charge after {warm} warm-up, "
                              f"not {warm + CYCLES * len(SEGMENTS)}")
    if abs(charges[warm] - charges[warm - 1]) > SETTLED_FC * 1e-15:
        raise SettlingError(f"the charge a cycle is still settling: {charges[warm - 1] * 1e15:.4f} fC, "
                            f"then {charges[warm] * 1e15:.4f} fC")
    return [float(np.mean(charges[warm + index * CYCLES:warm + (index + 1) * CYCLES]))
            for index in range(len(SEGMENTS))]


def worst_offset(results):
    """Largest offset magnitude over the codes."""
    if not results:
        raise SimulationError("no pump code was measured")
    return max(abs(result.offset_ps) for result in results)


POLARITY = "the pump charge does not rise as the divider lags: wrong polarity or no pump"


def bracket_zero(centre, charges, skew=SKEW):
    """(zero, slope) from the segment of the bracket that holds the zero of charge, or None outside it.

    The charge rises as the divider lags, so a negative charge at the centre puts the zero on the
    late side. The two sides have different slopes (up or down current alone beyond the reset
    overlap), so the zero comes from its own segment and not from the mean slope.
    """
    aligned, late, early = charges
    if aligned <= 0:
        if late < 0:
            return None
        if late <= aligned:
            raise SimulationError(POLARITY)
        slope = (late - aligned) / skew
    else:
        if early > 0:
            return None
        slope = (aligned - early) / skew
    return centre - aligned / slope, slope


def next_centre(points, limit=SKEW_LIMIT):
    """Estimate of the zero from every (skew, charge) measured so far, none of whose brackets held it.

    Between two points of opposite sign the estimate interpolates, and beyond the last point it
    extrapolates the outermost segment towards the zero.
    """
    points = sorted(points)
    for (skew, charge), (next_skew, next_charge) in zip(points, points[1:]):
        if charge <= 0 <= next_charge and next_charge > charge and next_skew > skew:
            return skew + (next_skew - skew) * -charge / (next_charge - charge)
    charges = [charge for _, charge in points]
    if all(charge < 0 for charge in charges):
        (skew, charge), (outer, outer_charge) = points[-2:]
    elif all(charge > 0 for charge in charges):
        (outer, outer_charge), (skew, charge) = points[:2]
    else:
        raise SimulationError(POLARITY)
    slope = (outer_charge - charge) / (outer - skew)
    if slope <= 0:
        raise SimulationError(f"the charge a cycle does not cross zero: it stops rising towards zero "
                              f"between {skew * 1e12:.1f} and {outer * 1e12:.1f} ps")
    estimate = outer - outer_charge / slope
    if abs(estimate) > limit:
        raise SimulationError(f"the charge a cycle does not cross zero within ±{limit * 1e12:.0f} ps "
                              f"(extrapolated to {estimate * 1e12:.1f} ps)")
    return estimate


def find_zero(bracket, tag, recentres=RECENTRES, skew=SKEW, limit=SKEW_LIMIT):
    """Divider delay at which the charge a cycle is zero, moving the bracket until it holds the zero.

    bracket(centre) gives the charges with the divider at centre, centre + skew and centre - skew.
    Returns the zero, the slope of its segment and the number of brackets run.
    """
    points = []
    centre = 0.0
    for run in range(recentres + 1):
        charges = bracket(centre)
        found = bracket_zero(centre, charges, skew)
        if found is not None:
            return found[0], found[1], run + 1
        points += zip((centre, centre + skew, centre - skew), charges)
        centre = next_centre(points, limit)
    raise SimulationError(f"{tag}: the zero of charge lies outside the bracket after {recentres} re-centrings "
                          f"(next estimate {centre * 1e12:.1f} ps)")


def input_skew(time, reference, divider, level, rise):
    """Divider minus reference edge at the PFD pins, for the source edges at `rise`."""
    window = (rise - PERIOD / 4, rise + PERIOD / 4)
    edges = []
    for trace in (reference, divider):
        crossings = measure.crossings(time, trace, level, "rise")
        inside = crossings[(crossings >= window[0]) & (crossings <= window[1])]
        if inside.size != 1:
            raise SimulationError(f"{inside.size} PFD input edges near {rise:.4g} s, not one")
        edges.append(inside[0])
    return float(edges[1] - edges[0])


def analyse_bracket(path, vdd, warm=WARM_CYCLES, centre=0.0, first=QUIET_START):
    reference, _ = schedule(offset_shifts(warm, centre), first)
    data = read_wrdata(path, SIGNALS, tstop=stop_time(reference))
    time = data["time"]
    # vhold takes the up current into its positive node
    means = segment_means(charge_per_cycle(time, data["i(vhold)"], reference), warm)
    skew = input_skew(time, data["v(ref)"], data["v(div)"], vdd / 2, reference[warm])
    return Bracket(tuple(means), skew - centre)


def start_voltages(voltages):
    return {name: value for name, value in voltages.items() if name.startswith(PUMP_NODES)}


def until_settled(attempt, tag, counts=WARM_STEPS):
    """attempt(warm) -> (result, cpu_s) with more warm-up cycles while the charge a cycle still moves.

    Returns the result, the CPU seconds of every attempt and the warm-up cycles that it took.
    """
    cpu = 0.0
    for index, warm in enumerate(counts):
        try:
            result, seconds = attempt(warm)
            return result, cpu + seconds, warm
        except SettlingError as error:
            cpu += error.cpu_s
            if index == len(counts) - 1:
                raise
            print(f"{tag}: {error} after {warm} warm-up cycles; repeated with {counts[index + 1]}", flush=True)
        except SimulationError as error:
            error.cpu_s = cpu + getattr(error, "cpu_s", 0.0)
            raise
    raise SimulationError(f"{tag}: no warm-up count to run")


def initial_solution(log):
    """{node: volts} of the initial transient solution that ngspice prints, names in lower case."""
    if INITIAL_SOLUTION not in log:
        raise SimulationError("the run printed no initial transient solution")
    values = {}
    for line in log.split(INITIAL_SOLUTION, 1)[1].splitlines():
        fields = line.split()
        if len(fields) != 2:
            if values:
                break
            continue
        try:
            values[fields[0].lower()] = float(fields[1])
        except ValueError:
            if values:
                raise SimulationError(f"unparsed line in the initial transient solution: {line.strip()}")
    if not values:
        raise SimulationError("the initial transient solution holds no node")
    return values


def check_cleared(values, vdd, tag):
    """Fail unless up and dn are low and upb and dnb high."""
    missing = [name for name in ("up", "upb", "dn", "dnb") if name not in values]
    if missing:
        raise SimulationError(f"{tag} has no {', '.join(missing)}")
    if max(values["up"], values["dn"]) > 0.1 * vdd or min(values["upb"], values["dnb"]) < 0.9 * vdd:
        raise SimulationError(f"{tag} does not have the PFD cleared")


def judge_start(log, start, vdd, tolerance=START_TOLERANCE):
    """Fail unless the solved start holds the case's pump nodes, has the PFD cleared and warned only before it."""
    if INITIAL_SOLUTION in log and "singular matrix" in log.split(INITIAL_SOLUTION, 1)[1].lower():
        raise SimulationError("a singular matrix after the initial transient solution")
    solution = initial_solution(log)
    held = {name: value for name, value in start.items() if name.startswith(PUMP_NODES)}
    missing = [name for name in held if name not in solution]
    if missing:
        raise SimulationError(f"the initial transient solution has no {', '.join(missing)}")
    moved = {name: solution[name] - value for name, value in held.items()
             if abs(solution[name] - value) > tolerance}
    if moved:
        name, error = max(moved.items(), key=lambda item: abs(item[1]))
        raise SimulationError(f"the solved start leaves {name} {error * 1e3:.3g} mV from its operating point")
    check_cleared(solution, vdd, "the solved start")


def detector_start(corner, folder):
    """Node voltages of the receivers, PFD and lock window before the first edge, nominal devices.

    They start each offset run's operating point, so that it does not need gmin stepping.
    """
    folder = Path(folder)
    # The inputs go through the offset deck's source resistors, since at ff and -40 C no point was
    # found with ref_in and div_in tied straight to a 0 V source.
    lines = ["* receivers, PFD and lock window before the first edge", corner.includes(),
             f"vsupply vdd 0 {corner.vdd}",
             "vreference reference_source 0 0",
             f"rreference reference_source ref_in {{{loop.SOURCE_OHMS}*rscale}}",
             "vdivider divider_source 0 0",
             f"rdivider divider_source div_in {{{loop.SOURCE_OHMS}*rscale}}",
             loop.logic_source("en", "en", 0, corner.vdd),
             *DETECTORS, ".control", "op", "wrdata detectors.txt all", "echo DECK-END", ".endc", ".end"]
    (folder / "detectors.txt").unlink(missing_ok=True)
    run = run_deck("\n".join(lines) + "\n", folder, "detectors", SOLVED_START_FATAL)
    values = operating_point.read_values(folder / "detectors.txt")
    check_cleared(values, corner.vdd, "the detectors' operating point")
    driven = ("vdd", "reference_source", "divider_source", "en_drive")
    return {name: value for name, value in values.items() if "#" not in name and name not in driven}, run.cpu_s


# ways to start a run, in the order they are tried: the detectors' nodes guessed, then held, then uic
SOLVED, HELD, QUIET = "solved", "held", "quiet"
FALLBACKS = {SOLVED: (HELD, "with the detectors' nodes held"), HELD: (QUIET, "from a quiet start under uic")}


def measure_run(corner, code, vhold, start, folder, tag, control=(), check=None, centre=0.0, label=None):
    """One deck of divider edges at the centre, late and early, repeated with a longer warm-up if unsettled.

    A seed whose lock window has no operating point that ngspice finds from the guessed start (seed 5
    at ff) is run again with every detector node held at its nominal point through the search, and
    then from the quiet start. Returns the bracket, the CPU seconds, the warm-up cycles and the start.
    """
    label = label or tag

    def attempt(warm, way=SOLVED):
        name = label if warm == WARM_STEPS[0] else f"{label}_warm{warm}"
        name = name if way == SOLVED else f"{name}_{way}"
        first = QUIET_START if way == QUIET else START
        shifts = offset_shifts(warm, centre)
        text = deck(corner, code, vhold, start, shifts, tag, control, first, uic=way == QUIET, hold=way == HELD)
        run = run_deck(text, folder / name, tag, FATAL_PATTERNS if way == QUIET else SOLVED_START_FATAL)
        try:
            if way != QUIET:
                judge_start(run.log, start, corner.vdd)
            if check:
                check(run.log)
            return analyse_bracket(folder / name / f"{tag}.txt", corner.vdd, warm, centre, first), run.cpu_s
        except SimulationError as error:
            error.cpu_s = run.cpu_s
            raise

    cpu = 0.0
    way = SOLVED
    while True:
        counts = QUIET_WARM_STEPS if way == QUIET else WARM_STEPS
        try:
            result, seconds, warm = until_settled(partial(attempt, way=way), label, counts)
            return result, cpu + seconds, warm, way
        except SettlingError:
            raise
        except SimulationError as error:
            if way not in FALLBACKS:
                raise
            way, how = FALLBACKS[way]
            print(f"{label}: {error}; run again {how}", flush=True)
            cpu += getattr(error, "cpu_s", 0.0)


def measure_offset(corner, code, vhold, start, folder, tag, control=(), check=None):
    """Offset of one code or seed, each bracket from the same operating point and with its own warm-up.

    Returns the offset, the CPU seconds of every run and the most warm-up cycles that a run took.
    """
    runs = []

    def bracket(centre):
        label = tag if not runs else f"{tag}_run{len(runs) + 1}"
        runs.append(measure_run(corner, code, vhold, start, folder, tag, control, check, centre, label))
        return runs[-1][0].charges

    zero, slope, count = find_zero(bracket, tag)
    first, last = runs[0][0], runs[-1][0]
    result = Offset(code, first.charges[0] * 1e15, slope * 1e15 * 1e-12, zero * 1e12, last.input_skew * 1e12,
                    count, sum(way == HELD for *_, way in runs), sum(way == QUIET for *_, way in runs))
    return result, sum(seconds for _, seconds, _, _ in runs), max(warm for _, _, warm, _ in runs)


# mismatch seeds

def operating_points(corner, vhold, folder, cases, paths, nominal):
    """Operating points of the idle pump blocks for (tag, code, seed) cases, from one deck.

    Every case starts from the nominal operating point at the trimmed code and is judged by the bias
    cell's figures, a seed by the ranges that hold for the seeds.
    """
    vdd = corner.vdd
    lines = ["* analog operating points over codes and mismatch seeds", corner.includes(), PUMP_IDLE,
             f"vsupply vdd 0 {vdd}", f"ven bias_en 0 {vdd}", f"vstart vctrl 0 {vhold}"]
    lines += [f"vicp{bit} icp{bit} 0 0" for bit in range(6)]
    lines.append("xpll bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pll_analog")
    solves = []
    for tag, code, seed in cases:
        control = [f"alter vicp{bit} dc={((code >> bit) & 1) * vdd}" for bit in range(6)]
        control += mismatch.alter_lines(paths, seed)
        solves.append((tag, control, operating_point.SEEDS if seed else operating_point.NOMINAL))
    points = operating_point.solve(lines, folder, vdd, bias="xpll.xbias", start=nominal, cases=solves,
                                   name="analog_op")
    mismatch.check_readback((Path(folder) / "analog_op.log").read_text(), paths,
                            [seed for _, _, seed in cases])
    return case_starts(points), next(iter(points.values())).cpu_s


def case_starts(points):
    """Start voltages of the pump blocks from each case's operating point."""
    starts = {tag: start_voltages(point.voltages) for tag, point in points.items()}
    for tag, start in starts.items():
        if "xpll.dummy" not in start:
            raise SimulationError(f"{tag}: the operating point printed no voltage for xpll.dummy")
    return starts


def seed_job(corner, code, vhold, start, paths, seed, folder):
    """A seed's run, from its own operating point, reading back every device's offset."""
    return partial(measure_offset, corner, code, vhold, start, folder, f"seed{seed:02d}",
                   mismatch.alter_lines(paths, seed), lambda log: mismatch.check_readback(log, paths, [seed]))


def pin_offset(result):
    """Offset at the PFD pins: the delay at the sources plus what the receivers add."""
    return result.offset_ps + result.input_skew_ps


def seed_margin(results, lead_ps, lag_ps):
    """Least distance from a seed's offset at the PFD pins to the lock window edge on its side."""
    if not results:
        raise SimulationError("no seed was measured")
    margins = [(lag_ps if offset >= 0 else lead_ps) - abs(offset) for offset in map(pin_offset, results)]
    return min(margins)


# lock window

def held_levels(time, phase_ok, rises, vdd):
    """phase_ok of each cycle: 1 held high, 0 held low; a level between the two fails."""
    levels = []
    for rise in rises:
        held = (time > rise + PERIOD / 8) & (time < rise + PERIOD * 3 / 4)
        if np.count_nonzero(held) < 2:
            raise SimulationError(f"no samples of phase_ok after the edge at {rise:.4g} s")
        if np.min(phase_ok[held]) > 0.9 * vdd:
            levels.append(1)
        elif np.max(phase_ok[held]) < 0.1 * vdd:
            levels.append(0)
        else:
            raise SimulationError(f"phase_ok is not a held logic level after the edge at {rise:.4g} s")
    return levels


def window_edge(skews, levels):
    """Largest skew still read in lock, and the least read out of lock, for skews in rising order."""
    skews = np.asarray(skews, dtype=float)
    levels = np.asarray(levels)
    if skews.size != levels.size or skews.size < 2 or np.any(np.diff(skews) <= 0):
        raise SimulationError("the window sweep needs rising skews, one level each")
    if levels[0] != 1:
        raise SimulationError(f"phase_ok is out of lock already at {skews[0] * 1e12:.1f} ps")
    if levels[-1] != 0:
        raise SimulationError(f"phase_ok is still in lock at {skews[-1] * 1e12:.1f} ps")
    change = int(np.flatnonzero(levels == 0)[0])
    if np.any(levels[change:] != 0):
        raise SimulationError("phase_ok returns to lock at a larger skew")
    return float(skews[change - 1]), float(skews[change])


def window_sweep(corner, code, vhold, start, folder, tag, lead_skews, lag_skews):
    """phase_ok against the skew at the PFD pins for a leading and a lagging divider, one cycle a skew.

    Returns the (in lock, out of lock) bracket on each side, in magnitudes of skew. phase_ok holds
    out of lock down to a smaller skew than the one that took it out, so each side is swept upwards
    from aligned edges.
    """
    shifts = ([0.0] * WINDOW_WARM_CYCLES + [-skew for skew in lead_skews]
              + [0.0] * WINDOW_WARM_CYCLES + list(lag_skews))
    run = run_deck(deck(corner, code, vhold, start, shifts, tag), folder / tag, tag)
    reference, _ = schedule(shifts)
    data = read_wrdata(folder / tag / f"{tag}.txt", SIGNALS, tstop=stop_time(reference))
    time = data["time"]
    levels = held_levels(time, data["v(phase_ok)"], reference, corner.vdd)
    pins = [input_skew(time, data["v(ref)"], data["v(div)"], corner.vdd / 2, rise) for rise in reference]
    lead_cycles = slice(WINDOW_WARM_CYCLES, WINDOW_WARM_CYCLES + len(lead_skews))
    lag_cycles = slice(lead_cycles.stop + WINDOW_WARM_CYCLES, len(shifts))
    if levels[lag_cycles.start - 1] != 1:
        raise SimulationError("phase_ok does not return to lock with aligned edges")
    lead = window_edge([-skew for skew in pins[lead_cycles]], levels[lead_cycles])
    lag = window_edge(pins[lag_cycles], levels[lag_cycles])
    return lead, lag, run.cpu_s


def lock_window(corner, code, vhold, start, folder):
    """Largest skew at the PFD pins still read in lock, for a leading and a lagging divider."""
    lead, lag, cpu = window_sweep(corner, code, vhold, start, folder, "window_coarse", COARSE_SKEWS, COARSE_SKEWS)

    # the fine pass repeats each bracket's ends, so it must find the change again inside it
    def fine(bracket):
        return np.arange(bracket[0], bracket[1] + FINE_STEP / 2, FINE_STEP)

    lead, lag, seconds = window_sweep(corner, code, vhold, start, folder, "window_fine", fine(lead), fine(lag))
    return lead[0], lag[0], cpu + seconds


def main():
    corner = from_environment()
    folder = corner.folder
    calibration, cpu = loop.calibrate(corner, folder / "calibration")
    report("icp_code", calibration.icp)
    report("vctrl_mv", calibration.vstart * 1e3)

    # the trimmed code and three codes either side, at the lock voltage
    trim, vhold = calibration.icp, calibration.vstart
    voltages = loop.analog_operating_point(corner, trim, vhold, folder / "trim_op", PUMP_IDLE,
                                            needed=("xpll.nbias", "xpll.dummy"))
    nominal = start_voltages(voltages)
    codes = [code for code in range(trim - SPAN, trim + SPAN + 1) if 1 <= code <= 63]

    # The pump blocks come first, so the operating point deck draws the same offsets for them.
    texts = [corner.netlist.read_text(), PUMP, PUMP_IDLE]
    pump_paths = mismatch.paths(texts, PUMP_CELLS)
    paths = pump_paths + mismatch.paths(texts, DETECTOR_CELLS)
    cases = [(f"code{code:02d}", code, 0) for code in codes] + [(f"seed{seed:02d}", trim, seed) for seed in SEEDS]
    starts, seconds = operating_points(corner, vhold, folder / "operating_points", cases, pump_paths, nominal)
    cpu += seconds
    try:
        detectors, seconds = detector_start(corner, folder / "detectors")
    except SimulationError as error:
        # Only a start value is lost, so every run then finds its point by gmin stepping or falls back.
        print(f"detectors' operating point: {error}; the runs start without it", flush=True)
        detectors, seconds = {}, getattr(error, "cpu_s", 0.0)
    cpu += seconds
    starts = {tag: {**detectors, **start} for tag, start in starts.items()}

    # the window sweeps, every code and every seed, on this bench's core and on idle ones
    jobs = [partial(lock_window, corner, trim, vhold, nominal, folder)]
    jobs += [partial(measure_offset, corner, code, vhold, starts[f"code{code:02d}"], folder, f"code{code:02d}")
             for code in codes]
    jobs += [seed_job(corner, trim, vhold, starts[f"seed{seed:02d}"], paths, seed, folder) for seed in SEEDS]
    (lead, lag, window_cpu), *measured = pool.run_all(jobs)
    cpu += window_cpu + sum(run_cpu for _, run_cpu, _ in measured)
    report("warm_cycles_max", max(warm for _, _, warm in measured))
    report("held_starts", sum(result.held_starts for result, _, _ in measured))
    report("quiet_starts", sum(result.quiet_starts for result, _, _ in measured))

    results = [result for result, _, _ in measured[:len(codes)]]
    for result in results:
        report(f"charge_code{result.code}_fc", result.charge_fc)
        report(f"offset_code{result.code}_ps", result.offset_ps)
        report(f"runs_code{result.code}", result.runs)
    trimmed = next(result for result in results if result.code == trim)
    report("current_ua", trimmed.slope_fc_per_ps * 1e3)
    report("offset_trim_ps", abs(trimmed.offset_ps))
    report("offset_ps", worst_offset(results))
    report("window_lead_ps", lead * 1e12)
    report("window_lag_ps", lag * 1e12)

    seeds = {seed: result for seed, (result, _, _) in zip(SEEDS, measured[len(codes):])}
    devices = len(paths)
    pins = {seed: pin_offset(result) for seed, result in seeds.items()}
    if np.ptp(list(pins.values())) < LEAST_SPREAD_PS:
        raise SimulationError("the seeds' offsets spread by less than "
                              f"{LEAST_SPREAD_PS} ps, so the device offsets had no effect")
    with open(folder / "seeds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "offset_pins_ps", "offset_sources_ps", "input_skew_ps", "current_ua", "runs"])
        for seed, result in seeds.items():
            writer.writerow([seed, pins[seed], result.offset_ps, result.input_skew_ps,
                             result.slope_fc_per_ps * 1e3, result.runs])
    for seed, value in pins.items():
        report(f"offset_seed{seed:02d}_ps", value)
        report(f"runs_seed{seed:02d}", seeds[seed].runs)
    report("mismatch_devices", devices)
    report("offset_seed_sigma_ps", float(np.std(list(pins.values()))))
    report("offset_seed_max_ps", max(abs(value) for value in pins.values()))
    report("offset_seed_margin_ps", seed_margin(list(seeds.values()), lead * 1e12, lag * 1e12))
    report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
