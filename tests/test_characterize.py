# ----------------------------------------------------------------------------
# test_characterize.py: edge plans, measurement and grid refinement
# ----------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

from altoloop import characterize as chars
from altoloop import ngspice, waveform
from altoloop.cells import Arc, Cell
from altoloop.characterize import (CharacterizeError, CellWork, Corner, Grid,
                                   arc_point, arc_pwl, arithmetic_midpoints, between_error,
                                   cell_deck, check_between, edge_plan, geometric, integral,
                                   leakage_runs, measure_arc, wanted_points, worst_state)
from altoloop.thresholds import read_thresholds

CASES = pathlib.Path(__file__).parent / "cases"
HALF = read_thresholds(CASES / "thresholds_half.lib")
UNEQUAL = read_thresholds(CASES / "thresholds_unequal.lib")
TT = Corner.from_name("tt_025C_1v80")

PS = 1e-12
FF = 1e-15
UA = 1e-6
VDD = 1.8


def near(expected, rel=1e-9):
    # No absolute floor: pytest's default of 1e-12 would pass any
    # figure in seconds, farads or joules.
    return pytest.approx(expected, rel=rel, abs=0)


SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
INV = Cell("char_inv", ("A",) + SUPPLY_PORTS + ("Y",), ("A",), ("Y",), {"Y": "!A"},
           (Arc("A", "Y", "negative_unate", ({},)),), 1.0)
NAND2 = Cell("char_nand2", ("A", "B") + SUPPLY_PORTS + ("Y",), ("A", "B"), ("Y",),
             {"Y": "(!A) | (!B)"},
             (Arc("A", "Y", "negative_unate", ({"B": 1},)),
              Arc("B", "Y", "negative_unate", ({"A": 1},))), 1.0)


# ----------------------------------------------------------------------------
# Corners and grids
# ----------------------------------------------------------------------------

def test_corner_from_name():
    tt = Corner.from_name("tt_025C_1v80")
    assert (tt.name, tt.process, tt.temp) == ("tt_025C_1v80", "tt", 25.0)
    assert tt.vdd == near(1.8, rel=1e-12)

    ss = Corner.from_name("ss_n40C_1v60")
    assert (ss.process, ss.temp) == ("ss", -40.0)
    assert ss.vdd == near(1.6, rel=1e-12)

    ff = Corner.from_name("ff_100C_1v95")
    assert (ff.process, ff.temp) == ("ff", 100.0)
    assert ff.vdd == near(1.95, rel=1e-12)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "tt_025C_1.80", "tt_025C_1v8", "tt_25_1v80",
                                  "tt_-40C_1v80", "tt_025C_1v80_ccsnoise", "", "nokit"])
def test_corner_garbled_or_nokit_fails(name):
    with pytest.raises(CharacterizeError, match="tt_025C_1v80"):
        Corner.from_name(name)


def test_geometric():
    assert geometric(1 * PS, 8 * PS, 4) == near((1 * PS, 2 * PS, 4 * PS, 8 * PS), rel=1e-12)
    assert geometric(2.0, 18.0, 3) == near((2.0, 6.0, 18.0), rel=1e-12)


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 4), (-1.0, 1.0, 4), (2.0, 1.0, 4),
                                              (1.0, 1.0, 4), (1.0, 2.0, 1), (float("nan"), 2.0, 4)])
def test_geometric_bad_range_or_count_fails(low, high, count):
    with pytest.raises(CharacterizeError, match="not geometric"):
        geometric(low, high, count)


def test_arithmetic_midpoints():
    assert arithmetic_midpoints((1.0, 2.0, 4.0, 10.0)) == (1.5, 3.0, 7.0)
    assert arithmetic_midpoints((5.0,)) == ()


def test_wanted_points_are_grid_and_interval_middles():
    grid = Grid((1.0, 2.0, 4.0), (10.0, 30.0))
    assert wanted_points(grid) == [(1.0, 10.0), (1.0, 30.0), (1.5, 20.0), (2.0, 10.0),
                                   (2.0, 30.0), (3.0, 20.0), (4.0, 10.0), (4.0, 30.0)]


# ----------------------------------------------------------------------------
# Edge plans
# ----------------------------------------------------------------------------

