import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks_fit  # noqa: E402
from model.blocks_fit import Blocks, FitError  # noqa: E402
from pllsim import operating_point  # noqa: E402
from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

CASES = Path(__file__).with_name("cases")
POINTS = (0.2, 0.35, 0.5)


# band curves

CURVE = (0.2, 0.25, 0.3, 0.35, 0.4, 0.5)
# band 14 of the loaded ring at tt, measured every 25 mV: the slope peaks near mid
RING_V = (0.2, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425, 0.45, 0.475, 0.5)
RING_F = (2.999e9, 3.048e9, 3.140e9, 3.289e9, 3.490e9, 3.719e9, 3.943e9, 4.125e9, 4.250e9, 4.332e9,
          4.388e9, 4.429e9, 4.459e9)


def test_curve_passes_its_points():
    frequencies = (3.0e9, 3.14e9, 3.49e9, 3.94e9, 4.25e9, 4.46e9)
    assert np.allclose(blocks_fit.band_frequency(CURVE, frequencies, np.array(CURVE)), frequencies,
                       rtol=1e-14, atol=0)


def test_quadratic_gives_its_own_slope_at_inner_points():
    # f = 4e9 + 8e9 (v - 0.35) - 20e9 (v - 0.35)^2, whose parabolas through three points are exact
    def exact(v):
        return 4e9 + 8e9 * (v - 0.35) - 20e9 * (v - 0.35) ** 2
    frequencies = [exact(v) for v in CURVE]
    assert blocks_fit.curve_slopes(CURVE, frequencies)[2:5] == pytest.approx([10e9, 8e9, 6e9], rel=1e-9)
    # band_gain takes a central difference, which straddles the change of interval at a point
    assert blocks_fit.band_gain(CURVE, frequencies, 0.35) == pytest.approx(8e9, rel=1e-3)
    assert blocks_fit.band_gain(CURVE, frequencies, 0.4) == pytest.approx(6e9, rel=1e-3)


def test_flat_ends_give_a_smooth_step():
    # zero slopes on both sides of the step, so the middle interval is 3 t^2 - 2 t^3
    points, frequencies = (0.0, 1.0, 2.0, 3.0), (1e9, 1e9, 2e9, 2e9)
    assert blocks_fit.band_frequency(points, frequencies, 1.5) == pytest.approx(1.5e9)
    assert blocks_fit.band_gain(points, frequencies, 1.5) == pytest.approx(1.5e9, rel=1e-6)
    assert blocks_fit.band_gain(points, frequencies, 1.25) == pytest.approx(1.125e9, rel=1e-6)


def test_steep_slope_is_held_to_the_circle():
    # secants 0.1 and 9.9 GHz/V: the middle point's slope of 5 GHz/V lies at a, b = 1, 50 on the
    # first interval and is scaled by 3 / sqrt(2501)
    slopes = blocks_fit.curve_slopes((0.0, 1.0, 2.0), (0.0, 0.1e9, 10e9))
    scale = 3 / np.sqrt(2501)
    assert slopes == pytest.approx([scale * 0.1e9, scale * 5e9, 9.9e9], rel=1e-12)
    assert blocks_fit.band_gain((0.0, 1.0, 2.0), (0.0, 0.1e9, 10e9), 1.0, step=1e-7) == pytest.approx(
        scale * 5e9, rel=1e-4)


def test_curve_is_monotone_and_stays_between_its_points():
    picked = [RING_V.index(v) for v in CURVE]
    frequencies = [RING_F[index] for index in picked]
    grid = np.linspace(0.2, 0.5, 3001)
    curve = blocks_fit.band_frequency(CURVE, frequencies, grid)
    assert np.all(np.diff(curve) > 0)
    # a step in the data: a plain cubic spline would overshoot both flat parts
    points, steps = (0.0, 1.0, 2.0, 3.0, 4.0), (1e9, 1e9, 1.01e9, 2e9, 2e9)
    curve = blocks_fit.band_frequency(points, steps, np.linspace(0, 4, 4001))
    assert np.all(np.diff(curve) >= -1e-6)
    assert curve.min() == pytest.approx(1e9) and curve.max() == pytest.approx(2e9)


