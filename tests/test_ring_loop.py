from pathlib import Path

import numpy as np
import pytest
from kit_corner import kit_corner

from pllsim import loop, measure, ring
from pllsim.spice import SimulationError

CASES = Path(__file__).parent / "cases"

VDD = 0.7
LOADED_RING = ("ffnsd_stage", "nsd_stage", "band_bank", "divider_buffer", "tspc_div2", "out_buffer")


def write_ring_output(path, freq, lag, stop=ring.STOP, current=-1e-3, columns=None):
    time = np.append(np.arange(0, stop - 0.25e-12, 0.5e-12), stop)
    first = VDD / 2 * (1 + np.sin(2 * np.pi * freq * time))
    second = VDD / 2 * (1 + np.sin(2 * np.pi * freq * (time - lag / freq)))
    names = columns or ["time", "v(tap_div)", "v(xring.n2)", "i(vsupply)"]
    values = [time, first, second, np.full_like(time, current)][:len(names)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*values))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


@pytest.mark.parametrize("freq, lag", [(4.0e9, 4 / 7), (2.5e9, 6 / 7)])
def test_ring_analysis_reads_frequency_power_and_node_phase(tmp_path, freq, lag):
    path = tmp_path / "ring.txt"
    write_ring_output(path, freq, lag)
    measured, power, phase = ring.analyse(path, VDD)
    assert measured == pytest.approx(freq, rel=1e-4)
    assert power == pytest.approx(1e-3 * VDD, rel=1e-6)
    assert phase == pytest.approx(lag, abs=2e-3)


