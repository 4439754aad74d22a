# ----------------------------------------------------------------------------
# ngspice.py: batch sessions of alter runs
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from altoloop.raw import RawFileError, read_plot


class NgspiceError(RuntimeError):
    pass


# Written into every run folder, as the kit's own spinit does. HOME may be
# empty, so nothing is read from there.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

RUN_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
ABORT = re.compile(
    r"timestep too small|aborted|error|singular matrix|no convergence"
    r"|iteration limit|gmin stepping failed|source stepping failed",
    re.IGNORECASE)
MARK = "@@alto"
STOP_TOLERANCE = 1e-9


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
    lines = [deck.text.rstrip(), "", ".control", "set num_threads=1", "set filetype=binary"]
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


def run_session(deck, runs, folder, ngspice="ngspice"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "session.sp").write_text(session_text(deck, runs))

    exit_code, peak_rss_kb = run_ngspice(folder, ngspice)

    log = folder / "session.log"
    if not log.exists():
        raise NgspiceError(f"{folder}: ngspice wrote no log (exit {exit_code})")
    segments = split_log(log.read_text(errors="replace"))
    results = {run.name: accept(run, folder, segments.get(run.name)) for run in runs}
    return SessionResult(folder, results, peak_rss_kb, exit_code)


# ngspice is started from a small launcher. On Linux a process takes on the
# peak RSS of the image it replaces at exec, so a direct child of this
# process, or of a pool worker, would report the Python peak when larger.
LAUNCHER = """\
import os, sys
pid = os.fork()
if pid == 0:
    null = os.open(os.devnull, os.O_RDWR)
    for fd in (0, 1, 2):
        os.dup2(null, fd)
    try:
        os.execv(sys.argv[1], sys.argv[1:])
    finally:
        os._exit(127)
_, status, usage = os.wait4(pid, 0)
print(status, usage.ru_maxrss)
"""


def run_ngspice(folder, ngspice="ngspice"):
    """Run session.sp in folder; return the exit code and peak RSS (kB) of ngspice."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise NgspiceError(f"{ngspice} is not on PATH")
    process = subprocess.run(
        [sys.executable, "-I", "-S", "-c", LAUNCHER, os.path.abspath(executable),
         "-b", "-o", "session.log", "session.sp"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    words = process.stdout.split()
    if process.returncode != 0 or len(words) != 2 or not all(word.isdigit() for word in words):
        raise NgspiceError(f"{folder}: ngspice launcher failed (exit {process.returncode}): "
                           f"{process.stderr.strip()[-300:]}")
    status, peak_rss_kb = (int(word) for word in words)
    return os.waitstatus_to_exitcode(status), peak_rss_kb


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


def accept(run, folder, segment):
    raw = folder / f"{run.name}.raw"
    if segment is None:
        return RunResult(run, error=f"run {run.name}: never started in {folder}/session.log")
    if not segment["ended"]:
        return RunResult(run, error=f"run {run.name}: did not finish in {folder}/session.log")
    for line in segment["lines"]:
        # Leave out the raw file name first, because a run name may hold a
        # word such as "error".
        if ABORT.search(line.replace(f"{run.name}.raw", "")):
            return RunResult(run, error=f"run {run.name}: {line.strip()}")
    try:
        plot = read_plot(raw, required=run.vectors)
    except RawFileError as exc:
        return RunResult(run, error=f"run {run.name}: {exc}")
    if run.transient:
        last = float(plot.time[-1])
        if abs(last - run.stop) > STOP_TOLERANCE * run.stop:
            return RunResult(run, error=f"run {run.name}: last point {last:.6g} s, stop {run.stop:.6g} s")
    return RunResult(run, plot=plot)


# ----------------------------------------------------------------------------
# Sessions over a process pool
# ----------------------------------------------------------------------------

def chunks(runs, size):
    if size < 1:
        raise NgspiceError(f"runs a session must be at least 1, not {size}")
    return [runs[i:i + size] for i in range(0, len(runs), size)]


def default_workers():
    return len(os.sched_getaffinity(0))


def run_all(jobs, workers=None):
    """Run (deck, runs, folder) jobs, one session each, one worker each.

    Returns the list of SessionResult in job order."""
    workers = workers or default_workers()
    if workers == 1 or len(jobs) <= 1:
        return [run_session(*job) for job in jobs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run_session, *job) for job in jobs]
        return [future.result() for future in futures]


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
    if failures:
        shown = "\n  ".join(failures[:10])
        raise NgspiceError(f"{len(failures)} runs failed:\n  {shown}")
    return plots
