# ----------------------------------------------------------------------------
# test_report.py: kit error medians, summary and library report
# ----------------------------------------------------------------------------

import json
import pathlib
from types import SimpleNamespace

import numpy as np
import pytest

from altoloop import chips, estimate, report
from altoloop.cells import Cell
from altoloop.characterize import CellModel, Corner, Grid, Library
from altoloop.report import ReportError, kit_errors, library_report

CASES = pathlib.Path(__file__).parent / "cases"
REFERENCE = CASES / "report_reference.csv"
SUMMARY = CASES / "report_summary.json"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
FIGURE = "kit_median_error_tt_025C_1v80_plain_pct"


def near(expected, rel=1e-9):
    # No absolute floor: pytest's default of 1e-12 would pass any
    # figure in seconds, farads or joules.
    return pytest.approx(expected, rel=rel, abs=0)


# Hand-computed errors of the reference rows:
#   inv_1:   12/100, 2/50, 6/20           -> 4, 12, 30 %, median 12 %
#   nand2_1: 2/40, 3/30, 15/60, 10/25     -> 5, 10, 25, 40 %, median 17.5 %
#   all:     4, 5, 10, 12, 25, 30, 40 %   -> median 12 %
OVERALL = 12.0


# ----------------------------------------------------------------------------
# Kit error medians
# ----------------------------------------------------------------------------

def test_kit_errors_per_cell_medians():
    medians, counts, overall = kit_errors(REFERENCE)
    assert list(medians) == [INV, NAND2]
    assert medians[INV] == near(12.0, rel=1e-12)
    assert medians[NAND2] == near(17.5, rel=1e-12)
    assert counts == {INV: 3, NAND2: 4}
    assert overall == near(OVERALL, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("report_nokit.csv", "no reference table from signoff"),
    ("report_no_kit_column.csv", r"columns \['cell', 'kit_ps', 'own_ps'\] expected"),
    ("report_garbled.csv", ":3: unreadable figures"),
    ("report_short_row.csv", ":3: unreadable figures"),
    ("report_zero_kit.csv", ":4: kit value 0.0 can't scale an error"),
    ("report_header_only.csv", "no entries"),
])
def test_kit_errors_bad_input_fails(name, message):
    with pytest.raises(ReportError, match=message):
        kit_errors(CASES / name)


@pytest.mark.parametrize("own, kit", [("nan", "20"), ("42", "inf")])
def test_kit_errors_not_finite_fails(tmp_path, own, kit):
    path = tmp_path / "reference.csv"
    lines = REFERENCE.read_text().splitlines()
    lines.append(f"{INV},A-Y,combinational,cell_rise,1:0,{own},{kit}")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match=":9: figures .* are not both finite"):
        kit_errors(path)


# ----------------------------------------------------------------------------
# Library report
# ----------------------------------------------------------------------------

# Hand-computed shares: 105 against 100 ps is 5 of 5 ps, 1.00; 21.5 against
# 20 ps is 1.5 of the 2 ps floor, 0.75; 48 inside 47 to 50 ps is 0; 44 below
# 45 to 50 ps is 1 of 2.25 ps, 0.44.
ARC_ITEMS = [
    {"name": f"{INV}/tt_025C_1v80/delay/A-Y/fall", "status": "pass", "table_ps": 21.5,
     "ngspice_ps": [20.0, 20.0]},
    {"name": f"{INV}/tt_025C_1v80/slew/A-Y/rise/between", "status": "fail", "table_ps": 105.0,
     "ngspice_ps": [100.0, 100.0]},
    {"name": f"{NAND2}/tt_025C_1v80/delay/A-Y@B/rise", "status": "pass", "table_ps": 48.0,
     "ngspice_ps": [47.0, 50.0]},
    {"name": f"{NAND2}/tt_025C_1v80/slew/B-Y/fall", "status": "pass", "table_ps": 44.0,
     "ngspice_ps": 45.0},
    {"name": f"{NAND2}/tt_025C_1v80/energy/Y", "status": "pass"},
    {"name": f"{NAND2}/ss_100C_1v60/delay/B-Y/fall", "status": "pass", "table_ps": 10.0,
     "ngspice_ps": [50.0, 50.0]},
]


