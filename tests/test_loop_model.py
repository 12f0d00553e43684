import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop_model  # noqa: E402
from model.blocks_fit import Blocks, control_points  # noqa: E402
from pllsim import trim  # noqa: E402
from pllsim.spice import read_wrdata, run_deck  # noqa: E402

CASES = Path(__file__).with_name("cases")


# a ring band's shape at the eight control points, steepest just below mid
SHAPE = (3.0e9, 3.14e9, 3.48e9, 3.715e9, 3.94e9, 4.13e9, 4.25e9, 4.46e9)


def blocks(**changes):
    frequencies = [tuple(freq * (1 + 0.01 * code) for freq in SHAPE) for code in range(32)]
    values = dict(vdd=0.7, rscale=1.0, cscale=1.0, v_points=control_points(0.7), frequencies=frequencies,
                  pump_up=[1e-6 * code for code in range(64)], pump_down=[1.02e-6 * code for code in range(64)],
                  reset_pulse=40e-12, divider_delay=80e-12, threshold=25e-12)
    values.update(changes)
    return Blocks(**values)


# status dump

def test_vcd_changes_and_times():
    changes = loop_model.read_vcd(CASES / "model_status.vcd")
    assert changes["d_band1"] == [(0.0, "0"), (pytest.approx(13.006e-9), "1")]
    assert loop_model.first_rise(changes, "d_locked", 10e-9) == pytest.approx(3.10700313e-6)
    assert loop_model.first_rise(changes, "d_cal_error") is None


def test_word_is_read_most_significant_bit_first():
    changes = loop_model.read_vcd(CASES / "model_status.vcd")
    assert loop_model.word_at(changes, ["d_band1", "d_band0"], 100e-9) == 2
    assert loop_model.word_at(changes, ["d_band1", "d_band0"], 1e-6) == 3
    assert loop_model.word_at(changes, ["d_band0", "d_band1"], 100e-9) == 1


def test_unknown_bit_fails():
    changes = loop_model.read_vcd(CASES / "model_status.vcd")
    with pytest.raises(loop_model.ModelError, match="unknown"):
        loop_model.word_at(changes, ["d_band1", "d_band0"], 3.3e-6)


