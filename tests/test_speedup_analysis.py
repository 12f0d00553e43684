import math

import numpy as np
import pytest

from model import speedup_analysis as analysis
from pllsim.spice import SimulationError

PAPER = analysis.Stage(x_n=0.3, x_p=0.3, p_over_n=1.0, f_over_n=0.0)


# edges with hand-worked answers

def test_plain_edge_gives_the_papers_conventional_coefficient():
    # (2 x / (1 - x) + ln(3 - 4 x)) R C a stage edge, R C = 0.35 here, so f N R C = 0.346 at x = 0.3
    fall = analysis.fall_delay(PAPER, 0.0, feed_forward=False)
    rise = analysis.rise_delay(PAPER, 0.0)
    assert fall == pytest.approx(0.35 * (0.6 / 0.7 + math.log(1.8)), rel=1e-9)
    assert rise == pytest.approx(fall, rel=1e-9)
    assert 0.35 / (fall + rise) == pytest.approx(0.346038, rel=1e-5)


def test_feed_forward_fall_after_a_saturated_predischarge():
    stage = analysis.Stage(x_n=0.3, x_p=0.3, p_over_n=0.5, f_over_n=0.2)
    # Mf alone takes the output to 0.8 in the unit skew, then Mn and Mf together: 0.1 / 1.2 saturated
    # and 0.7 ln(1.8) / 2.4 in the triode region
    assert analysis.fall_delay(stage, 1.0, True) == pytest.approx(0.1 / 1.2 + 0.7 * math.log(1.8) / 2.4, rel=1e-9)
    # the printed closed form from a drop of 0.2
    assert analysis.fall_delay(stage, 1.0, True, printed=True) == pytest.approx(0.7 / 2.4 * math.log(2.2), rel=1e-9)


def test_rise_after_the_contention_precharge():
    stage = analysis.Stage(x_n=0.3, x_p=0.3, p_over_n=0.5, f_over_n=0.0)
    # Mp saturated against Mn in its triode region: v = a - b coth(b t / a^2 + atanh(b / a))
    a = 0.7
    b = a * math.sqrt(0.5)
    level = a - b / math.tanh(b * 0.5 / a ** 2 + math.atanh(b / a))
    expected = (0.3 - level) / 0.5 + 0.7 * math.log(1.8)
    assert analysis.rise_delay(stage, 0.5) == pytest.approx(expected, rel=1e-6)


# the ring

def test_without_feed_forward_the_rings_are_equal():
    stage = analysis.Stage(x_n=0.31, x_p=0.3, p_over_n=0.6, f_over_n=0.0)
    assert analysis.speedup(stage) == pytest.approx(1.0, abs=1e-9)
    # the printed forms drop the saturated part of the feed-forward fall, so they gain even here
    assert analysis.speedup(stage, printed=True) > 1.1


def test_skew_is_one_fall_and_one_rise():
    stage = analysis.Stage(x_n=0.31, x_p=0.3, p_over_n=0.6, f_over_n=0.3)
    skew = analysis.skew_time(stage, True)
    total = analysis.fall_delay(stage, skew, True) + analysis.rise_delay(stage, skew)
    assert total == pytest.approx(skew, rel=1e-8)


def test_stronger_feed_forward_runs_faster():
    weak = analysis.speedup(analysis.Stage(0.31, 0.3, 0.6, 0.1))
    strong = analysis.speedup(analysis.Stage(0.31, 0.3, 0.6, 0.4))
    assert 1.0 < weak < strong


# device figures from DC sweeps

def write_sweep(path, name, sweep, current):
    rows = "".join(f" {x:.8e} {y:.8e}\n" for x, y in zip(sweep, current))
    path.write_text(f" v-sweep {name}\n" + rows)


def linear_region(drive, vds=0.05):
    """Square law at small drain voltage, bending over above 0.2 V of drive so gm peaks inside."""
    current = np.clip(drive - vds / 2, 0, None) * vds
    bend = np.clip(drive - 0.2, 0, None)
    return current - 0.5 * bend ** 2 * vds