def signoff_report(tmp_path, stated, boxed=True):
    path = tmp_path / "report.json"
    figure = {"value": stated} if boxed else stated
    arcs = [{"name": "a", "status": "pass"}] + ARC_ITEMS
    checks = {"arcs": {"status": "pass", "items": arcs},
              "liberty": {"status": "open", "items": [{"name": "b", "status": "pass"},
                                                      {"name": "c/present", "status": "fail"}]}}
    path.write_text(json.dumps({"verdict": "pass", "figures": {FIGURE: figure}, "checks": checks}))
    return path


@pytest.mark.parametrize("offset", [0.009, -0.009, 0.0])
def test_library_report_matching_figure(tmp_path, offset):
    text = library_report(SUMMARY, signoff_report(tmp_path, OVERALL + offset), REFERENCE, "case run")
    lines = text.splitlines()
    assert lines[0] == "# alto_loop_tt_025C_1v80: characterisation report"
    assert "| all | 7 | 12.0% | | 1.00 |" in lines

    # The energy table is above its bound but is not gated.
    assert f"| {INV} | 8 | 9 | 1 | A-Y negative_unate fall_transition | 0.71 |" in lines
    assert f"| {NAND2} | 10 | 8 | 3 | A-Y negative_unate cell_fall | 1.15 |" in lines
    assert f"| {NAND2} | B | 2.750 | 2.625 | 2.500 to 3.125 |" in lines
    assert f"| {INV} | !A | 12.25 |" in lines
    assert lines[-1] == f"Left out of the library for a between-point miss: {NAND2}."
    assert "412 ngspice runs in 9 sessions" in text
    assert f"| {INV} | 3 | 12.0% | slew/A-Y/rise/between | 1.00 |" in lines
    assert f"| {NAND2} | 4 | 17.5% | slew/B-Y/fall | 0.44 |" in lines
    assert (f"| arcs | pass | 6 of 7 | {INV}/tt_025C_1v80/slew/A-Y/rise/between |" in lines)
    assert "| liberty | open | 1 of 2 | c/present |" in lines


def test_library_report_without_checks_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {FIGURE: OVERALL}}))
    with pytest.raises(ReportError, match="no checks"):
        library_report(SUMMARY, path, REFERENCE, "case")


def test_library_report_bare_figure(tmp_path):
    text = library_report(SUMMARY, signoff_report(tmp_path, OVERALL, boxed=False), REFERENCE, "case")
    assert "| all | 7 | 12.0% | | 1.00 |" in text


@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_library_report_other_figure_fails(tmp_path, offset):
    with pytest.raises(ReportError, match="not signoff's"):
        library_report(SUMMARY, signoff_report(tmp_path, OVERALL + offset), REFERENCE, "case")


