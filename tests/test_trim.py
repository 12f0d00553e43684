import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import trim  # noqa: E402

MID = 0.35
GAIN = 7.73e9
CURRENT = 18.4e-6
PHASES = np.arange(16) / 4


def linear(centre=3.987e9, gain=GAIN):
    return lambda vctrl: centre + gain * (np.asarray(vctrl, dtype=float) - MID)


def counts(up, down, scale=1.0, ring=None):
    ring = linear() if ring is None else ring
    return [trim.loop_gain_count(ring, up, down, MID, scale, scale, phase=phase) for phase in PHASES]


# loop gain count

@pytest.mark.parametrize("scale, window_ns", [(1.0, 223.8), (1.2, 218.6), (0.8, 227.9)])
def test_linear_ring_counts_kvco_i_r_over_the_window(scale, window_ns):
    expected = GAIN * CURRENT * trim.FILTER_R * scale * window_ns * 1e-9
    results = counts(CURRENT, CURRENT, scale)
    assert results[0].exact == pytest.approx(expected, abs=0.05)
    assert abs(np.mean([result.count for result in results]) - expected) < 1
    # six window edges, two of them counted twice, each lose less than a quarter cycle
    assert all(abs(result.count - expected) < 4 for result in results)


def test_window_time_constant_at_the_corners():
    assert trim.settling_time() * 1e9 == pytest.approx(6.33, abs=0.01)
    assert trim.settling_time(1.2, 1.2) * 1e9 == pytest.approx(9.11, abs=0.01)
    assert trim.settling_time(0.8, 0.8) * 1e9 == pytest.approx(4.05, abs=0.01)
    assert trim.window_seconds() == pytest.approx(trim.WINDOW_SECONDS, abs=0.1e-9)


@pytest.mark.parametrize("up, down", [(0.8, 1.2), (1.2, 0.8)])
def test_unequal_currents_give_the_mean_count(up, down):
    equal = counts(CURRENT, CURRENT)
    unequal = counts(up * CURRENT, down * CURRENT)
    assert unequal[0].exact == pytest.approx(equal[0].exact, abs=0.01)
    assert abs(np.mean([result.count for result in unequal]) - np.mean([result.count for result in equal])) < 1


def test_up_alone_does_not_count_as_the_mean():
    # the down windows carry half the count, so an up window counted twice would read high
    results = trim.loop_gain_count(linear(), 1.5 * CURRENT, 0.5 * CURRENT, MID)
    assert results.windows[0] > 0 and results.windows[1] < 0 and results.windows[2] < 0 and results.windows[3] > 0
    assert results.windows[0] - results.windows[1] > 500


def test_twice_the_current_gives_twice_the_count():
    single = np.mean([result.count for result in counts(CURRENT, CURRENT)])
    double = np.mean([result.count for result in counts(2 * CURRENT, 2 * CURRENT)])
    assert double / single == pytest.approx(2.0, abs=0.05)


def test_a_ring_that_slows_with_vctrl_counts_negative():
    result = trim.loop_gain_count(linear(gain=-GAIN), CURRENT, CURRENT, MID)
    assert result.count < -60


def test_swing_stays_within_the_window():
    result = trim.loop_gain_count(linear(), CURRENT, CURRENT, MID)
    # 3.8 mV a microampere at tt
    assert result.excursion / CURRENT * 1e-6 == pytest.approx(3.8e-3, abs=0.1e-3)


def test_phase_runs_on_through_every_window():
    result = trim.loop_gain_count(linear(centre=4e9, gain=0.0), CURRENT, CURRENT, MID, phase=1.0)
    assert result.final_phase == pytest.approx(1.0 + 4e9 * 352 * trim.PERIOD, rel=1e-9)
    assert result.windows == (256, -256, -256, 256) and result.count == 0


