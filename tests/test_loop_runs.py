import numpy as np
import pytest

from pllsim import loop, measure
from pllsim.spice import SimulationError, read_wrdata, run_deck

VDD = 0.7
PERIOD = loop.PERIOD


# ring fit

def quadratic(vctrl):
    return 4e9 + 7e9 * (vctrl - 0.35) - 30e9 * (vctrl - 0.35) ** 2


def test_fit_recovers_a_quadratic_and_inverts_it():
    points = [(vctrl, quadratic(vctrl)) for vctrl in (0.33, 0.35, 0.36, 0.38)]
    fit, residual = loop.fit_ring(points, 0.34)
    assert residual < 1e-9
    assert fit.frequency(0.37) == pytest.approx(quadratic(0.37), rel=1e-9)
    assert fit.slope(0.35) == pytest.approx(7e9, rel=1e-6)
    assert fit.slope(0.40) == pytest.approx(7e9 - 60e9 * 0.05, rel=1e-6)
    assert fit.voltage(quadratic(0.3612)) == pytest.approx(0.3612, abs=1e-9)


def test_fit_takes_the_rising_branch_of_a_convex_curve():
    points = [(vctrl, 4e9 + 5e9 * vctrl + 20e9 * vctrl ** 2) for vctrl in (0.1, 0.2, 0.3)]
    fit, _ = loop.fit_ring(points, 0.0)
    assert fit.voltage(4e9 + 5e9 * 0.25 + 20e9 * 0.25 ** 2) == pytest.approx(0.25, abs=1e-9)


def test_fit_residual_reads_a_point_off_the_curve():
    points = [(vctrl, quadratic(vctrl)) for vctrl in (0.33, 0.35, 0.36, 0.38)]
    points[1] = (0.35, quadratic(0.35) * (1 + 1e-3))
    _, residual = loop.fit_ring(points, 0.35)
    assert 2e-4 < residual < 1e-3


@pytest.mark.parametrize("points", [
    [(0.33, 3.9e9), (0.35, 4.0e9)],
    [(0.33, 3.9e9), (0.35, 4.0e9), (0.35, 4.0e9)],
    [(0.33, 3.9e9), (0.35, -4.0e9), (0.37, 4.1e9)],
    [(0.33, 3.9e9), (0.35, float("nan")), (0.37, 4.1e9)],
    [(0.33, 4.1e9), (0.35, 4.0e9), (0.37, 3.9e9)],
    [("garbled", 3.9e9), (0.35, 4.0e9), (0.37, 4.1e9)],
    [(0.33, 3.9e9, 1.0), (0.35, 4.0e9, 1.0), (0.37, 4.1e9, 1.0)],
])
def test_fit_fails_on_too_few_bad_or_falling_points(points):
    with pytest.raises(measure.MeasureError):
        loop.fit_ring(points, 0.35)


def test_fit_fails_where_it_never_reaches_the_frequency():
    points = [(vctrl, quadratic(vctrl)) for vctrl in (0.33, 0.35, 0.37)]
    fit, _ = loop.fit_ring(points, 0.35)
    with pytest.raises(measure.MeasureError):
        fit.voltage(10e9)


def test_nearest_points_keep_the_closest():
    points = [(0.30, 1.0), (0.40, 2.0), (0.352, 3.0), (0.36, 4.0), (0.345, 5.0)]
    assert loop.nearest_points(points, 0.35, 3) == [(0.352, 3.0), (0.345, 5.0), (0.36, 4.0)]


# fitted oscillator

def test_oscillator_edge_has_the_asked_rise_time():
    oscillator = loop.Oscillator(loop.RingFit(0.35, (4e9, 7e9, 0.0)), 80e-12, 25e-12)
    sharp = float(oscillator.parameters().split("sharp=")[1])
    time = np.linspace(-200e-12, 200e-12, 400001)
    wave = VDD / 2 * (1 + np.tanh(sharp * np.sin(2 * np.pi * loop.FREF * time)))
    low = measure.crossings(time, wave, 0.1 * VDD, "rise")[0]
    high = measure.crossings(time, wave, 0.9 * VDD, "rise")[0]
    assert high - low == pytest.approx(25e-12, rel=1e-3)


