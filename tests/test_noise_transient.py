from pathlib import Path

import numpy as np
import pytest

from model import noise_transient as transient

ROOT = Path(__file__).resolve().parents[1]
F0 = 4e9
PERIOD = 1 / F0


def white_fm_edges(level, count, seed=1, period=PERIOD):
    """Edges whose timing error is a random walk of `level` seconds of variance per second."""
    steps = np.random.default_rng(seed).standard_normal(count) * np.sqrt(level * period)
    return period * np.arange(count + 1) + np.concatenate([[0.0], np.cumsum(steps)])


# white FM to phase noise

def test_white_fm_edges_give_their_phase_noise():
    # c = 1.5e-17 s is -96.2 dBc/Hz at 1 MHz from 4 GHz: f0^2 c / f^2
    level = 1.5e-17
    period, variance = transient.interval_jitter(white_fm_edges(level, 40000))
    found = transient.white_fm_level(period, variance)
    assert found == pytest.approx(level, rel=0.03)
    noise = transient.white_fm_phase_noise(found, 1 / period, [1e6, 1e7])
    assert 10 * np.log10(noise[0]) == pytest.approx(-96.24, abs=0.15)
    assert noise[0] / noise[1] == pytest.approx(100.0, rel=1e-9)


def test_phase_noise_follows_the_square_of_the_frequency():
    low = transient.white_fm_phase_noise(1e-17, 2e9, [1e6])
    high = transient.white_fm_phase_noise(1e-17, 4e9, [1e6])
    assert high[0] == pytest.approx(4 * low[0], rel=1e-12)
    assert high[0] == pytest.approx(1.6e-10, rel=1e-12)


def test_floor_comes_out_of_the_variance():
    assert transient.white_fm_level(PERIOD, 5e-27, 1e-27) == pytest.approx(4e-27 / (2 * PERIOD), rel=1e-12)
    with pytest.raises(transient.NoiseRunError):
        transient.white_fm_level(PERIOD, 1e-27, 1e-27)


def test_two_cycle_intervals_hide_the_divider_alternation():
    edges = PERIOD * np.arange(201) + np.tile([0.0, 35e-15], 101)[:201]
    assert transient.interval_jitter(edges, span=1)[1] > (30e-15) ** 2
    assert transient.interval_jitter(edges)[1] == pytest.approx(0.0, abs=1e-36)


def test_white_records_pool_and_take_out_the_floor():
    level = 2e-17
    records = [transient.Record(white_fm_edges(level, 20000, seed), 1.0, seed, True, False) for seed in (3, 4)]
    floor = transient.Record(white_fm_edges(level / 100, 2000, 5), 1.0, 5, False, False)
    noise, found, f0, variance, floor_variance = transient.white_phase_noise(records, floor, [1e6])
    assert found == pytest.approx(level * 0.99, rel=0.03)
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert floor_variance < variance / 50
    assert noise[0] == pytest.approx(F0 ** 2 * found / 1e12, rel=1e-3)


# flicker FM

def test_flicker_fm_edges_give_their_accumulated_variance():
    # fractional frequency of one-sided density h / f gives L(f) = f0^2 h / (2 f^3)
    h = 1e-12
    count = 2 ** 14
    lags = np.array([16, 64, 256, 1024])
    measured = []
    for seed in range(12):
        frequency_error = transient.flicker_sequence(seed, count, PERIOD) * np.sqrt(h)
        edges = PERIOD * np.arange(count + 1) + np.concatenate([[0.0], np.cumsum(frequency_error) * PERIOD])
        measured.append(transient.interval_variance(edges, lags))
    expected = transient.flicker_variance(F0 ** 2 * h / 2, F0, lags * PERIOD, 1 / (count * PERIOD),
                                          1 / (2 * PERIOD))
    ratio = np.mean(measured, axis=0) / expected
    assert np.all(np.abs(ratio - 1) < 0.2)


def test_white_variance_is_the_diffusion_times_the_delay():
    assert transient.white_variance(1e-17, [1e-9, 2e-9]) == pytest.approx([1e-26, 2e-26], rel=1e-12)