def test_ring_analysis_fails_on_a_run_cut_short(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring_output(path, 4e9, 4 / 7, stop=ring.STOP / 2)
    with pytest.raises(SimulationError):
        ring.analyse(path, VDD)


def test_ring_analysis_fails_without_a_node(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring_output(path, 4e9, 4 / 7, columns=["time", "v(tap_div)", "i(vsupply)"])
    with pytest.raises(SimulationError):
        ring.analyse(path, VDD)


def test_ring_analysis_fails_on_a_stopped_ring(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring_output(path, 0.2e9, 4 / 7)
    with pytest.raises(SimulationError):
        ring.analyse(path, VDD)


def test_initial_pattern_steps_the_phase_by_the_mode():
    text = ring.initial_pattern(VDD, ring.OTHER_STEP)
    values = [float(item.split("=")[1]) for item in text.split()]
    expected = [VDD / 2 + 0.3 * VDD * np.cos(2 * np.pi * index / 7) for index in range(7)]
    assert values == pytest.approx(expected, abs=1e-4)
    assert text.split()[0].startswith("v(tap_div)=")
    assert text.split()[1].startswith("v(xring.n2)=")


def pwl_points(text):
    numbers = [float(item) for item in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_rises_at_the_given_edges():
    edges = [2e-9, 6e-9, 10.1e-9]
    time, value = pwl_points(loop.reference_pwl(VDD, edges, 14e-9))
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    assert rises == pytest.approx(edges, abs=1e-15)
    assert falls == pytest.approx(np.array(edges) + loop.PERIOD / 2, abs=1e-15)
    assert np.all(np.diff(time) > 0)


def test_reference_stops_at_the_end_of_the_run():
    time, _ = pwl_points(loop.reference_pwl(VDD, [2e-9, 6e-9], 5e-9))
    assert time[-1] < 5e-9


def test_logic_source_steps_once_through_its_resistance():
    text = loop.logic_source("pump_en", "pump_en", 0, VDD, at=18e-9)
    source, resistor = text.splitlines()
    assert "pwl(0 0.0 1.8e-08 0.0" in source and f"{18e-9 + loop.EDGE} {VDD})" in source
    assert resistor.split()[1:] == ["pump_en_drive", "pump_en", str(loop.SOURCE_OHMS)]
    falling = loop.logic_source("hold_mid", "hold_mid", 1, VDD, at=18e-9, falls=True)
    assert f"pwl(0 {VDD} 1.8e-08 {VDD}" in falling


def test_ring_power_is_taken_over_whole_cycles(tmp_path):
    path = tmp_path / "ring.txt"
    freq = 3.3e9
    time = np.arange(0, ring.STOP + 0.25e-12, 0.5e-12)
    first = VDD / 2 * (1 + np.sin(2 * np.pi * freq * time))
    second = VDD / 2 * (1 + np.sin(2 * np.pi * freq * (time - (4 / 7) / freq)))
    current = -1e-3 * (1 + 0.8 * np.sin(2 * np.pi * freq * time))
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, first, second, current))
    path.write_text("time v(tap_div) v(xring.n2) i(vsupply)\n" + rows + "\n")
    _, power, _ = ring.analyse(path, VDD)
    assert power == pytest.approx(1e-3 * VDD, rel=2e-3)


def test_a_ring_too_slow_for_the_short_run_reads_as_few_cycles(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring_output(path, 0.9e9, 4 / 7, stop=ring.SHORT_STOP)
    with pytest.raises(ring.FewCycles):
        ring.analyse(path, VDD, ring.SHORT_STOP)


class FakeCorner:
    vdd = VDD

    def includes(self, merged=False):
        return ""


def label_decks(monkeypatch, fake_run):
    """Runs go to fake_run, and every deck names its codes in comment lines that fake_run can read."""
    real_deck = ring.deck

    def labelled_deck(corner, cell, points, tag, *args, **kwargs):
        labels = "\n".join(f"* code={code}" for code, _ in points)
        return labels + "\n" + real_deck(corner, cell, points, tag, *args, **kwargs)

    monkeypatch.setattr(ring, "run_deck", fake_run)
    monkeypatch.setattr(ring, "deck", labelled_deck)


def fake_sweeps(monkeypatch, speed, lags=None):
    """ring.sweep on written outputs: speed and lag by code; returns the (name, stop, codes) of each deck."""
    decks = []

    def fake_run(text, folder, name):
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        codes = [int(value) for value in (line.split("=")[1] for line in text.splitlines()
                                          if line.startswith("* code"))]
        decks.append((name, stop, codes))
        folder.mkdir(parents=True, exist_ok=True)
        for index, code in enumerate(codes):
            write_ring_output(folder / f"{name}_{index}.txt", speed[code], (lags or {}).get(code, 4 / 7), stop=stop)

        class Run:
            cpu_s = 2.0
        return Run()

    label_decks(monkeypatch, fake_run)
    return decks


def test_sweep_runs_only_the_slow_points_again_to_the_long_stop(tmp_path, monkeypatch):
    # codes 0 and 1 (0.9 and 1.0 GHz) have two rising edges in the short run's window, too few
    decks = fake_sweeps(monkeypatch, {0: 0.9e9, 1: 1.0e9, 2: 3e9, 3: 4e9})
    points = [(code, 0.35) for code in (3, 0, 2, 1)]
    results, cpu = ring.sweep(FakeCorner(), tmp_path, "ring", points, "mid")
    assert [(name, stop) for name, stop, _ in decks] == [("mid", ring.SHORT_STOP), ("mid_long", ring.STOP)]
    assert decks[1][2] == [0, 1]
    assert [point.code for point in results] == [3, 0, 2, 1]
    assert [point.freq for point in results] == pytest.approx([4e9, 0.9e9, 3e9, 1e9], rel=1e-4)
    assert all(point.intended for point in results)
    assert cpu == 4.0


def test_a_stopped_point_fails_the_sweep_unless_the_caller_takes_it(tmp_path, monkeypatch):
    # code 5 at 0.2 GHz has no rising edge after the settling time even in the long run
    fake_sweeps(monkeypatch, {4: 4e9, 5: 0.2e9})
    points = [(5, 0.35), (4, 0.35)]
    with pytest.raises(ring.FewCycles):
        ring.sweep(FakeCorner(), tmp_path / "strict", "ring", points, "mid")
    results, _ = ring.sweep(FakeCorner(), tmp_path / "taken", "ring", points, "mid", stopped_ok=True)
    assert (results[0].freq, results[0].power, results[0].lag) == (None, None, None)
    assert not results[0].intended
    assert results[1].freq == pytest.approx(4e9, rel=1e-4)
    assert results[1].intended


@pytest.mark.parametrize("lag, intended", [(4 / 7, True), (4 / 7 + 0.04, True), (1 / 7, False), (3 / 7, False),
                                           (None, False)])
def test_the_intended_mode_is_read_from_the_node_lag(lag, intended):
    assert ring.Point(0, 0.35, None if lag is None else 4e9, 0.0, lag).intended is intended


def test_a_sweep_in_the_other_mode_reads_as_not_intended(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, {0: 5e9, 1: 4.5e9}, lags={0: 1 / 7})
    results, _ = ring.sweep(FakeCorner(), tmp_path, "ring", [(1, 0.35), (0, 0.35)], "mode", stopped_ok=True)
    assert [point.intended for point in results] == [True, False]
    assert results[1].lag == pytest.approx(1 / 7, abs=2e-3)


# timed sweeps

def test_a_fast_ring_keeps_the_step_and_a_slow_one_takes_a_coarser_step():
    assert ring.timing(None) == ring.Timing(ring.STEP, ring.SETTLE, ring.SHORT_STOP)
    fast = ring.timing(72e-12)
    assert fast.step == ring.STEP
    assert fast.settle == pytest.approx(ring.SETTLE_CYCLES * 72e-12)
    assert fast.stop == pytest.approx((ring.SETTLE_CYCLES + ring.TIMED_CYCLES) * 72e-12)
    slow = ring.timing(800e-12)
    assert slow.step == pytest.approx(800e-12 / ring.STEPS_PER_CYCLE)
    assert slow.settle == ring.SETTLE
    assert slow.stop == pytest.approx(ring.SETTLE + ring.TIMED_CYCLES * 800e-12)
    assert ring.timing(2e-9).stop == ring.STOP


def test_code_0_keeps_the_step_and_is_timed_on_the_mode_checks_period():
    anchor = ring.anchor_timing(200e-12)
    assert anchor.step == ring.STEP
    assert anchor.settle == pytest.approx(ring.ANCHOR_SETTLE_CYCLES * 200e-12)
    assert anchor.stop == pytest.approx((ring.ANCHOR_SETTLE_CYCLES + ring.ANCHOR_TIMED_CYCLES) * 200e-12)
    assert ring.anchor_timing(600e-12) == ring.Timing()


def test_a_curve_given_the_mode_checks_period_times_code_0_on_it(tmp_path, monkeypatch):
    speed = {code: 5e9 / (1 + 2 * code / 31) for code in ring.CODES}
    decks = []

    def fake_run(text, folder, name):
        lines = text.splitlines()
        stops = [float(line.split()[2]) for line in lines if line.startswith("tran")]
        codes = [int(line.split("=")[1]) for line in lines if line.startswith("* code")]
        decks.append((name, codes, stops))
        folder.mkdir(parents=True, exist_ok=True)
        for index, (code, stop) in enumerate(zip(codes, stops)):
            write_ring_output(folder / f"{name}_{index}.txt", speed[code], 4 / 7, stop=stop)

        class Run:
            cpu_s = 1.0
        return Run()

    label_decks(monkeypatch, fake_run)
    results, _ = ring.curve(FakeCorner(), tmp_path, "ring", 0.35, "mid", exact=(16,), period=150e-12)
    assert decks[0][:2] == ("mid", [0, 16])
    assert decks[0][2] == pytest.approx([ring.anchor_timing(150e-12).stop, ring.SHORT_STOP])
    assert [point.freq for point in results] == pytest.approx([speed[code] for code in ring.CODES], rel=1e-4)


def test_a_point_already_run_to_the_long_stop_is_not_run_again(tmp_path, monkeypatch):
    decks = fake_timed_runs(monkeypatch, {1: 3e9, 31: 0.3e9})
    points = [(1, 0.35), (31, 0.35)]
    with pytest.raises(ring.FewCycles):
        ring.sweep(FakeCorner(), tmp_path / "strict", "ring", points, "mid", periods=[300e-12, 1000e-12])
    results, _ = ring.sweep(FakeCorner(), tmp_path / "taken", "ring", points, "mid", stopped_ok=True,
                            periods=[300e-12, 1000e-12])
    assert [name for name, _, _ in decks] == ["mid", "mid"]
    assert results[0].freq == pytest.approx(3e9, rel=1e-4)
    assert (results[1].freq, results[1].power, results[1].lag) == (None, None, None)


def recorded_periods():
    """Periods by code at each corner and control point, from the ring bench's tuning table."""
    lines = (CASES / "ring_tuning_periods.csv").read_text().splitlines()
    header = lines[0].split(",")
    rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
    return {name: [row[column] for row in rows] for column, name in enumerate(header) if name != "code"}


def test_the_bank_law_tracks_every_recorded_period_without_a_second_run():
    for name, periods in recorded_periods().items():
        estimates = ring.band_periods(periods[0], ring.CODES)
        ratios = np.array(estimates) / np.array(periods)
        assert np.all(ratios <= 1.05), name
        assert np.all(ratios >= 0.8), name
    assert 1.05 * ring.LEAST_STEPS_PER_CYCLE < ring.STEPS_PER_CYCLE


def fake_timed_runs(monkeypatch, speed):
    """ring.sweep on written outputs, each point to its own stop; returns the (name, codes, steps) of each deck."""
    decks = []

    def fake_run(text, folder, name):
        lines = text.splitlines()
        runs = [line.split() for line in lines if line.startswith("tran")]
        codes = [int(line.split("=")[1]) for line in lines if line.startswith("* code")]
        decks.append((name, codes, [float(run[1]) for run in runs]))
        folder.mkdir(parents=True, exist_ok=True)
        for index, (code, run) in enumerate(zip(codes, runs)):
            write_ring_output(folder / f"{name}_{index}.txt", speed[code], 4 / 7, stop=float(run[2]))

        class Run:
            cpu_s = 1.0
        return Run()

    label_decks(monkeypatch, fake_run)
    return decks


def test_each_point_runs_at_its_own_step_and_one_faster_than_its_period_runs_again(tmp_path, monkeypatch):
    # code 2 runs at 4 GHz although its period was put at 500 ps
    decks = fake_timed_runs(monkeypatch, {1: 2.5e9, 2: 4e9, 3: 1.5e9})
    points = [(code, 0.35) for code in (1, 2, 3)]
    results, cpu = ring.sweep(FakeCorner(), tmp_path, "ring", points, "mid", periods=[380e-12, 500e-12, 600e-12])
    assert decks[0][0] == "mid" and decks[0][1] == [1, 2, 3]
    assert decks[0][2] == pytest.approx([3.04e-12, 4e-12, 4.8e-12])
    assert decks[1] == ("mid_long", [2], [ring.STEP])
    assert [point.freq for point in results] == pytest.approx([2.5e9, 4e9, 1.5e9], rel=1e-4)
    assert cpu == 2.0


def test_a_slow_point_runs_again_to_the_long_stop_at_its_own_step(tmp_path, monkeypatch):
    # code 31 was put at 300 ps, so its window of 1.2 ns holds at most two rising edges at 0.9 GHz
    decks = fake_timed_runs(monkeypatch, {1: 3e9, 31: 0.9e9})
    points = [(1, 0.35), (31, 0.35)]
    results, _ = ring.sweep(FakeCorner(), tmp_path, "ring", points, "mid", periods=[300e-12, 300e-12])
    assert decks[1] == ("mid_long", [31], [2.4e-12])
    assert results[1].freq == pytest.approx(0.9e9, rel=1e-4)


def test_a_curve_times_the_other_bands_from_code_0(tmp_path, monkeypatch):
    speed = {code: 5e9 / (1 + 2 * code / 31) for code in ring.CODES}
    decks = fake_timed_runs(monkeypatch, speed)
    results, _ = ring.curve(FakeCorner(), tmp_path, "ring", 0.35, "mid", exact=(16,))
    assert decks[0] == ("mid", [0, 16], [ring.STEP, ring.STEP])
    name, codes, steps = decks[1]
    assert name == "mid_rest" and codes == [code for code in ring.CODES if code not in (0, 16)]
    assert steps == pytest.approx([ring.timing(period).step for period in ring.band_periods(200e-12, codes)])
    assert steps[-1] > 2.5 * ring.STEP
    assert len(decks) == 2
    assert [point.code for point in results] == list(ring.CODES)
    assert [point.freq for point in results] == pytest.approx([speed[code] for code in ring.CODES], rel=1e-4)


def test_a_stopped_ring_at_code_0_leaves_every_band_at_the_step(tmp_path, monkeypatch):
    speed = {code: 0.2e9 if code == 0 else 4e9 for code in ring.CODES}
    decks = fake_timed_runs(monkeypatch, speed)
    results, _ = ring.curve(FakeCorner(), tmp_path, "ring", 0.35, "mid")
    assert results[0].freq is None
    assert set(decks[2][2]) == {ring.STEP}


def test_the_window_starts_at_the_given_settling_time(tmp_path):
    path = tmp_path / "ring.txt"
    freq = 5e9
    time = np.arange(0, 1.2e-9 + 0.25e-12, 0.25e-12)
    # the first 0.6 ns run a quarter slower
    phase = np.where(time < 0.6e-9, 0.75 * freq * time, 0.75 * freq * 0.6e-9 + freq * (time - 0.6e-9))
    first = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    second = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 4 / 7)))
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, first, second,
                                                                             np.full_like(time, -1e-3)))
    path.write_text("time v(tap_div) v(xring.n2) i(vsupply)\n" + rows + "\n")
    measured, _, _ = ring.analyse(path, VDD, 1.2e-9, settle=0.65e-9)
    assert measured == pytest.approx(freq, rel=1e-4)
    early, _, _ = ring.analyse(path, VDD, 1.2e-9, settle=0.0)
    assert early < 0.98 * freq


