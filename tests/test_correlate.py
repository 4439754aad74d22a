# ----------------------------------------------------------------------------
# test_correlate.py: opened loops, slew rounds, report reading and golden reports
# ----------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from altoloop import correlate, loops, trinv
from altoloop.correlate import (Case, CellDelay, CorrelateError, Point, TimedPath, Timing,
                                case_levels, cell_comparison, iterate, loop_verilog, next_slews,
                                read_report)

ROOT = pathlib.Path(__file__).parents[1]
GOLDEN = ROOT / "tests" / "cases" / "correlate"
CORNER = "tt_025C_1v80"


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


# ----------------------------------------------------------------------------
# Netlist and levels
# ----------------------------------------------------------------------------

def test_mux2i_loop_ties_its_side_inputs_to_ports():
    text = loop_verilog(loops.kind("mux2i_1"))
    assert "module loop_mux2i_1 (B, EN, C1, C2, VB, VP, LO, HI, Y);" in text
    assert "sky130_fd_sc_hd__nand2_1 xenable (.A(EN), .B(B), .Y(n1));" in text
    assert "sky130_fd_sc_hd__mux2i_1 xcell3 (.A0(n3), .A1(HI), .S(LO), .Y(n4));" in text
    assert "alto_loop__trinv_1 xstage (.A(n6), .C1(C1), .C2(C2), .VB(VB), .VP(VP), .Y(Y));" in text
    assert "HI" not in loop_verilog(loops.kind("inv_1"))


@pytest.mark.parametrize("loop, row, levels", [
    ("mux2i_1", "nb_pg", {"EN": 1, "C1": 0, "C2": 1, "HI": 1, "LO": 0}),
    ("nor2_2", "na_pd", {"EN": 1, "C1": 1, "C2": 0, "LO": 0}),
    ("inv_1", "h", {"EN": 1, "C1": 1, "C2": 1}),
])
def test_case_levels_are_the_decks(loop, row, levels):
    assert case_levels(loops.kind(loop), trinv.row(row)) == levels


@pytest.mark.parametrize("loops_, rows, libraries, message", [
    (["nokit_1"], None, ["own"], "no loop kind 'nokit_1'"),
    (["inv_1"], ["nd_pg"], ["own"], "no row 'nd_pg'"),
    (["inv_1"], ["h"], ["nokit"], "no library nokit"),
])
def test_unknown_loop_row_or_library_fails(loops_, rows, libraries, message):
    with pytest.raises((CorrelateError, loops.LoopError, trinv.StageError), match=message):
        correlate.cases(loops_, rows, libraries)


def test_seventy_cases():
    assert len(correlate.cases()) == 70


# ----------------------------------------------------------------------------
# Slews carried round the loop
# ----------------------------------------------------------------------------

def path(start, end_edge, end_slew, arrival=1.0):
    found = TimedPath(start, arrival=arrival)
    found.points.append(Point("Y", "out", end_edge, end_slew, 0.0, arrival))
    return found


@pytest.mark.parametrize("y_rise, y_fall", [(0.293, 0.017), (0.017, 0.293)])
def test_rise_input_takes_the_fall_start_paths_rise(y_rise, y_fall):
    # A rise at B comes back as a fall at Y and a fall as a rise.
    paths = [path("rise", "fall", y_fall), path("fall", "rise", y_rise)]
    assert next_slews(paths) == (y_rise, y_fall)
    assert next_slews(paths[::-1]) == (y_rise, y_fall)


def test_a_loop_that_does_not_invert_fails():
    with pytest.raises(CorrelateError, match="does not invert"):
        next_slews([path("rise", "rise", 0.1), path("fall", "fall", 0.2)])


def fake_timer(response):
    """time_once for a loop whose output slews are response(rise, fall)."""
    calls = []

    def time_once(rise, fall):
        calls.append((rise, fall))
        y_rise, y_fall = response(rise, fall)
        return [path("rise", "fall", y_fall), path("fall", "rise", y_rise)]
    return time_once, calls


def test_slews_that_agree_stop_after_one_round():
    time_once, calls = fake_timer(lambda rise, fall: (rise * 1.0099, fall / 1.0099))
    rounds, slews, *_ = iterate(time_once, "case", first=(0.1, 0.2))
    assert (rounds, slews, calls) == (1, (0.1, 0.2), [(0.1, 0.2)])


