# ----------------------------------------------------------------------------
# test_budget.py: loop times, run budget and loops report
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from altoloop import budget, loops, ngspice, trinv
from altoloop.budget import (BudgetError, CacheBenchmark, LoopTime, SessionBenchmark, Timing,
                             cache_benchmark, finish_time, loop_time, one_core_times,
                             proof_budget, session_benchmark)
from altoloop.characterize import Corner
from altoloop.report import ReportError, loops_report

CASES = Path(__file__).parent / "cases"
ROWS = CASES / "budget_rows.json"
CORNER = Corner.from_name("tt_025C_1v80")


def near(expected, rel=1e-12):
    return pytest.approx(expected, rel=rel, abs=0)


def same_times(load, run):
    return {name: LoopTime(load, run, 7, 35, load + 7 * run) for name in loops.KINDS}


def one_slow(name, load=5.0, slow=3.0, fast=1.0):
    times = same_times(load, fast)
    times[name] = LoopTime(load, slow, 7, 35, load + 7 * slow)
    return times


# ----------------------------------------------------------------------------
# Run counts
# ----------------------------------------------------------------------------

def test_stage_counts():
    assert sum(budget.STEPS["interpolated"]) == 55
    assert sum(budget.STEPS["simulated"]) == 91
    assert budget.GRID_RUNS == 324


# Equal times, a load of 10 s and 1 s a run. Runs of each loop a step:
#   proof, interpolated: 350, 300, 2100 -> 6 + 5 + 33 = 44 sessions a loop
#   proof, simulated:    350, 2100, 2100 -> 6 + 33 + 33 = 72 sessions a loop
#   CI sample:           7, 6 (or 42), 42 -> 3 sessions a loop
#   grid:                324 -> 6 sessions a loop
def test_budget_equal_times():
    result = proof_budget(same_times(10.0, 1.0))

    proof = result.proof["interpolated"]
    assert (proof.chips, proof.runs, proof.sessions) == (50, 13_750, 220)
    assert proof.core_seconds == near(13_750 + 220 * 10)
    assert proof.core_hours == near(15_950 / 3600)

    proof = result.proof["simulated"]
    assert (proof.runs, proof.sessions) == (22_750, 360)
    assert proof.core_seconds == near(22_750 + 360 * 10)

    sample = result.ci["interpolated"]
    assert (sample.chips, sample.runs, sample.sessions) == (1, 275, 15)
    assert sample.core_seconds == near(425)
    # five sessions of 17 s, of 16 s and of 52 s, each step on 2 cores
    assert sample.wall_seconds == near(3 * 17 + 3 * 16 + 3 * 52)

    sample = result.ci["simulated"]
    assert (sample.runs, sample.sessions) == (455, 15)
    assert sample.core_seconds == near(605)
    assert sample.wall_seconds == near(3 * 17 + 3 * 52 + 3 * 52)

    assert (result.grid.runs, result.grid.sessions) == (1620, 30)
    assert result.grid.core_seconds == near(1920)
    assert result.cores == 2 and result.runs_per_session == 64


# inv_1 is first in loop order and clkinv_4 last; one of them takes 3 s a
# run, the others 1 s, every load 5 s. CI sample, S interpolated:
#   inv_1 slow:    sessions 26,12,12,12,12 -> 38; 23,11,... -> 34; 131,47,... -> 178
#   clkinv_4 slow: 12,12,12,12,26 -> 50; 11,...,23 -> 45; 47,...,131 -> 225
# Core time is 55 x 3 + 15 + 4 x (55 + 15) = 460 s either way.
@pytest.mark.parametrize("slow, wall", [("inv_1", 250.0), ("clkinv_4", 320.0)])
def test_budget_one_slow_loop(slow, wall):
    result = proof_budget(one_slow(slow))
    sample = result.ci["interpolated"]
    assert sample.core_seconds == near(460)
    assert sample.wall_seconds == near(wall)
    assert result.proof["interpolated"].core_seconds == near(2750 * 3 + 44 * 5 + 4 * (2750 + 44 * 5))


def test_budget_on_one_core_is_the_core_time():
    result = proof_budget(one_slow("mux2i_1"), cores=1)
    for part in (*result.proof.values(), *result.ci.values(), result.grid):
        assert part.wall_seconds == near(part.core_seconds)


