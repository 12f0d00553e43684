"""Figures taken from simulated waveforms and tuning tables."""

from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


class Band(NamedTuple):
    code: object
    f_low: float
    f_mid: float
    f_high: float


# input checks

def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, not {number:g}")
    return number


def _waveform(t, v):
    t = _vector(t, "time", minimum=2)
    v = _vector(v, "signal", minimum=2)
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but the signal has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    if t[-1] <= t[0]:
        raise MeasureError("time does not advance")
    return t, v


def _window(t, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window ends at {stop:g} s, not after its start at {start:g} s")

    # Float noise in the last time point of a run is tolerated, a shorter run is not.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data, "
                           f"which runs from {t[0]:g} to {t[-1]:g} s")
    return start, stop


def _edge_times(times, name, minimum):
    times = _vector(times, name, minimum=minimum)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not in increasing order")
    return times


# crossings

def _crossings(t, v, level, edge):
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "both":
        index = np.flatnonzero(above[:-1] != above[1:])
    else:
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    level = _number(level, "level")
    times = _crossings(t, v, level, edge)
    if times.size == 0:
        raise MeasureError(f"signal never crosses {level:g} ({edge})")
    return times


def _crossings_in(t, v, level, start, stop, edge, minimum):
    start, stop = _window(t, start, stop)
    times = _crossings(t, v, level, edge)
    times = times[(times >= start) & (times <= stop)]
    if times.size < minimum:
        raise MeasureError(f"{times.size} {edge} crossings of {level:g} between "
                           f"{start:g} and {stop:g} s, fewer than {minimum}")
    return times


# frequency and phase

def frequency(times):
    times = _edge_times(times, "crossing times", minimum=2)
    return float((times.size - 1) / (times[-1] - times[0]))


def frequency_error_ppm(t, v, level, start, stop, target_hz):
    t, v = _waveform(t, v)
    level = _number(level, "level")
    target_hz = _number(target_hz, "target frequency", positive=True)
    rises = _crossings_in(t, v, level, start, stop, "rise", minimum=2)
    return float(abs(frequency(rises) - target_hz) / target_hz * 1e6)


def edge_errors(reference_edges, divider_edges):
    """Divider edge minus reference edge, per reference edge (positive when the divider lags)."""
    reference = _edge_times(reference_edges, "reference edges", minimum=2)
    divider = _edge_times(divider_edges, "divider edges", minimum=1)
    half_period = 0.5 * np.median(np.diff(reference))

    following = np.searchsorted(divider, reference)
    later = divider[np.minimum(following, divider.size - 1)]
    earlier = divider[np.maximum(following - 1, 0)]
    nearest = np.where(np.abs(earlier - reference) <= np.abs(later - reference), earlier, later)
    errors = nearest - reference

    lost = np.flatnonzero(np.abs(errors) >= half_period)
    if lost.size:
        raise MeasureError(f"no divider edge within half a period of the reference edge "
                           f"at {reference[lost[0]]:g} s")
    return errors


def duty_cycle(t, v, level, start, stop):
    t, v = _waveform(t, v)
    level = _number(level, "level")
    rises = _crossings_in(t, v, level, start, stop, "rise", minimum=2)
    falls = _crossings(t, v, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError("rising and falling crossings do not alternate")
    high = np.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]) * 100)


# reference spur

