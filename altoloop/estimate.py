# ----------------------------------------------------------------------------
# estimate.py: threshold shifts of a chip's measured devices from its periods
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from altoloop import loops, trinv
from altoloop.loops import MEASURED_PATHS, PASS_GATE_ROWS, SENSITIVITY_STEP, SOLVE_ROWS


class EstimateError(RuntimeError):
    pass


DOMAINS = ("frequency", "period", "log")


# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------

def checked_periods(periods):
    periods = np.asarray(periods, dtype=float)
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise EstimateError(f"periods {periods} are not all positive")
    return periods


def observe(periods, domain):
    periods = checked_periods(periods)
    if domain == "frequency":
        return 1.0 / periods
    if domain == "period":
        return periods
    if domain == "log":
        return np.log(periods)
    raise EstimateError(f"no solve domain {domain!r}; domains are {', '.join(DOMAINS)}")


def offset_column(periods, domain):
    """The image of one second added to every row's period, in the solve's domain."""
    periods = checked_periods(periods)
    if domain == "frequency":
        return -1.0 / periods ** 2
    if domain == "period":
        return np.ones_like(periods)
    if domain == "log":
        return 1.0 / periods
    raise EstimateError(f"no solve domain {domain!r}; domains are {', '.join(DOMAINS)}")


def central(plus, minus, step, domain):
    return (observe(plus, domain) - observe(minus, domain)) / (2 * step)


def solve_matrix(sensitivity, offset):
    """Rows of pinv([S | u]) that give the three shifts from a deviation."""
    return full_inverse(sensitivity, offset)[:-1]


def full_inverse(sensitivity, offset):
    """pinv([S | u]), whose last row gives the common time."""
    matrix = np.column_stack([np.asarray(sensitivity, dtype=float), np.asarray(offset, dtype=float)])
    if matrix.shape[0] < matrix.shape[1]:
        raise EstimateError(f"{matrix.shape[0]} rows cannot fix {matrix.shape[1]} unknowns")
    if not np.all(np.isfinite(matrix)):
        raise EstimateError("S or the offset column holds a value that is not finite")
    # columns scaled to unit norm, so that the offset's unit does not set the cutoff
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise EstimateError("a column of [S | u] is zero")
    return np.linalg.pinv(matrix / norms) / norms[:, None]


def projected_condition(sensitivity, offset):
    """2-norm condition number of P S, with P removing the offset column."""
    u = np.asarray(offset, dtype=float)
    projector = np.eye(u.size) - np.outer(u, u) / float(u @ u)
    return condition_number(projector @ np.asarray(sensitivity, dtype=float))


# ----------------------------------------------------------------------------
# Sensitivity and the solve at one state
# ----------------------------------------------------------------------------

def sensitivity_matrix(case, prefix, domain, rows=SOLVE_ROWS, step=SENSITIVITY_STEP):
    columns = [central(case.vector(f"{prefix}_s{index}p", rows),
                       case.vector(f"{prefix}_s{index}m", rows), step, domain)
               for index in range(len(MEASURED_PATHS))]
    return np.column_stack(columns)


@dataclass(frozen=True)
class Solve:
    domain: str
    sensitivity: np.ndarray
    offset: np.ndarray
    inverse: np.ndarray
    reference: np.ndarray

    @property
    def condition(self):
        return projected_condition(self.sensitivity, self.offset)

    def deviation(self, periods):
        return observe(periods, self.domain) - observe(self.reference, self.domain)


def solve_at(case, prefix, domain):
    sensitivity = sensitivity_matrix(case, prefix, domain)
    reference = case.vector(f"{prefix}_0")
    offset = offset_column(reference, domain)
    return Solve(domain, sensitivity, offset, solve_matrix(sensitivity, offset), reference)