def test_edge_plan_kit_span():
    # Hand-computed for a 0.6 span and a derate of 1: ramps 60 / 0.6 = 100 ps,
    # settle 200 + 80e3 * 10 fF = 1000 ps, output 10 + 8e3 * 10 fF = 90 ps.
    plan = edge_plan(60 * PS, 10 * FF, HALF)
    assert plan.first == near(50 * PS, rel=1e-12)
    assert plan.rise_ramp == near(100 * PS, rel=1e-12)
    assert plan.fall_ramp == near(100 * PS, rel=1e-12)
    assert plan.second == near(1150 * PS, rel=1e-12)
    assert plan.stop == near(2250 * PS, rel=1e-12)
    assert plan.max_step == near(1.8 * PS, rel=1e-12)


def test_edge_plan_cell_settle_adds_to_both_windows():
    # The stage's 8 ns on top: settle 9000 ps, second 50 + 100 + 9000 ps.
    plan = edge_plan(60 * PS, 10 * FF, HALF, 8000 * PS)
    assert plan.second == near(9150 * PS, rel=1e-12)
    assert plan.stop == near(18250 * PS, rel=1e-12)
    assert plan.max_step == near(1.8 * PS, rel=1e-12)


def test_edge_plan_unequal_spans_and_derate():
    # Hand-computed for a derate of 0.5, a rise span of 0.8 and a fall span
    # of 0.4: rise ramp 60 / 0.4 = 150 ps, fall ramp 60 / 0.2 = 300 ps,
    # settle 200 + 160 = 360 ps, output 10 + 16 = 26 ps.
    plan = edge_plan(60 * PS, 2 * FF, UNEQUAL)
    assert plan.rise_ramp == near(150 * PS, rel=1e-12)
    assert plan.fall_ramp == near(300 * PS, rel=1e-12)
    assert plan.second == near(560 * PS, rel=1e-12)
    assert plan.stop == near(1220 * PS, rel=1e-12)
    assert plan.max_step == near(0.52 * PS, rel=1e-12)


def test_edge_plan_step_from_ramp_and_floor():
    # Ramp-limited: 10 ps over 0.4 gives 25 ps, 25 / 50 = 0.5 ps.
    assert edge_plan(10 * PS, 100 * FF, UNEQUAL).max_step == near(0.5 * PS, rel=1e-12)

    # Floor: 1 ps over 0.6 gives 1.67 ps, 1.67 / 50 = 0.033 ps, raised to 0.1 ps.
    assert edge_plan(1 * PS, 0.0, HALF).max_step == near(0.1 * PS, rel=1e-12)


@pytest.mark.parametrize("thresholds", [HALF, UNEQUAL], ids=["half", "unequal"])
def test_ramp_measures_back_the_slew(thresholds):
    slew = 60 * PS
    plan = edge_plan(slew, 2 * FF, thresholds)
    knots = arc_pwl(plan, VDD)
    times, levels = knots[0::2], knots[1::2]
    t = np.union1d(np.linspace(0.0, plan.stop, 2001), times)
    v = np.interp(t, times, levels)

    rise = waveform.slew(t, v, VDD, "rise", thresholds)
    fall = waveform.slew(t, v, VDD, "fall", thresholds, after=plan.second)
    assert rise == near(slew)
    assert fall == near(slew)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

SAMPLE_T = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
SAMPLE_Y = np.array([2.0, 6.0, 1.0, 5.0, 3.0])


def test_integral_between_samples_into_last_interval():
    # Hand-computed: y(0.5) = 4 and y(6) = 11/3, so the pieces are
    # 2.5 + 7 + 3 + 26/3 = 127/6.
    assert integral(SAMPLE_T, SAMPLE_Y, 0.5, 6.0) == near(127 / 6, rel=1e-12)


def test_integral_inside_one_interval():
    # Hand-computed: y(4.5) = 14/3 and y(6.5) = 10/3, mean 4 over 2.
    assert integral(SAMPLE_T, SAMPLE_Y, 4.5, 6.5) == near(8.0, rel=1e-12)


def test_integral_on_samples_and_negative():
    assert integral(SAMPLE_T, SAMPLE_Y, 1.0, 3.0) == near(7.0, rel=1e-12)
    assert integral(SAMPLE_T, -SAMPLE_Y, 0.5, 6.0) == near(-127 / 6, rel=1e-12)


# ----------------------------------------------------------------------------
# Worst side state and between-point error
# ----------------------------------------------------------------------------