def test_curve_slope_is_continuous():
    frequencies = [RING_F[RING_V.index(v)] for v in CURVE]
    for v in CURVE:
        below = blocks_fit.band_gain(CURVE, frequencies, v - 2e-5, step=1e-5)
        above = blocks_fit.band_gain(CURVE, frequencies, v + 2e-5, step=1e-5)
        assert above == pytest.approx(below, rel=2e-3)


def test_curve_follows_the_ring_between_its_points():
    frequencies = [RING_F[RING_V.index(v)] for v in CURVE]
    curve = blocks_fit.band_frequency(CURVE, frequencies, np.array(RING_V))
    assert np.max(np.abs(curve / np.array(RING_F) - 1)) < 0.004
    # the slope at mid against the 50 mV chord about it
    assert blocks_fit.band_gain(CURVE, frequencies, 0.35) == pytest.approx((4.125e9 - 3.719e9) / 0.05, rel=0.08)


def test_curve_continues_straight_with_the_end_slopes():
    frequencies = (3.0e9, 3.14e9, 3.49e9, 3.94e9, 4.25e9, 4.46e9)
    slopes = blocks_fit.curve_slopes(CURVE, frequencies)
    assert slopes[0] == pytest.approx(0.14e9 / 0.05) and slopes[-1] == pytest.approx(0.21e9 / 0.1)
    assert blocks_fit.band_frequency(CURVE, frequencies, 0.1) == pytest.approx(3.0e9 - 0.1 * slopes[0])
    assert blocks_fit.band_frequency(CURVE, frequencies, 0.6) == pytest.approx(4.46e9 + 0.1 * slopes[-1])
    assert blocks_fit.band_gain(CURVE, frequencies, 0.6) == pytest.approx(slopes[-1], rel=1e-6)


def test_curve_refuses_points_out_of_order():
    with pytest.raises(FitError):
        blocks_fit.band_frequency((0.2, 0.35, 0.3), (3e9, 4e9, 4.5e9), 0.3)
    with pytest.raises(FitError):
        blocks_fit.band_frequency((0.2, 0.35, 0.5), (3e9, 4e9), 0.3)


def test_control_points_hold_the_preset_taps():
    points = blocks_fit.control_points(0.7)
    assert points == pytest.approx((0.2, 0.249478, 0.298956, 0.324478, 0.35, 0.375522, 0.401044, 0.5), abs=1e-6)
    points = blocks_fit.control_points(0.665)
    assert (points[2], points[6]) == pytest.approx((0.3325 - 0.048493, 0.3325 + 0.048493), abs=1e-6)


def blocks(**changes):
    values = dict(vdd=0.7, rscale=1.0, cscale=1.0, v_points=POINTS,
                  frequencies=[(3e9, 4e9, 4.6e9)] * 32, pump_up=[1e-6 * code for code in range(64)],
                  pump_down=[1e-6 * code for code in range(64)], reset_pulse=40e-12, divider_delay=80e-12)
    values.update(changes)
    return Blocks(**values)


def test_restricted_blocks_refuse_what_they_did_not_measure():
    frequencies = [None] * 32
    frequencies[14] = (3e9, 4e9, 4.6e9)
    pump_up = [None] * 64
    pump_up[21] = 21e-6
    fitted = blocks(frequencies=frequencies, pump_up=pump_up, pump_down=list(pump_up))
    assert fitted.bands == [14] and fitted.codes == [21] and not fitted.complete
    assert fitted.frequency(14, 0.35) == pytest.approx(4e9)
    assert fitted.pump_current(21) == pytest.approx(21e-6)
    with pytest.raises(FitError):
        fitted.frequency(13, 0.35)
    with pytest.raises(FitError):
        fitted.pump_current(20)
    with pytest.raises(FitError):
        blocks(frequencies=[None] * 32)
    with pytest.raises(FitError):
        blocks(pump_up=pump_up)


def test_blocks_give_gain_and_mean_current():
    fitted = blocks(pump_down=[1.1e-6 * code for code in range(64)])
    assert fitted.pump_current(40) == pytest.approx(42e-6)
    assert fitted.gain(3, 0.35) == pytest.approx((4.6e9 - 3e9) / 0.3, rel=1e-6)


