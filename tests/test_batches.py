# ----------------------------------------------------------------------------
# test_batches.py: batches and states that go on past failures
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from altoloop import loops, ngspice
from altoloop.characterize import Corner
from altoloop.loops import LoopError
from altoloop.ngspice import (NgspiceError, RunResult, SessionResult, cache_entry, ended_sessions,
                              lost_session, ngspice_version, run_batch, run_key, run_session)
from plots import Plot
from test_cache import ABORT, LOW_STEP, LOWER_STEP, abort_run, divider, entries, step_run

TT = Corner.from_name("tt_025C_1v80")


def aborting_batch():
    return [(ABORT, [abort_run("before", LOW_STEP), abort_run("step"),
                     abort_run("after", LOWER_STEP)])]


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("workers, per_session", [(1, 64), (2, 1)])
def test_keep_going_returns_the_aborted_run(tmp_path, workers, per_session):
    cache = tmp_path / "cache"
    result = run_batch(aborting_batch(), tmp_path / "runs", cache, workers=workers,
                       runs_per_session=per_session, keep_going=True)
    assert list(result.failures) == ["step"]
    assert re.match(r"run step: .*Timestep too small", result.failures["step"])
    assert set(result.plots) == {"before", "after"}
    assert (result.planned, result.cached, result.simulated) == (3, 0, 3)

    version = ngspice_version()
    [(_, runs)] = aborting_batch()
    assert entries(cache) == sorted(cache_entry(cache, run_key(ABORT, run, version))
                                    for run in runs if run.name != "step")


@pytest.mark.ngspice
def test_aborted_run_raised_without_keep_going(tmp_path):
    with pytest.raises(NgspiceError, match=r"^1 runs failed:\n  run step: .*Timestep too small"):
        run_batch(aborting_batch(), tmp_path / "runs", tmp_path / "cache")


# ----------------------------------------------------------------------------
# Lost sessions
# ----------------------------------------------------------------------------

def test_lost_session_fails_every_run(tmp_path):
    runs = [abort_run("one"), abort_run("two")]
    session = lost_session((ABORT, runs, tmp_path / "abort.004"), NgspiceError("launcher failed"))
    assert session.folder == tmp_path / "abort.004"
    assert list(session.results) == ["one", "two"]
    for run in runs:
        result = session.results[run.name]
        assert result.run is run and not result.accepted
        assert result.error == (f"run {run.name}: session {tmp_path / 'abort.004'} was lost: "
                                f"NgspiceError: launcher failed")
    assert (session.peak_rss_kb, session.cpu_seconds) == (0, 0.0)


@pytest.mark.ngspice
def test_lost_session_keeps_the_runs_its_log_shows_ended(tmp_path):
    deck = divider(tmp_path)
    runs = [step_run("first"), step_run("second", 0.5)]
    folder = tmp_path / "divider.000"
    run_session(deck, runs, folder)

    # the worker was lost while the second run was still going
    log = folder / "session.log"
    text = log.read_text()
    log.write_text(text[:text.index(f"{ngspice.MARK} end second")])
    session = lost_session((deck, runs, folder), NgspiceError("worker lost"))
    assert session.results["first"].accepted
    assert not session.results["second"].accepted
    assert session.results["second"].error == (f"run second: session {folder} was lost: "
                                               f"NgspiceError: worker lost")

    # an earlier session's folder, left by a worker lost before it cleared it, is not read
    stale = lost_session((deck, [step_run("first", 0.7)], folder), NgspiceError("worker lost"))
    assert not stale.results["first"].accepted


def jobs_of(folder, count):
    return [(ABORT, [abort_run(f"run_{index}")], folder / f"abort.{index:03d}")
            for index in range(count)]


def raising_sessions(monkeypatch, error, bad="abort.001"):
    """run_session stand-in: the session in folder bad raises, the others pass."""
    def session(deck, runs, folder, name="ngspice"):
        if folder.name == bad:
            raise error
        results = {run.name: RunResult(run, plot=Plot(None, {})) for run in runs}
        return SessionResult(folder, results, 1000, 0, 0.5)

    monkeypatch.setattr(ngspice, "run_session", session)


@pytest.mark.parametrize("error", [NgspiceError("ngspice launcher failed (exit 1)"),
                                   OSError(28, "No space left on device")])
def test_session_that_raises_is_lost(tmp_path, monkeypatch, error):
    raising_sessions(monkeypatch, error)
    jobs = jobs_of(tmp_path, 3)
    ended = list(ended_sessions(jobs, 1, keep_going=True))
    assert [index for index, _ in ended] == [0, 1, 2]
    assert ended[0][1].results["run_0"].accepted and ended[2][1].results["run_2"].accepted
    lost = ended[1][1].results["run_1"]
    assert not lost.accepted
    assert f"session {tmp_path / 'abort.001'} was lost: {type(error).__name__}: " in lost.error

    # without keep_going every error is an NgspiceError that names the session
    with pytest.raises(NgspiceError, match="launcher failed|abort.001 was lost: OSError"):
        list(ended_sessions(jobs, 1))


