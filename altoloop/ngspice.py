# ----------------------------------------------------------------------------
# ngspice.py: batch sessions of alter runs
# ----------------------------------------------------------------------------

import concurrent.futures
import hashlib
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from altoloop.raw import RawFileError, read_plot


class NgspiceError(RuntimeError):
    pass


# Written into every run folder, as the kit's own spinit does. HOME may be
# empty, so nothing is read from there.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
CONTROL = ("set num_threads=1", "set filetype=binary")

RUN_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
ABORT = re.compile(
    r"timestep too small|aborted|error|singular matrix|no convergence|iteration limit",
    re.IGNORECASE)
STEPPING_FAILED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)
STEPPING_DONE   = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
MARK = "@@alto"
STOP_TOLERANCE = 1e-9

# A file written this recently can be written again within the same mtime
# tick and keep its size, so its digest is not memoised until it settles.
RACY_SECONDS = 2.0

# progress lines start once a batch has run this long
PROGRESS_DELAY = 2.0

# .include, .inc and .lib, each matched as ngspice does on the prefix alone
INCLUDE = re.compile(r"""^\s*\.(inc|lib)\S*\s+("[^"]*"|'[^']*'|\S+)(?:\s+(\S+))?""",
                     re.IGNORECASE)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    """Circuit text with every value that a run may alter, and its default.

    Every run writes all of them, defaults included, so that no value left by
    an earlier run of the session can reach a later one. An alterable named
    in bases is an offset: the session reads the deck's own value into the
    named vector once after the load, and each run writes that value plus
    its own."""
    name: str
    text: str
    alterables: dict = field(default_factory=dict)
    bases: dict = field(default_factory=dict)

    def __post_init__(self):
        stray = sorted(set(self.bases) - set(self.alterables))
        if stray:
            raise NgspiceError(f"deck {self.name}: base of no alterable {', '.join(stray)}")
        for vector in self.bases.values():
            if not RUN_NAME.match(vector):
                raise NgspiceError(f"deck {self.name}: base vector {vector!r} is not a plain identifier")

    def prelude_lines(self):
        return [f"let {vector} = {target}" for target, vector in self.bases.items()]

    def alter_lines(self, values):
        unknown = sorted(set(values) - set(self.alterables))
        if unknown:
            raise NgspiceError(f"deck {self.name}: no alterable {', '.join(unknown)}")
        lines = []
        for target, default in self.alterables.items():
            value = format_value(values.get(target, default))
            if target in self.bases:
                value = f"{self.bases[target]} + {value}"
            lines.append(f"alter {target} = {value}")
        return lines


@dataclass(frozen=True)
class Run:
    name: str
    analysis: str
    vectors: tuple
    values: dict = field(default_factory=dict)
    stop: float | None = None

    def __post_init__(self):
        if not RUN_NAME.match(self.name):
            raise NgspiceError(f"run name {self.name!r} is not a plain identifier")
        kind = self.analysis.split()[0].lower() if self.analysis.split() else ""
        if kind not in ("tran", "op"):
            raise NgspiceError(f"run {self.name}: analysis {self.analysis!r} is not tran or op")
        if kind == "tran" and not (self.stop and 0 < self.stop < math.inf):
            raise NgspiceError(f"run {self.name}: a transient needs a finite stop time")
        if isinstance(self.vectors, str) or not self.vectors:
            raise NgspiceError(f"run {self.name}: vectors must be a non-empty list of names")

    @property
    def transient(self):
        return self.analysis.split()[0].lower() == "tran"


def format_value(value):
    if isinstance(value, (list, tuple)):
        return "[ " + " ".join(format_value(v) for v in value) + " ]"
    if isinstance(value, float):
        if not math.isfinite(value):
            raise NgspiceError(f"value {value} is not finite")
        return f"{value:.12g}"
    return str(value)


