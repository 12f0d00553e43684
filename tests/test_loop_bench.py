import threading
import time
from functools import partial
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop as bench
from pllsim import loop, pool, ring
from pllsim.corner import report
from pllsim.spice import SimulationError

VSTART = 0.357


def ring_frequency(vctrl):
    return 4e9 + 7.5e9 * (vctrl - VSTART) - 20e9 * (vctrl - VSTART) ** 2


class Runs:
    """Stand-ins for the bench's runs: each holds a core for a while, reports one figure and its CPU."""

    def __init__(self, hold, cpu, fail=()):
        self.hold = hold
        self.cpu = cpu
        self.fail = set(fail)
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0
        self.ended = []
        self.kvco_lock = None
        self.spur = {}

    def count(self):
        with self.lock:
            return self.now

    def occupy(self, name):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
        time.sleep(self.hold.get(name, 0.0))
        with self.lock:
            self.now -= 1
            self.ended.append(name)
        if name in self.fail:
            raise SimulationError(f"{name} stopped")
        return self.cpu[name]

    def align(self, corner, setting, folder, start, **_):
        cpu = self.occupy("align")
        alignment = loop.Alignment(np.array([1e-9]), 10e-12, 3.9996e9, VSTART, {"xpll.vctrl": 0.0, "xpll.c1": 0.0})
        return alignment, SimpleNamespace(cpu_s=cpu)

    def frequency(self, corner, folder, band, vctrl, tag):
        self.spur[tag] = vctrl
        return ring_frequency(vctrl), self.occupy(tag)

    def settling(self, corner, calibration, operating_point, fit, folder, log):
        cpu = self.occupy("settling")
        log.report("lock_phase_ps", 0.4)
        return cpu

    def step_run(self, corner, calibration, operating_point, alignment, folder, log):
        cpu = self.occupy("step")
        log.report("step_last_error_ps", 21.6)
        return cpu, np.zeros(3)

    def model_step(self, corner, folder, errors, log):
        cpu = self.occupy("model")
        log.report("model_error_pct", 5.0)
        return cpu

    def lock_run(self, corner, calibration, start, kvco_lock, folder, log):
        self.kvco_lock = kvco_lock
        cpu = self.occupy("lock")
        log.report("spur_dbc", -100.4)
        return cpu


HOLD = {"settling": 0.4, "step": 0.2, "model": 0.05, "lock": 0.1, "spur_low": 0.1, "spur_high": 0.02}
CPU = {"calibration": 1.0, "align": 2.0, "spur_low": 4.0, "spur_high": 8.0, "settling": 16.0, "step": 32.0,
       "model": 64.0, "lock": 128.0}


@pytest.fixture
def bench_of(monkeypatch, tmp_path):
    def make(hold=HOLD, fail=()):
        runs = Runs(hold, CPU, fail)
        points = [(VSTART + offset, ring_frequency(VSTART + offset)) for offset in (-0.05, 0.05, 0.01, 0.0)]
        calibration = loop.Calibration(14, 21, 7.5e9, 0.366, VSTART, points)
        operating_point = {"xpll.vctrl": VSTART, "xpll.c1": VSTART}
        corner = SimpleNamespace(vdd=0.7, folder=tmp_path)
        monkeypatch.setattr(bench, "from_environment", lambda: corner)
        monkeypatch.setattr(bench, "calibrated_start", lambda *_: (calibration, operating_point, CPU["calibration"]))
        monkeypatch.setattr(loop, "align", runs.align)
        monkeypatch.setattr(ring, "frequency", runs.frequency)
        for name in ("settling", "step_run", "model_step", "lock_run"):
            monkeypatch.setattr(bench, name, getattr(runs, name))
        # every core idle but for the stand-ins
        monkeypatch.setattr(pool, "run_all", partial(pool.run_all, cores=8, count=runs.count,
                                                     lock=threading.Lock()))
        return runs
    return make


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_each_run_prints_under_its_own_header_whichever_ends_first(bench_of, capsys):
    runs = bench_of()
    assert bench.main() == 0
    assert runs.most >= 3
    assert runs.ended.index("lock") < runs.ended.index("step") < runs.ended.index("settling")

    lines = capsys.readouterr().out.splitlines()
    headers = [line for line in lines if line.startswith("run ")]
    assert headers == [bench.HEADERS[name] for name in ("align", "settling", "step", "model", "lock")]
    below = {line: lines[lines.index(line) - 1] for line in lines if " = " in line}
    assert below["lock_phase_ps = 0.4"] == bench.HEADERS["settling"]
    assert below["step_last_error_ps = 21.6"] == bench.HEADERS["step"]
    assert below["model_error_pct = 5"] == bench.HEADERS["model"]
    assert below["spur_dbc = -100.4"] == bench.HEADERS["lock"]
    assert lines[-2].startswith("total_cpu_s = ") and lines[-1].startswith("wall_s = ")


