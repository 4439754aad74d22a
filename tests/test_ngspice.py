# ----------------------------------------------------------------------------
# test_ngspice.py: session runner acceptance and memory
# ----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from altoloop.ngspice import (SPICEINIT, Deck, NgspiceError, Run, accept, accepted_plots, chunks,
                              format_value, run_all, run_ngspice, run_session, session_text,
                              split_log, tran_line)
from altoloop.raw import read_plot

CASES = Path(__file__).parent / "cases"

STOP = 3e-9
TRAN = tran_line(10e-12, STOP, 10e-12)


def deck(name, alterables):
    return Deck(name, (CASES / f"session_{name}.sp").read_text(), alterables)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

ABORT = deck("abort", {"@vin[pwl]": [0, 0, 1e-9, 0, 1.1e-9, 1.0]})
ABORT_VECTORS = ("v(b)", "v(d)")
LOW_STEP = {"@vin[pwl]": [0, 0, 1e-9, 0, 1.1e-9, 0.2]}

ORDER = deck("order", {
    "@vin[pwl]":           [0, 0, 1e-9, 0, 1.2e-9, 1.0],
    "@vaux[pwl]":          [0, 0.5],
    "@cload[capacitance]": 10e-15,
})
ORDER_VECTORS = ("v(b)", "v(y)", "v(z)")

EARLY = Run("early", TRAN, ORDER_VECTORS, {
    "@vin[pwl]":           [0, 0, 0.2e-9, 0, 0.3e-9, 1.8, 2e-9, 1.8, 2.1e-9, 0],
    "@vaux[pwl]":          [0, 1.2, 2e-9, 0.3],
    "@cload[capacitance]": 40e-15,
}, STOP)
LATE = Run("late", TRAN, ORDER_VECTORS, {
    "@vin[pwl]":           [0, 0, 0.5e-9, 0.6],
    "@vaux[pwl]":          [0, -0.4],
    "@cload[capacitance]": 2e-15,
}, STOP)
TARGET = Run("target", TRAN, ORDER_VECTORS,
             {"@vin[pwl]": [0, 0, 0.8e-9, 0, 1.0e-9, 1.5]}, STOP)

LADDER = deck("ladder", {"@cload[capacitance]": 50e-15})

# Measured on ngspice 45 with the 50 ladder runs: 14 988 kB peak with
# destroy all (14 660 kB for one run alone), 153 676 kB without it.
RSS_BOUND_KB = 22_000


def abort_run(name, values=None):
    return Run(name, TRAN, ABORT_VECTORS, values or {}, STOP)


def blocks(text):
    """Lines of each run in a session text, between its echo markers."""
    found = re.findall(r"^echo @@alto begin (\w+)\n(.*?)^echo @@alto end \1$", text, re.M | re.S)
    return {name: body.splitlines() for name, body in found}