def tran_line(step, stop, max_step):
    return f"tran {step:.6g} {stop:.12g} 0 {max_step:.6g}"


# ----------------------------------------------------------------------------
# Session text
# ----------------------------------------------------------------------------

def session_text(deck, runs):
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise NgspiceError(f"deck {deck.name}: run names repeat in one session")
    lines = [deck.text.rstrip(), "", ".control", *CONTROL]
    lines.extend(deck.prelude_lines())
    for run in runs:
        lines.append(f"echo {MARK} begin {run.name}")
        lines.extend(deck.alter_lines(run.values))
        lines.append(run.analysis)
        if run.transient:
            lines.append("let alto_points = length(time)")
            lines.append("print time[alto_points-1]")
        lines.append(f"write {run.name}.raw {' '.join(run.vectors)}")
        lines.append(f"echo {MARK} end {run.name}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# One session
# ----------------------------------------------------------------------------

@dataclass
class RunResult:
    run: Run
    plot: object = None
    error: str = ""

    @property
    def accepted(self):
        return self.plot is not None and not self.error


@dataclass
class SessionResult:
    folder: Path
    results: dict
    peak_rss_kb: int
    exit_code: int
    cpu_seconds: float


def run_session(deck, runs, folder, ngspice="ngspice"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "session.sp").write_text(session_text(deck, runs))

    exit_code, peak_rss_kb, cpu_seconds = run_ngspice(folder, ngspice)

    log = folder / "session.log"
    if not log.exists():
        raise NgspiceError(f"{folder}: ngspice wrote no log (exit {exit_code})")
    segments = split_log(log.read_text(errors="replace"))
    results = {run.name: accept(run, folder, segments.get(run.name)) for run in runs}
    return SessionResult(folder, results, peak_rss_kb, exit_code, cpu_seconds)


# ngspice is started from a small launcher. On Linux a process takes on the
# peak RSS of the image it replaces at exec, so a direct child of this
# process, or of a pool worker, would report the Python peak when larger.
# The launcher asks for SIGTERM when the thread that started it ends, and then
# kills ngspice. A lost pool or Dask worker would otherwise leave ngspice
# writing into a run folder that the session's next attempt clears. ctypes is
# loaded after the fork to keep it out of the ngspice peak.
LAUNCHER = """\
import os, signal, sys
parent = int(sys.argv[1])
pid = os.fork()
if pid == 0:
    null = os.open(os.devnull, os.O_RDWR)
    for fd in (0, 1, 2):
        os.dup2(null, fd)
    try:
        os.execv(sys.argv[2], sys.argv[2:])
    finally:
        os._exit(127)

def end(signum, frame):
    os.kill(pid, signal.SIGKILL)
    os._exit(128 + signal.SIGTERM)

import ctypes
PR_SET_PDEATHSIG = 1
signal.signal(signal.SIGTERM, end)
ctypes.CDLL(None).prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
if os.getppid() != parent:
    end(None, None)
_, status, usage = os.wait4(pid, 0)
print(status, usage.ru_maxrss, repr(usage.ru_utime + usage.ru_stime))
"""


def run_ngspice(folder, ngspice="ngspice"):
    """Run session.sp in folder; return the exit code, peak RSS (kB) and CPU
    seconds (user and system) of ngspice."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise NgspiceError(f"{ngspice} is not on PATH")
    process = subprocess.run(
        [sys.executable, "-I", "-S", "-c", LAUNCHER, str(os.getpid()), os.path.abspath(executable),
         "-b", "-o", "session.log", "session.sp"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    words = process.stdout.split()
    cpu_seconds = parse_seconds(words[2]) if len(words) == 3 else None
    if (process.returncode != 0 or len(words) != 3 or not all(word.isdigit() for word in words[:2])
            or cpu_seconds is None):
        raise NgspiceError(f"{folder}: ngspice launcher failed (exit {process.returncode}): "
                           f"{process.stdout.strip()[-100:]!r} {process.stderr.strip()[-300:]}")
    status, peak_rss_kb = (int(word) for word in words[:2])
    return os.waitstatus_to_exitcode(status), peak_rss_kb, cpu_seconds


def parse_seconds(word):
    try:
        seconds = float(word)
    except ValueError:
        return None
    return seconds if 0 <= seconds < math.inf else None


def split_log(text):
    segments, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == MARK:
            if words[1] == "begin":
                current = words[2]
                segments[current] = {"lines": [], "ended": False}
                continue
            if words[1] == "end" and current == words[2]:
                segments[current]["ended"] = True
                current = None
                continue
        if current is not None:
            segments[current]["lines"].append(line)
    return segments


def refusal(lines, raw_name=""):
    """The first log line that refuses a run, or "".

    ngspice tries dynamic gmin, true gmin and source stepping in turn for an
    operating point, and warns as each one fails. A failed method is a refusal
    only when no later method completes. The raw file's name is left out of
    each line first, because a run name may hold a word such as "error"."""
    lines = [line.replace(raw_name, "") if raw_name else line for line in lines]
    for index, line in enumerate(lines):
        if ABORT.search(line):
            return line.strip()
        if STEPPING_FAILED.search(line) and not any(STEPPING_DONE.search(later)
                                                    for later in lines[index + 1:]):
            return line.strip()
    return ""


def accept(run, folder, segment):
    raw = folder / f"{run.name}.raw"
    if segment is None:
        return RunResult(run, error=f"run {run.name}: never started in {folder}/session.log")
    if not segment["ended"]:
        return RunResult(run, error=f"run {run.name}: did not finish in {folder}/session.log")
    line = refusal(segment["lines"], f"{run.name}.raw")
    if line:
        return RunResult(run, error=f"run {run.name}: {line}")
    try:
        plot = read_plot(raw, required=run.vectors)
    except RawFileError as exc:
        return RunResult(run, error=f"run {run.name}: {exc}")
    short = stop_error(run, plot)
    if short:
        return RunResult(run, error=f"run {run.name}: {short}")
    return RunResult(run, plot=plot)


def stop_error(run, plot):
    if not run.transient:
        return ""
    last = float(plot.time[-1])
    if abs(last - run.stop) > STOP_TOLERANCE * run.stop:
        return f"last point {last:.6g} s, stop {run.stop:.6g} s"
    return ""


# ----------------------------------------------------------------------------
# Sessions over a process pool
# ----------------------------------------------------------------------------

def chunks(runs, size):
    if size < 1:
        raise NgspiceError(f"runs a session must be at least 1, not {size}")
    return [runs[i:i + size] for i in range(0, len(runs), size)]


def default_workers():
    return len(os.sched_getaffinity(0))


def worker_count(workers):
    if workers is None:
        return default_workers()
    if isinstance(workers, bool) or not isinstance(workers, numbers.Integral) or workers < 1:
        raise NgspiceError(f"workers must be a whole number of at least 1, not {workers!r}")
    return int(workers)


def run_all(jobs, workers=None, progress=""):
    """Run (deck, runs, folder) jobs, one session each, one worker each.

    Returns the list of SessionResult in job order."""
    sessions = [None] * len(jobs)
    for index, session in finished_sessions(jobs, workers, progress):
        sessions[index] = session
    return sessions


def finished_sessions(jobs, workers=None, progress="", keep_going=False):
    """Yield (job index, SessionResult) as each session ends.

    With a progress label, a line goes to stderr after every session once
    the jobs have run for longer than PROGRESS_DELAY."""
    workers = worker_count(workers)
    planned = sum(len(runs) for _, runs, _ in jobs)
    start = time.monotonic()
    done = 0
    for index, session in ended_sessions(jobs, workers, keep_going):
        done += len(session.results)
        if progress and time.monotonic() - start > PROGRESS_DELAY:
            print(f"{progress}: {done} of {planned} runs", file=sys.stderr, flush=True)
        yield index, session


def ended_sessions(jobs, workers, keep_going=False):
    """Yield (job index, SessionResult) as each session ends.

    With keep_going, a session that raises (a lost worker, a launcher that
    fails) yields a SessionResult whose every run failed with that error, and
    the other sessions go on; without it the error is raised."""
    if not jobs:
        return
    if SCHEDULER is None and (workers == 1 or len(jobs) <= 1):
        for index, job in enumerate(jobs):
            try:
                session = run_session(*job)
            except Exception as error:
                session = lost_or_raised(job, error, keep_going)
            yield index, session
        return

    # Sessions not yet started are cancelled when the caller stops early or a
    # session raises, so a failed batch does not wait for the whole queue.
    executor, close = session_executor(workers, len(jobs))
    try:
        futures = {executor.submit(run_session, *job): index for index, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            # Drop every handle on a finished future. Dask keeps a session's
            # result on its worker while the future lives, and runs the whole
            # session again elsewhere if that worker is lost.
            index = futures.pop(future)
            try:
                session = future.result()
            except Exception as error:
                session = lost_or_raised(jobs[index], error, keep_going)
            del future
            yield index, session
    finally:
        close()


def lost_or_raised(job, error, keep_going):
    """The lost session of a job whose session raised, or with keep_going off the error
    itself, as an NgspiceError that names the session (a lost worker raises Dask's
    KilledWorker or a broken pool's error)."""
    if keep_going:
        return lost_session(job, error)
    if isinstance(error, NgspiceError):
        raise error
    raise NgspiceError(f"session {job[2]} was lost: {type(error).__name__}: {error}") from error


def lost_session(job, error):
    """A session whose worker was lost: each run that its log shows ended is read as usual,
    and every other run failed with error. The folder is read only when it holds this
    session's own text, because a worker lost before it cleared the folder leaves an
    earlier session there."""
    deck, runs, folder = job
    folder = Path(folder)
    text = f"session {folder} was lost: {type(error).__name__}: {error}"
    try:
        own = (folder / "session.sp").read_text() == session_text(deck, runs)
        segments = split_log((folder / "session.log").read_text(errors="replace")) if own else {}
    except (OSError, NgspiceError):
        segments = {}
    results = {}
    for run in runs:
        segment = segments.get(run.name)
        if segment is not None and segment["ended"]:
            results[run.name] = accept(run, folder, segment)
        else:
            results[run.name] = RunResult(run, error=f"run {run.name}: {text}")
    return SessionResult(folder, results, 0, -1, 0.0)


# ----------------------------------------------------------------------------
# A Dask farm in place of the local pool
# ----------------------------------------------------------------------------

SCHEDULER         = None    # address of a dask.distributed scheduler, or None for the local pool
SCHEDULER_TIMEOUT = 30      # seconds to reach the scheduler


def set_scheduler(address):
    """Hand every later batch's sessions to the Dask scheduler at address (None: the
    local process pool). Each worker needs this package, ngspice and the kit, and the
    run folders and the cache on a file system that every worker shares."""
    global SCHEDULER
    if address is not None and (not isinstance(address, str) or not address.strip()):
        raise NgspiceError(f"scheduler address {address!r} is not an address")
    SCHEDULER = address


def session_executor(workers, jobs):
    """(executor, close) for a batch: the local process pool, or the Dask client's."""
    if SCHEDULER is None:
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, jobs))
        return pool, lambda: pool.shutdown(cancel_futures=True)
    try:
        import distributed
    except ImportError as error:
        raise NgspiceError(f"--scheduler needs dask.distributed: {error}") from None
    try:
        client = distributed.Client(SCHEDULER, timeout=SCHEDULER_TIMEOUT, set_as_default=False)
    except (OSError, TimeoutError, ValueError) as error:
        raise NgspiceError(f"no Dask scheduler at {SCHEDULER}: {error}") from None
    # pure=False: two sessions of equal text are still two tasks
    executor = client.get_executor(pure=False)

    def close():
        executor.shutdown(wait=False)
        client.close()
    return executor, close


