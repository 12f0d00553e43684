from pathlib import Path

import numpy as np
import pytest

from pllsim import mismatch
from pllsim.spice import SimulationError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "mismatch_cells.spice").read_text()


# device paths

def test_device_paths_walk_every_instance():
    table = mismatch.subcircuits(NETLIST)
    paths = mismatch.device_paths(table, "chain", ["xdut"])
    assert paths == ["n.xdut.x1.nmp", "n.xdut.x1.nmn", "n.xdut.x2.nmp", "n.xdut.x2.nmn"]


def test_device_paths_fail_on_an_unknown_cell():
    with pytest.raises(SimulationError):
        mismatch.device_paths(mismatch.subcircuits(NETLIST), "nokit_cell", ["xdut"])


def test_paths_list_several_instances_in_order():
    paths = mismatch.paths([NETLIST], [("xa.x2", "stage"), ("xb", "stage")])
    assert paths == ["n.xa.x2.nmp", "n.xa.x2.nmn", "n.xb.nmp", "n.xb.nmn"]


def test_paths_fail_on_a_device_listed_twice():
    with pytest.raises(SimulationError):
        mismatch.paths([NETLIST], [("xdut", "chain"), ("xdut.x1", "stage")])


# offsets

def test_same_seed_gives_the_same_offsets():
    assert np.array_equal(mismatch.offsets(7, 300), mismatch.offsets(7, 300))


def test_different_seeds_give_different_offsets():
    assert not np.array_equal(mismatch.offsets(1, 300), mismatch.offsets(2, 300))


def test_offsets_have_the_stated_sigma_and_seed_zero_has_none():
    assert np.std(mismatch.offsets(1, 5000)) == pytest.approx(0.010, rel=0.05)
    assert np.all(mismatch.offsets(0, 7) == 0)


def test_alter_lines_set_then_print_each_device():
    paths = ["n.x1.nmp", "n.x1.nmn"]
    values = mismatch.offsets(3, 2)
    assert mismatch.alter_lines(paths, 3) == [
        f"alter @n.x1.nmp[delvtrand]={values[0]:.6e}", f"alter @n.x1.nmn[delvtrand]={values[1]:.6e}",
        "print @n.x1.nmp[delvtrand]", "print @n.x1.nmn[delvtrand]"]


# read-back

def readback(paths, seeds, change=None):
    lines = []
    for seed in seeds:
        for path, value in zip(paths, mismatch.offsets(seed, len(paths))):
            if change and change[0] == (seed, path):
                value = change[1]
            lines.append(f"@{path}[delvtrand] = {value:.6e}")
    return "\n".join(lines)


PATHS = ["n.x1.nmp", "n.x1.nmn"]


def test_readback_passes_when_every_value_arrived():
    mismatch.check_readback(readback(PATHS, [1, 2]), PATHS, [1, 2])


@pytest.mark.parametrize("trouble", ["wrong value", "missing line", "seeds swapped"])
def test_readback_fails_on_a_lost_offset(trouble):
    if trouble == "wrong value":
        log = readback(PATHS, [1, 2], change=((2, "n.x1.nmn"), 0.0))
    elif trouble == "missing line":
        log = "\n".join(readback(PATHS, [1, 2]).splitlines()[:-1])
    else:
        log = readback(PATHS, [2, 1])
    with pytest.raises(SimulationError):
        mismatch.check_readback(log, PATHS, [1, 2])


def test_readback_fails_on_a_garbled_log():
    log = (CASES / "mismatch_readback_garbled.log").read_text()
    with pytest.raises(SimulationError):
        mismatch.check_readback(log, PATHS, [1])


def test_a_shorter_list_draws_the_same_leading_offsets():
    assert np.array_equal(mismatch.offsets(4, 30), mismatch.offsets(4, 200)[:30])


def test_readback_reads_through_a_note_inside_a_line():
    lines = readback(PATHS, [1]).splitlines()
    split = lines[1].index("[")
    log = (lines[0] + "\n" + lines[1][:split] + "Note: Starting dynamic gmin stepping\n"
           + "Note: Dynamic gmin stepping completed\n" + lines[1][split:])
    mismatch.check_readback(log, PATHS, [1])


def test_readback_split_by_a_warning_and_its_blank_line():
    paths = ["n.xpump.nsinkref16", "n.xpump.nsinkref17"]
    first, second = mismatch.offsets(3, 2)
    log = (f"@n.xpump.nsinkref16[delvtrand] = {first:.6e}\n@n.xpump.nsNote: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xbias.nref3#t\n\nNote: Dynamic gmin stepping completed\n"
           f"inkref17[delvtrand] = {second:.6e}\n")
    mismatch.check_readback(log, paths, [3])
