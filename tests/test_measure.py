import math

import numpy as np
import pytest

from pllsim.measure import (
    MeasureError,
    band_margin_pct,
    band_overlap_pct,
    crossings,
    duty_cycle,
    edge_errors,
    frequency,
    frequency_error_ppm,
    kvco,
    picked_band,
    spur_dbc,
    tone_amplitude,
)

VDD = 0.7
TARGET = 4.0e9
FREF = 12.5e6


def sine(frequency_hz, stop=80e-9, step=1e-12, phase=0.3):
    t = np.arange(0.0, stop + step / 2, step)
    return t, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * frequency_hz * t + phase)


def clock(period, duty, stop, step=1e-12, delay=7e-12, edge=20e-12):
    """Trapezoid clock whose vdd/2 crossings sit at delay + k period (rise) and a duty later (fall)."""
    t = np.arange(0.0, stop + step / 2, step)
    high = duty * period
    corners = [0.0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
    levels = [VDD / 2, VDD, VDD, 0.0, 0.0, VDD / 2]
    return t, np.interp(np.mod(t - delay, period), corners, levels)


# crossings

def test_crossings_of_a_ramp_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, edge="fall") == pytest.approx([1.75])
    assert crossings(t, v, 0.25, edge="both") == pytest.approx([0.25, 1.75, 2.25])


def test_clock_edges_land_where_they_were_placed():
    period = 250e-12
    t, v = clock(period, 0.3, 2e-9)
    rises = crossings(t, v, VDD / 2, edge="rise")
    falls = crossings(t, v, VDD / 2, edge="fall")
    assert rises[:3] == pytest.approx(7e-12 + period * np.arange(3), abs=1e-16)
    assert falls[:3] == pytest.approx(7e-12 + 0.3 * period + period * np.arange(3), abs=1e-16)


def test_a_touch_of_the_level_counts_once_each_way():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    rises = crossings(t, v, 0.5)
    falls = crossings(t, v, 0.5, edge="fall")
    assert rises == pytest.approx([1.0, 3.0])
    assert falls == pytest.approx([1.0])


def test_frequency_from_crossing_times():
    assert frequency([1e-9, 1.25e-9, 1.5e-9, 1.75e-9]) == pytest.approx(4e9)
    with pytest.raises(MeasureError):
        frequency([1e-9])
    with pytest.raises(MeasureError):
        frequency([1e-9, 0.5e-9])


# frequency error

@pytest.mark.parametrize("offset_ppm, expected", [(100.0, 100.0), (-100.0, 100.0), (1e6, 1e6)])
def test_frequency_error_sees_small_and_large_offsets(offset_ppm, expected):
    # A whole-cycle count over 80 ns reads 0 ppm for the first two sources.
    t, v = sine(TARGET * (1 + offset_ppm * 1e-6))
    error = frequency_error_ppm(t, v, VDD / 2, 0.37e-9, 80e-9, TARGET)
    assert error == pytest.approx(expected, abs=0.5)


def test_frequency_error_uses_only_its_window():
    t = np.arange(0.0, 40e-9, 1e-12)
    frequency_hz = np.where(t < 20e-9, 2 * TARGET, TARGET)
    phase = 2 * np.pi * np.cumsum(frequency_hz) * 1e-12
    v = VDD / 2 + VDD / 2 * np.sin(phase)
    assert frequency_error_ppm(t, v, VDD / 2, 21e-9, 39e-9, TARGET) < 1.0
    assert frequency_error_ppm(t, v, VDD / 2, 1e-9, 19e-9, TARGET) == pytest.approx(1e6, rel=1e-4)


