from pathlib import Path

import numpy as np
import pytest

from model import noise_budget as budget
from model.linear_loop import LinearLoop
from pllsim.measure import MeasureError
from pllsim.spice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
OFFSETS = np.logspace(5, 9, 41)


def typical_loop():
    return LinearLoop(kvco_hz_per_v=7.6e9, icp_a=21e-6, r_ohm=2.5e3, c1_f=70e-12, c2_f=4.4e-12)


# integration

def test_flat_phase_noise_gives_its_jitter():
    # sqrt(2 * 1e-12 * 99e6) / (2 pi 4 GHz)
    level = np.full(OFFSETS.size, 1e-12)
    assert budget.integrated_jitter_ps(OFFSETS, level) == pytest.approx(0.559877, rel=1e-5)


def test_one_over_f_squared_is_exact_on_a_coarse_grid():
    # sqrt(2 * (1/1e6 - 1/1e8)) / (2 pi 4 GHz), with -120 dBc/Hz at 1 MHz
    offsets = np.logspace(5, 9, 5)
    assert budget.integrated_jitter_ps(offsets, 1.0 / offsets ** 2) == pytest.approx(0.0559877, rel=1e-5)


def test_jitter_scales_as_the_root_of_the_level():
    low = budget.integrated_jitter_ps(OFFSETS, np.full(OFFSETS.size, 1e-13))
    high = budget.integrated_jitter_ps(OFFSETS, np.full(OFFSETS.size, 4e-13))
    assert high == pytest.approx(2 * low, rel=1e-9)


@pytest.mark.parametrize("offsets, level", [
    (np.logspace(6.5, 9, 10), np.full(10, 1e-12)),
    (OFFSETS[::-1], np.full(OFFSETS.size, 1e-12)),
    (OFFSETS, np.concatenate([[-1e-12], np.full(OFFSETS.size - 1, 1e-12)])),
    (OFFSETS, np.full(OFFSETS.size - 1, 1e-12)),
])
def test_bad_phase_noise_input_raises(offsets, level):
    with pytest.raises(MeasureError):
        budget.integrated_jitter_ps(offsets, level)


# impulse sensitivity

def isf_shape(phase):
    return 5e12 * np.sin(2 * np.pi * phase) + 1e12


def synthetic_ring(period, gain=None, node_gain=None, alternation=None, kicks=None):
    """Edges of a seven-node ring whose kicks shift it by a known sensitivity, and those shifts.

    gain scales single kicks by index and node_gain every kick of a node. alternation gives each
    edge kind an offset of plus or minus half its value on alternate cycles.
    """
    kicks = kicks or budget.kick_plan(0.0)
    delays = (np.arange(7) * budget.ring.INTENDED_LAG) % 1.0
    rises = 10e-12 + delays * period
    gain = gain or {}
    node_gain = node_gain or {}
    alternation = np.zeros(14) if alternation is None else alternation
    shift, steps, phases = 0.0, [], []
    for index, kick in enumerate(kicks):
        phase = ((kick.time - rises[kick.node] - shift) / period) % 1.0
        step = (-isf_shape(phase) * kick.charge * period / (2 * np.pi) * gain.get(index, 1.0)
                * node_gain.get(kick.node, 1.0))
        phases.append(phase)
        steps.append(step)
        shift += step
    kick_times = np.array([kick.time for kick in kicks])
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    cycles = int(kick_times[-1] / period) + 8
    edges = []
    for node in range(7):
        for half in (0.0, 0.5):
            base = rises[node] + (half + np.arange(cycles)) * period
            wobble = alternation[len(edges)] * np.where(np.arange(cycles) % 2, 0.5, -0.5)
            edges.append(base + cumulative[np.searchsorted(kick_times, base)] + wobble)
    return kicks, edges, np.array(steps), np.array(phases), rises