@pytest.mark.parametrize("durations, wall", [
    ((3.0, 1.0, 1.0), 3.0),
    ((1.0, 1.0, 3.0), 4.0),
    ((2.0, 5.0, 1.0, 1.0), 5.0),
    ((1.0, 1.0, 2.0, 5.0), 6.0),
])
def test_finish_time_in_both_orders(durations, wall):
    assert finish_time(durations, 2) == wall


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load, rows, message", [
    (10.0, 10.0, "time a run"),
    (10.0, 9.5, "time a run"),
    (10.0, math.nan, "CPU time .* of the 7-run session"),
    (10.0, math.inf, "CPU time .* of the 7-run session"),
    (0.0, 12.0, "model-load CPU time"),
    (-1.0, 12.0, "model-load CPU time"),
])
def test_loop_time_refuses(load, rows, message):
    with pytest.raises(BudgetError, match=message):
        loop_time("inv_1", load, rows, 7, 35)


def test_loop_time():
    timing = loop_time("inv_1", 10.25, 18.65, 7, 35)
    assert timing.run_seconds == near(1.2)
    assert (timing.load_seconds, timing.runs, timing.devices) == (10.25, 7, 35)


@pytest.mark.parametrize("runs", [0, -7, 7.0, True])
def test_loop_time_bad_run_count(runs):
    with pytest.raises(BudgetError, match="runs timed"):
        loop_time("inv_1", 10.0, 20.0, runs, 35)


def test_budget_missing_loop():
    times = same_times(10.0, 1.0)
    del times["mux2i_1"]
    with pytest.raises(BudgetError, match="no one-core time of loop mux2i_1"):
        proof_budget(times)


def test_budget_unknown_loop():
    times = same_times(10.0, 1.0)
    times["nand3_1"] = times["inv_1"]
    with pytest.raises(BudgetError, match="unknown loop nand3_1"):
        proof_budget(times)


@pytest.mark.parametrize("field, value", [
    ("run_seconds", 0.0), ("run_seconds", -1.0), ("run_seconds", math.nan),
    ("load_seconds", 0.0), ("load_seconds", math.inf), ("load_seconds", "10"),
])
def test_budget_bad_time(field, value):
    times = same_times(10.0, 1.0)
    times["a21oi_1"] = replace(times["a21oi_1"], **{field: value})
    with pytest.raises(BudgetError, match="loop a21oi_1"):
        proof_budget(times)


@pytest.mark.parametrize("times", [[], None, {name: 1.0 for name in loops.KINDS}])
def test_budget_garbled_times(times):
    with pytest.raises(BudgetError):
        proof_budget(times)


@pytest.mark.parametrize("cores", [0, 1.5, None])
def test_budget_bad_cores(cores):
    with pytest.raises(BudgetError, match="cores"):
        proof_budget(same_times(10.0, 1.0), cores=cores)


def test_cache_benchmark_refuses_a_filled_cache(tmp_path):
    cache = tmp_path / "cache"
    (cache / "ab").mkdir(parents=True)
    with pytest.raises(BudgetError, match="empty or absent cache folder"):
        cache_benchmark(loops.read_table(ROWS), CORNER, tmp_path / "runs", cache, workers=1)
    assert not (tmp_path / "runs").exists()


def test_cache_benchmark_refuses_a_file(tmp_path):
    cache = tmp_path / "cache"
    cache.write_text("")
    with pytest.raises(BudgetError, match="empty or absent cache folder"):
        cache_benchmark(loops.read_table(ROWS), CORNER, tmp_path / "runs", cache, workers=1)


def fake_batches(monkeypatch, passes):
    """run_batch stand-in that returns one (simulated, cached) pair a pass."""
    remaining = list(passes)

    def run_batch(batches, folder, cache=None, **options):
        simulated, cached = remaining.pop(0)
        session = ngspice.SessionResult(Path(folder), {f"run{i}": None for i in range(simulated)},
                                        0, 0, 1.0)
        return ngspice.BatchResult({}, [session] if simulated else [], simulated + cached, cached)

    monkeypatch.setattr(budget.ngspice, "run_batch", run_batch)


@pytest.mark.parametrize("passes, message", [
    (((7, 0), (1, 6)), "second pass simulated 1 of 7"),
    (((7, 0), (7, 0)), "second pass simulated 7 of 7"),
    (((5, 2), (0, 7)), "first pass read 2 of 7"),
])
def test_cache_benchmark_refuses_a_wrong_pass(tmp_path, monkeypatch, passes, message):
    fake_batches(monkeypatch, passes)
    with pytest.raises(BudgetError, match=message):
        cache_benchmark(loops.read_table(ROWS), CORNER, tmp_path / "runs", tmp_path / "cache")


def test_cache_benchmark_counts(tmp_path, monkeypatch):
    fake_batches(monkeypatch, ((7, 0), (0, 7)))
    result = cache_benchmark(loops.read_table(ROWS), CORNER, tmp_path / "runs", tmp_path / "cache")
    assert (result.loops, result.runs) == (("inv_1",), 7)
    assert (result.first_simulated, result.second_simulated) == (7, 0)
    assert result.ratio == near(result.first_wall / result.second_wall)