def test_frequency_error_rejects_a_window_past_the_data():
    t, v = sine(TARGET, stop=20e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        frequency_error_ppm(t, v, VDD / 2, 1e-9, 40e-9, TARGET)


def test_frequency_error_needs_two_crossings():
    t, v = sine(TARGET, stop=2e-9)
    with pytest.raises(MeasureError, match="fewer than 2"):
        frequency_error_ppm(t, v, VDD / 2, 0.0, 0.2e-9, TARGET)


# edge errors

def test_edge_errors_sign_follows_the_divider():
    period = 1 / FREF
    reference = 3e-9 + period * np.arange(6)
    offsets = np.array([15e-12, 4e-12, -2e-12, -30e-12, 0.0, 9e-12])
    assert edge_errors(reference, reference + offsets) == pytest.approx(offsets, abs=1e-18)
    assert edge_errors(reference, reference - offsets) == pytest.approx(-offsets, abs=1e-18)


def test_edge_errors_pair_with_the_nearest_divider_edge():
    period = 1 / FREF
    reference = period * np.arange(1, 5)
    divider = np.concatenate([[reference[0] - 0.9 * period], reference + 50e-12, [6 * period]])
    assert edge_errors(reference, divider) == pytest.approx(np.full(4, 50e-12), abs=1e-18)


def test_edge_errors_from_clock_crossings():
    period = 1 / FREF
    t, reference_wave = clock(period, 0.5, 10 * period, step=10e-12, delay=1e-9)
    _, divider_wave = clock(period, 0.25, 10 * period, step=10e-12, delay=1e-9 - 100e-12)
    errors = edge_errors(crossings(t, reference_wave, VDD / 2), crossings(t, divider_wave, VDD / 2))
    assert errors == pytest.approx(np.full(errors.size, -100e-12), abs=1e-15)


def test_edge_errors_raise_on_a_missing_divider_edge():
    period = 1 / FREF
    reference = period * np.arange(1, 6)
    divider = np.delete(reference + 20e-12, 2)
    with pytest.raises(MeasureError, match="no divider edge"):
        edge_errors(reference, divider)


def test_edge_errors_reject_garbled_edges():
    with pytest.raises(MeasureError):
        edge_errors([], [1e-9])
    with pytest.raises(MeasureError):
        edge_errors([1e-9, 2e-9], [])
    with pytest.raises(MeasureError):
        edge_errors([2e-9, 1e-9], [1e-9])
    with pytest.raises(MeasureError):
        edge_errors([1e-9, np.nan], [1e-9])


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_of_a_clock(duty):
    t, v = clock(250e-12, duty, 5e-9)
    assert duty_cycle(t, v, VDD / 2, 0.1e-9, 4.9e-9) == pytest.approx(100 * duty, abs=1e-3)


def test_duty_cycle_of_a_sine_is_half():
    t, v = sine(TARGET, stop=10e-9)
    assert duty_cycle(t, v, VDD / 2, 0.0, 10e-9) == pytest.approx(50.0, abs=0.01)


def test_duty_cycle_needs_a_whole_period():
    t, v = clock(250e-12, 0.5, 5e-9)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, VDD / 2, 1.0e-9, 1.2e-9)


# reference tone

def spur_wave(amplitude, sample_count=20000, seed=3):
    """Tone at fref on a ramp, an offset and a weaker second harmonic, sampled unevenly."""
    generator = np.random.default_rng(seed)
    stop = 20 / FREF
    t = np.sort(np.concatenate([[0.0, stop], generator.uniform(0.0, stop, sample_count)]))
    t = np.concatenate([t, np.linspace(0.3 * stop, 0.31 * stop, 4000)])
    t = np.unique(t)
    v = (0.38 + 0.1 * t / stop
         + amplitude * np.sin(2 * np.pi * FREF * t + 0.4)
         + 0.3e-3 * np.cos(4 * np.pi * FREF * t))
    return t, v, stop


def test_tone_amplitude_of_a_tone_on_a_ramp():
    t, v, stop = spur_wave(1e-3)
    assert tone_amplitude(t, v, FREF, 0.0, stop) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_keeps_to_its_window():
    t, v, stop = spur_wave(1e-3)
    v = np.where(t < 10 / FREF, v + 5e-3 * np.sin(2 * np.pi * FREF * t), v)
    assert tone_amplitude(t, v, FREF, 10 / FREF, stop) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_of_pump_kicks_sampled_densely():
    # Samples crowd into the kicks as a simulator's steps do, and a fit on them would read 6 times high.
    period = 1 / FREF
    height, base, cycles = 2e-3, 1e-9, 20
    stop = cycles * period
    centres = period * (np.arange(cycles) + 0.25)
    dense = (centres[:, None] + np.linspace(-base, base, 200)[None, :]).ravel()
    t = np.unique(np.concatenate([np.arange(0.0, stop, 0.1e-9), dense, [stop]]))
    distance = np.abs(np.mod(t - 0.25 * period + period / 2, period) - period / 2)
    v = 0.3 + 0.1 * t / stop + height * np.clip(1 - 2 * distance / base, 0.0, None)
    expected = height * base / period * np.sinc(FREF * base / 2) ** 2
    assert tone_amplitude(t, v, FREF, 0.0, stop) == pytest.approx(expected, rel=0.01)


def test_tone_amplitude_rejects_a_window_under_one_period():
    t, v, stop = spur_wave(1e-3)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, FREF, 0.0, 0.5 / FREF)