@pytest.mark.parametrize("changes", [dict(frequencies=[(3e9, 4e9, 4.6e9)] * 31),
                                     dict(pump_up=[1e-6] * 63),
                                     dict(v_points=(0.35, 0.2, 0.5)),
                                     dict(frequencies=[(3e9, float("nan"), 4.6e9)] * 32),
                                     dict(reset_pulse=0.0),
                                     dict(divider_delay=-1e-12)])
def test_blocks_refuse_bad_fits(changes):
    with pytest.raises(FitError):
        blocks(**changes)


# ring segments

def ring_waves(frequencies, segment=1.5e-9, step=1e-12, lag=4 / 7):
    time = np.arange(0, segment * len(frequencies), step)
    phase = np.zeros_like(time)
    for index, freq in enumerate(frequencies):
        inside = time >= index * segment
        phase[inside] = (index * 1000) + freq * (time[inside] - index * segment)
    tap = 0.35 * (1 + np.sin(2 * np.pi * phase))
    later = 0.35 * (1 + np.sin(2 * np.pi * (phase - lag)))
    return time, tap, later


WINDOWS = [(0.0, 1.5e-9), (1.5e-9, 3e-9), (3e-9, 4.5e-9)]


def test_segment_frequencies_and_lag():
    time, tap, later = ring_waves([4.0e9, 2.5e9, 6.2e9])
    results = blocks_fit.segment_frequencies(time, tap, later, 0.7, WINDOWS)
    assert [freq for freq, _ in results] == pytest.approx([4.0e9, 2.5e9, 6.2e9], rel=1e-4)
    assert [lag for _, lag in results] == pytest.approx([4 / 7] * 3, abs=2e-3)


def test_segment_without_a_whole_cycle_fails():
    time, tap, later = ring_waves([4.0e9, 0.5e9])
    with pytest.raises(FitError):
        blocks_fit.segment_frequencies(time, tap, later, 0.7, WINDOWS[:2])


def test_segment_is_timed_over_its_end_only():
    # the first half of each segment runs 10% fast, as a ring that has not yet settled
    time, tap, later = ring_waves([4.4e9, 4.0e9, 3.3e9, 3.0e9], segment=0.75e-9)
    windows = [(0.0, 1.5e-9), (1.5e-9, 3e-9)]
    results = blocks_fit.segment_frequencies(time, tap, later, 0.7, windows, timed=0.5)
    assert [freq for freq, _ in results] == pytest.approx([4.0e9, 3.0e9], rel=1e-4)


def test_schedule_covers_every_point_once_and_never_jumps_the_control():
    schedule = blocks_fit.ring_schedule(POINTS)
    assert sorted((code, index) for code, index, _, _ in schedule) == [(c, i) for c in range(32) for i in range(3)]
    for before, after in zip(schedule, schedule[1:]):
        assert after[2] == pytest.approx(before[3])
        assert abs(after[1] - before[1]) <= 1
    holds = {(code, index): stop - start for code, index, start, stop in schedule}
    assert holds[(31, 0)] > 2.5 * holds[(0, 1)]


def test_restricted_schedule_runs_its_bands_alone():
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.ring_schedule(points, [14, 20])
    count = len(points)
    assert [(code, index) for code, index, _, _ in schedule] == ([(14, i) for i in range(count)]
                                                                 + [(20, i) for i in reversed(range(count))])
    whole = {(code, index): stop - start for code, index, start, stop in blocks_fit.ring_schedule(points)}
    for code, index, start, stop in schedule:
        assert stop - start == pytest.approx(whole[(code, index)])


def test_shorter_holds_scale_every_point_but_the_first():
    points = blocks_fit.control_points(0.7)
    whole = blocks_fit.ring_schedule(points)
    short = blocks_fit.ring_schedule(points, hold=0.6 * blocks_fit.RING_HOLD)
    assert [(code, index) for code, index, _, _ in short] == [(code, index) for code, index, _, _ in whole]
    assert short[0] == whole[0]
    for (_, _, start, stop), (_, _, whole_start, whole_stop) in zip(short[1:], whole[1:]):
        assert stop - start == pytest.approx(0.6 * (whole_stop - whole_start), rel=1e-12)
    for before, after in zip(short, short[1:]):
        assert after[2] == before[3]


