# ----------------------------------------------------------------------------
# test_table.py: NLDM lookup against hand-computed values and OpenSTA
# ----------------------------------------------------------------------------

import importlib.resources
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from altoloop.table import Table, TableError

CASES = Path(__file__).parent / "cases"

SLEW = (0.1, 0.2, 0.4)
LOAD = (1.0, 2.0, 4.0, 8.0)
GRID = ((1.0, 1.5, 2.3, 3.9),
        (1.2, 1.8, 2.9, 4.6),
        (1.7, 2.4, 3.8, 6.1))

SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")
LOAD_SLEW = ("total_output_net_capacitance", "input_net_transition")


@pytest.fixture
def table():
    return Table(SLEW, LOAD, values=GRID, variables=SLEW_LOAD)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_grid_points(table):
    for row, slew in enumerate(SLEW):
        for col, load in enumerate(LOAD):
            assert table.lookup(slew, load) == GRID[row][col]


def test_grid_is_not_one_bilinear_patch(table):
    # Bilinear through the four corners at (0.2, 2.0): dx1 = 1/3, dx2 = 1/7.
    corners = ((2 / 3) * (6 / 7) * 1.0 + (1 / 3) * (6 / 7) * 1.7
               + (1 / 3) * (1 / 7) * 6.1 + (2 / 3) * (1 / 7) * 3.9)
    assert abs(corners - table.lookup(0.2, 2.0)) > 0.05


@pytest.mark.parametrize("x1, x2, expected", [
    (0.15,  2.0, 1.5 + 0.5 * (1.8 - 1.5)),
    (0.4,   3.0, 2.4 + 0.5 * (3.8 - 2.4)),
    (0.125, 1.5, 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 1.2
                 + 0.25 * 0.5 * 1.8 + 0.75 * 0.5 * 1.5),
    (0.35,  5.0, 0.25 * 0.75 * 2.9 + 0.75 * 0.75 * 3.8
                 + 0.75 * 0.25 * 6.1 + 0.25 * 0.25 * 4.6),
], ids=["axis1", "axis2", "both", "last-interval"])
def test_off_grid(table, x1, x2, expected):
    assert table.lookup(x1, x2) == pytest.approx(expected, rel=1e-12)


# Each end extrapolates along its own end interval (weight below 0 or above 1).
@pytest.mark.parametrize("x1, x2, expected", [
    (0.05,  1.0, 1.5 * 1.0 - 0.5 * 1.2),
    (0.6,   8.0, -1.0 * 4.6 + 2.0 * 6.1),
    (0.1,   0.5, 1.5 * 1.0 - 0.5 * 1.5),
    (0.4,  10.0, -0.5 * 3.8 + 1.5 * 6.1),
    (0.5,   0.5, -0.5 * 1.5 * 1.2 + 1.5 * 1.5 * 1.7
                 + 1.5 * -0.5 * 2.4 + -0.5 * -0.5 * 1.8),
    (0.05, 12.0, 1.5 * -1.0 * 2.3 + -0.5 * -1.0 * 2.9
                 + -0.5 * 2.0 * 4.6 + 1.5 * 2.0 * 3.9),
], ids=["axis1-low", "axis1-high", "axis2-low", "axis2-high",
        "axis1-high-axis2-low", "axis1-low-axis2-high"])
