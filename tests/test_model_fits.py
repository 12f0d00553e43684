import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks_fit  # noqa: E402
from model.blocks_fit import Blocks, FitError  # noqa: E402

CASES = Path(__file__).with_name("cases")
POINTS = (0.2, 0.35, 0.5)


# band curves

def test_curve_passes_its_three_points():
    frequencies = (3.0e9, 4.0e9, 4.6e9)
    assert np.allclose(blocks_fit.band_frequency(POINTS, frequencies, np.array(POINTS)), frequencies)


def test_curve_between_points_is_the_quadratic():
    # f = 4e9 + 8e9 (v - 0.35) - 20e9 (v - 0.35)^2 through the three points
    def exact(v):
        return 4e9 + 8e9 * (v - 0.35) - 20e9 * (v - 0.35) ** 2
    frequencies = tuple(exact(v) for v in POINTS)
    assert blocks_fit.band_frequency(POINTS, frequencies, 0.3) == pytest.approx(exact(0.3), rel=1e-12)
    assert blocks_fit.band_gain(POINTS, frequencies, 0.3) == pytest.approx(8e9 - 40e9 * (-0.05), rel=1e-6)
    assert blocks_fit.band_gain(POINTS, frequencies, 0.45) == pytest.approx(8e9 - 40e9 * 0.1, rel=1e-6)


def test_curve_continues_straight_with_the_end_slopes():
    def exact(v):
        return 4e9 + 8e9 * (v - 0.35) - 20e9 * (v - 0.35) ** 2
    frequencies = tuple(exact(v) for v in POINTS)
    slope_low, slope_high = 8e9 + 40e9 * 0.15, 8e9 - 40e9 * 0.15
    assert blocks_fit.band_frequency(POINTS, frequencies, 0.1) == pytest.approx(exact(0.2) - 0.1 * slope_low)
    assert blocks_fit.band_frequency(POINTS, frequencies, 0.6) == pytest.approx(exact(0.5) + 0.1 * slope_high)
    assert blocks_fit.band_gain(POINTS, frequencies, 0.6) == pytest.approx(slope_high, rel=1e-6)


def blocks(**changes):
    values = dict(vdd=0.7, rscale=1.0, cscale=1.0, v_points=POINTS,
                  frequencies=[(3e9, 4e9, 4.6e9)] * 32, pump_up=[1e-6 * code for code in range(64)],
                  pump_down=[1e-6 * code for code in range(64)], reset_pulse=40e-12, divider_delay=80e-12)
    values.update(changes)
    return Blocks(**values)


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


# pump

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

def test_case_results_by_tag():
    log = (CASES / "model_pump_ops.log").read_text()
    results = blocks_fit.case_results(log, ["seed01", "seed02"])
    assert results["seed01"][1] == pytest.approx(32.65012e-6)
    assert results["seed02"][1] == pytest.approx(-31.02e-6)
    assert results["seed01"][0]["xpll.pbias"] == pytest.approx(0.4795524)


def test_case_without_current_or_block_fails():
    with pytest.raises(FitError):
        blocks_fit.case_results((CASES / "model_pump_ops_no_current.log").read_text(), ["seed01"])
    with pytest.raises(FitError):
        blocks_fit.case_results((CASES / "model_pump_ops.log").read_text(), ["seed03"])