def test_total_cpu_counts_every_run_once(bench_of, capsys):
    bench_of()
    bench.main()
    assert figures(capsys.readouterr().out)["total_cpu_s"] == sum(CPU.values())


def test_wall_time_is_under_the_sum_of_the_runs_side_by_side(bench_of, capsys):
    bench_of()
    bench.main()
    wall = figures(capsys.readouterr().out)["wall_s"]
    longest = HOLD["spur_low"] + HOLD["settling"]
    assert longest <= wall < sum(HOLD.values())


@pytest.mark.parametrize("hold", [HOLD, {**HOLD, "spur_low": 0.02, "spur_high": 0.1}])
def test_spur_gain_takes_the_high_point_over_the_low_one_in_either_end_order(bench_of, capsys, hold):
    runs = bench_of(hold)
    bench.main()
    values = figures(capsys.readouterr().out)
    low, high = runs.spur["spur_low"], runs.spur["spur_high"]
    assert high - low == pytest.approx(0.02, abs=1e-12)
    vlock = (low + high) / 2
    gain = (ring_frequency(high) - ring_frequency(low)) / 0.02
    assert runs.kvco_lock == pytest.approx(gain, rel=1e-9)
    assert values["kvco_lock_ghz_per_v"] == pytest.approx(gain / 1e9, rel=1e-5)
    assert values["fit_kvco_ghz_per_v"] == pytest.approx(7.5 - 40 * (vlock - VSTART), rel=1e-3)


@pytest.mark.parametrize("fail", ["settling", "step", "lock"])
def test_a_failed_run_fails_the_bench_and_the_others_still_print(bench_of, capsys, fail):
    bench_of(fail=(fail,))
    with pytest.raises(SimulationError, match=f"{fail} stopped"):
        bench.main()
    values = figures(capsys.readouterr().out)
    assert "total_cpu_s" not in values and "wall_s" not in values
    assert ("spur_dbc" in values) == (fail != "lock")
    assert ("lock_phase_ps" in values) == (fail != "settling")


def test_a_failed_spur_deck_stops_before_the_long_runs(bench_of, capsys):
    runs = bench_of(fail=("spur_high",))
    with pytest.raises(SimulationError, match="spur_high stopped"):
        bench.main()
    assert not {"settling", "step", "lock"} & set(runs.ended)
    output = capsys.readouterr().out
    assert bench.HEADERS["align"] in output and bench.HEADERS["settling"] not in output


@pytest.mark.parametrize("value", [0.402237, 1e-5, 7, -3.2e9, 1234567.0])
def test_a_held_figure_reads_as_a_printed_one(capsys, value):
    report("name", value)
    printed = capsys.readouterr().out
    log = bench.Log("run x: header")
    log.report("name", value)
    log.flush()
    assert capsys.readouterr().out == "run x: header\n" + printed


def test_a_log_prints_each_line_once_and_a_silent_run_not_at_all(capsys):
    silent = bench.Log("run silent: header")
    silent.flush()
    log = bench.Log("run x: header")
    log.report("first", 1)
    log.flush()
    log.say("note")
    log.report("second", 2)
    log.flush()
    log.flush()
    assert capsys.readouterr().out == "run x: header\nfirst = 1\nnote\nsecond = 2\n"


@pytest.mark.parametrize("value", ["garbled", None])
def test_a_figure_that_is_not_a_number_fails(value):
    with pytest.raises((TypeError, ValueError)):
        bench.Log().report("name", value)


