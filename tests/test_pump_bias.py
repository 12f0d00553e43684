import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim.spice import SimulationError


def load(name):
    spec = importlib.util.spec_from_file_location(
        f"{name}_bench", Path(__file__).resolve().parents[1] / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bias = load("bias")
cp = load("cp")

TIME = np.linspace(0.0, 3e-6, 3001)


def rise(tau, final=1e-6):
    return final * (1 - np.exp(-TIME / tau))


# settling

def test_fast_start_settles_at_its_final_value():
    final, settled = bias.settling(TIME, rise(50e-9))
    assert final == pytest.approx(1e-6, rel=1e-6)
    assert settled


def test_slow_start_misses_the_settling_time():
    # exp(-1 us / 400 ns) is 8%, exp(-1 us / 450 ns) is 11%
    assert bias.settling(TIME, rise(400e-9))[1]
    assert not bias.settling(TIME, rise(450e-9))[1]


def test_current_that_stays_off_is_not_a_start():
    final, settled = bias.settling(TIME, np.full_like(TIME, 2e-9))
    assert final == pytest.approx(2e-9)
    assert not settled


def test_late_glitch_fails_the_start():
    current = rise(50e-9)
    current[(TIME > 2.0e-6) & (TIME < 2.1e-6)] *= 1.5
    assert not bias.settling(TIME, current)[1]


@pytest.mark.parametrize("time, current", [
    (TIME[:10], rise(50e-9)[:10]),
    (TIME, rise(50e-9)[:-1]),
    (np.array([]), np.array([])),
])
def test_short_or_ragged_trace_fails(time, current):
    with pytest.raises(SimulationError):
        bias.settling(time, current)


# mismatch_pct

def test_mismatch_of_known_currents():
    up = np.array([20e-6, 20e-6, 20e-6])
    down = np.array([20e-6, 21e-6, 19e-6])
    assert cp.mismatch_pct(up, down) == pytest.approx(200 / 39, rel=1e-9)


def test_mismatch_is_symmetric_in_up_and_down():
    up = np.array([20e-6, 22e-6])
    down = np.array([21e-6, 20e-6])
    assert cp.mismatch_pct(up, down) == pytest.approx(cp.mismatch_pct(down, up))
    assert cp.mismatch_pct(up, down) == pytest.approx(400 / 42, rel=1e-9)


def test_mismatch_refuses_a_reversed_current():
    with pytest.raises(SimulationError):
        cp.mismatch_pct(np.array([20e-6]), np.array([-20e-6]))


def test_mismatch_refuses_unequal_lengths():
    with pytest.raises(SimulationError):
        cp.mismatch_pct(np.array([20e-6, 20e-6]), np.array([20e-6]))


# droop_pct

@pytest.mark.parametrize("low, high", [(19e-6, 20.5e-6), (20.5e-6, 19e-6)])
def test_droop_takes_the_worse_window_end(low, high):
    current = np.array([low, 20e-6, 20e-6, 20e-6, 20e-6, 20e-6, high])
    assert cp.droop_pct(current) == pytest.approx(5.0, rel=1e-9)


def test_droop_refuses_a_dead_middle():
    with pytest.raises(SimulationError):
        cp.droop_pct(np.array([1e-6, 0.0, 1e-6]))


# deck text

def test_window_spans_the_control_range():
    points = cp.window(0.665)
    assert points[0] == pytest.approx(0.2)
    assert points[-1] == pytest.approx(0.465)
    assert points[len(points) // 2] == pytest.approx(0.3325)


def test_bias_point_reads_the_four_nodes():
    from benches.cp import bias_point
    log = "nbias = 2.482603e-01\npbias = 4.095607e-01\nxbias.enb = 1.285729e-08\nxbias.kick = 5.367443e-03\n"
    values = bias_point(log)
    assert values["nbias"] == pytest.approx(0.2482603)
    assert values["pbias"] == pytest.approx(0.4095607)
    assert values["xbias.kick"] == pytest.approx(5.367443e-3)


def test_bias_point_without_a_node_fails():
    from benches.cp import bias_point
    from pllsim.spice import SimulationError
    with pytest.raises(SimulationError, match="printed"):
        bias_point("nbias = 2.48e-01\npbias = garbled\nxbias.enb = 0\n")