def test_extrapolation(table, x1, x2, expected):
    assert table.lookup(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_just_past_each_end(table):
    step = 1e-9
    assert table.lookup(0.4 + step, 8.0) == pytest.approx(6.1, abs=1e-6)
    assert table.lookup(0.1 - step, 1.0) == pytest.approx(1.0, abs=1e-6)
    assert table.lookup(0.4 + step, 8.0) > 6.1
    assert table.lookup(0.1, 1.0 - step) < 1.0


def test_one_dimensional():
    column = [row[1] for row in GRID]
    line = Table(SLEW, values=column, variables=("input_net_transition",))
    assert line.lookup(0.3) == pytest.approx(0.5 * 1.8 + 0.5 * 2.4, rel=1e-12)
    assert line.lookup(0.0) == pytest.approx(2.0 * 1.5 - 1.0 * 1.8, rel=1e-12)
    assert line.lookup(0.5) == pytest.approx(-0.5 * 1.8 + 1.5 * 2.4, rel=1e-12)
    assert line.at(0.3, 99.0) == line.lookup(0.3)

    by_load = Table(LOAD, values=GRID[0], variables=("total_output_net_capacitance",))
    assert by_load.at(99.0, 3.0) == pytest.approx(0.5 * 1.5 + 0.5 * 2.3, rel=1e-12)


def test_single_point_axis_is_constant():
    row = Table((0.1,), LOAD, values=[GRID[0]], variables=SLEW_LOAD)
    expected = 0.5 * 1.5 + 0.5 * 2.3
    assert row.lookup(0.01, 3.0) == pytest.approx(expected, rel=1e-12)
    assert row.lookup(0.7, 3.0) == pytest.approx(expected, rel=1e-12)

    point = Table((0.1,), values=(1.7,), variables=("input_net_transition",))
    assert point.lookup(0.01) == 1.7
    assert point.lookup(5.0) == 1.7


# ----------------------------------------------------------------------------
# Variable order
# ----------------------------------------------------------------------------

def test_swapped_variables(table):
    swapped = Table(LOAD, SLEW, values=np.transpose(GRID), variables=LOAD_SLEW)
    points = [(0.125, 1.5), (0.35, 5.0), (0.05, 12.0), (0.5, 0.5), (0.2, 4.0)]
    for slew, load in points:
        assert swapped.at(slew, load) == pytest.approx(table.at(slew, load), rel=1e-12)
        assert table.at(slew, load) == table.lookup(slew, load)
        assert swapped.at(slew, load) == swapped.lookup(load, slew)

    assert swapped.at(0.125, 1.5) == pytest.approx(1.3125, rel=1e-12)
    assert swapped.lookup(0.125, 1.5) != pytest.approx(1.3125, rel=1e-3)


# ----------------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load", [
    ((0.1, 0.2, 0.2), LOAD),
    ((0.1, 0.4, 0.2), LOAD),
    (SLEW, (1.0, 2.0, 2.0, 8.0)),
    (SLEW, (1.0, 4.0, 2.0, 8.0)),
], ids=["index1-repeated", "index1-decreasing", "index2-repeated", "index2-decreasing"])
def test_non_increasing_index(slew, load):
    with pytest.raises(TableError, match="strictly increasing"):
        Table(slew, load, values=GRID, variables=SLEW_LOAD)


@pytest.mark.parametrize("values", [np.transpose(GRID), GRID[:2], GRID[0]],
                         ids=["transposed", "short", "one-row"])
def test_shape_mismatch(values):
    with pytest.raises(TableError, match="shape"):
        Table(SLEW, LOAD, values=values, variables=SLEW_LOAD)


def test_nan_value():
    values = np.array(GRID)
    values[1, 2] = math.nan
    with pytest.raises(TableError, match="NaN"):
        Table(SLEW, LOAD, values=values, variables=SLEW_LOAD)


@pytest.mark.parametrize("variables", [
    ("input_net_transition", "output_net_length"),
    ("input_net_transition",),
    ("input_net_transition", "input_transition_time"),
    "input_net_transition",
], ids=["unknown", "count", "same-quantity", "bare-string"])
def test_bad_variables(variables):
    with pytest.raises(TableError):
        Table(SLEW, LOAD, values=GRID, variables=variables)


def test_garbled_axis_and_query(table):
    with pytest.raises(TableError):
        Table(("0.1", "abc", "0.4"), LOAD, values=GRID, variables=SLEW_LOAD)
    with pytest.raises(TableError):
        Table((), LOAD, values=GRID, variables=SLEW_LOAD)
    with pytest.raises(TableError):
        table.lookup(0.2)
    with pytest.raises(TableError):
        table.lookup(0.2, math.nan)
    with pytest.raises(TableError):
        Table(SLEW, values=GRID[0][:3], variables=("input_net_transition",)).lookup(0.2, 1.0)


# ----------------------------------------------------------------------------
# OpenSTA report_dcalc
# ----------------------------------------------------------------------------

DIGITS = 6

# Instance, input port, output port, input slew (ns), output load (pF).
DCALC_POINTS = (
    ("u_mid",  "in_mid",  "out_mid",  0.07,  0.011),
    ("u_high", "in_high", "out_high", 0.22,  0.06),
    ("u_low",  "in_low",  "out_low",  0.004, 0.0012),
)

ARCS = {"A ^ -> Y ^": ("cell_rise", "rise_transition"),
        "A v -> Y v": ("cell_fall", "fall_transition")}


def _numbers(text):
    return [float(item) for item in text.replace("\\", " ").split(",")]


def _liberty_tables(text):
    templates = {}
    for name, body in re.findall(r"lu_table_template\s*\((\w+)\)\s*\{(.*?)\}", text, re.S):
        templates[name] = tuple(re.findall(r"variable_[12]\s*:\s*(\w+)", body))

    tables = {}
    pattern = r"\b(cell_rise|rise_transition|cell_fall|fall_transition)\s*\((\w+)\)\s*\{(.*?)\}"
    for group, template, body in re.findall(pattern, text, re.S):
        index_1 = _numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', body).group(1))
        index_2 = _numbers(re.search(r'index_2\s*\(\s*"([^"]*)"', body).group(1))
        rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))
        tables[group] = Table(index_1, index_2, values=[_numbers(row) for row in rows],
                              variables=templates[template])
    return tables


