# ----------------------------------------------------------------------------
# test_cache.py: run keys, the run cache and batches
# ----------------------------------------------------------------------------

import hashlib
import math
import os
import re
import shutil
import string
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from altoloop import ngspice
from altoloop.ngspice import (Deck, NgspiceError, Run, cache_entry, cache_folder, include_digests,
                              ngspice_version, run_all, run_batch, run_key, run_ngspice,
                              run_session, tran_line)

CASES = Path(__file__).parent / "cases"

STOP = 3e-9
TRAN = tran_line(10e-12, STOP, 10e-12)
VECTORS = ("v(b)",)

ABORT = Deck("abort", (CASES / "session_abort.sp").read_text(),
             {"@vin[pwl]": [0, 0, 1e-9, 0, 1.1e-9, 1.0]})
LOW_STEP = {"@vin[pwl]": [0, 0, 1e-9, 0, 1.1e-9, 0.2]}
LOWER_STEP = {"@vin[pwl]": [0, 0, 1e-9, 0, 1.1e-9, 0.1]}


def divider(folder):
    """The divider deck, with its included files copied into folder."""
    for name in ("cache_load.inc", "cache_shunt.inc", "cache_sections.lib"):
        shutil.copy(CASES / name, folder / name)
    template = string.Template((CASES / "cache_divider.sp").read_text())
    text = template.substitute(load=folder / "cache_load.inc")
    return Deck("divider", text, {"@vin[pwl]": [0, 0, 1e-9, 0, 1.2e-9, 1.0]})


def step_run(name, top=1.0, stop=STOP):
    return Run(name, tran_line(10e-12, stop, 10e-12), VECTORS,
               {"@vin[pwl]": [0, 0, 1e-9, 0, 1.2e-9, top]}, stop)


def abort_run(name, values=None):
    return Run(name, TRAN, ("v(b)", "v(d)"), values or {}, STOP)


def same_vectors(first, second):
    assert first.names == second.names
    return all(first[name].tobytes() == second[name].tobytes() for name in first.names)


def entries(cache):
    return sorted(path for path in Path(cache).rglob("*") if path.is_file())


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ----------------------------------------------------------------------------
# Hits
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_same_run_twice_simulates_nothing(tmp_path):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    runs = [step_run("full"), step_run("half", 0.5)]

    first = run_batch([(deck, runs)], tmp_path / "first", cache)
    assert (first.planned, first.cached, first.simulated, len(first.sessions)) == (2, 0, 2, 1)
    assert 0 < first.cpu_seconds < math.inf
    assert len(entries(cache)) == 2

    again = run_batch([(deck, runs)], tmp_path / "again", cache)
    assert (again.planned, again.cached, again.simulated, again.sessions) == (2, 2, 0, [])
    assert again.cpu_seconds == pytest.approx(0.0, abs=0)
    assert not (tmp_path / "again").exists()
    for name in ("full", "half"):
        assert again.plots[name].path.parent.parent == cache
        assert same_vectors(first.plots[name], again.plots[name])

    # the full and half steps really differ
    assert not np.array_equal(first.plots["full"]["v(b)"], first.plots["half"]["v(b)"])

    renamed = run_batch([(deck, [step_run("renamed")])], tmp_path / "renamed", cache)
    assert (renamed.cached, renamed.simulated) == (1, 0)
    assert same_vectors(first.plots["full"], renamed.plots["renamed"])


@pytest.mark.ngspice
def test_sessions_numbered_per_deck(tmp_path):
    deck = divider(tmp_path)
    batches = [(deck, [step_run("one"), step_run("two", 0.9), step_run("three", 0.8)]),
               (deck, [step_run("four", 0.7)])]
    result = run_batch(batches, tmp_path / "runs", runs_per_session=2, workers=2)
    assert [session.folder.name for session in result.sessions] == \
        ["divider.000", "divider.001", "divider.002"]
    assert [list(session.results) for session in result.sessions] == \
        [["one", "two"], ["three"], ["four"]]
    assert (result.planned, result.cached, result.simulated) == (4, 0, 4)
    assert set(result.plots) == {"one", "two", "three", "four"}


