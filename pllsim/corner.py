"""The corner that signoff hands a command bench, read from its environment."""

import os
import resource
from dataclasses import dataclass
from pathlib import Path

from . import netlist as cell_netlist


class CornerError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    cwire: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    def includes(self, merged=False):
        """The kit models, corner parameters and leaf cells, as deck lines. With merged, the cells come
        with identical parallel transistors merged (pllsim.netlist), for decks that alter no instance."""
        cells = cell_netlist.merged(self.netlist, self.folder) if merged else self.netlist
        return f".include {self.header}\n.include {cells}\n"


def _need(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise CornerError(f"{name} is not set: run this bench through signoff")
    return value


def from_environment():
    header = Path(_need("SIGNOFF_HEADER"))
    netlist = Path(_need("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise CornerError(f"{path} does not exist")
    return Corner(
        name=_need("SIGNOFF_CORNER"),
        process=_need("SIGNOFF_PROCESS"),
        vdd=float(_need("SIGNOFF_VDD")),
        temp=float(_need("SIGNOFF_TEMP")),
        rscale=float(_need("SIGNOFF_RSCALE")),
        cscale=float(_need("SIGNOFF_CSCALE")),
        cwire=float(_need("SIGNOFF_CWIRE")),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        header=header,
        netlist=netlist,
        folder=Path(_need("SIGNOFF_DIR")),
    )


def report(name, value):
    """Print one figure the way signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU time of this bench and the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