def condition_number(matrix):
    """2-norm condition number, the ratio of the largest to the least singular value.

    A least value within round-off of zero (numpy.linalg.matrix_rank's bound, the
    largest value times the larger side times the machine epsilon) is taken as zero,
    so a singular matrix reads as infinite whatever LAPACK's round-off leaves."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.size == 0 or not np.all(np.isfinite(matrix)):
        raise EstimateError("the matrix is empty or holds a value that is not finite")
    values = np.linalg.svd(matrix, compute_uv=False)
    round_off = values[0] * max(matrix.shape) * np.finfo(float).eps
    return float(values[0] / values[-1]) if values[-1] > round_off else math.inf


def pass_gate_condition(case, prefix="nom"):
    """Condition number of the plain 3 by 3 S of the pass-gate rows, in frequency."""
    return condition_number(sensitivity_matrix(case, prefix, "frequency", PASS_GATE_ROWS))


def frequency_deviation(measured, predicted):
    """d = 1/T_meas - 1/T_pred, the frequency deviation of each row."""
    return observe(measured, "frequency") - observe(predicted, "frequency")


def stage_solve(sensitivity, measured, predicted):
    """One solve of a stage in frequency about its prediction: the three shifts, the
    common time (s) and the condition number of P S."""
    offset = offset_column(predicted, "frequency")
    found = full_inverse(sensitivity, offset) @ frequency_deviation(measured, predicted)
    return found[:-1], float(found[-1]), projected_condition(sensitivity, offset)


# ----------------------------------------------------------------------------
# Settings and bounds
# ----------------------------------------------------------------------------

UPDATES           = 1          # Newton updates a chip, counted
RECOVERY_BOUND    = 3e-3       # recovered total against the injected total (V)
GLOBAL_STEP       = 5e-3       # central difference of the global H sensitivities (V)
PLAYBACK_SHIFT    = 5e-3       # unseen states lie this far from the estimate (V)
PLAYBACK_RELATIVE = 0.05       # period model against a fresh run
PLAYBACK_FLOOR    = 2e-12      # (s)
CROSS_STEP        = 2 * SENSITIVITY_STEP
CROSS_RELATIVE    = 0.02       # S at 2 mV against S at 4 mV
CROSS_FLOOR       = 0.05e-12 / 1e-3   # 0.05 ps/mV in s/V
CROSS_LOOP        = "inv_1"
ROWS              = trinv.ROW_NAMES
POLARITIES        = ("n", "p")


# ----------------------------------------------------------------------------
# The loops at the nominal state
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Nominal:
    """A loop kind at the nominal state: its periods, S and the global sensitivities."""
    loop: str
    periods: np.ndarray       # every row (s), in ROWS order
    frequency: np.ndarray     # S of the solve rows in frequency (1/(s V))
    period: np.ndarray        # S of every row in period (s/V)
    pass_gate_condition: float
    homogeneous: np.ndarray   # dT_H/dV of the nMOS and pMOS globals (s/V)
    global_period: np.ndarray = None   # dT/dV of both globals in every row (s/V), rows by 2
    outside: tuple = ((), ())          # paths of the nMOS and pMOS outside the solve

    def predict(self, shifts):
        """Each row's period at a state to first order in frequency, as the (row, seconds)
        pairs that set its runs' stop times. The globals are taken as the mean shift of
        each type outside the solve, and the measured devices move from the nMOS global."""
        globals_ = np.array([np.mean([shifts.get(path, 0.0) for path in paths]) if paths
                             else 0.0 for paths in self.outside])
        measured = np.array([shifts.get(path, 0.0) for path in MEASURED_PATHS]) - globals_[0]
        change = self.period @ measured
        if self.global_period is not None:
            change = change + self.global_period @ globals_
        frequency = 1.0 / self.periods - change / self.periods ** 2
        if not np.all(frequency > 0):
            raise EstimateError(f"loop {self.loop}: the prediction at the state stops "
                                f"oscillating")
        return tuple((row, float(1.0 / value)) for row, value in zip(ROWS, frequency))


def global_tag(polarity, sign):
    return f"global{polarity}_{'p' if sign > 0 else 'm'}"


def nominal_states(devices):
    """S at the nominal state in every row, the stage study's own runs, and every row with
    every device of one type shifted both ways."""
    states = loops.sensitivity_states("nom", {}, ROWS)
    for polarity in POLARITIES:
        for sign in (1, -1):
            step = sign * GLOBAL_STEP
            shifts = loops.global_shifts(devices, step if polarity == "n" else 0.0,
                                         step if polarity == "p" else 0.0)
            states.append(loops.State(global_tag(polarity, sign), loops.shifted({}, shifts),
                                      ROWS))
    return states


def nominal_of(case):
    global_period = np.column_stack([(case.vector(global_tag(polarity, 1), ROWS)
                                      - case.vector(global_tag(polarity, -1), ROWS))
                                     / (2 * GLOBAL_STEP) for polarity in POLARITIES])
    outside = tuple(tuple(device.path for device in case.devices
                          if device.transistor.polarity == polarity
                          and device.path not in MEASURED_PATHS) for polarity in POLARITIES)
    return Nominal(case.name, case.vector("nom_0", ROWS),
                   sensitivity_matrix(case, "nom", "frequency"),
                   sensitivity_matrix(case, "nom", "period", ROWS),
                   pass_gate_condition(case, "nom"), global_period[ROWS.index("h")],
                   global_period, outside)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    """One stage of a chip: injected, first and updated totals (V) and its two solves."""
    loop: str
    truth: np.ndarray
    first: np.ndarray = None
    updated: np.ndarray = None
    first_condition: float = math.nan
    first_pass_gate: float = math.nan
    update_condition: float = math.nan
    update_pass_gate: float = math.nan
    offset: float = math.nan      # common time of the update's solve (s)

    @property
    def first_error(self):
        return self.first - self.truth

    @property
    def error(self):
        return self.updated - self.truth


@dataclass
class ChipResult:
    chip: object
    stages: dict = field(default_factory=dict)      # loop -> Stage
    coarse: tuple = (math.nan, math.nan)            # nMOS and pMOS globals of step 1 (V)
    refined: tuple = (math.nan, math.nan)           # after step 5 (V)
    updates: int = 0
    failures: list = field(default_factory=list)    # (loop, state tag, error) of failed runs

    @property
    def failed(self):
        return bool(self.failures)

    @property
    def worst(self):
        """(loop, device index, error) of the largest error after the update."""
        return worst_shift({loop: stage.error for loop, stage in self.stages.items()})


def worst_shift(errors):
    """(loop, device index, error) of the largest error in size; the first of equals."""
    if not errors:
        raise EstimateError("no errors to choose from")
    found = None
    for loop, values in errors.items():
        for index, value in enumerate(np.asarray(values, dtype=float)):
            if found is None or abs(value) > abs(found[2]):
                found = (loop, index, float(value))
    return found


def recovery_misses(results, prefix="estimate:recovery", bound=RECOVERY_BOUND):
    """Every recovered total beyond bound of its injected total, as (key, text)."""
    misses = []
    for result in results:
        for loop, tag, error in result.failures:
            misses.append((f"{prefix}:{result.chip.name}:{loop}:failed",
                           f"chip {result.chip.name} loop {loop}: state {tag} failed, so the "
                           f"chip has no estimate: {error}"))
        if result.failed:
            continue
        for loop, stage in result.stages.items():
            for index, path in enumerate(MEASURED_PATHS):
                error = float(stage.error[index])
                if not abs(error) <= bound:
                    misses.append((f"{prefix}:{result.chip.name}:{loop}:{path}",
                                   f"chip {result.chip.name} loop {loop} {path}: recovered "
                                   f"{stage.updated[index] * 1e3:+.3f} mV against "
                                   f"{stage.truth[index] * 1e3:+.3f} mV injected, "
                                   f"{error * 1e3:+.3f} mV from the injected total (bound "
                                   f"{bound * 1e3:g} mV)"))
    return misses


# ----------------------------------------------------------------------------
# Estimator
# ----------------------------------------------------------------------------

class Estimator:
    """Steps 1 to 6 of the estimation for a batch of chips, each step one batch of runs.

    run(cases, states_by_loop, label) adds the periods of every state to the cases; it is
    loops.run_states on a corner and settings, or a stand-in. It may return the states
    that failed as {(loop, tag): error}: a chip with a failed state is set aside with its
    failures and goes no further, and no run is made again."""

    def __init__(self, cases, run):
        self.cases = {case.name: case for case in cases}
        if set(self.cases) != set(loops.KINDS):
            raise EstimateError(f"the estimator needs the loops {', '.join(loops.KINDS)}, not "
                                f"{', '.join(self.cases) or 'none'}")
        self.run = run
        self.nominal = None

    def batch(self, states_by_loop, label):
        return self.run(list(self.cases.values()), states_by_loop, label) or {}

    def prepare(self):
        failures = self.batch({name: nominal_states(case.devices)
                               for name, case in self.cases.items()},
                              "estimator: S and the global sensitivities at the nominal state")
        if failures:
            raise EstimateError("the nominal state failed, so no chip can be estimated: "
                                + "; ".join(f"loop {loop} state {tag}: {error}"
                                            for (loop, tag), error in sorted(failures.items())))
        self.nominal = {name: nominal_of(case) for name, case in self.cases.items()}
        homogeneous = self.homogeneous()
        if np.linalg.matrix_rank(homogeneous) < 2 or not np.all(np.any(homogeneous, axis=0)):
            raise EstimateError("the H periods of the five loops cannot tell the nMOS global "
                                "from the pMOS global")
        return self.nominal

    def state(self, tag, loop, shifts, rows=ROWS):
        return loops.State(tag, loops.shifted({}, shifts), rows,
                           predicted=self.nominal[loop].predict(shifts))

    def homogeneous(self):
        return np.array([self.nominal[loop].homogeneous for loop in loops.KINDS])

    def measure(self, chips):
        return self.batch({loop: [self.state(f"{chip.name}_meas", loop, chip.loop_shifts(loop))
                                  for chip in chips] for loop in loops.KINDS},
                          "estimator: measured periods")

    @staticmethod
    def set_aside(results, failures):
        """The results with no failed state; each failure goes to its chip, found as the
        longest chip name that starts its state tag."""
        for (loop, tag), error in sorted(failures.items()):
            owners = [result for result in results if tag.startswith(f"{result.chip.name}_")]
            if not owners:
                raise EstimateError(f"loop {loop}: failed state {tag} belongs to no chip")
            owner = max(owners, key=lambda result: len(result.chip.name))
            owner.failures.append((loop, tag, error))
        return [result for result in results if not result.failed]

    def h_change(self, chip):
        return np.array([self.cases[loop].period(f"{chip.name}_meas", "h")
                         - self.nominal[loop].periods[ROWS.index("h")] for loop in loops.KINDS])

    def estimate(self, chips):
        if self.nominal is None:
            self.prepare()
        # periods are found by state tag, which holds the chip's name
        names = [chip.name for chip in chips]
        seen = {tag.rsplit("_", 1)[0] for case in self.cases.values() for tag in case.periods
                if tag.endswith("_meas")}
        repeated = sorted({name for name in names if names.count(name) > 1 or name in seen})
        if repeated:
            raise EstimateError(f"chip names {', '.join(repeated)} repeat; each chip needs a "
                                f"name of its own")
        results = [ChipResult(chip) for chip in chips]
        live = self.set_aside(results, self.measure(chips))

        # 1 coarse globals from the five H periods
        matrix = self.homogeneous()
        for result in live:
            result.coarse = tuple(float(value) for value in
                                  np.linalg.lstsq(matrix, self.h_change(result.chip),
                                                  rcond=None)[0])

        # 2 prediction at the coarse globals
        failures = self.batch({loop: [self.state(f"{result.chip.name}_coarse", loop,
                                                 loops.global_shifts(self.cases[loop].devices,
                                                                     *result.coarse), SOLVE_ROWS)
                                      for result in live] for loop in loops.KINDS},
                              "estimator: prediction at the coarse globals")
        live = self.set_aside(live, failures)

        # 3 and 4 first solve with S at the nominal state
        for result in live:
            for loop in loops.KINDS:
                case, nominal = self.cases[loop], self.nominal[loop]
                shifts, _, condition = stage_solve(nominal.frequency,
                                                   case.vector(f"{result.chip.name}_meas"),
                                                   case.vector(f"{result.chip.name}_coarse"))
                stage = Stage(loop, result.chip.measured(loop))
                stage.first = result.coarse[0] + shifts
                stage.first_condition = condition
                stage.first_pass_gate = nominal.pass_gate_condition
                result.stages[loop] = stage

        # 5 refined globals
        n_column, p_column = matrix[:, 0], matrix[:, 1]
        for result in live:
            refined_n = float(np.mean([stage.first for stage in result.stages.values()]))
            change = self.h_change(result.chip) - n_column * refined_n
            result.refined = (refined_n, float(p_column @ change / (p_column @ p_column)))

        # 6 one update at the refined globals and the first estimates
        failures = self.batch({loop: [state for result in live
                                      for state in self.update_states(result, loop)]
                               for loop in loops.KINDS},
                              "estimator: S and prediction at the first estimates")
        for result in self.set_aside(live, failures):
            for loop, stage in result.stages.items():
                self.update(result, stage)
            result.updates += 1
        return results

    def update_base(self, result, loop):
        base = loops.global_shifts(self.cases[loop].devices, *result.refined)
        base.update(zip(MEASURED_PATHS, (float(v) for v in result.stages[loop].first)))
        return base

    def update_prefix(self, result):
        return f"{result.chip.name}_u"

    def update_states(self, result, loop, step=SENSITIVITY_STEP, prefix=None):
        return loops.sensitivity_states(prefix or self.update_prefix(result),
                                        self.update_base(result, loop), SOLVE_ROWS, step=step,
                                        predict=self.nominal[loop].predict)

    def update(self, result, stage):
        case = self.cases[stage.loop]
        prefix = self.update_prefix(result)
        step, stage.offset, stage.update_condition = stage_solve(
            sensitivity_matrix(case, prefix, "frequency"),
            case.vector(f"{result.chip.name}_meas"), case.vector(f"{prefix}_0"))
        stage.updated = stage.first + step
        stage.update_pass_gate = pass_gate_condition(case, prefix)


# ----------------------------------------------------------------------------
# Period model at unseen states, and S at twice the step
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Playback:
    loop: str
    signs: tuple
    rows: tuple
    model: np.ndarray       # period model (s), one row a state
    simulated: np.ndarray   # fresh runs (s)

    @property
    def error(self):
        return self.model - self.simulated

    @property
    def bound(self):
        return np.maximum(PLAYBACK_RELATIVE * np.abs(self.simulated), PLAYBACK_FLOOR)


def playback_signs(seed, count):
    """Signs of the unseen states' offsets, a row a loop, drawn from the chip's seed."""
    if seed is None:
        raise EstimateError("the playback draws its signs from the chip's seed, and this chip "
                            "has none")
    generator = np.random.default_rng([seed, 1])
    return generator.choice([-1, 1], size=(count, len(MEASURED_PATHS)))


def playback_tag(result, sign):
    return f"{result.chip.name}_play{'p' if sign > 0 else 'm'}"


def playback_shifts(result, loop, sign, signs):
    shifts = result.chip.loop_shifts(loop)
    stage = result.stages[loop]
    for path, value, direction in zip(MEASURED_PATHS, stage.updated, signs):
        shifts[path] = float(value) + sign * direction * PLAYBACK_SHIFT
    return shifts


def period_model(estimator, result, loop, shifts):
    """The stage's period model at a state: the prediction at the first estimates, plus S
    there times the move from them, plus the update's common time, in frequency."""
    case = estimator.cases[loop]
    prefix = estimator.update_prefix(result)
    stage = result.stages[loop]
    predicted = case.vector(f"{prefix}_0")
    sensitivity = sensitivity_matrix(case, prefix, "frequency")
    move = np.array([shifts[path] for path in MEASURED_PATHS]) - stage.first
    frequency = (observe(predicted, "frequency") + sensitivity @ move
                 + offset_column(predicted, "frequency") * stage.offset)
    return 1.0 / frequency