def test_repeated_names_over_the_batch(tmp_path):
    deck = divider(tmp_path)
    batches = [(deck, [step_run("one")]), (deck, [step_run("two"), step_run("one", 0.5)])]
    with pytest.raises(NgspiceError, match="run names repeat in the batch: one$"):
        run_batch(batches, tmp_path / "runs", tmp_path / "cache")
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def test_key_ignores_the_name(tmp_path):
    deck = divider(tmp_path)
    assert run_key(deck, step_run("one"), "v") == run_key(deck, step_run("two"), "v")
    assert re.fullmatch(r"[0-9a-f]{64}", run_key(deck, step_run("one"), "v"))


def test_key_follows_the_alter_text(tmp_path):
    deck = divider(tmp_path)
    key = run_key(deck, step_run("one"), "v")

    # 12 significant digits are written, so the 13th changes no text
    assert run_key(deck, step_run("one", 1.0 + 1e-13), "v") == key
    assert run_key(deck, step_run("one", 1.0 + 1e-11), "v") != key


def test_key_follows_every_part(tmp_path):
    deck = divider(tmp_path)
    run = step_run("one")
    key = run_key(deck, run, "v")

    changed = [
        (Deck(deck.name, deck.text + "* note\n", deck.alterables), run, "v"),
        (Deck(deck.name, deck.text, deck.alterables, {"@vin[pwl]": "base"}), run, "v"),
        (deck, Run("one", TRAN, ("v(b)", "v(a)"), run.values, STOP), "v"),
        (deck, Run("one", TRAN, run.vectors, run.values, STOP * (1 + 1e-15)), "v"),
        (deck, Run("one", tran_line(5e-12, STOP, 10e-12), run.vectors, run.values, STOP), "v"),
        (deck, run, "w"),
    ]
    keys = [run_key(*parts) for parts in changed]
    assert key not in keys
    assert len(set(keys)) == len(keys)


# ----------------------------------------------------------------------------
# Included files
# ----------------------------------------------------------------------------

def test_include_walk_follows_every_section(tmp_path):
    divider(tmp_path)
    library = tmp_path / "cache_sections.lib"
    deck = Deck("sections", f'* sections\n.LIB "{library}" fast\n')
    assert include_digests(deck) == [digest(library), digest(tmp_path / "cache_shunt.inc"),
                                     digest(tmp_path / "cache_load.inc")]


def test_include_walk_quoting_and_case(tmp_path):
    divider(tmp_path)
    load, shunt = tmp_path / "cache_load.inc", tmp_path / "cache_shunt.inc"
    for line in (f".include {load}", f".INCLUDE '{load}'", f"  .inc \"{load}\"",
                 f".lib {tmp_path / 'cache_sections.lib'} slow"):
        digests = include_digests(Deck("quoting", f"* quoting\n{line}\n"))
        assert digest(load) in digests and digest(shunt) in digests, line


def test_include_walk_skips_comments(tmp_path):
    deck = Deck("comment", "* comment\n* .include /nowhere/cache_gone.inc\nr1 a 0 1k\n")
    assert include_digests(deck) == []


@pytest.mark.ngspice
def test_changed_included_file_misses(tmp_path):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    shunt = tmp_path / "cache_shunt.inc"
    original = shunt.read_text()
    version = ngspice_version()

    first = run_batch([(deck, [step_run("one")])], tmp_path / "first", cache)
    key = run_key(deck, step_run("one"), version)

    # nested include, same name and deck text
    shunt.write_text(original.replace("10k", "20k"))
    assert run_key(deck, step_run("one"), version) != key
    second = run_batch([(deck, [step_run("one")])], tmp_path / "second", cache)
    assert (second.cached, second.simulated) == (0, 1)
    assert not np.array_equal(first.plots["one"]["v(b)"], second.plots["one"]["v(b)"])

    # the old content gives the old key back
    shunt.write_text(original)
    assert run_key(deck, step_run("one"), version) == key
    third = run_batch([(deck, [step_run("one")])], tmp_path / "third", cache)
    assert (third.cached, third.simulated) == (1, 0)
    assert same_vectors(first.plots["one"], third.plots["one"])