def test_library_report_missing_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"kit_median_error_nokit_plain_pct": OVERALL}}))
    with pytest.raises(ReportError, match=f"no figure {FIGURE}"):
        library_report(SUMMARY, path, REFERENCE, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arcs_in_both_orders(order):
    items = ARC_ITEMS[::order]
    worst = report.worst_arcs({"checks": {"arcs": {"items": items}}}, {"tt_025C_1v80"})
    assert worst[(INV, "tt_025C_1v80")] == (near(1.0), "slew/A-Y/rise/between")
    assert worst[(NAND2, "tt_025C_1v80")] == (near(1 / 2.25), "slew/B-Y/fall")
    assert (NAND2, "ss_100C_1v60") not in worst


def test_arc_share_just_past_the_floor_and_the_bound():
    assert report.arc_share({"table_ps": 22.0001, "ngspice_ps": [20, 20]}) == near(1.00005)
    assert report.arc_share({"table_ps": 94.9, "ngspice_ps": [100, 120]}) == near(1.02)
    assert report.arc_share({"table_ps": 130.0, "ngspice_ps": [100, 120]}) == near(10 / 6)


@pytest.mark.parametrize("item, message", [
    ({"name": "x/tt/delay/A-Y"}, "item x/tt/delay/A-Y: no table_ps and ngspice_ps"),
    ({"name": "x", "table_ps": "fast", "ngspice_ps": [1, 2]}, "no table_ps"),
    ({"name": "x", "table_ps": 1.0, "ngspice_ps": [1]}, "no table_ps"),
    ({"name": "x", "table_ps": 1.0, "ngspice_ps": [3, 2]}, "unusable"),
    ({"name": "x", "table_ps": float("nan"), "ngspice_ps": [1, 2]}, "unusable"),
])
def test_garbled_arc_item_fails(item, message):
    with pytest.raises(ReportError, match=message):
        report.arc_share(item)


def test_signoff_report_without_arcs_fails():
    with pytest.raises(ReportError, match="no arcs items"):
        report.worst_arcs({"checks": {"liberty": {"items": []}}}, {"tt_025C_1v80"})
    with pytest.raises(ReportError, match="no arcs items"):
        report.worst_arcs({"checks": {"arcs": {"items": []}}}, {"tt_025C_1v80"})


def test_library_report_cell_without_arc_item_fails(tmp_path):
    path = signoff_report(tmp_path, OVERALL)
    data = json.loads(path.read_text())
    data["checks"]["arcs"]["items"] = [i for i in data["checks"]["arcs"]["items"]
                                       if not i["name"].startswith(NAND2 + "/tt")]
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=f"no delay or slew item of {NAND2} at tt_025C_1v80"):
        library_report(SUMMARY, path, REFERENCE, "case")


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def test_summary_units():
    cell = Cell("report_inv", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",),
                {"Y": "!A"}, (), 1.0)
    between = {("A", "Y", "negative_unate", None, "cell_rise"): (0.5, 20e-12, 2e-15, 1e-11, 1.01e-11)}
    model = CellModel(cell, Grid((1e-11, 2e-11, 4e-11), (1e-15, 2e-15)), [], {"A": 2.5e-15},
                      {"A": 2.25e-15}, {"A": (2e-15, 3e-15)}, {"A": 3.5e-11, "!A": 1.5e-11},
                      between, 2)
    sessions = [SimpleNamespace(results={"r1": None, "r2": None}, peak_rss_kb=40960),
                SimpleNamespace(results={"r3": None}, peak_rss_kb=61440)]
    library = Library("report_case", Corner.from_name("tt_025C_1v80"), None, [], [model],
                      "alto-loop characterize", sessions)

    data = report.summary(library, 12.5, "abc1234")
    assert (data["runs"], data["sessions"], data["peak_rss_mb"]) == (3, 2, 60.0)
    assert data["revision"] == "abc1234"
    figures = data["cells"]["report_inv"]
    assert figures["written"] is False
    assert (figures["slews"], figures["loads"], figures["refinements"]) == (3, 2, 2)
    assert figures["rise_capacitance_ff"]["A"] == near(2.5)
    assert figures["fall_capacitance_ff"]["A"] == near(2.25)
    assert figures["capacitance_spread_ff"]["A"] == near([2.0, 3.0])
    assert figures["leakage_pw"] == near({"A": 35.0, "!A": 15.0})
    worst = figures["between"]["A-Y negative_unate cell_rise"]
    assert worst == near({"share_of_bound": 0.5, "slew_ps": 20.0, "load_ff": 2.0,
                                   "ngspice": 1e-11, "table": 1.01e-11})


# ----------------------------------------------------------------------------
# Stage study report
# ----------------------------------------------------------------------------

STUDY = CASES / "report_stage_study.json"
PRECISION = {"noise_fs": 12.5, "source": "reports/precision_tt_025C_1v80.md"}


def study_summary():
    return json.loads(STUDY.read_text())


def test_stage_study_report_names_the_run_and_starts_with_failed_families():
    text = report.stage_study_report(study_summary(), PRECISION, "study run X", "abc1234", set())
    assert "Generated from study run X at revision abc1234" in text
    sections = [line for line in text.splitlines() if line.startswith("## ")]
    assert sections[0] == "## 1 Families that failed"
    assert sections[1] == "## 2 The stage in five loops"
    assert text.count("| pass-gates drive the pull-down's gate |") == 1


