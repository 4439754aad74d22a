# ----------------------------------------------------------------------------
# budget.py: one-core run times and the proof's run budget
# ----------------------------------------------------------------------------

import math
import numbers
import time
from dataclasses import dataclass
from pathlib import Path

from altoloop import loops, ngspice, trinv

# runs of one stage of one chip
MEASURED_RUNS    = 7     # H and the six N rows, at the chip's own shifts
COARSE_RUNS      = 6     # the six N rows predicted at the coarse global shifts
SENSITIVITY_RUNS = 36    # S by central differences: six rows, three shifts, two sides
ESTIMATE_RUNS    = 42    # S and the six rows, at the first estimate

# committed grid of global shifts
GRID_POINTS      = 9     # 3 by 3 over the nMOS and pMOS global shifts
GRID_RUNS        = GRID_POINTS * SENSITIVITY_RUNS    # S at every point, once a loop kind

# chips and machines
PROOF_CHIPS      = 50    # the 50-chip proof, a run of its own
CI_CHIPS         = 1     # one seeded chip through every loop kind
CI_CORES         = 2     # cores of a CI runner
RUNS_PER_SESSION = 64    # run_batch default, one model load a session

# The steps of a chip run one after another, because the coarse global
# shifts need the H period of every loop and the first estimate needs the
# coarse predictions. Without the grid, S at the coarse globals is simulated
# in the second step.
STEPS = {
    "interpolated": (MEASURED_RUNS, COARSE_RUNS, ESTIMATE_RUNS),
    "simulated":    (MEASURED_RUNS, COARSE_RUNS + SENSITIVITY_RUNS, ESTIMATE_RUNS),
}


class BudgetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopTime:
    load_seconds: float
    run_seconds: float
    runs: int
    devices: int
    rows_cpu: float


@dataclass(frozen=True)
class Timing:
    runs: int
    processes: int
    wall_seconds: float
    cpu_seconds: float


@dataclass(frozen=True)
class SessionBenchmark:
    loop: str
    workers: int
    session: Timing
    single: Timing
    cpu_ratio: float
    wall_ratio: float
    periods: dict
    identical: bool


@dataclass(frozen=True)
class CacheBenchmark:
    loops: tuple
    runs: int
    first_wall: float
    second_wall: float
    first_simulated: int
    second_simulated: int
    ratio: float


@dataclass(frozen=True)
class Part:
    chips: int
    runs: int
    sessions: int
    core_seconds: float
    wall_seconds: float

    @property
    def core_hours(self):
        return self.core_seconds / 3600


@dataclass(frozen=True)
class Budget:
    proof: dict
    ci: dict
    grid: Part
    steps: dict
    grid_runs: int
    cores: int
    runs_per_session: int


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{what} is {value!r}, not a positive number")
    return float(value)


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise BudgetError(f"{what} must be a whole number of at least 1, not {value!r}")
    return int(value)


def table_loops(table):
    try:
        entries = loops.check_table(table)["loops"]
    except loops.LoopError as error:
        raise BudgetError(str(error)) from None
    if not entries:
        raise BudgetError("the row table holds no loops")
    return entries


def chosen_rows(rows):
    rows = tuple(rows)
    if not rows or len(set(rows)) != len(rows):
        raise BudgetError(f"rows {', '.join(rows) or '(none)'} must be named once each")
    for name in rows:
        trinv.row(name)
    return rows


def loop_time(name, load_cpu, rows_cpu, runs, devices):
    """Model load and mean time a run of one loop, from the CPU of its two sessions.

    A run time at or below zero means the load session cost as much as the
    rows, so the figure is refused rather than clipped."""
    runs = whole(runs, f"loop {name}: runs timed")
    load = positive(load_cpu, f"loop {name}: model-load CPU time (s)")
    rows = positive(rows_cpu, f"loop {name}: CPU time (s) of the {runs}-run session")
    each = (rows - load) / runs
    positive(each, f"loop {name}: time a run ({rows:.3f} s less {load:.3f} s of load, "
                   f"over {runs} runs)")
    return LoopTime(load, each, runs, whole(devices, f"loop {name}: devices"), rows)


