"""Transient-noise run of the free-running ring, the second method beside the impulse-sensitivity estimate."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import noise_budget as budget
from pllsim import measure, ring
from pllsim.spice import SimulationError, deck_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
NOISY_CELLS = ("ffnsd_stage", "band_bank")
FLICKER_REFERENCE_HZ = 1e6
OFFSETS_HZ = (1e6, 3e6, 10e6)


class NoiseRunError(SimulationError):
    """A transient-noise run or its analysis that cannot give a result."""


# devices and nets

@dataclass
class Device:
    path: str
    cell: str
    instance: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    terminals: dict = field(default_factory=dict)


def subckt_bodies(text, cells):
    """Ports and body lines of the named subcircuits of a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower() if words[1].lower() in cells else None
            if current:
                found[current] = ([word.lower() for word in words[2:]], [])
        elif head.startswith(".ends"):
            current = None
        elif current and not head.startswith("*"):
            found[current][1].append(line)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise NoiseRunError(f"the cell netlist has no {', '.join(missing)}")
    return found


def ring_instances():
    """Instance name, connections and cell of every stage and bank in the ring, and the ring's ports."""
    text = (ROOT / "spice" / "ring.spice").read_text()
    ports = None
    instances = []
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == "ring":
            ports = words[2:]
        elif words[0].startswith("x") and words[-1] in NOISY_CELLS:
            instances.append((words[0], words[1:-1], words[-1]))
    if ports is None or len(instances) != 14:
        raise NoiseRunError("spice/ring.spice does not hold the ring of seven stages and seven banks")
    return ports, instances


RING_CONNECTIONS = ("vctrl", "band0", "band1", "band2", "band3", "band4", "tap_div", "tap_out", "vdd", "0")


def ring_devices(netlist_text):
    """Every MOS device of the stages and banks, with its terminals as nets of the testbench."""
    bodies = subckt_bodies(netlist_text, NOISY_CELLS)
    ring_ports, instances = ring_instances()
    outer = dict(zip(ring_ports, RING_CONNECTIONS))
    devices = []
    for instance, connections, cell in instances:
        ports, body = bodies[cell]
        if len(ports) != len(connections):
            raise NoiseRunError(f"{instance} connects {len(connections)} nets to the {len(ports)} ports of {cell}")
        local = {}
        for port, net in zip(ports, connections):
            local[port] = outer.get(net, f"xring.{net}")

        def resolve(node):
            node = node.lower()
            if node in local:
                return local[node]
            return "0" if node in ("0", "gnd") else f"xring.{instance}.{node}"

        for line in body:
            words = line.split()
            if words[0][0].lower() != "n":
                continue
            name = words[0].lower()
            drain, gate, source, bulk = (resolve(node) for node in words[1:5])
            local_names = dict(zip(("drain", "gate", "source", "bulk"), (node.lower() for node in words[1:5])))
            devices.append(Device(f"xring.{instance}.{name}", cell, instance, name, drain, gate, source, bulk,
                                  " ".join(words[5:]), local_names))
    if not devices:
        raise NoiseRunError("the ring holds no MOS device")
    return devices


# per-run copy of the ring

def noisy_ring(netlist_text, devices, sources):
    """Stage and bank subcircuits of one instance each, with a drain sense source on every device.

    `sources` maps a device path to the deck lines of its noise (local node names), or holds none for a
    copy that only senses. Every instance gets its own copy, so that no two share a noise sequence.
    """
    bodies = subckt_bodies(netlist_text, NOISY_CELLS)
    ring_ports, instances = ring_instances()
    names = {device.path: device for device in devices}
    lines = []
    for instance, connections, cell in instances:
        ports, body = bodies[cell]
        lines.append(f".subckt {cell}_{instance} {' '.join(ports)}")
        for line in body:
            words = line.split()
            if words[0][0].lower() != "n":
                lines.append(line)
                continue
            name = words[0].lower()
            path = f"xring.{instance}.{name}"
            if path not in names:
                raise NoiseRunError(f"{path} is not among the ring's devices")
            lines.append(" ".join([words[0], f"sense_{name}"] + words[2:]))
            lines.append(f"vsense_{name} {words[1]} sense_{name} 0")
            lines += sources.get(path, [])
        lines.append(f".ends {cell}_{instance}")
    lines.append(f".subckt ring_noisy {' '.join(ring_ports)}")
    for instance, connections, cell in instances:
        lines.append(f"{instance} {' '.join(connections)} {cell}_{instance}")
    lines.append(".ends ring_noisy")
    return "\n".join(lines) + "\n"


