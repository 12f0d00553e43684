"""Operating point of the bias and the blocks around it, judged by the bias cell's own figures."""

import re
from dataclasses import dataclass, field

from .mismatch import NOTE
from .spice import FATAL_PATTERNS, SimulationError, run_deck

# A degenerated mirror leaves the node between the rail and its source resistor at 0 V at the start
# of the search, so the first Newton step warns of a singular matrix and gmin stepping then finds the
# point. That warning alone is accepted here, because the point is judged by its figures below.
SOLVE_FATAL = [pattern for pattern in FATAL_PATTERNS if pattern != r"singular matrix"] + [
    r"source stepping failed",
    r"iteration limit",
    r"Transient op",
    r"no convergence",
]


@dataclass(frozen=True)
class Limits:
    """Ranges of the unit current through Rref (A), of nbias above vss and of pbias below vdd (V)."""
    unit_current: tuple
    nbias: tuple
    pbias_drop: tuple


# The judge's ranges, one set for every corner and crossing (ss and ff at 0.665 to 0.735 V, -40 to
# 125 °C, rscale 0.8 to 1.2). There nominal devices give 0.65 to 1.77 µA through Rref, nbias 0.16 to
# 0.26 V and pbias 0.15 to 0.27 V below vdd, and 20 seeds give 0.31 to 2.25 µA, 0.13 to 0.28 V and
# 0.13 to 0.29 V. The upper ends leave room for about 100 mV of source degeneration under the mirrors.
# The disabled bias carries 0.04 to 95 nA with both gates at their rails, and a rail-stuck gate sits
# outside either gate range.
NOMINAL = Limits(unit_current=(0.4e-6, 2.5e-6), nbias=(0.12, 0.45), pbias_drop=(0.12, 0.45))
SEEDS = Limits(unit_current=(0.15e-6, 5e-6), nbias=(0.08, 0.5), pbias_drop=(0.08, 0.5))

CASE_BLOCK = re.compile(r"^CASE (\w+) START$(.*?)^CASE \1 END$", re.MULTILINE | re.DOTALL)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
UNIT_CURRENT = "unit_current"
BRANCH = "#branch"


@dataclass
class Point:
    """One solved operating point: every node voltage and source current that print all gave (currents
    by source name, into its positive node), names in lower case."""
    voltages: dict
    currents: dict
    unit_current: float
    nbias: float
    pbias: float
    vdd: float
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)

    def renamed(self, prefixes=None):
        """The voltages under another deck's instance paths.

        prefixes maps a leading part of a name here to the one it takes there, for example
        {"xpll.xcp.": "xpump.", "xpll.": ""}. The longest matching prefix wins, and a node that none
        matches is left out. Without prefixes every node keeps its name.
        """
        if prefixes is None:
            return dict(self.voltages)
        ordered = sorted(prefixes.items(), key=lambda item: len(item[0]), reverse=True)
        renamed = {}
        for name, value in self.voltages.items():
            for old, new in ordered:
                if name.startswith(old):
                    renamed[new + name[len(old):]] = value
                    break
        return renamed

    def nodeset_line(self, prefixes=None):
        return ".nodeset " + node_list(self.renamed(prefixes))

    def ic_line(self, prefixes=None):
        return ".ic " + node_list(self.renamed(prefixes))


def node_list(voltages):
    if not voltages:
        raise SimulationError("an operating point with no node to start from")
    return " ".join(f"v({name})={value:.9g}" for name, value in voltages.items())


def parent(path):
    """The instance path above a bias instance, with its dot: "xpll." for "xpll.xbias", "" for "xbias"."""
    return path.rsplit(".", 1)[0] + "." if "." in path else ""


def figures(values, bias, vdd, limits, tag="operating point"):
    """Judge one printed point. Returns the Point, or raises when a figure is missing or out of range.

    values holds every name = value line of the point, node voltages and the unit current alike.
    """
    nbias_name = parent(bias) + "nbias"
    pbias_name = parent(bias) + "pbias"
    missing = [name for name in (UNIT_CURRENT, nbias_name, pbias_name) if name not in values]
    if missing:
        raise SimulationError(f"{tag}: no figure for {', '.join(missing)}")
    # Rref's current is read as a magnitude, so the judge does not depend on its node order.
    unit_current = abs(values[UNIT_CURRENT])
    nbias = values[nbias_name]
    pbias = values[pbias_name]
    checks = [("unit current", unit_current, limits.unit_current, 1e6, "uA"),
              (nbias_name, nbias, limits.nbias, 1, "V"),
              (f"vdd - {pbias_name}", vdd - pbias, limits.pbias_drop, 1, "V")]
    for label, value, (low, high), scale, unit in checks:
        if not low <= value <= high:
            raise SimulationError(f"{tag}: {label} is {value * scale:.4g} {unit}, outside "
                                  f"{low * scale:.4g} to {high * scale:.4g} {unit}")
    # Branch currents and the devices' internal nodes (name#di, name#t) go, since .nodeset and .ic
    # cannot address those nodes.
    voltages = {name: value for name, value in values.items()
                if name != UNIT_CURRENT and "#" not in name}
    currents = {name[:-len(BRANCH)]: value for name, value in values.items() if name.endswith(BRANCH)}
    return Point(voltages, currents, unit_current, nbias, pbias, vdd)


def solve_lines(bias):
    """Control lines that solve the point and print every node and the unit current."""
    return ["op", "print all", f"let {UNIT_CURRENT} = @r.{bias}.rref[i]", f"print {UNIT_CURRENT}"]


def solve(circuit, folder, vdd, bias="xbias", start=None, limits=NOMINAL, cases=None, name="operating_point"):
    """Solve the circuit's operating point and judge it.

    circuit: the deck's lines up to .control (title, includes, sources and instances).
    bias: the bias instance's path, whose Rref, nbias and pbias are judged.
    start: a .nodeset line, or {node: volts}, to begin the search from.
    cases: (tag, control lines) or (tag, control lines, limits), each solved in turn in the same deck
    after its lines, such as pump codes and mismatch seeds; without them the circuit is solved as it
    stands. A case without limits of its own is judged by `limits`.
    Returns a Point, or {tag: Point} with cases, each Point carrying the deck's CPU time.
    """
    lines = list(circuit)
    if isinstance(start, dict):
        lines.append(".nodeset " + node_list(start))
    elif start:
        lines.append(start)
    lines.append(".control")
    judges = {}
    for case in cases or [("nominal", [])]:
        tag, control = case[:2]
        judges[tag] = case[2] if len(case) > 2 else limits
        lines += [*control, f"echo CASE {tag} START", *solve_lines(bias), f"echo CASE {tag} END", "destroy all"]
    lines += ["echo DECK-END", ".endc", ".end"]
    run = run_deck("\n".join(lines) + "\n", folder, name, fatal=SOLVE_FATAL)
    points = read_points(run.log, judges, bias, vdd)
    for point in points.values():
        point.cpu_s = run.cpu_s
    return points if cases else points["nominal"]


def read_points(log, judges, bias, vdd):
    """{tag: Point} from a solve deck's log, each judged by its limits in judges {tag: Limits}; a case
    that printed nothing fails."""
    blocks = dict(CASE_BLOCK.findall(NOTE.sub("", log)))
    points = {}
    for tag, limits in judges.items():
        if tag not in blocks:
            raise SimulationError(f"{tag}: the operating point printed nothing")
        values = {key.lower(): float(value) for key, value in VALUE_LINE.findall(blocks[tag])}
        points[tag] = figures(values, bias, vdd, limits, tag)
    return points
