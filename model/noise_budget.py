"""Phase noise and random jitter estimate of the loop, from simulated sensitivities and device noise."""

import csv
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pllsim import loop as transistor_loop
from pllsim import measure, operating_point, ring
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
F0 = 4.0e9
PERIOD = 1 / F0
BAND_HZ = (1e6, 100e6)
OFFSETS_HZ = np.logspace(5, 9, 41)
BOLTZMANN = 1.380649e-23

# ring kicks
# At 2 fC a repeat on the steep side of the sensitivity read 8% short of its partners and at 4 fC 12%,
# against 4% at 1 fC, where the smallest kick that the check compares still moves the phase by
# some 50 fs against a fit residual of 1.3 fs.
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 1e-12
# Against a 1 ps step, 1.5 ps reads the pooled sensitivity's rms within 0.02% and its mean within 9%
# (a fortieth of the rms) for less than half the CPU.
RING_STEP = 1.5e-12
SETTLE_CYCLES = 10
# Once the edge fit takes out the divider's alternation, a kick's shift is settled one cycle after it,
# so three cycles a kick leave a cycle of settled edges past the two that are skipped.
KICK_SPACING = 3
KICK_SKIP = 2
PHASES_PER_NODE = 6
# (node, phase slot) of the kicks repeated at twice the charge, to check that the shift is linear
REPEATS = ((0, 1), (1, 3), (2, 5), (3, 0), (4, 2), (5, 4))
# farthest that a repeat's partners may lie from its phase, in periods
PARTNER_SPAN = 0.5 / (7 * PHASES_PER_NODE)

# ring bias points, a number prime to the seven nodes so every node is sampled at other phases
BIAS_POINTS = 24
NOISE_SWEEP = "dec 5 1e5 1e10"

# pump on-time run
PUMP_CYCLES = 3
PUMP_START = 1e-9
# A chgtol of 1e-18 C lets the truncation error set short steps through the edges, and between them
# the step grows to ON_TIME_STEP. Against 1 ps steps throughout, the mean pulse width at tt moved by
# -0.04 ps of 51.46 ps for a fifth of the CPU.
ON_TIME_STEP = 50e-12
ON_TIME_CHGTOL = 1e-18

# The reference path, PFD and divider are a hand estimate of thermal edge jitter, not a simulation.
# Every logic stage that an edge passes adds 2 gamma k T C / I^2 of timing variance, with C the
# node it switches and I the mean drive during the edge. The values are on the pessimistic side
# of the cells: ref_rx 2 stages, div_rx 2, the PFD 3 a side, the divider's clock buffer 2 and each
# TSPC stage 3.
LOGIC_STAGES = 2 + 2 + 2 * 3 + 2 + 4 * 3
LOGIC_NODE_F = 1.5e-15
LOGIC_DRIVE_A = 50e-6
LOGIC_GAMMA = 1.5
LINEARITY_TOLERANCE = 0.1


@dataclass
class Kick:
    node: int
    time: float
    charge: float
    pooled: bool = True


@dataclass
class Isf:
    """Impulse sensitivity of one ring node in rad/C, pooled over the seven nodes by phase."""
    phase: np.ndarray
    value: np.ndarray
    period: float
    linearity: float
    residual: float = np.nan
    delays: np.ndarray = None

    def at(self, phase):
        order = np.argsort(self.phase)
        x = self.phase[order]
        y = self.value[order]
        return np.interp(np.mod(phase, 1.0), np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))

    def rms(self):
        grid = np.linspace(0, 1, 2000, endpoint=False)
        return float(np.sqrt(np.mean(self.at(grid) ** 2)))

    def mean(self):
        grid = np.linspace(0, 1, 2000, endpoint=False)
        return float(np.mean(self.at(grid)))


@dataclass
class Budget:
    offsets_hz: np.ndarray
    phase_noise: dict
    jitter_ps: float
    source_jitter_ps: dict
    cpu_s: float
    csv: Path
    details: dict = field(default_factory=dict)
    ring: dict = field(default_factory=dict)


# integration