def playback(estimator, result):
    """The period model of every stage against fresh runs at the estimate plus and minus
    PLAYBACK_SHIFT on each measured device."""
    signs = playback_signs(result.chip.seed, len(loops.KINDS))
    states = {loop: [estimator.state(playback_tag(result, sign), loop,
                                     playback_shifts(result, loop, sign, signs[index]),
                                     SOLVE_ROWS) for sign in (1, -1)]
              for index, loop in enumerate(loops.KINDS)}
    estimator.batch(states, "estimator: period model at unseen states")
    found = {}
    for index, loop in enumerate(loops.KINDS):
        case = estimator.cases[loop]
        model = np.array([period_model(estimator, result, loop,
                                       playback_shifts(result, loop, sign, signs[index]))
                          for sign in (1, -1)])
        simulated = np.array([case.vector(playback_tag(result, sign)) for sign in (1, -1)])
        found[loop] = Playback(loop, tuple(int(s) for s in signs[index]), SOLVE_ROWS, model,
                               simulated)
    return found


def playback_misses(found):
    misses = []
    for loop, check in found.items():
        for state, sign in enumerate(("plus", "minus")):
            for row, error, bound in zip(check.rows, check.error[state], check.bound[state]):
                if not abs(error) <= bound:
                    misses.append((f"estimate:playback:{loop}",
                                   f"loop {loop} row {row}, estimate {sign} 5 mV: period model "
                                   f"{check.model[state][check.rows.index(row)] * 1e12:.3f} ps "
                                   f"against {check.simulated[state][check.rows.index(row)] * 1e12:.3f} "
                                   f"ps simulated ({error * 1e12:+.3f} ps, bound "
                                   f"{bound * 1e12:.3f} ps)"))
    return misses