def test_phase_steps_recover_known_shifts():
    period = 249.9e-12
    kicks, edges, steps, _, rises = synthetic_ring(period)
    found, fitted, firsts, _, residual = budget.phase_steps(
        edges, [kick.time for kick in kicks], 2 * period, 0.1 * period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(steps, abs=1e-17)
    assert firsts[0::2] == pytest.approx(rises, abs=1e-17)
    assert residual < 1e-17


def test_isf_samples_have_the_known_value_and_sign():
    period = 249.9e-12
    kicks, edges, _, phases, _ = synthetic_ring(period)
    found, fitted, firsts, shifts, _ = budget.phase_steps(
        edges, [kick.time for kick in kicks], 2 * period, 0.1 * period)
    isf = budget.isf_from_steps(kicks, found, fitted, firsts[0::2], shifts)
    pooled = [kick.pooled for kick in kicks]
    assert isf.phase.size == 7 * budget.PHASES_PER_NODE
    assert isf.phase == pytest.approx(phases[pooled], abs=1e-6)
    assert isf.value == pytest.approx(isf_shape(isf.phase), rel=1e-4, abs=1e8)
    # each repeat lies between its partners, a few thousandths of a period away
    assert isf.linearity == pytest.approx(1.0, abs=1e-3)

    # sqrt(a^2 / 2 + b^2) and b of a sin + b
    assert isf.rms() == pytest.approx(np.sqrt(5e12 ** 2 / 2 + 1e12 ** 2), rel=1e-2)
    assert isf.mean() == pytest.approx(1e12, rel=2e-2)


@pytest.mark.parametrize("first, second", [(1.3, 0.9), (0.9, 1.3)])
def test_linearity_reports_the_repeat_farthest_from_one(first, second):
    period = budget.PERIOD
    repeats = [index for index, kick in enumerate(budget.kick_plan(0.0)) if kick.charge > budget.KICK_CHARGE]
    gain = {index: 1.0 for index in repeats}
    kicks, _, _, phases, _ = synthetic_ring(period)
    large = [index for index in repeats if abs(isf_shape(phases[index])) > 0.3 * 6e12]
    gain[large[0]], gain[large[1]] = first, second
    kicks, edges, _, _, _ = synthetic_ring(period, gain)
    found, fitted, firsts, shifts, _ = budget.phase_steps(
        edges, [kick.time for kick in kicks], 2 * period, 0.1 * period)
    isf = budget.isf_from_steps(kicks, found, fitted, firsts[0::2], shifts)
    assert isf.linearity == pytest.approx(1.3, rel=1e-2)


def test_phase_steps_take_out_each_kinds_alternation():
    # the divider's few fs on alternate cycles, unequal over the kinds and of both signs
    period = 249.9e-12
    alternation = np.linspace(-16e-15, 9e-15, 14)
    kicks, edges, steps, _, _ = synthetic_ring(period, alternation=alternation)
    found, fitted, _, _, residual = budget.phase_steps(
        edges, [kick.time for kick in kicks], 2 * period, 0.1 * period)
    assert found == pytest.approx(steps, abs=1e-17)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-17


def test_edges_of_one_parity_or_a_missing_half_raise():
    period = 249.9e-12
    kicks, edges, _, _, _ = synthetic_ring(period)
    times = [kick.time for kick in kicks]

    # every settled edge of one kind on even cycles only
    crossings = edges[3]
    since = crossings - np.array([max([time for time in times if time < edge], default=-1.0) for edge in crossings])
    counts = np.arange(crossings.size)
    garbled = list(edges)
    garbled[3] = crossings[(counts % 2 == 0) | (since < 2 * period)]
    with pytest.raises(SimulationError, match="parity"):
        budget.phase_steps(garbled, times, 2 * period, 0.1 * period)

    # one kind missing every other edge
    garbled = list(edges)
    garbled[5] = edges[5][::2]
    with pytest.raises(SimulationError, match="repeat every"):
        budget.phase_steps(garbled, times, 2 * period, 0.1 * period)


def linearity_of(period, **ring_options):
    kicks, edges, _, _, _ = synthetic_ring(period, **ring_options)
    found, fitted, firsts, shifts, _ = budget.phase_steps(
        edges, [kick.time for kick in kicks], 2 * period, 0.1 * period)
    return budget.isf_from_steps(kicks, found, fitted, firsts[0::2], shifts)


def test_linearity_holds_a_repeat_against_its_own_nodes_kicks():
    # one node 20% less sensitive than the pool still reads linear
    period = 249.9e-12
    for node in range(6):
        assert linearity_of(period, node_gain={node: 0.8}).linearity == pytest.approx(1.0, abs=1e-3)

    # a repeat that moves the phase half as far as twice a single kick reads 0.5
    kicks, _, _, phases, _ = synthetic_ring(period)
    repeats = [index for index, kick in enumerate(kicks) if kick.charge > budget.KICK_CHARGE]
    large = [index for index in repeats if abs(isf_shape(phases[index])) > 0.3 * 6e12]
    assert linearity_of(period, gain={large[0]: 0.5}).linearity == pytest.approx(0.5, abs=2e-3)
    assert linearity_of(period, gain={large[0]: 2.0}).linearity == pytest.approx(2.0, abs=4e-3)


def test_a_repeat_without_its_partners_raises():
    period = 249.9e-12
    plan = budget.kick_plan(0.0)
    repeat = next(index for index, kick in enumerate(plan) if kick.charge > budget.KICK_CHARGE)

    # a partner dropped
    kicks = plan[:repeat + 1] + plan[repeat + 2:]
    with pytest.raises(SimulationError, match="either side"):
        linearity_of(period, kicks=kicks)

    # a partner on another node
    kicks = list(plan)
    kicks[repeat - 1] = budget.Kick((plan[repeat].node + 1) % 7, plan[repeat - 1].time, budget.KICK_CHARGE, False)
    with pytest.raises(SimulationError, match="either side"):
        linearity_of(period, kicks=kicks)

    # partners a tenth of a period off the repeat's phase
    kicks = list(plan)
    for other in (repeat - 1, repeat + 1):
        kicks[other] = budget.Kick(plan[other].node, plan[other].time + 0.1 * period, budget.KICK_CHARGE, False)
    with pytest.raises(SimulationError, match="of a period from its phase"):
        linearity_of(period, kicks=kicks)


def test_a_window_without_settled_edges_raises():
    period = 249.9e-12
    kicks, edges, _, _, _ = synthetic_ring(period)
    times = [kick.time for kick in kicks]
    with pytest.raises(SimulationError, match="windows"):
        budget.phase_steps(edges, times, 4 * period, 0.1 * period)


def test_ring_noise_combines_white_through_the_rms_and_flicker_through_the_mean():
    points = 24
    phase = np.linspace(0, 1, 42, endpoint=False)
    flat = budget.Isf(phase, np.full(42, 2e12), budget.PERIOD, 1.0)
    flat.delays = (np.arange(7) * budget.ring.INTENDED_LAG) % 1.0
    white = np.full((points, 7), 4e-22)
    flicker = np.full((points, 7, 3, OFFSETS.size), 1e-22)
    white_part, flicker_part = budget.ring_phase_noise(flat, white, flicker)
    omega = 2 * np.pi * OFFSETS
    assert white_part == pytest.approx(7 * 4e24 * 4e-22 / (2 * omega ** 2), rel=1e-9)
    assert flicker_part == pytest.approx(7 * 3 * 4e24 * 1e-22 / (2 * omega ** 2), rel=1e-9)

    # a sensitivity with no mean turns a flicker level that holds over the cycle into nothing
    odd = budget.Isf(phase, 2e12 * np.sin(2 * np.pi * phase), budget.PERIOD, 1.0)
    odd.delays = flat.delays
    _, flicker_part = budget.ring_phase_noise(odd, white, flicker)
    assert np.all(flicker_part < 1e-6 * 7 * 3 * 4e24 * 1e-22 / (2 * omega ** 2))


def ring_only_budget(loop, white_level, flicker_level):
    points = 24
    phase = np.linspace(0, 1, 42, endpoint=False)
    flat = budget.Isf(phase, np.full(42, 2e12), budget.PERIOD, 1.0)
    flat.delays = (np.arange(7) * budget.ring.INTENDED_LAG) % 1.0
    white = np.full((points, 7), white_level)
    flicker = np.full((points, 7, 3, OFFSETS.size), flicker_level)
    ring_white, ring_flicker = budget.ring_phase_noise(flat, white, flicker, OFFSETS)
    error = np.abs(loop.error_transfer(OFFSETS)) ** 2
    resistor = 1e-3 * ring_white
    phase_noise = {"ring": (ring_white + ring_flicker) * error, "resistor": resistor}
    jitter = budget.integrated_jitter_ps(OFFSETS, sum(phase_noise.values()))
    return budget.Budget(OFFSETS, phase_noise, jitter, {}, 0.0, Path("none.csv"),
                         ring={"isf": flat, "white": white, "flicker": flicker}), ring_white, error, resistor


def test_scaling_the_ring_white_part_moves_only_that_part():
    loop = typical_loop()
    noise, ring_white, error, resistor = ring_only_budget(loop, 4e-22, 0.0)
    assert budget.jitter_with_ring_white(noise, loop, 1.0) == pytest.approx(noise.jitter_ps, rel=1e-9)

    # four times the white level is twice the ring's jitter, the resistor's part unchanged
    expected = budget.integrated_jitter_ps(OFFSETS, 4 * ring_white * error + resistor)
    assert budget.jitter_with_ring_white(noise, loop, 4.0) == pytest.approx(expected, rel=1e-9)
    assert budget.jitter_with_ring_white(noise, loop, 0.25) < noise.jitter_ps < expected


def test_scaling_leaves_the_ring_flicker_part_alone():
    loop = typical_loop()
    noise, _, _, _ = ring_only_budget(loop, 0.0 + 1e-40, 1e-22)
    assert budget.jitter_with_ring_white(noise, loop, 3.0) == pytest.approx(noise.jitter_ps, rel=1e-6)


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan")])
def test_a_bad_scale_of_the_ring_white_part_raises(scale):
    loop = typical_loop()
    noise, _, _, _ = ring_only_budget(loop, 4e-22, 0.0)
    with pytest.raises(MeasureError):
        budget.jitter_with_ring_white(noise, loop, scale)


# transfers

def test_one_minus_h_takes_the_ring_down_below_the_bandwidth():
    loop = typical_loop()
    free = 1e2 / OFFSETS ** 2
    shaped = free * np.abs(loop.error_transfer(OFFSETS)) ** 2
    assert shaped[0] < 1e-3 * free[0]
    assert 0.8 < shaped[-1] / free[-1] < 1.25
    assert budget.integrated_jitter_ps(OFFSETS, shaped) < budget.integrated_jitter_ps(OFFSETS, free)


def test_pump_noise_reaches_the_output_as_n_over_icp_in_band():
    loop = typical_loop()
    noise = np.full(OFFSETS.size, 1e-23)
    level = budget.through_pump(noise, loop)
    in_band = (2 * np.pi) ** 2 * 1e-23 / 21e-6 ** 2 * 16 ** 2 / 2
    assert level[0] == pytest.approx(in_band, rel=1e-2)
    assert level[-1] < 1e-3 * in_band


def test_resistor_noise_far_above_the_bandwidth_matches_the_hand_formula():
    loop = typical_loop()
    level = budget.resistor_phase_noise(loop, 25.0)
    f = OFFSETS[-1]
    kt = 1.380649e-23 * 298.15
    hand = 4 * kt * 2.5e3 / (2 * np.pi * f * 2.5e3 * 4.4e-12) ** 2 * (7.6e9 / f) ** 2 / 2
    assert level[-1] == pytest.approx(hand, rel=0.05)

    # well below the filter zero 1 - H goes as f^2, so L rises as f^2
    assert level[1] / level[0] == pytest.approx((OFFSETS[1] / OFFSETS[0]) ** 2, rel=0.05)


def test_switched_pump_noise_takes_the_duty_for_white_and_its_square_for_flicker():
    white = np.array([4e-24, 4e-24])
    flicker = np.array([1e-22, 1e-23])
    assert budget.switched(white, flicker, 0.02) == pytest.approx(0.02 * white + 0.0004 * flicker)


def test_reference_path_is_flat_in_band_and_grows_with_n_squared():
    loop = typical_loop()
    sigma = budget.reference_edge_jitter(25.0)
    level = budget.reference_phase_noise(loop, 25.0)
    assert level[0] == pytest.approx((2 * np.pi) ** 2 * 250e6 * sigma ** 2 * 256, rel=1e-2)
    assert level[-1] < 1e-3 * level[0]


# simulator output

def test_noise_file_reads_squared_densities():
    frequency, squared = budget.read_noise(CASES / "noise_spectrum_good.txt",
                                           ["onoise_spectrum", "onoise_n.xpll.xcp.nsink_1overf"])
    assert frequency == pytest.approx([1e5, 1e6, 1e7, 1e8])
    assert squared["onoise_spectrum"][-1] == pytest.approx(1e-22)
    assert squared["onoise_n.xpll.xcp.nsink_1overf"][0] == pytest.approx(4e-22)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_unordered.txt",
                                  "no_such_noise_file.txt"])
