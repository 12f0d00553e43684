import tempfile
from pathlib import Path

import numpy as np
import pytest

from benches import offset
from pllsim import loop, operating_point
from pllsim.corner import Corner
from pllsim.spice import SimulationError, failed

PERIOD = offset.PERIOD
CURRENT = 20e-6
CASES = Path(__file__).parent / "cases"


def pump_trace(rises, widths_up, widths_down, step=0.5e-12):
    """Up and down current pulses that start at each reference edge, on a fine grid."""
    time = np.arange(0.0, rises[-1] + PERIOD, step)
    current = np.zeros_like(time)
    for rise, up, down in zip(rises, widths_up, widths_down):
        current += CURRENT * ((time >= rise) & (time < rise + up))
        current -= CURRENT * ((time >= rise) & (time < rise + down))
    return time, current


# charge a cycle

def test_charge_a_cycle_is_current_times_the_width_difference():
    rises = [1e-9 + cycle * PERIOD for cycle in range(3)]
    time, current = pump_trace(rises, [60e-12] * 3, [50e-12, 40e-12, 70e-12])
    charges = offset.charge_per_cycle(time, current, rises)
    assert charges == pytest.approx(CURRENT * np.array([10e-12, 20e-12, -10e-12]), rel=0.02)


def test_charge_a_cycle_fails_on_a_cycle_outside_the_trace():
    rises = [1e-9 + cycle * PERIOD for cycle in range(2)]
    time, current = pump_trace(rises, [50e-12] * 2, [50e-12] * 2)
    with pytest.raises(SimulationError):
        offset.charge_per_cycle(time, current, rises + [rises[-1] + 10 * PERIOD])


# offset from three skews

def bracket_of(curve, skew=offset.SKEW):
    """A bracket search's charges from a curve of charge against divider delay, recording each centre."""
    centres = []

    def bracket(centre):
        centres.append(centre)
        return tuple(curve(centre + value) for value in (0.0, skew, -skew))
    return bracket, centres


def kinked(zero, kink, lead_slope, lag_slope):
    """Charge that crosses zero at `zero`, with one slope below `kink` and another above it."""
    def curve(skew):
        at_kink = (lead_slope if kink >= zero else lag_slope) * (kink - zero)
        return at_kink + (lag_slope if skew >= kink else lead_slope) * (skew - kink)
    return curve


def test_offset_is_where_the_charge_crosses_zero():
    # a pump that balances with the divider 4 ps late: Q(skew) = I (skew - 4 ps)
    bracket, centres = bracket_of(lambda skew: CURRENT * (skew - 4e-12))
    zero, slope, runs = offset.find_zero(bracket, "code21")
    assert zero == pytest.approx(4e-12, rel=1e-9)
    assert slope == pytest.approx(CURRENT, rel=1e-9)
    assert (runs, centres) == (1, [0.0])


def test_offset_keeps_its_sign_for_a_leading_balance():
    bracket, _ = bracket_of(lambda skew: CURRENT * (skew + 6e-12))
    zero, _, _ = offset.find_zero(bracket, "code21")
    assert zero == pytest.approx(-6e-12, rel=1e-9)


def test_offset_fails_when_the_charge_falls_as_the_divider_lags():
    bracket, _ = bracket_of(lambda skew: -CURRENT * skew)
    with pytest.raises(SimulationError, match="polarity"):
        offset.find_zero(bracket, "code21")


def test_offset_fails_without_a_pump():
    bracket, _ = bracket_of(lambda skew: 0.0)
    with pytest.raises(SimulationError, match="polarity"):
        offset.find_zero(bracket, "code21")


# zero from the segment that holds it