STATE_A = {
    "cell_rise": [[10.0, 30.0], [50.0, 70.0]], "rise_transition": [[1.0, 2.0], [3.0, 4.0]],
    "rise_power": [[11.0, 12.0], [13.0, 14.0]],
    "cell_fall": [[40.0, 10.0], [10.0, 40.0]], "fall_transition": [[21.0, 22.0], [23.0, 24.0]],
    "fall_power": [[31.0, 32.0], [33.0, 34.0]],
}
STATE_B = {
    "cell_rise": [[20.0, 25.0], [60.0, 65.0]], "rise_transition": [[5.0, 6.0], [7.0, 8.0]],
    "rise_power": [[15.0, 16.0], [17.0, 18.0]],
    "cell_fall": [[30.0, 20.0], [20.0, 30.0]], "fall_transition": [[25.0, 26.0], [27.0, 28.0]],
    "fall_power": [[35.0, 36.0], [37.0, 38.0]],
}
WORST = {
    "cell_rise": [[20.0, 30.0], [60.0, 70.0]], "rise_transition": [[5.0, 2.0], [7.0, 4.0]],
    "rise_power": [[15.0, 12.0], [17.0, 14.0]],
    "cell_fall": [[40.0, 20.0], [20.0, 40.0]], "fall_transition": [[21.0, 26.0], [27.0, 24.0]],
    "fall_power": [[31.0, 36.0], [37.0, 34.0]],
}


@pytest.mark.parametrize("order", [(STATE_A, STATE_B), (STATE_B, STATE_A)], ids=["ab", "ba"])
def test_worst_state_pointwise(order):
    picked = worst_state(list(order))
    assert set(picked) == set(WORST)
    for table, expected in WORST.items():
        np.testing.assert_array_equal(picked[table], expected, err_msg=table)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_state_single_values(swap):
    fast = {"cell_rise": 10.0, "rise_transition": 1.0, "rise_power": 2.0,
            "cell_fall": 31.0, "fall_transition": 3.0, "fall_power": 4.0}
    slow = {"cell_rise": 12.0, "rise_transition": 5.0, "rise_power": 6.0,
            "cell_fall": 30.0, "fall_transition": 7.0, "fall_power": 8.0}
    picked = worst_state([slow, fast] if swap else [fast, slow])
    assert {k: float(v) for k, v in picked.items()} == {
        "cell_rise": 12.0, "rise_transition": 5.0, "rise_power": 6.0,
        "cell_fall": 31.0, "fall_transition": 3.0, "fall_power": 4.0}


@pytest.mark.parametrize("sign", [1, -1])
def test_between_error_percent_looser(sign):
    # At 100 ps, 5% is 5 ps and looser than 2 ps.
    value = 100 * PS
    assert between_error(value, value + sign * 4.95 * PS, "cell_rise") < 1.0
    assert between_error(value, value + sign * 5.05 * PS, "cell_rise") > 1.0
    assert between_error(value, value + sign * 4.95 * PS, "cell_fall") == near(0.99)


@pytest.mark.parametrize("sign", [1, -1])
def test_between_error_floor_looser(sign):
    # At 20 ps, 5% is 1 ps and the 2 ps floor is looser.
    value = 20 * PS
    assert between_error(value, value + sign * 1.98 * PS, "rise_transition") < 1.0
    assert between_error(value, value + sign * 2.02 * PS, "rise_transition") > 1.0
    assert between_error(value, value + sign * 1.98 * PS, "fall_transition") == near(0.99)


def test_between_error_energy_has_no_floor():
    value = 20 * FF * VDD * VDD
    assert between_error(value, value * 1.0495, "rise_power") < 1.0
    assert between_error(value, value * 1.0505, "fall_power") > 1.0

    # A 1.98 ps miss on 20 ps would pass as a delay but not as an energy.
    assert between_error(20e-12, 21.98e-12, "rise_power") == near(1.98)
    assert between_error(-value, -value * 1.0505, "rise_power") > 1.0


# ----------------------------------------------------------------------------
# Decks and run setup
# ----------------------------------------------------------------------------

PATHS = {"models": "models/sky130.lib.spice", "spice": "cells/char.spice"}


def test_cell_deck_holds_sources_and_alterables():
    deck = cell_deck(NAND2, TT, PATHS)
    lines = deck.text.splitlines()
    assert lines[0] == "* alto-loop cell deck: char_nand2 at tt_025C_1v80"
    for line in ('.lib "models/sky130.lib.spice" tt', '.include "cells/char.spice"', ".temp 25",
                 "vdd vpwr 0 1.8", "vin_a a 0 pwl(0 0)", "vin_b b 0 pwl(0 0)",
                 "xdut a b 0 0 vpwr vpwr y char_nand2", "cload y 0 1e-15", ".end"):
        assert line in lines, line

    assert set(deck.alterables) == {"@vin_a[pwl]", "@vin_b[pwl]", "@cload[capacitance]"}
    for target in deck.alterables:
        element = re.fullmatch(r"@(\w+)\[\w+\]", target).group(1)
        assert any(line.split()[:1] == [element] for line in lines), element
    assert "$" not in deck.text


