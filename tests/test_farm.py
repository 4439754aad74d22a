# ----------------------------------------------------------------------------
# test_farm.py: sessions on a Dask farm and lost workers
# ----------------------------------------------------------------------------

import os
import re
import signal
import socket
import subprocess
import sys
import threading
import time
from pathlib import Path

import dask
import distributed
import pytest

from altoloop import loops, ngspice
from altoloop.characterize import Corner
from altoloop.ngspice import NgspiceError, ngspice_version, run_batch, run_key
from test_cache import STOP, divider, entries, same_vectors, step_run

TT        = Corner.from_name("tt_025C_1v80")
RUNS      = 20
SLOW_STOP = 600e-9     # about 0.2 s of ngspice a run
LONG_STOP = 30e-6      # about 10 s of ngspice, never left to finish
WAIT      = 30.0       # seconds before a stalled wait fails


def sample(stop=STOP):
    """RUNS distinct step tops, so that no two runs share a cache entry."""
    return [step_run(f"step_{index:02d}", 0.5 + index / 40, stop) for index in range(RUNS)]


def stored(cache, names_by_key):
    return {names_by_key[path.stem] for path in Path(cache).glob("*/*.raw")}


def stamp(path):
    status = path.stat()
    return status.st_ino, status.st_mtime_ns


