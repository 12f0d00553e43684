"""Threshold offsets from fixed seeds, set on every device of chosen cells and read back from ngspice.

ASAP7 has no mismatch models, so each device instance takes its own Gaussian delvtrand. A bench lists
the devices with paths(), writes alter_lines() into its control block for each seed, and hands the
log to check_readback(), which fails unless every device reported the value drawn for it. A seed's
draws are the same whatever their count, so devices listed first get the same offsets in every bench
that lists them first (the offset bench lists bias, cp and cp_amp first, under xpll.xbias,
xpll.xcp and xpll.xcp_amp).
"""

import os
import re

import numpy as np

from .spice import NOTE, SimulationError

SIGMA_V = 0.010
# names the seeds of a yield run (make yield); CI leaves it unset and every bench keeps its own seeds
SEEDS_VARIABLE = "PLL_SEEDS"


def parse_seeds(text):
    """Seeds from a list such as "1-200" or "3,7,21-40": ascending, each once, each at least 1."""
    seeds = []
    for part in text.split(","):
        part = part.strip()
        try:
            if "-" in part:
                first, last = (int(word) for word in part.split("-"))
                if last < first:
                    raise ValueError
                seeds += range(first, last + 1)
            else:
                seeds.append(int(part))
        except ValueError as error:
            raise SimulationError(f"{SEEDS_VARIABLE}: {part!r} is not a seed or a range of seeds") from error
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds) or seeds != sorted(seeds):
        raise SimulationError(f"{SEEDS_VARIABLE}: {text!r} must name ascending seeds from 1, each once")
    return seeds


def bench_seeds(default):
    """A bench's mismatch seeds: its own, or those that PLL_SEEDS names for a yield run."""
    text = os.environ.get(SEEDS_VARIABLE, "").strip()
    return parse_seeds(text) if text else list(default)


def offsets(seed, count):
    """One threshold offset a device, in volts; seed 0 is the run without mismatch."""
    if seed == 0:
        return np.zeros(count)
    return np.random.default_rng(seed).normal(0.0, SIGMA_V, count)


# device instances

def subcircuits(*texts):
    """Words of each element line, by subcircuit, with continuations joined and quoted values dropped."""
    table = {}
    current = None
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines():
            words = re.sub(r"'[^']*'", "''", line).split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                table[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None:
                table[current].append([word.lower() for word in words])
    return table


def device_paths(table, cell, path):
    """ngspice names of every N device below one instance, in netlist order."""
    if cell not in table:
        raise SimulationError(f"subcircuit {cell} is not defined in the netlists")
    paths = []
    for words in table[cell]:
        name = words[0]
        if name.startswith("x"):
            child = [word for word in words[1:] if "=" not in word][-1]
            paths += device_paths(table, child, path + [name])
        elif name.startswith("n"):
            paths.append("n." + ".".join(path + [name]))
    return paths


def paths(texts, instances):
    """Device paths below each (instance path, cell) pair, for instance "xpll.xcp" and cell "cp"."""
    table = subcircuits(*texts)
    found = []
    for instance, cell in instances:
        found += device_paths(table, cell.lower(), instance.lower().split("."))
    if len(set(found)) != len(found):
        raise SimulationError("a device is listed twice")
    return found


# control lines and read-back

def alter_lines(device_paths, seed):
    """Set the seed's offsets and print them back, as lines of a control block."""
    values = offsets(seed, len(device_paths))
    lines = [f"alter @{path}[delvtrand]={value:.6e}" for path, value in zip(device_paths, values)]
    lines += [f"print @{path}[delvtrand]" for path in device_paths]
    return lines


READBACK = re.compile(r"^@(\S+)\[delvtrand\]\s*=\s*(\S+)", re.MULTILINE)


def check_readback(log, device_paths, seeds):
    """Every device must report the offset drawn for it, seed after seed in the order given."""
    found = READBACK.findall(NOTE.sub("", log))
    if len(found) != len(device_paths) * len(seeds):
        raise SimulationError(f"{len(found)} offsets read back, not {len(device_paths) * len(seeds)}")
    for index, seed in enumerate(seeds):
        block = found[index * len(device_paths):(index + 1) * len(device_paths)]
        for path, value, (name, text) in zip(device_paths, offsets(seed, len(device_paths)), block):
            try:
                number = float(text)
            except ValueError as error:
                raise SimulationError(f"seed {seed}: {name} read back as {text!r}") from error
            if name.lower() != path or not np.isclose(number, value, rtol=1e-5, atol=1e-12):
                raise SimulationError(f"seed {seed}: read back {name} = {text} V where {path} should hold "
                                      f"{value:.6e} V")