@pytest.mark.ngspice
@pytest.mark.parametrize("workers", [1, 2])
def test_lost_session_in_a_batch(tmp_path, workers):
    # A plain file where the second session's folder goes makes that session
    # raise before ngspice starts.
    runs = [abort_run("first", LOW_STEP), abort_run("second", LOWER_STEP),
            abort_run("third", LOW_STEP)]
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "abort.001").write_text("")
    cache = tmp_path / "cache"

    result = run_batch([(ABORT, runs)], folder, cache, workers=workers, runs_per_session=2,
                       keep_going=True)
    assert list(result.failures) == ["third"]
    assert f"session {folder / 'abort.001'} was lost: " in result.failures["third"]
    assert set(result.plots) == {"first", "second"}
    assert len(entries(cache)) == 2

    # No cache here: with one, only the third run is missing, and its
    # session is abort.000.
    with pytest.raises(NgspiceError, match=f"session {folder / 'abort.001'} was lost: "
                                           "NotADirectoryError"):
        run_batch([(ABORT, runs)], folder, workers=workers, runs_per_session=2)


# ----------------------------------------------------------------------------
# States that go on
# ----------------------------------------------------------------------------

ROWS = ("na_pg", "nb_pg")

# period of each state against the row's own, None for a run that gives none
SCALES = {"base": 1.0, "up": 1.02, "down": 0.98, "flat": None}


def triangle(period, max_step, stop):
    times = np.arange(0.0, stop + max_step / 2, max_step)
    phase = np.mod(times / period + 0.1, 1.0)
    return times, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) * TT.vdd


@pytest.fixture(scope="module")
def kit_case():
    table = loops.read_table(loops.table_path(TT.name))
    return loops.loop_case("inv_1", table, TT)


@pytest.fixture
def case(kit_case):
    return loops.LoopCase(kit_case.name, kit_case.entry, kit_case.deck, kit_case.devices)


def states():
    path = loops.MEASURED_PATHS[0]
    return {"inv_1": [loops.State("base", (), ROWS), loops.State("up", ((path, 1e-3),), ROWS),
                      loops.State("down", ((path, -1e-3),), ROWS),
                      loops.State("flat", ((path, 2e-3),), ROWS)]}


def stand_in(monkeypatch, case, failed=(), cached=()):
    """run_batch stand-in that lists the runs planned. The runs of the states in
    cached come from the cache, and the runs in failed come back failed even
    without keep_going, to reach the check in run_states."""
    planned = []

    def run_batch(batches, folder, cache=None, workers=None, runs_per_session=64,
                  label="ngspice", keep_going=False):
        plots, results, failures, hits = {}, {}, {}, 0
        runs = [run for _, deck_runs in batches for run in deck_runs]
        for run in runs:
            _, tag, row = run.name.split("__")
            period = case.entry["rows"][row]["period"] * (SCALES[tag] or 1.0)
            times, wave = triangle(period, float(run.analysis.split()[4]), run.stop)
            if SCALES[tag] is None:
                wave = np.full_like(times, TT.vdd)
            plot = Plot(times, {"v(n1)": wave})
            if tag in cached:
                plots[run.name] = plot
                hits += 1
            elif run.name in failed:
                failures[run.name] = f"run {run.name}: Timestep too small"
                results[run.name] = RunResult(run, error=failures[run.name])
            else:
                results[run.name] = RunResult(run, plot=plot)
                plots[run.name] = plot
        planned.extend(run.name for run in runs)
        session = SessionResult(folder, results, 2000, 0, 1.5)
        return ngspice.BatchResult(plots, [session], len(runs), hits, failures)

    monkeypatch.setattr(ngspice, "run_batch", run_batch)
    return planned


def test_failed_states_set_aside(tmp_path, monkeypatch, case):
    failed = loops.run_name("inv_1", "down", "nb_pg")
    planned = stand_in(monkeypatch, case, failed={failed}, cached={"base"})
    settings = loops.Settings(tmp_path / "runs", tally=[])
    failures = loops.run_states([case], states(), TT, settings, "states", keep_going=True)

    assert failures == {
        ("inv_1", "down"): f"row nb_pg: run {failed}: Timestep too small",
        ("inv_1", "flat"): "row na_pg: loop inv_1 state flat row na_pg: does not oscillate, "
                           "0 rising crossing(s) of 0.9 V",
    }
    assert set(case.periods) == {"base", "up"}
    for tag in ("base", "up"):
        for row in ROWS:
            period = case.entry["rows"][row]["period"] * SCALES[tag]
            assert case.periods[tag][row] == pytest.approx(period, rel=1e-9, abs=0)
    assert len(planned) == 8
    assert settings.tally == [{"label": "states", "planned": 8, "cached": 2, "simulated": 6,
                               "sessions": 1, "failed": 1, "cpu_seconds": 1.5,
                               "peak_rss_kb": 2000, "longest_ratio": 0.0, "longest_run": ""}]