@pytest.mark.parametrize("code, vctrl, freq, tran", [(31, 0.2, 1.83e9, "tran 4.07e-12 3.054545e-09"),
                                                     (0, 0.5, 8.34e9, "tran 1e-12 7.500000e-10")])
def test_a_band_reads_the_same_at_its_coarser_step_and_shorter_window(tmp_path, code, vctrl, freq, tran):
    # the slow band's period comes from the bank line through code 0 at 5.5 GHz, the fast band's is put
    # at 125 ps; the fine run keeps 1 ps and the window of 1.5 to 3.5 ns
    corner = kit_corner(tmp_path / "corner", LOADED_RING, vdd=VDD)
    point = [(code, vctrl)]
    fine, _ = ring.sweep(corner, tmp_path / "fine", "ring", point, "fine", loaded=True)
    period = ring.band_periods(1 / 5.5e9, [31]) if code else [125e-12]
    coarse, _ = ring.sweep(corner, tmp_path / "coarse", "ring", point, "coarse", loaded=True, periods=period)
    assert tran in (tmp_path / "coarse" / "coarse.sp").read_text()
    assert fine[0].freq == pytest.approx(freq, rel=0.03)
    assert coarse[0].freq == pytest.approx(fine[0].freq, rel=5e-4)
    assert coarse[0].power == pytest.approx(fine[0].power, rel=1e-3)
    assert coarse[0].intended