def running_in(folder):
    """Processes whose working folder is folder: the launcher and ngspice."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if os.readlink(entry / "cwd") == str(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def unused_port():
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        return probe.getsockname()[1]


@pytest.fixture
def farm(request):
    # allowed-failures is how often Dask starts a task again after its worker dies
    retries = getattr(request, "param", 3)
    with dask.config.set({"distributed.scheduler.allowed-failures": retries}):
        cluster = distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                           dashboard_address=None)
    try:
        ngspice.set_scheduler(cluster.scheduler_address)
        yield cluster
    finally:
        ngspice.set_scheduler(None)
        cluster.close()


# ----------------------------------------------------------------------------
# Farm against the local pool
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("per_session", [1, 2])
def test_farm_matches_the_local_pool(tmp_path, farm, per_session):
    deck = divider(tmp_path)
    runs = sample()
    farmed = run_batch([(deck, runs)], tmp_path / "farm", tmp_path / "farm_cache",
                       runs_per_session=per_session)
    assert farm.scheduler.task_prefixes["run_session"].state_counts["memory"] == RUNS // per_session

    ngspice.set_scheduler(None)
    local = run_batch([(deck, runs)], tmp_path / "local", tmp_path / "local_cache", workers=2,
                      runs_per_session=per_session)

    assert (farmed.planned, farmed.cached, farmed.simulated, farmed.failures) == (RUNS, 0, RUNS, {})
    assert len(farmed.sessions) == RUNS // per_session
    assert farmed.peak_rss_kb > 0
    assert set(farmed.plots) == set(local.plots) == {run.name for run in runs}
    for run in runs:
        assert same_vectors(farmed.plots[run.name], local.plots[run.name]), run.name

    # same keys in both caches
    relative = [sorted(path.relative_to(cache) for path in entries(cache))
                for cache in (tmp_path / "farm_cache", tmp_path / "local_cache")]
    assert relative[0] == relative[1] and len(relative[0]) == RUNS


def inv_1_states():
    """Ten shifts of PG1 in two rows of the inv_1 loop: twenty runs."""
    return [loops.State(f"farm_{index}", loops.shifted({}, {"xstage.xpg1": (index - 5) * 1e-3}),
                        ("na_pg", "h")) for index in range(RUNS // 2)]


@pytest.mark.ngspice
def test_farm_periods_of_the_inv_1_loop_match_the_local_pool(tmp_path, farm):
    table = loops.stage_table(loops.table_path(TT.name))
    found = {}
    for name in ("farm", "local"):
        if name == "local":
            ngspice.set_scheduler(None)
        case = loops.loop_case("inv_1", table, TT)
        settings = loops.Settings(tmp_path / name, None, 2, 4, [])
        assert loops.run_states([case], {"inv_1": inv_1_states()}, TT, settings, name,
                                keep_going=True) == {}
        assert settings.tally[0]["simulated"] == RUNS
        found[name] = case.periods
    assert len(found["farm"]) == RUNS // 2
    assert found["farm"] == found["local"]
    assert found["farm"]["farm_0"]["na_pg"] != found["farm"]["farm_9"]["na_pg"]


# ----------------------------------------------------------------------------
# Lost workers
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("farm", [3, 0], ids=["rerun", "lost"], indirect=True)
def test_lost_worker_loses_only_unfinished_runs(tmp_path, farm):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    runs = sample(SLOW_STOP)
    names = {run.name for run in runs}
    version = ngspice_version()
    names_by_key = {run_key(deck, run, version): run.name for run in runs}
    folders = {run.name: tmp_path / "farm" / f"divider.{index:03d}"
               for index, run in enumerate(runs)}

    outcome = {}

    def batch():
        try:
            outcome["result"] = run_batch([(deck, runs)], tmp_path / "farm", cache,
                                          runs_per_session=1, keep_going=True)
        except BaseException as error:
            outcome["error"] = error

    client = distributed.Client(farm, set_as_default=False)
    try:
        victim_address, victim = sorted(client.run(os.getpid).items())[0]
        thread = threading.Thread(target=batch, daemon=True)
        thread.start()
        deadline = time.monotonic() + WAIT
        while len(stored(cache, names_by_key)) < 3:
            assert thread.is_alive() and time.monotonic() < deadline, outcome
            time.sleep(0.01)

        # Stamp each finished session's log before the kill, so that a session
        # run a second time in its folder shows as a new file.
        finished = stored(cache, names_by_key)
        logs = {name: stamp(folders[name] / "session.log") for name in finished}
        os.kill(victim, signal.SIGKILL)
        thread.join(WAIT)
        assert not thread.is_alive()
    finally:
        client.close()

    assert "error" not in outcome, outcome.get("error")
    result = outcome["result"]
    assert result.simulated == RUNS
    assert set(result.plots) | set(result.failures) == names
    assert not set(result.plots) & set(result.failures)

    # Dask runs the victim's sessions again elsewhere unless allowed-failures
    # is 0. The victim holds two sessions while the queue lasts, so at least
    # one is given up on then.
    assert bool(result.failures) == (farm.scheduler.allowed_failures == 0)
    for name, error in result.failures.items():
        assert name not in finished
        assert f"session {folders[name]} was lost" in error
        assert victim_address in error
    assert finished <= set(result.plots)
    assert stored(cache, names_by_key) == set(result.plots)
    for name, before in logs.items():
        assert stamp(folders[name] / "session.log") == before, name

    # the local pool simulates only what the cache lacks
    ngspice.set_scheduler(None)
    cached_before = len(stored(cache, names_by_key))
    again = run_batch([(deck, runs)], tmp_path / "again", cache, workers=2, runs_per_session=1)
    assert (again.cached, again.simulated, again.failures) == \
        (cached_before, RUNS - cached_before, {})
    clean = run_batch([(deck, runs)], tmp_path / "clean", tmp_path / "clean_cache", workers=2,
                      runs_per_session=4)
    for run in runs:
        assert same_vectors(again.plots[run.name], clean.plots[run.name]), run.name


@pytest.mark.ngspice
def test_ngspice_ends_with_its_worker(tmp_path):
    deck = divider(tmp_path)
    folder = tmp_path / "session"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    text = ngspice.session_text(deck, [step_run("long", stop=LONG_STOP)])
    (folder / "session.sp").write_text(text)

    # The worker stand-in is killed once the launcher and ngspice both run.
    code = f"from altoloop import ngspice; ngspice.run_ngspice({str(folder)!r})"
    worker = subprocess.Popen([sys.executable, "-c", code])
    started = []
    try:
        deadline = time.monotonic() + WAIT
        while len(started) < 2:
            assert worker.poll() is None and time.monotonic() < deadline
            time.sleep(0.01)
            started = running_in(folder)
        worker.kill()
        worker.wait()

        deadline = time.monotonic() + 5.0
        while any(alive(pid) for pid in started) and time.monotonic() < deadline:
            time.sleep(0.01)
        assert not any(alive(pid) for pid in started)
        log = folder / "session.log"
        assert not log.exists() or f"{ngspice.MARK} end long" not in log.read_text()
    finally:
        if worker.poll() is None:
            worker.kill()
            worker.wait()
        for pid in started:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


# ----------------------------------------------------------------------------
# Scheduler address
# ----------------------------------------------------------------------------

@pytest.fixture
def scheduler(monkeypatch):
    monkeypatch.setattr(ngspice, "SCHEDULER", None)
    monkeypatch.setattr(ngspice, "SCHEDULER_TIMEOUT", 2)


@pytest.mark.parametrize("address", ["tcp://127.0.0.1:{port}", "127.0.0.1:noport"],
                         ids=["closed", "garbled"])
def test_no_scheduler_at_the_address(tmp_path, scheduler, address):
    address = address.format(port=unused_port())
    deck = divider(tmp_path)
    ngspice.set_scheduler(address)
    started = time.monotonic()
    with pytest.raises(NgspiceError, match=f"^no Dask scheduler at {re.escape(address)}: "):
        run_batch([(deck, sample()[:2])], tmp_path / "runs", runs_per_session=1)
    assert time.monotonic() - started < 10
    assert not (tmp_path / "runs").exists()


@pytest.mark.ngspice
def test_cached_batch_never_reaches_the_scheduler(tmp_path, scheduler):
    deck = divider(tmp_path)
    cache = tmp_path / "cache"
    runs = sample()[:2]
    run_batch([(deck, runs)], tmp_path / "first", cache)

    ngspice.set_scheduler(f"tcp://127.0.0.1:{unused_port()}")
    again = run_batch([(deck, runs)], tmp_path / "again", cache)
    assert (again.cached, again.simulated, again.sessions) == (2, 0, [])


@pytest.mark.parametrize("address", ["", "   ", 42])
def test_scheduler_address_refused(scheduler, address):
    with pytest.raises(NgspiceError, match=re.escape(f"scheduler address {address!r} is not an")):
        ngspice.set_scheduler(address)
    assert ngspice.SCHEDULER is None


def test_scheduler_set_and_cleared(scheduler):
    ngspice.set_scheduler("tcp://127.0.0.1:8786")
    assert ngspice.SCHEDULER == "tcp://127.0.0.1:8786"
    ngspice.set_scheduler(None)
    assert ngspice.SCHEDULER is None