def checked_times(times):
    if not isinstance(times, dict):
        raise BudgetError(f"one-core times must map loop names to times, "
                          f"not {type(times).__name__}")
    absent = [name for name in loops.KINDS if name not in times]
    if absent:
        raise BudgetError(f"no one-core time of loop {', '.join(absent)}")
    stray = sorted(set(times) - set(loops.KINDS))
    if stray:
        raise BudgetError(f"one-core time of unknown loop {', '.join(map(str, stray))}")
    for name in loops.KINDS:
        timing = times[name]
        positive(getattr(timing, "load_seconds", None), f"loop {name}: model-load time (s)")
        positive(getattr(timing, "run_seconds", None), f"loop {name}: time a run (s)")
    return times


def check_load(name, session):
    """A session of no runs proves nothing by its runs, so its exit and log are read."""
    log = session.folder / "session.log"
    if session.exit_code != 0:
        raise BudgetError(f"loop {name}: the model load exited {session.exit_code} ({log})")
    line = ngspice.refusal(log.read_text(errors="replace").splitlines())
    if line:
        raise BudgetError(f"loop {name}: the model load reported {line!r} ({log})")


# ----------------------------------------------------------------------------
# One-core times
# ----------------------------------------------------------------------------

def one_core_times(table, corner, folder, workers=None, rows=trinv.ROW_NAMES, stage_path=None):
    """Model-load time and mean time a run of every loop in the row table.

    Returns {loop: LoopTime}. Both sessions of a loop run the same deck, and
    the CPU time is that of each ngspice process, so the figures are
    one-core times whatever the workers."""
    entries = table_loops(table)
    rows = chosen_rows(rows)
    folder = Path(folder)

    # a load session and a rows session a loop
    jobs, devices = [], {}
    for name, entry in entries.items():
        absent = [row for row in rows if row not in entry["rows"]]
        if absent:
            raise BudgetError(f"loop {name} of the row table has no row {', '.join(absent)}")
        deck, devices[name] = loops.loop_deck(loops.kind(name), corner, stage_path=stage_path)
        runs = [loops.standard_run(f"{name}_{row}", trinv.row(row), entry["rows"][row], corner)
                for row in rows]
        jobs.append((deck, [], folder / f"{name}.load"))
        jobs.append((deck, runs, folder / f"{name}.rows"))
    sessions = ngspice.run_all(jobs, workers, "one-core times")

    times = {}
    for index, name in enumerate(entries):
        load, timed = sessions[2 * index], sessions[2 * index + 1]
        check_load(name, load)
        ngspice.accepted_plots([timed])
        times[name] = loop_time(name, load.cpu_seconds, timed.cpu_seconds, len(rows),
                                len(devices[name]))
    return times


# ----------------------------------------------------------------------------
# Sessions against one process a run
# ----------------------------------------------------------------------------

def ratio(numerator, denominator, what):
    return positive(numerator, what) / positive(denominator, what)


def session_benchmark(table, corner, loop_name, folder, workers=1, stage_path=None):
    """The rows of one loop in one session, then in one ngspice process a run."""
    entries = table_loops(table)
    if loop_name not in entries:
        raise BudgetError(f"no loop {loop_name} in the row table, which holds "
                          f"{', '.join(entries)}")
    workers = ngspice.worker_count(workers)
    entry = entries[loop_name]
    deck, _ = loops.loop_deck(loops.kind(loop_name), corner, stage_path=stage_path)
    runs = [loops.standard_run(f"{loop_name}_{row}", trinv.row(row), values, corner)
            for row, values in entry["rows"].items()]

    timings, periods = {}, {}
    for mode, size in (("session", RUNS_PER_SESSION), ("single", 1)):
        started = time.monotonic()
        result = ngspice.run_batch([(deck, runs)], Path(folder) / mode, workers=workers,
                                   runs_per_session=size, label=f"session benchmark ({mode})")
        wall = time.monotonic() - started
        timings[mode] = Timing(len(runs), len(result.sessions), wall, result.cpu_seconds)
        periods[mode] = {
            row: loops.measure_row(result.plots[f"{loop_name}_{row}"], corner.vdd, entry["trip"],
                                   values["vp"], f"loop {loop_name} row {row} ({mode})").period
            for row, values in entry["rows"].items()}

    session, single = timings["session"], timings["single"]
    paired = {row: (periods["session"][row], periods["single"][row]) for row in entry["rows"]}
    return SessionBenchmark(
        loop_name, workers, session, single,
        ratio(single.cpu_seconds, session.cpu_seconds, "CPU time (s)"),
        ratio(single.wall_seconds, session.wall_seconds, "wall time (s)"),
        paired, all(first == second for first, second in paired.values()))