def tone_amplitude(t, v, freq, start, stop):
    t, v = _waveform(t, v)
    freq = _number(freq, "tone frequency", positive=True)
    start, stop = _window(t, start, stop)
    cycles = (stop - start) * freq
    if cycles < 1:
        raise MeasureError(f"window holds {cycles:.3g} periods of the tone, less than one")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 4 * cycles:
        raise MeasureError(f"{inside} samples in the window are too few for {cycles:.3g} periods")

    # uniform resampling
    count = max(inside, 1024)
    grid = np.linspace(start, stop, count, endpoint=False)
    samples = np.interp(grid, t, v)

    # Offset, slope and tone are fitted together, because over whole periods
    # a ramp is not orthogonal to a sine and removing it first would bias A1.
    x = (grid - start) / (stop - start) - 0.5
    phase = 2 * np.pi * freq * (grid - start)
    basis = np.column_stack([np.ones(count), x, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco_hz_per_v, amplitude_v, fref_hz):
    kvco_hz_per_v = _number(kvco_hz_per_v, "kvco", positive=True)
    amplitude_v = _number(amplitude_v, "tone amplitude", positive=True)
    fref_hz = _number(fref_hz, "reference frequency", positive=True)
    return float(20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz)))


# bands

def _band(entry):
    if isinstance(entry, dict):
        try:
            values = [entry[key] for key in Band._fields]
        except KeyError as error:
            raise MeasureError(f"band {entry!r} has no {error.args[0]}") from error
    else:
        try:
            values = list(entry)
        except TypeError as error:
            raise MeasureError(f"band {entry!r} is not a record") from error
        if len(values) != 4:
            raise MeasureError(f"band {entry!r} does not hold code, f_low, f_mid and f_high")
    code = values[0]
    if isinstance(code, bool) or not isinstance(code, (int, np.integer, str)):
        raise MeasureError(f"band code {code!r} is neither an integer nor a bit string")
    f_low, f_mid, f_high = (_number(value, name, positive=True)
                            for value, name in zip(values[1:], Band._fields[1:]))
    if not f_low <= f_mid <= f_high:
        raise MeasureError(f"band {code} does not rise from f_low through f_mid to f_high")
    return Band(code, f_low, f_mid, f_high)


def _bands(bands, minimum):
    if bands is None or isinstance(bands, (str, bytes, dict)):
        raise MeasureError(f"bands must be a list of records, not {bands!r}")
    table = [_band(entry) for entry in bands]
    if len(table) < minimum:
        raise MeasureError(f"{len(table)} bands given, fewer than {minimum}")
    codes = [band.code for band in table]
    if len(set(codes)) != len(codes):
        raise MeasureError("band codes repeat")
    return table


def picked_band(bands, target):
    target = _number(target, "target frequency", positive=True)
    table = _bands(bands, minimum=1)
    return min(table, key=lambda band: (abs(band.f_mid - target), band.f_mid))


def band_margin_pct(bands, target):
    target = _number(target, "target frequency", positive=True)
    band = picked_band(bands, target)
    return min(target - band.f_low, band.f_high - target) / target * 100


def band_overlap_pct(bands):
    table = sorted(_bands(bands, minimum=2), key=lambda band: band.f_mid)
    overlaps = [(slower.f_high - faster.f_low) / faster.f_low * 100
                for slower, faster in zip(table, table[1:])]
    return min(overlaps)


# tuning gain

def kvco(freqs, vctrls, at, points=3):
    freqs = _vector(freqs, "frequencies", minimum=2)
    vctrls = _vector(vctrls, "control voltages", minimum=2)
    at = _number(at, "control voltage")
    if freqs.size != vctrls.size:
        raise MeasureError(f"{freqs.size} frequencies against {vctrls.size} control voltages")
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 2:
        raise MeasureError(f"points must be an integer of 2 or more, not {points!r}")
    if points > vctrls.size:
        raise MeasureError(f"{vctrls.size} tuning points, fewer than the {points} of the fit")
    if np.unique(vctrls).size != vctrls.size:
        raise MeasureError("control voltages repeat")
    if not vctrls.min() <= at <= vctrls.max():
        raise MeasureError(f"{at:g} V is outside the tuning curve, "
                           f"{vctrls.min():g} to {vctrls.max():g} V")

    nearest = np.argsort(np.abs(vctrls - at), kind="stable")[:points]
    slope, _ = np.polyfit(vctrls[nearest] - at, freqs[nearest], 1)
    return float(slope)
