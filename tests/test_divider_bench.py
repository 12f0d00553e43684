import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from pllsim.spice import SimulationError, read_wrdata  # noqa: E402


def square(time, period, vdd=0.7, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_crossings_known_times():
    time = np.linspace(0, 10e-9, 100001)
    edges = bench.crossings(time, square(time, 1e-9), 0.35, rising=True)
    falls = bench.crossings(time, square(time, 1e-9), 0.35, rising=False)
    assert len(edges) == 9 and len(falls) == 10
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-3)
    assert np.allclose(falls[0], 0.5e-9, atol=2e-13)


def test_interval_counts_division_by_sixteen():
    time = np.linspace(0, 200e-9, 2000001)
    clock = bench.crossings(time, square(time, 1e-9), 0.35)
    divided = bench.crossings(time, square(time, 16e-9, delay=0.3e-9), 0.35)
    assert set(bench.interval_counts(clock, divided).tolist()) == {16}
    half = bench.crossings(time, square(time, 8e-9, delay=0.3e-9), 0.35)
    assert set(bench.interval_counts(clock, half).tolist()) == {8}


def test_worst_ratio_either_order():
    assert bench.worst_ratio([16, 15, 16]) == 15
    assert bench.worst_ratio([18, 15]) == 18
    assert bench.worst_ratio([15, 18]) == 18
    assert bench.worst_ratio([16, 16]) == 16


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 11)
    assert bench.window_mean(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert bench.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_hold_droop_reads_end_of_phase():
    time = np.linspace(0, 8e-9, 80001)
    clock = square(time, 4e-9)
    node = np.where(clock > 0.35, 0.7, 0.7 - 0.05 * ((time % 4e-9) - 2e-9) / 2e-9)
    droop = bench.hold_droop(time, node, clock, 0.7, 0.0, 8e-9, ends_rising=True)
    assert droop == pytest.approx(0.05, rel=0.05)
    low = 0.7 - node
    assert bench.hold_droop(time, low, clock, 0.7, 0.0, 8e-9, ends_rising=True) == pytest.approx(0.05, rel=0.05)


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", names=bench.COLUMNS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(bench.COLUMNS) + "\n1 2 x\n3 4 5\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled, names=bench.COLUMNS)
    with pytest.raises(SimulationError):
        bench.crossings([], [], 0.35)
    with pytest.raises(SimulationError):
        bench.interval_counts([1.0, 2.0], [1.5])
    with pytest.raises(SimulationError):
        bench.worst_ratio([])


def test_bench_fails_outside_signoff():
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_main_fails_on_wrong_count(monkeypatch, capsys):
    class Corner:
        name = "ss"
    results = {4e9: [16, 16, 16], 2e9: [16, 8, 16]}

    def fake(corner, clock, label):
        return {"counts": np.array(results[clock]), "power": 1e-5, "clock_cap": 4e-16, "droop": 0.05}
    monkeypatch.setattr(bench, "from_environment", lambda: Corner())
    monkeypatch.setattr(bench, "simulate", fake)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "ratio_slow = 8" in out and "ratio_fast = 16" in out
    results[2e9] = [16, 16, 16]
    assert bench.main() == 0