def test_spur_of_a_known_sideband():
    assert spur_dbc(2e9, 1e-4, FREF) == pytest.approx(20 * math.log10(8e-3), abs=1e-9)
    assert spur_dbc(2e9, 2e-4, FREF) - spur_dbc(2e9, 1e-4, FREF) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [(2e9, 0.0, FREF), (-2e9, 1e-4, FREF), (2e9, 1e-4, 0.0),
                                       (2e9, float("nan"), FREF), (None, 1e-4, FREF)])
def test_spur_rejects_bad_figures(arguments):
    with pytest.raises(MeasureError):
        spur_dbc(*arguments)


# bands

LOWER_SIDE = (7, 3.90e9, 4.03e9, 4.30e9)
UPPER_SIDE = (8, 3.70e9, 3.96e9, 4.10e9)
BANDS = [
    (0, 4.40e9, 4.60e9, 4.80e9),
    (1, 4.20e9, 4.40e9, 4.60e9),
    (2, 3.90e9, 4.15e9, 4.30e9),
]


def as_dicts(bands):
    return [dict(code=code, f_low=low, f_mid=mid, f_high=high) for code, low, mid, high in bands]


def test_picked_band_is_nearest_at_mid():
    bands = [(3, 3.6e9, 3.8e9, 4.0e9), (4, 3.9e9, 4.07e9, 4.3e9), (5, 4.0e9, 4.1e9, 4.2e9)]
    assert picked_band(bands, TARGET).code == 4
    assert picked_band(bands[::-1], TARGET).code == 4
    assert picked_band(as_dicts(bands), TARGET).code == 4


@pytest.mark.parametrize("band, expected", [(LOWER_SIDE, 2.5), (UPPER_SIDE, 2.5)])
def test_band_margin_takes_the_nearer_edge(band, expected):
    assert band_margin_pct([band], TARGET) == pytest.approx(expected, abs=1e-9)


def test_band_margin_on_the_picked_band_in_either_order():
    bands = [(7, 3.90e9, 4.03e9, 4.30e9), (8, 3.70e9, 3.90e9, 4.05e9)]
    assert band_margin_pct(bands, TARGET) == pytest.approx(2.5, abs=1e-9)
    assert band_margin_pct(bands[::-1], TARGET) == pytest.approx(2.5, abs=1e-9)
    wide = [(7, 3.50e9, 4.01e9, 4.60e9), (8, 3.92e9, 3.95e9, 4.05e9)]
    assert band_margin_pct(wide, TARGET) == pytest.approx(12.5, abs=1e-9)
    assert band_margin_pct(wide[::-1], TARGET) == pytest.approx(12.5, abs=1e-9)


def test_band_margin_is_not_the_best_or_worst_band():
    narrow_nearest = [(7, 3.95e9, 4.02e9, 4.08e9), (8, 3.70e9, 4.15e9, 4.60e9)]
    wide_nearest = [(7, 3.60e9, 4.03e9, 4.50e9), (8, 3.98e9, 4.10e9, 4.20e9)]
    for bands, expected in ((narrow_nearest, 1.25), (wide_nearest, 10.0)):
        assert band_margin_pct(bands, TARGET) == pytest.approx(expected, abs=1e-9)
        assert band_margin_pct(bands[::-1], TARGET) == pytest.approx(expected, abs=1e-9)


def test_band_margin_is_negative_outside_the_band():
    assert band_margin_pct([(31, 3.5e9, 3.7e9, 3.9e9)], TARGET) == pytest.approx(-2.5, abs=1e-9)


def test_band_overlap_is_the_least_by_frequency():
    expected = (4.30e9 - 4.20e9) / 4.20e9 * 100
    for order in (BANDS, BANDS[::-1], [BANDS[1], BANDS[2], BANDS[0]]):
        assert band_overlap_pct(order) == pytest.approx(expected, abs=1e-9)
        assert band_overlap_pct(as_dicts(order)) == pytest.approx(expected, abs=1e-9)


def test_band_overlap_with_the_narrow_pair_on_top():
    bands = [(0, 4.55e9, 4.70e9, 4.80e9), (1, 4.20e9, 4.40e9, 4.60e9), (2, 3.90e9, 4.10e9, 4.40e9)]
    expected = (4.60e9 - 4.55e9) / 4.55e9 * 100
    assert band_overlap_pct(bands) == pytest.approx(expected, abs=1e-9)
    assert band_overlap_pct(bands[::-1]) == pytest.approx(expected, abs=1e-9)