@dataclass(frozen=True)
class CrossCheck:
    loop: str
    single: np.ndarray      # S at the sensitivity step, period domain (s/V)
    double: np.ndarray      # S at twice the step

    @property
    def difference(self):
        return self.single - self.double

    @property
    def bound(self):
        return np.maximum(CROSS_RELATIVE * np.abs(self.double), CROSS_FLOOR)


def cross_check(estimator, result, loop=CROSS_LOOP):
    """S at the update's state of one loop against a second simulation at twice the step."""
    prefix = f"{result.chip.name}_x"
    estimator.batch({loop: estimator.update_states(result, loop, CROSS_STEP, prefix)},
                    "estimator: S at twice the step")
    case = estimator.cases[loop]
    return CrossCheck(loop, sensitivity_matrix(case, estimator.update_prefix(result), "period"),
                      sensitivity_matrix(case, prefix, "period", step=CROSS_STEP))


def cross_misses(check):
    misses = []
    for row, single, double, difference, bound in zip(SOLVE_ROWS, check.single, check.double,
                                                      check.difference, check.bound):
        for index, path in enumerate(MEASURED_PATHS):
            if not abs(difference[index]) <= bound[index]:
                misses.append((f"estimate:sensitivity:{check.loop}",
                               f"loop {check.loop} row {row} {path}: S is "
                               f"{single[index] * 1e9:.4f} ps/mV at "
                               f"{SENSITIVITY_STEP * 1e3:g} mV against "
                               f"{double[index] * 1e9:.4f} ps/mV at {CROSS_STEP * 1e3:g} mV "
                               f"(bound {bound[index] * 1e9:.4f} ps/mV)"))
    return misses