def fitted_oscillator_deck(vctrl, stop):
    oscillator = loop.Oscillator(loop.RingFit(0.35, (4.1e9, 8e9, -20e9)), 90e-12, 20e-12)
    return f"""* fitted oscillator alone
.param cwire=0.15f
.include {loop.ROOT}/spice/oscillator_fit.spice
vsupply vdd 0 {VDD}
vcontrol vctrl 0 {vctrl}
xoscillator vctrl div16 vdd 0 oscillator_fit {oscillator.parameters()}
.control
tran 1p {stop} 0 5p
wrdata oscillator.txt v(div16)
echo DECK-END
.endc
.end
"""


@pytest.mark.parametrize("vctrl", [0.35, 0.30])
def test_fitted_oscillator_divides_the_fitted_frequency(tmp_path, vctrl):
    # 4.1 GHz at 0.35 V, 3.65 GHz at 0.30 V; the first div16 edge comes when the ring has run
    # the target's cycles of one divider delay
    stop = 30e-9
    run_deck(fitted_oscillator_deck(vctrl, stop), tmp_path, "oscillator")
    data = read_wrdata(tmp_path / "oscillator.txt", ["v(div16)"], tstop=stop)
    rises = measure.crossings(data["time"], data["v(div16)"], VDD / 2, "rise")
    ring_hz = 4.1e9 + 8e9 * (vctrl - 0.35) - 20e9 * (vctrl - 0.35) ** 2
    assert measure.frequency(rises) * loop.N == pytest.approx(ring_hz, rel=1e-5)
    assert rises[0] == pytest.approx(90e-12 * loop.TARGET / ring_hz, abs=0.2e-12)


def swept_oscillator_phase(folder, method, step, stop=40e-9):
    """Excess phase of the fitted oscillator, in seconds of the target, every 0.5 ns while vctrl swings
    30 mV at 25 MHz, from a run at the given method and largest step."""
    oscillator = loop.Oscillator(loop.RingFit(0.35, (4.1e9, 8e9, -20e9)), 90e-12, 20e-12)
    deck = f"""* fitted oscillator, swept control
.param cwire=0.15f
.include {loop.ROOT}/spice/oscillator_fit.spice
vsupply vdd 0 {VDD}
vcontrol vctrl 0 sin(0.35 0.03 25e6)
xoscillator vctrl div16 vdd 0 oscillator_fit {oscillator.parameters()}
.options method={method}
.control
tran {step} {stop} 0 {step}
wrdata oscillator.txt v(xoscillator.excess)
echo DECK-END
.endc
.end
"""
    run_deck(deck, folder, "oscillator")
    data = read_wrdata(folder / "oscillator.txt", ["v(xoscillator.excess)"], tstop=stop)
    grid = np.arange(1e-9, stop, 0.5e-9)
    return np.interp(grid, data["time"], data["v(xoscillator.excess)"]) / loop.TARGET


def test_gear_keeps_the_fitted_phase_at_the_settling_runs_long_steps(tmp_path):
    # Trap lags the swept phase by about half a step, 1.6 ps here; gear stays within 0.035 ps of a 1 ps step.
    fine = swept_oscillator_phase(tmp_path / "fine", "trap", 1e-12)
    gear = swept_oscillator_phase(tmp_path / "gear", "gear", loop.SETTLING_STEP)
    trap = swept_oscillator_phase(tmp_path / "trap", "trap", loop.SETTLING_STEP)
    assert np.max(np.abs(gear - fine)) < 0.1e-12
    assert np.max(np.abs(trap - fine)) > 1e-12


def test_settling_top_keeps_every_block_but_ring_divider_and_buffer():
    text = loop.settling_top(loop.Oscillator(loop.RingFit(0.35, (4e9, 7e9, 0.0)), 80e-12, 20e-12))
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert set(names) == {"xref_rx", "xdiv_rx", "xpfd", "xlock", "xbias", "xcp", "xcp_amp", "xfilter",
                          "xpreset", "xoscillator"}
    assert text.splitlines()[0] == f".subckt pll_settling {loop.SETTLING_PORTS}"
    assert "xoscillator vctrl div16 vdd vss oscillator_fit" in text