def test_garbled_or_missing_vcd_fails(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(CASES / "model_status_garbled.vcd")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(tmp_path / "none.vcd")
    header_only = tmp_path / "header.vcd"
    header_only.write_text("$timescale 1 fs $end\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_vcd(header_only)


def test_missing_signal_fails():
    changes = loop_model.read_vcd(CASES / "model_status.vcd")
    with pytest.raises(loop_model.ModelError):
        loop_model.first_rise(changes, "d_busy")


# deck text

def test_pump_tables_hold_every_code():
    text = loop_model.pump_functions(blocks())
    up, down = text.splitlines()
    assert up.startswith(".func pump_up(code) {pwl(code, 0, 0, 1, 1e-06,")
    assert "63, 6.426e-05)}" in down


def test_linear_loop_takes_gain_at_the_lock_voltage_and_weaker_current():
    loop = loop_model.linear_loop(blocks(), 10, 40, 0.35)
    # the points either side of mid lie equally far from it, so the slope there is the chord between them
    assert loop.kvco == pytest.approx((4.13e9 - 3.715e9) * 1.1 / (16.05 / 220.1 * 0.7), rel=1e-3)
    assert loop.icp == pytest.approx(40e-6)
    swapped = blocks(pump_up=[1.02e-6 * code for code in range(64)], pump_down=[1e-6 * code for code in range(64)])
    assert loop_model.linear_loop(swapped, 10, 40, 0.35).icp == pytest.approx(40e-6)
    assert loop.r == pytest.approx(2.2e3) and loop.c1 == pytest.approx(70e-12)
    spread = loop_model.linear_loop(blocks(rscale=1.2, cscale=0.8), 10, 40, 0.35)
    assert spread.r == pytest.approx(2.64e3) and spread.c2 == pytest.approx(2.4e-12)


@pytest.mark.parametrize("up, down, weaker", [(18e-6, 22e-6, 18e-6), (22e-6, 18e-6, 18e-6)])
def test_loop_current_is_the_weaker_side(up, down, weaker):
    assert loop_model.loop_current(up, down) == pytest.approx(weaker)


@pytest.mark.parametrize("up, down", [(0.0, 20e-6), (20e-6, -1e-6), (float("nan"), 20e-6)])
def test_loop_current_of_a_dead_side_fails(up, down):
    with pytest.raises(loop_model.ModelError):
        loop_model.loop_current(up, down)


def test_filter_values_follow_the_cell():
    import re
    from pathlib import Path
    from benches import preset
    root = Path(__file__).resolve().parents[1]
    units = {"k": 1e3, "p": 1e-12}
    names = ("Rmain", "Rb0", "Rb1", "Rb2", "C1", "C2")
    schematic = (root / "cells" / "loop_filter.sch").read_text()
    cell = {name: float(number) * units[unit] for name, number, unit in
            re.findall(r"name=(Rmain|Rb0|Rb1|Rb2|C1|C2) value=([\d.]+)([kp])", schematic)}
    assert set(cell) == set(names)

    def resistance(values, step):
        """R of the trim at a step: the main resistor and every branch whose bit is 0, switches ideal."""
        conductance = 1 / values["Rmain"] + sum(1 / values[f"Rb{bit}"] for bit in range(3) if not (step >> bit) & 1)
        return 1 / conductance

    # the trim's law, R(step) = R(0) x 14 / (14 - step), and the filter's R at step 0
    for step in range(8):
        assert resistance(cell, step) == pytest.approx(trim.FILTER_R * 14 / (14 - step), rel=1e-9, abs=0)
    assert preset.FILTER_R_STEP0 == pytest.approx(resistance(cell, 0), rel=1e-9, abs=0)
    assert (trim.FILTER_C1, trim.FILTER_C2) == \
        pytest.approx((cell["C1"], cell["C2"]), rel=1e-9, abs=0)
    assert (preset.C1_FARADS, preset.C2_FARADS) == pytest.approx((cell["C1"], cell["C2"]), rel=1e-9, abs=0)
    logic_model = (root / "benches" / "logic" / "pll_analog_model.sv").read_text()
    logic = {name: float(value) for name, value in
             re.findall(r"^\s*(resistor|c1|c2) = ([\d.e-]+) \* [rc]scale;", logic_model, re.M)}
    assert logic == pytest.approx({"resistor": resistance(cell, 0), "c1": cell["C1"], "c2": cell["C2"]},
                                  rel=1e-9, abs=0)
    for block in ("loop_filter", "model_loop_filter"):
        text = (root / "model" / "blocks" / f"{block}.spice").read_text().lower()
        assert re.search(rf"^\.subckt {block} vctrl c1 rstep0 rstep1 rstep2 vdd vss$", text, re.M), block
        fixed = dict(re.findall(r"^(rmain|c1|c2) \S+ \S+ \{([\d.]+[kp])\*[rc]scale\}", text, re.M))
        # each branch is its bit's comparison over the value, in bit order
        branches = re.findall(r"\(v\(rstep(\d),vss\) < v\(vdd,vss\)/2\) / \(\{([\d.]+k)\*rscale\}\)", text)
        model = {"Rmain": fixed["rmain"], "C1": fixed["c1"], "C2": fixed["c2"]}
        model.update({f"Rb{bit}": value for bit, value in branches})
        assert [bit for bit, _ in branches] == ["0", "1", "2"], block
        assert {name: float(v[:-1]) * units[v[-1]] for name, v in model.items()} == \
            pytest.approx(cell, rel=1e-9, abs=0), block


# the oscillator and the d_cosim path in ngspice

def test_restricted_blocks_give_their_band_and_code_alone(tmp_path):
    frequencies = [None] * 32
    frequencies[14] = SHAPE
    pump = [None] * 64
    pump[21] = 21e-6
    fitted = blocks(frequencies=frequencies, pump_up=pump, pump_down=pump)
    card = loop_model.oscillator_card(fitted)
    assert "f_4_14=3.94e+09" in card and "f_4_13" not in card
    assert loop_model.pump_functions(fitted).splitlines()[0] == ".func pump_up(code) {pwl(code, 20.5, 2.1e-05, 21.5, 2.1e-05)}"
    with pytest.raises(loop_model.ModelError, match="every band"):
        loop_model.calibrate(fitted, tmp_path)
    with pytest.raises(loop_model.ModelError, match="not measured"):
        loop_model.fixed_run(fitted, tmp_path, 13, 21, 0.35, 0.35, [4e-9], 2e-9, 10e-9, 5e-9)
    with pytest.raises(loop_model.ModelError, match="not measured"):
        loop_model.fixed_run(fitted, tmp_path, 14, 22, 0.35, 0.35, [4e-9], 2e-9, 10e-9, 5e-9)


def test_oscillator_card_needs_eight_points():
    with pytest.raises(loop_model.ModelError):
        loop_model.oscillator_card(blocks(v_points=(0.2, 0.35, 0.5), frequencies=[(3e9, 4e9, 4.5e9)] * 32))


# The compiled curve must equal model.blocks_fit.band_frequency: below the window, in the second and
# two middle intervals, on a point, in the last interval and above the window.
@pytest.mark.parametrize("vctrl", [0.15, 0.27, 0.33, 0.35, 0.36, 0.42, 0.56])
def test_oscillator_runs_at_its_fitted_frequency_with_aligned_edge(tmp_path, vctrl):
    fitted = blocks()
    osdi = loop_model.compile_oscillator(tmp_path)
    band, first_edge = 5, 6e-9
    expected = fitted.frequency(band, vctrl) + 3e6
    phase = float(np.mod(-expected * (first_edge - fitted.divider_delay), 16))
    lines = ["* oscillator check", f"vsupply vdd 0 0.7", f"vctrl vctrl 0 {vctrl}",
             *(f"vband{bit} band{bit} 0 {0.7 * ((band >> bit) & 1)}" for bit in range(5)),
             "nosc vctrl band0 band1 band2 band3 band4 div4 div16 phase model_oscillator",
             loop_model.oscillator_card(fitted, offset=3e6, phase_start=phase),
             ".control", f"pre_osdi {osdi}", "tran 1p 30n 0 2p", "wrdata osc.txt v(div16) v(div4)",
             "echo DECK-END", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", tmp_path, "osc")
    data = read_wrdata(tmp_path / "osc.txt", ["v(div16)", "v(div4)"], tstop=30e-9)
    from pllsim import measure
    div16 = measure.crossings(data["time"], data["v(div16)"], 0.35, "rise")
    div4 = measure.crossings(data["time"], data["v(div4)"], 0.35, "rise")
    assert np.min(np.abs(div16 - first_edge)) < 0.5e-12
    assert 16 / np.mean(np.diff(div16)) == pytest.approx(expected, rel=2e-5)
    assert 4 / np.mean(np.diff(div4)) == pytest.approx(expected, rel=2e-5)


def test_cosim_vectors_map_the_ports_in_order(tmp_path):
    vvp = loop_model.compile_controller(tmp_path, [CASES / "model_fake_ctrl.sv"])
    digital_in = " ".join(f"d_{name}" for name in loop_model.CONTROL)
    digital_out = " ".join(f"d_{name}" for name in loop_model.STATUS)
    lines = ["* d_cosim order", "vclk clk_ref 0 0.7", "vreset rst_n 0 0.7", "vdiv div4 0 pwl(0 0 100p 0 101p 0.7)",
             "vok phase_ok 0 0",
             f"aadc [clk_ref rst_n div4 phase_ok] [{digital_in}] adc",
             ".model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p",
             f"actrl [{digital_in}] [{digital_out}] ctrl",
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
             ".control", "tran 1p 300p", f"eprvcd {digital_out} > out.vcd", "echo DECK-END", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", tmp_path, "order")
    changes = {name.removeprefix("d_"): value for name, value in loop_model.read_vcd(tmp_path / "out.vcd").items()}
    assert loop_model.word_at(changes, loop_model.STATUS[0:5], 50e-12) == 0b11001
    assert loop_model.word_at(changes, loop_model.STATUS[0:5], 250e-12) == 0b11101
    assert [loop_model.value_at(changes, name, 250e-12) for name in
            ("bias_en", "pump_en", "hold_low", "hold_mid", "hold_high", "force_up", "force_dn", "locked", "busy")] \
        == list("101000101")
    assert loop_model.word_at(changes, loop_model.STATUS[11:14], 250e-12) == 0b101


def test_fixed_run_aligns_its_divider_and_holds_lock(tmp_path):
    fitted = blocks()
    band, vstart = 8, 0.35
    anchor = 14e-9
    edges = [anchor + 4e-9 * cycle for cycle in range(-3, 8)]
    divider, reference, _ = loop_model.fixed_run(fitted, tmp_path, band, 30, vstart, vstart, edges, anchor + 2e-9,
                                                 40e-9, anchor, frequency_hz=4.0e9, max_step=5e-12)
    assert reference == pytest.approx([edge for edge in edges if 0 < edge < 40e-9], abs=0.5e-12)
    assert np.min(np.abs(divider - anchor)) < 0.5e-12
    # at exactly 4 GHz and in phase, the divider stays on the reference after the pump turns on
    after = divider[divider > anchor + 2e-9]
    assert np.max(np.abs(after - anchor - 4e-9 * np.round((after - anchor) / 4e-9))) < 2e-12


def test_fixed_run_aligns_its_divider_with_the_filter_nodes_apart(tmp_path):
    fitted = blocks()
    anchor = 14e-9
    edges = [anchor + 4e-9 * cycle for cycle in range(-3, 3)]
    # vctrl settles 2 mV lower, so the ring runs slow of its start frequency until then
    divider, _, _ = loop_model.fixed_run(fitted, tmp_path, 8, 30, 0.352, 0.35, edges, anchor + 2e-9, 20e-9,
                                         anchor, frequency_hz=4.0e9, max_step=5e-12)
    assert np.min(np.abs(divider - anchor)) < 0.5e-12


def test_fixed_run_refuses_codes_out_of_range(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.fixed_run(blocks(), tmp_path, 32, 30, 0.35, 0.35, [4e-9], 2e-9, 10e-9, 5e-9)
    with pytest.raises(loop_model.ModelError):
        loop_model.fixed_run(blocks(), tmp_path, 3, 0, 0.35, 0.35, [4e-9], 2e-9, 10e-9, 5e-9)


def test_calibration_without_its_logic_fails(tmp_path):
    with pytest.raises(loop_model.ModelError, match="no compiled logic"):
        loop_model.calibrate(blocks(), tmp_path, vvp=tmp_path / "missing.vvp", stop=40e-9)


def test_cosim_warnings_fail():
    log = (CASES / "model_cosim_mismatch.log").read_text()
    with pytest.raises(loop_model.ModelError, match="co-simulator"):
        loop_model.check_cosim(log)
    loop_model.check_cosim("Initial Transient Solution\nDECK-END\n")


# lock outcome from the status dump

def status(locked=None, cal_error=None):
    changes = {"locked": [(0.0, "0")], "cal_error": [(0.0, "0")]}
    if locked is not None:
        changes["locked"].append((locked, "1"))
    if cal_error is not None:
        changes["cal_error"].append((cal_error, "1"))
    return changes


def test_lock_outcome_reads_the_first_rise_of_locked():
    locked, failure = loop_model.lock_outcome(status(locked=3.117e-6), 6e-6)
    assert locked == pytest.approx(3.117e-6) and failure == ""


@pytest.mark.parametrize("locked, cal_error", [(3e-6, 2e-6), (2e-6, 3e-6), (None, 2e-6)])
def test_cal_error_before_or_after_locked_is_no_lock(locked, cal_error):
    time, failure = loop_model.lock_outcome(status(locked=locked, cal_error=cal_error), 6e-6)
    assert time is None and failure == f"cal_error rose at {cal_error * 1e6:.4g} us"


def test_a_lock_flag_that_never_rises_is_no_lock():
    time, failure = loop_model.lock_outcome(status(), 6e-6)
    assert time is None and "never rose within 5.99 us" in failure


def test_a_lock_flag_high_before_the_release_does_not_count():
    changes = status()
    changes["locked"] = [(0.0, "1"), (loop_model.RELEASE / 2, "0")]
    assert loop_model.lock_outcome(changes, 6e-6)[0] is None


def test_lock_outcome_without_its_signals_fails():
    with pytest.raises(loop_model.ModelError, match="no signal cal_error"):
        loop_model.lock_outcome({"locked": [(0.0, "0")]}, 6e-6)


def test_mismatch_offset_from_the_weaker_side_in_either_order():
    # 40 ps of reset pulse, up at half the down current: the up pulse lasts 80 ps, 40 ps longer
    assert loop_model.mismatch_offset(40e-12, 10e-6, 20e-6) == pytest.approx(40e-12)
    assert loop_model.mismatch_offset(40e-12, 20e-6, 10e-6) == pytest.approx(40e-12)
    assert loop_model.mismatch_offset(40e-12, 20e-6, 21e-6) == pytest.approx(2e-12)
    assert loop_model.mismatch_offset(40e-12, 20e-6, 20e-6) == 0


@pytest.mark.parametrize("reset_pulse, up, down", [(40e-12, 0.0, 20e-6), (40e-12, 20e-6, -1e-6),
                                                   (0.0, 20e-6, 20e-6), (float("nan"), 20e-6, 20e-6)])
def test_mismatch_offset_of_garbled_input_fails(reset_pulse, up, down):
    with pytest.raises(loop_model.ModelError):
        loop_model.mismatch_offset(reset_pulse, up, down)
