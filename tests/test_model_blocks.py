import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllsim import measure  # noqa: E402
from pllsim.spice import read_wrdata, run_deck  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"


def detector_run(folder, skew, reset_pulse=40e-12, threshold=25e-12):
    """The model PFD and lock window with the divider `skew` after the reference, three cycles."""
    lines = ["* model PFD and lock window",
             f".include {BLOCKS / 'model_pfd.spice'}", f".include {BLOCKS / 'model_lock_window.spice'}",
             "vdd vdd 0 0.7", "ven en 0 0.7",
             "vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)",
             f"vdiv div 0 pulse(0 0.7 {1e-9 + skew:.6g} 20p 20p 1.98n 4n)",
             f"xpfd ref div en 0 0 up dn vdd 0 model_pfd reset_pulse={reset_pulse:.6g}",
             f"xlock up dn ok vdd 0 model_lock_window threshold={threshold:.6g}",
             ".control", "tran 0.2p 12.5n 0 0.5p", "wrdata detector.txt v(up) v(dn) v(ok)", "echo DECK-END",
             ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, "detector")
    data = read_wrdata(folder / "detector.txt", ["v(up)", "v(dn)", "v(ok)"], tstop=12.5e-9)
    time = data["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(time, data[name], 0.5, "rise")
        falls = measure.crossings(time, data[name], 0.5, "fall")
        widths.append(falls[-1] - rises[-1])
    return widths, bool(data["v(ok)"][-1] > 0.35)


def forced_levels(folder, force_up, force_dn):
    """Levels of up and dn at the end of three cycles with en low and the force inputs held (V)."""
    lines = ["* model PFD forced",
             f".include {BLOCKS / 'model_pfd.spice'}",
             "vdd vdd 0 0.7", "ven en 0 0",
             f"vforce_up force_up 0 {force_up}", f"vforce_dn force_dn 0 {force_dn}",
             "vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)",
             "vdiv div 0 pulse(0 0.7 1.01n 20p 20p 1.98n 4n)",
             "xpfd ref div en force_up force_dn up dn vdd 0 model_pfd reset_pulse=40p",
             ".control", "tran 0.2p 12.5n 0 0.5p", "wrdata forced.txt v(up) v(dn)", "echo DECK-END",
             ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, "forced")
    data = read_wrdata(folder / "forced.txt", ["v(up)", "v(dn)"], tstop=12.5e-9)
    settled = data["time"] > 0.5e-9
    return [(float(data[name][settled].min()), float(data[name][settled].max())) for name in ("v(up)", "v(dn)")]


@pytest.mark.parametrize("force_up, force_dn, expected", [(0.7, 0, (1, 0)), (0, 0.7, (0, 1)), (0, 0, (0, 0))])
def test_force_inputs_raise_their_own_output(tmp_path, force_up, force_dn, expected):
    for (low, high), level in zip(forced_levels(tmp_path, force_up, force_dn), expected):
        assert low == pytest.approx(level, abs=1e-3)
        assert high == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("reset_pulse", [30e-12, 60e-12])
def test_aligned_pulses_last_the_reset_pulse(tmp_path, reset_pulse):
    widths, in_lock = detector_run(tmp_path, 0.0, reset_pulse)
    assert widths == pytest.approx([reset_pulse] * 2, abs=1e-12)
    assert in_lock


def test_leading_divider_widens_dn_by_the_skew(tmp_path):
    up, dn = detector_run(tmp_path, -15e-12)[0]
    assert dn - up == pytest.approx(15e-12, abs=0.5e-12)
    up, dn = detector_run(tmp_path, 15e-12)[0]
    assert up - dn == pytest.approx(15e-12, abs=0.5e-12)


@pytest.mark.parametrize("skew, expected", [(-22e-12, True), (22e-12, True), (-28e-12, False), (28e-12, False)])
def test_lock_window_threshold_on_both_sides(tmp_path, skew, expected):
    assert detector_run(tmp_path, skew, threshold=25e-12)[1] is expected


# The window reads the difference of the edges, so a reset pulse longer or shorter than the threshold
# leaves it where it is.
@pytest.mark.parametrize("reset_pulse", [25e-12, 70e-12])
@pytest.mark.parametrize("skew, expected", [(-34e-12, True), (34e-12, True), (-40e-12, False), (40e-12, False)])
def test_lock_window_threshold_does_not_follow_the_reset_pulse(tmp_path, reset_pulse, skew, expected):
    assert detector_run(tmp_path, skew, reset_pulse=reset_pulse, threshold=37e-12)[1] is expected