@pytest.mark.ngspice
def test_changed_alter_line_misses(tmp_path):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    run_batch([(deck, [step_run("one")])], tmp_path / "first", cache)

    unchanged = run_batch([(deck, [step_run("one", 1.0 + 1e-13)])], tmp_path / "same", cache)
    assert (unchanged.cached, unchanged.simulated) == (1, 0)

    changed = run_batch([(deck, [step_run("one", 1.0 + 1e-11)])], tmp_path / "changed", cache)
    assert (changed.cached, changed.simulated) == (0, 1)
    assert len(entries(cache)) == 2


@pytest.mark.ngspice
def test_changed_version_misses(tmp_path, monkeypatch):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    version = ngspice_version()
    run_batch([(deck, [step_run("one")])], tmp_path / "first", cache)

    other = version.replace("ngspice-", "ngspice-9")
    assert other != version
    assert run_key(deck, step_run("one"), other) != run_key(deck, step_run("one"), version)
    monkeypatch.setattr(ngspice, "ngspice_version", lambda name="ngspice": other)
    result = run_batch([(deck, [step_run("one")])], tmp_path / "second", cache)
    assert (result.cached, result.simulated) == (0, 1)


# A file settled for longer than RACY_SECONDS is trusted by size and mtime.
@pytest.mark.parametrize("age, same", [
    (ngspice.RACY_SECONDS + 0.5, True),
    (ngspice.RACY_SECONDS - 0.5, False),
])
def test_digest_memo_and_recent_files(tmp_path, age, same):
    path = tmp_path / "cache_shunt.inc"
    path.write_text("rshunt b 0 10k\n")
    stamp = time.time_ns() - int(age * 1e9)
    os.utime(path, ns=(stamp, stamp))
    deck = Deck("memo", f"* memo\n.include {path}\n")
    before = include_digests(deck)

    # same size, same mtime
    path.write_text("rshunt b 0 20k\n")
    os.utime(path, ns=(stamp, stamp))
    after = include_digests(deck)
    assert (after == before) == same


def test_missing_included_file_is_named(tmp_path):
    deck = divider(tmp_path)
    load, shunt = tmp_path / "cache_load.inc", tmp_path / "cache_shunt.inc"
    shunt.unlink()
    pattern = re.escape(f"{load}: included file {shunt} not found")
    with pytest.raises(NgspiceError, match=pattern):
        include_digests(deck)
    with pytest.raises(NgspiceError, match=pattern):
        run_batch([(deck, [step_run("one")])], tmp_path / "runs", tmp_path / "cache")
    assert not (tmp_path / "runs").exists()

    absent = tmp_path / "cache_gone.inc"
    gone = Deck("gone", f'* gone\n.include "{absent}"\n')
    pattern = re.escape(f"deck gone: included file {absent} not found")
    with pytest.raises(NgspiceError, match=pattern):
        include_digests(gone)


def test_relative_include_in_the_deck_refused():
    deck = Deck("relative", "* relative\n.include cache_load.inc\n")
    with pytest.raises(NgspiceError, match="deck relative: included file cache_load.inc is not an"):
        include_digests(deck)


# ----------------------------------------------------------------------------
# Failed runs and garbled entries
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_aborted_run_never_stored(tmp_path):
    cache = tmp_path / "cache"
    before, step, after = (abort_run("before", LOW_STEP), abort_run("step"),
                           abort_run("after", LOWER_STEP))
    with pytest.raises(NgspiceError) as error:
        run_batch([(ABORT, [before, step, after])], tmp_path / "first", cache)
    message = str(error.value)
    assert message.startswith("1 runs failed:\n  run step: ")
    assert "Timestep too small" in message
    assert "run before" not in message and "run after" not in message

    version = ngspice_version()
    stored = sorted(cache_entry(cache, run_key(ABORT, run, version)) for run in (before, after))
    assert entries(cache) == stored
    assert not cache_entry(cache, run_key(ABORT, step, version)).exists()

    good = run_batch([(ABORT, [before, after])], tmp_path / "good", cache)
    assert (good.cached, good.simulated) == (2, 0)
    with pytest.raises(NgspiceError, match="run step: .*Timestep too small"):
        run_batch([(ABORT, [step])], tmp_path / "again", cache)
    assert entries(cache) == stored


