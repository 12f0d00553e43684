from pathlib import Path

import pytest
from kit_corner import kit_corner

from benches import buffer
from pllsim import mismatch
from pllsim.spice import SimulationError, run_deck

ROOT = Path(__file__).resolve().parents[1]

LOADED_RING = ("ffnsd_stage", "nsd_stage", "band_bank", "divider_buffer", "tspc_div2", "out_buffer")


class Corner:
    vdd = 0.7

    def includes(self, merged=False):
        return ".include header.spice\n.include cells.spice\n"


def test_deck_sets_each_seed_before_its_run():
    paths = ["n.xring.x1.nmp", "n.xbuffer.nmn"]
    lines = buffer.deck(Corner(), 14, paths, [0, 5]).splitlines()
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2
    for seed, run in zip([0, 5], runs):
        block = mismatch.alter_lines(paths, seed)
        assert lines[run - len(block):run] == block


def test_the_seeds_read_the_same_duty_at_their_coarser_step_and_earlier_window(tmp_path):
    # without offsets, seed 1 is the nominal ring at the seeds' step and window
    corner = kit_corner(tmp_path / "corner", LOADED_RING)
    text = buffer.deck(corner, 14, [], [0, 1])
    runs = [line for line in text.splitlines() if line.startswith("tran ")]
    assert runs == ["tran 1e-12 4.000000e-09 uic", "tran 2.5e-12 3.500000e-09 uic"]
    run_deck(text, tmp_path, "buffer")
    fine, coarse = (buffer.analyse(tmp_path / f"seed_{seed:02d}.txt", corner.vdd, seed) for seed in (0, 1))
    assert fine["duty"] == pytest.approx(50.1, abs=1.0)
    assert coarse["duty"] == pytest.approx(fine["duty"], abs=0.05)
    assert coarse["tap"] == pytest.approx(fine["tap"], abs=0.05)
    assert coarse["frequency"] == pytest.approx(fine["frequency"], rel=5e-4)


def test_a_seed_run_cut_short_fails(tmp_path):
    corner = kit_corner(tmp_path / "corner", LOADED_RING)
    text = buffer.deck(corner, 14, [], [1]).replace("tran 2.5e-12 3.500000e-09", "tran 2.5e-12 3.000000e-09")
    run_deck(text, tmp_path, "buffer")
    with pytest.raises(SimulationError):
        buffer.analyse(tmp_path / "seed_01.txt", corner.vdd, 1)


def test_the_last_two_divider_stages_leave_the_duty_as_it_was(tmp_path):
    corner = kit_corner(tmp_path / "corner", LOADED_RING)
    trimmed = buffer.deck(corner, 14, [], [1])
    stages = ("xdivider_buffer tap_div divider_clock vdd 0 divider_buffer\n"
              "xdivider1 divider_clock div2 div2b vdd 0 tspc_div2\nxdivider2 div2 div4 div4b vdd 0 tspc_div2\n")
    assert stages in trimmed
    full = trimmed.replace(stages, f".include {ROOT / 'spice' / 'divider.spice'}\n"
                                   "xdivider tap_div div2 div4 div8 div16 vdd 0 divider\n")
    results = {}
    for name, text in (("trimmed", trimmed), ("full", full)):
        run_deck(text, tmp_path / name, "buffer")
        results[name] = buffer.analyse(tmp_path / name / "seed_01.txt", corner.vdd, 1)
    assert results["trimmed"]["duty"] == pytest.approx(results["full"]["duty"], abs=0.002)
    assert results["trimmed"]["tap"] == pytest.approx(results["full"]["tap"], abs=0.002)
    assert results["trimmed"]["frequency"] == pytest.approx(results["full"]["frequency"], rel=1e-5)