def square_law_files(folder):
    sweep = np.arange(0, 0.7 + 1e-9, 0.005)
    drive = np.clip(sweep - 0.25, 0, None)
    write_sweep(folder / "n_linear.txt", "i(vdn)", sweep, -1e-2 * linear_region(drive))
    write_sweep(folder / "n_saturated.txt", "i(vdn)", sweep, -2e-3 * (drive / 0.45) ** 2)
    # pfet gate rises along the sweep, so its gate drive is 0.7 minus the sweep
    drive_p = np.clip(0.7 - sweep - 0.2, 0, None)
    write_sweep(folder / "p_linear.txt", "i(vdp)", sweep, 1e-2 * linear_region(drive_p))
    write_sweep(folder / "p_saturated.txt", "i(vdp)", sweep, 1.2e-3 * (drive_p / 0.5) ** 2)
    write_sweep(folder / "stack.txt", "i(vdf)", sweep, -1e-3 * sweep)


def test_device_figures_from_square_law_curves(tmp_path):
    square_law_files(tmp_path)
    figures = analysis.measure_devices(tmp_path)
    assert figures["vth_n"] == pytest.approx(0.25, abs=1e-9)
    assert figures["vth_p"] == pytest.approx(0.2, abs=1e-9)
    stage = analysis.stage_at(figures, 0.35)
    assert stage.p_over_n == pytest.approx(0.6, rel=1e-9)
    assert stage.f_over_n == pytest.approx(0.175, rel=1e-9)
    assert stage.x_n == pytest.approx(0.25 / 0.7, rel=1e-9)


def test_stage_schematic_sizes():
    devices = analysis.stage_devices()
    assert {name: (device.model, device.nfin) for name, device in devices.items()} == {
        "Nmn": ("nmos_lvt", 4), "Nmp": ("pmos_lvt", 4), "Nmf": ("nmos_lvt", 4), "Nfv": ("nmos_lvt", 4)}
    assert devices["Nmf"].nf < devices["Nfv"].nf


# missing and garbled inputs

def test_schematic_without_the_feed_forward_device_fails(tmp_path):
    text = analysis.STAGE.read_text()
    path = tmp_path / "stage.sch"
    path.write_text("\n".join(line for line in text.splitlines() if "name=Nmf" not in line))
    with pytest.raises(analysis.AnalysisError, match="Nmf"):
        analysis.stage_devices(path)


def test_schematic_with_a_garbled_size_fails(tmp_path):
    path = tmp_path / "stage.sch"
    text = analysis.STAGE.read_text().replace("name=Nmn model=nmos_lvt nfin=4", "name=Nmn model=nmos_lvt nfin=four")
    path.write_text(text)
    with pytest.raises(analysis.AnalysisError, match="Nmn"):
        analysis.stage_devices(path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(analysis.AnalysisError):
        analysis.stage_devices(tmp_path / "none.sch")


def test_garbled_or_missing_sweep_fails(tmp_path):
    square_law_files(tmp_path)
    lines = (tmp_path / "stack.txt").read_text().splitlines()
    lines[40] = " 1.95000000e-01 nan-ish"
    (tmp_path / "stack.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        analysis.measure_devices(tmp_path)
    (tmp_path / "stack.txt").unlink()
    with pytest.raises(SimulationError, match="no simulator output"):
        analysis.measure_devices(tmp_path)


def test_device_that_never_turns_on_fails(tmp_path):
    square_law_files(tmp_path)
    sweep = np.arange(0, 0.7 + 1e-9, 0.005)
    write_sweep(tmp_path / "n_linear.txt", "i(vdn)", sweep, np.zeros(sweep.size))
    with pytest.raises(analysis.AnalysisError, match="gm peak"):
        analysis.measure_devices(tmp_path)


@pytest.mark.parametrize("values", [(0.0, 0.3, 0.6, 0.1), (0.3, 0.7, 0.6, 0.1), (0.3, 0.3, -0.6, 0.1),
                                    (0.3, 0.3, 0.6, float("nan"))])
def test_stage_outside_the_analysis_fails(values):
    with pytest.raises(analysis.AnalysisError):
        analysis.Stage(*values)