def test_settling_top_fails_without_the_top_level(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pll.spice").write_text("* empty\n.subckt other a b\n.ends other\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        loop.settling_top(loop.Oscillator(loop.RingFit(0.35, (4e9, 7e9, 0.0)), 80e-12, 20e-12))


# divider timing

def divider_waves(delay, rise, clock_hz=4e9, stop=15e-9, step=0.25e-12):
    time = np.arange(0, stop, step)
    clock = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * clock_hz * time)))
    sharp = 2 * np.arctanh(0.8) / (2 * np.pi * clock_hz / 16 * rise)
    output = VDD / 2 * (1 + np.tanh(sharp * np.sin(2 * np.pi * clock_hz / 16 * (time - delay))))
    return time, clock, output


@pytest.mark.parametrize("delay, rise", [(60e-12, 20e-12), (140e-12, 35e-12)])
def test_clock_to_output_reads_delay_and_rise(delay, rise):
    time, clock, output = divider_waves(delay, rise)
    measured, measured_rise = loop.clock_to_output(time, clock, output, VDD, 5e-9)
    assert measured == pytest.approx(delay, abs=0.1e-12)
    assert measured_rise == pytest.approx(rise, rel=0.02)


def test_clock_to_output_fails_without_output_edges():
    time, clock, _ = divider_waves(60e-12, 20e-12)
    with pytest.raises(measure.MeasureError):
        loop.clock_to_output(time, clock, np.zeros_like(time), VDD, 5e-9)


def test_divider_timing_fails_on_a_garbled_output(tmp_path):
    (tmp_path / "divider.txt").write_text("time v(clk) v(div16)\n0 0 0\n1e-12 0.1 x\n2e-12 0.2 0\n")
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "divider.txt", loop.DIVIDER_SIGNALS)


# alignment and reference timing

def test_reference_delay_pairs_each_source_edge_with_the_next_pin_edge():
    source = [2e-9 + cycle * PERIOD for cycle in range(5)]
    pins = [edge + 11e-12 for edge in source]
    assert loop.reference_delay(source, pins) == pytest.approx(11e-12, abs=1e-18)


def test_reference_delay_fails_when_the_pin_never_follows():
    source = [2e-9 + cycle * PERIOD for cycle in range(5)]
    with pytest.raises(SimulationError):
        loop.reference_delay(source, [edge + 11e-12 for edge in source[:-1]])
    with pytest.raises(SimulationError):
        loop.reference_delay(source, [edge + PERIOD / 3 for edge in source])


def test_anchor_is_the_first_divider_edge_past_the_preset_cycles():
    alignment = loop.Alignment(np.array([0.14e-9, 2.2e-9, 6.2e-9, 10.2e-9, 14.2e-9, 18.2e-9]), 10e-12, 4e9,
                               0.357, {"xpll.vctrl": 0.0, "xpll.c1": 0.0})
    assert alignment.anchor(4) == pytest.approx(14.2e-9)
    assert alignment.anchor(2) == pytest.approx(6.2e-9)
    with pytest.raises(SimulationError):
        alignment.anchor(6)


def test_reference_edges_step_then_offset():
    anchor = 14e-9
    edges = loop.reference_edges(anchor, 2, anchor + 5.5 * PERIOD, step=100e-12, offset=20e-12, offset_cycle=4)
    expected = [anchor - 2 * PERIOD, anchor - PERIOD, anchor,
                anchor + PERIOD + 100e-12, anchor + 2 * PERIOD + 100e-12, anchor + 3 * PERIOD + 100e-12,
                anchor + 4 * PERIOD + 120e-12, anchor + 5 * PERIOD + 120e-12]
    assert edges == pytest.approx(expected, abs=1e-18)


def test_reference_edges_drop_edges_before_the_start():
    edges = loop.reference_edges(6e-9, 4, 20e-9)
    assert edges[0] == pytest.approx(2e-9)
    assert all(edge > loop.EDGE for edge in edges)