def test_stage_study_report_states_each_miss_and_whether_it_is_listed():
    data = study_summary()
    data["misses"] = [["plan:stage:corner:inv_1", "corner miss text"],
                      ["plan:stage:random_error:inv_1", "random miss text"]]
    text = report.stage_study_report(data, PRECISION, "run", "abc", {"plan:stage:corner:inv_1"})
    assert "- corner miss text (listed on signoff/pending)" in text
    assert "- random miss text (not listed)" in text
    assert "| inv_1 |" in text and "| missed |" in text


def test_stage_study_report_bounds_column_ignores_the_leak_checks():
    data = study_summary()
    data["misses"] = [["plan:stage:leak_check:inv_1", "leak check text"],
                      ["plan:stage:leak_check_resolved:inv_1", "resolved text"]]
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    assert "| met |" in text and "| missed |" not in text
    assert "- leak check text (not listed)" in text
    data["misses"].append(["plan:stage:share:inv_1", "share text"])
    assert "| missed |" in report.stage_study_report(data, PRECISION, "run", "abc", set())


@pytest.mark.parametrize("missing", ["condition", "random", "corners", "leak_check"])
def test_stage_study_report_refuses_a_summary_without_a_section(missing):
    data = study_summary()
    del data["loops"]["inv_1"][missing]
    with pytest.raises(ReportError, match=missing):
        report.stage_study_report(data, PRECISION, "run", "abc", set())


def test_stage_study_report_shows_a_comparison_solve_not_run():
    data = study_summary()
    del data["loops"]["inv_1"]["corners"]["log"]
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    assert "| not run |" in text
    assert "| inv_1 | ln T |" not in text and "| inv_1 | T |" in text


def test_stage_study_report_refuses_no_frequency_cube_and_no_loops():
    data = study_summary()
    del data["loops"]["inv_1"]["corners"]["frequency"]
    with pytest.raises(ReportError, match="frequency"):
        report.stage_study_report(data, PRECISION, "run", "abc", set())
    with pytest.raises(ReportError, match="no loops"):
        report.stage_study_report({"corner": "tt_025C_1v80", "loops": {}}, PRECISION, "run",
                                  "abc", set())


def test_stage_study_report_names_the_loops_of_the_comparison_solves():
    data = study_summary()
    data["loops"]["nor2_2"] = json.loads(json.dumps(data["loops"]["inv_1"]))
    for domain in ("period", "log"):
        del data["loops"]["nor2_2"]["corners"][domain]
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    assert "In this run they ran in the inv_1 loop alone, and not in nor2_2." in text
    assert "ran in the" not in report.stage_study_report(study_summary(), PRECISION, "run",
                                                          "abc", set())


def test_stage_study_report_leak_pairs_against_the_gap():
    data = study_summary()
    check = data["loops"]["inv_1"]["leak_check"]
    check["simulated_mv"][0], check["summed_mv"][0] = 0.80, 1.00
    data["loops"]["inv_1"]["leak_pairs"] = [
        {"devices": ["xstage.xs1n", "xstage.xb1p"], "plus_mv": [0.25, 0.0, 0.0],
         "minus_mv": [-0.35, 0.0, 0.0], "summed_mv": [0.30, 0.0, 0.0]},
        {"devices": ["xstage.xs1n", "xcell1.mp"], "plus_mv": [0.21, 0.0, 0.0],
         "minus_mv": [-0.19, 0.0, 0.0], "summed_mv": [0.20, 0.0, 0.0]}]
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    # gap -0.20 mV; the first pair moves 0.05 mV less than its leaks, a quarter of the gap
    assert ("| inv_1 | xstage.xs1n and xstage.xb1p | +0.3000 | +0.2500 | -0.3500 | +0.3000 | "
            "-0.0500 |  | +25% |") in text
    assert ("| inv_1 | xstage.xs1n and xcell1.mp | +0.2000 | +0.2100 | -0.1900 | +0.2000 | "
            "+0.0100 |  | -5% |") in text

    # with the resolved check, the noise of an interaction: resolution 0.012, leaks 0.004 each
    data["loops"]["inv_1"]["resolution_mv"] = [0.012, 0.0, 0.0]
    data["loops"]["inv_1"]["leak_check"]["resolved"] = {
        "kept": 6, "devices": 32, "noise_mv": 0.004, "simulated_mv": [0.3, 0.0, 0.0],
        "central_mv": [0.3, 0.0, 0.0], "summed_mv": [0.3, 0.0, 0.0]}
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    assert "| -0.0500 | 0.0133 | +25% |" in text
    assert "were shifted two at a time" not in report.stage_study_report(
        study_summary(), PRECISION, "run", "abc", set())