def test_bad_noise_file_raises(name):
    with pytest.raises(SimulationError):
        budget.read_noise(CASES / name, ["onoise_spectrum"])


def test_noise_file_without_a_device_raises():
    with pytest.raises(SimulationError, match="no column"):
        budget.read_noise(CASES / "noise_spectrum_good.txt", ["onoise_spectrum", "onoise_n.xpll.xcp.nup_1overf"])


def test_frequency_outside_the_sweep_raises():
    with pytest.raises(SimulationError, match="outside"):
        budget.log_interp([1e4], np.array([1e5, 1e6]), np.array([1.0, 2.0]))


def test_cell_devices_reads_mos_and_resistors_and_misses_raise():
    devices = budget.cell_devices(CASES / "noise_cells.spice", ["ffnsd_stage", "bias"])
    assert devices == {"ffnsd_stage": ["nmp", "nmn"], "bias": ["nref", "rref"]}
    with pytest.raises(SimulationError, match="cp_amp"):
        budget.cell_devices(CASES / "noise_cells.spice", ["bias", "cp_amp"])
    with pytest.raises(SimulationError):
        budget.cell_devices(CASES / "no_such_cells.spice", ["bias"])


def test_pulse_width_and_a_missing_pulse():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where((time > 0.3e-9) & (time < 0.35e-9), 0.7, 0.0)
    assert budget.pulse_width(time, wave, 0.35, 0.1e-9) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(SimulationError, match="no pump pulse"):
        budget.pulse_width(time, wave, 0.35, 0.5e-9)