def test_lock_start_takes_a_secant_step_and_undoes_the_start_move():
    alignment = loop.Alignment(np.array([2.2e-9, 6.2e-9]), 10e-12, 3.996e9, 0.3570,
                               {"xpll.vctrl": 0.11e-3, "xpll.c1": -0.13e-3})
    start, voltage = loop.lock_start({"xpll.vctrl": 0.357, "xpll.c1": 0.357, "xpll.nbias": 0.22}, alignment, 8e9)
    assert voltage == pytest.approx(0.3575, abs=1e-9)
    assert start["xpll.vctrl"] == pytest.approx(0.3575 - 0.11e-3, abs=1e-9)
    assert start["xpll.c1"] == pytest.approx(0.3575 + 0.13e-3, abs=1e-9)
    assert start["xpll.nbias"] == 0.22
    fast = loop.Alignment(np.array([2.2e-9]), 10e-12, 4.004e9, 0.3570, {"xpll.vctrl": 0.0, "xpll.c1": 0.0})
    assert loop.lock_start({"xpll.vctrl": 0.357, "xpll.c1": 0.357}, fast, 8e9)[1] == pytest.approx(0.3565)


# settling run pacing

def test_pace_keeps_the_waveform_and_adds_points_in_the_windows():
    edges = loop.reference_edges(16e-9, 4, 60e-9, step=100e-12)
    pace = loop.Pace((150e-12, 300e-12), (150e-12, 150e-12), 12e-12, 5e-12, fine_from=40e-9)
    paced = np.array([float(x) for x in loop.reference_pwl(VDD, edges, 60e-9, pace).split()])
    plain = np.array([float(x) for x in loop.reference_pwl(VDD, edges, 60e-9).split()])
    time, value = paced[0::2], paced[1::2]
    assert np.all(np.diff(time) > 0)
    grid = np.linspace(0, 60e-9, 600001)
    assert np.max(np.abs(np.interp(grid, time, value) - np.interp(grid, plain[0::2], plain[1::2]))) < 1e-9
    added = np.setdiff1d(np.round(time, 16), np.round(plain[0::2], 16))
    assert loop.outside(added, pace.windows(edges) + np.array([-1e-15, 1e-15])).size == 0
    early = np.diff(time[(time > edges[1] - 150e-12) & (time < edges[1] + 300e-12)])
    late = np.diff(time[(time > edges[-1] + 30e-12) & (time < edges[-1] + 300e-12)])
    assert np.max(early) == pytest.approx(12e-12, rel=0.01)
    assert np.max(late) == pytest.approx(5e-12, rel=0.01)


def test_settling_windows_reach_past_the_ss_stop():
    # trap at 50 ps stopped at ss 332 ps after a rising edge, 32 ps past windows that ended at 300 ps
    edges = loop.reference_edges(16e-9, 4, 200e-9, step=100e-12)
    pace = loop.settling_pace(200e-9)
    text = loop.reference_pwl(VDD, edges, 200e-9, pace).split()
    time = np.array([float(x) for x in text[0::2]])
    windows = pace.windows(edges)
    for edge in (edges[2], edges[10]):
        assert loop.outside([edge + 332e-12, edge + 395e-12], windows).size == 0
        assert loop.outside([edge - 155e-12, edge + 410e-12], windows).size == 2
        after = time[(time > edge + 30e-12) & (time < edge + 400e-12)]
        assert after[-1] > edge + 385e-12
        assert np.max(np.diff(after)) == pytest.approx(12e-12, rel=0.01)
        # nothing between the end of the window and the falling edge's window
        assert np.count_nonzero((time > edge + 401e-12) & (time < edge + PERIOD / 2 - 151e-12)) == 0
    fine = edges[-3]
    after = time[(time > fine + 30e-12) & (time < fine + 400e-12)]
    assert after[-1] > fine + 390e-12
    assert np.max(np.diff(after)) == pytest.approx(5e-12, rel=0.01)


def test_outside_names_what_misses_every_window():
    windows = [(1e-9, 2e-9), (5e-9, 6e-9)]
    assert list(loop.outside([0.5e-9, 1.5e-9, 3e-9, 5.5e-9], windows)) == [0.5e-9, 3e-9]
    assert loop.outside([], windows).size == 0


# divide count

def output_edges(reference, ratio, phase=0.3):
    period = PERIOD / ratio
    count = int((reference[-1] - reference[0]) / period) + 2 * ratio
    return reference[0] - ratio / 2 * period + phase * period + period * np.arange(count)


@pytest.mark.parametrize("phase", [0.0, 0.02, 0.5, 0.98])
def test_sixteen_output_edges_in_every_cycle_wherever_they_fall(phase):
    reference = 2e-9 + PERIOD * np.arange(26)
    counts = loop.cycle_counts(output_edges(reference, 16, phase), reference)
    assert counts.size == 25
    assert np.all(counts == 16)