@pytest.mark.parametrize("reverse", [False, True])
def test_tally_names_the_run_longest_against_its_prediction(tmp_path, monkeypatch, case,
                                                             reverse):
    # base runs at its nominal periods, predicted 1% short; up runs 2% long, predicted
    # at nominal
    nominal = {row: case.entry["rows"][row]["period"] for row in ROWS}
    chosen = [loops.State("base", (), ROWS, predicted=tuple((row, 0.99 * period)
                                                             for row, period in nominal.items())),
              loops.State("up", (), ROWS, predicted=tuple(nominal.items()))]
    stand_in(monkeypatch, case)
    settings = loops.Settings(tmp_path / "runs", tally=[])
    loops.run_states([case], {"inv_1": chosen[::-1] if reverse else chosen}, TT, settings,
                     "longest", keep_going=True)
    line, = settings.tally
    assert line["longest_ratio"] == pytest.approx(1.02, rel=1e-6)
    assert line["longest_run"].startswith("inv_1__up__")


def test_states_with_periods_are_not_run_again(tmp_path, monkeypatch, case):
    case.periods["base"] = {row: 1e-9 for row in ROWS}
    planned = stand_in(monkeypatch, case)
    settings = loops.Settings(tmp_path / "runs", tally=[])
    chosen = {"inv_1": [state for state in states()["inv_1"] if state.tag != "flat"]}
    assert loops.run_states([case], chosen, TT, settings, "again", keep_going=True) == {}
    assert sorted(planned) == sorted(loops.run_name("inv_1", tag, row)
                                     for tag in ("up", "down") for row in ROWS)
    assert case.periods["base"] == {row: 1e-9 for row in ROWS}
    assert [line["planned"] for line in settings.tally] == [4]

    # nothing left to run, so no batch and no tally line
    assert loops.run_states([case], chosen, TT, settings, "again", keep_going=True) == {}
    assert len(planned) == 4 and len(settings.tally) == 1


def test_failed_run_raised_without_keep_going(tmp_path, monkeypatch, case):
    failed = loops.run_name("inv_1", "up", "nb_pg")
    stand_in(monkeypatch, case, failed={failed})
    chosen = {"inv_1": states()["inv_1"][:2]}
    with pytest.raises(LoopError, match=f"^run {failed}: Timestep too small$"):
        loops.run_states([case], chosen, TT, loops.Settings(tmp_path / "runs"), "states")


def test_state_without_a_period_raised_without_keep_going(tmp_path, monkeypatch, case):
    stand_in(monkeypatch, case)
    with pytest.raises(LoopError, match="^loop inv_1 state flat row na_pg: does not oscillate"):
        loops.run_states([case], states(), TT, loops.Settings(tmp_path / "runs"), "states")


# ----------------------------------------------------------------------------
# Refusals in a run's log
# ----------------------------------------------------------------------------

DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
TRUE_DONE      = "Note: True gmin stepping completed"


def test_operating_point_recovered_by_true_gmin_stepping_is_accepted():
    lines = ["Note: Starting dynamic gmin stepping", DYNAMIC_FAILED,
             "Note: Starting true gmin stepping", TRUE_DONE, "Initial Transient Solution"]
    assert ngspice.refusal(lines) == ""


def test_every_stepping_method_failed_is_refused():
    lines = [DYNAMIC_FAILED, "Warning: True gmin stepping failed",
             "Warning: source stepping failed"]
    assert ngspice.refusal(lines) == DYNAMIC_FAILED


def test_a_completed_method_before_the_failure_does_not_recover_it():
    assert ngspice.refusal([TRUE_DONE, DYNAMIC_FAILED]) == DYNAMIC_FAILED


def test_an_abort_after_a_completed_method_is_refused():
    lines = [DYNAMIC_FAILED, TRUE_DONE, "doAnalyses: TRAN:  Timestep too small"]
    assert ngspice.refusal(lines) == "doAnalyses: TRAN:  Timestep too small"


def test_a_completed_method_in_the_next_run_does_not_recover_a_failure():
    text = "\n".join([f"{ngspice.MARK} begin one", DYNAMIC_FAILED, f"{ngspice.MARK} end one",
                      f"{ngspice.MARK} begin two", TRUE_DONE, f"{ngspice.MARK} end two"])
    segments = ngspice.split_log(text)
    assert ngspice.refusal(segments["one"]["lines"]) == DYNAMIC_FAILED
    assert ngspice.refusal(segments["two"]["lines"]) == ""


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small",
                                  "Error: no such vector v(x)", "simulation aborted"])
def test_abort_lines_are_refused_whatever_follows(line):
    assert ngspice.refusal(["Note: ok", line, TRUE_DONE]) == line


def test_raw_file_name_is_left_out_of_the_refusal():
    line = "binary raw file \"error_run.raw\""
    assert ngspice.refusal([line], "error_run.raw") == ""
    assert ngspice.refusal([line]) == line