def test_stage_study_report_resolved_leak_check():
    data = study_summary()
    data["loops"]["inv_1"]["leak_check"]["resolved"] = {
        "kept": 6, "devices": 32, "noise_mv": 0.004, "simulated_mv": [0.27, 0.0, 0.0],
        "central_mv": [0.33, 0.0, 0.0], "summed_mv": [0.30, 0.0, 0.0]}
    text = report.stage_study_report(data, PRECISION, "run", "abc", set())
    assert "| inv_1 | PG1 | 6 of 32 | 0.0040 | 0.3000 | 0.2700 | -10.0% | 0.3300 | +10.0% |" in text


@pytest.mark.parametrize("estimate", ["xstage.xpu", None])
def test_stage_study_report_refuses_a_leak_check_on_no_measured_device(estimate):
    data = study_summary()
    data["loops"]["inv_1"]["leak_check"]["estimate"] = estimate
    with pytest.raises(ReportError, match="the leak check names no measured device"):
        report.stage_study_report(data, PRECISION, "run", "abc", set())


# ----------------------------------------------------------------------------
# Pilot report
# ----------------------------------------------------------------------------

def pilot_result(name, errors, globals_=(0.0, 0.0)):
    truth = np.array([30.0, -30.0, 30.0]) * 1e-3
    stage = estimate.Stage("inv_1", truth, truth + 0.5e-3, truth + np.array(errors) * 1e-3,
                           8.7, 320.0, 9.1, 330.0)
    chip = chips.Chip(name, None, {"n": globals_[0], "p": globals_[1]}, {})
    return estimate.ChipResult(chip, {"inv_1": stage}, (1e-3, 2e-3), (29e-3, 20e-3), 1)


def test_pilot_report_counts_shifts_just_past_each_bound():
    results = [pilot_result("pilot_pmp", [1.501, -1.499, 0.2]),
               pilot_result("pilot_worst_gpp", [-3.001, 2.999, -1.501], (10e-3, 10e-3))]
    text = report.pilot_report(results, {"inv_1": (1, -1, 1)}, {"inv_1": 0}, "a test run",
                               "abc1234", "tests/cases/pilot")
    assert "Generated from a test run at revision abc1234." in text
    assert "| 6 | 0.500 | 3.001 | 4 | 1 |" in text
    assert "- pilot_worst_gpp inv_1 xstage.xpg1: -3.001 mV" in text
    assert "miss the 3 mV bound" in text
    assert "pilot_pmp inv_1 xstage.xpg1: +1.501 mV" in text
    assert "pilot_pmp inv_1 xstage.xpg2" not in text.split("## 5 Misses")[1]
    assert "| inv_1 | +-+ | xstage.xpg1 |" in text


def test_pilot_report_refuses_no_chips():
    with pytest.raises(report.ReportError, match="holds no chips"):
        report.pilot_report([], {}, {}, "a test run", "abc1234", "tests/cases/pilot")


# ----------------------------------------------------------------------------
# Stage libraries in the library report
# ----------------------------------------------------------------------------

STAGE = "alto_loop__trinv_1"