@pytest.mark.parametrize("zero, lead, lag", [(3e-12, 30e-6, 10e-6), (-3e-12, 10e-6, 30e-6)])
def test_zero_near_the_centre_comes_from_its_own_segment(zero, lead, lag):
    # up and down differ 3:1 with the kink at aligned edges; the mean slope would halve the offset
    bracket, _ = bracket_of(kinked(zero, 0.0, lead, lag))
    found, slope, runs = offset.find_zero(bracket, "seed16")
    assert found == pytest.approx(zero, abs=1e-15)
    assert slope == pytest.approx(lag if zero > 0 else lead, rel=1e-9)
    assert runs == 1


@pytest.mark.parametrize("lead, lag", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_a_zero_far_on_the_lag_side_is_bracketed_and_found(lead, lag):
    # 10 uA on one side of the zero at 60 ps and 30 uA on the other
    bracket, centres = bracket_of(kinked(60e-12, 60e-12, lead, lag))
    zero, slope, runs = offset.find_zero(bracket, "seed16")
    assert zero == pytest.approx(60e-12, abs=0.01e-12)
    assert runs == len(centres) == 2
    assert centres[-1] == pytest.approx(60e-12, abs=0.01e-12)


@pytest.mark.parametrize("lead, lag", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_a_zero_far_beyond_unequal_currents_is_not_read_from_the_mean_slope(lead, lag):
    # the kink at aligned edges and the zero at 60 ps: the mean slope over the first bracket misreads it
    bracket, _ = bracket_of(kinked(60e-12, 0.0, lead, lag))
    zero, slope, runs = offset.find_zero(bracket, "seed16")
    assert zero == pytest.approx(60e-12, abs=0.01e-12)
    assert slope == pytest.approx(lag, rel=1e-6)
    assert runs == 2


@pytest.mark.parametrize("lead, lag", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_a_zero_far_on_the_lead_side_is_found_with_its_sign(lead, lag):
    bracket, centres = bracket_of(kinked(-45e-12, 0.0, lead, lag))
    zero, slope, runs = offset.find_zero(bracket, "seed04")
    assert zero == pytest.approx(-45e-12, abs=0.01e-12)
    assert slope == pytest.approx(lead, rel=1e-6)
    assert centres[-1] < -35e-12


def test_an_overshoot_is_bracketed_from_the_runs_before():
    # the lag side steepens beyond 20 ps, so the first extrapolation lands past the zero
    def curve(skew):
        return CURRENT * (skew - 20e-12) if skew < 20e-12 else 3 * CURRENT * (skew - 20e-12)
    shifted = lambda skew: curve(skew) - 3 * CURRENT * 15e-12
    bracket, centres = bracket_of(shifted)
    zero, _, runs = offset.find_zero(bracket, "seed19")
    assert shifted(zero) == pytest.approx(0.0, abs=1e-21)
    assert zero == pytest.approx(35e-12, abs=0.01e-12)
    assert centres[1] > 60e-12 and runs >= 3


def test_a_zero_beyond_the_skew_limit_fails():
    bracket, _ = bracket_of(lambda skew: 1e-6 * (skew - 400e-12))
    with pytest.raises(SimulationError, match="within"):
        offset.find_zero(bracket, "seed11")


def test_a_charge_that_flattens_below_zero_fails():
    bracket, _ = bracket_of(lambda skew: -0.5e-15 - 0.3e-15 * np.exp(-skew / 20e-12))
    with pytest.raises(SimulationError):
        offset.find_zero(bracket, "seed11")


def test_a_zero_not_bracketed_within_the_count_fails():
    bracket, centres = bracket_of(lambda skew: CURRENT * (skew - 60e-12))
    with pytest.raises(SimulationError, match="re-centrings"):
        offset.find_zero(bracket, "seed16", recentres=0)
    assert centres == [0.0]


# worst over the codes

@pytest.mark.parametrize("values", [(1.0, -3.0, 2.0), (2.0, -3.0, 1.0), (-3.0, 1.0, 2.0)])
def test_worst_offset_is_the_largest_magnitude_in_any_order(values):
    results = [offset.Offset(code, 0.0, 0.02, value) for code, value in enumerate(values)]
    assert offset.worst_offset(results) == pytest.approx(3.0)


def test_worst_offset_fails_on_no_codes():
    with pytest.raises(SimulationError):
        offset.worst_offset([])


# stimulus

def test_divider_follows_the_segments():
    shifts = np.array(offset.divider_rises()) - np.array(offset.reference_rises())
    warm = offset.WARM_CYCLES
    cycles = offset.CYCLES
    assert np.all(shifts[:warm] == 0)
    assert shifts[warm:warm + cycles] == pytest.approx([0.0] * cycles)
    assert shifts[warm + cycles:warm + 2 * cycles] == pytest.approx([offset.SKEW] * cycles)
    assert shifts[warm + 2 * cycles:] == pytest.approx([-offset.SKEW] * cycles)


def test_a_recentred_run_warms_up_and_brackets_around_its_centre():
    shifts = offset.offset_shifts(12, centre=-40e-12)
    assert shifts[:12] == pytest.approx([-40e-12] * 12)
    assert shifts[12:] == pytest.approx([-40e-12, -30e-12, -50e-12])


# segments

def test_segment_means_skip_the_warm_cycles():
    charges = [9e-15] * (offset.WARM_CYCLES - 1) + [1.004e-15, 1e-15, 3e-15, -2e-15]
    assert offset.segment_means(charges) == pytest.approx([1e-15, 3e-15, -2e-15])


def test_segment_means_fail_while_the_charge_settles():
    charges = [0.0] * offset.WARM_CYCLES + [0.05e-15, 1e-15, -2e-15]
    with pytest.raises(SimulationError):
        offset.segment_means(charges)


@pytest.mark.parametrize("moved", [0.02e-15, -0.02e-15])
def test_the_settling_check_compares_the_last_warm_cycle_with_the_aligned_one(moved):
    settled = [0.3e-15] * offset.WARM_CYCLES + [0.3e-15, 1e-15, -2e-15]
    assert offset.segment_means(settled) == pytest.approx([0.3e-15, 1e-15, -2e-15])
    earlier = [0.3e-15 + moved] + settled[1:]
    if offset.WARM_CYCLES > 1:
        assert offset.segment_means(earlier) == pytest.approx([0.3e-15, 1e-15, -2e-15])
    last = settled[:offset.WARM_CYCLES - 1] + [0.3e-15 + moved] + settled[offset.WARM_CYCLES:]
    with pytest.raises(offset.SettlingError):
        offset.segment_means(last)


def test_segment_means_need_a_warm_cycle():
    with pytest.raises(SimulationError):
        offset.segment_means([1e-15, 3e-15, -2e-15], 0)


def test_segment_means_fail_on_a_short_run():
    with pytest.raises(SimulationError):
        offset.segment_means([0.0] * (offset.WARM_CYCLES + 2))


# edges at the PFD pins

def clock(time, rises, vdd=0.7, edge=20e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * vdd
                           * (time < rise + PERIOD / 2))
    return value


@pytest.mark.parametrize("skew", [7e-12, -12e-12])
def test_input_skew_is_divider_minus_reference(skew):
    time = np.arange(0.0, 3 * PERIOD, 0.25e-12)
    rise = 1e-9 + PERIOD
    measured = offset.input_skew(time, clock(time, [1e-9, rise]), clock(time, [1e-9 + skew, rise + skew]),
                                 0.35, rise)
    assert measured == pytest.approx(skew, abs=0.05e-12)


def test_input_skew_fails_without_a_divider_edge():
    time = np.arange(0.0, 3 * PERIOD, 0.25e-12)
    with pytest.raises(SimulationError):
        offset.input_skew(time, clock(time, [1e-9, 1e-9 + PERIOD]), clock(time, [1e-9]), 0.35, 1e-9 + PERIOD)


# quiet start

def test_an_offset_run_holds_its_edges_off_until_the_quiet_start():
    reference, divider = offset.schedule(offset.offset_shifts(), offset.QUIET_START)
    assert reference[0] == pytest.approx(offset.QUIET_START)
    assert np.diff(reference) == pytest.approx([PERIOD] * (len(reference) - 1))
    assert np.array(divider) - np.array(reference) == pytest.approx(offset.offset_shifts())


def pwl_times(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


KIT = Path(tempfile.mkdtemp(prefix="offset_bench_"))
(KIT / "header.spice").write_text("* tt\n")
(KIT / "cells.spice").write_text(".subckt unit a b\nN1 a b 0 0 nmos_lvt l=20n\nN2 a b 0 0 nmos_lvt l=20n\n.ends unit\n")
TT = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, "", KIT / "header.spice", KIT / "cells.spice", KIT)


def test_code_and_seed_decks_take_the_cells_as_drawn():
    """Seeds alter every instance, and the bench compares them with its codes and windows, so all of
    its decks take the one netlist that the seeds need."""
    code = offset.deck(TT, 21, 0.35, {"xpll.nbias": 0.22}, offset.offset_shifts(), "code21")
    seed = offset.deck(TT, 21, 0.35, {"xpll.nbias": 0.22}, offset.offset_shifts(), "seed01",
                       control=["alter @n.xpll.xcp.nfeed1[delvtrand]=1e-3"])
    for text in (code, seed):
        assert f".include {KIT / 'cells.spice'}" in text and "cells_merged" not in text


@pytest.mark.parametrize("first", [offset.START, offset.QUIET_START])
def test_the_deck_enables_the_pfd_before_its_first_edge(first):
    shifts = offset.offset_shifts()
    deck = offset.deck(TT, 21, 0.35, {"xpll.nbias": 0.22}, shifts, "code21", first=first)
    times, values = pwl_times(deck, "vreference")
    first_rise = times[np.flatnonzero(values > 0)[0]]
    assert first_rise == pytest.approx(first + loop.EDGE / 2)
    enable, _ = pwl_times(deck, "ven")
    assert enable[1] == pytest.approx(first / 2)
    assert f" 0 {offset.MAX_STEP} uic" in deck


def test_a_solved_start_holds_the_pump_nodes_without_uic():
    deck = offset.deck(TT, 21, 0.35, {"xpll.nbias": 0.22}, offset.offset_shifts(), "code21", uic=False)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.endswith(f" 0 {offset.MAX_STEP}")
    assert ".ic v(xpll.nbias)=0.22" in deck


def write_pump_run(path, rises, charges, vdd=0.7, step=1e-12):
    """A run's wrdata file whose current carries the given charge a cycle just after each edge."""
    time = np.arange(0.0, rises[-1] + PERIOD, step)
    current = np.zeros_like(time)
    sigma = 3e-12
    for rise, charge in zip(rises, charges):
        current += charge * np.exp(-0.5 * ((time - rise - 20e-12) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    reference = clock(time, rises, vdd)
    columns = [time, current, reference, reference, np.zeros_like(time)]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(offset.SIGNALS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("first, other, warm", [(offset.START, offset.QUIET_START, offset.WARM_CYCLES),
                                                (offset.QUIET_START, offset.START, offset.QUIET_WARM_STEPS[0])])
def test_a_run_is_read_from_its_own_first_edge(tmp_path, first, other, warm):
    rises, _ = offset.schedule(offset.offset_shifts(warm), first)
    segments = [0.1e-15, 0.3e-15, -0.2e-15]
    write_pump_run(tmp_path / "run.txt", rises, [0.1e-15] * warm + segments)
    bracket = offset.analyse_bracket(tmp_path / "run.txt", 0.7, warm, first=first)
    assert bracket.charges == pytest.approx(segments, rel=1e-3)
    assert bracket.input_skew == pytest.approx(0.0, abs=0.05e-12)
    with pytest.raises(SimulationError):
        offset.analyse_bracket(tmp_path / "run.txt", 0.7, warm + 1, first=first)
    with pytest.raises(SimulationError):
        offset.analyse_bracket(tmp_path / "run.txt", 0.7, warm, first=other)


# seeds

def result(offset_ps, skew_ps=0.0):
    return offset.Offset(21, 0.0, 0.022, offset_ps, skew_ps)


def test_pin_offset_adds_the_receiver_skew():
    assert offset.pin_offset(result(3.0, -1.5)) == pytest.approx(1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_seed_margin_takes_each_seed_against_its_own_side(order):
    # lagging seed 12 ps against a 30 ps lag edge, leading seed -15 ps against a 20 ps lead edge
    seeds = [result(12.0), result(-15.0), result(2.0)][::order]
    assert offset.seed_margin(seeds, lead_ps=20.0, lag_ps=30.0) == pytest.approx(5.0)
    assert offset.seed_margin(seeds, lead_ps=30.0, lag_ps=20.0) == pytest.approx(8.0)


def test_seed_margin_fails_without_seeds():
    with pytest.raises(SimulationError):
        offset.seed_margin([], 20.0, 20.0)


def case_starts(name, tags):
    judges = {tag: operating_point.SEEDS for tag in tags}
    points = operating_point.read_points(CASES / name, judges, "xpll.xbias", 0.7)
    return offset.case_starts(points)


def test_case_starts_read_each_case():
    starts = case_starts("offset_seed_op", ["seed01", "seed02"])
    assert starts["seed01"]["xpll.dummy"] == pytest.approx(0.355977)
    assert starts["seed02"]["xpll.dummy"] == pytest.approx(0.35712)
    assert starts["seed01"]["xpll.xcp.pref"] == pytest.approx(0.4012)
    assert "vctrl" not in starts["seed01"]


def test_case_starts_keep_the_blocks_nodes_alone():
    start = case_starts("offset_seed_op", ["seed01"])["seed01"]
    assert sorted(start) == ["xpll.dummy", "xpll.nbias", "xpll.pbias", "xpll.xcp.pref"]


@pytest.mark.parametrize("tags", [["seed01"], ["seed02"], ["seed03"]])
def test_case_starts_fail_on_a_value_that_is_not_finite_a_missing_case_or_node(tags):
    with pytest.raises(SimulationError):
        case_starts("offset_seed_op_garbled", tags)


# lock window

def test_held_levels_read_high_and_low():
    time = np.linspace(0.0, 3 * PERIOD, 3001)
    rises = [0.0, PERIOD, 2 * PERIOD]
    phase_ok = np.where(time < PERIOD * 1.1, 0.7, 0.0)
    assert offset.held_levels(time, phase_ok, rises[:2], 0.7) == [1, 0]


def test_held_levels_fail_on_a_level_between():
    time = np.linspace(0.0, 2 * PERIOD, 2001)
    with pytest.raises(SimulationError):
        offset.held_levels(time, np.full_like(time, 0.35), [0.0], 0.7)


def test_window_edge_brackets_the_change():
    skews = np.array([6, 12, 18, 24, 30, 36]) * 1e-12
    assert offset.window_edge(skews, [1, 1, 1, 1, 0, 0]) == pytest.approx((24e-12, 30e-12))
    assert offset.window_edge(skews, [1, 0, 0, 0, 0, 0]) == pytest.approx((6e-12, 12e-12))


@pytest.mark.parametrize("levels", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 1, 0]])
def test_window_edge_fails_when_undecided(levels):
    with pytest.raises(SimulationError):
        offset.window_edge(np.array([6, 12, 18, 24]) * 1e-12, levels)


def test_window_edge_fails_on_unsorted_skews():
    with pytest.raises(SimulationError):
        offset.window_edge(np.array([12, 6, 18]) * 1e-12, [1, 1, 0])


# loop run figures

def test_largest_step_is_the_longest_interval():
    time = np.array([0.0, 1e-12, 1.5e-12, 4e-12, 5e-12])
    assert loop.largest_step(time) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("time", [np.array([0.0]), np.array([0.0, 2e-12, 1e-12])])
def test_largest_step_fails_on_too_few_or_unordered_points(time):
    with pytest.raises(SimulationError):
        loop.largest_step(time)


def test_least_level_looks_only_inside_the_window():
    time = np.linspace(0.0, 10e-9, 101)
    value = np.full_like(time, 0.7)
    value[5] = 0.0
    value[60] = 0.3
    assert loop.least_level(time, value, 2e-9, 10e-9) == pytest.approx(0.3)
    assert loop.least_level(time, value, 0.0, 10e-9) == pytest.approx(0.0)


def test_least_level_fails_on_an_empty_window():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(SimulationError):
        loop.least_level(time, np.ones_like(time), 20e-9, 30e-9)


def test_segment_means_take_their_own_warm_up():
    warm = offset.WARM_CYCLES + 2
    charges = [1e-15] * warm + [1e-15, 3e-15, -2e-15]
    assert offset.segment_means(charges, warm) == pytest.approx([1e-15, 3e-15, -2e-15])
    with pytest.raises(SimulationError):
        offset.segment_means(charges)


# repeats of an unsettled run

def settling_attempts(settles_at, seconds=(3.0, 5.0)):
    calls = []

    def attempt(warm):
        calls.append(warm)
        if warm < settles_at:
            error = offset.SettlingError("the charge a cycle is still settling")
            error.cpu_s = seconds[0]
            raise error
        return f"result at {warm}", seconds[1]
    return attempt, calls


def test_an_unsettled_run_is_repeated_with_more_warm_up_and_its_cpu_counted():
    attempt, calls = settling_attempts(settles_at=20)
    result, cpu, warm = offset.until_settled(attempt, "seed06", counts=(10, 20))
    assert (result, cpu, warm, calls) == ("result at 20", 8.0, 20, [10, 20])


def test_a_settled_run_is_not_repeated():
    attempt, calls = settling_attempts(settles_at=10)
    assert offset.until_settled(attempt, "code21", counts=(10, 20)) == ("result at 10", 5.0, 10)
    assert calls == [10]


def test_a_run_still_unsettled_after_the_last_repeat_fails():
    attempt, calls = settling_attempts(settles_at=40)
    with pytest.raises(offset.SettlingError):
        offset.until_settled(attempt, "seed06", counts=(10, 20))
    assert calls == [10, 20]


def test_another_failure_is_not_repeated():
    calls = []

    def attempt(warm):
        calls.append(warm)
        raise SimulationError("no simulator output")
    with pytest.raises(SimulationError, match="no simulator output"):
        offset.until_settled(attempt, "code18", counts=(10, 20))
    assert calls == [10]


def test_segment_means_raise_a_settling_error_that_can_be_repeated():
    charges = [0.0] * offset.WARM_CYCLES + [0.05e-15, 1e-15, -2e-15]
    with pytest.raises(offset.SettlingError):
        offset.segment_means(charges)


# solved start

def start_log(values, before="", after=""):
    """A run log with ngspice's initial transient solution table of the given nodes."""
    rows = "\n".join(f"{name:<38}{value:>12g}" for name, value in values.items())
    return (f"Using SPARSE 1.3 as Direct Linear Solver\n{before}\nInitial Transient Solution\n"
            f"--------------------------\n\nNode                                   Voltage\n"
            f"----                                   -------\n{rows}\n\n{after}No. of Data Rows : 1862\nDECK-END\n")


PUMP_START = {"xpll.nbias": 0.2216, "xpll.pbias": 0.3959, "xpll.dummy": 0.3568}
CLEARED = {"up": 1.7e-6, "upb": 0.699998, "dn": 1.7e-6, "dnb": 0.699998}


def test_initial_solution_reads_every_node():
    values = offset.initial_solution(start_log({**CLEARED, **PUMP_START, "vsupply#branch": -3.3e-4}))
    assert values["xpll.pbias"] == pytest.approx(0.3959)
    assert values["vsupply#branch"] == pytest.approx(-3.3e-4)
    assert len(values) == 8


@pytest.mark.parametrize("log", ["Using SPARSE 1.3\nDECK-END\n",
                                 "Initial Transient Solution\n-----\n\nDECK-END\n",
                                 "Initial Transient Solution\nup 1e-6\nupb 0.7x\n"])
def test_initial_solution_fails_when_missing_empty_or_garbled(log):
    with pytest.raises(SimulationError):
        offset.initial_solution(log)


def test_a_start_at_the_cases_point_with_the_pfd_cleared_passes():
    warned = "Warning: singular matrix:  check node n.xlock.nload2#di\nNote: Dynamic gmin stepping completed\n"
    offset.judge_start(start_log({**CLEARED, **PUMP_START}, before=warned), PUMP_START, 0.7)


@pytest.mark.parametrize("node, error", [("xpll.pbias", 2e-3), ("xpll.dummy", -2e-3)])
def test_a_start_away_from_the_cases_point_fails(node, error):
    moved = {**PUMP_START, node: PUMP_START[node] + error}
    with pytest.raises(SimulationError, match=node):
        offset.judge_start(start_log({**CLEARED, **moved}), PUMP_START, 0.7)


@pytest.mark.parametrize("pin, level", [("up", 0.7), ("dn", 0.4), ("upb", 0.0), ("dnb", 0.3)])
def test_a_start_without_the_pfd_cleared_fails(pin, level):
    with pytest.raises(SimulationError, match="PFD"):
        offset.judge_start(start_log({**CLEARED, pin: level, **PUMP_START}), PUMP_START, 0.7)


def test_a_start_missing_a_node_or_warning_after_it_fails():
    with pytest.raises(SimulationError, match="xpll.dummy"):
        offset.judge_start(start_log({**CLEARED, "xpll.nbias": 0.2216, "xpll.pbias": 0.3959}), PUMP_START, 0.7)
    late = "Warning: singular matrix:  check node n.xpll.xcp.nup#t\n"
    with pytest.raises(SimulationError, match="singular"):
        offset.judge_start(start_log({**CLEARED, **PUMP_START}, after=late), PUMP_START, 0.7)


class FakeRun:
    def __init__(self, log, cpu_s):
        self.log = log
        self.cpu_s = cpu_s


def fake_runs(monkeypatch, failing=()):
    """run_deck and analyse_bracket stand-ins; returns [way, warm, first] of every deck run.

    failing: the ways of starting whose operating point is not found, or warm-up counts that leave
    the charge settling.
    """
    calls = []

    def run_deck(text, folder, tag, fatal):
        lines = text.splitlines()
        held = next(line for line in lines if line.startswith(".ic "))
        if next(line for line in lines if line.startswith("tran ")).endswith(" uic"):
            way = offset.QUIET
        else:
            way = offset.HELD if "xpfd.clear" in held else offset.SOLVED
        calls.append([way, None, None])
        if way in failing:
            raise failed("gmin stepping failed", 4.0)
        return FakeRun(start_log({**CLEARED, **PUMP_START}), 10.0)

    def analyse_bracket(path, vdd, warm, centre, first):
        calls[-1][1:] = [warm, first]
        if warm in failing:
            raise offset.SettlingError("still settling")
        return offset.Bracket((0.1e-15, 0.3e-15, -0.1e-15), 0.0)

    monkeypatch.setattr(offset, "run_deck", run_deck)
    monkeypatch.setattr(offset, "analyse_bracket", analyse_bracket)
    return calls


WHOLE_START = {**PUMP_START, "xpfd.clear": 0.7}


def test_a_run_starts_from_its_solved_point(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    bracket, cpu, warm, way = offset.measure_run(TT, 21, 0.35, WHOLE_START, tmp_path, "code21")
    assert calls == [[offset.SOLVED, offset.WARM_CYCLES, offset.START]]
    assert (cpu, warm, way) == (10.0, offset.WARM_CYCLES, offset.SOLVED)


def test_a_run_whose_start_is_not_found_holds_the_detectors(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, failing=(offset.SOLVED,))
    bracket, cpu, warm, way = offset.measure_run(TT, 21, 0.35, WHOLE_START, tmp_path, "seed05")
    assert calls == [[offset.SOLVED, None, None], [offset.HELD, offset.WARM_CYCLES, offset.START]]
    assert (cpu, warm, way) == (14.0, offset.WARM_CYCLES, offset.HELD)


def test_a_run_found_neither_way_falls_back_to_a_quiet_start(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, failing=(offset.SOLVED, offset.HELD))
    bracket, cpu, warm, way = offset.measure_run(TT, 21, 0.35, WHOLE_START, tmp_path, "seed05")
    assert [call[0] for call in calls] == [offset.SOLVED, offset.HELD, offset.QUIET]
    assert calls[-1][1:] == [offset.QUIET_WARM_STEPS[0], offset.QUIET_START]
    assert (cpu, warm, way) == (18.0, offset.QUIET_WARM_STEPS[0], offset.QUIET)


def test_a_run_found_no_way_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, failing=(offset.SOLVED, offset.HELD, offset.QUIET))
    with pytest.raises(SimulationError, match="gmin"):
        offset.measure_run(TT, 21, 0.35, WHOLE_START, tmp_path, "seed05")


def test_an_unsettled_solved_run_takes_more_warm_up_and_does_not_fall_back(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, failing=(offset.WARM_STEPS[0],))
    _, cpu, warm, way = offset.measure_run(TT, 21, 0.35, WHOLE_START, tmp_path, "seed01")
    assert [call[0] for call in calls] == [offset.SOLVED, offset.SOLVED]
    assert (cpu, warm, way) == (20.0, offset.WARM_STEPS[1], offset.SOLVED)


def test_a_held_start_holds_every_node():
    deck = offset.deck(TT, 21, 0.35, WHOLE_START, offset.offset_shifts(), "seed05", uic=False, hold=True)
    held = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(xpfd.clear)=0.7" in held and "v(xpll.dummy)=0.3568" in held
    assert ".nodeset" not in deck


def test_pump_nodes_are_held_and_the_others_only_guessed():
    start = {**PUMP_START, "xpfd.clear": 0.7, "phase_ok": 0.0}
    deck = offset.deck(TT, 21, 0.35, start, offset.offset_shifts(), "code21", uic=False)
    lines = deck.splitlines()
    held = next(line for line in lines if line.startswith(".ic "))
    guessed = next(line for line in lines if line.startswith(".nodeset "))
    assert all(f"v({name})" in held for name in PUMP_START) and "xpfd" not in held
    assert "v(xpfd.clear)=0.7" in guessed and "v(phase_ok)=0" in guessed and "xpll" not in guessed
    assert lines.index(f"save {' '.join(offset.SIGNALS)}") == lines.index(next(line for line in lines
                                                                              if line.startswith("tran "))) - 1


def test_the_detectors_start_cleared_at_tt(tmp_path):
    from kit_corner import kit_corner
    corner = kit_corner(tmp_path / "kit", ("ref_rx", "pfd", "lock_window"))
    values, cpu = offset.detector_start(corner, tmp_path / "detectors")
    assert max(values["up"], values["dn"]) < 0.07 and min(values["upb"], values["dnb"]) > 0.63
    assert "xpfd.clear" in values and "phase_ok" in values and cpu > 0
    assert not any("#" in name or name in ("vdd", "reference_source", "divider_source", "en_drive") for name in values)
    assert "ref_in" in values and "en" in values
