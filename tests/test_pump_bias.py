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


@pytest.mark.parametrize("final, running, reached", [
    (1.05e-6, 1.0e-6, True), (0.95e-6, 1.0e-6, True), (1.15e-6, 1.0e-6, False), (0.85e-6, 1.0e-6, False),
    (1.0e-6, 1.15e-6, False), (0.5e-6, 1.0e-6, False), (1.0e-6, 0.5e-6, False),
])
def test_the_start_up_must_end_on_its_operating_point(final, running, reached):
    assert bias.on_operating_point(final, running) == reached


def test_an_operating_point_without_current_fails():
    with pytest.raises(SimulationError):
        bias.on_operating_point(1e-6, 0.0)


class Corner:
    vdd = 0.7

    def includes(self):
        return ".include header.spice\n.include cells.spice\n"


def test_a_window_sweep_starts_from_every_node_of_the_blocks():
    from pllsim import operating_point
    values = {"unit_current": 1e-6, "nbias": 0.22, "pbias": 0.48, "dummy": 0.35, "xbias.tail": 0.059,
              "xpump.pref": 0.41, "xbuffer.tail": 0.12, "vctrl": 0.35, "up": 0.7}
    point = operating_point.figures(values, "xbias", 0.7, operating_point.NOMINAL)
    lines = cp.deck(Corner(), 63, "down", point.nodeset_line(cp.BLOCK_NODES)).splitlines()
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(nbias)=0.22 v(pbias)=0.48 v(dummy)=0.35 v(xbias.tail)=0.059 "
                        "v(xpump.pref)=0.41 v(xbuffer.tail)=0.12"]
    assert lines.index(nodesets[0]) < lines.index(".control")
    assert [line for line in lines if line.startswith("dc ")] == ["dc vctrl 0.200000 0.500500 0.050000"]
    # code 63 steering down, vctrl at the window's low end where the sweep starts
    assert {"vicp0 icp0 0 0.7", "vicp5 icp5 0 0.7", "vup up 0 0", "vdn dn 0 0.7", "vctrl vctrl 0 0.2"} <= set(lines)


@pytest.mark.parametrize("code, up", [(20, True), (1, False)])
def test_the_circuit_holds_the_code_and_the_steering(code, up):
    lines = cp.circuit(Corner(), code, up)
    levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("v")}
    assert sum((levels[f"vicp{bit}"] > 0) << bit for bit in range(6)) == code
    assert (levels["vup"], levels["vupb"], levels["vdn"], levels["vdnb"]) == ((0.7, 0, 0, 0.7) if up else
                                                                            (0, 0.7, 0.7, 0))
    assert levels["vctrl"] == pytest.approx(0.35)