def test_phase_noise_table_round_trip_and_bad_tables(tmp_path):
    header, offsets, levels = budget.read_csv(CASES / "phase_noise_good.csv")
    assert header[0].startswith("phase noise estimate at tt")
    assert list(levels) == ["ring", "resistor", "total"]
    # two sources at -130 dBc/Hz, flat: 0.559877 ps times sqrt(0.2)
    assert budget.integrated_jitter_ps(offsets, levels["total"]) == pytest.approx(0.250385, rel=1e-4)
    with pytest.raises(SimulationError):
        budget.read_csv(CASES / "phase_noise_garbled.csv")
    with pytest.raises(SimulationError):
        budget.read_csv(tmp_path / "missing.csv")

    path = tmp_path / "table.csv"
    budget.write_csv(path, ["a run"], OFFSETS, {"ring": np.full(OFFSETS.size, 1e-13)})
    _, again, levels = budget.read_csv(path)
    assert again == pytest.approx(OFFSETS)
    assert levels["total"] == pytest.approx(np.full(OFFSETS.size, 1e-13), rel=1e-3)


# ring noise through the meter chain, against one run a node, on the cells at tt

# two of the cycle's bias points of band 14 at 0.3573 V (tt), nodes in ring order
BIAS = np.array([[0.350064, 0.396585, 0.082841, 0.634878, 0.013759, 0.598701, 0.107837],
                 [0.518759, 0.037208, 0.647896, 0.027266, 0.524559, 0.208724, 0.24216]])