def test_shares_of_known_shapes_come_back():
    white = np.array([1.0, 2.0, 4.0, 8.0])
    flicker = np.array([0.01, 0.05, 0.3, 1.5])
    a, b = transient.fit_shares(0.7 * white + 1.8 * flicker, white, flicker)
    assert (a, b) == pytest.approx((0.7, 1.8), rel=1e-9)
    a, b = transient.fit_shares(1.8 * white + 0.7 * flicker, white, flicker)
    assert (a, b) == pytest.approx((1.8, 0.7), rel=1e-9)


def test_periodogram_reads_white_fm():
    level = 1.5e-17
    records = [white_fm_edges(level, 2 ** 15, seed) for seed in (7, 8)]
    frequency, density = transient.phase_periodogram(records, F0)
    value, bins = transient.band_average(frequency, density, 10e6)
    assert bins > 20
    assert value == pytest.approx(F0 ** 2 * level / 1e14, rel=0.15)
    with pytest.raises(transient.NoiseRunError):
        transient.band_average(frequency, density, 1e4)


# ratio

def test_ratio_in_both_orders():
    assert transient.noise_ratio([2e-10, 2e-11], [1e-10, 1e-11]) == pytest.approx(2.0)
    assert transient.noise_ratio([1e-10, 1e-11], [2e-10, 2e-11]) == pytest.approx(0.5)


@pytest.mark.parametrize("transient_white, estimate_white", [
    ([1e-10, 1e-11], [1e-10]),
    ([], []),
    ([1e-10, np.nan], [1e-10, 1e-11]),
    ([1e-10, 1e-11], [1e-10, 0.0]),
    ([-1e-10, 1e-11], [1e-10, 1e-11]),
])
def test_bad_ratio_input_raises(transient_white, estimate_white):
    with pytest.raises(transient.NoiseRunError):
        transient.noise_ratio(transient_white, estimate_white)


# edge times

@pytest.mark.parametrize("edges", [
    PERIOD * np.arange(5),
    np.delete(PERIOD * np.arange(40), 20),
    np.sort(np.append(PERIOD * np.arange(40), 20.5 * PERIOD)),
    np.append(PERIOD * np.arange(40), np.nan),
    PERIOD * np.arange(40)[::-1],
    ["garbled"] * 40,
])
def test_bad_edges_raise(edges):
    with pytest.raises(transient.NoiseRunError):
        transient.interval_jitter(edges)


def test_lag_longer_than_the_record_raises():
    with pytest.raises(transient.NoiseRunError):
        transient.interval_variance(PERIOD * np.arange(40), [20])


# device noise fits

def test_hat_weights_interpolate_and_clamp():
    knots = np.array([0.0, 0.1, 0.3])
    weights = transient.hat_weights([0.05, 0.2, 0.5, -1.0], knots)
    assert weights @ np.array([1.0, 3.0, 7.0]) == pytest.approx([2.0, 5.0, 7.0, 1.0])
    assert np.allclose(weights.sum(axis=1), 1.0)


def test_level_fit_follows_a_separable_level_and_holds_its_ceiling():
    drive = np.linspace(0.05, 0.7, 24)
    spread = np.abs(np.sin(np.linspace(0, 3, 24))) * 0.6
    level = 1e-22 * np.exp(8 * drive) * (1 + spread)
    fit = transient.fit_level(drive, spread, level)
    assert transient.fit_error(fit, drive, spread, level) < 0.05
    assert fit(np.array([0.7]), np.array([0.6]))[0] <= level.max() * transient.CEILING * (1 + 1e-9)
    assert fit(np.array([5.0]), np.array([5.0]))[0] == pytest.approx(fit(np.array([0.7]), np.array([spread.max()]))[0])


def test_level_fit_refuses_a_device_without_noise():
    with pytest.raises(transient.NoiseRunError):
        transient.fit_level(np.zeros(24), np.zeros(24), np.zeros(24))


# netlists

def cell_text():
    paths = [ROOT / "build" / f"{cell}.spice" for cell in transient.NOISY_CELLS]
    if not all(path.is_file() for path in paths):
        pytest.skip("the cell netlists are not built (make netlists)")
    return "".join(path.read_text() for path in paths)