def accepted_plots(sessions):
    """Every run's plot, or an error that counts the failed runs and shows ten."""
    plots, failures, seen = {}, [], set()
    for session in sessions:
        for name, result in session.results.items():
            if name in seen:
                failures.append(f"run {name}: repeated in {session.folder}")
            elif result.accepted:
                plots[name] = result.plot
            else:
                failures.append(result.error)
            seen.add(name)
    raise_failures(failures)
    return plots


def raise_failures(failures):
    if failures:
        shown = "\n  ".join(failures[:10])
        raise NgspiceError(f"{len(failures)} runs failed:\n  {shown}")


# ----------------------------------------------------------------------------
# Run keys
# ----------------------------------------------------------------------------

# per-process memos
FILE_MEMO    = {}    # (resolved path, size, mtime_ns) -> (SHA-256, references)
VERSION_MEMO = {}    # executable -> version line


def ngspice_version(ngspice="ngspice"):
    """First line of `ngspice -v` that holds more than the asterisk rule."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise NgspiceError(f"{ngspice} is not on PATH")
    if executable not in VERSION_MEMO:
        process = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL,
                                 capture_output=True, text=True, errors="replace")
        lines = [line.strip() for line in process.stdout.splitlines() if line.strip(" *\t")]
        if process.returncode != 0 or not lines:
            raise NgspiceError(f"{ngspice} -v printed no version (exit {process.returncode})")
        VERSION_MEMO[executable] = lines[0]
    return VERSION_MEMO[executable]


def references(text):
    """Paths named by the .include and .lib lines of a netlist text.

    A .lib line with one word opens a library section and names no file."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match is None:
            continue
        keyword, path, section = match.groups()
        if keyword.lower() == "lib" and section is None:
            continue
        if path[0] in "\"'":
            path = path[1:-1]
        found.append(path)
    return found


