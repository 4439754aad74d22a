# ----------------------------------------------------------------------------
# precision.py: period noise and step linearity of loop sweeps
# ----------------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from altoloop import budget, estimate, loops, ngspice, study, trinv


class PrecisionError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

SHIFT_STEP        = 0.1e-3    # delvto step of a sweep (V)
SWEEP_POINTS      = 21        # -1.0 mV to +1.0 mV
MIN_POINTS        = 4         # a quadratic fit and one degree of freedom
SPACING_TOLERANCE = 1e-3      # largest step against the mean step, relative
RULE_LIMIT        = study.RULE_NOISE

LOOP   = "inv_1"
SWEEPS = (
    ("na_pg", "xstage.xpg1"),
    ("na_pd", "xstage.xpd"),
)

# run settings as (steps a period, reltol), the rows' own among them
OWN        = (loops.STEPS_A_PERIOD, loops.RELTOL)
ACCURACIES = (
    (800, 1e-5),
    (400, 1e-5),
    (200, 1e-5),
    (100, 1e-5),
    (400, 1e-4),
)

# A setting is a candidate for the rows when its rule figure stays within this
# share of the limit in every sweep; the report names the cheapest candidate.
CHOICE_SHARE = 0.25


# ----------------------------------------------------------------------------
# Figures of one sweep
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepFigures:
    period: float       # fitted at the centre of the sweep (s)
    slope: float        # dT/dV at the centre (s/V)
    noise: float        # RMS of the fit residuals (s)
    spacing: float      # shift step (V)
    worst_step: float   # largest |step change / (slope x spacing) - 1|
    mean_step: float    # mean step change / (slope x spacing) - 1

    @property
    def relative_noise(self):
        return self.noise / self.period

    @property
    def step_change(self):
        return self.slope * self.spacing