def test_band_overlap_is_negative_across_a_gap():
    bands = [(0, 4.0e9, 4.1e9, 4.2e9), (1, 4.3e9, 4.4e9, 4.5e9)]
    assert band_overlap_pct(bands) == pytest.approx(-0.1e9 / 4.3e9 * 100, abs=1e-9)


@pytest.mark.parametrize("bands", [
    [],
    [(0, 4.0e9, 4.1e9, 4.2e9)],
    [(0, 4.0e9, 4.1e9, 4.2e9), (1, 4.5e9, 4.4e9, 4.3e9)],
    [(0, 4.0e9, 4.1e9, 4.2e9), (1, 4.1e9, 4.2e9)],
    [(0, 4.0e9, 4.1e9, 4.2e9), (1, 4.1e9, float("nan"), 4.3e9)],
    [(0, 4.0e9, 4.1e9, 4.2e9), {"code": 1, "f_low": 4.1e9, "f_high": 4.3e9}],
    [(0, 4.0e9, 4.1e9, 4.2e9), (0, 4.1e9, 4.2e9, 4.3e9)],
    None,
])
def test_band_overlap_rejects_garbled_tables(bands):
    with pytest.raises(MeasureError):
        band_overlap_pct(bands)


def test_band_margin_rejects_an_empty_table():
    with pytest.raises(MeasureError):
        band_margin_pct([], TARGET)
    with pytest.raises(MeasureError):
        picked_band([(0, 4.2e9, 4.1e9, 4.0e9)], TARGET)


# tuning gain

def tuning_curve():
    vctrls = np.round(np.arange(0.20, 0.5001, 0.05), 6)
    freqs = 4.0e9 + 2.0e9 * (vctrls - 0.35) - 3.0e9 * (vctrls - 0.35) ** 2
    return freqs, vctrls


def test_kvco_is_the_local_slope():
    freqs, vctrls = tuning_curve()
    assert kvco(freqs, vctrls, 0.35) == pytest.approx(2.0e9, rel=1e-9)
    assert kvco(freqs, vctrls, 0.30) == pytest.approx(2.0e9 + 6.0e9 * 0.05, rel=1e-9)
    assert kvco(freqs[::-1], vctrls[::-1], 0.40) == pytest.approx(2.0e9 - 6.0e9 * 0.05, rel=1e-9)


def test_kvco_rejects_bad_tables():
    freqs, vctrls = tuning_curve()
    with pytest.raises(MeasureError):
        kvco(freqs, vctrls, 0.6)
    with pytest.raises(MeasureError):
        kvco(freqs[:-1], vctrls, 0.35)
    with pytest.raises(MeasureError):
        kvco(freqs[:2], vctrls[:2], 0.22)
    with pytest.raises(MeasureError):
        kvco(freqs, np.full(vctrls.size, 0.35), 0.35)
    with pytest.raises(MeasureError):
        kvco(np.where(vctrls == 0.35, np.nan, freqs), vctrls, 0.35)


# garbled waveforms

GARBLED = {
    "empty": (np.array([]), np.array([])),
    "one point": (np.array([0.0]), np.array([0.0])),
    "missing": (None, None),
    "text": (["0", "1", "x"], [0.0, 1.0, 0.0]),
    "nan": (np.arange(4.0), np.array([0.0, 1.0, np.nan, 1.0])),
    "backwards": (np.array([0.0, 1.0, 3.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    "lengths": (np.arange(4.0), np.array([0.0, 1.0, 0.0])),
    "two-dimensional": (np.arange(4.0).reshape(2, 2), np.zeros((2, 2))),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_waveforms_raise(case):
    t, v = GARBLED[case]
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)
    with pytest.raises(MeasureError):
        frequency_error_ppm(t, v, 0.5, 0.0, 3.0, 1.0)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, 0.5, 0.0, 3.0)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 1.0, 0.0, 3.0)


def test_a_flat_signal_finds_nothing():
    t = np.linspace(0.0, 1e-9, 101)
    v = np.full(t.size, VDD)
    with pytest.raises(MeasureError, match="never crosses"):
        crossings(t, v, VDD / 2)
    with pytest.raises(MeasureError):
        frequency_error_ppm(t, v, VDD / 2, 0.0, 1e-9, TARGET)
    with pytest.raises(MeasureError):
        duty_cycle(t, v, VDD / 2, 0.0, 1e-9)


def test_bad_edge_name_raises():
    t, v = sine(TARGET, stop=1e-9)
    with pytest.raises(MeasureError):
        crossings(t, v, VDD / 2, edge="up")