def test_slews_just_past_one_percent_take_a_second_round():
    # From 0.05 ns both, the loop brings back 0.3 and 0.02 ns whatever it is given.
    time_once, calls = fake_timer(lambda rise, fall: (0.3, 0.02))
    rounds, slews, *_ = iterate(time_once, "case")
    assert rounds == 2 and slews == (0.3, 0.02)
    assert calls == [(0.05, 0.05), (0.3, 0.02)]
    time_once, calls = fake_timer(lambda rise, fall: (rise * 1.0102, fall))
    with pytest.raises(CorrelateError, match="after 8 rounds"):
        iterate(time_once, "case", first=(0.1, 0.2))


def test_slews_that_never_agree_fail_by_name():
    time_once, calls = fake_timer(lambda rise, fall: (2 * fall, 2 * rise))
    with pytest.raises(CorrelateError, match=r"inv_1_h_own: input slews .* still differ by "
                                             r"more than 1% .* after 8 rounds"):
        iterate(time_once, "inv_1_h_own")
    assert len(calls) == 8


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

GOLDEN_LOOPS = list(loops.KINDS)


def test_golden_report_reads_and_sums():
    paths = read_report((GOLDEN / "mux2i_1_h.ok").read_text(), "mux2i_1_h.ok")
    assert [p.start_edge for p in paths] == ["rise", "fall"]
    rise = paths[0]
    assert rise.arrival == 1.16706
    assert correlate.cell_delays(rise)[0] == ("xenable", "fall", 0.04448)
    assert correlate.cell_delays(rise)[-1] == ("xstage", "fall", 0.31320)
    assert (rise.end.edge, rise.end.slew) == ("fall", 0.01771)


@pytest.mark.parametrize("change, message", [
    (("xcell2/Y (sky130_fd_sc_hd__mux2i_1)", "xcell2/Y sky130_fd_sc_hd__mux2i_1"),
     "unparsed report line"),
    (("Path Type: max", "Warning: no liberty cell"), "OpenSTA said"),
    (("   0.04258    0.05039    0.18447 v", "   0.04258    0.06039    0.18447 v"),
     "delays sum to"),
])
def test_garbled_report_fails_by_name(change, message):
    text = (GOLDEN / "mux2i_1_h.ok").read_text().replace(*change, 1)
    with pytest.raises(CorrelateError, match=message):
        read_report(text, "case")


def test_report_with_one_path_fails():
    text = (GOLDEN / "mux2i_1_h.ok").read_text()
    first = text[:text.index("Startpoint", 10)]
    with pytest.raises(CorrelateError, match="paths starting rise, a rise and then a fall"):
        read_report(first, "case")


@pytest.mark.parametrize("loop", GOLDEN_LOOPS)
def test_golden_script_gives_its_committed_report(loop):
    # The report is printed to 5 decimals of a ns, so it is compared as text.
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = GOLDEN / f"{loop}_h.tcl"
    fresh = correlate.golden_report(script, ROOT)
    assert fresh == (GOLDEN / f"{loop}_h.ok").read_text()


# ----------------------------------------------------------------------------
# Libraries and comparison
# ----------------------------------------------------------------------------

def test_missing_library_fails_by_name(tmp_path):
    with pytest.raises(CorrelateError, match=r"inv_1_h_own: no library .*alto_loop.lib"):
        correlate.time_case(Case("inv_1", "h", "own"), tmp_path, CORNER, tmp_path / "runs")


def timing(loop, row, library, arrivals):
    paths = [path("rise", "fall", 0.02, arrivals[0]), path("fall", "rise", 0.2, arrivals[1])]
    return Timing(Case(loop, row, library), 2, 0.2, 0.02, paths)


def test_comparison_against_half_the_period():
    table = {"loops": {"inv_1": {"rows": {"h": {"period": 1.3e-9}}}}}
    # OpenSTA 0.66 and 0.70 ns, half-period 0.68 ns against 0.65 ns: +4.615%.
    found = correlate.compare([timing("inv_1", "h", "own", (0.66, 0.70))], table)[0]
    assert found.error == near(0.68 / 0.65 - 1)
    assert found.within and found.bound == 0.10
    # 0.7151 ns is 10.015% over, past the own bound and within the shipped class bound.
    over = correlate.compare([timing("inv_1", "h", "own", (0.7151, 0.7151)),
                              timing("inv_1", "h", "shipped", (0.7151, 0.7151))], table)
    assert [c.within for c in over] == [False, True]
    assert correlate.misses(over) == [over[0]]