def test_cell_deck_other_corner():
    lines = cell_deck(INV, Corner.from_name("ss_n40C_1v60"), PATHS).text.splitlines()
    assert '.lib "models/sky130.lib.spice" ss' in lines
    assert ".temp -40" in lines
    assert "vdd vpwr 0 1.6" in lines
    assert "xdut a 0 0 vpwr vpwr y char_inv" in lines


def test_cell_deck_two_outputs_fails():
    cell = Cell("char_ha", ("A", "B") + SUPPLY_PORTS + ("COUT", "SUM"), ("A", "B"), ("COUT", "SUM"),
                {"COUT": "A&B", "SUM": "A^B"}, (), 1.0)
    with pytest.raises(CharacterizeError, match="char_ha: 2 outputs"):
        cell_deck(cell, TT, PATHS)


def test_leakage_runs_every_state():
    runs = leakage_runs(NAND2, TT)
    assert [run.name for _, run in runs] == ["char_nand2_leak_00", "char_nand2_leak_01",
                                             "char_nand2_leak_10", "char_nand2_leak_11"]
    state, run = runs[1]
    assert state == {"A": 0, "B": 1}
    assert run.analysis == "op" and run.vectors == ("i(vdd)",)
    assert run.values == {"@vin_a[pwl]": [0.0, 0.0], "@vin_b[pwl]": [0.0, near(1.8)]}


def test_arc_point_drives_related_pin_and_holds_side():
    point = arc_point(NAND2, 1, 0, 60 * PS, 10 * FF, TT, HALF, "char_nand2_p7")
    plan = edge_plan(60 * PS, 10 * FF, HALF)
    assert (point.arc, point.state, point.slew, point.load, point.plan) == (1, 0, 60 * PS, 10 * FF, plan)
    assert point.run.values == {"@vin_a[pwl]": [0.0, near(1.8)],
                                "@vin_b[pwl]": arc_pwl(plan, TT.vdd),
                                "@cload[capacitance]": 10 * FF}
    assert point.run.stop == plan.stop
    assert point.run.analysis == ngspice.tran_line(plan.max_step, plan.stop, plan.max_step)
    assert point.run.vectors == ("time", "v(b)", "v(y)", "i(vdd)", "i(vin_b)")


# ----------------------------------------------------------------------------
# Measurement of one synthetic inverter run
# ----------------------------------------------------------------------------

class Plot:
    def __init__(self, time, vectors, path="case.raw"):
        self.time = time
        self.vectors = vectors
        self.path = path

    def __getitem__(self, name):
        return self.vectors[name]


def pwl(t, knots_ps):
    times, values = zip(*knots_ps)
    return np.interp(t, np.array(times) * PS, values)


# The plan of 60 ps and 5 fF on the half thresholds: input rises 50 to
# 150 ps and falls 750 to 850 ps, windows 50 to 750 ps and 750 to 1450 ps.
SLEW, LOAD = 60 * PS, 5 * FF
P_HIGH, P_LOW = 0.9 * UA, 2.7 * UA      # leakage (W) with the input high and low
BASE = 1 * UA                           # supply current outside the pulses

# Output falls 120 to 220 ps and rises 820 to 1070 ps.
DELAY_FALL = 70 * PS                    # 170 - 100
SLEW_FALL = 60 * PS                     # 200 - 140
DELAY_RISE = 145 * PS                   # 945 - 800
SLEW_RISE = 150 * PS                    # 1020 - 870

# Supply pulses of 20 uA over 100 ps and 200 uA over 300 ps carry 1 fC and
# 30 fC, the base current 0.7 fC a window:
#   fall: 1.8 * 1.7 fC - 0.9 uW * 700 ps = 3.06 - 0.63 = 2.43 fJ
#   rise: 1.8 * 30.7 fC - 2.7 uW * 700 ps - 5 fF * 1.8 V * 1.8 V = 55.26 - 1.89 - 16.2 = 37.17 fJ
ENERGY_FALL = 2.43 * FF
ENERGY_RISE = 37.17 * FF