# device bias and noise at the cycle's points

# The white level needs only the two points of the budget's sweep on either side of F0, and the
# flicker level and its slope only 100 kHz and 1 MHz, so the device noise runs those four points of
# it in two sweeps. Each sweep writes every vector of its plot, because naming 3024 of them to wrdata
# took longer than the noise analysis.
WHITE_SWEEP = f"dec 5 {10 ** 9.6:.9e} {10 ** 9.8:.9e}"
FLICKER_SWEEP = f"dec 1 {FLICKER_REFERENCE_HZ / 10:g} {FLICKER_REFERENCE_HZ:g}"


def device_noise_deck(corner, devices, voltages):
    """Every device alone at every point, its terminals forced, and one meter chain through all drains."""
    lines = ["* own noise of each ring device at the cycle's points", corner.includes(),
             # KLU gives wrong .noise results
             ".options sparse",
             "vinput input 0 dc 0 ac 1",
             "rinput input 0 1k"]
    count = 0
    for point in range(voltages.shape[0]):
        for index, device in enumerate(devices):
            tag = f"{point}_{index}"
            drain, gate, source, bulk = voltages[point, index]
            lines += [f"vdrain_{tag} drain_{tag} 0 {drain:.6f}", f"vgate_{tag} gate_{tag} 0 {gate:.6f}",
                      f"vsource_{tag} source_{tag} 0 {source:.6f}", f"vbulk_{tag} bulk_{tag} 0 {bulk:.6f}",
                      f"n{tag} drain_{tag} gate_{tag} source_{tag} bulk_{tag} {device.model}",
                      f"hmeter_{tag} meter_{count + 1} meter_{count} vdrain_{tag} 1"]
            count += 1
    lines += ["vground meter_0 0 0", ".control"]
    for kind, sweep in (("flicker", FLICKER_SWEEP), ("white", WHITE_SWEEP)):
        lines += [f"noise v(meter_{count}) vinput {sweep} 1", "setplot noise1", f"wrdata device_{kind}.txt all",
                  "destroy all"]
    lines += ["echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_noise(corner, folder, devices, voltages):
    """White level at F0 and flicker level times frequency at FLICKER_REFERENCE_HZ, in A^2/Hz and A^2."""
    run = run_deck(device_noise_deck(corner, devices, voltages), folder, "device_noise")
    points, count = voltages.shape[0], len(devices)
    parts = [f"onoise_n{point}_{index}_1overf" for point in range(points) for index in range(count)]
    wholes = [f"onoise_n{point}_{index}" for point in range(points) for index in range(count)]
    low_frequency, low = budget.read_noise(Path(folder) / "device_flicker.txt", parts)
    high_frequency, high = budget.read_noise(Path(folder) / "device_white.txt", wholes + parts)
    white = np.zeros((points, count))
    flicker = np.zeros((points, count))
    slope = np.zeros((points, count))
    for point in range(points):
        for index in range(count):
            total = high[f"onoise_n{point}_{index}"]
            part = high[f"onoise_n{point}_{index}_1overf"]
            white[point, index] = (budget.log_interp(budget.F0, high_frequency, total)
                                   - budget.log_interp(budget.F0, high_frequency, part))
            below, at = budget.log_interp(np.array([FLICKER_REFERENCE_HZ / 10, FLICKER_REFERENCE_HZ]),
                                          low_frequency, low[f"onoise_n{point}_{index}_1overf"])
            flicker[point, index] = at * FLICKER_REFERENCE_HZ
            slope[point, index] = np.log10(at / below) if below > 0 and at > 0 else np.nan
    return white, flicker, slope, run.cpu_s


# noise sequences and sources

WHITE_STEP = 1e-12
FLICKER_STEP = 100e-12
TRAN_STEP = 1e-12
SETTLE_CYCLES = 10


def flicker_sequence(seed, count, step):
    """A seeded sequence of `count` samples whose one-sided density is 1/f from 1/(count step) upwards.

    It is white noise shaped in frequency, so it repeats after count samples and has no part below
    the lowest bin.
    """
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros(frequency.size)
    shape[1:] = np.sqrt(1 / frequency[1:] / (2 * step))
    return np.fft.irfft(spectrum * shape, count)


def sequence_lines(name, node, values, step, folder):
    """An XSPICE file source that plays a sequence, interpolated linearly between samples.

    A pwl() or trrandom source puts a breakpoint at every sample, and the steps that ngspice cuts after
    each one made the run four times as long. The file source sets none.
    """
    path = Path(folder) / f"{name}.txt"
    times = np.arange(len(values)) * step
    # the text of np.savetxt(fmt="%.6e"), formatted in one operation for a third of its time
    pairs = np.column_stack([times, values]).ravel().tolist()
    path.write_text(("%.6e %.6e\n" * len(values)) % tuple(pairs))
    return [f"a{name} %v([{node}]) {name}_file",
            f".model {name}_file filesource (file=\"{path}\" amploffset=[0] amplscale=[1] timeoffset=0 "
            "timescale=1 timerelative=false amplstep=false)"]


# Knots of each device's noise against its gate drive and its drain-source voltage (V)
GATE_KNOTS = np.round(np.arange(0.0, 0.751, 0.05), 3)
DRAIN_KNOTS = np.array([0.0, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75])
SMOOTHING = 0.03
# points below this share of a device's largest level barely count in its fit
FIT_FLOOR = 1e-3


def is_pmos(model):
    return model.split()[0].lower().startswith("pmos")


def bias_of(model, voltages):
    """Gate drive and drain-source magnitude of a device, its source taken as the terminal nearer its rail."""
    voltages = np.asarray(voltages, dtype=float)
    drain, gate, source = voltages[..., 0], voltages[..., 1], voltages[..., 2]
    if is_pmos(model):
        return np.maximum(drain, source) - gate, np.abs(drain - source)
    return gate - np.minimum(drain, source), np.abs(drain - source)


def hat_weights(values, knots):
    """Linear interpolation weights of each value on the knots, the values clamped to their range."""
    values = np.clip(np.asarray(values, dtype=float), knots[0], knots[-1])
    weights = np.zeros((values.size, knots.size))
    upper = np.clip(np.searchsorted(knots, values, side="right"), 1, knots.size - 1)
    share = (values - knots[upper - 1]) / (knots[upper] - knots[upper - 1])
    weights[np.arange(values.size), upper - 1] = 1 - share
    weights[np.arange(values.size), upper] = share
    return weights


@dataclass
class LevelFit:
    """A noise level (A^2/Hz, or A^2 for flicker times frequency) as exp(gate(drive) + drain(spread)).

    Both voltages are held inside the ranges that the device's own points span, and the level at the
    largest of its points times CEILING, because the two parts fitted along one path through the
    cycle say nothing reliable away from it.
    """
    gate: np.ndarray
    drain: np.ndarray
    drive_range: tuple
    spread_range: tuple
    ceiling: float

    def __call__(self, drive, spread):
        drive = np.clip(np.ravel(drive), *self.drive_range)
        spread = np.clip(np.ravel(spread), *self.spread_range)
        logs = hat_weights(drive, GATE_KNOTS) @ self.gate + hat_weights(spread, DRAIN_KNOTS) @ self.drain
        return np.exp(np.minimum(logs, self.ceiling)).reshape(np.shape(drive) if np.ndim(drive) else ())

    def expression(self, drive, spread, scale=1.0):
        """The log of the level times `scale`, as a B-source expression of the two voltage expressions."""
        drive = f"max(min({drive}, {self.drive_range[1]:.5f}), {self.drive_range[0]:.5f})"
        spread = f"max(min({spread}, {self.spread_range[1]:.6f}), {self.spread_range[0]:.6f})"
        offset = np.log(scale)
        gate = ", ".join(f"{x:g}, {y + offset:.5f}" for x, y in zip(GATE_KNOTS, self.gate))
        drain = ", ".join(f"{x:g}, {y:.5f}" for x, y in zip(DRAIN_KNOTS, self.drain))
        return f"min(pwl({drive}, {gate}) + pwl({spread}, {drain}), {self.ceiling + offset:.5f})"


CEILING = 1.5


def fit_level(drive, spread, level):
    """A LevelFit through one device's levels at the cycle's points, least squares in the log.

    Each point is weighted by the root of its share of the largest level, so the points where the
    device is quiet move the fit little. A penalty on the second difference of both parts fills the
    knots that no point reaches, and a small one on the drain part fixes the constant between them.
    """
    level = np.asarray(level, dtype=float)
    if level.size < 3 or np.any(~np.isfinite(level)) or np.all(level <= 0):
        raise NoiseRunError("a device has no positive noise levels to fit")
    peak = level.max()
    kept = np.maximum(level, peak * FIT_FLOOR * 1e-3)
    weight = np.sqrt(np.maximum(kept / peak, FIT_FLOOR))
    design = np.hstack([hat_weights(drive, GATE_KNOTS), hat_weights(spread, DRAIN_KNOTS)])
    rows = [design * weight[:, None]]
    target = [np.log(kept) * weight]
    for offset, knots in ((0, GATE_KNOTS), (GATE_KNOTS.size, DRAIN_KNOTS)):
        for index in range(1, knots.size - 1):
            row = np.zeros(design.shape[1])
            row[offset + index - 1:offset + index + 2] = np.array([1.0, -2.0, 1.0]) * SMOOTHING
            rows.append(row[None, :])
            target.append(np.zeros(1))
    pin = np.zeros(design.shape[1])
    pin[GATE_KNOTS.size:] = 1e-3
    rows.append(pin[None, :])
    target.append(np.zeros(1))
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(target), rcond=None)
    drive = np.asarray(drive, dtype=float)
    spread = np.asarray(spread, dtype=float)
    return LevelFit(solution[:GATE_KNOTS.size], solution[GATE_KNOTS.size:],
                    (float(drive.min()), float(drive.max())), (float(spread.min()), float(spread.max())),
                    float(np.log(peak * CEILING)))