def test_comparison_without_a_period_fails():
    with pytest.raises(CorrelateError, match="no period of loop inv_1 row h"):
        correlate.compare([timing("inv_1", "h", "own", (1, 1))], {"loops": {"inv_1": {}}})


def test_reference_offset_hand_computed(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "a,A-Y,combinational,cell_rise,0 0,10,11\n"
                    "a,A-Y,combinational,cell_fall,0 0,20,19\n"
                    "a,A-Y,combinational,rise_transition,0 0,40,50\n")
    assert correlate.reference_offset(path) == (near(0.1), 3)
    with pytest.raises(CorrelateError, match="no reference table from signoff"):
        correlate.reference_offset(tmp_path / "none.csv")
    path.write_text("cell,own_ps,kit_ps\na,ten,11\n")
    with pytest.raises(CorrelateError, match=":2: unreadable figures"):
        correlate.reference_offset(path)


# ----------------------------------------------------------------------------
# Cell by cell
# ----------------------------------------------------------------------------

def stage_delays(scale=1.0):
    edges = ["rise", "fall"] * 4
    rise_start = [("b", "n1", edges[k], 40e-12 * scale) for k in range(7)]
    fall_start = [("b", "n1", edges[k + 1], 50e-12 * scale) for k in range(7)]
    return rise_start + fall_start


def golden_timing():
    paths = read_report((GOLDEN / "inv_1_h.ok").read_text(), "inv_1_h.ok")
    return Timing(Case("inv_1", "h", "own"), 2, 0.07, 0.018, paths)


def test_cell_comparison_pairs_each_cell_with_its_stage():
    cells = cell_comparison(golden_timing(), stage_delays())
    assert len(cells) == 14
    first = cells[0]
    assert (first.instance, first.start_edge, first.out_edge) == ("xenable", "rise", "fall")
    assert first.error == near(first.sta / 40e-12 - 1)
    assert cells[7].instance == "xenable" and cells[7].start_edge == "fall"
    assert first.key == "correlate:cell:inv_1:h:xenable:rise_start"


def test_cell_comparison_with_the_edges_swapped_fails():
    swapped = stage_delays()
    swapped = [(a, b, "fall" if e == "rise" else "rise", d) for a, b, e, d in swapped]
    with pytest.raises(CorrelateError, match="has a fall in and a fall out"):
        cell_comparison(golden_timing(), swapped)
    with pytest.raises(CorrelateError, match="13 ngspice stage delays, 14 expected"):
        cell_comparison(golden_timing(), stage_delays()[:-1])


@pytest.mark.parametrize("sta, spice, missed", [(125.1, 100.0, True), (124.9, 100.0, False),
                                                (74.9, 100.0, True), (75.1, 100.0, False)])
def test_cell_bound_just_past_each_side(sta, spice, missed):
    cell = CellDelay(Case("inv_1", "h", "own"), "xcell5", "fall", "fall", sta * 1e-12,
                     spice * 1e-12)
    assert (correlate.cell_misses([cell]) == [cell]) == missed
    other = CellDelay(Case("inv_1", "na_pg", "own"), "xcell5", "fall", "fall", sta * 1e-12,
                      spice * 1e-12)
    assert correlate.cell_misses([other]) == []


def test_closed_loop_delays_need_the_measured_period():
    class Plot:
        time = __import__("numpy").linspace(0, 1e-9, 11)

        def __getitem__(self, name):
            return __import__("numpy").zeros(11)
    with pytest.raises(loops.LoopError, match="v\\(n1\\) rises 0 times, fewer than the 4"):
        loops.loop_stage_delays(Plot(), 1.8, None, "case")


def test_percent_never_prints_a_negative_zero():
    assert correlate.percent(-0.0000317) == "+0.00%"
    assert correlate.percent(-0.0001) == "-0.01%"
    assert correlate.percent(0.118252) == "+11.83%"


def test_plain_ring_netlist_and_missing_library(tmp_path):
    text = correlate.ring_verilog()
    assert "sky130_fd_sc_hd__inv_1 xcell1 (.A(n1), .Y(n2));" in text
    assert "sky130_fd_sc_hd__inv_1 xcell6 (.A(n6), .Y(Y));" in text
    assert text.count("sky130_fd_sc_hd__inv_1 ") == 6
    with pytest.raises(CorrelateError, match=r"ring_plain_own: no library"):
        correlate.time_plain_ring(tmp_path, CORNER, "own", tmp_path / "runs")