@pytest.mark.parametrize("exit_code, log", [
    (1, "Error: Could not find include file /x.spice\n"),
    (0, "Circuit: * loop\nError: unknown subckt: x1 a b nand9\n"),
])
def test_model_load_refused(tmp_path, exit_code, log):
    (tmp_path / "session.log").write_text(log)
    session = ngspice.SessionResult(tmp_path, {}, 0, exit_code, 0.1)
    with pytest.raises(BudgetError, match="loop inv_1: the model load"):
        budget.check_load("inv_1", session)


def test_session_benchmark_missing_loop(tmp_path):
    with pytest.raises(BudgetError, match="no loop nor2_2 in the row table, which holds inv_1"):
        session_benchmark(loops.read_table(ROWS), CORNER, "nor2_2", tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("rows, error, message", [
    ((), BudgetError, "must be named once"),
    (("na_pg", "na_pg"), BudgetError, "must be named once"),
    (("nd_pg",), trinv.StageError, "no row 'nd_pg'"),
])
def test_one_core_times_bad_rows(tmp_path, rows, error, message):
    with pytest.raises(error, match=message):
        one_core_times(loops.read_table(ROWS), CORNER, tmp_path, workers=1, rows=rows)


@pytest.mark.parametrize("table", [{}, {"loops": {}}, {"loops": []},
                                   {"loops": {"inv_1": {"trip": 0.68}}}])
def test_one_core_times_garbled_table(tmp_path, table):
    with pytest.raises(BudgetError, match="no loops|no rows"):
        one_core_times(table, CORNER, tmp_path, workers=1)


def test_empty_session_loads_and_quits():
    deck = ngspice.Deck("load", "* load\nr1 a 0 1k\nv1 a 0 1\n.end\n",
                        {"@r1[resistance]": 1e3}, {"@r1[resistance]": "base_r1"})
    lines = ngspice.session_text(deck, []).splitlines()
    control = lines[lines.index(".control"):]
    assert control == [".control", *ngspice.CONTROL, "let base_r1 = @r1[resistance]", "quit",
                       ".endc", ".end"]


# ----------------------------------------------------------------------------
# Loops report
# ----------------------------------------------------------------------------

def measured_rows(table):
    rows = {}
    for index, (row, values) in enumerate(table["loops"]["inv_1"]["rows"].items()):
        offset = -1e-5 * (index + 1)
        rows[row] = loops.RowMeasure(values["period"], values["rate"], values["stage_rise"],
                                     values["stage_fall"], abs(offset), offset, 2 * offset,
                                     -0.5 * offset)
    return {"inv_1": rows}


def report_inputs(identical=True):
    table = loops.read_table(ROWS)
    times = {"inv_1": LoopTime(10.2441, 1.2337, 7, 35, 18.88)}
    periods = {row: (values["period"], values["period"] * (1 if identical else 1 + 1e-15))
               for row, values in table["loops"]["inv_1"]["rows"].items()}
    session = SessionBenchmark("inv_1", 1, Timing(7, 1, 19.1, 18.9), Timing(7, 7, 80.4, 79.8),
                               79.8 / 18.9, 80.4 / 19.1, periods, identical)
    cache = CacheBenchmark(("inv_1",), 7, 19.4, 0.31, 7, 0, 19.4 / 0.31)
    return {"table": table, "times": times, "session_bench": session, "cache_bench": cache,
            "budget": proof_budget(same_times(10.0, 1.0)), "run_label": "loops run of the case",
            "revision": "abc1234", "rows_measured": measured_rows(table)}


def test_loops_report():
    text = loops_report(**report_inputs())
    lines = text.splitlines()
    assert lines[0] == "# Ring-oscillator loops at tt_025C_1v80"
    assert "Generated from loops run of the case at revision abc1234." in lines[2]
    assert "revision 398b41c with uncommitted changes" in lines[2]
    assert lines[4].startswith(f"Every run takes a maximum time step of the anchor period over "
                               f"{loops.STEPS_A_PERIOD} and a reltol of 1e-5. The setting comes "
                               f"from the precision study")

    for heading in ("## 1 Rows", "## 2 One-core time", "## 3 Run budget",
                    "## 4 Sessions against one process a run", "## 5 Run cache"):
        assert heading in lines
    for header in ("| Loop | Row | VB (V) | VP (V) | Period (ps) | Z rate (V/ns) | Stage share | "
                   "G - VP (mV) | Least (mV) | Greatest (mV) |",
                   "| Loop | Devices | Model load (s) | Time a run (s) | Runs timed |",
                   "| Part | Chips | S at the coarse globals | Runs | Sessions | Core hours |",
                   "| Mode | Runs | ngspice processes | Wall (s) | CPU (s) |",
                   "| Pass | Runs | Simulated | Wall (s) |"):
        index = lines.index(header)
        assert lines[index - 1] == "" and lines[index - 2].endswith(".")

    # rates and delays of the committed na_pg row: 0.3895 V/ns, (3352.7 + 208.6) / 4096.2 ps
    assert ("| inv_1 | na_pg | 0.90000 | 0.90000 | 4096.239 | 0.3895 | 0.869 | -0.010 | -0.020 | "
            "+0.005 |") in lines
    assert "| inv_1 | h | 1.80000 | 1.80000 |" in text
    assert "| inv_1 | 35 | 10.24 | 1.234 | 7 |" in lines
    assert "| proof | 50 | interpolated | 13,750 | 220 | 4.43 |" in lines
    assert "| proof | 50 | simulated | 22,750 | 360 | 7.32 |" in lines
    assert "| CI sample | 1 | interpolated | 275 | 15 | 0.12 |" in lines
    assert "| CI sample | 1 | simulated | 455 | 15 | 0.17 |" in lines
    assert "| grid of global shifts | | | 1,620 | 30 | 0.53 |" in lines
    assert "That is 55 runs" in text and "and 91 when it is simulated" in text
    assert "| one session | 7 | 1 | 19.1 | 18.9 |" in lines
    assert "| one process a run | 7 | 7 | 80.4 | 79.8 |" in lines
    assert "4.2 times the CPU time and 4.2 times the wall time" in text
    assert "every row was bit-identical in both modes" in text
    assert "| filled cache | 7 | 0 | 0.31 |" in lines
    assert "62.6 times faster" in text


def test_loops_report_different_periods():
    text = loops_report(**report_inputs(identical=False))
    assert "every row was NOT identical in both modes" in text


def test_loops_report_missing_row():
    inputs = report_inputs()
    del inputs["rows_measured"]["inv_1"]["nc_pd"]
    with pytest.raises(ReportError, match="loop inv_1 row nc_pd: not measured"):
        loops_report(**inputs)


def test_loops_report_missing_time():
    inputs = report_inputs()
    inputs["times"] = {}
    with pytest.raises(ReportError, match="no one-core time of loop inv_1"):
        loops_report(**inputs)


@pytest.mark.parametrize("key", ["corner", "revision"])
def test_loops_report_table_unnamed(key):
    inputs = report_inputs()
    del inputs["table"][key]
    with pytest.raises(ReportError, match=f"names no {key}"):
        loops_report(**inputs)


@pytest.mark.parametrize("table", [{}, {"loops": {}}, {"corner": "tt_025C_1v80", "loops": None}])
def test_loops_report_garbled_table(table):
    inputs = report_inputs()
    inputs["table"] = table
    with pytest.raises(ReportError, match="holds no loops"):
        loops_report(**inputs)


# ----------------------------------------------------------------------------
# One-core times from ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_one_core_times_one_row(tmp_path):
    # The run is made four times its length, because the CPU of a model load
    # alone varied by more than one 11-period run on a loaded machine.
    table = loops.read_table(ROWS)
    table["loops"]["inv_1"]["rows"]["na_pg"]["stop"] *= 4
    times = one_core_times(table, CORNER, tmp_path, workers=1, rows=("na_pg",))
    assert list(times) == ["inv_1"]
    timing = times["inv_1"]
    _, devices = loops.loop_deck(loops.kind("inv_1"), CORNER)
    assert (timing.runs, timing.devices) == (1, len(devices))
    assert timing.load_seconds > 0 and timing.run_seconds > 0
    assert timing.rows_cpu == near(timing.load_seconds + timing.run_seconds)

    # the load session ran no run, and the rows session ran exactly the one
    assert "@@alto" not in (tmp_path / "inv_1.load" / "session.sp").read_text()
    assert (tmp_path / "inv_1.rows" / "inv_1_na_pg.raw").is_file()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["inv_1.load", "inv_1.rows"]


def test_one_core_times_refuses_a_garbled_row(tmp_path):
    table = json.loads(ROWS.read_text())
    table["loops"]["inv_1"]["rows"]["nc_pd"]["max_step"] = "10p"
    with pytest.raises(BudgetError, match="loop inv_1 row nc_pd: max_step is '10p'"):
        one_core_times(table, CORNER, tmp_path, workers=1)
