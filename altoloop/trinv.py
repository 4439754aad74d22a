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


# ----------------------------------------------------------------------------
# Stage as a cell
# ----------------------------------------------------------------------------

LEGAL = "C1 | C2"
BIAS  = (("VB", "vb"), ("VP", "vp"))

# Z's discharge through a pass-gate near threshold takes up to 3.3 ns in the
# loops, so the stage's window settles that much longer than a kit cell's.
SETTLE = 8e-9


def stage_cell(path=None):
    """The stage's pins, function and arc for the characteriser: Y = !A in every
    legal configuration, one side state a topology."""
    path = checked_netlist(path)
    ports = cells.subckt_ports(path, STAGE)
    if tuple(ports) != PORTS:
        raise StageError(f"{path}: subckt {STAGE} has ports {' '.join(ports)}, "
                         f"not {' '.join(PORTS)}")
    inputs = ("A", "C1", "C2")
    states = tuple(state for state, sense in
                   cells.sensitising_states("!A", "A", inputs, LEGAL)
                   if sense == "negative_unate")
    arc = cells.Arc("A", "Y", "negative_unate", states)
    # No layout is drawn yet, so the stage has no area of its own.
    return cells.Cell(STAGE, PORTS, inputs, ("Y",), {"Y": "!A"}, (arc,), 0.0, netlist=path,
                      bias=BIAS, legal=LEGAL, dont_use=True, settle=SETTLE)


# the stage library corner of each row, by the suffix of its corner name
ROW_CORNERS = {
    "na_pg": "pg",
    "nb_pg": "pg",
    "nc_pg": "nc_pg",
    "na_pd": "pd",
    "nb_pd": "pd",
    "nc_pd": "nc_pd",
    "h":     "h",
}
PAIRS = tuple(dict.fromkeys(ROW_CORNERS.values()))
LEVEL_BOUND = 0.1e-3


def library_file(pair):
    """The file name of the stage's library at one bias pair."""
    if pair not in PAIRS:
        raise StageError(f"no bias pair {pair!r}; the pairs are {', '.join(PAIRS)}")
    return f"alto_loop_stage_{pair}.lib"


def row_corners(corners, base):
    """Each stage corner by its row suffix; every row must have one, and every corner a row."""
    found = {}
    for corner in corners:
        suffix = corner.name[len(base) + 1:] if corner.name.startswith(base + "_") else None
        if suffix not in ROW_CORNERS.values():
            raise StageError(f"stage corner {corner.name} is no bias pair of the rows at {base} "
                             f"(suffixes {', '.join(sorted(set(ROW_CORNERS.values())))})")
        found[suffix] = corner
    missing = sorted(set(ROW_CORNERS.values()) - set(found))
    if missing:
        raise StageError(f"no stage corner at {base} for the bias pairs {', '.join(missing)}")
    return found


def check_row_levels(corners, table, base, source="row table"):
    """Refuse a row table whose VB or VP lies more than 0.1 mV from its corner's params."""
    by_suffix = row_corners(corners, base)
    far = []
    for loop, entry in table["loops"].items():
        for row_name, values in entry["rows"].items():
            if row_name not in ROW_CORNERS:
                raise StageError(f"{source}: loop {loop} has a row {row_name!r} with no corner")
            corner = by_suffix[ROW_CORNERS[row_name]]
            for port, param in BIAS:
                level, stated = float(values[param]), corner.param(param)
                if abs(level - stated) > LEVEL_BOUND:
                    far.append(f"loop {loop} row {row_name} {port} {level:.7g} V is "
                               f"{1e3 * abs(level - stated):.3f} mV from {corner.name}'s "
                               f"{param} = {stated:.7g} V")
    if far:
        raise StageError(f"{source}: levels more than {1e3 * LEVEL_BOUND:g} mV from the stage "
                         f"corners, so the locked corners no longer match the rows: "
                         + "; ".join(far))
    return by_suffix


def role(device_name):
    if device_name.upper() in MEASURED:
        return MEASURED[device_name.upper()]
    return "outside"
