import numpy as np
import pytest

from benches.lock_window import clock_pwl, crossings, first_in, pulse_in, read_waves, SIGNALS
from pllsim.spice import SimulationError


def ramp_pulse(rise, fall, edge=20e-12, vdd=0.7, step=1e-12, stop=1e-9):
    time = np.arange(0, stop, step)
    value = np.clip((time - rise) / edge, 0, 1) * vdd - np.clip((time - fall) / edge, 0, 1) * vdd
    return time, value


def test_crossings_at_known_times():
    time, value = ramp_pulse(100e-12, 400e-12)
    assert crossings(time, value, 0.35, True) == pytest.approx([110e-12], abs=1e-15)
    assert crossings(time, value, 0.35, False) == pytest.approx([410e-12], abs=1e-15)


def test_crossings_level_matters():
    time, value = ramp_pulse(100e-12, 400e-12)
    assert crossings(time, value, 0.07, True)[0] == pytest.approx(102e-12, abs=1e-15)
    assert crossings(time, value, 0.07, False)[0] == pytest.approx(418e-12, abs=1e-15)


def test_pulse_width_and_order():
    time, first = ramp_pulse(100e-12, 150e-12)
    _, second = ramp_pulse(120e-12, 150e-12)
    a = pulse_in(time, first, 0.35, 0, 1e-9)
    b = pulse_in(time, second, 0.35, 0, 1e-9)
    assert a[1] - a[0] == pytest.approx(50e-12, abs=1e-15)
    assert b[1] - b[0] == pytest.approx(30e-12, abs=1e-15)
    assert min(a[1], b[1]) - max(a[0], b[0]) == pytest.approx(30e-12, abs=1e-15)
    assert a[0] < b[0]


def test_pulse_without_fall_is_missing():
    time, value = ramp_pulse(100e-12, 2e-9)
    assert pulse_in(time, value, 0.35, 0, 1e-9) is None
    assert first_in(np.array([5.0]), 0, 1) is None


def test_clock_pwl_edges():
    text = clock_pwl([1e-9], 0.7)
    numbers = [float(x) for x in text[4:-1].split()]
    times = numbers[0::2]
    assert times == sorted(times)
    assert times[1:] == pytest.approx([1e-9, 1.02e-9, 3e-9, 3.02e-9])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    names = ["time"] + [f"v({n})" for n in SIGNALS if n != "phase_ok"]
    rows = ["\t".join(names)] + ["\t".join(["0"] * len(names)), "\t".join(["1e-9"] * len(names))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        read_waves(path, 1e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ref)\n0 x\n1 2\n")
    with pytest.raises(SimulationError):
        read_waves(path, 1.0)


def test_overlap_either_order():
    time, early = ramp_pulse(100e-12, 190e-12)
    _, late = ramp_pulse(140e-12, 180e-12)
    for first, second in ((early, late), (late, early)):
        a = pulse_in(time, first, 0.35, 0, 1e-9)
        b = pulse_in(time, second, 0.35, 0, 1e-9)
        assert min(a[1], b[1]) - max(a[0], b[0]) == pytest.approx(40e-12, abs=1e-15)


def test_window_deck_takes_the_retry_step():
    from pathlib import Path
    from benches import lock_window
    from pllsim.corner import Corner
    corner = Corner("ss", "ss", 0.665, -40.0, 1.2, 1.2, 0.15e-15, "0", Path("header.spice"),
                    Path("cells.spice"), Path("."))
    first = lock_window.deck(corner, [1e-9], [1e-9], 0.5e-9, 5e-9)
    retry = lock_window.deck(corner, [1e-9], [1e-9], 0.5e-9, 5e-9, lock_window.RETRY_STEP)
    assert "tran 1e-12 5.000000e-09 0 1e-12 uic" in first
    assert "tran 2e-12 5.000000e-09 0 2e-12 uic" in retry