def _parse_number(text, what):
    try:
        return float(text)
    except ValueError:
        pytest.fail(f"report_dcalc printed {what} as {text!r}")


def _parse_arc(section, label):
    axes = re.findall(r"^(?:-------|\|)\s+(\w+) = (\S+)$", section, re.M)
    delays = re.findall(r"^Delay = (\S+)$", section, re.M)
    slews = re.findall(r"^Slew = (\S+)$", section, re.M)
    if len(axes) != 4 or len(delays) != 1 or len(slews) != 1:
        pytest.fail(f"{label}: report_dcalc lacks the axis, Delay or Slew lines")
    return ([(name, _parse_number(value, name)) for name, value in axes],
            _parse_number(delays[0], "Delay"), _parse_number(slews[0], "Slew"))


def _run_dcalc(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")

    script = importlib.resources.files("altoloop") / "tcl" / "dcalc_point.tcl"
    points = []
    for inst, in_port, out_port, slew, load in DCALC_POINTS:
        points += [f"{inst}/A", f"{inst}/Y", in_port, out_port, repr(slew), repr(load)]
    env = dict(os.environ,
               DCALC_LIBERTY=str(CASES / "table_dcalc.lib"),
               DCALC_VERILOG=str(CASES / "table_dcalc.v"),
               DCALC_TOP="table_dcalc",
               DCALC_POINTS=" ".join(points),
               DCALC_DIGITS=str(DIGITS))
    with importlib.resources.as_file(script) as script_path:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script_path)],
                             cwd=tmp_path, env=env, capture_output=True, text=True,
                             timeout=120)
    if run.returncode != 0 or "Error" in run.stderr + run.stdout:
        pytest.fail(f"sta failed ({run.returncode}):\n{run.stdout}\n{run.stderr}")
    return run.stdout


@pytest.mark.sta
def test_report_dcalc_matches(tmp_path):
    tables = _liberty_tables((CASES / "table_dcalc.lib").read_text())
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert tables["cell_fall"].variables == LOAD_SLEW
    for lib_table in tables.values():
        corners = lib_table.values[[0, 0, -1, -1], [0, -1, 0, -1]]
        assert len(set(corners)) == 4

    # The mid point lies inside the grid off every index, the others beyond it.
    rise = tables["cell_rise"]
    mid_slew, mid_load = DCALC_POINTS[0][3:]
    assert rise.index_1[0] < mid_slew < rise.index_1[-1] and mid_slew not in rise.index_1
    assert rise.index_2[0] < mid_load < rise.index_2[-1] and mid_load not in rise.index_2
    assert DCALC_POINTS[1][3] > rise.index_1[-1] and DCALC_POINTS[1][4] > rise.index_2[-1]
    assert DCALC_POINTS[2][3] < rise.index_1[0] and DCALC_POINTS[2][4] < rise.index_2[0]

    report = _run_dcalc(tmp_path)
    tolerance = 0.6 * 10.0 ** -DIGITS
    checked = 0
    for inst, _, _, slew, load in DCALC_POINTS:
        block = re.search(rf"^dcalc_point {inst}/A {inst}/Y$(.*?)^dcalc_end$", report, re.M | re.S)
        if block is None:
            pytest.fail(f"no report_dcalc block for {inst}")
        parts = re.split(r"^(A [v^] -> Y [v^])$", block.group(1), flags=re.M)
        sections = dict(zip(parts[1::2], parts[2::2]))
        if sorted(sections) != sorted(ARCS):
            pytest.fail(f"{inst}: report_dcalc arcs are {sorted(sections)}")

        for arc, (delay_group, slew_group) in ARCS.items():
            axes, delay, out_slew = _parse_arc(sections[arc], f"{inst} {arc}")

            # The printed load must be exactly the set_load value, so no pin or
            # wire load was added to the port.
            for name, value in axes:
                expected = slew if name == "input_net_transition" else load
                assert value == pytest.approx(expected, abs=tolerance), (inst, arc, name)

            assert delay == pytest.approx(tables[delay_group].at(slew, load), abs=tolerance)
            assert out_slew == pytest.approx(tables[slew_group].at(slew, load), abs=tolerance)
            checked += 1

    assert checked == 2 * len(DCALC_POINTS)