def device_fits(devices, voltages, white, flicker, share=0.05):
    """White and flicker fits of every device, by path, and the worst error of each kind.

    The worst error is taken over the devices whose largest level is at least `share` of the largest
    of all, and over their points at least `share` of their own largest.
    """
    fits = {}
    worst = {"white": (0.0, ""), "flicker": (0.0, "")}
    for index, device in enumerate(devices):
        drive, spread = bias_of(device.model, voltages[:, index])
        pair = []
        for kind, levels in (("white", white), ("flicker", flicker)):
            level = levels[:, index]
            if level.max() <= 0:
                pair.append(None)
                continue
            fit = fit_level(drive, spread, level)
            pair.append(fit)
            if level.max() >= share * levels.max():
                error = fit_error(fit, drive, spread, level, share)
                if error > worst[kind][0]:
                    worst[kind] = (error, device.path)
        if pair[0] is None:
            raise NoiseRunError(f"{device.path} has no white noise at any point")
        fits[device.path] = tuple(pair)
    return fits, worst


def fit_error(fit, drive, spread, level, share=0.05):
    """Largest |fit / level - 1| over the points whose level is at least `share` of the largest."""
    level = np.asarray(level, dtype=float)
    counted = level >= share * level.max()
    return float(np.max(np.abs(fit(drive[counted], spread[counted]) / level[counted] - 1)))


