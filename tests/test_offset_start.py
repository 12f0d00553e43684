import numpy as np
import pytest
from kit_corner import kit_corner

from benches import offset
from pllsim import loop
from pllsim.spice import read_wrdata, run_deck

# ss, where the bias recovers slowest, at the trimmed code and lock voltage of the CI run
CODE = 17
VCTRL = 0.327
VDD = 0.665


def ss_corner(folder):
    return kit_corner(folder, ("bias", "cp", "cp_amp"), process="ss", vdd=VDD, temp=125, rscale=1.2, cscale=1.2)


def idle_start(folder):
    """The idle pump blocks from their own operating point under uic, to the quiet start (V, V)."""
    corner = ss_corner(folder)
    start = offset.start_voltages(loop.analog_operating_point(corner, CODE, VCTRL, folder / "op", offset.PUMP_IDLE,
                                                              needed=("xpll.pbias", "xpll.dummy")))
    nodes = ["xpll.pbias", "xpll.nbias", "xpll.dummy"]
    lines = ["* pump blocks from their operating point", corner.includes(), offset.PUMP_IDLE,
             f"vsupply vdd 0 {VDD}", f"ven bias_en 0 {VDD}", f"vhold vctrl 0 {VCTRL}"]
    lines += [f"vicp{bit} icp{bit} 0 {((CODE >> bit) & 1) * VDD}" for bit in range(6)]
    lines += ["xpll bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pll_analog",
              ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()),
              ".control", f"tran 1e-12 {offset.QUIET_START:.6e} 0 {offset.MAX_STEP} uic",
              "wrdata start.txt " + " ".join(f"v({name})" for name in nodes), "echo DECK-END", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder / "tran", "start")
    data = read_wrdata(folder / "tran" / "start.txt", [f"v({name})" for name in nodes], offset.QUIET_START)
    time = data["time"]
    return {name: data[f"v({name})"] - start[name] for name in nodes}, time


def test_the_bias_leaves_its_start_and_is_back_before_the_first_cycle(tmp_path):
    errors, time = idle_start(tmp_path)
    assert abs(errors["xpll.pbias"][0]) > 0.1
    first_cycle = time >= offset.QUIET_START - offset.PERIOD / 4
    for name, error in errors.items():
        assert np.max(np.abs(error[first_cycle])) < 0.1e-3, name


def test_a_solved_start_reads_the_offset_of_the_quiet_start(tmp_path):
    """Code 23 at tt, the trimmed code and lock voltage of the bench there, both ways."""
    code, vctrl = 23, 0.357062
    corner = kit_corner(tmp_path / "kit", ("ref_rx", "pfd", "lock_window", "bias", "cp", "cp_amp"))
    start = offset.start_voltages(loop.analog_operating_point(corner, code, vctrl, tmp_path / "op", offset.PUMP_IDLE,
                                                              needed=("xpll.pbias", "xpll.dummy")))
    detectors, _ = offset.detector_start(corner, tmp_path / "detectors")
    solved, _, warm, way = offset.measure_run(corner, code, vctrl, {**detectors, **start}, tmp_path, "solved")
    assert (warm, way) == (offset.WARM_CYCLES, offset.SOLVED)

    warm = offset.QUIET_WARM_STEPS[0]
    deck = offset.deck(corner, code, vctrl, start, offset.offset_shifts(warm), "quiet", first=offset.QUIET_START)
    run_deck(deck, tmp_path / "quiet", "quiet")
    before = offset.analyse_bracket(tmp_path / "quiet" / "quiet.txt", corner.vdd, warm, first=offset.QUIET_START)

    zero_solved, slope_solved = offset.bracket_zero(0.0, solved.charges)
    zero_before, slope_before = offset.bracket_zero(0.0, before.charges)
    assert abs(zero_solved - zero_before) < 0.05e-12
    assert slope_solved == pytest.approx(slope_before, rel=0.005)