def test_ring_noise_deck_runs_one_analysis_a_point_through_chained_meters():
    class Corner:
        vdd = 0.7

        def includes(self, merged=False):
            return ".include header.spice\n"

    devices = {"ffnsd_stage": ["nmp", "nmn", "nmf", "nfv"], "band_bank": ["ns0", "ns1", "ns2", "ns3", "ns4"]}
    lines = budget.ring_noise_deck(Corner(), 14, 0.357, BIAS, devices).splitlines()
    assert sum(line.startswith("noise v(meter7) vsupply") for line in lines) == 2
    assert [line for line in lines if line.startswith("wrdata bias_")] == ["wrdata bias_0.txt all",
                                                                          "wrdata bias_1.txt all"]
    meters = [line.split()[1:4] for line in lines if line.startswith("hmeter")]
    assert meters == [[f"meter{index + 1}", f"meter{index}", f"vforce{index}"] for index in range(7)]
    assert "vground meter0 0 0" in lines


def one_run_a_node(corner, band, vlock, bias, devices):
    """The ring noise deck as it was: every node read alone through its own meter."""
    lines = budget.ring_noise_deck(corner, band, vlock, bias, devices).splitlines()
    control = lines.index(".control")
    head = [line for line in lines[:control] if not line.startswith(("hmeter", "vground"))]
    head += [f"hmeter{index} meter{index} 0 vforce{index} 1" for index in range(7)]
    body = []
    for point, voltages in enumerate(bias):
        body += [f"alter vforce{index} dc={voltage:.6f}" for index, voltage in enumerate(voltages)]
        for node in range(7):
            body += [f"noise v(meter{node}) vsupply {budget.NOISE_SWEEP} 1", "setplot noise1",
                     f"wrdata alone_{point}_{node}.txt onoise_spectrum "
                     + " ".join(budget.flicker_vectors(node, devices)), "destroy all"]
    return "\n".join(head + [".control"] + body + ["echo DECK-END", ".endc", ".end"]) + "\n"