def stage_summary(tmp_path, pair, vb, vp, leakage):
    data = json.loads(SUMMARY.read_text())
    figures = data["cells"][INV]
    figures["rise_capacitance_ff"] = {"A": 21.8, "C1": 7.8, "C2": 7.8}
    figures["fall_capacitance_ff"] = {"A": 21.8, "C1": 7.7, "C2": 7.7}
    figures["capacitance_spread_ff"] = {"A": [21.7, 21.9], "C1": [7.6, 7.9], "C2": [7.6, 7.9]}
    figures["leakage_pw"] = {"A&C1&C2": leakage}
    figures["bias_leakage_pw"] = {"A&C1&C2": {"vbias_vb": 0.25, "vbias_vp": 0.125}}
    figures["first_point_energy_fj"] = {"A-Y negative_unate": {"total": 201.94, "bias": 50.25}}
    data.update(corner=f"tt_025C_1v80_{pair}", params={"vb": vb, "vp": vp}, runs=377,
                cells={STAGE: figures})
    path = tmp_path / f"summary_stage_{pair}.json"
    path.write_text(json.dumps(data))
    return path


def stage_signoff(tmp_path, items):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"verdict": "pass", "checks": {
        "arcs": {"status": "pass", "items": items},
        "reference": {"status": "n/a", "items": []}}}))
    return path


def stage_items(pg_table, h_table):
    return [
        {"name": f"{STAGE}/tt_025C_1v80_pg/delay/A-Y@C1&!C2/rise", "status": "pass",
         "table_ps": pg_table, "ngspice_ps": [3300.0, 3300.0]},
        {"name": f"{STAGE}/tt_025C_1v80_pg/slew/A-Y/fall", "status": "pass",
         "table_ps": 12.5, "ngspice_ps": [12.0, 12.1]},
        {"name": f"{STAGE}/tt_025C_1v80_h/delay/A-Y/fall", "status": "pass",
         "table_ps": h_table, "ngspice_ps": [100.0, 100.0]},
    ]


@pytest.mark.parametrize("pg_table, h_table, pg_worst, h_worst", [
    # 3366 against 3300 ps is 66 of 165 ps, 0.40, beyond the slew's 0.4 ps of
    # the 2 ps floor, 0.20; 101 against 100 ps is 1 of 5 ps, 0.20.
    (3366.0, 101.0, "| delay/A-Y@C1&!C2/rise | 0.40 |", "| delay/A-Y/fall | 0.20 |"),
    # 3300 ps is exact, so the slew's 0.20 is the worst at pg; 104 against
    # 100 ps is 4 of 5 ps, 0.80.
    (3300.0, 104.0, "| slew/A-Y/fall | 0.20 |", "| delay/A-Y/fall | 0.80 |"),
])
def test_library_report_stage_section(tmp_path, pg_table, h_table, pg_worst, h_worst):
    summaries = {"pg": stage_summary(tmp_path, "pg", 0.9, 0.9, 8.5),
                 "h": stage_summary(tmp_path, "h", 1.8, 1.8, 9.25)}
    text = library_report(SUMMARY, signoff_report(tmp_path, OVERALL), REFERENCE, "case",
                          stage=(summaries, stage_signoff(tmp_path, stage_items(pg_table,
                                                                                 h_table))))
    lines = text.splitlines()
    pg = next(line for line in lines if line.startswith("| tt_025C_1v80_pg | 0.9000 | 0.9000 |"))
    h = next(line for line in lines if line.startswith("| tt_025C_1v80_h | 1.8000 | 1.8000 |"))
    assert pg.endswith(pg_worst) and h.endswith(h_worst)
    assert "| tt_025C_1v80_h | C1 | 7.800 | 7.700 | 7.600 to 7.900 |" in lines
    assert "| tt_025C_1v80_pg | A&C1&C2 | 8.5 | 0.375 |" in lines
    assert "| tt_025C_1v80_h | 201.9 | 50.2 |" in lines
    assert "## 6 Sign-off" in lines
    assert "| reference | n/a | 0 of 0 |  |" in lines


def test_library_report_stage_corner_without_arc_item_fails(tmp_path):
    summaries = {"nc_pd": stage_summary(tmp_path, "nc_pd", 1.8, 0.7978, 8.5)}
    with pytest.raises(ReportError, match=f"no delay or slew item of {STAGE} at "
                                          "tt_025C_1v80_nc_pd"):
        library_report(SUMMARY, signoff_report(tmp_path, OVERALL), REFERENCE, "case",
                       stage=(summaries, stage_signoff(tmp_path, stage_items(3300.0, 100.0))))