def source_lines(device, white_fit, flicker_fit, white, flicker, folder, held=None, current=True):
    """Deck lines of one device's noise inside its own subcircuit copy, with local node names.

    `white` is a unit Gaussian sequence at WHITE_STEP, scaled so that its density is the fit's at the
    present bias, and `flicker` a 1/f sequence at FLICKER_STEP scaled from the flicker fit. `held` maps
    the testbench nets that ideal sources hold (rails, control, band) to their values, which go into
    the expression as numbers. Without `current` only the sequences' file sources are placed.
    """
    name = device.name
    tag = f"{device.instance}_{name}"
    held = held or {}
    drain, gate, source = (held[net] if net in held else f"v({device.terminals[key]})"
                           for key, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source)))
    if is_pmos(device.model):
        drive, spread = f"max({drain}, {source})-{gate}", f"abs({drain}-{source})"
    else:
        drive, spread = f"{gate}-min({drain}, {source})", f"abs({drain}-{source})"
    lines = sequence_lines(f"white_{tag}", f"white_{name}", white, WHITE_STEP, folder)
    expression = f"exp(0.5*({white_fit.expression(drive, spread, 1 / (2 * WHITE_STEP))}))*v(white_{name})"
    if flicker is not None and flicker_fit is not None:
        lines += sequence_lines(f"flicker_{tag}", f"flicker_{name}", flicker, FLICKER_STEP, folder)
        expression += f" + exp(0.5*({flicker_fit.expression(drive, spread)}))*v(flicker_{name})"
    if current:
        lines.append(f"bnoise_{name} {device.terminals['drain']} {device.terminals['source']} i = {expression}")
    return lines


