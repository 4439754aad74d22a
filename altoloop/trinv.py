# ----------------------------------------------------------------------------
# trinv.py: the reconfigurable stage, its devices and rows
# ----------------------------------------------------------------------------

import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

from altoloop import cells


class StageError(ValueError):
    pass


STAGE = "alto_loop__trinv_1"
NETLIST = Path("cells") / f"{STAGE}.spice"

PORTS = ("A", "C1", "C2", "VB", "VP", "VGND", "VNB", "VPB", "VPWR", "Y")

# measured devices and their roles
MEASURED = {
    "XPG1": "pass-gate 1",
    "XPG2": "pass-gate 2",
    "XPD":  "pull-down",
}

# B1, the output buffer, whose trip point sets the discharge rate of Z
BUFFER = ("XB1N", "XB1P")


def project_root():
    """The folder that holds cells/, from ALTO_LOOP_ROOT, the working folder or the source tree."""
    places = []
    if os.environ.get("ALTO_LOOP_ROOT"):
        places.append(Path(os.environ["ALTO_LOOP_ROOT"]))
    places += [Path.cwd(), Path(__file__).resolve().parents[1]]
    for place in places:
        if (place / NETLIST).is_file():
            return place
    raise StageError(f"no {NETLIST} under {', '.join(str(p) for p in places)}; run alto-loop "
                     f"from the project's root or set ALTO_LOOP_ROOT")


def netlist_path():
    return project_root() / NETLIST


def checked_netlist(path=None):
    """The stage netlist named, refused by name when it is not a file."""
    path = Path(path) if path else netlist_path()
    if not path.is_file():
        raise StageError(f"stage netlist {path} does not exist")
    return path


def netlist_digest(path=None):
    """SHA-256 of the stage netlist's text, which a row table is calibrated for."""
    return hashlib.sha256(checked_netlist(path).read_bytes()).hexdigest()


# ----------------------------------------------------------------------------
# Topologies and rows
# ----------------------------------------------------------------------------

# C1 and C2 for each topology; a pass-gate is on when its pin is high
TOPOLOGIES = {
    "H":   (1, 1),
    "N-a": (1, 0),
    "N-b": (0, 1),
    "N-c": (1, 1),
}


@dataclass(frozen=True)
class Row:
    """One configuration at one bias pair; level names the bias that calibration sets."""
    name: str
    topology: str
    group: str
    level: str

    @property
    def c1(self):
        return TOPOLOGIES[self.topology][0]

    @property
    def c2(self):
        return TOPOLOGIES[self.topology][1]


# The anchor row keeps its starting levels, and every other N row is
# calibrated to its discharge rate. N-b shares N-a's levels in each group,
# because the two pass-gates are drawn alike.
ROWS = (
    Row("na_pg", "N-a", "pass-gate", "anchor"),
    Row("nb_pg", "N-b", "pass-gate", "na_pg"),
    Row("nc_pg", "N-c", "pass-gate", "vb"),
    Row("na_pd", "N-a", "pull-down", "vp"),
    Row("nb_pd", "N-b", "pull-down", "na_pd"),
    Row("nc_pd", "N-c", "pull-down", "vp"),
    Row("h",     "H",   "homogeneous", "vdd"),
)
ROW_NAMES = tuple(row.name for row in ROWS)

# starting levels of the anchor row and the group's fixed bias (V)
ANCHOR_VB      = 0.9
ANCHOR_VP      = 0.9
PULL_DOWN_VB   = "vdd"
PASS_GATE_VP   = ANCHOR_VP


def row(name):
    for candidate in ROWS:
        if candidate.name == name:
            return candidate
    raise StageError(f"no row {name!r}; rows are {', '.join(ROW_NAMES)}")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def transistors(sizes=None, path=None):
    path = Path(path) if path else netlist_path()
    return cells.subckt_transistors(path.read_text(), STAGE, sizes, str(path))


def role(device_name):
    if device_name.upper() in MEASURED:
        return MEASURED[device_name.upper()]
    return "outside"
