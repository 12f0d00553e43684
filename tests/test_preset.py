import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "preset_bench", Path(__file__).resolve().parents[1] / "benches" / "preset.py")
preset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(preset)

START = 0.1e-9
FINAL = 0.3325


def approach(tau, step, stop=70e-9, time_step=1e-12):
    """Exponential approach to FINAL from FINAL + step, beginning at START."""
    t = np.arange(0.0, stop + time_step / 2, time_step)
    v = FINAL + step * np.exp(-np.clip(t - START, 0.0, None) / tau)
    return t, v


# settle_error_pct

@pytest.mark.parametrize("step", [0.1, -0.1])
def test_settle_error_of_known_exponential(step):
    t, v = approach(8e-9, step)
    error = preset.settle_error_pct(t, v, FINAL, START, 0.1, 64e-9)
    assert error == pytest.approx(100 * math.exp(-8), rel=1e-3)


def test_settle_error_tells_a_slower_time_constant():
    t, v = approach(20e-9, 0.1)
    slow = preset.settle_error_pct(t, v, FINAL, START, 0.1, 64e-9)
    t, v = approach(10e-9, 0.1)
    fast = preset.settle_error_pct(t, v, FINAL, START, 0.1, 64e-9)
    assert slow == pytest.approx(100 * math.exp(-3.2), rel=1e-3)
    assert fast == pytest.approx(100 * math.exp(-6.4), rel=1e-3)


def test_settle_error_beyond_the_waveform_fails():
    t, v = approach(8e-9, 0.1, stop=50e-9)
    with pytest.raises(preset.MeasurementError):
        preset.settle_error_pct(t, v, FINAL, START, 0.1, 64e-9)


# fit_tau

@pytest.mark.parametrize("tau", [4e-9, 8e-9])
@pytest.mark.parametrize("step", [0.1, -0.1])
def test_fit_tau_of_known_exponential(tau, step):
    t, v = approach(tau, step)
    assert preset.fit_tau(t, v, FINAL, START, 69e-9, 0.1) == pytest.approx(tau, rel=1e-3)


def test_fit_tau_ignores_what_follows_the_stop():
    t, v = approach(8e-9, 0.1)
    v = np.where(t > 60e-9, v + 0.002, v)
    assert preset.fit_tau(t, v, FINAL, START, 59e-9, 0.1) == pytest.approx(8e-9, rel=1e-3)


def test_fit_tau_of_an_error_that_returns_fails():
    t, v = approach(8e-9, 0.1)
    v = np.where(t > 60e-9, v + 0.002, v)
    with pytest.raises(preset.MeasurementError):
        preset.fit_tau(t, v, FINAL, START, 69e-9, 0.1)


def test_fit_tau_of_a_waveform_that_never_settles_fails():
    t = np.linspace(0.0, 70e-9, 1000)
    v = np.full_like(t, FINAL + 0.1)
    with pytest.raises(preset.MeasurementError):
        preset.fit_tau(t, v, FINAL, START, 69e-9, 0.1)


# drift

@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_drift_keeps_its_sign(slope):
    t = np.linspace(0.0, 300e-9, 3001)
    v = FINAL + slope * t
    assert preset.drift(t, v, 0.0, 300e-9) == pytest.approx(slope * 300e-9, rel=1e-9)


# bad input