def test_gain_counts_of_a_known_ring():
    # 3.6135 and 4.3865 GHz over 256 ns are 231.26 and 280.7 div4 cycles
    assert trim.gain_counts(linear(centre=4e9), MID) == (231, 280)
    assert trim.gain_counts(linear(centre=4e9), MID, phase=2.0) == (231, 281)
    assert trim.gain_counts(linear(centre=4e9), MID, phase=3.5) == (232, 281)
    low, high = trim.gain_counts(linear(centre=4e9, gain=2 * GAIN), MID)
    assert high - low == 99


@pytest.mark.parametrize("up, down", [(0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6), (None, 1e-6), ("1u", 1e-6)])
def test_bad_currents_fail(up, down):
    with pytest.raises(trim.TrimError):
        trim.loop_gain_count(linear(), up, down, MID)


@pytest.mark.parametrize("ring", [lambda v: np.full_like(v, np.nan), lambda v: -np.ones_like(v), lambda v: "fast"])
def test_bad_ring_curves_fail(ring):
    with pytest.raises(trim.TrimError):
        trim.loop_gain_count(ring, CURRENT, CURRENT, MID)


def test_scalar_ring_curve_is_taken_point_by_point():
    scalar = trim.loop_gain_count(lambda v: float(linear()(v)), CURRENT, CURRENT, MID, step=50e-12)
    assert scalar.exact == pytest.approx(trim.loop_gain_count(linear(), CURRENT, CURRENT, MID).exact, abs=0.01)


def test_passives_out_of_range_fail():
    with pytest.raises(trim.TrimError):
        trim.loop_gain_count(linear(), CURRENT, CURRENT, MID, rscale=0.0)
    with pytest.raises(trim.TrimError):
        trim.loop_gain_count(linear(), CURRENT, CURRENT, MID, cscale=-1.0)


# code

def test_code_rounds_half_up_and_either_side():
    # 1359 / 302 is 4.5 exactly
    assert trim.trim_code(302, 230, 330).code == 5
    assert trim.trim_code(301, 230, 330).code == 5
    assert trim.trim_code(303, 230, 330).code == 4
    # 1359 / 151 is 9 exactly
    assert trim.trim_code(151, 230, 330).code == 9


def test_ceiling_binds_or_not():
    free = trim.trim_code(70, 216, 296)
    assert (free.rounded, free.ceiling, free.code, free.step) == (19, 33, 19, 0)
    # 4 c 70 <= 117 x 40 holds up to c = 16, under the rounded 19.41; step 2 still rounds 19.41 x 12 / 14
    # to 17, step 3 gives 19.41 x 11 / 14 = 15.25
    bound = trim.trim_code(70, 236, 276)
    assert (bound.rounded, bound.ceiling, bound.code, bound.step) == (15, 16, 15, 3)
    assert bound.gain == 40


def test_step_is_the_smallest_that_fits():
    # 1359 / 70 = 19.41: rounded codes 19, 18, 17, 15 at steps 0 to 3
    assert [trim.rounded_code(70, step) for step in range(4)] == [19, 18, 17, 15]
    assert [trim.fitting_step(70, ceiling) for ceiling in (19, 18, 17, 16, 15)] == [0, 1, 2, 3, 3]
    # half the count: 38.8 at step 0 and 19.4 at step 7, so a ceiling of 19 is the last step's, and 18 fits none
    assert trim.fitting_step(35, 19) == 7
    assert trim.fitting_step(35, 18) == 7
    assert trim.rounded_code(35, 7) == 19


def test_last_step_runs_at_the_ceiling():
    # M 35 wants 38.8 at step 0 and 19.4 at step 7; a gain of 20 allows 117 x 20 / 140 = 16.7
    result = trim.trim_code(35, 246, 266)
    assert (result.ceiling, result.step, result.rounded, result.code) == (16, 7, 19, 16)


