import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from behavioural_loop import (SimulationError, deck_parameter, lock_phase, spice_number,  # noqa: E402
                              transient_stop)

PERIOD = 4e-9
STEP = 1e-12
RELEASE = 10e-9


def clock(edges, stop, rise=20e-12, high=0.7):
    """Trapezoid clock sampled on a STEP grid, rising through 0.35 at each given time."""
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    for edge in edges:
        start = edge - rise / 2
        ramp_up = np.clip((time - start) / rise, 0, 1)
        ramp_down = np.clip((time - start - PERIOD / 2) / rise, 0, 1)
        value += high * (ramp_up - ramp_down)
    return time, value


def reference_and_divider(offsets, cycles=30):
    reference_edges = 1e-9 + PERIOD * np.arange(cycles)
    stop = reference_edges[-1] + PERIOD
    time, reference = clock(reference_edges, stop)
    _, divided = clock(reference_edges + np.asarray(offsets), stop)
    return time, reference, divided


# lock phase

def test_lock_phase_of_a_constant_lag():
    time, reference, divided = reference_and_divider(np.full(30, 3e-12))
    assert lock_phase(time, reference, divided, 0.35, RELEASE) == pytest.approx(3e-12, abs=0.05e-12)


def test_lock_phase_takes_the_magnitude_of_a_lead():
    time, reference, divided = reference_and_divider(np.full(30, -6e-12))
    assert lock_phase(time, reference, divided, 0.35, RELEASE) == pytest.approx(6e-12, abs=0.05e-12)


@pytest.mark.parametrize("worst", [12, 27])
def test_lock_phase_finds_the_worst_edge_wherever_it_is(worst):
    offsets = np.full(30, 2e-12)
    offsets[worst] = -9e-12
    offsets[worst - 1] = 5e-12
    time, reference, divided = reference_and_divider(offsets)
    assert lock_phase(time, reference, divided, 0.35, RELEASE) == pytest.approx(9e-12, abs=0.05e-12)


def test_lock_phase_ignores_cycles_before_the_window():
    offsets = np.full(30, 1e-12)
    offsets[:8] = 100e-12
    time, reference, divided = reference_and_divider(offsets)
    assert lock_phase(time, reference, divided, 0.35, RELEASE) == pytest.approx(1e-12, abs=0.05e-12)


def test_lock_phase_needs_enough_cycles_after_the_release():
    time, reference, divided = reference_and_divider(np.zeros(30))
    with pytest.raises(ValueError):
        lock_phase(time, reference, divided, 0.35, 1e-9 + 10.5 * PERIOD)


def test_lock_phase_fails_without_divider_edges():
    time, reference, _ = reference_and_divider(np.zeros(30))
    with pytest.raises(ValueError):
        lock_phase(time, reference, np.zeros_like(reference), 0.35, RELEASE)


def test_lock_phase_of_an_inverted_divider_is_half_a_period():
    time, reference, divided = reference_and_divider(np.full(30, 3e-12))
    assert lock_phase(time, reference, 0.7 - divided, 0.35, RELEASE) == pytest.approx(
        PERIOD / 2 - 3e-12, abs=0.05e-12)


# deck reading

def test_spice_numbers():
    assert spice_number("300n") == pytest.approx(300e-9)
    assert spice_number("59.6p") == pytest.approx(59.6e-12)
    assert spice_number("2.2meg") == pytest.approx(2.2e6)
    assert spice_number("0.7") == pytest.approx(0.7)
    with pytest.raises(ValueError):
        spice_number("fast")


def test_deck_values():
    text = ".param vdd=0.7 rscale=1\n.control\ntran 1p 300n 0 1p\n.endc\n"
    assert deck_parameter(text, "vdd") == pytest.approx(0.7)
    assert transient_stop(text) == pytest.approx(300e-9)
    with pytest.raises(SimulationError):
        deck_parameter(text, "cwire")
    with pytest.raises(SimulationError):
        transient_stop(".control\n.endc\n")