def test_a_timed_band_search_picks_the_bisection_band_with_coarser_probes(tmp_path, monkeypatch):
    speed = {code: 6e9 / (1 + 2 * code / 31) for code in ring.CODES}
    decks = fake_timed_runs(monkeypatch, speed)
    plain = ring.pick_band(FakeCorner(), tmp_path / "plain", 4e9)
    probes = len(decks)
    timed = ring.pick_band(FakeCorner(), tmp_path / "timed", 4e9, timed=True)
    assert plain[0] == timed[0] == 8
    assert timed[1] == pytest.approx(speed[8], rel=1e-4)
    assert [codes for _, codes, _ in decks[probes:]] == [codes for _, codes, _ in decks[:probes]]
    assert decks[probes][2] == [ring.STEP]
    assert all(steps[0] > ring.STEP for _, _, steps in decks[probes + 1:])


# band search at a coarser step

def test_a_search_step_runs_every_point_at_it_without_a_second_run(tmp_path, monkeypatch):
    # code 1 runs at 6 GHz, 83 steps a cycle at 2 ps, which a period estimate would run again at STEP
    decks = fake_timed_runs(monkeypatch, {1: 6e9, 14: 4e9})
    points = [(1, 0.35), (14, 0.35)]
    results, _ = ring.sweep(FakeCorner(), tmp_path, "ring", points, "mid", step=ring.SEARCH_STEP)
    assert decks == [("mid", [1, 14], [ring.SEARCH_STEP, ring.SEARCH_STEP])]
    assert [point.freq for point in results] == pytest.approx([6e9, 4e9], rel=1e-4)