def integrated_jitter_ps(offsets_hz, phase_noise, f0=F0, band=BAND_HZ):
    """rms jitter from L(f) in 1/Hz over the band, as sqrt(2 integral L) / (2 pi f0).

    Between grid points L is taken as a power law, which is exact for the 1/f^2 and 1/f^3 parts.
    """
    f = measure._vector(offsets_hz, "offsets", minimum=2)
    level = measure._vector(phase_noise, "phase noise", minimum=2)
    if f.size != level.size:
        raise measure.MeasureError(f"{f.size} offsets against {level.size} phase noise values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise measure.MeasureError("offsets must be positive and increasing")
    if np.any(level <= 0):
        raise measure.MeasureError("phase noise must be positive")
    low, high = band
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or high <= low:
        raise measure.MeasureError(f"band {low:g} to {high:g} Hz is not inside the grid, "
                                   f"{f[0]:g} to {f[-1]:g} Hz")
    log_f = np.log(f)
    log_level = np.log(level)
    inside = (f > low) & (f < high)
    points = np.concatenate([[np.log(low)], log_f[inside], [np.log(high)]])
    values = np.interp(points, log_f, log_level)

    total = 0.0
    for (xa, ya), (xb, yb) in zip(zip(points, values), zip(points[1:], values[1:])):
        slope = (yb - ya) / (xb - xa)
        start = np.exp(xa + ya)
        if abs(slope + 1) < 1e-9:
            total += start * (xb - xa)
        else:
            total += start / (slope + 1) * (np.exp((slope + 1) * (xb - xa)) - 1)
    return float(np.sqrt(2 * total) / (2 * np.pi * f0) * 1e12)


def dbc(phase_noise):
    return 10 * np.log10(phase_noise)


# ring impulse sensitivity

def kick_plan(start):
    """Kick times and charges: six phases a node, then each repeat at twice the charge between two
    single kicks of its own node and phase, which stay out of the pooled sensitivity.

    Every kick is 3 nominal cycles after the last and its node's phase steps by 1/42 of a period
    between kicks, so the pooled sensitivity is sampled on an even grid of phases.
    """
    lag = -ring.INTENDED_LAG
    plan = [(node, slot, KICK_CHARGE, True) for slot in range(PHASES_PER_NODE) for node in range(7)]
    for node, slot in REPEATS:
        plan += [(node, slot, KICK_CHARGE, False), (node, slot, 2 * KICK_CHARGE, False),
                 (node, slot, KICK_CHARGE, False)]
    kicks = []
    for index, (node, slot, charge, pooled) in enumerate(plan):
        phase = (slot * 7 + node) / (7 * PHASES_PER_NODE) - node * lag
        cycle = SETTLE_CYCLES + index * KICK_SPACING
        kicks.append(Kick(node, start + (cycle + phase % 1.0) * PERIOD, charge, pooled))
    return kicks


def kick_source(name, node, kicks):
    points = ["0 0"]
    for kick in kicks:
        peak = kick.charge / KICK_HALF_WIDTH
        points += [f"{kick.time - KICK_HALF_WIDTH:.9e} 0", f"{kick.time:.9e} {peak:.6e}",
                   f"{kick.time + KICK_HALF_WIDTH:.9e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def band_sources(band, vdd):
    return [f"vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd}" for bit in range(5)]


def ring_kick_deck(corner, band, vlock, kicks, stop):
    """The loaded ring at the band and lock voltage, with every kick in one transient."""
    vdd = corner.vdd
    nodes = ring.ring_nodes("")
    lines = [f"* ring impulse sensitivity, band {band}", corner.includes(),
             f".include {ROOT}/spice/ring.spice",
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vcontrol vctrl 0 {vlock}"]
    lines += band_sources(band, vdd)
    lines += ["xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring", *ring.tap_loads()]
    for index, node in enumerate(nodes):
        lines.append(kick_source(f"ikick{index}", node, [kick for kick in kicks if kick.node == index]))
    lines += [f".ic {ring.initial_pattern(vdd, -ring.INTENDED_LAG)}",
              ".control",
              f"tran {RING_STEP} {deck_time(stop)[0]} 0 {RING_STEP} uic",
              "wrdata kicks.txt " + " ".join(f"v({node})" for node in nodes),
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_steps(edges, kick_times, skip, guard):
    """Shift of every edge after each kick, with one period and one phase a window between kicks.

    edges holds one increasing array of crossing times for each kind of edge (a node and a
    direction). Crossings from `guard` before a kick to `skip` after it are left out, because the
    ring is still settling there. Each kind also has its own offset on alternate cycles.
    Returns the steps (positive when later edges come late), the period, the time of each kind's
    first edge, the shift of every window and the rms residual.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise SimulationError("kick times must be given in increasing order")
    rows, times = [], []
    kinds = len(edges)
    windows = kick_times.size + 1
    spacings = []
    for kind, crossings in enumerate(edges):
        crossings = np.asarray(crossings, dtype=float)
        if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
            raise SimulationError(f"edge kind {kind} has too few or unordered crossings")
        spacings.append(np.median(np.diff(crossings)))
    if max(spacings) > 1.2 * min(spacings):
        raise SimulationError(f"edge kinds repeat every {min(spacings):.4g} to {max(spacings):.4g} s")
    for kind, crossings in enumerate(edges):
        crossings = np.asarray(crossings, dtype=float)

        # A kick close to an edge can make its node cross twice, so cycles are counted from the
        # first edge and those crossings fall in the part that is left out.
        counts = np.round((crossings - crossings[0]) / spacings[kind]).astype(int)
        window = np.searchsorted(kick_times, crossings, side="right")
        since = crossings - np.where(window > 0, kick_times[np.maximum(window - 1, 0)], -np.inf)
        until = np.where(window < kick_times.size, kick_times[np.minimum(window, kick_times.size - 1)],
                         np.inf) - crossings
        keep = (since > skip) & (until > guard)
        if np.unique(counts[keep]).size != np.count_nonzero(keep):
            raise SimulationError(f"edge kind {kind} skips or repeats a cycle away from the kicks")
        if np.unique(counts[keep] % 2).size < 2:
            raise SimulationError(f"edge kind {kind} keeps edges of one cycle parity only")

        # The divider loads its tap differently on alternate cycles, which moves every kind's edges
        # by up to 9 fs either way. Left out of the fit, it reached each window's shift through the
        # parity mix of its edges and moved single kicks by up to 8 fs.
        for index, (time, where) in enumerate(zip(crossings, window)):
            if keep[index]:
                row = np.zeros(2 * kinds + 1 + windows - 1)
                row[kind] = 1.0
                row[kinds + kind] = 0.5 if counts[index] % 2 else -0.5
                row[2 * kinds] = counts[index]
                if where > 0:
                    row[2 * kinds + where] = 1.0
                rows.append(row)
                times.append(time)
    matrix = np.array(rows)
    if matrix.size == 0:
        raise SimulationError("no edges are left to fit the phase")
    used = np.count_nonzero(matrix[:, 2 * kinds + 1:], axis=0)
    if np.any(used == 0):
        raise SimulationError(f"{np.count_nonzero(used == 0)} windows between kicks hold no settled edge")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    firsts = solution[:kinds]
    period = solution[2 * kinds]
    shifts = np.concatenate([[0.0], solution[2 * kinds + 1:]])
    residual = np.array(times) - matrix @ solution
    return np.diff(shifts), period, firsts, shifts, float(np.sqrt(np.mean(residual ** 2)))


def node_edges(time, waves, vdd):
    """Rising and falling vdd/2 crossings of each node, as the edge kinds of phase_steps."""
    edges = []
    for wave in waves:
        for direction in ("rise", "fall"):
            try:
                edges.append(measure.crossings(time, wave, vdd / 2, direction))
            except measure.MeasureError as error:
                raise SimulationError(f"a ring node does not switch: {error}") from error
    return edges


def isf_from_steps(kicks, steps, period, rising_firsts, shifts):
    """The pooled kicks' sensitivity in rad/C against the phase after their node's rising edge.

    Its linearity is the repeat, among those where the sensitivity is not small, whose value lies
    farthest from that of its two partners (the single kicks on either side of it) at its own
    phase, as a ratio to it.
    """
    phases, values = [], []
    for index, (kick, step) in enumerate(zip(kicks, steps)):
        phase = ((kick.time - rising_firsts[kick.node] - shifts[index]) / period) % 1.0
        phases.append(phase)
        values.append(-2 * np.pi * step / period / kick.charge)
    phases = np.array(phases)
    values = np.array(values)
    pooled = np.array([kick.pooled for kick in kicks])
    if np.count_nonzero(pooled) < 2:
        raise SimulationError("fewer than two kicks to pool into a sensitivity")
    isf = Isf(phases[pooled], values[pooled], period, linearity=np.nan)

    # Each repeat is held against its own node's single kicks, because on its steep parts the
    # pooled curve, which mixes nodes that are loaded differently, lay up to 6% from a node's own
    # kicks at every charge. The period and the kicks move the partners up to about 0.005 of a
    # period off the repeat's phase, so the two are interpolated to it.
    ratios = []
    largest = np.max(np.abs(isf.value))
    for index, kick in enumerate(kicks):
        if kick.pooled or kick.charge == KICK_CHARGE:
            continue
        partners = [index - 1, index + 1]
        if (index == 0 or index + 1 >= len(kicks) or kick.charge != 2 * KICK_CHARGE
                or any(kicks[other].pooled or kicks[other].node != kick.node or kicks[other].charge != KICK_CHARGE
                       for other in partners)):
            raise SimulationError(f"the repeated kick at {kick.time:.6g} s has no single kick of its own node "
                                  "on either side")
        offsets = np.array([(phases[other] - phases[index] + 0.5) % 1.0 - 0.5 for other in partners])
        if np.any(np.abs(offsets) > PARTNER_SPAN):
            raise SimulationError(f"the partners of the repeated kick at {kick.time:.6g} s lie "
                                  f"{np.max(np.abs(offsets)):.4f} of a period from its phase")
        low, high = values[partners]
        if abs(offsets[1] - offsets[0]) < 1e-9:
            expected = (low + high) / 2
        else:
            expected = low + (high - low) * (0 - offsets[0]) / (offsets[1] - offsets[0])
        if abs(expected) > 0.2 * largest:
            ratios.append(values[index] / expected)
    if not ratios:
        raise SimulationError("no repeated kick landed where the sensitivity is large enough to compare")
    isf.linearity = float(max(ratios, key=lambda ratio: abs(ratio - 1)))
    return isf


def measure_isf(corner, folder, band, vlock):
    start = 0.0
    kicks = kick_plan(start)
    _, stop = deck_time(kicks[-1].time + (KICK_SPACING + 1) * PERIOD)
    run = run_deck(ring_kick_deck(corner, band, vlock, kicks, stop), folder, "kicks")
    names = [f"v({node})" for node in ring.ring_nodes("")]
    data = read_wrdata(Path(folder) / "kicks.txt", names, tstop=stop)
    time = data["time"]
    settled = time >= SETTLE_CYCLES / 2 * PERIOD
    edges = node_edges(time[settled], [data[name][settled] for name in names], corner.vdd)
    steps, period, firsts, shifts, residual = phase_steps(
        edges, [kick.time for kick in kicks], KICK_SKIP * PERIOD, 0.1 * PERIOD)
    rises = firsts[0::2]
    isf = isf_from_steps(kicks, steps, period, rises, shifts)
    isf.residual = residual
    isf.delays = ((rises - rises[0]) / period) % 1.0

    # node voltages over one settled cycle before the first kick, from a rising edge of node 0
    first = kicks[0].time
    cycle_start = rises[0] + np.floor((first - 2 * period - rises[0]) / period) * period
    instants = cycle_start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    bias = np.array([[np.interp(instant, time, data[name]) for name in names] for instant in instants])
    return isf, bias, run.cpu_s


# ring device noise at the cycle's bias points

def cell_devices(netlist, cells):
    """Device names (MOS and resistors, lower case) of the given cells, from the leaf cell netlist."""
    devices = {cell: [] for cell in cells}
    current = None
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the cell netlist {netlist}: {error}") from error
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current in devices and words[0][0].lower() in "nr":
            devices[current].append(words[0].lower())
    for cell, names in devices.items():
        if not names:
            raise SimulationError(f"no devices of {cell} found in {netlist}")
    return devices


def noise_vector(instance, device, generator=""):
    """ngspice's name for a device's noise at the output, or for one of its generators."""
    suffix = f"_{generator}" if generator else ""
    return f"onoise_{device[0]}.{instance}.{device}{suffix}"


def node_instances():
    """For each ring node in order, the stage that drives it and the bank on it, from the ring netlist."""
    stages, banks = {}, {}
    for line in (ROOT / "spice" / "ring.spice").read_text().splitlines():
        words = line.lower().split()
        if len(words) == 8 and words[-1] == "ffnsd_stage":
            stages[words[3]] = words[0]
        elif len(words) == 9 and words[-1] == "band_bank":
            banks[words[1]] = words[0]
    local = [node.split(".")[-1] for node in ring.ring_nodes("")]
    missing = [node for node in local if node not in stages or node not in banks]
    if missing:
        raise SimulationError(f"spice/ring.spice has no stage or bank on {', '.join(missing)}")
    return [(stages[node], banks[node]) for node in local]


def node_vectors(node, devices, generator=""):
    """Noise vectors of the devices of the stage that drives a ring node and of the bank on it, or of one
    generator of their MOS devices."""
    stage, bank = node_instances()[node]
    pairs = [(stage, device) for device in devices["ffnsd_stage"]] + [(bank, device) for device in devices["band_bank"]]
    if generator:
        pairs = [(instance, device) for instance, device in pairs if device[0] == "n"]
    return [noise_vector(f"xring.{instance}", device, generator) for instance, device in pairs]


def flicker_vectors(node, devices):
    return node_vectors(node, devices, "1overf")


# The op of every noise run takes some 700 Newton iterations, because the cap nodes behind the open
# band switches float but for leakage. With the default limit of 100, direct Newton gave up and
# gmin and source stepping failed, and ngspice fell back on its transient op. itl1 of 1000 lets
# direct Newton finish.
OP_ITERATIONS = 1000


def ring_noise_deck(corner, band, vlock, bias, devices):
    """The bare ring with its nodes forced to each bias point, and the noise current of every device.

    One run a point reads the sum of the seven node currents through a chain of 1 ohm meters, and
    each device's own part of it. A device's channel noise reaches only the node that it drives,
    because every other node is held, so its part of the sum is its part of that node. Each point's
    operating point is written whole first, for the transient-noise check's devices. The divider
    and buffer are left out, because their dynamic nodes have no operating point, and they load the
    taps through gates alone.
    """
    vdd = corner.vdd
    nodes = ring.ring_nodes("")
    vectors = [name for index in range(len(nodes)) for name in node_vectors(index, devices)
               + flicker_vectors(index, devices)]
    lines = [f"* ring noise at the cycle's bias points, band {band}", corner.includes(),
             f".include {ROOT}/spice/ring.spice",
             # KLU gives wrong .noise results
             f".options sparse itl1={OP_ITERATIONS}",
             f"vsupply vdd 0 dc {vdd} ac 1",
             f"vcontrol vctrl 0 {vlock}"]
    lines += band_sources(band, vdd)
    lines.append("xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring")
    for index, node in enumerate(nodes):
        lines += [f"vforce{index} {node} 0 {bias[0][index]:.6f}",
                  f"hmeter{index} meter{index + 1} meter{index} vforce{index} 1"]
    lines += ["vground meter0 0 0", ".control"]
    for point, voltages in enumerate(bias):
        for index, voltage in enumerate(voltages):
            lines.append(f"alter vforce{index} dc={voltage:.6f}")
        lines += ["op", f"wrdata bias_{point}.txt all", "destroy all",
                  f"noise v(meter{len(nodes)}) vsupply {NOISE_SWEEP} 1",
                  "setplot noise1",
                  f"wrdata noise_{point}.txt " + " ".join(vectors),
                  "destroy all"]
    lines += ["echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(path, names):
    """Frequencies and squared densities (A^2/Hz through the 1 ohm meters) of a noise wrdata file."""
    data = read_wrdata(path, names)
    frequency = data["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SimulationError(f"{path} has no increasing frequency scale")
    squared = {name: data[name.lower()] ** 2 for name in names}
    return frequency, squared


def ring_noise(corner, folder, band, vlock, bias):
    """White level at F0 and flicker spectra of each node and device at every bias point.

    A node's white level is the noise of its stage's and bank's devices at F0 less their flicker parts.
    """
    devices = cell_devices(corner.netlist, ("ffnsd_stage", "band_bank"))
    run = run_deck(ring_noise_deck(corner, band, vlock, bias, devices), folder, "ring_noise")
    white = np.zeros((len(bias), 7))
    flicker = None
    for point in range(len(bias)):
        names = [name for node in range(7) for name in node_vectors(node, devices) + flicker_vectors(node, devices)]
        frequency, squared = read_noise(Path(folder) / f"noise_{point}.txt", names)
        for node in range(7):
            parts = flicker_vectors(node, devices)
            if flicker is None:
                flicker = np.zeros((len(bias), 7, len(parts), OFFSETS_HZ.size))
            total_f0 = sum(log_interp(F0, frequency, squared[name]) for name in node_vectors(node, devices))
            parts_f0 = sum(log_interp(F0, frequency, squared[name]) for name in parts)
            white[point, node] = total_f0 - parts_f0
            for device, name in enumerate(parts):
                flicker[point, node, device] = log_interp(OFFSETS_HZ, frequency, squared[name])
    if np.any(white <= 0):
        raise SimulationError("a ring node's noise at F0 is no more than its flicker part")
    return white, flicker, run.cpu_s


def solved_points(folder, count):
    """Every node voltage of the ring noise run's operating point at each bias point: [{node: volts}]."""
    return [operating_point.read_values(Path(folder) / f"bias_{point}.txt") for point in range(count)]


def log_interp(x, xp, fp):
    """Log-log interpolation inside the grid; a point outside it raises."""
    x = np.asarray(x, dtype=float)
    if np.any(x < xp[0] * (1 - 1e-9)) or np.any(x > xp[-1] * (1 + 1e-9)):
        raise SimulationError(f"frequency outside the simulated sweep {xp[0]:g} to {xp[-1]:g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, floor))))


def ring_phase_noise(isf, white, flicker, offsets=OFFSETS_HZ):
    """Free-running L(f) of the ring: white noise through the rms and flicker through the mean.

    This follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", in
    its section on phase noise from white, 1/f and cyclostationary sources.

    Each bias point m lies at phase m / M after node 0's rising edge, so node j is at that phase
    less its own delay. White noise adds over nodes through mean(isf^2 S). The flicker of each
    device is taken as one slowly varying source whose level follows the bias point, so it adds
    through the square of mean(isf sqrt(S)).
    """
    points = white.shape[0]
    phase = np.arange(points)[:, None] / points - np.asarray(isf.delays)[None, :]
    gain = isf.at(phase)
    omega = 2 * np.pi * np.asarray(offsets, dtype=float)
    white_part = np.sum(np.mean(gain ** 2 * white, axis=0)) / (2 * omega ** 2)
    coefficient = np.mean(gain[:, :, None, None] * np.sqrt(flicker), axis=0)
    flicker_part = np.sum(coefficient ** 2, axis=(0, 1)) / (2 * omega ** 2)
    return white_part, flicker_part


# pump and bias

PUMP_PORTS = "up upb dn dnb"
PUMP_NODES = ("xpll.nbias", "xpll.pbias", "xpll.dummy", "xpll.xbias.", "xpll.xcp.", "xpll.xcp_amp.")


def pump_subckt():
    """Bias, pump and amplifier with the loop's instance names and the switches as ports."""
    return (f"\n.subckt pump {PUMP_PORTS} {transistor_loop.ANALOG_PORTS}\n"
            f"{transistor_loop.pump_blocks(PUMP_PORTS)}.ends pump\n")


def icp_sources(icp, vdd):
    return [f"vicp{bit} icp{bit} 0 {((icp >> bit) & 1) * vdd}" for bit in range(6)]


def pump_edges():
    return [PUMP_START + cycle * transistor_loop.PERIOD for cycle in range(PUMP_CYCLES)]


def on_time_deck(corner, icp, vlock, start):
    """Receiver, PFD and pump with the same edge at both PFD pins, vctrl held at the lock voltage."""
    vdd = corner.vdd
    edges = pump_edges()
    stop_text, stop = deck_time(edges[-1] + transistor_loop.PERIOD / 2)
    wave = transistor_loop.reference_pwl(vdd, edges, stop)
    ohms = f"{{{transistor_loop.SOURCE_OHMS}*rscale}}"
    lines = [f"* pump on-time, code {icp}", corner.includes(),
             f".options method=trap chgtol={ON_TIME_CHGTOL:g}",
             f"vsupply vdd 0 {vdd}",
             f"vreference reference_source 0 pwl({wave})",
             f"rreference reference_source ref_in {ohms}",
             f"vdivider divider_source 0 pwl({wave})",
             f"rdivider divider_source div_in {ohms}",
             transistor_loop.logic_source("en", "en", 0, vdd, at=PUMP_START - transistor_loop.PERIOD / 2),
             transistor_loop.logic_source("bias_en", "bias_en", 1, vdd)]
    for bit in range(6):
        lines.append(transistor_loop.logic_source(f"icp{bit}", f"icp{bit}", (icp >> bit) & 1, vdd))
    lines += ["xref_rx ref_in ref vdd 0 ref_rx",
              "xdiv_rx div_in div vdd 0 ref_rx",
              "xpfd ref div en 0 0 up upb dn dnb vdd 0 pfd",
              "xlock up dn phase_ok vdd 0 lock_window",
              "cphase phase_ok 0 1f",
              pump_subckt(),
              f"xpll {PUMP_PORTS} bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pump",
              f"vhold vctrl 0 {vlock}",
              ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()),
              ".control",
              f"tran {transistor_loop.STEP} {stop_text} 0 {ON_TIME_STEP:g} uic",
              "wrdata on_time.txt v(up) v(dn)",
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def pulse_width(time, wave, level, after):
    """Width of the first high pulse that starts after `after`."""
    try:
        rises = measure.crossings(time, wave, level, "rise")
        falls = measure.crossings(time, wave, level, "fall")
    except measure.MeasureError as error:
        raise SimulationError(f"no pump pulse: {error}") from error
    rises = rises[rises > after]
    if rises.size == 0:
        raise SimulationError(f"no pump pulse after {after:.4g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise SimulationError("the last pump pulse does not end")
    return float(falls[0] - rises[0])


def on_time(corner, folder, icp, vlock):
    """Mean width of the up and dn pulses in lock, from the last of a few aligned cycles."""
    folder = Path(folder)
    voltages = transistor_loop.analog_operating_point(
        corner, icp, vlock, folder / "operating_point", transistor_loop.analog_subckt(),
        needed=("xpll.nbias", "xpll.dummy"))
    start = {name: value for name, value in voltages.items() if name.startswith(PUMP_NODES)}
    text, stop = on_time_deck(corner, icp, vlock, start)
    run = run_deck(text, folder, "on_time")
    data = read_wrdata(folder / "on_time.txt", ["v(up)", "v(dn)"], tstop=stop)
    after = pump_edges()[-1] - transistor_loop.PERIOD / 4
    widths = [pulse_width(data["time"], data[name], corner.vdd / 2, after) for name in ("v(up)", "v(dn)")]
    return float(np.mean(widths)), widths, run.cpu_s


def pump_noise_circuit(corner, icp, vlock):
    """Bias, pump and amplifier with both switches held on, as deck lines up to .control."""
    vdd = corner.vdd
    lines = [f"* pump output noise, code {icp}", corner.includes(),
             # KLU gives wrong .noise results
             ".options sparse",
             f"vsupply vdd 0 dc {vdd} ac 1",
             f"ven bias_en 0 {vdd}",
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    lines += icp_sources(icp, vdd)
    lines += [pump_subckt(),
              f"xpll {PUMP_PORTS} bias_en icp0 icp1 icp2 icp3 icp4 icp5 vctrl vdd 0 pump",
              f"vhold vctrl 0 {vlock}",
              "hmeter meter 0 vhold 1"]
    return lines


def pump_noise_deck(corner, icp, vlock, devices, start):
    """The current noise into vctrl, its operating point started from `start`, a .nodeset line."""
    lines = pump_noise_circuit(corner, icp, vlock)
    lines += [start,
              ".control",
              f"noise v(meter) vsupply {NOISE_SWEEP} 1",
              "setplot noise1",
              "wrdata pump_noise.txt onoise_spectrum " + " ".join(pump_vectors(devices)),
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PUMP_INSTANCES = (("bias", "xpll.xbias"), ("cp", "xpll.xcp"), ("cp_amp", "xpll.xcp_amp"))


def pump_vectors(devices):
    vectors = []
    for cell, instance in PUMP_INSTANCES:
        for device in devices[cell]:
            vectors.append(noise_vector(instance, device))
            if device[0] == "n":
                vectors.append(noise_vector(instance, device, "1overf"))
    return vectors


def pump_noise(corner, folder, icp, vlock):
    """White and flicker parts of the pump's and the bias's output current noise (A^2/Hz) on OFFSETS_HZ."""
    devices = cell_devices(corner.netlist, [cell for cell, _ in PUMP_INSTANCES])
    point = operating_point.solve(pump_noise_circuit(corner, icp, vlock), Path(folder) / "operating_point",
                                  corner.vdd, bias="xpll.xbias", start=f".nodeset {transistor_loop.ANALOG_NODESETS}")
    run = run_deck(pump_noise_deck(corner, icp, vlock, devices, point.nodeset_line({"xpll.": "xpll."})), folder,
                   "pump_noise")
    names = ["onoise_spectrum"] + pump_vectors(devices)
    frequency, squared = read_noise(Path(folder) / "pump_noise.txt", names)

    def spectrum(name):
        return log_interp(OFFSETS_HZ, frequency, squared[name])

    total = spectrum("onoise_spectrum")
    parts = {}
    for cell, instance in PUMP_INSTANCES:
        whole = sum(spectrum(noise_vector(instance, device)) for device in devices[cell])
        flicker = sum(spectrum(noise_vector(instance, device, "1overf")) for device in devices[cell]
                      if device[0] == "n")
        parts[cell] = (whole, flicker)
    bias_whole, bias_flicker = parts["bias"]
    pump_whole = total - bias_whole
    pump_flicker = parts["cp"][1] + parts["cp_amp"][1]
    if np.any(pump_whole < pump_flicker * (1 - 1e-6)) or np.any(bias_whole < bias_flicker * (1 - 1e-6)):
        raise SimulationError("the pump noise is less than its own flicker part")
    noise = {"pump": (pump_whole - pump_flicker, pump_flicker), "bias": (bias_whole - bias_flicker, bias_flicker)}
    return noise, point.cpu_s + run.cpu_s


def switched(white, flicker, duty):
    """Noise of a current that reaches vctrl only for a share `duty` of each reference period.

    A 0/1 window of that duty passes `duty` of a white noise, folded from every harmonic, and
    duty^2 of a noise far slower than the reference (the window's mean squared).
    """
    return duty * np.maximum(white, 0.0) + duty ** 2 * flicker


def through_pump(current_noise, loop, offsets=OFFSETS_HZ):
    """L(f) at the output of a pump current noise (A^2/Hz), through N H."""
    gain = np.abs(loop.closed_loop(offsets)) ** 2 * loop.n ** 2
    return (2 * np.pi) ** 2 * current_noise / loop.icp ** 2 * gain / 2


# filter resistor

def resistor_phase_noise(loop, temp_c, offsets=OFFSETS_HZ):
    """4kTR of the filter resistor through its divider onto vctrl, the oscillator gain and 1 - H."""
    f = np.asarray(offsets, dtype=float)
    s = 2j * np.pi * f
    kelvin = temp_c + 273.15
    divider = 1 / (1 + loop.c2 / loop.c1 + s * loop.r * loop.c2)
    voltage = 4 * BOLTZMANN * kelvin * loop.r * np.abs(divider) ** 2
    return voltage * (loop.kvco / f) ** 2 * np.abs(loop.error_transfer(f)) ** 2 / 2


# reference path, PFD and divider

def reference_edge_jitter(temp_c):
    """rms timing noise of one PFD comparison, both edges, from the hand estimate above."""
    kelvin = temp_c + 273.15
    per_stage = 2 * LOGIC_GAMMA * BOLTZMANN * kelvin * LOGIC_NODE_F / LOGIC_DRIVE_A ** 2
    return float(np.sqrt(LOGIC_STAGES * per_stage))


def reference_phase_noise(loop, temp_c, offsets=OFFSETS_HZ):
    """White timing noise sampled once a reference period, through N H."""
    sigma = reference_edge_jitter(temp_c)
    level = (2 * np.pi) ** 2 * loop.fref * sigma ** 2
    return level * loop.n ** 2 * np.abs(loop.closed_loop(offsets)) ** 2


# whole budget

def estimate(corner, folder, band, icp, vlock, loop):
    """Output phase noise of every source at this corner, its jitter from 1 to 100 MHz, and a CSV."""
    folder = Path(folder)
    isf, bias, cpu = measure_isf(corner, folder / "ring_kicks", band, vlock)
    if abs(isf.linearity - 1) > LINEARITY_TOLERANCE:
        raise SimulationError(f"a kick of twice the charge moved the phase {isf.linearity:.3f} times as far "
                              "as twice a single kick, so the kicks are not small")
    white, flicker, seconds = ring_noise(corner, folder / "ring_noise", band, vlock, bias)
    cpu += seconds
    ring_white, ring_flicker = ring_phase_noise(isf, white, flicker)

    width, widths, seconds = on_time(corner, folder / "on_time", icp, vlock)
    cpu += seconds
    duty = width * loop.fref
    pump, seconds = pump_noise(corner, folder / "pump_noise", icp, vlock)
    cpu += seconds

    error = np.abs(loop.error_transfer(OFFSETS_HZ)) ** 2
    phase_noise = {"ring": (ring_white + ring_flicker) * error,
                   "pump": through_pump(switched(*pump["pump"], duty), loop),
                   "bias": through_pump(switched(*pump["bias"], duty), loop),
                   "resistor": resistor_phase_noise(loop, corner.temp),
                   "reference": reference_phase_noise(loop, corner.temp)}
    total = sum(phase_noise.values())
    source_jitter = {name: integrated_jitter_ps(OFFSETS_HZ, level) for name, level in phase_noise.items()}
    jitter = integrated_jitter_ps(OFFSETS_HZ, total)

    one_mhz = int(np.argmin(np.abs(OFFSETS_HZ - 1e6)))
    details = {"isf_rms_rad_per_fc": isf.rms() * 1e-15, "isf_mean_rad_per_fc": isf.mean() * 1e-15,
               "kick_linearity": isf.linearity, "edge_fit_residual_fs": isf.residual * 1e15,
               "ring_period_ps": isf.period * 1e12, "kicks": len(kick_plan(0.0)),
               "ring_free_white_1mhz_dbc": float(dbc(ring_white[one_mhz])),
               "ring_free_flicker_1mhz_dbc": float(dbc(ring_flicker[one_mhz])),
               "ring_free_jitter_ps": integrated_jitter_ps(OFFSETS_HZ, ring_white + ring_flicker),
               "pump_on_time_ps": width * 1e12, "up_width_ps": widths[0] * 1e12, "dn_width_ps": widths[1] * 1e12,
               "reference_edge_jitter_fs": reference_edge_jitter(corner.temp) * 1e15}
    path = folder / "phase_noise.csv"
    header = [f"phase noise estimate at {corner.name}, band {band}, pump code {icp}, "
              f"lock voltage {vlock:.4f} V, schematic netlists",
              f"run: {describe_folder(folder)}, {details['kicks']} ring kicks, .noise at {BIAS_POINTS} bias points",
              "flicker from the BSIM-CMG defaults, reference path from a hand estimate"]
    write_csv(path, header, OFFSETS_HZ, phase_noise)
    ring_parts = {"isf": isf, "bias": bias, "white": white, "flicker": flicker,
                  "solved": solved_points(folder / "ring_noise", len(bias))}
    return Budget(OFFSETS_HZ, phase_noise, jitter, source_jitter, cpu, path, details, ring_parts)


def jitter_with_ring_white(budget, loop, scale):
    """Jitter (ps) of a budget whose ring white part is scaled, as by the ratio that a transient-noise run
    of the ring reads against the estimate."""
    if not np.isfinite(scale) or scale <= 0:
        raise measure.MeasureError(f"a scale of {scale} for the ring's white part")
    ring = budget.ring
    white, flicker = ring_phase_noise(ring["isf"], ring["white"], ring["flicker"], budget.offsets_hz)
    error = np.abs(loop.error_transfer(budget.offsets_hz)) ** 2
    others = sum(level for name, level in budget.phase_noise.items() if name != "ring")
    return integrated_jitter_ps(budget.offsets_hz, others + (white * scale + flicker) * error)


def describe_folder(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


# CSV and plot

def write_csv(path, header, offsets, phase_noise):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(phase_noise)
    total = sum(phase_noise.values())
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz"])
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6e}"] + [f"{dbc(phase_noise[name][index]):.3f}" for name in names]
                            + [f"{dbc(total[index]):.3f}"])


def read_csv(path):
    """Header lines, offsets and L(f) in 1/Hz of each column, from a CSV that write_csv made."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no phase noise table at {path}")
    lines = path.read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or rows[0][-1] != "total_dbc_hz":
        raise SimulationError(f"{path} is not a phase noise table")
    names = [column[:-len("_dbc_hz")] for column in rows[0][1:]]
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} has a garbled row: {error}") from error
    if values.ndim != 2 or values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} has rows that do not match its header")
    levels = {name: 10 ** (values[:, index + 1] / 10) for index, name in enumerate(names)}
    return header, values[:, 0], levels


def plot(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    header, offsets, levels = read_csv(csv_path)
    jitter = integrated_jitter_ps(offsets, levels["total"])
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, level in levels.items():
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1.2)
        label = f"{name} ({integrated_jitter_ps(offsets, level):.2f} ps)"
        axes.semilogx(offsets, dbc(level), label=label, **style)
    axes.axvspan(*BAND_HZ, color="0.92", zorder=0)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Phase noise estimate, {jitter:.2f} ps rms from 1 to 100 MHz", fontsize=10)
    caption = ("; ".join(header[:2]) + ". Estimate from simulated sensitivities and device noise, "
               "flicker from the BSIM-CMG defaults, reference path from a hand estimate.")
    figure.text(0.01, 0.01, textwrap.fill(caption, 150), fontsize=6, va="bottom")
    figure.subplots_adjust(bottom=0.24)
    figure.savefig(png_path)
    plt.close(figure)
    return jitter


def main(argv):
    if len(argv) != 4 or argv[1] != "plot":
        print("usage: python3 -m model.noise_budget plot CSV PNG", file=sys.stderr)
        return 2
    try:
        jitter = plot(argv[2], argv[3])
    except SimulationError as error:
        print(f"noise budget plot failed: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {jitter:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