def probe_frequencies(points, schedule, periods):
    """Probe frequencies that give each probe point the period per unit of hold factor in periods."""
    return [1 / (period * blocks_fit.hold_factor(code, points[index], points))
            for (code, index, _, _), period in zip(schedule, periods)]


@pytest.mark.parametrize("worst", range(len(blocks_fit.RING_PROBES)))
def test_ring_hold_follows_the_longest_period_of_the_probe(worst):
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.probe_schedule(points)
    periods = [140e-12 if index == worst else 120e-12 for index in range(len(schedule))]
    hold = blocks_fit.ring_hold(points, schedule, probe_frequencies(points, schedule, periods))
    assert hold == pytest.approx(blocks_fit.RING_PERIODS * 140e-12, rel=1e-12)


@pytest.mark.parametrize("worst", range(len(blocks_fit.RING_PROBES)))
def test_slow_ring_keeps_its_whole_hold(worst):
    points = blocks_fit.control_points(0.665)
    schedule = blocks_fit.probe_schedule(points)
    periods = [240e-12 if index == worst else 210e-12 for index in range(len(schedule))]
    assert blocks_fit.ring_hold(points, schedule, probe_frequencies(points, schedule, periods)) == \
        blocks_fit.RING_HOLD


@pytest.mark.parametrize("change", ["missing", "zero", "negative", "nan"])
def test_ring_hold_of_a_garbled_probe_fails(change):
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.probe_schedule(points)
    frequencies = probe_frequencies(points, schedule, [130e-12] * len(schedule))
    if change == "missing":
        frequencies = frequencies[:-1]
    else:
        frequencies[1] = {"zero": 0.0, "negative": -4e9, "nan": float("nan")}[change]
    with pytest.raises(FitError):
        blocks_fit.ring_hold(points, schedule, frequencies)


def test_probe_holds_each_point_as_the_slow_corners_sweep():
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.probe_schedule(points)
    assert [(code, index) for code, index, _, _ in schedule] == list(blocks_fit.RING_PROBES)
    whole = {(code, index): stop - start for code, index, start, stop in blocks_fit.ring_schedule(points)}
    for code, index, start, stop in schedule:
        assert stop - start == pytest.approx(whole[(code, index)], rel=1e-12)


