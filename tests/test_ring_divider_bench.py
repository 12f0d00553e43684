import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import ring_divider as bench
from pllsim.spice import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def waveforms(ring_period, divided_period, stop=6e-9, delay=7e-12):
    time = np.linspace(0, stop, 600001)
    return time, square(time, ring_period), square(time, divided_period, delay)


def test_a_halving_stage_reads_two():
    time, tap, divided = waveforms(250e-12, 500e-12)
    ring_hz, ratio, halves = bench.halving(time, tap, divided, VDD, 3e-9)
    assert ring_hz == pytest.approx(4e9, rel=1e-3)
    assert ratio == pytest.approx(2.0, rel=1e-3)
    assert halves


def test_a_stage_that_follows_the_clock_does_not_halve():
    time, tap, divided = waveforms(250e-12, 250e-12)
    _, ratio, halves = bench.halving(time, tap, divided, VDD, 3e-9)
    assert ratio == pytest.approx(1.0, rel=1e-3)
    assert not halves


def test_a_stage_that_divides_by_four_does_not_halve():
    time, tap, divided = waveforms(250e-12, 1e-9)
    _, ratio, halves = bench.halving(time, tap, divided, VDD, 3e-9)
    assert ratio == pytest.approx(4.0, rel=1e-3)
    assert not halves


def test_one_missed_toggle_is_caught():
    time, tap, divided = waveforms(250e-12, 500e-12)
    # div2 holds high through one of its own periods after 4 ns
    late = (time > 4.0e-9) & (time < 4.75e-9)
    divided = np.where(late, VDD, divided)
    _, _, halves = bench.halving(time, tap, divided, VDD, 3e-9)
    assert not halves


def test_a_stopped_stage_does_not_halve():
    time, tap, _ = waveforms(250e-12, 500e-12)
    _, ratio, halves = bench.halving(time, tap, np.zeros_like(time), VDD, 3e-9)
    assert ratio == np.inf
    assert not halves


def test_a_stopped_ring_fails():
    time = np.linspace(0, 6e-9, 60001)
    with pytest.raises(SimulationError):
        bench.halving(time, np.zeros_like(time), square(time, 500e-12), VDD, 3e-9)
    with pytest.raises(SimulationError):
        bench.halving(time, square(time, 2e-9), square(time, 4e-9), VDD, 3e-9)


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", names=bench.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(tap_div) v(div2)\n1 2 x\n3 4 5\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, names=bench.COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("time v(tap_div)\n0 0\n1e-9 0.7\n2e-9 0\n")
    with pytest.raises(SimulationError):
        read_wrdata(short, names=bench.COLUMNS)


def test_deck_wires_the_divider_and_buffer_as_the_top_level(tmp_path):
    class Corner:
        vdd = VDD

        def includes(self):
            return ".include header.spice\n.include cells.spice\n"

    text = bench.deck(Corner(), [0, 31], [4e-9, 9e-9], "bands")
    assert "xdivider tap_div div2 div4 div8 div16 vdd 0 divider" in text
    assert "xbuffer tap_out clk_out vdd 0 out_buffer" in text
    assert "cload clk_out 0 5e-14" in text
    assert f"pwl(0 0 {bench.RAMP:g} {VDD})" in text
    assert " uic" not in text and ".ic" not in text
    assert text.count("tran ") == 2
    assert "alter vband4 dc=0.7" in text and "alter vband0 dc=0.0" in text


def test_bench_fails_outside_signoff():
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, "-m", "benches.ring_divider"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