def file_entry(path):
    status = path.stat()
    memo_key = (str(path), status.st_size, status.st_mtime_ns)
    if memo_key in FILE_MEMO:
        return FILE_MEMO[memo_key]
    settled = time.time_ns() - status.st_mtime_ns > RACY_SECONDS * 1e9
    data = path.read_bytes()
    entry = (hashlib.sha256(data).hexdigest(),
             tuple(references(data.decode("utf-8", errors="surrogateescape"))))
    if settled:
        FILE_MEMO[memo_key] = entry
    return entry


def include_digests(deck):
    """Content digest of every file the deck reaches, in the order first met.

    Every reference of a library file is followed, in every section, so the
    set can hold files that the selected section never reads."""
    digests, seen = [], set()
    pending = [(path, None) for path in reversed(references(deck.text))]
    while pending:
        written, parent = pending.pop()
        path = Path(written)
        where = f"deck {deck.name}" if parent is None else str(parent)
        if not path.is_absolute():
            # The deck is read from its session folder, which holds no netlist
            # files, so only an included file may name a relative path.
            if parent is None:
                raise NgspiceError(f"{where}: included file {written} is not an absolute path")
            path = parent.parent / path
        if not path.is_file():
            raise NgspiceError(f"{where}: included file {path} not found")
        path = path.resolve()
        if path in seen:
            continue
        seen.add(path)
        digest, named = file_entry(path)
        digests.append(digest)
        pending.extend((name, path) for name in reversed(named))
    return digests


