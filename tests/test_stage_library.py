# ----------------------------------------------------------------------------
# test_stage_library.py: biased corners, when groups and carried cells
# ----------------------------------------------------------------------------

import copy
import json
import pathlib

import numpy as np
import pytest

from altoloop import characterize as chars
from altoloop import liberty, loops, trinv
from altoloop.cells import Arc, Cell, CellError, sensitising_states
from altoloop.characterize import (ArcModel, CellModel, CellWork, CharacterizeError, Corner,
                                   Grid, Library, biased_corners, cell_deck, check_between,
                                   measure_arc, measure_pin, pin_points, wanted_points)
from altoloop.liberty import LibertyError, read
from altoloop.thresholds import read_thresholds
from test_characterize import Plot, pwl

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
STAGE_LIMITS = ROOT / "signoff" / "alto_loop_stage.limits.toml"
ROWS = ROOT / "cells" / "rows" / "tt_025C_1v80.json"
HALF = read_thresholds(CASES / "thresholds_half.lib")
TT = Corner.from_name("tt_025C_1v80")

PS = 1e-12
FF = 1e-15
UA = 1e-6


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


# ----------------------------------------------------------------------------
# Biased corners from a limits file
# ----------------------------------------------------------------------------

def test_locked_stage_corners():
    corners = biased_corners(STAGE_LIMITS)
    assert [c.name for c in corners] == ["tt_025C_1v80_pg", "tt_025C_1v80_nc_pg",
                                         "tt_025C_1v80_pd", "tt_025C_1v80_nc_pd", "tt_025C_1v80_h"]
    nc_pg = corners[1]
    assert (nc_pg.kit_corner, nc_pg.process, nc_pg.temp) == ("tt_025C_1v80", "tt", 25.0)
    assert nc_pg.param("vb") == near(0.8177, rel=1e-12)
    assert nc_pg.param("vp") == near(0.9, rel=1e-12)
    with pytest.raises(CharacterizeError, match="corner tt_025C_1v80_nc_pg has no param 'vdd'"):
        nc_pg.param("vdd")


LIMITS_HEAD = 'kind = "models"\nkit = "sky130hd"\n'


def corner_text(name, process="tt", vdd=1.8, temp=25, params="{vb = 0.9, vp = 0.9}"):
    text = f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
    return text + (f"params = {params}\n" if params else "")


@pytest.mark.parametrize("body, message", [
    (corner_text("nokit_025C_1v80_pg"), "does not start with a kit corner"),
    (corner_text("tt_025C_1v80", params=None), "no corner with params"),
    (corner_text("tt_025C_1v80"), "does not start with a kit corner"),
    (corner_text("tt_025C_1v80_pg", process="ss"), "not tt_025C_1v80's"),
    (corner_text("tt_025C_1v80_pg", vdd=1.62), "not tt_025C_1v80's"),
    (corner_text("tt_025C_1v80_pg", temp=100), "not tt_025C_1v80's"),
    (corner_text("tt_025C_1v80_pg", params='{vb = "high", vp = 0.9}'), "vb = 'high' is not a number"),
    (corner_text("tt_025C_1v80_pg", params="{vb = true, vp = 0.9}"), "vb = True is not a number"),
    ('[[corner]\nname = "x"\n', "limits.toml"),
    ("", "no corner with params"),
])
def test_garbled_limits_fail(tmp_path, body, message):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_HEAD + body)
    with pytest.raises(CharacterizeError, match=message):
        biased_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharacterizeError, match="no limits file"):
        biased_corners(tmp_path / "nothing.toml")


# ----------------------------------------------------------------------------
# Row levels against the corners
# ----------------------------------------------------------------------------

def moved_table(loop, row, param, millivolts):
    table = json.loads(ROWS.read_text())
    table["loops"][loop]["rows"][row][param] += millivolts * 1e-3
    return table


def test_committed_rows_match_the_corners():
    found = trinv.check_row_levels(biased_corners(STAGE_LIMITS), loops.read_table(ROWS),
                                   "tt_025C_1v80")
    assert sorted(found) == ["h", "nc_pd", "nc_pg", "pd", "pg"]