def test_resistance_ratio_and_filter_values():
    assert [trim.resistance_ratio(step) for step in (0, 1, 7)] == pytest.approx([1.0, 14 / 13, 2.0])
    r, c1, c2 = trim.filter_values(0.8, 1.2, 7)
    assert (r, c1, c2) == pytest.approx((2.2e3 * 0.8 * 2.0, 70e-12 * 1.2, 3e-12 * 1.2))
    assert trim.filter_values(1.0, 1.0)[0] == pytest.approx(2.2e3)


@pytest.mark.parametrize("step", [-1, 8, 2.0, True, "3", None])
def test_resistance_ratio_refuses_a_step_out_of_range(step):
    with pytest.raises(trim.TrimError):
        trim.resistance_ratio(step)


def test_code_is_at_least_one():
    result = trim.trim_code(5000, 230, 282)
    assert (result.rounded, result.code) == (0, 1)


def test_ceiling_allows_code_63():
    result = trim.trim_code(1, 100, 412)
    assert result.ceiling == 63 and result.rounded == 63


@pytest.mark.parametrize("loop_gain, low, high", [(0, 230, 282), (-12, 230, 282), (70, 282, 282), (70, 282, 230),
                                                  (70, 150, 170), (70, 340, 360)])
def test_calibration_failures(loop_gain, low, high):
    with pytest.raises(trim.CalibrationFailure):
        trim.trim_code(loop_gain, low, high)


def test_projection_limit_is_0_12_volts():
    # a sum of 392 over a gain of 50 projects exactly 0.12 V below mid, which passes
    assert trim.projected_offset(171, 221) == pytest.approx(0.12)
    trim.trim_code(70, 171, 221)
    with pytest.raises(trim.CalibrationFailure):
        trim.trim_code(70, 171, 220)
    assert trim.projected_offset(291, 341) == pytest.approx(-0.12)
    trim.trim_code(70, 291, 341)
    with pytest.raises(trim.CalibrationFailure):
        trim.trim_code(70, 292, 341)


@pytest.mark.parametrize("loop_gain, low, high", [(70.5, 230, 282), (None, 230, 282), ("70", 230, 282),
                                                  (True, 230, 282), (70, -1, 282), (70, 230, 4096),
                                                  (40000, 230, 282)])
def test_garbled_counts_fail(loop_gain, low, high):
    with pytest.raises(trim.TrimError):
        trim.trim_code(loop_gain, low, high)


def test_numpy_counts_are_whole_numbers():
    assert trim.trim_code(np.int64(70), np.int32(230), 282).code == 19


# prediction and the ceiling code

def test_prediction_of_a_linear_ring():
    result, measured = trim.predict(linear(), CURRENT, CURRENT, 0.7)
    assert result.loop_gain == measured.count
    assert result.gain == 49
    assert result.code == round(trim.TRIM_PRODUCT / measured.count)


def test_ceiling_code_from_measured_currents():
    currents = {code: code * 1.15e-6 for code in range(20, 26)}
    # 23 x 1.15 uA x 2.2 kOhm is 58.2 mV, 24 is 60.7 mV
    assert trim.ceiling_code(currents) == 23
    # at rscale 0.8 the highest passing code is 29, which must be bracketed
    with pytest.raises(trim.TrimError, match="not measured"):
        trim.ceiling_code(currents, rscale=0.8)
    with pytest.raises(trim.TrimError, match="no measured code"):
        trim.ceiling_code({30: 30 * 1.15e-6, 31: 31 * 1.15e-6})
    with pytest.raises(trim.TrimError):
        trim.ceiling_code({22: 25e-6, 23: float("nan"), 24: 28e-6})


# the model bench's trim of each seed

def fitted_blocks():
    from model.blocks_fit import Blocks, control_points
    shape = (3.0e9, 3.14e9, 3.48e9, 3.715e9, 3.94e9, 4.13e9, 4.25e9, 4.46e9)
    return Blocks(0.7, 1.0, 1.0, control_points(0.7), [tuple(freq * (1 + 0.01 * code) for freq in shape)
                                                       for code in range(32)],
                  [1.15e-6 * code for code in range(64)], [1.17e-6 * code for code in range(64)], 40e-12, 80e-12)


