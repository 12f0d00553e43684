import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim.spice import SimulationError

from kit_corner import kit_corner

ROOT = Path(__file__).resolve().parents[1]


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


def test_settle_time_of_a_known_rise():
    # 1 - exp(-t / tau) enters the 10% band at tau ln 10 and the 2% band at tau ln 50
    assert bias.settle_time(TIME, rise(50e-9), 1e-6) == pytest.approx(50e-9 * np.log(10), rel=2e-3)
    assert bias.settle_time(TIME, rise(50e-9), 1e-6, 0.02) == pytest.approx(50e-9 * np.log(50), rel=2e-3)
    assert bias.settle_time(TIME, rise(100e-9), 1e-6) == pytest.approx(100e-9 * np.log(10), rel=2e-3)


def test_settle_time_follows_a_late_excursion_from_either_side():
    for factor in (1.5, 0.5):
        current = rise(50e-9)
        current[(TIME > 0.5e-6) & (TIME < 0.6e-6)] *= factor
        assert bias.settle_time(TIME, current, 1e-6) == pytest.approx(0.6e-6, abs=2e-9)


def test_settle_time_of_a_current_that_ends_outside_its_band_fails():
    current = rise(50e-9)
    current[-1] *= 1.5
    with pytest.raises(SimulationError):
        bias.settle_time(TIME, current, 1e-6)


@pytest.mark.parametrize("time, current", [
    (TIME[:1], rise(50e-9)[:1]),
    (TIME, rise(50e-9)[:-1]),
    (TIME, np.where(TIME > 1e-6, np.nan, rise(50e-9))),
])
def test_settle_time_of_a_short_ragged_or_garbled_trace_fails(time, current):
    with pytest.raises(SimulationError):
        bias.settle_time(time, current, 1e-6)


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


class Corner:
    vdd = 0.7

    def includes(self, merged=False):
        return ".include header.spice\n.include cells.spice\n"


def test_the_nominal_point_is_found_at_the_nominal_code_steering_up():
    lines = cp.circuit(Corner())
    assert "vup up 0 0.7" in lines and "vdn dn 0 0" in lines
    codes = [line for line in lines if line.startswith("vicp")]
    assert sum((line.split()[-1] == "0.7") << bit for bit, line in enumerate(codes)) == cp.NOMINAL_CODE


# spread over the seeds

# twenty values with a mean of zero and a population sigma of exactly one
UNIT_SPREAD = np.tile([1.0, -1.0], 10)


def test_current_spread_of_known_lognormal_currents():
    mean = 20e-6 * np.exp(0.2 * UNIT_SPREAD)
    assert cp.current_spread_pct(mean, mean) == pytest.approx(20.0, rel=1e-9)
    assert cp.current_spread_pct(0.5 * mean, 0.5 * mean) == pytest.approx(20.0, rel=1e-9)


def test_current_spread_takes_the_mean_of_up_and_down():
    # up spread by ln 3 and down fixed: the mean is 1.5 or 1 (times 10 uA), sigma of ln is ln(1.5) / 2
    up = 10e-6 * np.where(UNIT_SPREAD > 0, 2.0, 1.0)
    down = np.full(20, 10e-6)
    assert cp.current_spread_pct(up, down) == pytest.approx(np.log(1.5) / 2 * 100, rel=1e-9)


def test_ratio_spread_of_known_ratios():
    # up and down 5% either side of their mean, the sign alternating from seed to seed
    mean = np.full(20, 20e-6)
    up = mean * (1 + 0.05 * UNIT_SPREAD)
    down = mean * (1 - 0.05 * UNIT_SPREAD)
    assert cp.ratio_spread_pct(up, down) == pytest.approx(10.0, rel=1e-9)


def test_swapped_up_and_down_turns_every_ratio_over():
    up = np.array([21e-6, 19e-6, 30e-6])
    down = np.array([19e-6, 21e-6, 20e-6])
    assert cp.ratios(up, down) == pytest.approx([0.1, -0.1, 0.4])
    assert cp.ratios(down, up) == pytest.approx([-0.1, 0.1, -0.4])
    assert cp.ratio_spread_pct(down, up) == pytest.approx(cp.ratio_spread_pct(up, down))


def test_a_ratio_common_to_every_seed_is_no_spread():
    mean = 20e-6 * np.exp(0.1 * UNIT_SPREAD)
    assert cp.ratio_spread_pct(1.03 * mean, 0.97 * mean) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("up, down", [
    (np.full(20, 1e-6), np.full(19, 1e-6)),
    (np.array([1e-6]), np.array([1e-6])),
    (np.full(20, 1e-6), np.r_[np.full(19, 1e-6), 0.0]),
    (np.r_[np.full(19, 1e-6), -1e-6], np.full(20, 1e-6)),
    (np.r_[np.full(19, 1e-6), np.nan], np.full(20, 1e-6)),
])
def test_missing_or_reversed_seed_currents_fail(up, down):
    with pytest.raises(SimulationError):
        cp.current_spread_pct(up, down)
    with pytest.raises(SimulationError):
        cp.ratio_spread_pct(up, down)