def run_text(text, folder):
    """Run ngspice on a session text of our own; return its log and peak RSS."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "session.sp").write_text(text)
    exit_code, peak_rss_kb, _ = run_ngspice(folder)
    assert exit_code == 0, f"ngspice exit {exit_code} in {folder}"
    return (folder / "session.log").read_text(), peak_rss_kb


def same_vectors(first, second):
    assert first.names == second.names
    return all(first[name].tobytes() == second[name].tobytes() for name in first.names)


# ----------------------------------------------------------------------------
# Forced abort
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_abort_refused_between_good_runs(tmp_path):
    runs = [abort_run("before", LOW_STEP), abort_run("step"), abort_run("after", LOW_STEP)]
    session = run_session(ABORT, runs, tmp_path / "abort")

    assert session.exit_code == 0
    assert session.results["before"].accepted
    assert session.results["after"].accepted
    step = session.results["step"]
    assert not step.accepted
    assert step.plot is None
    assert step.error.startswith("run step: ")
    assert "Timestep too small" in step.error


@pytest.mark.ngspice
def test_abort_raw_reads_so_log_and_stop_catch_it(tmp_path):
    folder = tmp_path / "abort"
    run = abort_run("step")
    run_session(ABORT, [run], folder)

    # short but well formed
    plot = read_plot(folder / "step.raw", required=ABORT_VECTORS)
    last = float(plot.time[-1])
    assert 0.5e-9 < last < 0.9 * STOP

    # the log alone
    segment = split_log((folder / "session.log").read_text())["step"]
    assert segment["ended"]
    at_last = Run("step", TRAN, ABORT_VECTORS, {}, last)
    result = accept(at_last, folder, segment)
    assert not result.accepted
    assert "Timestep too small" in result.error

    # the stop time alone
    clean = {"lines": [line for line in segment["lines"] if "too small" not in line
                       and "aborted" not in line], "ended": True}
    result = accept(run, folder, clean)
    assert not result.accepted
    assert result.error.startswith("run step: last point")


# ----------------------------------------------------------------------------
# Stop time
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("offset, accepted", [
    (+2e-9,   False),
    (-2e-9,   False),
    (+0.5e-9, True),
    (-0.5e-9, True),
])
def test_stop_time_tolerance(tmp_path, offset, accepted):
    folder = tmp_path / "order"
    session = run_session(ORDER, [TARGET], folder)
    assert session.results["target"].accepted

    segment = {"lines": [], "ended": True}
    shifted = Run("target", TRAN, ORDER_VECTORS, {}, STOP * (1 + offset))
    result = accept(shifted, folder, segment)
    assert result.accepted == accepted
    if not accepted:
        assert result.error.startswith("run target: last point")


# ----------------------------------------------------------------------------
# Log segments and raw files
# ----------------------------------------------------------------------------

LOG = (CASES / "session_cut.txt").read_text()


def test_split_log():
    segments = split_log(LOG)
    assert set(segments) == {"done", "cut"}
    assert segments["done"] == {"lines": ["No. of Data Rows : 311", 'binary raw file "done.raw"'],
                                "ended": True}
    assert not segments["cut"]["ended"]
    assert "@@alto end other" in segments["cut"]["lines"]


def test_unfinished_and_missing_runs(tmp_path):
    segments = split_log(LOG)
    cut = accept(Run("cut", "op", ("v(b)",)), tmp_path, segments["cut"])
    assert not cut.accepted
    assert cut.error.startswith("run cut: did not finish")

    absent = accept(Run("absent", "op", ("v(b)",)), tmp_path, segments.get("absent"))
    assert not absent.accepted
    assert absent.error.startswith("run absent: never started")


def test_missing_and_garbled_raw(tmp_path):
    segment = split_log(LOG)["done"]
    run = Run("done", "op", ("v(b)",))

    missing = accept(run, tmp_path, segment)
    assert not missing.accepted
    assert missing.error.startswith("run done: ")
    assert "no such file" in missing.error

    (tmp_path / "done.raw").write_text("Title: done\nPlotname: Operating Point\nnot a header\n")
    garbled = accept(run, tmp_path, segment)
    assert not garbled.accepted
    assert garbled.error.startswith("run done: ")
    assert "done.raw" in garbled.error


@pytest.mark.ngspice
def test_truncated_raw_and_absent_vector(tmp_path):
    folder = tmp_path / "order"
    run_session(ORDER, [TARGET], folder)
    segment = {"lines": [], "ended": True}

    absent = Run("target", TRAN, ("v(b)", "v(q)"), {}, STOP)
    result = accept(absent, folder, segment)
    assert not result.accepted
    assert result.error.startswith("run target: ")
    assert "'v(q)'" in result.error

    raw = folder / "target.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    result = accept(TARGET, folder, segment)
    assert not result.accepted
    assert result.error.startswith("run target: ")
    assert "truncated" in result.error


@pytest.mark.ngspice
def test_run_named_after_a_failure_word(tmp_path):
    named = Run("no_error", TRAN, ORDER_VECTORS, {}, STOP)
    session = run_session(ORDER, [named], tmp_path / "order")
    result = session.results["no_error"]
    assert result.accepted, result.error


# ----------------------------------------------------------------------------
# Peak memory
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_peak_memory_with_and_without_destroy(tmp_path):
    # Kept plots would hold 50 runs x 10k points x 35 vectors x 8 bytes,
    # about 140 MB.
    stop = 10e-9
    runs = [Run(f"load_{index}", tran_line(1e-12, stop, 1e-12), ("v(n1)", "v(n16)", "v(n32)"),
                {"@cload[capacitance]": (50 + index) * 1e-15}, stop)
            for index in range(50)]

    # both sessions at once
    text = session_text(LADDER, runs)
    kept_text, destroys = re.subn(r"^destroy all\n", "", text, flags=re.M)
    assert destroys == 50
    with ThreadPoolExecutor(max_workers=1) as pool:
        kept = pool.submit(run_text, kept_text, tmp_path / "kept")
        session = run_session(LADDER, runs, tmp_path / "destroyed")
        kept_log, kept_rss = kept.result()

    assert all(result.accepted for result in session.results.values())
    assert len(session.results["load_0"].plot.time) > 10_000
    assert session.peak_rss_kb < RSS_BOUND_KB

    kept_segments = split_log(kept_log)
    assert set(kept_segments) == {run.name for run in runs}
    assert all(segment["ended"] for segment in kept_segments.values())
    assert kept_rss > RSS_BOUND_KB
    assert kept_rss - session.peak_rss_kb > 100_000


@pytest.mark.ngspice
def test_peak_memory_leaves_out_the_caller(tmp_path):
    # A child started straight from this process would report this peak.
    ballast = np.ones(150_000_000 // 8)
    session = run_session(ORDER, [TARGET], tmp_path / "order")
    assert ballast.sum() == ballast.size
    assert session.results["target"].accepted
    assert 5_000 < session.peak_rss_kb < RSS_BOUND_KB


# ----------------------------------------------------------------------------
# Run order
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_same_run_after_different_predecessors(tmp_path):
    after_early = run_session(ORDER, [EARLY, TARGET], tmp_path / "early")
    after_late = run_session(ORDER, [LATE, TARGET], tmp_path / "late")
    fresh = run_session(ORDER, [TARGET], tmp_path / "fresh")
    plots = [session.results["target"].plot for session in (after_early, after_late, fresh)]
    assert all(plot is not None for plot in plots)

    # the predecessors really differ
    early, late = after_early.results["early"].plot, after_late.results["late"].plot
    assert not np.array_equal(early["v(z)"][:100], late["v(z)"][:100])

    assert same_vectors(plots[0], plots[1])
    assert same_vectors(plots[0], plots[2])


@pytest.mark.ngspice
@pytest.mark.parametrize("target", ["@cload[capacitance]", "@vaux[pwl]"])
def test_omitted_alter_keeps_earlier_value(tmp_path, target):
    text = session_text(ORDER, [EARLY, TARGET])
    head, tail = text.split("echo @@alto begin target\n")
    line = f"alter {target} = {format_value(ORDER.alterables[target])}\n"
    assert tail.count(line) == 1
    log, _ = run_text(head + "echo @@alto begin target\n" + tail.replace(line, ""),
                      tmp_path / "omitted")
    omitted = accept(TARGET, tmp_path / "omitted", split_log(log)["target"])
    assert omitted.accepted, omitted.error

    fresh = run_session(ORDER, [TARGET], tmp_path / "fresh").results["target"]
    assert fresh.accepted, fresh.error
    assert not np.array_equal(omitted.plot["v(y)"], fresh.plot["v(y)"])


# ----------------------------------------------------------------------------
# Session text and run checks
# ----------------------------------------------------------------------------

def test_every_alterable_in_every_run():
    text = session_text(ORDER, [EARLY, TARGET])
    runs = blocks(text)
    assert list(runs) == ["early", "target"]

    alters = {name: [line for line in lines if line.startswith("alter ")]
              for name, lines in runs.items()}
    assert alters["early"] == [
        "alter @vin[pwl] = [ 0 0 2e-10 0 3e-10 1.8 2e-09 1.8 2.1e-09 0 ]",
        "alter @vaux[pwl] = [ 0 1.2 2e-09 0.3 ]",
        "alter @cload[capacitance] = 4e-14",
    ]
    assert alters["target"] == [
        "alter @vin[pwl] = [ 0 0 8e-10 0 1e-09 1.5 ]",
        "alter @vaux[pwl] = [ 0 0.5 ]",
        "alter @cload[capacitance] = 1e-14",
    ]

    for name, lines in runs.items():
        assert lines[3] == TRAN
        assert lines[-1] == f"write {name}.raw v(b) v(y) v(z)"
    assert text.count("\ndestroy all\n") == 2
    assert text.rstrip().endswith("quit\n.endc\n.end")


def test_unknown_alterable():
    stray = Run("stray", TRAN, ORDER_VECTORS, {"@cmissing[capacitance]": 1e-15}, STOP)
    with pytest.raises(NgspiceError, match=r"deck order: no alterable @cmissing\[capacitance\]"):
        session_text(ORDER, [TARGET, stray])


def test_repeated_run_names():
    with pytest.raises(NgspiceError, match="repeat"):
        session_text(ORDER, [TARGET, EARLY, TARGET])


@pytest.mark.parametrize("name", ["", "1st", "run-1", "run 1", "run.raw", "_run"])
def test_bad_run_name(name):
    with pytest.raises(NgspiceError, match="plain identifier"):
        Run(name, "op", ("v(b)",))


@pytest.mark.parametrize("analysis", ["", "ac dec 10 1 1g", "dc vin 0 1 0.1", "noise v(b) vin"])
def test_unknown_analysis(analysis):
    with pytest.raises(NgspiceError, match="is not tran or op"):
        Run("one", analysis, ("v(b)",), {}, STOP)


@pytest.mark.parametrize("stop", [None, 0, -1e-9, float("inf"), float("nan")])
def test_transient_needs_stop(stop):
    with pytest.raises(NgspiceError, match="stop time"):
        Run("one", TRAN, ("v(b)",), {}, stop)


@pytest.mark.parametrize("vectors", ["v(b)", (), []])
def test_vectors_must_be_a_list(vectors):
    with pytest.raises(NgspiceError, match="vectors"):
        Run("one", TRAN, vectors, {}, 1e-9)


def test_run_all_without_jobs():
    assert run_all([], workers=4) == []


def test_operating_point_needs_no_stop():
    assert not Run("one", "op", ("v(b)",)).transient


# ----------------------------------------------------------------------------
# Process pool
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_run_all_order_and_failures(tmp_path):
    failing = [abort_run("before", LOW_STEP), abort_run("step"),
               Run("stray_vector", TRAN, ("v(b)", "v(nowhere)"), LOW_STEP, STOP),
               abort_run("after", LOW_STEP)]
    jobs = [(ORDER, [EARLY], tmp_path / "first"),
            (ABORT, failing, tmp_path / "second"),
            (ORDER, [TARGET], tmp_path / "third")]
    sessions = run_all(jobs, workers=2)

    assert [session.folder for session in sessions] == [folder for _, _, folder in jobs]
    assert [list(session.results) for session in sessions] == \
        [[run.name for run in runs] for _, runs, _ in jobs]
    for (_, runs, folder), session in zip(jobs, sessions):
        assert (folder / "session.log").is_file()
        assert all(result.plot is None or result.plot.path.parent == folder
                   for result in session.results.values())

    with pytest.raises(NgspiceError) as error:
        accepted_plots(sessions)
    message = str(error.value)
    assert message.startswith("2 runs failed:")
    assert "run step: " in message
    assert "run stray_vector: " in message
    for name in ("early", "before", "after", "target"):
        assert f"run {name}:" not in message

    plots = accepted_plots([sessions[0], sessions[2]])
    assert set(plots) == {"early", "target"}


@pytest.mark.ngspice
def test_accepted_plots_repeated_run(tmp_path):
    first = run_session(ORDER, [TARGET], tmp_path / "first")
    second = run_session(ORDER, [TARGET], tmp_path / "second")
    with pytest.raises(NgspiceError, match="run target: repeated in .*second"):
        accepted_plots([first, second])


# ----------------------------------------------------------------------------
# Chunks
# ----------------------------------------------------------------------------

def test_chunks():
    runs = [Run(f"run_{index}", "op", ("v(b)",)) for index in range(5)]
    parts = chunks(runs, 2)
    assert [len(part) for part in parts] == [2, 2, 1]
    assert [run for part in parts for run in part] == runs
    assert [len(part) for part in chunks(runs, 5)] == [5]
    assert [len(part) for part in chunks(runs, 6)] == [5]


@pytest.mark.parametrize("size", [0, -1])
def test_chunks_bad_size(size):
    with pytest.raises(NgspiceError, match="at least 1"):
        chunks([Run("one", "op", ("v(b)",))], size)
