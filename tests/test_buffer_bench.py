import numpy as np
import pytest

from benches import buffer
from pllsim.spice import SimulationError

NETLIST = """
.subckt stage in out vdd vss
Nmp out in vdd vdd pmos_lvt l=20n nfin=4 nf=2 asej='4 * 2 * 7.3e-16'
Nmn out in vss vss nmos_lvt l=20n nfin=4 nf=2
Cw1 out vss 'cwire'
.ends
.subckt chain in out vdd vss
x1 in mid vdd vss stage
x2 mid out vdd vss stage
.ends
"""


def test_device_paths_walk_every_instance():
    table = buffer.subcircuits(NETLIST)
    paths = buffer.device_paths(table, "chain", ["xdut"])
    assert paths == ["n.xdut.x1.nmp", "n.xdut.x1.nmn", "n.xdut.x2.nmp", "n.xdut.x2.nmn"]


def test_device_paths_fail_on_an_unknown_cell():
    with pytest.raises(SimulationError):
        buffer.device_paths(buffer.subcircuits(NETLIST), "nokit_cell", ["xdut"])


def test_offsets_are_seeded_with_the_stated_sigma():
    first = buffer.offsets(1, 5000)
    assert np.array_equal(first, buffer.offsets(1, 5000))
    assert not np.array_equal(first, buffer.offsets(2, 5000))
    assert np.std(first) == pytest.approx(0.010, rel=0.05)
    assert np.all(buffer.offsets(0, 7) == 0)


def readback(paths, seeds, change=None):
    lines = []
    for seed in seeds:
        for path, value in zip(paths, buffer.offsets(seed, len(paths))):
            if change and change[0] == (seed, path):
                value = change[1]
            lines.append(f"@{path}[delvtrand] = {value:.6e}")
    return "\n".join(lines)


def test_readback_passes_when_every_value_arrived():
    paths = ["n.x1.nmp", "n.x1.nmn"]
    buffer.check_readback(readback(paths, [1, 2]), paths, [1, 2])


@pytest.mark.parametrize("trouble", ["wrong value", "missing line"])
def test_readback_fails_on_a_lost_offset(trouble):
    paths = ["n.x1.nmp", "n.x1.nmn"]
    if trouble == "wrong value":
        log = readback(paths, [1, 2], change=((2, "n.x1.nmn"), 0.0))
    else:
        log = "\n".join(readback(paths, [1, 2]).splitlines()[:-1])
    with pytest.raises(SimulationError):
        buffer.check_readback(log, paths, [1, 2])