def test_every_ring_device_is_found_with_its_nets():
    devices = transient.ring_devices(cell_text())
    assert len(devices) == 7 * 4 + 7 * 5
    by_path = {device.path: device for device in devices}
    pull_down = by_path["xring.xs1.nmn"]
    assert (pull_down.drain, pull_down.gate, pull_down.source) == ("tap_div", "xring.n7", "0")
    foot = by_path["xring.xs4.nfv"]
    assert (foot.drain, foot.gate) == ("xring.xs4.foot", "vctrl")
    switch = by_path["xring.xb2.ns3"]
    assert (switch.drain, switch.gate, switch.source) == ("xring.n2", "band3", "xring.xb2.c3")


def test_noisy_ring_gives_each_instance_its_own_cell():
    text = cell_text()
    devices = transient.ring_devices(text)
    copy = transient.noisy_ring(text, devices, {devices[0].path: ["* noise of the first device"]})
    assert copy.count(".subckt ffnsd_stage_") == 7 and copy.count(".subckt band_bank_") == 7
    assert copy.count("vsense_") == len(devices)
    assert "* noise of the first device" in copy
    with pytest.raises(transient.NoiseRunError):
        transient.noisy_ring(text, devices[1:], {})


def test_a_missing_cell_fails():
    with pytest.raises(transient.NoiseRunError):
        transient.ring_devices(".subckt ffnsd_stage in1 in3 out vctrl vdd vss\n.ends\n")


# the cheaper decks against the ones they replace, on the cells at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    from kit_corner import kit_corner
    cells = ("ffnsd_stage", "band_bank", "divider_buffer", "tspc_div2", "out_buffer")
    corner = kit_corner(tmp_path_factory.mktemp("typical"), cells)
    # the transient-noise run reads its devices from the cell netlist itself, as signoff writes it
    corner.netlist.write_text("".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in cells))
    return corner


def test_four_frequencies_read_the_device_noise_of_the_whole_sweep(typical, tmp_path):
    devices = transient.ring_devices(typical.netlist.read_text())
    chosen = [device for device in devices if device.path in ("xring.xs1.nmp", "xring.xs1.nmn", "xring.xb1.ns3")]
    # terminals (drain, gate, source, bulk) of the pull-up, pull-down and an on switch at two points
    voltages = np.array([[[0.35, 0.05, 0.7, 0.7], [0.35, 0.6, 0.0, 0.0], [0.36, 0.7, 0.35, 0.0]],
                         [[0.65, 0.6, 0.7, 0.7], [0.05, 0.7, 0.0, 0.0], [0.06, 0.7, 0.05, 0.0]]])
    white, flicker, slope, _ = transient.device_noise(typical, tmp_path / "four", chosen, voltages)

    # the whole sweep in one analysis, as the deck ran before
    lines = transient.device_noise_deck(typical, chosen, voltages).splitlines()
    control = lines.index(".control")
    whole = lines[:control] + [".control", f"noise v(meter_6) vinput {transient.budget.NOISE_SWEEP} 1",
                                "setplot noise1", "wrdata whole.txt all", "echo DECK-END", ".endc", ".end"]
    transient.run_deck("\n".join(whole) + "\n", tmp_path / "whole", "whole")
    names = [f"onoise_n{point}_{index}{part}" for point in range(2) for index in range(3) for part in ("", "_1overf")]
    frequency, squared = transient.budget.read_noise(tmp_path / "whole" / "whole.txt", names)
    for point in range(2):
        for index in range(3):
            total, part = squared[f"onoise_n{point}_{index}"], squared[f"onoise_n{point}_{index}_1overf"]
            expected = (transient.budget.log_interp(F0, frequency, total)
                        - transient.budget.log_interp(F0, frequency, part))
            assert white[point, index] == pytest.approx(expected, rel=1e-6)
            level = transient.budget.log_interp(1e6, frequency, part) * 1e6
            assert flicker[point, index] == pytest.approx(level, rel=1e-6)
    assert np.all(np.abs(slope + 1) < 0.05)
    assert np.all(white > 0)


def test_a_missing_device_noise_file_fails(typical, tmp_path, monkeypatch):
    devices = transient.ring_devices(typical.netlist.read_text())[:1]
    voltages = np.array([[[0.35, 0.05, 0.7, 0.7]]])
    deck = transient.device_noise_deck

    def without_white(*args):
        return deck(*args).replace("wrdata device_white.txt all", "")

    monkeypatch.setattr(transient, "device_noise_deck", without_white)
    with pytest.raises(transient.SimulationError):
        transient.device_noise(typical, tmp_path, devices, voltages)