# ----------------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------------

def cache_benchmark(table, corner, folder, cache, workers=None, stage_path=None):
    """Every row of every loop into an empty cache, then the same batch from it."""
    entries = table_loops(table)
    cache = Path(cache)
    if cache.exists() and (not cache.is_dir() or any(cache.iterdir())):
        raise BudgetError(f"{cache}: the cache benchmark needs an empty or absent cache folder")

    batches = []
    for name, entry in entries.items():
        deck, _ = loops.loop_deck(loops.kind(name), corner, stage_path=stage_path)
        batches.append((deck, [loops.standard_run(f"{name}_{row}", trinv.row(row), values, corner)
                               for row, values in entry["rows"].items()]))

    passes = []
    for number, label in ((1, "empty cache"), (2, "filled cache")):
        started = time.monotonic()
        result = ngspice.run_batch(batches, Path(folder) / f"pass{number}", cache=cache,
                                   workers=workers, label=f"cache benchmark ({label})")
        passes.append((time.monotonic() - started, result))

    (first_wall, first), (second_wall, second) = passes
    if first.cached or first.simulated != first.planned:
        raise BudgetError(f"{cache}: the first pass read {first.cached} of {first.planned} runs "
                          f"from the cache, which was empty")
    if second.simulated or second.cached != second.planned:
        raise BudgetError(f"{cache}: the second pass simulated {second.simulated} of "
                          f"{second.planned} runs, all cached by the first")
    return CacheBenchmark(tuple(entries), first.planned, first_wall, second_wall,
                          first.simulated, second.simulated,
                          ratio(first_wall, second_wall, "wall time (s)"))


# ----------------------------------------------------------------------------
# Budget of the proof and the CI sample
# ----------------------------------------------------------------------------

def finish_time(durations, cores):
    """Wall time of sessions started in order, each on the first core to come free."""
    free = [0.0] * cores
    for duration in durations:
        core = free.index(min(free))
        free[core] += duration
    return max(free)


def part(times, chips, steps, cores, runs_per_session):
    """Runs, sessions, core time and wall time of chips through every loop kind.

    Every chip of a step shares that step's sessions of each loop."""
    runs, sessions, core_seconds, wall_seconds = 0, 0, 0.0, 0.0
    for step in steps:
        durations = []
        for name in loops.KINDS:
            count = chips * step
            timing = times[name]
            for chunk in ngspice.chunks(range(count), runs_per_session):
                durations.append(timing.load_seconds + len(chunk) * timing.run_seconds)
            runs += count
        sessions += len(durations)
        core_seconds += sum(durations)
        wall_seconds += finish_time(durations, cores)
    return Part(chips, runs, sessions, core_seconds, wall_seconds)


def proof_budget(times, cores=CI_CORES, runs_per_session=RUNS_PER_SESSION):
    """Runs and core time of the 50-chip proof, the CI sample and the grid of global shifts.

    times maps every loop kind to its one-core time; the proof and the CI
    sample are each given with S at the coarse globals interpolated and
    simulated."""
    times = checked_times(times)
    cores = whole(cores, "cores")
    runs_per_session = whole(runs_per_session, "runs a session")
    return Budget(
        proof={count: part(times, PROOF_CHIPS, steps, cores, runs_per_session)
               for count, steps in STEPS.items()},
        ci={count: part(times, CI_CHIPS, steps, cores, runs_per_session)
            for count, steps in STEPS.items()},
        grid=part(times, 1, (GRID_RUNS,), cores, runs_per_session),
        steps=dict(STEPS), grid_runs=GRID_RUNS, cores=cores, runs_per_session=runs_per_session)