def checked_sweep(shifts, periods):
    """Shifts and periods as arrays, with the mean shift step (V)."""
    shifts = np.asarray(shifts, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if shifts.ndim != 1 or periods.ndim != 1:
        raise PrecisionError("shifts and periods must each be a flat list")
    if shifts.size != periods.size:
        raise PrecisionError(f"{shifts.size} shifts but {periods.size} periods")
    if shifts.size < MIN_POINTS:
        raise PrecisionError(f"a sweep of {shifts.size} points cannot fit a quadratic and leave "
                             f"noise; {MIN_POINTS} or more are needed")
    if not np.all(np.isfinite(shifts)):
        raise PrecisionError("a shift is not finite")
    bad = np.flatnonzero(~np.isfinite(periods) | (periods <= 0))
    if bad.size:
        raise PrecisionError(f"period {periods[bad[0]]!r} at point {bad[0]} is not a positive "
                             f"number")

    steps = np.diff(shifts)
    spacing = float(np.mean(steps))
    if not spacing > 0:
        raise PrecisionError("shifts must rise from the first point to the last")
    worst = int(np.argmax(np.abs(steps - spacing)))
    if abs(steps[worst] - spacing) > SPACING_TOLERANCE * spacing:
        raise PrecisionError(f"shifts are not equally spaced: step {worst} is "
                             f"{steps[worst] * 1e3:.6g} mV against a mean of "
                             f"{spacing * 1e3:.6g} mV")
    return shifts, periods, spacing


def worst_step(changes, expected):
    """Largest relative difference of single step changes from the expected change."""
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0:
        raise PrecisionError("no step changes to compare")
    if not (math.isfinite(expected) and expected != 0):
        raise PrecisionError(f"the fitted change of a step is {expected!r}, so a step has no "
                             f"relative error")
    return float(np.max(np.abs(changes / expected - 1)))


def sweep_figures(shifts, periods):
    """Quadratic fit of period against shift, its residual noise and the step linearity."""
    shifts, periods, spacing = checked_sweep(shifts, periods)

    # fit in steps from the centre, so the basis is well scaled
    centre = float(np.mean(shifts))
    units = (shifts - centre) / spacing
    basis = np.vander(units, 3, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, periods, rcond=None)
    residuals = periods - basis @ coefficients
    noise = math.sqrt(float(np.sum(residuals ** 2)) / (periods.size - 3))

    expected = float(coefficients[1])
    changes = np.diff(periods)
    worst = worst_step(changes, expected)
    mean = float(np.mean(changes)) / expected - 1
    return SweepFigures(float(coefficients[0]), expected / spacing, noise, spacing, worst, mean)


# ----------------------------------------------------------------------------
# Precision rule
# ----------------------------------------------------------------------------

def rule_figure(noise, period, inverse):
    """Period noise carried into frequency times the 2-norm of the estimate rows (V)."""
    inverse = np.asarray(inverse, dtype=float)
    if inverse.ndim != 2 or inverse.size == 0 or not np.all(np.isfinite(inverse)):
        raise PrecisionError("the estimate rows of pinv([S | u]) must be a finite matrix")
    if not (math.isfinite(noise) and noise >= 0):
        raise PrecisionError(f"period noise {noise!r} is not a non-negative number")
    if not (math.isfinite(period) and period > 0):
        raise PrecisionError(f"period {period!r} is not a positive number")
    return study.noise_figure(noise / period ** 2, inverse)


def passes(figure, limit=RULE_LIMIT):
    return figure < limit


def worst_sweep(sweeps):
    """The sweep with the largest rule figure; the first of equals."""
    sweeps = list(sweeps)
    if not sweeps:
        raise PrecisionError("no sweeps to choose from")
    return max(sweeps, key=lambda sweep: sweep.rule)


def accuracy_passes(sweeps, accuracy):
    """True when every sweep at this accuracy meets the rule."""
    chosen = [sweep for sweep in sweeps if sweep.accuracy == tuple(accuracy)]
    if not chosen:
        raise PrecisionError(f"no sweep at {accuracy_text(accuracy)}")
    return all(sweep.passed for sweep in chosen)


def own_noise(sweeps, accuracy=OWN):
    """The noisiest sweep at the study's own settings, as noise relative to its period."""
    chosen = [sweep for sweep in sweeps if sweep.accuracy == tuple(accuracy)]
    if not chosen:
        raise PrecisionError(f"no sweep at {accuracy_text(accuracy)}")
    noisiest = max(chosen, key=lambda sweep: sweep.figures.relative_noise)
    return noisiest.figures.relative_noise, noisiest.figures.noise


def cheapest(sweeps, share=CHOICE_SHARE, limit=RULE_LIMIT):
    """The setting of least one-core time a run whose every sweep stays within share of
    the limit, with that time (s); the first of equals."""
    sweeps = list(sweeps)
    if not sweeps:
        raise PrecisionError("no sweeps to choose a run setting from")
    found = []
    for accuracy in dict.fromkeys(sweep.accuracy for sweep in sweeps):
        chosen = [sweep for sweep in sweeps if sweep.accuracy == accuracy]
        if not all(sweep.rule <= share * limit for sweep in chosen):
            continue
        untimed = [sweep.row for sweep in chosen if sweep.seconds is None]
        if untimed:
            raise PrecisionError(f"the sweeps of row {', '.join(untimed)} at "
                                 f"{accuracy_text(accuracy)} came from the run cache, so their "
                                 f"one-core time is unknown")
        found.append((accuracy, float(np.mean([sweep.seconds for sweep in chosen]))))
    if not found:
        raise PrecisionError(f"no run setting keeps every sweep within {share:.0%} of the "
                             f"rule's limit")
    return min(found, key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Runs of a sweep
# ----------------------------------------------------------------------------

def check_accuracy(accuracy):
    steps, reltol = accuracy
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise PrecisionError(f"steps a period must be a whole number of at least 1, not {steps!r}")
    if not (isinstance(reltol, float) and 0 < reltol < 1):
        raise PrecisionError(f"reltol must be a number between 0 and 1, not {reltol!r}")
    return steps, reltol


def accuracy_text(accuracy):
    steps, reltol = accuracy
    return f"{steps} steps a period and reltol {number_text(reltol)}"


def accuracy_tag(accuracy):
    steps, reltol = check_accuracy(accuracy)
    return f"n{steps}_r{number_text(reltol)}".replace("-", "m").replace(".", "d")


def sweep_shifts(points=SWEEP_POINTS, step=SHIFT_STEP):
    if points < MIN_POINTS or points % 2 == 0:
        raise PrecisionError(f"a sweep centred on nominal needs an odd count of {MIN_POINTS} or "
                             f"more points, not {points}")
    half = points // 2
    return [index * step for index in range(-half, half + 1)]


def sweep_states(accuracy, row_name, path, points=SWEEP_POINTS, step=SHIFT_STEP):
    states = []
    for index, shift in enumerate(sweep_shifts(points, step)):
        offset = index - points // 2
        point = f"{'m' if offset < 0 else 'p'}{abs(offset):02d}"
        tag = f"{accuracy_tag(accuracy)}_{path.replace('.', '_')}_{point}"
        states.append(loops.State(tag, loops.shifted({}, {path: shift}), (row_name,)))
    return states


def sweep_runs(case, state, corner, steps):
    """The state's runs at steps a period, otherwise exactly as the study builds them."""
    return loops.state_runs(case.name, case.entry, state, case.devices, corner, steps)


def accuracy_decks(case, corner, accuracies, paths=None, stage_path=None):
    """A deck of the case's loop at each reltol, named by its accuracy."""
    own = loops.loop_deck(loops.kind(case.name), corner, paths, stage_path)[0]
    if own.text != case.deck.text:
        raise PrecisionError(f"loop {case.name}: the case's deck was not built from these kit "
                             f"and stage paths")
    decks = {}
    for accuracy in accuracies:
        reltol = check_accuracy(accuracy)[1]
        deck = loops.loop_deck(loops.kind(case.name), corner, paths, stage_path, reltol=reltol)[0]
        decks[tuple(accuracy)] = dataclasses.replace(deck,
                                                     name=f"{deck.name}_{accuracy_tag(accuracy)}")
    return decks


def model_load(deck, folder):
    """CPU time of a session that loads the deck and quits (s)."""
    session = ngspice.run_all([(deck, [], Path(folder) / f"{deck.name}.load")], 1)[0]
    budget.check_load(deck.name, session)
    return session.cpu_seconds


# ----------------------------------------------------------------------------
# Periods against the row table
# ----------------------------------------------------------------------------

def table_offsets(sweeps, table_periods, accuracy=OWN):
    """Row -> (table period, zero-shift period, relative difference) at one run setting."""
    found = {}
    for sweep in sweeps:
        if sweep.accuracy != tuple(accuracy) or sweep.row in found:
            continue
        zero = np.flatnonzero(sweep.shifts == 0)
        if zero.size != 1:
            raise PrecisionError(f"the sweep of row {sweep.row} has no single zero shift")
        if sweep.row not in table_periods:
            raise PrecisionError(f"no period of row {sweep.row} in the row table")
        table = table_periods[sweep.row]
        measured = float(sweep.periods[zero[0]])
        found[sweep.row] = (table, measured, measured / table - 1)
    if not found:
        raise PrecisionError(f"no sweep at {accuracy_text(accuracy)}")
    return found


def rows_off_table(offsets, limit=loops.CHECK_RELATIVE):
    """Rows whose zero-shift period is further from the row table than the row check allows."""
    return [row for row, (_, _, relative) in offsets.items() if not abs(relative) <= limit]


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Sweep:
    row: str
    path: str
    accuracy: tuple
    shifts: np.ndarray
    periods: np.ndarray
    figures: SweepFigures
    rule: float                 # V
    seconds: float | None       # one-core time a run, None when every run was cached
    simulated: int

    @property
    def passed(self):
        return passes(self.rule)


@dataclass
class Precision:
    loop: str
    corner: str
    inverse_norm: float         # 2-norm of the estimate rows of pinv([S | u]) (V/Hz)
    sweeps: list
    load_seconds: float | None
    planned: int
    cached: int
    table_periods: dict         # row -> period of the row table (s)


def precision_study(case, corner, settings, cases=SWEEPS, accuracies=ACCURACIES, paths=None,
                    stage_path=None):
    """Sweeps of each (row, device) in cases at each accuracy, with their rule figures."""
    accuracies = [tuple(check_accuracy(accuracy)) for accuracy in accuracies]
    for row_name, path in cases:
        if row_name not in case.entry["rows"]:
            raise PrecisionError(f"loop {case.name} has no row {row_name}")
        loops.shift_values(case.devices, {path: 0.0})

    # S at the study's own settings
    loops.run_states([case], {case.name: loops.sensitivity_states("nom", {}, loops.SOLVE_ROWS)},
                     corner, settings, "precision: S at nominal")
    inverse = estimate.solve_at(case, "nom", "frequency").inverse
    inverse_norm = float(np.linalg.norm(inverse, 2))

    # one batch entry a sweep, so that no session mixes two sweeps
    decks = accuracy_decks(case, corner, accuracies, paths, stage_path)
    batches, states, owner = [], {}, {}
    for accuracy in accuracies:
        for row_name, path in cases:
            key = (accuracy, row_name, path)
            states[key] = sweep_states(accuracy, row_name, path)
            runs = [run for state in states[key]
                    for run in sweep_runs(case, state, corner, accuracy[0])]
            owner.update({run.name: key for run in runs})
            batches.append((decks[accuracy], runs))
    result = ngspice.run_batch(batches, settings.folder, cache=settings.cache,
                               workers=settings.workers,
                               runs_per_session=settings.runs_per_session,
                               label="precision sweeps")

    # one-core time a run of each sweep
    load = model_load(case.deck, settings.folder) if result.sessions else None
    spent, counted = {}, {}
    for session in result.sessions:
        keys = {owner[name] for name in session.results}
        if len(keys) != 1:
            raise PrecisionError(f"session {session.folder} mixes sweeps")
        key = keys.pop()
        spent[key] = spent.get(key, 0.0) + session.cpu_seconds - load
        counted[key] = counted.get(key, 0) + len(session.results)

    sweeps = []
    for key, chosen in states.items():
        accuracy, row_name, path = key
        shifts = [state.shift_map().get(path, 0.0) for state in chosen]
        periods = [loops.run_period(result.plots[loops.run_name(case.name, state.tag, row_name)],
                                    corner.vdd, f"loop {case.name} state {state.tag} "
                                                f"row {row_name}")
                   for state in chosen]
        figures = sweep_figures(shifts, periods)
        seconds = spent[key] / counted[key] if key in counted else None
        sweeps.append(Sweep(row_name, path, accuracy, np.array(shifts), np.array(periods), figures,
                            rule_figure(figures.noise, figures.period, inverse), seconds,
                            counted.get(key, 0)))
    table = {row_name: case.entry["rows"][row_name]["period"] for row_name, _ in cases}
    return Precision(case.name, corner.name, inverse_norm, sweeps, load, result.planned,
                     result.cached, table)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def number_text(value):
    """A reltol as 1e-5 rather than 1e-05 or 0.0001."""
    mantissa, exponent = f"{value:e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def pair_text(accuracy):
    return f"({accuracy[0]}, {number_text(accuracy[1])})"


def device_text(path):
    name = path.split(".")[-1].upper()
    role = trinv.MEASURED.get(name)
    return f"{name} ({role})" if role else name


def names(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def precision_report(results, label, revision):
    if not results.sweeps:
        raise PrecisionError("no sweeps to report")
    accuracies = list(dict.fromkeys(sweep.accuracy for sweep in results.sweeps))
    swept = list(dict.fromkeys((sweep.row, sweep.path) for sweep in results.sweeps))
    points = {sweep.shifts.size for sweep in results.sweeps}
    spacing = {round(sweep.figures.spacing, 9) for sweep in results.sweeps}
    if len(points) != 1 or len(spacing) != 1:
        raise PrecisionError("the sweeps differ in points or step, so one design cannot state them")
    points, spacing = points.pop(), spacing.pop()
    low = min(float(sweep.shifts[0]) for sweep in results.sweeps)
    high = max(float(sweep.shifts[-1]) for sweep in results.sweeps)
    own = OWN
    placed = [f"{device_text(path)} in row {row_name}" for row_name, path in swept]

    lines = [
        f"# Period noise of the loop runs at {results.corner}",
        "",
        f"The delvto of one measured device of the {results.loop} loop was stepped from "
        f"{low * 1e3:+.1f} mV to {high * 1e3:+.1f} mV in {spacing * 1e3:g} mV steps on top of its "
        f"nominal value, {points} runs a sweep, and the period of every run was measured as in "
        f"the identifiability study (rising crossings of v(n1) at VDD/2, {loops.SETTLE} periods "
        f"skipped and {loops.MEASURED} averaged). The devices swept were {names(placed)}. Each "
        f"sweep was repeated at {len(accuracies)} run settings, given as (steps a period, reltol). "
        "The maximum time step is the anchor period over the steps, and reltol is written into "
        f"the deck. {pair_text(own)} is the study's own setting. Generated from {label} at "
        f"revision {revision}.",
        "",
        "## 1 Figures",
        "",
        "A quadratic least-squares fit of period against shift takes out the response, so its "
        "residuals hold the noise of the measured period. The period noise is the RMS of those "
        f"residuals over {points - 3} degrees of freedom ({points} points less 3 coefficients). "
        f"The fitted slope at zero shift times {spacing * 1e3:g} mV is the period change of a "
        "step. The worst step error is the largest relative difference between a single step's "
        "period change and that figure, and the mean step error is that of the mean of all "
        f"{points - 1} step changes.",
        "",
        "The precision rule requires the period noise carried into frequency (sigma_T / T^2) "
        "times the 2-norm of the estimate rows of pinv([S | u]) to stay under "
        f"{RULE_LIMIT * 1e3:g} mV. T is the fitted period of the swept row. S and u come from "
        f"the frequency solve at the nominal state with steps of "
        f"{loops.SENSITIVITY_STEP * 1e3:g} mV in the {len(loops.SOLVE_ROWS)} solve rows, run at "
        f"{pair_text(own)}, and the 2-norm of those estimate rows is "
        f"{results.inverse_norm * 1e9:.4g} mV/MHz.",
        "",
        "## 2 Results",
        "",
        f"Of the {results.planned} sweep runs, {results.cached} came from the run cache and the "
        "rest were simulated in this run.",
        "",
    ]
    if results.load_seconds is not None:
        lines.append(
            "The table below gives one line a sweep. The one-core time a run is the CPU time of "
            "the sweep's ngspice session less one model load "
            f"({results.load_seconds:.2f} s, measured on a session that loads the study's deck "
            "and quits), divided by the runs simulated in it. It is blank where every run of the "
            "sweep came from the run cache.")
    else:
        lines.append("The table below gives one line a sweep. Every run came from the run cache, "
                     "so no one-core time was measured.")
    lines += [
        "",
        "| Steps a period | reltol | Row | Device | Noise (fs) | Noise / T | Worst step error (%) "
        "| Mean step error (%) | Step (ps) | Rule figure (mV) | Rule | One-core time a run (s) |",
        "|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---|---:|",
    ]
    for sweep in results.sweeps:
        figures = sweep.figures
        seconds = "" if sweep.seconds is None else f"{sweep.seconds:.2f}"
        lines.append(
            f"| {sweep.accuracy[0]} | {number_text(sweep.accuracy[1])} | {sweep.row} | "
            f"{sweep.path.split('.')[-1].upper()} | {figures.noise * 1e15:.3f} | "
            f"{figures.relative_noise:.2e} | {figures.worst_step * 100:.2f} | "
            f"{figures.mean_step * 100:+.3f} | {figures.step_change * 1e12:.4f} | "
            f"{sweep.rule * 1e3:.5f} | {'pass' if sweep.passed else 'miss'} | {seconds} |")

    meeting = [accuracy for accuracy in accuracies if accuracy_passes(results.sweeps, accuracy)]
    missing = [accuracy for accuracy in accuracies if accuracy not in meeting]
    worst = worst_sweep(results.sweeps)
    verdict = []
    if meeting:
        verdict.append(f"Every sweep meets the rule at {names(pair_text(a) for a in meeting)}.")
    if missing:
        verdict.append(f"At least one sweep misses it at {names(pair_text(a) for a in missing)}.")
    verdict.append(f"The largest rule figure is {worst.rule * 1e3:.5f} mV "
                   f"({100 * worst.rule / RULE_LIMIT:.1f} % of the limit), in row {worst.row} at "
                   f"{pair_text(worst.accuracy)}.")
    try:
        choice, seconds = cheapest(results.sweeps)
        verdict.append(
            f"The cheapest setting whose rule figure stays within {CHOICE_SHARE:.0%} of the "
            f"limit in every sweep is {pair_text(choice)}, at {seconds:.2f} s a run on one "
            f"core. The rows run at {pair_text(own)}, "
            + ("which is that setting." if choice == own
               else "which is not that setting, for the reason that the loops report gives."))
    except PrecisionError as error:
        verdict.append(f"No run setting was chosen in this run: {error}.")
    lines += [
        "",
        "## 3 Run settings that meet the rule",
        "",
        " ".join(verdict),
    ]

    offsets = table_offsets(results.sweeps, results.table_periods,
                            own if own in accuracies else accuracies[0])
    away = rows_off_table(offsets)
    lines += [
        "",
        "## 4 Periods against the row table",
        "",
        f"The table below compares the zero-shift period of each sweep at "
        f"{pair_text(own if own in accuracies else accuracies[0])} with the period of its row in "
        "the row table.",
        "",
        "| Row | Row table (ps) | Zero shift (ps) | Difference (%) |",
        "|---|---:|---:|---:|",
    ]
    for row_name, (table, measured, relative) in offsets.items():
        lines.append(f"| {row_name} | {table * 1e12:.3f} | {measured * 1e12:.3f} | "
                     f"{relative * 100:+.4f} |")
    lines.append("")
    if away:
        subject = f"Rows {names(away)} differ" if len(away) > 1 else f"Row {away[0]} differs"
        lines.append(
            f"{subject} by more than the {loops.CHECK_RELATIVE * 100:g} % that the row check "
            "allows, so the swept rows were not at their calibrated operating point. The "
            "figures above hold for the rows as run.")
    else:
        lines.append(f"Every row is within the {loops.CHECK_RELATIVE * 100:g} % that the row "
                     "check allows.")
    return "\n".join(lines) + "\n"