@pytest.mark.ngspice
def test_interrupted_batch_keeps_finished_runs(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    runs = [abort_run("first", LOW_STEP), abort_run("second", LOWER_STEP)]
    started = []

    def stopping(deck, session_runs, folder, name="ngspice"):
        started.append(folder.name)
        if len(started) == 2:
            raise KeyboardInterrupt
        return run_session(deck, session_runs, folder, name)

    monkeypatch.setattr(ngspice, "run_session", stopping)
    with pytest.raises(KeyboardInterrupt):
        run_batch([(ABORT, runs)], tmp_path / "runs", cache, workers=1, runs_per_session=1)
    assert started == ["abort.000", "abort.001"]
    version = ngspice_version()
    assert entries(cache) == [cache_entry(cache, run_key(ABORT, runs[0], version))]


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", ["truncated", "empty"])
def test_garbled_entry_is_named(tmp_path, damage):
    cache = tmp_path / "cache"
    run = abort_run("good", LOW_STEP)
    run_batch([(ABORT, [run])], tmp_path / "first", cache)
    [entry] = entries(cache)
    assert entry == cache_entry(cache, run_key(ABORT, run, ngspice_version()))

    data = entry.read_bytes()
    entry.write_bytes(data[:-100] if damage == "truncated" else b"")
    pattern = f"run good: cache entry {re.escape(str(entry))} cannot be read"
    with pytest.raises(NgspiceError, match=pattern):
        run_batch([(ABORT, [run])], tmp_path / "second", cache)
    assert not (tmp_path / "second").exists()


@pytest.mark.ngspice
def test_entry_of_another_stop_refused(tmp_path):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    short, long = step_run("short"), step_run("long", stop=2 * STOP)
    run_batch([(deck, [short, long])], tmp_path / "first", cache)

    version = ngspice_version()
    entry = cache_entry(cache, run_key(deck, short, version))
    shutil.copy(cache_entry(cache, run_key(deck, long, version)), entry)
    pattern = f"run short: cache entry {re.escape(str(entry))} last point"
    with pytest.raises(NgspiceError, match=pattern):
        run_batch([(deck, [short])], tmp_path / "second", cache)


# ----------------------------------------------------------------------------
# Cache folder and ngspice version
# ----------------------------------------------------------------------------

def test_cache_folder_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("ALTO_LOOP_CACHE", str(tmp_path / "shared"))
    assert cache_folder() == tmp_path / "shared"
    monkeypatch.setenv("ALTO_LOOP_CACHE", "")
    assert cache_folder() == Path("build/cache")
    monkeypatch.delenv("ALTO_LOOP_CACHE")
    assert cache_folder() == Path("build/cache")


@pytest.mark.ngspice
def test_batch_stores_in_the_environment_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("ALTO_LOOP_CACHE", str(tmp_path / "shared"))
    run = abort_run("one", LOW_STEP)
    run_batch([(ABORT, [run])], tmp_path / "runs", cache_folder())
    assert entries(tmp_path / "shared") == \
        [cache_entry(tmp_path / "shared", run_key(ABORT, run, ngspice_version()))]


def test_cache_entry_layout(tmp_path):
    key = "ab" + "0" * 62
    assert cache_entry(tmp_path, key) == tmp_path / "ab" / f"{key}.raw"


@pytest.mark.ngspice
def test_ngspice_version():
    version = ngspice_version()
    assert re.match(r"\*\* ngspice-\d+", version)
    assert ngspice_version("ngspice") is version


def fake_tool(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("name, script", [
    ("silent",   "exit 0\n"),
    ("rule",     "echo '******'\necho\n"),
    ("failing",  "echo '** ngspice-45 : Circuit level simulation program'\nexit 1\n"),
])
def test_ngspice_version_refused(tmp_path, name, script):
    with pytest.raises(NgspiceError, match=f"{name} -v printed no version"):
        ngspice_version(fake_tool(tmp_path, name, script))


def test_ngspice_version_after_the_rule(tmp_path):
    tool = fake_tool(tmp_path, "banner", "echo '******'\necho '** ngspice-45 : test build'\n")
    assert ngspice_version(tool) == "** ngspice-45 : test build"


def test_ngspice_version_without_the_tool():
    with pytest.raises(NgspiceError, match="nongspice is not on PATH"):
        ngspice_version("nongspice")


# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("workers", [0, -1, 1.5, "2", True])
def test_workers_refused(tmp_path, workers):
    with pytest.raises(NgspiceError, match="workers must be a whole number of at least 1"):
        run_all([], workers=workers)
    with pytest.raises(NgspiceError, match="workers must be a whole number of at least 1"):
        run_batch([(ABORT, [abort_run("one", LOW_STEP)])], tmp_path / "runs", workers=workers)
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_one_worker_accepted(tmp_path):
    assert run_all([], workers=1) == []
    result = run_batch([(ABORT, [abort_run("one", LOW_STEP)])], tmp_path / "runs", workers=1)
    assert (result.planned, result.simulated) == (1, 1)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def low_jobs(folder, sizes):
    jobs, count = [], 0
    for index, size in enumerate(sizes):
        runs = [abort_run(f"run_{count + offset}", LOW_STEP) for offset in range(size)]
        count += size
        jobs.append((ABORT, runs, folder / f"session_{index}"))
    return jobs


@pytest.mark.ngspice
def test_short_batch_prints_nothing(tmp_path, capsys):
    sessions = run_all(low_jobs(tmp_path, [2, 1]), workers=2, progress="short")
    assert len(sessions) == 2
    assert capsys.readouterr().err == ""


@pytest.mark.ngspice
@pytest.mark.parametrize("workers", [1, 3])
def test_progress_past_the_delay(tmp_path, capsys, monkeypatch, workers):
    monkeypatch.setattr(ngspice, "PROGRESS_DELAY", 0.0)
    jobs = low_jobs(tmp_path, [2, 1, 1])
    sessions = run_all(jobs, workers=workers, progress="ladder")
    assert [session.folder for session in sessions] == [folder for _, _, folder in jobs]

    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 3
    counts = [int(re.fullmatch(r"ladder: (\d) of 4 runs", line).group(1)) for line in lines]
    assert counts == sorted(counts)
    assert counts[-1] == 4


@pytest.mark.ngspice
def test_progress_starts_just_past_the_delay(tmp_path, capsys, monkeypatch):
    ticks = iter([100.0, 100.0 + ngspice.PROGRESS_DELAY, 100.0 + ngspice.PROGRESS_DELAY + 1e-6])
    monkeypatch.setattr(ngspice, "time", SimpleNamespace(monotonic=lambda: next(ticks),
                                                         time_ns=time.time_ns))
    run_all(low_jobs(tmp_path, [1, 2]), workers=1, progress="edge")
    assert capsys.readouterr().err == "edge: 3 of 3 runs\n"


@pytest.mark.ngspice
def test_batch_passes_its_label(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(ngspice, "PROGRESS_DELAY", 0.0)
    cache = tmp_path / "cache"
    runs = [abort_run("one", LOW_STEP), abort_run("two", LOWER_STEP)]
    run_batch([(ABORT, runs[:1])], tmp_path / "first", cache, workers=1)
    capsys.readouterr()

    run_batch([(ABORT, runs)], tmp_path / "second", cache, workers=1, label="cells")
    assert capsys.readouterr().err == "cells: 1 of 1 runs\n"


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_cpu_seconds_of_a_real_session(tmp_path):
    session = run_session(ABORT, [abort_run("one", LOW_STEP)], tmp_path / "session")
    assert session.results["one"].accepted
    assert 0 < session.cpu_seconds < math.inf


@pytest.mark.ngspice
@pytest.mark.parametrize("printed, seconds", [
    ("0 15000 0.0",    0.0),
    ("0 15000 0.25",   0.25),
    ("0 15000 -1e-06", None),
    ("0 15000 nan",    None),
    ("0 15000 inf",    None),
    ("0 15000 many",   None),
    ("0 15000",        None),
    ("",               None),
])
def test_launcher_cpu_seconds(tmp_path, monkeypatch, printed, seconds):
    monkeypatch.setattr(ngspice, "LAUNCHER", f"print({printed!r})")
    if seconds is None:
        with pytest.raises(NgspiceError, match="ngspice launcher failed"):
            run_ngspice(tmp_path)
    else:
        assert run_ngspice(tmp_path) == (0, 15000, pytest.approx(seconds, abs=0))