def write_ring_output(path, schedule, frequencies, lag=4 / 7, step=1e-12, stop=None):
    """A ring deck's output in wrdata form, each point running at its own frequency."""
    stop = schedule[-1][3] if stop is None else stop
    time = np.append(np.arange(0, stop, step), stop)
    rate = np.zeros_like(time)
    for (_, _, start, end), freq in zip(schedule, frequencies):
        rate[(time >= start) & (time < end + step / 2)] = freq
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * step)))
    tap = 0.35 * (1 + np.sin(2 * np.pi * phase))
    later = 0.35 * (1 + np.sin(2 * np.pi * (phase - lag)))
    rows = "\n".join(f" {t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, tap, later))
    path.write_text(" time v(tap_div) v(xring.n2)\n" + rows + "\n")


def test_ring_output_gives_each_band_at_each_point(tmp_path):
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.ring_schedule(points, [14])
    truth = [3.0e9 + 0.2e9 * index for _, index, _, _ in schedule]
    write_ring_output(tmp_path / "ring.txt", schedule, truth)
    frequencies = blocks_fit.ring_frequencies(tmp_path / "ring.txt", schedule, points, 0.7, schedule[-1][3])
    assert frequencies[14] == pytest.approx([3.0e9 + 0.2e9 * index for index in range(len(points))], rel=2e-4)
    assert all(row is None for band, row in enumerate(frequencies) if band != 14)


def test_ring_output_missing_garbled_short_or_in_the_wrong_mode_fails(tmp_path):
    points = blocks_fit.control_points(0.7)
    schedule = blocks_fit.ring_schedule(points, [14])
    with pytest.raises(SimulationError):
        blocks_fit.ring_frequencies(tmp_path / "none.txt", schedule, points, 0.7, schedule[-1][3])
    with pytest.raises(SimulationError):
        blocks_fit.ring_frequencies(CASES / "model_ring_garbled.txt", schedule, points, 0.7, schedule[-1][3])
    write_ring_output(tmp_path / "short.txt", schedule, [4e9] * len(schedule), stop=schedule[-1][3] * 0.8)
    with pytest.raises(SimulationError):
        blocks_fit.ring_frequencies(tmp_path / "short.txt", schedule, points, 0.7, schedule[-1][3])
    write_ring_output(tmp_path / "mode.txt", schedule, [4e9] * len(schedule), lag=1 / 7)
    with pytest.raises(FitError, match="wrong mode"):
        blocks_fit.ring_frequencies(tmp_path / "mode.txt", schedule, points, 0.7, schedule[-1][3])


# pump

def test_restricted_pump_schedule_holds_each_code_as_the_whole_sweep():
    whole = blocks_fit.pump_schedule()
    alone = blocks_fit.pump_schedule([21])
    assert [(code, up) for *_, code, up in alone] == [(21, True), (21, False)]
    assert [stop - start for start, stop, *_ in alone] == pytest.approx([stop - start for start, stop, *_ in whole[:2]])
    up = [1e-6 * code for code in range(64)]
    time, current = pump_trace(up, up)
    keep = time <= alone[-1][1]
    measured_up, measured_down = blocks_fit.pump_currents(time[keep], current[keep], [0])
    assert measured_up[0] == pytest.approx(0.0, abs=1e-15) and measured_up[1] is None


def test_code_one_settles_from_the_idle_legs_for_longer_than_every_other_code():
    for codes in (range(64), [0, 1, 2], [1, 5]):
        schedule = blocks_fit.pump_schedule(codes)
        up_slots = {code: stop - start for start, stop, code, up in schedule if up}
        assert up_slots[1] == pytest.approx(20e-9 + blocks_fit.PUMP_UP)
        assert all(slot == pytest.approx(3e-9 + blocks_fit.PUMP_UP) for code, slot in up_slots.items() if code != 1)
        starts = [start for start, *_ in schedule]
        assert starts == sorted(starts) and all(stop > start for start, stop, *_ in schedule)


def pump_trace(up, down):
    """A current trace holding each case's value over its schedule slot, as the sweep deck writes it."""
    schedule = blocks_fit.pump_schedule()
    time = np.arange(0, schedule[-1][1] + 1e-12, 10e-12)
    current = np.zeros_like(time)
    for start, stop, code, is_up in schedule:
        inside = (time >= start) & (time <= stop)
        current[inside] = up[code] if is_up else -down[code]
    return time, current


def test_pump_currents_by_code_and_direction():
    up = [1e-6 * code for code in range(64)]
    down = [1.05e-6 * code for code in range(64)]
    measured_up, measured_down = blocks_fit.pump_currents(*pump_trace(up, down))
    assert measured_up == pytest.approx(up, rel=1e-9, abs=1e-15)
    assert measured_down == pytest.approx(down, rel=1e-9, abs=1e-15)


def test_pump_current_of_the_wrong_sign_fails():
    up = [1e-6 * code for code in range(64)]
    down = [-1e-6 * code for code in range(64)]
    with pytest.raises(FitError):
        blocks_fit.pump_currents(*pump_trace(up, down))


def test_short_pump_trace_fails():
    time, current = pump_trace([1e-6] * 64, [1e-6] * 64)
    keep = time < time[-1] / 2
    with pytest.raises(FitError):
        blocks_fit.pump_currents(time[keep], current[keep])


# lock window threshold

def test_threshold_from_both_sides():
    offsets = [-30e-12, -20e-12, -10e-12, 10e-12, 20e-12, 30e-12, 40e-12]
    in_lock = [False, True, True, True, True, False, False]
    # leading side 25 ps, lagging side 25 ps
    assert blocks_fit.window_threshold(offsets, in_lock) == pytest.approx(25e-12)
    in_lock = [False, False, True, True, True, True, False]
    # leading side 15 ps, lagging side 35 ps, in either order of the list
    assert blocks_fit.window_threshold(offsets, in_lock) == pytest.approx(25e-12)
    assert blocks_fit.window_threshold(offsets[::-1], in_lock[::-1]) == pytest.approx(25e-12)


def test_threshold_needs_both_readings_on_each_side():
    offsets = [-20e-12, -10e-12, 10e-12, 20e-12]
    with pytest.raises(FitError):
        blocks_fit.window_threshold(offsets, [True, True, True, False])
    with pytest.raises(FitError):
        blocks_fit.window_threshold(offsets, [True, False, True, True])


def test_threshold_out_of_order_fails():
    offsets = [-30e-12, -20e-12, -10e-12, 10e-12, 20e-12, 30e-12]
    with pytest.raises(FitError):
        blocks_fit.window_threshold(offsets, [True, False, True, True, False, False])


def test_pulse_after():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.where((time > 100e-12) & (time < 146e-12), 0.7, 0.0)
    rise, fall = blocks_fit.pulse_after(time, value, 0.35, 50e-12, 500e-12)
    assert fall - rise == pytest.approx(46e-12, abs=1.1e-12)
    with pytest.raises(FitError):
        blocks_fit.pulse_after(time, value, 0.35, 200e-12, 500e-12)


# divider

def divider_waves(delay, ratio=16, clock=4e9, step=0.5e-12, cycles=64):
    time = np.arange(0, cycles / clock, step)
    # the clock rises where its phase is a quarter past a whole cycle, the divider `delay` after
    # every ratio-th of those edges
    source = 0.35 * (1 + np.sin(2 * np.pi * (clock * time - 0.25)))
    divided = 0.35 * (1 + np.sin(2 * np.pi * (clock * (time - delay) - 0.25) / ratio))
    return time, source, divided


def test_divider_delay():
    assert blocks_fit.divider_delay(*divider_waves(84e-12), 0.7) == pytest.approx(84e-12, abs=0.2e-12)
    assert blocks_fit.divider_delay(*divider_waves(30e-12), 0.7) == pytest.approx(30e-12, abs=0.2e-12)


def test_divider_of_the_wrong_ratio_fails():
    with pytest.raises(FitError):
        blocks_fit.divider_delay(*divider_waves(84e-12, ratio=8), 0.7)
    time, source, divided = divider_waves(84e-12, cycles=20)
    with pytest.raises(FitError):
        blocks_fit.divider_delay(time, source, divided, 0.7)


# operating points over seeds

def pump_points(name, tags):
    judges = {tag: operating_point.SEEDS for tag in tags}
    return operating_point.read_points(CASES / name, judges, "xpll.xbias", 0.7)


@pytest.mark.parametrize("up", [True, False])
def test_case_currents_by_tag(up):
    points = pump_points("model_pump_ops", ["seed01", "seed02"])
    currents = blocks_fit.case_currents(points, up)
    sign = 1 if up else -1
    assert currents["seed01"] == pytest.approx(sign * 32.65012e-6)
    assert currents["seed02"] == pytest.approx(-sign * 31.02e-6)
    assert points["seed01"].voltages["xpll.pbias"] == pytest.approx(0.4795524)


def test_case_without_current_or_block_fails():
    with pytest.raises(FitError):
        blocks_fit.case_currents(pump_points("model_pump_ops_no_current", ["seed01"]), True)
    with pytest.raises(SimulationError):
        pump_points("model_pump_ops", ["seed03"])


def test_pump_transient_starts_from_its_solved_first_point():
    class Corner:
        vdd = 0.7

        def includes(self, merged=False):
            return ".include header.spice\n.include cells.spice\n"

    text, _ = blocks_fit.pump_deck(Corner(), ".ic v(xpll.nbias)=0.23", codes=range(2))
    tran = [line for line in text.splitlines() if line.startswith("tran")]
    assert len(tran) == 1 and not tran[0].endswith("uic")
    assert ".ic v(xpll.nbias)=0.23" in text.splitlines()
    assert not any(line.startswith(".nodeset") for line in text.splitlines())


def test_pump_fit_holds_its_solved_point_with_ic(tmp_path, monkeypatch):
    class Corner:
        vdd = 0.7

        def includes(self, merged=False):
            return ""

    solved = operating_point.Point({"xpll.nbias": 0.231, "xpll.xbias.ref_mid": 0.12}, {}, 1e-6, 0.231, 0.41, 0.7)
    decks = []
    monkeypatch.setattr(blocks_fit.operating_point, "solve", lambda *args, **kwargs: solved)

    def stop_at_deck(text, folder, name):
        decks.append(text)
        raise SimulationError("stopped")

    monkeypatch.setattr(blocks_fit, "run_deck", stop_at_deck)
    with pytest.raises(SimulationError):
        blocks_fit.fit_pump(Corner(), tmp_path, codes=range(2))
    lines = decks[0].splitlines()
    assert ".ic v(xpll.nbias)=0.231 v(xpll.xbias.ref_mid)=0.12" in lines
    assert not any(line.startswith(".nodeset") for line in lines)


def test_pump_point_falls_back_to_the_bias_nodesets(tmp_path):
    from model import blocks_fit
    from pllsim.spice import SimulationError
    starts = []

    def solve(lines, folder, vdd, bias, start):
        starts.append(start)
        if "xcp." in start:
            raise SimulationError("no point from the pump's nodesets")
        return "point"

    assert blocks_fit.pump_point([], tmp_path, 0.7, solve=solve) == "point"
    assert starts == [f".nodeset {blocks_fit.loop.ANALOG_NODESETS}", f".nodeset {blocks_fit.BIAS_NODESETS}"]
    assert "xcp." not in blocks_fit.BIAS_NODESETS and "xpll.pbias" in blocks_fit.BIAS_NODESETS


def test_pump_point_fails_when_both_starts_fail(tmp_path):
    from model import blocks_fit
    from pllsim.spice import SimulationError

    def solve(lines, folder, vdd, bias, start):
        raise SimulationError("no point")

    with pytest.raises(SimulationError):
        blocks_fit.pump_point([], tmp_path, 0.7, solve=solve)


# the fits' coarser settings against the finer ones, on the cells at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    from kit_corner import kit_corner
    return kit_corner(tmp_path_factory.mktemp("typical"), None)


def ring_points(corner, folder, points, schedule, step):
    """Frequencies of every point of a ring schedule but the first, which starts the ring."""
    start = schedule[0][2]
    schedule = [(code, index, begin - start, end - start) for code, index, begin, end in schedule]
    deck, stop = blocks_fit.ring_deck(corner, [(code, points[index], begin, end)
                                               for code, index, begin, end in schedule], step)
    run_deck(deck, folder, "ring")
    data = read_wrdata(folder / "ring.txt", ["v(tap_div)", "v(xring.n2)"], tstop=stop)
    return [frequency for frequency, _ in blocks_fit.segment_frequencies(
        data["time"], data["v(tap_div)"], data["v(xring.n2)"], corner.vdd,
        [(begin, end) for *_, begin, end in schedule])][1:]


def test_shorter_ring_holds_read_the_frequencies_of_the_whole_holds(typical, tmp_path):
    # band 14 after band 13's last point, at the probe's hold at tt and at the sweep's whole hold
    points = blocks_fit.control_points(typical.vdd)
    frequencies = {}
    for name, unit in (("whole", blocks_fit.RING_HOLD), ("short", 0.65 * blocks_fit.RING_HOLD)):
        schedule = blocks_fit.ring_schedule(points, [13, 14], unit)[len(points) - 1:len(points) + 3]
        frequencies[name] = ring_points(typical, tmp_path / name, points, schedule, blocks_fit.RING_STEP)
    assert frequencies["short"] == pytest.approx(frequencies["whole"], rel=2e-4, abs=0)


def test_pump_step_reads_the_currents_of_a_20_ps_step(typical, tmp_path, monkeypatch):
    codes = [22]
    lines, _ = blocks_fit.pump_circuit(typical, "", codes)
    start = blocks_fit.pump_point(lines, tmp_path, typical.vdd).ic_line({"xpll.": "xpll."})
    currents = {}
    for name, step in (("fine", 20e-12), ("coarse", blocks_fit.PUMP_STEP)):
        monkeypatch.setattr(blocks_fit, "PUMP_STEP", step)
        deck, stop = blocks_fit.pump_deck(typical, start, "", codes)
        run_deck(deck, tmp_path / name, "pump")
        data = read_wrdata(tmp_path / name / "pump.txt", ["i(vctrl)"], tstop=stop)
        up, down = blocks_fit.pump_currents(data["time"], data["i(vctrl)"], codes)
        currents[name] = [up[22], down[22]]
    assert blocks_fit.PUMP_STEP > 20e-12
    assert currents["coarse"] == pytest.approx(currents["fine"], rel=3e-4, abs=0)


def test_pfd_step_reads_the_reset_pulse_and_window_of_a_1_ps_step(typical, tmp_path, monkeypatch):
    # one aligned cycle after the first, then an offset inside and one outside the window on either side
    monkeypatch.setattr(blocks_fit, "ALIGNED_CYCLES", 2)
    monkeypatch.setattr(blocks_fit, "WINDOW_OFFSETS", [-20e-12, 20e-12, -50e-12, 50e-12])
    figures = {}
    for name, step in (("fine", 1e-12), ("coarse", blocks_fit.PFD_STEP)):
        monkeypatch.setattr(blocks_fit, "PFD_STEP", step)
        reset_pulse, threshold, _ = blocks_fit.fit_pfd(typical, tmp_path / name)
        figures[name] = (reset_pulse, threshold)
    assert blocks_fit.PFD_STEP > 1e-12
    assert figures["coarse"][0] == pytest.approx(figures["fine"][0], abs=0.2e-12, rel=0)
    assert figures["coarse"][1] == pytest.approx(figures["fine"][1], abs=0.01e-12, rel=0)
    assert figures["fine"][1] == pytest.approx(35e-12, abs=0.1e-12, rel=0)


def test_pfd_deck_without_the_window_is_the_aligned_cycles_of_the_whole_deck(typical):
    rises, offsets = blocks_fit.pfd_schedule(window=False)
    whole_rises, whole_offsets = blocks_fit.pfd_schedule()
    assert offsets == [0.0] * blocks_fit.ALIGNED_CYCLES
    assert rises == whole_rises[:blocks_fit.ALIGNED_CYCLES]
    assert whole_offsets[blocks_fit.ALIGNED_CYCLES:] == blocks_fit.WINDOW_OFFSETS
    short, stop = blocks_fit.pfd_deck(typical, window=False)
    whole, whole_stop = blocks_fit.pfd_deck(typical)
    assert stop == pytest.approx(rises[-1] + blocks_fit.PFD_PERIOD)
    assert stop < whole_stop / 5
    for source in ("vreference", "vdivider"):
        line = next(text for text in short.splitlines() if text.startswith(source))
        whole_line = next(text for text in whole.splitlines() if text.startswith(source))
        assert whole_line.startswith(line[:-1])


def test_the_reset_pulse_without_the_window_equals_the_whole_deck(typical, tmp_path, monkeypatch):
    monkeypatch.setattr(blocks_fit, "ALIGNED_CYCLES", 2)
    monkeypatch.setattr(blocks_fit, "WINDOW_OFFSETS", [-20e-12, 20e-12, -50e-12, 50e-12])
    reset_pulse, threshold, _ = blocks_fit.fit_pfd(typical, tmp_path / "whole")
    alone, none, _ = blocks_fit.fit_pfd(typical, tmp_path / "aligned", window=False)
    assert threshold == pytest.approx(35e-12, abs=1e-12, rel=0)
    assert none is None
    assert alone == reset_pulse
    assert 10e-12 < alone < 100e-12


def test_a_pump_sweep_cut_after_a_code_reads_it_as_the_longer_sweep(typical, tmp_path):
    short = blocks_fit.fit_pump(typical, tmp_path / "short", codes=range(4))
    longer = blocks_fit.fit_pump(typical, tmp_path / "longer", codes=range(6))
    assert short[0][:4] == longer[0][:4] and short[1][:4] == longer[1][:4]
    assert short[0][4] is None and longer[0][5] > longer[0][3] > longer[0][1] > 0