# Input charge: 3.6 fC less 0.36 fC on the rise, 4.05 fC less 0.09 fC on the
# fall, each over 1.8 V.
PIN_RISE = 1.8 * FF
PIN_FALL = 2.2 * FF


def inverter_plot(pin, low=0.0, high=1.0):
    t = np.arange(146) * 10 * PS
    v_in = pwl(t, [(0, 0), (50, 0), (150, VDD), (750, VDD), (850, 0), (1450, 0)])
    v_out = pwl(t, [(0, VDD), (120, VDD), (220, low * VDD), (820, low * VDD), (1070, high * VDD),
                    (1450, high * VDD)])
    supply = BASE + pwl(t, [(60, 0), (110, 20 * UA), (160, 0),
                            (760, 0), (860, 200 * UA), (1060, 0)])
    charge = pwl(t, [(50, 0), (100, 72 * UA), (150, 0), (160, 0), (180, -18 * UA), (200, 0),
                     (750, 0), (800, -81 * UA), (850, 0), (870, 0), (880, 9 * UA), (890, 0)])
    return Plot(t, {"v(" + pin.lower() + ")": v_in, "v(y)": v_out, "i(vdd)": -supply,
                    "i(vin_" + pin.lower() + ")": -charge})


CASES_MEASURE = {
    "inv": (INV, 0, {"A": P_HIGH, "!A": P_LOW}),
    "nand2": (NAND2, 1, {"A&B": P_HIGH, "A&!B": P_LOW, "!A&B": 7.2 * UA, "!A&!B": 5.4 * UA}),
}


@pytest.mark.parametrize("case", CASES_MEASURE, ids=list(CASES_MEASURE))
def test_measure_arc_hand_computed(case):
    cell, index, leakage = CASES_MEASURE[case]
    related = cell.arcs[index].related
    point = arc_point(cell, index, 0, SLEW, LOAD, TT, HALF, f"{cell.name}_p1")
    results = measure_arc(point, inverter_plot(related), cell, TT, HALF, leakage)

    assert set(results) == {"rise", "fall", "pin_rise", "pin_fall"}
    assert results["fall"]["delay"] == near(DELAY_FALL)
    assert results["fall"]["slew"] == near(SLEW_FALL)
    assert results["rise"]["delay"] == near(DELAY_RISE)
    assert results["rise"]["slew"] == near(SLEW_RISE)
    assert results["pin_rise"] == near(PIN_RISE)
    assert results["pin_fall"] == near(PIN_FALL)
    assert results["fall"]["energy"] == near(ENERGY_FALL)
    assert results["rise"]["energy"] == near(ENERGY_RISE)


def test_measure_arc_nand2_other_side_state():
    leakage = {"A&B": P_HIGH, "!A&B": P_LOW, "A&!B": 7.2 * UA, "!A&!B": 5.4 * UA}
    point = arc_point(NAND2, 0, 0, SLEW, LOAD, TT, HALF, "char_nand2_p2")
    results = measure_arc(point, inverter_plot("A"), NAND2, TT, HALF, leakage)
    assert results["fall"]["energy"] == near(ENERGY_FALL)
    assert results["rise"]["energy"] == near(ENERGY_RISE)


@pytest.mark.parametrize("low, high, window", [(0.025, 1.0, "0.025"), (0.0, 0.975, "0.975")])
def test_measure_arc_unsettled_output_fails(low, high, window):
    point = arc_point(INV, 0, 0, SLEW, LOAD, TT, HALF, "char_inv_p3")
    plot = inverter_plot("A", low, high)
    with pytest.raises(CharacterizeError, match=rf"char_inv_p3 in case\.raw: Y at {window} of VDD"):
        measure_arc(point, plot, INV, TT, HALF, {"A": P_HIGH, "!A": P_LOW})


@pytest.mark.parametrize("low, high", [(0.015, 1.0), (0.0, 0.985)])
def test_measure_arc_nearly_settled_output_passes(low, high):
    point = arc_point(INV, 0, 0, SLEW, LOAD, TT, HALF, "char_inv_p4")
    results = measure_arc(point, inverter_plot("A", low, high), INV, TT, HALF,
                          {"A": P_HIGH, "!A": P_LOW})
    assert results["fall"]["delay"] > 0 and results["rise"]["delay"] > 0

    # The load takes the swing it was simulated with, 0.985 of VDD in both
    # cases: 55.26 - 1.89 - 5 fF * 1.8 * 1.773 = 37.413 fJ.
    assert results["rise"]["energy"] == near(37.413 * FF)


