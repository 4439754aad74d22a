# ----------------------------------------------------------------------------
# table.py: NLDM table lookup as OpenSTA does it
# ----------------------------------------------------------------------------

import math

import numpy as np

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
VARIABLES      = SLEW_VARIABLES + LOAD_VARIABLES


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Axis search
# ----------------------------------------------------------------------------

# The interval rule follows findValueIndex (TableAxis::findAxisIndex in older
# releases). A query below the axis uses the first interval and one at or
# above the last point uses the last interval, so the linear weight runs past
# 0 or 1 and the end interval is extrapolated.

def _interval(axis, x):
    """Return (lower index, weight of the upper point) for x on axis."""
    size = axis.size
    if size == 1:
        return 0, 0.0

    if x <= axis[0]:
        lower = 0
    elif x >= axis[-1]:
        lower = size - 2
    else:
        lower = int(np.searchsorted(axis, x, side="right")) - 1

    low, high = axis[lower], axis[lower + 1]
    return lower, (x - low) / (high - low)


def _axis(name, index):
    try:
        axis = np.array(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not numeric: {error}") from None

    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"{name} must be a non-empty 1-D list, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} holds a non-finite value")
    steps = np.diff(axis)
    if np.any(steps <= 0.0):
        bad = int(np.argmax(steps <= 0.0))
        raise TableError(
            f"{name} is not strictly increasing at {bad}: "
            f"{axis[bad]!r} then {axis[bad + 1]!r}")

    axis.setflags(write=False)
    return axis


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

class Table:
    """One NLDM table (1-D or 2-D) with OpenSTA's interpolation rules."""

    def __init__(self, index_1, index_2=None, *, values, variables):
        self.index_1 = _axis("index_1", index_1)
        self.index_2 = None if index_2 is None else _axis("index_2", index_2)

        shape = (self.index_1.size,)
        if self.index_2 is not None:
            shape += (self.index_2.size,)
        try:
            grid = np.array(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"values are not numeric: {error}") from None
        if grid.shape != shape:
            raise TableError(f"values have shape {grid.shape}, the axes need {shape}")
        if np.any(np.isnan(grid)):
            raise TableError("values hold NaN")
        if not np.all(np.isfinite(grid)):
            raise TableError("values hold an infinite entry")
        grid.setflags(write=False)
        self.values = grid

        if isinstance(variables, str):
            raise TableError("variables must be a tuple of names, not one string")
        variables = tuple(variables)
        if len(variables) != len(shape):
            raise TableError(
                f"{len(variables)} variable names for a {len(shape)}-D table")
        for name in variables:
            if name not in VARIABLES:
                raise TableError(f"unknown table variable {name!r}")
        kinds = [name in SLEW_VARIABLES for name in variables]
        if len(set(kinds)) != len(kinds):
            raise TableError(f"variables {variables} index the same quantity twice")
        self.variables = variables

    @property
    def order(self):
        return self.values.ndim

    # ------------------------------------------------------------------------
    # Lookup
    # ------------------------------------------------------------------------

    def lookup(self, x1, x2=None):
        """Interpolate inside the grid and extrapolate from the end interval."""
        if self.order == 1 and x2 is not None:
            raise TableError("1-D table looked up with a second axis value")
        if self.order == 2 and x2 is None:
            raise TableError("2-D table looked up without a second axis value")
        for name, x in (("x1", x1), ("x2", x2)):
            if x is not None and not math.isfinite(x):
                raise TableError(f"{name} is not finite: {x!r}")

        # A single-point axis contributes weight 0 and the grid is constant
        # along it, as in Table::findValue.
        row, dx1 = _interval(self.index_1, float(x1))
        next_row = row + 1 if self.index_1.size > 1 else row
        if self.order == 1:
            grid = self.values
            return float((1.0 - dx1) * grid[row] + dx1 * grid[next_row])

        col, dx2 = _interval(self.index_2, float(x2))
        next_col = col + 1 if self.index_2.size > 1 else col
        grid = self.values
        return float((1.0 - dx1) * (1.0 - dx2) * grid[row, col]
                     + dx1 * (1.0 - dx2) * grid[next_row, col]
                     + dx1 * dx2 * grid[next_row, next_col]
                     + (1.0 - dx1) * dx2 * grid[row, next_col])

    def at(self, slew, load):
        """Look up by input slew and total output load in library units."""
        # A negative result is returned as is. OpenSTA clips a negative driver
        # slew to zero in GateTableModel::gateDelay, after the table lookup.
        args = [slew if name in SLEW_VARIABLES else load for name in self.variables]
        return self.lookup(*args)