@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.3, 0.3, 0.3]),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.3, float("nan"), 0.3, 0.3]),
    ([0.0, 2e-9, 1e-9, 3e-9], [0.3, 0.3, 0.3, 0.3]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(preset.MeasurementError):
        preset.settle_error_pct(time, value, FINAL, 0.0, 0.1, 1e-9)
    with pytest.raises(preset.MeasurementError):
        preset.fit_tau(time, value, FINAL, 0.0, 3e-9, 0.1)


# step control

def release_drift(folder, max_step, stop=3e-9, fall=0.5e-9):
    """Drift of C1 and vctrl after the high hold falls at tt, with the deck's options and a given largest step (V)."""
    from kit_corner import kit_corner
    from pllsim.spice import read_wrdata, run_deck
    corner = kit_corner(folder, ("loop_filter", "vctrl_preset"))
    sources = []
    for level in preset.OFFSETS:
        wave = "dc 0"
        if level == "high":
            wave = f"pwl(0 0.7 {fall - preset.EDGE / 2:.4g} 0.7 {fall + preset.EDGE / 2:.4g} 0)"
        sources += [f"vdrive_{level} drive_{level} 0 {wave}", f"rdrive_{level} drive_{level} hold_{level} 200",
                    f"cwire_{level} hold_{level} 0 {{cwire}}"]
    body = f".control\ntran 1p {stop:.6e} 0 {max_step:g}\nwrdata wave.txt v(c1) v(vctrl)\necho DECK-END\n.endc"
    run = run_deck(preset._deck(corner, "preset release", "\n".join(sources), body), folder / f"step_{max_step:g}",
                   "release")
    wave = read_wrdata(run.folder / "wave.txt", ["time", "v(c1)", "v(vctrl)"], tstop=stop)
    held = fall - preset.EDGE
    return np.array([preset.drift(wave["time"], wave[node], held, stop - held) for node in ("v(c1)", "v(vctrl)")])


def test_step_control_keeps_the_release_step_of_a_fixed_1ps_step(tmp_path):
    controlled = release_drift(tmp_path, preset.STEP_MAX_STEP)
    fixed = release_drift(tmp_path, 1e-12)
    # the footer turns off before the header, so both nodes rise by a fraction of a millivolt
    assert np.all((fixed > 0.2e-3) & (fixed < 1.5e-3))
    assert controlled == pytest.approx(fixed, rel=0.02)


# filter resistor trim: R = 2.2 kOhm x rscale x 14 / (14 - step)

def trim_measures(resistance, offset=0.0, current=preset.FORCE_CURRENT, leak_c1=0.3e-9, leak_vctrl=0.2e-9):
    """The names and values that the filter deck prints, for a filter of resistance(step, level); offset
    shifts both directions alike, as leakage through the branch resistors does."""
    values = {}
    for step in preset.FILTER_STEPS:
        for level in preset.FILTER_LEVELS:
            values[f"dv_s{step}_{level}_p"] = resistance(step, level) * current + offset
            values[f"dv_s{step}_{level}_n"] = -resistance(step, level) * current + offset
    for level in preset.FILTER_LEVELS:
        values[f"leak_c1_{level}"] = leak_c1 * (1.0 if level == "high" else 0.1)
        values[f"leak_vctrl_{level}"] = -leak_vctrl
    return values


def ideal(rscale):
    return lambda step, level: 2.2e3 * rscale * 14 / (14 - step)


def test_trim_law_at_its_ends():
    assert preset.ideal_resistance(0, 1.0) == pytest.approx(2.2e3)
    assert preset.ideal_resistance(7, 0.8) == pytest.approx(4.4e3 * 0.8)
    assert [round(preset.ideal_resistance(step, 1.0) / 2.2e3, 3) for step in range(8)] == \
        [1.0, 1.077, 1.167, 1.273, 1.4, 1.556, 1.75, 2.0]
    with pytest.raises(preset.MeasurementError):
        preset.ideal_resistance(8, 1.0)


def test_filter_levels_span_the_control_window():
    assert [preset.filter_level(0.7, level) for level in preset.FILTER_LEVELS] == pytest.approx([0.2, 0.35, 0.5])
    with pytest.raises(preset.MeasurementError):
        preset.filter_level(0.7, "top")


@pytest.mark.parametrize("rscale", [0.8, 1.0, 1.2])
def test_ideal_filter_reads_no_error(rscale):
    resistances = preset.filter_resistances(trim_measures(ideal(rscale)))
    assert resistances[0, "mid"] == pytest.approx(2.2e3 * rscale, rel=1e-12)
    assert resistances[7, "high"] == pytest.approx(4.4e3 * rscale, rel=1e-12)
    assert preset.filter_r_error_pct(resistances, rscale) == pytest.approx(0.0, abs=1e-9)


def test_offset_of_leakage_cancels():
    resistances = preset.filter_resistances(trim_measures(ideal(1.0), offset=30e-6))
    assert preset.filter_r_error_pct(resistances, 1.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step, level", [(0, "low"), (5, "mid"), (7, "high")])
def test_factor_two_at_one_point_is_caught(step, level):
    def resistance(s, l):
        return ideal(1.0)(s, l) * (2.0 if (s, l) == (step, level) else 1.0)
    error = preset.filter_r_error_pct(preset.filter_resistances(trim_measures(resistance)), 1.0)
    assert error == pytest.approx(100.0, rel=1e-9)
    assert error > preset.FILTER_R_MAX_PCT


def test_known_error_of_a_switch_resistance():
    # 100 ohm in series with every branch weighs most at step 1, with the 15.4k and 7.7k branches on:
    # R(1) = 1 / (1/4.4k + 1/15.5k + 1/7.8k) against 2.2k x 14/13
    def resistance(step, level):
        branches = [30.8e3, 15.4e3, 7.7e3]
        g = 1 / 4.4e3 + sum(1 / (r + 100) for bit, r in enumerate(branches) if not (step >> bit) & 1)
        return 1 / g
    error = preset.filter_r_error_pct(preset.filter_resistances(trim_measures(resistance)), 1.0)
    expected = 100 * ((1 / (1 / 4.4e3 + 1 / 15.5e3 + 1 / 7.8e3)) / (2.2e3 * 14 / 13) - 1)
    assert error == pytest.approx(expected, rel=1e-9)
    assert error == pytest.approx(0.4962, abs=1e-4)


def test_worst_leak_over_the_levels():
    values = trim_measures(ideal(1.0), leak_c1=0.8e-9, leak_vctrl=0.6e-9)
    assert preset.filter_leak_na(values) == pytest.approx(0.8)
    assert preset.filter_leak_na(values, "vctrl") == pytest.approx(0.6)


@pytest.mark.parametrize("name", ["dv_s3_mid_p", "dv_s0_low_n", "dv_s7_high_p"])
def test_missing_resistance_fails(name):
    values = trim_measures(ideal(1.0))
    del values[name]
    with pytest.raises(preset.MeasurementError):
        preset.filter_resistances(values)


def test_missing_or_garbled_leak_fails():
    values = trim_measures(ideal(1.0))
    del values["leak_c1_mid"]
    with pytest.raises(preset.MeasurementError):
        preset.filter_leak_na(values)
    values = trim_measures(ideal(1.0))
    values["leak_c1_low"] = float("nan")
    with pytest.raises(preset.MeasurementError):
        preset.filter_leak_na(values)


@pytest.mark.parametrize("garble", [
    lambda values: values.update(dv_s2_mid_p=float("nan")),
    lambda values: values.update(dv_s2_mid_p=float("inf")),
    # the directions swapped: no positive resistance
    lambda values: values.update(dv_s4_low_p=values["dv_s4_low_n"], dv_s4_low_n=values["dv_s4_low_p"]),
    # both directions alike: no resistance at all
    lambda values: values.update(dv_s6_high_n=values["dv_s6_high_p"]),
])
def test_garbled_resistance_fails(garble):
    values = trim_measures(ideal(1.0))
    garble(values)
    with pytest.raises(preset.MeasurementError):
        preset.filter_resistances(values)


def test_error_needs_every_step_and_level():
    resistances = preset.filter_resistances(trim_measures(ideal(1.0)))
    del resistances[6, "low"]
    with pytest.raises(preset.MeasurementError):
        preset.filter_r_error_pct(resistances, 1.0)


def test_garbled_log_line_leaves_the_figure_missing():
    from pllsim.spice import parse_measures
    values = trim_measures(ideal(1.0))
    log = "\n".join(f"{name} = {value:.12e}" for name, value in values.items())
    assert preset.filter_r_error_pct(preset.filter_resistances(parse_measures(log)), 1.0) == \
        pytest.approx(0.0, abs=1e-6)
    garbled = log.replace(f"dv_s1_mid_p = {values['dv_s1_mid_p']:.12e}", "dv_s1_mid_p = nan")
    with pytest.raises(preset.MeasurementError):
        preset.filter_resistances(parse_measures(garbled))


def test_every_instance_holds_its_step():
    from kit_corner import kit_corner
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        deck = preset.filter_deck(kit_corner(folder, []))
    lines = [line.split() for line in deck.splitlines() if line.startswith("xstep")]
    assert len(lines) == 8
    for step, words in enumerate(lines):
        assert words[0] == f"xstep{step}" and words[-1] == "loop_filter"
        bits = words[3:6]
        assert sum(1 << bit for bit, net in enumerate(bits) if net == "vdd") == step
        assert all(net in ("0", "vdd") for net in bits)
    assert "xoff off_vctrl off_c1 vdd vdd vdd vdd 0 loop_filter" in deck


# the filter deck in ngspice: the behavioural filter (ideal switches), one with its resistors doubled,
# and the cell

def behavioural_corner(folder, rscale=1.0, factor=1.0):
    """A kit corner whose loop_filter is model/blocks/loop_filter.spice, every resistor times factor."""
    import re
    from kit_corner import ROOT, kit_corner
    corner = kit_corner(folder, [], rscale=rscale)
    text = (ROOT / "model" / "blocks" / "loop_filter.spice").read_text()
    text = re.sub(r"\{([\d.]+k)\*rscale\}", lambda match: f"{{{match.group(1)}*rscale*{factor:g}}}", text)
    (folder / "loop_filter.spice").write_text(text)
    corner.netlist.write_text(f".include {folder / 'loop_filter.spice'}\n")
    return corner


def run_filter_deck(corner, start_inverters=True):
    from pllsim.spice import run_deck
    run = run_deck(preset.filter_deck(corner, start_inverters=start_inverters), corner.folder / "filter", "filter",
                   fatal=preset.FILTER_FATAL)
    return preset.filter_resistances(run.measures), run.measures


@pytest.mark.parametrize("rscale", [0.8, 1.2])
def test_behavioural_filter_reads_the_law(tmp_path, rscale):
    corner = behavioural_corner(tmp_path, rscale)
    resistances, measures = run_filter_deck(corner, start_inverters=False)
    assert preset.filter_r_error_pct(resistances, rscale) < 1e-4
    # only the 1 TOhm shunts of the deck's option: 0.5 pA at most
    assert preset.filter_leak_na(measures) < 1e-3


def test_doubled_resistors_read_100_pct(tmp_path):
    corner = behavioural_corner(tmp_path, factor=2.0)
    resistances, _ = run_filter_deck(corner, start_inverters=False)
    assert preset.filter_r_error_pct(resistances, 1.0) == pytest.approx(100.0, rel=1e-4)


def test_cell_meets_its_rows_at_tt(tmp_path):
    from kit_corner import kit_corner
    corner = kit_corner(tmp_path, ("loop_filter",))
    resistances, measures = run_filter_deck(corner)
    error = preset.filter_r_error_pct(resistances, 1.0)
    # the switches add to R: at step 0 about 0.2% at tt, nothing at step 7
    assert 0.05 < error < preset.FILTER_R_MAX_PCT
    assert resistances[0, "mid"] > 2.2e3 and resistances[7, "mid"] == pytest.approx(4.4e3, rel=1e-3)
    assert 0.0 < preset.filter_leak_na(measures) < preset.FILTER_LEAK_MAX_NA