# ----------------------------------------------------------------------------
# Between-point check and cell model
# ----------------------------------------------------------------------------

GRID = Grid((10 * PS, 30 * PS, 70 * PS), (1 * FF, 3 * FF, 7 * FF))
BUMP_SLEW = arithmetic_midpoints(GRID.slews)[1]      # 50 ps
BUMP_LOAD = arithmetic_midpoints(GRID.loads)[1]      # 5 fF


def bilinear(slew, load, base):
    # Bilinear in slew and load, so the table holds it exactly.
    return base * (1 + slew / (100 * PS) + load / (10 * FF) + slew * load / (1000 * PS * FF))


def measured_point(slew, load):
    middle = (slew, load) == (BUMP_SLEW, BUMP_LOAD)
    rise_delay = bilinear(slew, load, 20 * PS) + (4 * PS if middle else 0.0)
    fall_energy = bilinear(slew, load, 3 * FF) * (1.1 if middle else 1.0)
    offset = (slew / PS + load / FF * 10) * 1e-3 * FF
    return {"rise": {"delay": rise_delay, "slew": bilinear(slew, load, 30 * PS),
                     "energy": bilinear(slew, load, 5 * FF), "bias_energy": 0.0},
            "fall": {"delay": bilinear(slew, load, 15 * PS), "slew": bilinear(slew, load, 25 * PS),
                     "energy": fall_energy, "bias_energy": 0.0},
            "pin_rise": 1.9 * FF + offset, "pin_fall": 2.2 * FF - offset}


def inverter_work():
    work = CellWork(INV, None, GRID, leakage={"A": P_HIGH, "!A": P_LOW}, refinements=2)
    for slew, load in wanted_points(GRID):
        work.measured[(0, 0, slew, load)] = measured_point(slew, load)
    return work


def test_check_between_finds_the_bumped_middle():
    work = inverter_work()
    check_between(work)
    assert work.misses == [(BUMP_SLEW, BUMP_LOAD, "A-Y cell_rise")]

    # Hand-computed: the table gives 20 * (1 + 0.5 + 0.5 + 0.25) = 45 ps there,
    # the bumped value is 49 ps, and 4 ps over 5% of 49 ps is 1.633.
    score, slew, load, value, predicted = work.between[("A", "Y", "negative_unate", None, "cell_rise")]
    assert (slew, load) == (BUMP_SLEW, BUMP_LOAD)
    assert value == near(49 * PS)
    assert predicted == near(45 * PS)
    assert score == near(4 / 2.45)

    # Energy is 10% above the table, 1.82 of the bound, and gives no miss.
    score = work.between[("A", "Y", "negative_unate", None, "fall_power")][0]
    assert score == near(0.1 / 1.1 / 0.05)
    for kind in ("cell_fall", "rise_transition", "fall_transition", "rise_power"):
        assert work.between[("A", "Y", "negative_unate", None, kind)][0] < 1e-9, kind


def test_cell_model_capacitance_over_grid_only():
    work = inverter_work()
    check_between(work)
    model = chars.cell_model(work)

    # Hand-computed: the offsets over the 3 x 3 grid are 0.02, 0.04, 0.04,
    # 0.06, 0.08, 0.08, 0.10, 0.10 and 0.14 fF, median 0.08 fF.
    assert model.rise_capacitance["A"] == near(1.98 * FF)
    assert model.fall_capacitance["A"] == near(2.12 * FF)
    assert model.capacitance_spread["A"] == near((1.92 * FF, 2.18 * FF))
    assert model.refinements == 2
    assert model.leakage == {"A": P_HIGH, "!A": P_LOW}

    tables = model.arcs[0].tables
    assert tables["cell_rise"].shape == (3, 3)
    assert tables["cell_rise"][2, 1] == near(bilinear(70 * PS, 3 * FF, 20 * PS), rel=1e-12)
    assert tables["fall_power"][0, 2] == near(bilinear(10 * PS, 7 * FF, 3 * FF), rel=1e-12)


def test_integral_outside_the_run_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    y = np.array([1.0, 3.0, 2.0])
    with pytest.raises(CharacterizeError, match="leaves the run"):
        chars.integral(t, y, 0.5e-9, 2.1e-9)
    with pytest.raises(CharacterizeError, match="leaves the run"):
        chars.integral(t, y, -0.1e-9, 1e-9)
    assert chars.integral(t, y, 0.0, 2e-9) == pytest.approx(4.5e-9, rel=1e-12, abs=0)