def flat_fits(devices):
    """A white level of 1e-23 A^2/Hz on every device, whatever its bias."""
    level = np.log(1e-23)
    fit = transient.LevelFit(np.full(transient.GATE_KNOTS.size, level), np.zeros(transient.DRAIN_KNOTS.size),
                             (0.0, 0.75), (0.0, 0.75), level + 1)
    return {device.path: (fit, None) for device in devices}


def short_record(corner, folder, white, monkeypatch, **changes):
    monkeypatch.setattr(transient, "SETTLE_CYCLES", 4)
    for name, value in changes.items():
        monkeypatch.setattr(transient, name, value)
    text = corner.netlist.read_text()
    devices = transient.ring_devices(text)
    edges, _ = transient.run_transient(corner, folder, 14, 0.3573, text, devices, flat_fits(devices), 6, 1,
                                       white=white)
    return edges, (Path(folder) / "transient.sp").read_text()


def test_the_floor_without_its_zero_sources_keeps_its_edges(typical, tmp_path, monkeypatch):
    lines = transient.source_lines

    def with_sources(*args, **kwargs):
        return lines(*args, **{**kwargs, "current": True})

    edges, text = short_record(typical, tmp_path / "without", False, monkeypatch)
    assert "bnoise_" not in text and text.count("filesource") == 63
    kept, text = short_record(typical, tmp_path / "with", False, monkeypatch, source_lines=with_sources)
    assert text.count("bnoise_") == 63
    assert edges == pytest.approx(kept, abs=1e-18, rel=0)


def test_held_nets_as_numbers_keep_the_noisy_edges(typical, tmp_path, monkeypatch):
    edges, text = short_record(typical, tmp_path / "numbers", True, monkeypatch)
    assert "v(vdd)" not in text and "v(vctrl)" not in text and "max(v(out), 0.7)" in text
    nodes, text = short_record(typical, tmp_path / "nodes", True, monkeypatch, held_nets=lambda *args: {})
    assert "v(vdd)" in text
    assert edges == pytest.approx(nodes, abs=1e-18, rel=0)
    # the noise moves the edges by far more than the two decks differ
    quiet, _ = short_record(typical, tmp_path / "quiet", False, monkeypatch)
    assert np.max(np.abs(edges - quiet)) > 1e-15


def test_sequence_file_holds_the_text_of_savetxt(tmp_path):
    values = np.random.default_rng(3).standard_normal(50) * 1e-3
    values[:3] = [0.0, -1.0, 123456.789]
    lines = transient.sequence_lines("white_x", "white", values, 1e-12, tmp_path)
    np.savetxt(tmp_path / "expected.txt", np.column_stack([np.arange(50) * 1e-12, values]), fmt="%.6e")
    assert (tmp_path / "white_x.txt").read_text() == (tmp_path / "expected.txt").read_text()
    assert lines[0] == "awhite_x %v([white]) white_x_file"


def test_terminal_voltages_come_from_the_solved_points_and_a_missing_node_fails():
    devices = transient.ring_devices(cell_text())
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)} - {"0"})
    solved = [{net: 0.1 + 0.001 * index for index, net in enumerate(nets)},
              {net: 0.6 - 0.001 * index for index, net in enumerate(nets)}]
    voltages = transient.terminal_voltages(devices, solved)
    by_path = {device.path: index for index, device in enumerate(devices)}
    pull_down = by_path["xring.xs1.nmn"]
    drain, gate = nets.index("tap_div"), nets.index("xring.n7")
    assert voltages[0, pull_down] == pytest.approx([0.1 + 0.001 * drain, 0.1 + 0.001 * gate, 0.0, 0.0])
    assert voltages[1, pull_down] == pytest.approx([0.6 - 0.001 * drain, 0.6 - 0.001 * gate, 0.0, 0.0])
    del solved[1]["xring.xs4.foot"]
    with pytest.raises(transient.NoiseRunError):
        transient.terminal_voltages(devices, solved)
