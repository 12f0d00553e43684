"""Side runs on idle cores: order of results, the core count, errors and the process table."""

import threading
import time

import pytest

from pllsim import pool


class Jobs:
    """Jobs that each hold a run for a while, and a count of ngspice processes that sees them."""

    def __init__(self, count, hold=0.05, background=0, fail=()):
        self.count_jobs = count
        self.hold = hold
        self.background = background
        self.fail = set(fail)
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0
        self.started = []

    def job(self, index):
        def run():
            with self.lock:
                self.now += 1
                self.most = max(self.most, self.now)
                self.started.append(index)
            time.sleep(self.hold[index] if isinstance(self.hold, dict) else self.hold)
            with self.lock:
                self.now -= 1
            if index in self.fail:
                raise RuntimeError(f"job {index} failed")
            return index * 10
        return run

    def jobs(self):
        return [self.job(index) for index in range(self.count_jobs)]

    def count(self):
        with self.lock:
            return self.now + self.background


def test_results_come_back_in_job_order_on_free_cores():
    jobs = Jobs(6)
    results = pool.run_all(jobs.jobs(), cores=3, count=jobs.count, lock=threading.Lock())
    assert results == [0, 10, 20, 30, 40, 50]
    assert jobs.most == 3


def test_no_side_run_while_other_benches_hold_every_core():
    jobs = Jobs(4, hold=0.02, background=7)
    results = pool.run_all(jobs.jobs(), cores=8, count=jobs.count, lock=threading.Lock())
    assert results == [0, 10, 20, 30]
    assert jobs.most == 1


def test_an_unreadable_process_table_runs_one_at_a_time():
    jobs = Jobs(3, hold=0.02)
    results = pool.run_all(jobs.jobs(), cores=8, count=lambda: None, lock=threading.Lock())
    assert results == [0, 10, 20]
    assert jobs.most == 1


@pytest.mark.parametrize("fail", [(1, 3), (3, 1)])
def test_the_first_error_in_job_order_is_raised_and_stops_new_runs(fail):
    jobs = Jobs(8, hold=0.02, fail=fail)
    with pytest.raises(RuntimeError, match="job 1 failed"):
        pool.run_all(jobs.jobs(), cores=1, count=jobs.count, lock=threading.Lock())
    assert max(jobs.started) == 1


def test_an_earlier_job_error_wins_over_a_later_one_that_ends_first():
    jobs = Jobs(4, hold={0: 0.01, 1: 0.2, 2: 0.01, 3: 0.01}, fail=(1, 3))
    with pytest.raises(RuntimeError, match="job 1 failed"):
        pool.run_all(jobs.jobs(), cores=8, count=jobs.count, lock=threading.Lock())


def test_running_counts_ngspice_in_a_process_table(tmp_path):
    for pid, name in (("12", "ngspice"), ("13", "python3"), ("14", "ngspice")):
        (tmp_path / pid).mkdir()
        (tmp_path / pid / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    (tmp_path / "15").mkdir()  # ended while the table was read: no comm
    assert pool.running(proc=tmp_path) == 2


def test_running_is_none_without_a_process_table(tmp_path):
    assert pool.running(proc=tmp_path / "missing") is None


def test_the_core_count_follows_the_cpu_mask(monkeypatch):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(pool.os, "cpu_count", lambda: 8)
    assert pool.machine_cores() == 2
    jobs = Jobs(5, hold=0.03)
    assert pool.run_all(jobs.jobs(), count=jobs.count, lock=threading.Lock()) == [0, 10, 20, 30, 40]
    assert jobs.most == 2


def test_the_core_count_falls_back_on_the_machine_where_no_mask_is_read(monkeypatch):
    def unreadable(pid):
        raise OSError("no mask")

    monkeypatch.setattr(pool.os, "sched_getaffinity", unreadable, raising=False)
    monkeypatch.setattr(pool.os, "cpu_count", lambda: 3)
    assert pool.machine_cores() == 3