@pytest.mark.parametrize("loop, row, param, stated", [
    ("mux2i_1", "na_pd", "vp", 0.7756),
    ("inv_1", "h", "vb", 1.8),
])
def test_rows_within_a_tenth_of_a_millivolt(loop, row, param, stated):
    # Set the level exactly 0.09 mV from the corner: accepted.
    table = moved_table(loop, row, param, 0.0)
    table["loops"][loop]["rows"][row][param] = stated + 0.09e-3
    trinv.check_row_levels(biased_corners(STAGE_LIMITS), table, "tt_025C_1v80")
    table["loops"][loop]["rows"][row][param] = stated - 0.09e-3
    trinv.check_row_levels(biased_corners(STAGE_LIMITS), table, "tt_025C_1v80")


@pytest.mark.parametrize("loop, row, param, stated, corner", [
    ("mux2i_1", "na_pd", "vp", 0.7756, "tt_025C_1v80_pd"),
    ("inv_1", "nc_pg", "vb", 0.8177, "tt_025C_1v80_nc_pg"),
    ("clkinv_4", "h", "vb", 1.8, "tt_025C_1v80_h"),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_rows_beyond_a_tenth_of_a_millivolt_refused(loop, row, param, stated, corner, sign):
    table = moved_table(loop, row, param, 0.0)
    table["loops"][loop]["rows"][row][param] = stated + sign * 0.11e-3
    port = param.upper()
    with pytest.raises(trinv.StageError,
                       match=rf"rows\.json: levels more than 0\.1 mV .* loop {loop} row {row} "
                             rf"{port} \S+ V is 0\.110 mV from {corner}'s {param}"):
        trinv.check_row_levels(biased_corners(STAGE_LIMITS), table, "tt_025C_1v80", "rows.json")


def test_missing_or_extra_stage_corner_refused():
    corners = biased_corners(STAGE_LIMITS)
    table = loops.read_table(ROWS)
    with pytest.raises(trinv.StageError, match="no stage corner at tt_025C_1v80 for the bias "
                                               "pairs nc_pd"):
        trinv.check_row_levels([c for c in corners if not c.name.endswith("nc_pd")], table,
                               "tt_025C_1v80")
    extra = Corner("tt_025C_1v80_nokit", "tt", 25.0, 1.8, (("vb", 1.0), ("vp", 1.0)),
                   "tt_025C_1v80")
    with pytest.raises(trinv.StageError, match="tt_025C_1v80_nokit is no bias pair"):
        trinv.check_row_levels(corners + [extra], table, "tt_025C_1v80")


# ----------------------------------------------------------------------------
# The stage as a cell
# ----------------------------------------------------------------------------

def test_stage_cell_arcs_and_states():
    cell = trinv.stage_cell()
    assert cell.inputs == ("A", "C1", "C2")
    assert cell.bias == (("VB", "vb"), ("VP", "vp"))
    assert cell.dont_use and cell.legal == "C1 | C2"
    assert cell.arcs == (Arc("A", "Y", "negative_unate",
                             ({"C1": 0, "C2": 1}, {"C1": 1, "C2": 0}, {"C1": 1, "C2": 1})),)
    assert [cell.when(s) for s in cell.states()] == ["!A&!C1&C2", "!A&C1&!C2", "!A&C1&C2",
                                                     "A&!C1&C2", "A&C1&!C2", "A&C1&C2"]


def test_stage_cell_wrong_ports_fail(tmp_path):
    text = trinv.netlist_path().read_text().replace(".subckt alto_loop__trinv_1 A C1 C2 VB VP",
                                                    ".subckt alto_loop__trinv_1 A C1 C2 VP VB")
    path = tmp_path / "stage.spice"
    path.write_text(text)
    with pytest.raises(trinv.StageError, match="has ports A C1 C2 VP VB .*, not A C1 C2 VB VP"):
        trinv.stage_cell(path)


def test_sensitising_states_only_where_both_levels_are_legal():
    # C1 toggles only with C2 high; with C2 low, C1 low is not legal.
    found = sensitising_states("!A", "C1", ("A", "C1", "C2"), "C1 | C2")
    assert found == []
    found = sensitising_states("A ^ C1", "C1", ("A", "C1", "C2"), "C1 | C2")
    assert found == [({"A": 0, "C2": 1}, "positive_unate"), ({"A": 1, "C2": 1}, "negative_unate")]
    with pytest.raises(CellError, match="cannot read function"):
        sensitising_states("!A", "A", ("A", "C1"), "C1 ? 1")


# ----------------------------------------------------------------------------
# Decks and runs of a biased corner
# ----------------------------------------------------------------------------

PG = Corner("tt_025C_1v80_pg", "tt", 25.0, 1.8, (("vb", 0.8177), ("vp", 0.9)), "tt_025C_1v80")
STAGE_PORTS = ("A", "C1", "C2", "VB", "VP", "VGND", "VNB", "VPB", "VPWR", "Y")
STAGE = Cell("stage_case", STAGE_PORTS, ("A", "C1", "C2"), ("Y",), {"Y": "!A"},
             (Arc("A", "Y", "negative_unate",
                  ({"C1": 0, "C2": 1}, {"C1": 1, "C2": 0}, {"C1": 1, "C2": 1})),),
             0.0, netlist="cells/stage_case.spice", bias=(("VB", "vb"), ("VP", "vp")),
             legal="C1 | C2", dont_use=True, settle=8e-9)


def test_stage_deck_holds_bias_sources_and_own_netlist():
    paths = {"models": "/kit/models.lib", "spice": "/kit/cells.spice"}
    deck = cell_deck(STAGE, PG, paths)
    lines = deck.text.splitlines()
    assert ".include \"cells/stage_case.spice\"" in lines
    assert "vbias_vb vb 0 0.8177" in lines
    assert "vbias_vp vp 0 0.9" in lines
    assert "xdut a c1 c2 vb vp 0 0 vpwr vpwr y stage_case" in lines
    assert "/kit/cells.spice" not in deck.text


def test_stage_deck_without_its_param_fails():
    corner = Corner("tt_025C_1v80_pg", "tt", 25.0, 1.8, (("vb", 0.9),), "tt_025C_1v80")
    with pytest.raises(CharacterizeError, match="has no param 'vp'"):
        cell_deck(STAGE, corner, {"models": "m", "spice": "s"})


def test_pin_points_toggle_each_configuration_pin_where_legal():
    grid = Grid((10 * PS, 100 * PS), (1 * FF, 10 * FF))
    points = pin_points(STAGE, PG, HALF, grid)
    # C1 and C2 each: A low and high, the other pin high, two slews.
    assert len(points) == 8
    assert {(p.pin, tuple(sorted(p.state.items()))) for p in points} == {
        ("C1", (("A", 0), ("C2", 1))), ("C1", (("A", 1), ("C2", 1))),
        ("C2", (("A", 0), ("C1", 1))), ("C2", (("A", 1), ("C1", 1)))}
    first = points[0]
    assert first.run.values["@cload[capacitance]"] == 1 * FF
    assert first.run.values["@vin_c2[pwl]"] == [0.0, near(1.8)]
    assert first.run.values["@vin_c1[pwl]"] == chars.arc_pwl(first.plan, 1.8)
    assert first.plan == chars.edge_plan(10 * PS, 1 * FF, HALF, 8e-9)
    assert len({p.run.name for p in points}) == 8
    # The kit cells' inputs all have arcs, so they get none.
    inverter = Cell("inv_case", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",),
                    {"Y": "!A"}, (Arc("A", "Y", "negative_unate", ({},)),), 1.0)
    assert pin_points(inverter, TT, HALF, grid) == []


def test_measure_pin_hand_computed():
    grid = Grid((60 * PS,), (5 * FF,))
    point = pin_points(STAGE, PG, HALF, grid)[0]
    plan = point.plan
    t = np.linspace(0, plan.stop, 20001)
    # 36 uA for 100 ps into the pin on its rise, 27 uA for 100 ps out on its fall.
    rise_at, fall_at = plan.first / PS, plan.second / PS
    current = pwl(t, [(0, 0), (rise_at, 0), (rise_at + 1, 36 * UA), (rise_at + 100, 36 * UA),
                      (rise_at + 101, 0), (fall_at, 0), (fall_at + 1, -27 * UA),
                      (fall_at + 100, -27 * UA), (fall_at + 101, 0), (plan.stop / PS, 0)])
    plot = Plot(t, {"i(vin_c1)": -current})
    rise, fall = measure_pin(point, plot, 1.8)
    # 3.6 fC and 2.7 fC over 1.8 V.
    assert rise == near(2.0 * FF, rel=2e-3)
    assert fall == near(1.5 * FF, rel=2e-3)


def test_measure_arc_counts_the_bias_sources():
    grid_point = chars.arc_point(STAGE, 0, 2, 60 * PS, 5 * FF, PG, HALF, "stage_p1")
    plan = grid_point.plan
    assert grid_point.run.vectors == ("time", "v(a)", "v(y)", "i(vdd)", "i(vin_a)",
                                      "i(vbias_vb)", "i(vbias_vp)")
    t = np.linspace(0, plan.stop, 40001)
    first, second, stop = plan.first / PS, plan.second / PS, plan.stop / PS
    v_in = pwl(t, [(0, 0), (first, 0), (first + 100, 1.8), (second, 1.8), (second + 100, 0),
                   (stop, 0)])
    v_out = pwl(t, [(0, 1.8), (first + 70, 1.8), (first + 170, 0), (second + 70, 0),
                    (second + 320, 1.8), (stop, 1.8)])
    zero = np.zeros_like(t)
    # VP gives 10 uA for 100 ps after the input rises (1 fC at 0.9 V, 0.9 fJ),
    # and VB leaks 1 nA throughout.
    vp = pwl(t, [(0, 0), (first, 0), (first + 1, 10 * UA), (first + 100, 10 * UA),
                 (first + 101, 0), (stop, 0)])
    plot = Plot(t, {"v(a)": v_in, "v(y)": v_out, "i(vdd)": zero, "i(vin_a)": zero,
                    "i(vbias_vb)": -np.full_like(t, 1e-9), "i(vbias_vp)": -vp})
    bias = {when: {"vbias_vb": 1e-9 * 0.8177, "vbias_vp": 0.0}
            for when in ("A&C1&C2", "!A&C1&C2")}
    leakage = {when: 1e-9 * 0.8177 for when in bias}
    results = measure_arc(grid_point, plot, STAGE, PG, HALF, leakage, bias)
    # The rise window holds VP's 0.9 fJ; VB's leakage cancels; the fall window
    # takes none from VP, and the load's CV2 comes from VDD, which gave nothing.
    assert results["fall"]["bias_energy"] == near(0.9 * FF, rel=5e-3)
    assert results["fall"]["energy"] == near(0.9 * FF, rel=5e-3)
    assert abs(results["rise"]["bias_energy"]) < 1e-4 * FF
    load_energy = 5 * FF * 1.8 * 1.8
    assert results["rise"]["energy"] == near(-load_energy, rel=1e-3)


# ----------------------------------------------------------------------------
# When groups
# ----------------------------------------------------------------------------

GRID = Grid((10 * PS, 30 * PS, 70 * PS), (1 * FF, 3 * FF, 7 * FF))


def bilinear(slew, load, base):
    return base * (1 + slew / (100 * PS) + load / (10 * FF) + slew * load / (1000 * PS * FF))


def state_point(slew, load, scale):
    return {"rise": {"delay": bilinear(slew, load, 20 * PS) * scale,
                     "slew": bilinear(slew, load, 30 * PS) * scale,
                     "energy": bilinear(slew, load, 5 * FF), "bias_energy": 0.0},
            "fall": {"delay": bilinear(slew, load, 15 * PS) / scale,
                     "slew": bilinear(slew, load, 25 * PS), "energy": bilinear(slew, load, 3 * FF),
                     "bias_energy": 0.0},
            "pin_rise": 2 * FF, "pin_fall": 2 * FF}


def stage_work(bump_state=None, bump=3 * PS):
    work = CellWork(STAGE, None, GRID, leakage={w: 1e-12 for w in ("A", "!A")})
    middle = (chars.arithmetic_midpoints(GRID.slews)[1], chars.arithmetic_midpoints(GRID.loads)[1])
    for slew, load in wanted_points(GRID):
        # State 0 is slowest on the rise, state 2 on the fall.
        for state, scale in enumerate((1.3, 1.1, 0.9)):
            point = state_point(slew, load, scale)
            if state == bump_state and (slew, load) == middle:
                point["fall"]["delay"] += bump
            work.measured[(0, state, slew, load)] = point
    return work


def test_when_groups_beside_the_slowest_default():
    work = stage_work()
    check_between(work)
    assert work.misses == []
    model = chars.cell_model(work)
    arc = model.arcs[0]
    assert [when for when, _ in arc.whens] == ["!C1&C2", "C1&!C2", "C1&C2"]
    slew, load = GRID.slews[2], GRID.loads[1]
    assert arc.tables["cell_rise"][2, 1] == near(bilinear(slew, load, 20 * PS) * 1.3)
    assert arc.tables["cell_fall"][2, 1] == near(bilinear(slew, load, 15 * PS) / 0.9)
    whens = dict(arc.whens)
    assert whens["C1&!C2"]["cell_rise"][2, 1] == near(bilinear(slew, load, 20 * PS) * 1.1)
    assert whens["C1&C2"]["cell_fall"][2, 1] == near(bilinear(slew, load, 15 * PS) / 0.9)
    assert whens["!C1&C2"]["cell_fall"][2, 1] == near(bilinear(slew, load, 15 * PS) / 1.3)


@pytest.mark.parametrize("state, when", [(0, "!C1&C2"), (1, "C1&!C2")])
def test_between_miss_of_one_state_is_named(state, when):
    # A fall of 3 ps beyond the table in one state that is not the slowest on
    # the fall shows only in that state's group.
    work = stage_work(bump_state=state)
    check_between(work)
    assert [m[2] for m in work.misses] == [f"A-Y when {when} cell_fall"]
    assert work.between[("A", "Y", "negative_unate", None, "cell_fall")][0] < 1e-9


@pytest.mark.parametrize("bump, splits, misses", [(1.5, 0, 0), (1.7, 1, 0), (2.1, 1, 1)])
def test_interval_split_at_four_fifths_of_the_bound(bump, splits, misses):
    # The fall of state 0 at the middle is 25.96 ps, so its bound is the 2 ps
    # floor: 1.5 ps is 0.75 of it, 1.7 ps is 0.85 and 2.1 ps is 1.05.
    work = stage_work(bump_state=0, bump=bump * PS)
    check_between(work)
    assert len(work.splits) == splits and len(work.misses) == misses
    score = work.between[("A", "Y", "negative_unate", "!C1&C2", "cell_fall")][0]
    assert score == near(bump / 2.0)


def test_bump_in_the_slowest_state_shows_in_the_default_too():
    work = stage_work(bump_state=2)
    check_between(work)
    assert sorted(m[2] for m in work.misses) == ["A-Y cell_fall", "A-Y when C1&C2 cell_fall"]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

SLEWS = (0.01e-9, 0.1e-9, 1e-9)
LOADS = (1e-15, 10e-15)


def tables(base):
    i, j = np.meshgrid(np.arange(3), np.arange(2), indexing="ij")
    return {kind: base * (1 + 0.5 * i + 0.25 * j + 0.0625 * i * j) * scale
            for kind, scale in (("cell_rise", 1e-10), ("cell_fall", 2e-10),
                                ("rise_transition", 3e-10), ("fall_transition", 4e-10),
                                ("rise_power", 1e-15), ("fall_power", 2e-15))}


def stage_library():
    arc = STAGE.arcs[0]
    whens = (("!C1&C2", tables(1.3)), ("C1&!C2", tables(1.1)), ("C1&C2", tables(0.9)))
    model = CellModel(STAGE, Grid(SLEWS, LOADS),
                      [ArcModel("A", "Y", "negative_unate", tables(1.3), arc.states, whens)],
                      {"A": 21e-15, "C1": 7.8e-15, "C2": 7.8e-15},
                      {"A": 22e-15, "C1": 7.7e-15, "C2": 7.7e-15}, {}, {"A": 6e-12, "!A": 8e-12},
                      {}, 0)
    return Library("stage_case_tt_025C_1v80_pg", PG, HALF, [model], [], "alto-loop case")


def test_stage_library_groups(tmp_path):
    path = liberty.write_library(stage_library(), tmp_path / "stage.lib")
    text = path.read_text()
    assert "ngspice runs of the\n   netlist cells/stage_case.spice with the combined" in text
    cell = read(path).one("cell", "stage_case")
    assert cell.attributes["dont_use"] == "true"
    for pin in ("VB", "VP"):
        assert cell.one("pin", pin).attributes == {"direction": "input"}
    for pin in ("A", "C1", "C2"):
        assert "capacitance" in cell.one("pin", pin).attributes
    timings = cell.one("pin", "Y").find("timing")
    assert [t.attributes.get("when") for t in timings] == [None, "!C1&C2", "C1&!C2", "C1&C2"]
    assert timings[2].attributes["sdf_cond"] == "C1 == 1'b1 && C2 == 1'b0"
    rows = liberty.table_values(timings[3].one("cell_rise"))[2]
    assert rows[2][1] == pytest.approx(0.9 * 2.375 * 1e-10 / 1e-9, rel=1e-6)
    assert len(cell.one("pin", "Y").find("internal_power")) == 1


def test_own_netlist_below_the_working_folder_is_named_relative(tmp_path, monkeypatch):
    netlist = tmp_path / "cells" / "stage_case.spice"
    monkeypatch.chdir(tmp_path)
    assert liberty.shown_path(netlist) == "cells/stage_case.spice"
    assert liberty.shown_path("/elsewhere/stage.spice") == "/elsewhere/stage.spice"


@pytest.mark.parametrize("when", ["A&(B)", "A|B", "&A", "A&!!B"])
def test_garbled_when_fails(when):
    with pytest.raises(LibertyError, match="is not a pin or its complement"):
        liberty.sdf_condition(when)


# ----------------------------------------------------------------------------
# Carried cells
# ----------------------------------------------------------------------------

def kit_like(name, base):
    arc = Arc("A", "Y", "negative_unate", ({},))
    cell = Cell(name, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), {"Y": "!A"},
                (arc,), 1.25)
    return CellModel(cell, Grid(SLEWS, LOADS), [ArcModel("A", "Y", "negative_unate", tables(base),
                                                         arc.states)],
                     {"A": 2e-15}, {"A": 2e-15}, {}, {"A": 1e-12, "!A": 2e-12}, {}, 0)


def kit_library(models, command="first"):
    return Library("carry_case", TT, HALF, models, [], command)


def test_carried_cells_stand_and_fresh_ones_replace(tmp_path):
    base = liberty.write_library(kit_library([kit_like("lib__a_1", 1.0), kit_like("lib__b_1", 2.0),
                                              kit_like("lib__c_1", 3.0)]), tmp_path / "base.lib")
    fresh = kit_library([kit_like("lib__b_1", 5.0)], command="second")
    out = liberty.write_library(fresh, tmp_path / "out.lib", base=base)
    text = out.read_text()
    assert "command: second" in text
    assert [c.args[0] for c in read(out).find("cell")] == ["lib__a_1", "lib__b_1", "lib__c_1"]
    base_text = base.read_text()
    for name in ("lib__a_1", "lib__c_1"):
        assert liberty.group_span(text, "cell", name, "out")  # present
        start, end = liberty.group_span(base_text, "cell", name, "base")
        assert base_text[start:end] in text
    whole = kit_library([kit_like("lib__a_1", 1.0), kit_like("lib__b_1", 5.0),
                         kit_like("lib__c_1", 3.0)], command="second")
    assert text == liberty.library_text(whole)
    assert liberty.carried_cells(fresh, base_text, "base") == ["lib__a_1", "lib__c_1"]


def test_carry_into_another_corner_fails(tmp_path):
    base = liberty.write_library(kit_library([kit_like("lib__a_1", 1.0)]), tmp_path / "base.lib")
    fresh = Library("carry_case", Corner.from_name("ss_100C_1v60"), HALF,
                    [kit_like("lib__a_1", 2.0)], [], "x")
    with pytest.raises(LibertyError, match="base.lib: its header differs"):
        liberty.write_library(fresh, tmp_path / "out.lib", base=base)


def test_carry_of_a_cell_the_base_lacks_fails(tmp_path):
    base = liberty.write_library(kit_library([kit_like("lib__a_1", 1.0)]), tmp_path / "base.lib")
    with pytest.raises(LibertyError, match="base.lib: no lu_table_template delay_b_1"):
        liberty.write_library(kit_library([kit_like("lib__b_1", 2.0)]), tmp_path / "out.lib",
                              base=base)


def test_carry_from_a_garbled_or_missing_base_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "liberty_unclosed.lib").read_text())
    with pytest.raises(LibertyError, match="garbled.lib"):
        liberty.write_library(kit_library([kit_like("lib__a_1", 1.0)]), tmp_path / "out.lib",
                              base=garbled)
    with pytest.raises(LibertyError, match="no library to carry cells from"):
        liberty.write_library(kit_library([kit_like("lib__a_1", 1.0)]), tmp_path / "out.lib",
                              base=tmp_path / "none.lib")
    assert not (tmp_path / "out.lib").exists()


def test_stage_library_file_by_pair():
    assert trinv.PAIRS == ("pg", "nc_pg", "pd", "nc_pd", "h")
    assert trinv.library_file("nc_pd") == "alto_loop_stage_nc_pd.lib"
    with pytest.raises(trinv.StageError, match="no bias pair 'nokit'"):
        trinv.library_file("nokit")