def run_key(deck, run, version):
    """SHA-256 of everything that sets the run's result, its name aside."""
    return keyed(deck, run, version, include_digests(deck))


def keyed(deck, run, version, digests):
    fields = {
        "spiceinit": SPICEINIT,
        "control":   list(CONTROL),
        "deck":      deck.text,
        "prelude":   deck.prelude_lines(),
        "alters":    deck.alter_lines(run.values),
        "analysis":  run.analysis,
        "vectors":   list(run.vectors),
        "stop":      None if run.stop is None else float(run.stop).hex(),
        "includes":  digests,
        "ngspice":   version,
    }
    return hashlib.sha256(json.dumps(fields).encode()).hexdigest()


# ----------------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------------

def cache_folder():
    return Path(os.environ.get("ALTO_LOOP_CACHE") or "build/cache")


def cache_entry(cache, key):
    return Path(cache) / key[:2] / f"{key}.raw"


def store_entry(cache, key, raw):
    """Copy a raw file into the cache under a temporary name, then rename it."""
    entry = cache_entry(cache, key)
    entry.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{key}.", suffix=".part", dir=entry.parent)
    try:
        with os.fdopen(handle, "wb") as target, open(raw, "rb") as source:
            shutil.copyfileobj(source, target)
        os.chmod(temporary, 0o644)
        os.replace(temporary, entry)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return entry


