# ----------------------------------------------------------------------------
# estimate.py: threshold shifts of a chip's measured devices from its periods
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from altoloop import loops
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
    matrix = np.column_stack([np.asarray(sensitivity, dtype=float), np.asarray(offset, dtype=float)])
    if matrix.shape[0] < matrix.shape[1]:
        raise EstimateError(f"{matrix.shape[0]} rows cannot fix {matrix.shape[1]} unknowns")
    if not np.all(np.isfinite(matrix)):
        raise EstimateError("S or the offset column holds a value that is not finite")
    # columns scaled to unit norm, so that the offset's unit does not set the cutoff
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise EstimateError("a column of [S | u] is zero")
    inverse = np.linalg.pinv(matrix / norms) / norms[:, None]
    return inverse[:-1]


def projected_condition(sensitivity, offset):
    """2-norm condition number of P S, with P removing the offset column."""
    u = np.asarray(offset, dtype=float)
    projector = np.eye(u.size) - np.outer(u, u) / float(u @ u)
    return float(np.linalg.cond(projector @ np.asarray(sensitivity, dtype=float)))


def solve(sensitivity, offset, deviation):
    """The three shifts of one least-squares solve of [S | u] (v, c) = d."""
    return solve_matrix(sensitivity, offset) @ np.asarray(deviation, dtype=float)


# ----------------------------------------------------------------------------
# Sensitivity and the solve at one state
# ----------------------------------------------------------------------------

def sensitivity_matrix(case, prefix, domain, rows=SOLVE_ROWS):
    columns = [central(case.vector(f"{prefix}_s{index}p", rows),
                       case.vector(f"{prefix}_s{index}m", rows), SENSITIVITY_STEP, domain)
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


def pass_gate_condition(case, prefix="nom"):
    """Condition number of the plain 3 by 3 S of the pass-gate rows, in frequency."""
    rows = PASS_GATE_ROWS
    return float(np.linalg.cond(sensitivity_matrix(case, prefix, "frequency", rows)))