def test_chained_meters_read_the_noise_of_one_run_a_node(tmp_path):
    from kit_corner import kit_corner
    from pllsim.spice import run_deck

    corner = kit_corner(tmp_path / "corner", ("ffnsd_stage", "band_bank"))
    # the budget reads the devices from the cell netlist itself, as signoff writes it
    corner.netlist.write_text("".join((ROOT / "build" / f"{cell}.spice").read_text()
                                      for cell in ("ffnsd_stage", "band_bank")))
    white, flicker, _ = budget.ring_noise(corner, tmp_path / "chain", 14, 0.3573, BIAS)
    devices = budget.cell_devices(corner.netlist, ("ffnsd_stage", "band_bank"))
    run_deck(one_run_a_node(corner, 14, 0.3573, BIAS, devices), tmp_path / "alone", "alone")
    for point in range(len(BIAS)):
        for node in range(7):
            names = budget.flicker_vectors(node, devices)
            frequency, squared = budget.read_noise(tmp_path / "alone" / f"alone_{point}_{node}.txt",
                                                   ["onoise_spectrum"] + names)
            alone = (budget.log_interp(budget.F0, frequency, squared["onoise_spectrum"])
                     - sum(budget.log_interp(budget.F0, frequency, squared[name]) for name in names))
            # the other nodes' devices reach a held node only through gate noise, some 3e-5 of it
            assert white[point, node] == pytest.approx(alone, rel=2e-4)
            largest = flicker[point, node].max()
            for device, name in enumerate(names):
                level = budget.log_interp(budget.OFFSETS_HZ, frequency, squared[name])
                assert flicker[point, node, device] == pytest.approx(level, rel=1e-4, abs=1e-6 * largest)
    # a ring node carries some 1e-22 A^2/Hz of white noise at 4 GHz
    assert 1e-23 < white.min() and white.max() < 1e-20

    # the operating points written for the transient-noise check hold the forced nodes and the inner ones
    solved = budget.solved_points(tmp_path / "chain", len(BIAS))
    for point, values in enumerate(solved):
        assert [values[node] for node in budget.ring.ring_nodes("")] == pytest.approx(BIAS[point], abs=1e-9)
        assert 0.0 < values["xring.xs1.foot"] < 0.7
    with pytest.raises(SimulationError):
        budget.solved_points(tmp_path / "chain", len(BIAS) + 1)