def search_with(monkeypatch, near, far, slow=3e-4):
    """pick_band on a fake ring whose bands 14 and 15 run at near and far times the target, and which
    reads `slow` low at the search step. Returns the band and the (code, step) of every read."""
    target = 4e9

    def true_frequency(code):
        if code <= 14:
            return target * (near + 0.02 * (14 - code))
        return target * (far - 0.02 * (code - 15))

    reads = []

    def fake_frequency(corner, folder, code, vctrl, tag, period=None, step=None):
        reads.append((code, step))
        return true_frequency(code) * (1 - slow if step else 1), 1.0

    monkeypatch.setattr(ring, "frequency", fake_frequency)
    band, _, cpu = ring.pick_band(FakeCorner(), Path("unused"), target, step=ring.SEARCH_STEP)
    assert cpu == len(reads)
    return band, reads


def test_the_search_step_keeps_a_clear_choice_without_reading_again(monkeypatch):
    band, reads = search_with(monkeypatch, 1.005, 0.985)
    assert band == 14
    assert {step for _, step in reads} == {ring.SEARCH_STEP}
    band, reads = search_with(monkeypatch, 1.015, 0.995)
    assert band == 15
    assert {step for _, step in reads} == {ring.SEARCH_STEP}


@pytest.mark.parametrize("near, far, nearest", [(1.0101, 0.9900, 15), (1.0100, 0.9899, 14)])
def test_a_close_choice_is_read_again_at_the_step(monkeypatch, near, far, nearest):
    # 0.03% slow at the search step alone would pick band 14 in the first case
    band, reads = search_with(monkeypatch, near, far)
    assert band == nearest
    assert reads[-2:] == [(14, None), (15, None)]
    assert all(step == ring.SEARCH_STEP for _, step in reads[:-2])


def test_the_search_runs_at_step_only_when_asked(monkeypatch):
    _, reads = search_with(monkeypatch, 1.005, 0.985, slow=0.0)
    monkeypatch.setattr(ring, "frequency", lambda corner, folder, code, vctrl, tag, period=None, step=None:
                        (reads.append((code, step)) or 4e9 * (1.25 - 0.02 * code), 1.0))
    reads.clear()
    ring.pick_band(FakeCorner(), Path("unused"), 4e9)
    assert reads and {step for _, step in reads} == {None}