def test_every_seed_sets_its_offsets_in_each_direction_and_steers_that_way():
    paths = ["n.xbias.nref1", "n.xpump.nsum1"]
    for direction in ("up", "down"):
        cases = cp.seed_cases(paths, 0.7, direction)
        assert [tag for tag, _, _ in cases[:2]] == [f"seed01_{direction}", f"seed02_{direction}"]
        assert len(cases) == len(cp.SEEDS)
        for tag, control, _ in cases:
            alters = [line for line in control if "delvtrand" in line and line.startswith("alter")]
            assert len(alters) == len(paths)
            assert ("alter vup dc = 0.7" in control) == (direction == "up")
            assert ("alter vdn dc = 0.7" in control) == (direction == "down")
    # a seed draws the same offsets in both directions
    assert cp.seed_cases(paths, 0.7, "up")[3][1][:2] == cp.seed_cases(paths, 0.7, "down")[3][1][:2]


def test_seed_deck_includes_the_offset_benchs_cells_in_its_order():
    assert [cell for _, cell in cp.MISMATCH_CELLS] == ["bias", "cp", "cp_amp"]


# the trim's ceiling

def test_swept_and_held_codes_follow_the_ceiling():
    assert cp.codes(23) == (1, 20, 23) and cp.mismatch_codes(23) == (20, 23)
    assert cp.codes(17) == (1, 17, 20) and cp.mismatch_codes(17) == (20, 17)
    assert cp.codes(20) == (1, 20)


class Point:
    def __init__(self, current):
        self.currents = {} if current is None else {"vctrl": current}


def test_code_cases_steer_each_code_both_ways_at_mid():
    cases = cp.code_cases([22, 23], 0.7)
    assert [tag for tag, _ in cases] == ["up22", "down22", "up23", "down23"]
    assert "alter vicp1 dc = 0.7" in cases[0][1] and "alter vicp0 dc = 0" in cases[0][1]
    assert "alter vicp0 dc = 0.7" in cases[2][1]
    assert "alter vup dc = 0.7" in cases[0][1] and "alter vdn dc = 0.7" in cases[1][1]
    assert not any("vctrl" in line for _, control in cases for line in control)


@pytest.mark.parametrize("up, down", [(26e-6, 24e-6), (24e-6, 26e-6)])
def test_mean_current_of_each_code(up, down):
    # the down current leaves vctrl, so its source reads it negative
    points = {"up23": Point(up), "down23": Point(-down)}
    assert cp.mean_currents(points, [23]) == {23: pytest.approx(25e-6)}


def test_code_without_its_current_fails():
    with pytest.raises(SimulationError):
        cp.mean_currents({"up23": Point(25e-6), "down23": Point(None)}, [23])


# window sweeps

CASES = Path(__file__).resolve().parent / "cases"


def test_every_sweep_starts_at_the_low_end_of_the_window():
    cases = cp.sweep_starts(0.7, cp.codes(23))
    assert [tag for tag, _ in cases] == [f"{direction}{code}" for code in (1, 20, 23) for direction in ("up", "down")]
    tag, control = cases[0]
    assert "alter vicp0 dc = 0.7" in control and "alter vicp1 dc = 0" in control
    assert "alter vup dc = 0.7" in control and "alter vdn dc = 0" in control
    assert control[-1] == "alter vctrl dc = 0.200000"
    assert "alter vdn dc = 0.7" in cases[1][1]


def test_sweep_deck_starts_from_its_own_point_and_sweeps_the_window():
    lines = cp.sweep_deck(Corner(), "down33", ["alter vdn dc = 0.7"], ".nodeset v(nbias)=0.24").splitlines()
    assert lines.index(".nodeset v(nbias)=0.24") < lines.index(".control") < lines.index("alter vdn dc = 0.7")
    sweep = next(line for line in lines if line.startswith("dc vctrl")).split()
    assert float(sweep[2]) == pytest.approx(0.2) and float(sweep[3]) > 0.5 > float(sweep[3]) - float(sweep[4])
    assert "wrdata down33.txt i(vctrl) v(dummy)" in lines


def test_window_sweep_with_every_point_is_read():
    data = cp.read_case(CASES / "cp_window_good.txt", 0.7)
    assert data["i(vctrl)"][3] == pytest.approx(22.77e-6)


def test_window_sweep_that_stopped_early_fails():
    with pytest.raises(SimulationError, match="window points"):
        cp.read_case(CASES / "cp_window_short.txt", 0.7)


def test_seed_31_steering_down_at_ff_solves_from_the_down_start(tmp_path, monkeypatch):
    """At ff (0.735 V, -40 C, R and C at 0.8) seed 31's down case found no operating point from the up
    point in a yield run of 200 seeds; each direction now starts from its own nominal point."""
    cells = ("bias", "cp", "cp_amp")
    corner = kit_corner(tmp_path / "kit", cells, process="ff", vdd=0.735, temp=-40.0, rscale=0.8, cscale=0.8)
    corner.netlist.write_text("".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in cells))
    monkeypatch.setattr(cp, "SEEDS", [31])
    starts = cp.direction_starts(corner, tmp_path / "start")
    up, down, devices = cp.seed_spread(corner, tmp_path / "seeds", starts)
    assert devices > 400
    # about 23 uA each way at code 21 at ff
    assert 15e-6 < up[0] < 35e-6 and 15e-6 < down[0] < 35e-6