class Attempts:
    """Settling runs that stop on a short step, or fail otherwise, at the largest steps given."""

    def __init__(self, folder, stops=(), fails=()):
        self.folder = folder
        self.stops = set(stops)
        self.fails = set(fails)
        self.tried = []

    def __call__(self, method, step, name):
        self.tried.append((method, step, name))
        (self.folder / name).mkdir()
        log = self.folder / name / "settling.log"
        if (method, step) in self.stops or (method, step) in self.fails:
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.58185e-07\n"
                           if (method, step) in self.stops else "Error: no such vector v(xpll.div)\n")
            error = SimulationError(f"{name} failed")
            error.cpu_s = step * 1e12 + (1 if method == "gear" else 0)
            raise error
        log.write_text("DECK-END\n")
        return {"method": method, "step": step}, SimpleNamespace(cpu_s=1000.0)


TRAP = ("trap", 50e-12)
GEAR = ("gear", 50e-12)
TRAP_20 = ("trap", 20e-12)
TRAP_5 = ("trap", 5e-12)
TRIES = (TRAP, GEAR, TRAP_20, TRAP_5)


def test_a_settling_run_that_runs_through_is_not_repeated(tmp_path):
    attempts = Attempts(tmp_path)
    log = bench.Log()
    data, result, retry, stopped = bench.until_through(attempts, TRIES, tmp_path, log)
    assert attempts.tried == [(*TRAP, "settling")]
    assert (data["method"], data["step"], result.cpu_s, retry, stopped) == ("trap", 50e-12, 1000.0, 0, 0.0)
    assert log.lines == []


def test_each_stop_on_a_short_step_repeats_with_the_next_try_and_counts_its_cpu(tmp_path):
    attempts = Attempts(tmp_path, stops=(TRAP, GEAR, TRAP_20))
    log = bench.Log()
    data, result, retry, stopped = bench.until_through(attempts, TRIES, tmp_path, log)
    assert attempts.tried == [(*TRAP, "settling"), (*GEAR, "settling_retry_1"), (*TRAP_20, "settling_retry_2"),
                              (*TRAP_5, "settling_retry_3")]
    assert (data["method"], data["step"], retry) == ("trap", 5e-12, 3)
    assert stopped == pytest.approx(50 + 51 + 20)
    assert log.lines == [f"run settling: ngspice stopped on a short time step, repeated with {method} at a "
                         f"{step}" for method, step in (("gear", "50 ps largest step"),
                                                        ("trap", "20 ps largest step"),
                                                        ("trap", "5 ps largest step"))]


def test_a_repeat_that_runs_through_leaves_the_later_tries_untried(tmp_path):
    attempts = Attempts(tmp_path, stops=(TRAP,))
    data, _, retry, stopped = bench.until_through(attempts, TRIES, tmp_path, bench.Log())
    assert [(method, step) for method, step, _ in attempts.tried] == [TRAP, GEAR]
    assert (data["method"], retry, stopped) == ("gear", 1, pytest.approx(50.0))


@pytest.mark.parametrize("stops, fails", [((), (TRAP,)), ((TRAP,), (GEAR,)), (TRIES, ())])
def test_another_failure_or_a_stop_at_the_last_try_fails_the_bench(tmp_path, stops, fails):
    attempts = Attempts(tmp_path, stops, fails)
    with pytest.raises(SimulationError, match="failed"):
        bench.until_through(attempts, TRIES, tmp_path, bench.Log())
    assert attempts.tried[-1][:2] in set(stops) | set(fails)


def test_the_bench_tries_trap_first_then_gear_and_ends_at_five_picoseconds():
    assert bench.loop.SETTLING_REPEATS[0] == GEAR and bench.loop.SETTLING_REPEATS[-1] == TRAP_5
    assert bench.loop.Setting(0, 0, 1e-6, bench.loop.SETTLING_STEP).method == "trap"


class Measured(Exception):
    pass


@pytest.mark.parametrize("icp, last", [(21, 22), (1, 2), (62, 63), (63, 63)])
def test_the_model_fits_the_pump_from_code_0_to_one_past_the_runs(tmp_path, monkeypatch, icp, last):
    (tmp_path / "step_start.json").write_text(f'{{"band": 14, "icp": {icp}}}')
    asked = {}

    def measure_blocks(corner, folder, **kwargs):
        asked.update(kwargs)
        raise Measured

    monkeypatch.setattr(bench.blocks_fit, "measure_blocks", measure_blocks)
    with pytest.raises(Measured):
        bench.model_step(SimpleNamespace(vdd=0.7), tmp_path, [], bench.Log())
    assert list(asked["codes"]) == list(range(last + 1))
    assert asked["bands"] == [14] and asked["window"] is False
