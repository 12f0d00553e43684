"""Independent runs of one bench, side by side on cores that no ngspice process holds.

signoff runs as many bench-corners at once as its CPU mask holds cores (eight here, two under
`taskset -c 0,1`), one ngspice process each, so a bench's first run always has a core. A further run
starts only while fewer ngspice processes than the mask's cores run on the whole machine. Each bench
counts them under one lock file that every bench shares, and holds the lock until its new process
shows, so two benches never take the same idle core. Late in a sign-off run, when the short benches
have ended, the long ones fill the cores that they leave.
"""

import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

LOCK = Path(tempfile.gettempdir()) / "pllsim-cores.lock"
PROGRAM = "ngspice"

# polls of the process table, 10 ms apart, for a started run's ngspice to show (its deck is written first)
SHOW_POLLS = 300
POLL_S = 0.01
# a waiting bench looks for an idle core again after this long, or as soon as one of its own runs ends
WAIT_S = 1.0


def machine_cores():
    """The cores that this process may run on: its CPU mask (taskset, a container's cpuset), not the
    machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def running(program=PROGRAM, proc=Path("/proc")):
    """How many processes of the program run on the machine; None where the process table can't be read."""
    try:
        entries = list(Path(proc).iterdir())
    except OSError:
        return None
    count = 0
    for entry in entries:
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue  # the process ended while the table was read
        if name == program:
            count += 1
    return count


class _Lock:
    """The machine-wide lock that every bench takes to count and claim an idle core."""

    def __init__(self, path=LOCK):
        self.path = Path(path)

    def __enter__(self):
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def run_all(jobs, cores=None, count=running, lock=None):
    """Call every job (no arguments, each running ngspice), and return their results in order.

    The first job, and every job while none of this bench's runs is going, starts at once. Any
    other starts only when count() is below the core count. The first error, in job order, is
    raised once the runs that had started have ended, and no job starts after an error.
    """
    jobs = list(jobs)
    cores = cores or machine_cores()
    lock = lock or _Lock()
    results = [None] * len(jobs)
    errors = {}
    changed = threading.Condition()
    active = []

    def work(index):
        try:
            results[index] = jobs[index]()
        except BaseException as error:  # raised in the caller's thread below
            errors[index] = error
        with changed:
            changed.notify_all()

    def start(index):
        thread = threading.Thread(target=work, args=(index,), daemon=True)
        active.append(thread)
        thread.start()
        return thread

    for index in range(len(jobs)):
        if errors:
            break
        active[:] = [thread for thread in active if thread.is_alive()]
        if not active:
            start(index)
            continue
        while True:
            with lock:
                before = count()
                if before is not None and before < cores:
                    thread = start(index)
                    for _ in range(SHOW_POLLS):
                        if not thread.is_alive() or (count() or 0) > before:
                            break
                        time.sleep(POLL_S)
                    break
            with changed:
                changed.wait(WAIT_S)
            active[:] = [thread for thread in active if thread.is_alive()]
            if errors:
                break
            if not active:
                start(index)
                break
    for thread in active:
        thread.join()
    if errors:
        raise errors[min(errors)]
    return results