def test_model_bench_trims_from_the_fitted_band():
    from benches import model as bench
    probe = bench.Probe(fitted_blocks(), 3)
    result, measured = probe.code(18.4e-6, 18.7e-6)
    swapped, _ = probe.code(18.7e-6, 18.4e-6)
    stronger, _ = probe.code(24e-6, 24.4e-6)
    # 8.4 GHz/V at mid x 18.55 uA x 2.2 kOhm x 223.8 ns is 76, less what the curve's bend takes
    assert result.loop_gain == measured.count and 68 <= result.loop_gain <= 76
    assert result.code == round(trim.TRIM_PRODUCT / result.loop_gain)
    assert abs(swapped.loop_gain - result.loop_gain) <= 1
    assert stronger.code < result.code
    assert (result.count_low, result.count_high) == (probe.count_low, probe.count_high) == (229, 280)


def test_each_seed_takes_the_currents_of_its_own_code(monkeypatch, tmp_path):
    from benches import model as bench
    calls = []

    def pump_seeds(corner, folder, code, seeds):
        calls.append((code, list(seeds)))
        # seeds above 10 run twice as strong, so they trim a lower code
        return {seed: (code * 1.15e-6 * (2 if seed > 10 else 1),) * 2 for seed in seeds}, 444, 1.0

    monkeypatch.setattr(bench, "pump_seeds", pump_seeds)
    probe = bench.Probe(fitted_blocks(), 3)
    codes, steps, currents, devices, cpu = bench.seeded_codes(None, tmp_path, probe)
    assert calls[0] == (trim.PROBE_CODE, list(bench.SEEDS))
    weak, strong = probe.code(16.1e-6, 16.1e-6)[0], probe.code(32.2e-6, 32.2e-6)[0]
    assert [steps[seed] for seed in bench.SEEDS] == [weak.step] * 10 + [strong.step] * 10
    weak, strong = weak.code, strong.code
    assert strong < weak
    assert [codes[seed] for seed in bench.SEEDS] == [weak] * 10 + [strong] * 10
    assert sorted(calls[1:]) == [(strong, list(range(11, 21))), (weak, list(range(1, 11)))]
    assert currents[1] == pytest.approx((weak * 1.15e-6,) * 2) and currents[20] == pytest.approx((strong * 2.3e-6,) * 2)
    assert (devices, cpu) == (444, 3.0)


def test_seeds_that_trim_to_the_probe_code_keep_their_probe_currents(monkeypatch, tmp_path):
    from benches import model as bench
    calls = []

    def pump_seeds(corner, folder, code, seeds):
        calls.append((code, list(seeds)))
        # seeds above 10 run twice as strong at every code
        return {seed: (16.1e-6 * (2 if seed > 10 else 1) + code * 1e-9,) * 2 for seed in seeds}, 444, 1.0

    probe = bench.Probe(fitted_blocks(), 3)
    weak = probe.code(16.1e-6 + trim.PROBE_CODE * 1e-9, 16.1e-6 + trim.PROBE_CODE * 1e-9)[0].code
    strong = probe.code(32.2e-6, 32.2e-6)[0].code
    assert strong < weak
    monkeypatch.setattr(bench, "pump_seeds", pump_seeds)
    monkeypatch.setattr(trim, "PROBE_CODE", weak)
    codes, _, currents, _, cpu = bench.seeded_codes(None, tmp_path, probe)
    assert [codes[seed] for seed in bench.SEEDS] == [weak] * 10 + [strong] * 10
    assert calls == [(weak, list(bench.SEEDS)), (strong, list(range(11, 21)))]
    assert currents[1] == pytest.approx((16.1e-6 + weak * 1e-9,) * 2, rel=1e-12)
    assert currents[20] == pytest.approx((32.2e-6 + strong * 1e-9,) * 2, rel=1e-12)
    assert cpu == 2.0
