import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllsim.spice import SimulationError, read_wrdata, run_deck  # noqa: E402

NETLIST = ROOT / "build" / "pfd.spice"
VDD = 0.7
OUTPUTS = ["up", "upb", "dn", "dnb"]

# force_up, force_dn and the time each segment's levels are read, after 0.5 ns to settle
SEGMENTS = [("idle", 0, 0, 0.5e-9), ("up", 1, 0, 1.5e-9), ("between", 0, 0, 2.0e-9), ("dn", 0, 1, 3.0e-9),
            ("after", 0, 0, 3.5e-9)]


def step_wave(levels, vdd):
    """PWL through the segments' levels, each change a 20 ps edge at the start of its segment."""
    points = [(0.0, levels[0] * vdd)]
    start = 0.0
    for (_, _, _, end), level, previous in zip(SEGMENTS, levels, [levels[0]] + levels[:-1]):
        if level != previous:
            points += [(start, previous * vdd), (start + 20e-12, level * vdd)]
        start = end
    points.append((start, levels[-1] * vdd))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def forced_run(folder, swapped=False):
    """The cell at tt with en low and the force inputs stepped; output levels at each segment's end (V)."""
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST} is missing: run make netlists")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    force_up = step_wave([segment[1] for segment in SEGMENTS], VDD)
    force_dn = step_wave([segment[2] for segment in SEGMENTS], VDD)
    pins = "force_dn force_up" if swapped else "force_up force_dn"
    stop = SEGMENTS[-1][3]
    deck = "\n".join([
        "* pfd force inputs",
        f".include {models}", ".temp 25", f".param vdd={VDD} rscale=1 cscale=1 cwire=0.15f",
        f".include {NETLIST}", ".options method=trap",
        f"vsupply vdd 0 {VDD}", "ven en 0 0",
        f"vref ref 0 pulse(0 {VDD} 0.2n 20p 20p 0.48n 1n)",
        f"vdiv div 0 pulse(0 {VDD} 0.25n 20p 20p 0.48n 1n)",
        f"vforce_up force_up 0 {force_up}", f"vforce_dn force_dn 0 {force_dn}",
        f"xpfd ref div en {pins} up upb dn dnb vdd 0 pfd",
        *(f"c{name} {name} 0 2f" for name in OUTPUTS),
        ".control", f"tran 1p {stop:.6e} 0 1p uic",
        "wrdata forced.txt " + " ".join(f"v({name})" for name in OUTPUTS),
        "echo DECK-END", ".endc", ".end"]) + "\n"
    run_deck(deck, folder, "forced")
    data = read_wrdata(Path(folder) / "forced.txt", [f"v({name})" for name in OUTPUTS], stop)
    levels = {}
    for name, _, _, end in SEGMENTS:
        index = int(np.searchsorted(data["time"], end - 5e-12))
        levels[name] = {output: float(data[f"v({output})"][index]) for output in OUTPUTS}
    return levels


def forced_side(levels, vdd):
    """'up', 'dn' or 'idle' from one set of output levels; an output between the rails fails."""
    logic = {}
    for output in OUTPUTS:
        value = levels[output]
        if value > 0.9 * vdd:
            logic[output] = True
        elif value < 0.1 * vdd:
            logic[output] = False
        else:
            raise SimulationError(f"{output} at {value:.3f} V is not a logic level")
    if logic["up"] == logic["upb"] or logic["dn"] == logic["dnb"]:
        raise SimulationError(f"an output pair is not complementary: {levels}")
    if logic["up"] and logic["dn"]:
        return "both"
    return "up" if logic["up"] else "dn" if logic["dn"] else "idle"


@pytest.fixture(scope="module")
def cell_levels(tmp_path_factory):
    return forced_run(tmp_path_factory.mktemp("pfd_forced"))


@pytest.mark.parametrize("segment, side", [("idle", "idle"), ("up", "up"), ("between", "idle"), ("dn", "dn"),
                                           ("after", "idle")])
def test_force_inputs_drive_their_own_side(cell_levels, segment, side):
    assert forced_side(cell_levels[segment], VDD) == side


def test_swapped_force_pins_are_caught(tmp_path):
    levels = forced_run(tmp_path, swapped=True)
    assert forced_side(levels["up"], VDD) == "dn"
    assert forced_side(levels["dn"], VDD) == "up"


def test_side_from_known_levels():
    up = {"up": 0.69, "upb": 0.01, "dn": 0.0, "dnb": 0.7}
    dn = {"up": 0.0, "upb": 0.7, "dn": 0.69, "dnb": 0.01}
    assert forced_side(up, VDD) == "up"
    assert forced_side(dn, VDD) == "dn"
    assert forced_side({"up": 0.0, "upb": 0.7, "dn": 0.0, "dnb": 0.7}, VDD) == "idle"


@pytest.mark.parametrize("levels", [
    {"up": 0.35, "upb": 0.35, "dn": 0.0, "dnb": 0.7},
    {"up": 0.7, "upb": 0.7, "dn": 0.0, "dnb": 0.7},
    {"up": 0.7, "upb": 0.0, "dn": 0.0},
])
def test_side_fails_on_a_level_between_rails_or_a_missing_output(levels):
    with pytest.raises((SimulationError, KeyError)):
        forced_side(levels, VDD)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "pfd.spice")
    with pytest.raises(SimulationError):
        forced_run(tmp_path)