def held_nets(corner, band, vlock):
    """Values of the nets that transient_deck holds with ideal sources, as that deck prints them."""
    held = {"0": "0", "vdd": f"{corner.vdd}", "vctrl": f"{vlock}"}
    held.update({f"band{bit}": f"{((band >> bit) & 1) * corner.vdd}" for bit in range(5)})
    return held


def transient_deck(corner, band, vlock, cells_text, cycles, seed, node):
    """The loaded ring of the kick run, free running with noise on every stage and bank device."""
    vdd = corner.vdd
    _, stop = deck_time((SETTLE_CYCLES + cycles + 2) * budget.PERIOD)
    lines = [f"* ring transient noise, band {band}, seed {seed}", corner.includes(),
             f".include {ROOT}/spice/ring.spice",
             cells_text,
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             f"vcontrol vctrl 0 {vlock}"]
    lines += budget.band_sources(band, vdd)
    lines += ["xring vctrl band0 band1 band2 band3 band4 tap_div tap_out vdd 0 ring_noisy",
              *ring.tap_loads(),
              f".ic {ring.initial_pattern(vdd, -ring.INTENDED_LAG)}",
              ".control",
              f"tran {TRAN_STEP} {deck_time(stop)[0]} 0 {TRAN_STEP} uic",
              f"wrdata edges.txt v({node})",
              "echo DECK-END", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run_transient(corner, folder, band, vlock, netlist_text, devices, fits, cycles, seed, white=True,
                  flicker=False):
    """Rising edge times of the first ring node, and the run's CPU seconds.

    Without white or flicker, the white sequences stay in the deck at zero size, so a floor run takes
    the same time points as a noisy one, and the current sources, which would be zero, are left out.
    They cost half of the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    length = (SETTLE_CYCLES + cycles + 4) * budget.PERIOD
    flicker_count = int(2 ** np.ceil(np.log2(length / FLICKER_STEP + 2)))
    white_count = int(np.ceil(length / WHITE_STEP)) + 2
    sources = {}
    held = held_nets(corner, band, vlock)
    for index, device in enumerate(devices):
        generator = np.random.default_rng((seed, index))
        sequence = generator.standard_normal(white_count) * (1.0 if white else 0.0)
        slow = flicker_sequence((seed, index, 1), flicker_count, FLICKER_STEP) if flicker else None
        sources[device.path] = source_lines(device, *fits[device.path], sequence, slow, folder, held,
                                            current=white or flicker)
    cells_text = noisy_ring(netlist_text, devices, sources)
    node = ring.ring_nodes("")[0]
    text, stop = transient_deck(corner, band, vlock, cells_text, cycles, seed, node)
    try:
        run = run_deck(text, folder, "transient")
    finally:
        for path in list(folder.glob("white_*.txt")) + list(folder.glob("flicker_*.txt")):
            path.unlink()
    data = read_wrdata(folder / "edges.txt", [f"v({node})"], tstop=stop)
    settled = data["time"] >= SETTLE_CYCLES * budget.PERIOD
    try:
        edges = measure.crossings(data["time"][settled], data[f"v({node})"][settled], corner.vdd / 2, "rise")
    except measure.MeasureError as error:
        raise NoiseRunError(f"the ring does not run in {folder}: {error}") from error
    if edges.size < cycles:
        raise NoiseRunError(f"{edges.size} rising edges in {folder}, fewer than the {cycles} cycles asked for")
    return edges[:cycles + 1], run.cpu_s


# edges to phase noise

# The divider loads the first node differently on alternate cycles, so single periods alternate by
# some 35 fs in a noiseless run. Jitter is read across two cycles, which the divider repeats.
SPAN = 2

def checked_edges(edges, minimum=8):
    """Edge times as an increasing array with no missing or doubled cycle."""
    try:
        times = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseRunError(f"edge times are not numbers: {error}") from error
    if times.ndim != 1 or times.size < minimum:
        raise NoiseRunError(f"{times.size} edge times, fewer than {minimum}")
    if not np.all(np.isfinite(times)):
        raise NoiseRunError("edge times hold values that are not finite")
    periods = np.diff(times)
    if np.any(periods <= 0):
        raise NoiseRunError("edge times are not increasing")
    middle = np.median(periods)
    if np.any(np.abs(periods / middle - 1) > 0.25):
        raise NoiseRunError("a period differs from the median by more than a quarter, so an edge is missing "
                            "or doubled")
    return times


def interval_variance(edges, lags):
    """Variance of the time across each lag in cycles, about its own mean (s^2)."""
    times = checked_edges(edges)
    values = []
    for lag in lags:
        if lag < 1 or lag > times.size // 4:
            raise NoiseRunError(f"a lag of {lag} cycles does not fit a record of {times.size} edges")
        values.append(float(np.var(times[lag:] - times[:-lag], ddof=1)))
    return np.array(values)


def white_variance(level, delays):
    """Accumulated timing variance of white FM of diffusion `level` (s) over the delays (s^2)."""
    return level * np.asarray(delays, dtype=float)


def flicker_variance(coefficient, f0, delays, low, high):
    """Accumulated timing variance of flicker FM, L(f) = coefficient / f^3, from sources of 1/f bins.

    The sources hold their noise in bins `low` apart from `low` up to `high` (Hz) and nothing
    between or outside them, so this sums the bins rather than integrating. The timing error's
    one-sided density is 2 L / (2 pi f0)^2, and a delay tau passes 4 sin^2(pi f tau) of it.
    """
    frequency = np.arange(1, int(round(high / low)) + 1) * low
    density = 2 * coefficient / frequency ** 3 / (2 * np.pi * f0) ** 2
    values = [float(np.sum(density * 4 * np.sin(np.pi * frequency * delay) ** 2) * low)
              for delay in np.asarray(delays, dtype=float)]
    return np.array(values)


def fit_shares(measured, white_shape, flicker_shape):
    """Least-squares factors (a, b) of measured = a white_shape + b flicker_shape, each lag weighted by 1/measured."""
    measured = np.asarray(measured, dtype=float)
    design = np.column_stack([white_shape, flicker_shape]) / measured[:, None]
    solution, *_ = np.linalg.lstsq(design, np.ones(measured.size), rcond=None)
    return float(solution[0]), float(solution[1])


def interval_jitter(edges, span=SPAN):
    """Mean period and the variance of the time across `span` cycles (s, s^2)."""
    times = checked_edges(edges, minimum=max(8, span + 3))
    intervals = times[span:] - times[:-span]
    return float(np.mean(intervals) / span), float(np.var(intervals, ddof=1))


def white_fm_level(period, variance, floor_variance=0.0, span=SPAN):
    """Diffusion c (s) of a white-FM timing error, from the jitter across `span` cycles less the solver's own."""
    if period <= 0:
        raise NoiseRunError("the period must be positive")
    if variance <= floor_variance:
        raise NoiseRunError(f"the interval variance {variance:.3e} s^2 does not exceed the floor "
                            f"{floor_variance:.3e} s^2")
    return (variance - floor_variance) / (span * period)


def white_fm_phase_noise(level, f0, offsets):
    """L(f) in 1/Hz of white FM whose timing error spreads as level times the delay: f0^2 c / f^2."""
    offsets = np.asarray(offsets, dtype=float)
    return f0 ** 2 * level / offsets ** 2


def timing_error(edges):
    """Each edge's time less a straight line fitted through all of them (s), and the fitted period."""
    times = checked_edges(edges)
    count = np.arange(times.size)
    slope, intercept = np.polyfit(count, times, 1)
    return times - (intercept + slope * count), float(slope)


def phase_periodogram(edge_sets, f0):
    """One-sided L(f) (1/Hz) of the phase, averaged over records of equal length, with a Hann window.

    Each record's straight line is taken out first, so the lowest two bins are not used.
    """
    spectra = []
    length = None
    period = None
    for edges in edge_sets:
        error, slope = timing_error(edges)
        if length is None:
            length, period = error.size, slope
        elif error.size != length:
            raise NoiseRunError("the records to average differ in length")
        window = np.hanning(length)
        phase = 2 * np.pi * f0 * error * window
        spectrum = np.abs(np.fft.rfft(phase)) ** 2 * 2 * period / np.sum(window ** 2)
        spectra.append(spectrum)
    if not spectra:
        raise NoiseRunError("no record to take a periodogram of")
    frequency = np.fft.rfftfreq(length, period)
    return frequency[2:], np.mean(spectra, axis=0)[2:] / 2


def band_average(frequency, density, offset, share=0.3):
    """Mean of density times f^2 over the bins within `share` of the offset, returned at the offset."""
    inside = np.abs(frequency / offset - 1) <= share
    if np.count_nonzero(inside) < 2:
        raise NoiseRunError(f"the record holds fewer than two bins near {offset:g} Hz")
    return float(np.mean(density[inside] * frequency[inside] ** 2) / offset ** 2), int(np.count_nonzero(inside))


def noise_ratio(transient_white, estimate_white):
    """Mean over the offsets of the transient's white L(f) against the estimate's."""
    transient_white = np.asarray(transient_white, dtype=float)
    estimate_white = np.asarray(estimate_white, dtype=float)
    if transient_white.shape != estimate_white.shape or transient_white.size == 0:
        raise NoiseRunError("the two methods give phase noise at different offsets")
    if np.any(~np.isfinite(transient_white)) or np.any(~np.isfinite(estimate_white)) \
            or np.any(estimate_white <= 0) or np.any(transient_white <= 0):
        raise NoiseRunError("phase noise must be positive and finite")
    return float(np.mean(transient_white / estimate_white))


# the two runs

SHORT_CYCLES = 200
SHORT_SEED = 1
LONG_CYCLES = 2000
LONG_SEEDS = (11, 12, 13, 14)
FLOOR_CYCLES = 100
SHORT_FLOOR_CYCLES = 30


@dataclass
class Record:
    edges: np.ndarray
    cpu_s: float
    seed: int
    white: bool
    flicker: bool


def white_phase_noise(records, floor, offsets=OFFSETS_HZ):
    """White L(f) at the offsets from the jitter of white-only records, less the floor's.

    Returns L, the diffusion c (s), the frequency, the records' interval variance and the floor's.
    """
    if not records:
        raise NoiseRunError("no white-only record")
    sums, counts, periods = 0.0, 0, []
    for record in records:
        period, variance = interval_jitter(record.edges)
        weight = record.edges.size - SPAN - 1
        sums += variance * weight
        counts += weight
        periods.append(period)
    variance = sums / counts
    period = float(np.mean(periods))
    floor_variance = interval_jitter(floor.edges)[1] if floor is not None else 0.0
    level = white_fm_level(period, variance, floor_variance)
    return white_fm_phase_noise(level, 1 / period, offsets), level, 1 / period, variance, floor_variance


def terminal_voltages(devices, solved):
    """Terminal voltages (points x devices x 4) from solved operating points [{node: volts}]."""
    voltages = np.zeros((len(solved), len(devices), 4))
    for point, values in enumerate(solved):
        level = {"0": 0.0, **values}
        try:
            for index, device in enumerate(devices):
                voltages[point, index] = [level[net] for net in (device.drain, device.gate, device.source,
                                                                 device.bulk)]
        except KeyError as error:
            raise NoiseRunError(f"operating point {point} of the ring has no node {error}") from error
    return voltages


def prepare(corner, folder, solved):
    """The ring's devices, their noise fits along the cycle, the fits' worst errors and the CPU time.

    solved: the operating points of the bare ring at the bias points, as the estimate's ring noise run
    wrote them (model.noise_budget.solved_points).
    """
    folder = Path(folder)
    try:
        netlist_text = Path(corner.netlist).read_text()
    except OSError as error:
        raise NoiseRunError(f"cannot read the cell netlist {corner.netlist}: {error}") from error
    devices = ring_devices(netlist_text)
    voltages = terminal_voltages(devices, solved)
    white, flicker, slope, cpu = device_noise(corner, folder / "device_noise", devices, voltages)
    counted = flicker >= 0.05 * flicker.max()
    if np.any(np.abs(slope[counted] + 1) > 0.05):
        raise NoiseRunError("a device's flicker does not fall as 1/f near the reference frequency")
    fits, worst = device_fits(devices, voltages, white, flicker)
    return netlist_text, devices, fits, worst, cpu


def record(corner, folder, band, vlock, netlist_text, devices, fits, cycles, seed, white, flicker):
    edges, cpu = run_transient(corner, folder, band, vlock, netlist_text, devices, fits, cycles, seed,
                               white=white, flicker=flicker)
    np.save(Path(folder) / "edges.npy", edges)
    return Record(edges, cpu, seed, white, flicker)


def estimate_parts(isf, white, flicker, offsets=OFFSETS_HZ):
    """The impulse-sensitivity estimate's white and flicker L(f) of the free-running ring at the offsets."""
    white_part, flicker_part = budget.ring_phase_noise(isf, white, flicker)
    return (budget.log_interp(np.asarray(offsets, dtype=float), budget.OFFSETS_HZ, white_part),
            budget.log_interp(np.asarray(offsets, dtype=float), budget.OFFSETS_HZ, flicker_part))


@dataclass
class ShortResult:
    ratio: float
    transient_white: np.ndarray
    estimate_white: np.ndarray
    floor_fs: float
    jitter_fs: float
    worst_white_fit: float
    cpu_s: float


def short_run(corner, folder, band, vlock, solved, estimate_white):
    """White noise alone for SHORT_CYCLES at one seed, and its L(f) against the estimate's white part."""
    folder = Path(folder)
    netlist_text, devices, fits, worst, cpu = prepare(corner, folder, solved)
    floor = record(corner, folder / "floor", band, vlock, netlist_text, devices, fits, SHORT_FLOOR_CYCLES, SHORT_SEED,
                   white=False, flicker=False)
    noisy = record(corner, folder / "white", band, vlock, netlist_text, devices, fits, SHORT_CYCLES, SHORT_SEED,
                   white=True, flicker=False)
    cpu += floor.cpu_s + noisy.cpu_s
    level, _, _, variance, floor_variance = white_phase_noise([noisy], floor)
    ratio = noise_ratio(level, estimate_white)
    return ShortResult(ratio, level, np.asarray(estimate_white), np.sqrt(floor_variance / SPAN) * 1e15,
                       np.sqrt(variance / SPAN) * 1e15, worst["white"][0], cpu)