def read_entry(entry, run):
    try:
        plot = read_plot(entry, required=run.vectors)
    except RawFileError as exc:
        raise NgspiceError(f"run {run.name}: cache entry {entry} cannot be read: "
                           f"{exc.reason}") from None
    short = stop_error(run, plot)
    if short:
        raise NgspiceError(f"run {run.name}: cache entry {entry} {short}")
    return plot


# ----------------------------------------------------------------------------
# Batches
# ----------------------------------------------------------------------------

@dataclass
class BatchResult:
    plots: dict
    sessions: list
    planned: int
    cached: int
    failures: dict = field(default_factory=dict)    # run name -> error, with keep_going

    @property
    def peak_rss_kb(self):
        return max((session.peak_rss_kb for session in self.sessions), default=0)

    @property
    def simulated(self):
        return sum(len(session.results) for session in self.sessions)

    @property
    def cpu_seconds(self):
        return sum(session.cpu_seconds for session in self.sessions)


def run_batch(batches, folder, cache=None, workers=None, runs_per_session=64, label="ngspice",
              keep_going=False):
    """Run (deck, runs) pairs, each run read from the cache when its key is there.

    Every accepted run is stored as soon as its session ends, and failures
    are raised once the accepted runs are stored; with keep_going they are
    returned in the result's failures instead, and never run again here."""
    workers = worker_count(workers)
    names = Counter(run.name for _, runs in batches for run in runs)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise NgspiceError(f"run names repeat in the batch: {', '.join(repeated[:10])}")
    folder = Path(folder)
    version = ngspice_version() if cache is not None else ""

    # cache lookup
    plots, keys, jobs, deck_sessions = {}, {}, [], Counter()
    for deck, runs in batches:
        missing = list(runs)
        if cache is not None:
            digests = include_digests(deck)
            missing = []
            for run in runs:
                key = keyed(deck, run, version, digests)
                entry = cache_entry(cache, key)
                if entry.exists():
                    plots[run.name] = read_entry(entry, run)
                else:
                    keys[run.name] = key
                    missing.append(run)
        for chunk in chunks(missing, runs_per_session):
            number = deck_sessions[deck.name]
            deck_sessions[deck.name] += 1
            jobs.append((deck, chunk, folder / f"{deck.name}.{number:03d}"))
    result = BatchResult(plots, [None] * len(jobs), sum(names.values()), len(plots))

    # sessions, stored as each one ends
    for index, session in finished_sessions(jobs, workers, label, keep_going):
        result.sessions[index] = session
        for name, outcome in session.results.items():
            if outcome.accepted:
                if cache is not None:
                    store_entry(cache, keys[name], outcome.plot.path)
                plots[name] = outcome.plot
            else:
                result.failures[name] = outcome.error

    if not keep_going:
        raise_failures(list(result.failures.values()))
    return result