def test_a_divider_by_fifteen_or_seventeen_is_counted():
    reference = 2e-9 + PERIOD * np.arange(26)
    assert np.all(loop.cycle_counts(output_edges(reference, 15), reference) == 15)
    assert np.all(loop.cycle_counts(output_edges(reference, 17), reference) == 17)


def test_one_extra_output_edge_shows_in_its_cycle():
    reference = 2e-9 + PERIOD * np.arange(26)
    output = output_edges(reference, 16)
    inside = output[(output > reference[10]) & (output < reference[11])]
    output = np.sort(np.append(output, (inside[3] + inside[4]) / 2))
    counts = loop.cycle_counts(output, reference)
    assert counts[10] == 17 and np.count_nonzero(counts != 16) == 1
    assert loop.worst_count(counts) == 17


def test_worst_count_either_order():
    assert loop.worst_count([16, 14, 17, 16]) == 14
    assert loop.worst_count([16, 17, 14, 16]) == 14
    assert loop.worst_count([16, 16]) == 16


def test_counts_fail_on_missing_or_short_output():
    reference = 2e-9 + PERIOD * np.arange(26)
    with pytest.raises(measure.MeasureError):
        loop.cycle_counts([], reference)
    with pytest.raises(measure.MeasureError):
        loop.cycle_counts(output_edges(reference, 16)[:100], reference)
    with pytest.raises(measure.MeasureError):
        loop.worst_count([])


# correction after a reference offset

def test_a_loop_that_follows_a_late_reference_corrects():
    # the divider leads by the offset at first, then moves later towards the reference
    errors = np.array([-20e-12, -16.5e-12, -13.4e-12, -10.8e-12])
    assert loop.correction(errors, 20e-12) == pytest.approx(9.2e-12)


def test_a_pump_wired_backwards_reads_negative():
    errors = np.array([-20e-12, -23.5e-12, -27.4e-12, -31.8e-12])
    assert loop.correction(errors, 20e-12) == pytest.approx(-11.8e-12)


def test_an_early_reference_is_followed_the_other_way():
    errors = np.array([20e-12, 16.5e-12, 13.4e-12, 10.8e-12])
    assert loop.correction(errors, -20e-12) == pytest.approx(9.2e-12)
    assert loop.correction(errors[::-1], -20e-12) == pytest.approx(-9.2e-12)


@pytest.mark.parametrize("errors, offset", [([-20e-12], 20e-12), ([-20e-12, "x"], 20e-12),
                                            ([-20e-12, -10e-12], 0.0), ([], 20e-12)])
def test_correction_fails_on_bad_input(errors, offset):
    with pytest.raises(measure.MeasureError):
        loop.correction(errors, offset)


# model agreement, cycle by cycle

def test_error_difference_takes_the_worst_cycle_either_order():
    transistors = np.array([-100e-12, -80e-12, -55e-12, -30e-12])
    model = np.array([-100e-12, -83e-12, -51e-12, -31e-12])
    assert loop.error_difference(model, transistors) == pytest.approx(4e-12)
    assert loop.error_difference(transistors, model) == pytest.approx(4e-12)


def test_model_error_is_a_share_of_the_step():
    transistors = np.array([-100e-12, -80e-12, -55e-12, -30e-12])
    model = np.array([-100e-12, -83e-12, -51e-12, -31e-12])
    assert loop.model_error_pct(model, transistors) == pytest.approx(4.0)
    assert loop.model_error_pct(model, transistors, step=-100e-12) == pytest.approx(4.0)
    assert loop.model_error_pct(model, transistors, step=50e-12) == pytest.approx(8.0)
    with pytest.raises(measure.MeasureError):
        loop.model_error_pct(model, transistors, step=0.0)


def test_error_difference_fails_on_unequal_or_garbled_records():
    with pytest.raises(measure.MeasureError):
        loop.error_difference([1e-12, 2e-12], [1e-12])
    with pytest.raises(measure.MeasureError):
        loop.error_difference([1e-12, float("nan")], [1e-12, 2e-12])


# largest step from the run's own time points

