# ----------------------------------------------------------------------------
# thresholds.py: measurement thresholds from a Liberty header
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
from dataclasses import dataclass

EDGES = ("rise", "fall")

PERCENT_ATTRIBUTES = {
    "input_rise":      "input_threshold_pct_rise",
    "input_fall":      "input_threshold_pct_fall",
    "output_rise":     "output_threshold_pct_rise",
    "output_fall":     "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
DERATE_ATTRIBUTE = "slew_derate_from_library"

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_STATEMENT = re.compile(r"\s*(\w+)\b(.*)$")
_SIMPLE_VALUE = re.compile(r"\s*:\s*(.*?)\s*;?\s*$")
_CELL_GROUP = re.compile(r"\s*cell\s*\(")
_STRING = re.compile(r'"[^"]*"')


class ThresholdError(ValueError):
    pass


def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


# ----------------------------------------------------------------------------
# Threshold set
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float

    def __post_init__(self):
        for field in PERCENT_ATTRIBUTES:
            value = getattr(self, field)
            if not (math.isfinite(value) and 0.0 <= value <= 1.0):
                raise ValueError(f"{field} must be a fraction in 0..1, not {value!r}")
        for edge in EDGES:
            if self.slew_lower(edge) >= self.slew_upper(edge):
                raise ValueError(f"slew_lower_{edge} must lie below slew_upper_{edge}")
        if not (math.isfinite(self.slew_derate) and self.slew_derate > 0.0):
            raise ValueError(f"slew_derate must be positive, not {self.slew_derate!r}")

    def input(self, edge):
        return getattr(self, "input_" + _check_edge(edge))

    def output(self, edge):
        return getattr(self, "output_" + _check_edge(edge))

    def slew_lower(self, edge):
        return getattr(self, "slew_lower_" + _check_edge(edge))

    def slew_upper(self, edge):
        return getattr(self, "slew_upper_" + _check_edge(edge))

    def slew_span(self, edge):
        return self.slew_upper(edge) - self.slew_lower(edge)


# ----------------------------------------------------------------------------
# Kit path
# ----------------------------------------------------------------------------

def kit_liberty(corner="tt_025C_1v80"):
    if not re.fullmatch(r"\w+", corner or ""):
        raise ValueError(f"corner must be a plain name such as tt_025C_1v80, not {corner!r}")
    root = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


# ----------------------------------------------------------------------------
# Header reader
# ----------------------------------------------------------------------------

def _strip_comments(line, in_comment):
    kept = []
    position = 0
    while position < len(line):
        if in_comment:
            end = line.find("*/", position)
            if end < 0:
                return "".join(kept), True
            position = end + 2
            in_comment = False
        else:
            start = line.find("/*", position)
            if start < 0:
                kept.append(line[position:])
                break
            kept.append(line[position:start])
            position = start + 2
            in_comment = True
    return "".join(kept), in_comment


def _header_values(path, wanted):
    found = {}
    depth = 0
    in_comment = False

    # The library is read line by line and left at the first cell group,
    # because the kit file runs to megabytes of tables after the header.
    with open(path, encoding="utf-8", errors="replace") as library:
        for number, raw in enumerate(library, 1):
            line, in_comment = _strip_comments(raw, in_comment)
            if _CELL_GROUP.match(line):
                break

            statement = _STATEMENT.match(line)
            if depth == 1 and statement and statement.group(1) in wanted:
                name = statement.group(1)
                simple = _SIMPLE_VALUE.match(statement.group(2))
                text = simple.group(1) if simple else statement.group(2).strip()
                if not (simple and _NUMBER.fullmatch(text)) or not math.isfinite(float(text)):
                    raise ThresholdError(f"{path}: {name}: line {number} value {text!r} is not a number")
                value = float(text)
                if name in found and found[name][0] != value:
                    raise ThresholdError(
                        f"{path}: {name}: given twice with different values "
                        f"({found[name][0]:g} on line {found[name][1]}, {value:g} on line {number})")
                found[name] = (value, number)

            bare = _STRING.sub('""', line)
            depth += bare.count("{") - bare.count("}")

    return {name: value for name, (value, _) in found.items()}


def read_thresholds(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path}: no such Liberty file")

    wanted = set(PERCENT_ATTRIBUTES.values()) | {DERATE_ATTRIBUTE}
    values = _header_values(path, wanted)

    # Checks
    fields = {}
    for field, name in PERCENT_ATTRIBUTES.items():
        if name not in values:
            raise ThresholdError(f"{path}: {name}: missing from the library header")
        if not 0.0 <= values[name] <= 100.0:
            raise ThresholdError(f"{path}: {name}: {values[name]:g} % lies outside 0..100")
        fields[field] = values[name] / 100.0

    if DERATE_ATTRIBUTE not in values:
        raise ThresholdError(f"{path}: {DERATE_ATTRIBUTE}: missing from the library header")
    if values[DERATE_ATTRIBUTE] <= 0.0:
        raise ThresholdError(f"{path}: {DERATE_ATTRIBUTE}: {values[DERATE_ATTRIBUTE]:g} must be positive")
    fields["slew_derate"] = values[DERATE_ATTRIBUTE]

    for edge in EDGES:
        lower = PERCENT_ATTRIBUTES[f"slew_lower_{edge}"]
        upper = PERCENT_ATTRIBUTES[f"slew_upper_{edge}"]
        if values[lower] >= values[upper]:
            raise ThresholdError(
                f"{path}: {lower}: {values[lower]:g} % is not below {upper} {values[upper]:g} %")

    return Thresholds(**fields)
