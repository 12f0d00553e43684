import numpy as np
import pytest

from benches import offset
from pllsim import loop
from pllsim.spice import SimulationError

PERIOD = offset.PERIOD
CURRENT = 20e-6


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

def test_offset_is_where_the_charge_crosses_zero():
    # a pump that balances with the divider 4 ps late: Q(skew) = I (skew - 4 ps)
    skew = 10e-12
    charges = [CURRENT * (value - 4e-12) for value in (0.0, skew, -skew)]
    result, slope = offset.offset_from_charges(*charges, skew)
    assert result == pytest.approx(4e-12, rel=1e-9)
    assert slope == pytest.approx(CURRENT, rel=1e-9)


def test_offset_keeps_its_sign_for_a_leading_balance():
    skew = 10e-12
    charges = [CURRENT * (value + 6e-12) for value in (0.0, skew, -skew)]
    result, _ = offset.offset_from_charges(*charges, skew)
    assert result == pytest.approx(-6e-12, rel=1e-9)


def test_offset_fails_when_the_charge_falls_as_the_divider_lags():
    skew = 10e-12
    charges = [-CURRENT * value for value in (0.0, skew, -skew)]
    with pytest.raises(SimulationError):
        offset.offset_from_charges(*charges, skew)


def test_offset_fails_without_a_pump():
    with pytest.raises(SimulationError):
        offset.offset_from_charges(0.0, 0.0, 0.0, 10e-12)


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
