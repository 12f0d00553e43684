import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.linear_loop import LinearLoop, LoopError  # noqa: E402

# the loop of the plan: 20 uA, 4 GHz/V, 5 kOhm, 35 pF, 2.2 pF
PLAN = dict(kvco_hz_per_v=4e9, icp_a=20e-6, r_ohm=5e3, c1_f=35e-12, c2_f=2.2e-12)


def plan_loop(**changes):
    return LinearLoop(**{**PLAN, **changes})


# unity gain and phase margin, checked by hand:
# at 3.743 MHz, w / wz = 4.116 and w / wp = 0.2434, so |G| = 5000 * 4.236 / (5.532e14 * 37.2e-12 * 1.0292) = 1
# and the margin is atan(4.116) - atan(0.2434) = 76.34 - 13.68 = 62.66 degrees

def test_unity_gain_of_the_plan_loop():
    assert plan_loop(delay_s=0).unity_gain_hz() == pytest.approx(3.743e6, rel=2e-3)


def test_phase_margin_before_the_delay():
    assert plan_loop(delay_s=0).phase_margin_deg() == pytest.approx(62.66, abs=0.05)


def test_half_a_reference_period_of_delay_costs_its_phase_at_unity_gain():
    loop = plan_loop()
    assert loop.delay == pytest.approx(2e-9)
    lost = 360 * loop.unity_gain_hz() * 2e-9
    assert lost == pytest.approx(2.695, abs=0.01)
    assert loop.phase_margin_deg() == pytest.approx(62.66 - lost, abs=0.05)


def test_twice_the_pump_current_moves_unity_gain():
    assert plan_loop(icp_a=40e-6).unity_gain_hz() > 1.6 * plan_loop().unity_gain_hz()


def test_scaled_filter_gives_the_same_loop():
    scaled = plan_loop(icp_a=40e-6, r_ohm=2.5e3, c1_f=70e-12, c2_f=4.4e-12)
    assert scaled.unity_gain_hz() == pytest.approx(plan_loop().unity_gain_hz(), rel=1e-6)
    assert scaled.bandwidth_hz() == pytest.approx(plan_loop().bandwidth_hz(), rel=1e-6)


# closed loop

def test_closed_and_error_transfers_at_the_ends():
    loop = plan_loop()
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.error_transfer(1e3)) < 1e-3
    assert abs(loop.closed_loop(200e6)) < 0.05
    f = np.logspace(4, 8, 50)
    assert np.allclose(loop.closed_loop(f) + loop.error_transfer(f), 1.0)


def test_open_loop_phase_matches_the_complex_transfer():
    loop = plan_loop()
    f = np.array([1e5, 1e6, 4e6, 2e7])
    measured = np.degrees(np.angle(loop.open_loop(f)))
    assert np.allclose(np.mod(loop.open_loop_phase_deg(f) - measured + 180, 360) - 180, 0, atol=1e-9)


def test_bandwidth_of_a_second_order_loop():
    # with C2 negligible the loop is the classic type-II loop, wn^2 = K / C1 and 2 zeta wn = K R
    loop = plan_loop(c2_f=1e-20, delay_s=0)
    k = 20e-6 * 4e9 / 16
    wn = np.sqrt(k / 35e-12)
    zeta = k * 5e3 / (2 * wn)
    a = 1 + 2 * zeta ** 2
    expected = wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=1e-4)


def test_bandwidth_of_the_plan_loop():
    loop = plan_loop()
    bandwidth = loop.bandwidth_hz()
    assert 5.5e6 < bandwidth < 6.5e6
    assert abs(loop.closed_loop(bandwidth)) == pytest.approx(np.sqrt(0.5), abs=1e-6)
    below = np.linspace(1e3, bandwidth * 0.999, 200)
    assert np.all(abs(loop.closed_loop(below)) > np.sqrt(0.5))


# bad inputs

@pytest.mark.parametrize("name, value", [("icp_a", 0.0), ("kvco_hz_per_v", -4e9), ("c2_f", float("nan")),
                                         ("r_ohm", float("inf"))])
def test_non_positive_or_non_finite_parameters_fail(name, value):
    with pytest.raises(LoopError):
        plan_loop(**{name: value})


def test_negative_delay_fails():
    with pytest.raises(LoopError):
        plan_loop(delay_s=-1e-9)


def test_a_loop_too_slow_to_cross_fails():
    with pytest.raises(LoopError):
        plan_loop(icp_a=1e-18).unity_gain_hz()