def test_largest_step_reads_the_time_points():
    time = np.concatenate([np.arange(1000) * 1e-12, 1e-9 + np.arange(50) * 20e-12])
    assert loop.largest_step(time) == pytest.approx(20e-12, rel=1e-6)
    assert loop.largest_step(time[:1000]) == pytest.approx(1e-12, rel=1e-3)
    assert loop.largest_step(np.sort(np.append(time, time[500]))) == pytest.approx(20e-12, rel=1e-6)


def test_largest_step_fails_on_too_few_or_unordered_points():
    with pytest.raises(SimulationError):
        loop.largest_step([0.0])
    with pytest.raises(SimulationError):
        loop.largest_step([0.0, 2e-12, 1e-12])
    with pytest.raises(SimulationError):
        loop.largest_step([1e-12, 1e-12])


# last window of a run

def test_last_window_spans_the_last_twenty_cycles_after_the_release():
    reference = np.arange(30) * loop.PERIOD
    edges, start, stop = loop.last_window(reference, 2.5 * loop.PERIOD, "test")
    assert edges[0] == pytest.approx(3 * loop.PERIOD)
    assert start == pytest.approx(9 * loop.PERIOD)
    assert stop == pytest.approx(29 * loop.PERIOD)


def test_last_window_with_too_few_edges_fails():
    with pytest.raises(SimulationError):
        loop.last_window(np.arange(25) * loop.PERIOD, 5.5 * loop.PERIOD, "test")


# calibration

class Corner:
    vdd = VDD
    rscale = 1.0
    cscale = 1.0


def calibrate_with(monkeypatch, tmp_path, gain, up=18.4e-6, down=18.4e-6, rscale=1.0):
    from pllsim import ring
    monkeypatch.setattr(ring, "pick_band", lambda corner, folder, target, step=None: (14, None, 1.0))
    monkeypatch.setattr(ring, "frequency", lambda corner, folder, band, vctrl, tag:
                        (3.995e9 + gain * (vctrl - VDD / 2), 1.0))
    monkeypatch.setattr(loop, "probe_currents", lambda corner, folder: (up, down, 1.0))
    corner = Corner()
    corner.rscale = rscale
    return loop.calibrate(corner, tmp_path)


def test_calibration_takes_the_code_from_the_loop_gain(monkeypatch, tmp_path):
    from pllsim import trim
    calibration, cpu = calibrate_with(monkeypatch, tmp_path, 7.73e9)
    # 7.73 GHz/V x 18.4 uA x 2.2 kOhm x 223.8 ns is 70 counts, 1359 / 70 rounds to 19
    assert calibration.trim.loop_gain in range(67, 74)
    assert calibration.icp == round(trim.TRIM_PRODUCT / calibration.trim.loop_gain)
    assert calibration.gain == pytest.approx(7.73e9)
    assert cpu == pytest.approx(6.0)


def test_calibration_code_halves_with_twice_the_current(monkeypatch, tmp_path):
    single, _ = calibrate_with(monkeypatch, tmp_path, 7.73e9)
    double, _ = calibrate_with(monkeypatch, tmp_path, 7.73e9, up=36.8e-6, down=36.8e-6)
    assert double.icp == pytest.approx(single.icp / 2, abs=1)


def test_calibration_code_stops_at_the_corners_ceiling(monkeypatch, tmp_path):
    # at twice the resistance 60 mV allows only about 11 x 1.15 uA
    calibration, _ = calibrate_with(monkeypatch, tmp_path, 3e9, rscale=2.0)
    assert calibration.trim.rounded > calibration.trim.ceiling == calibration.icp


def test_calibration_of_a_reversed_ring_fails(monkeypatch, tmp_path):
    with pytest.raises(SimulationError):
        calibrate_with(monkeypatch, tmp_path, -7.73e9)


def test_calibration_searches_the_band_at_the_search_step(monkeypatch, tmp_path):
    from pllsim import ring
    steps = []
    calibrate_with(monkeypatch, tmp_path, 7.73e9)
    monkeypatch.setattr(ring, "pick_band", lambda corner, folder, target, step=None:
                        (steps.append(step) or 14, None, 1.0))
    loop.calibrate(Corner(), tmp_path)
    assert steps == [ring.SEARCH_STEP] and ring.SEARCH_STEP == 2e-12
