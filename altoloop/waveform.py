# ----------------------------------------------------------------------------
# waveform.py: crossings, delays, slews and periods
# ----------------------------------------------------------------------------

import math
import numbers

import numpy as np

from .thresholds import Thresholds

EDGES = ("rise", "fall")


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _label(name):
    return name or "waveform"


def _check_edge(edge, name):
    if edge not in EDGES:
        raise WaveformError(f"{_label(name)}: edge must be 'rise' or 'fall', not {edge!r}")


def _check_number(value, what, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WaveformError(f"{_label(name)}: {what} must be a finite number, not {value!r}")
    return float(value)


def _check_count(value, what, least, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise WaveformError(f"{_label(name)}: {what} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _check_samples(t, v, name):
    label = _label(name)
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{label}: samples are not numbers ({error})") from None
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError(f"{label}: time and value must be one-dimensional arrays")
    if t.size != v.size:
        raise WaveformError(f"{label}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise WaveformError(f"{label}: needs at least two samples, has {t.size}")
    if not np.all(np.isfinite(t)):
        raise WaveformError(f"{label}: time contains NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise WaveformError(f"{label}: value contains NaN or infinity")
    steps = np.diff(t)
    if not np.all(steps > 0.0):
        where = int(np.argmax(steps <= 0.0))
        raise WaveformError(f"{label}: time is not strictly increasing at sample {where + 1} ({t[where + 1]:g} s)")
    return t, v


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge, name=""):
    _check_edge(edge, name)
    level = _check_number(level, "level", name)
    t, v = _check_samples(t, v, name)

    # Samples lying on the level are dropped before the sign test. A run of
    # them counts once, at its first sample, and only when the signal leaves
    # on the far side, so a touch that turns back is not a crossing.
    offset = v - level
    sign = np.sign(offset)
    off_level = np.flatnonzero(sign)
    before, after = off_level[:-1], off_level[1:]
    if edge == "rise":
        found = (sign[before] < 0) & (sign[after] > 0)
    else:
        found = (sign[before] > 0) & (sign[after] < 0)
    start = before[found]
    on_level = after[found] > start + 1

    fraction = offset[start] / (offset[start] - offset[start + 1])
    times = t[start] + (t[start + 1] - t[start]) * fraction
    return np.where(on_level, t[start + 1], times)


def crossing(t, v, level, edge, after=None, name=""):
    if after is not None:
        after = _check_number(after, "after", name)
    times = crossings(t, v, level, edge, name)
    direction = "rises" if edge == "rise" else "falls"
    if times.size == 0:
        raise WaveformError(f"{_label(name)}: never {direction} through {level:g} V")
    if after is None:
        return float(times[0])

    later = times[times >= after]
    if later.size == 0:
        raise WaveformError(
            f"{_label(name)}: no {edge} crossing of {level:g} V at or after {after:g} s "
            f"(last one at {times[-1]:g} s)")
    return float(later[0])


# ----------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------

def _check_positive_supply(vdd, name):
    vdd = _check_number(vdd, "vdd", name)
    if vdd <= 0.0:
        raise WaveformError(f"{_label(name)}: vdd must be positive, not {vdd:g}")
    return vdd


def delay(t, v_in, v_out, vdd, in_edge, out_edge, thresholds: Thresholds, after=None, names=("in", "out")):
    in_name, out_name = names
    _check_edge(in_edge, in_name)
    _check_edge(out_edge, out_name)
    vdd = _check_positive_supply(vdd, out_name)

    # The output is searched from after, not from the input crossing, so an
    # output that switches first gives a negative delay rather than the next
    # edge.
    start = crossing(t, v_in, thresholds.input(in_edge) * vdd, in_edge, after, in_name)
    end = crossing(t, v_out, thresholds.output(out_edge) * vdd, out_edge, after, out_name)
    return end - start


def slew(t, v, vdd, edge, thresholds: Thresholds, after=None, name=""):
    _check_edge(edge, name)
    vdd = _check_positive_supply(vdd, name)
    lower = thresholds.slew_lower(edge) * vdd
    upper = thresholds.slew_upper(edge) * vdd
    first, second = (lower, upper) if edge == "rise" else (upper, lower)

    begin = crossing(t, v, first, edge, after, name)
    end = crossing(t, v, second, edge, after, name)
    if end <= begin:
        raise WaveformError(
            f"{_label(name)}: {edge} crosses {second:g} V at {end:g} s before {first:g} V at {begin:g} s, "
            f"so the search starts inside a transition")

    # A second crossing of the first level before the end means the signal
    # went back and the two crossings belong to different transitions.
    starts = crossings(t, v, first, edge, name)
    if after is not None:
        starts = starts[starts >= after]
    if np.count_nonzero(starts < end) > 1:
        raise WaveformError(
            f"{_label(name)}: {edge} crosses {first:g} V more than once before reaching {second:g} V at {end:g} s")

    return (end - begin) * thresholds.slew_derate


# ----------------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------------

def period(t, v, level, settle, count, name=""):
    settle = _check_count(settle, "settle", 0, name)
    count = _check_count(count, "count", 1, name)
    rises = crossings(t, v, level, "rise", name)

    needed = settle + count + 1
    if rises.size < 2:
        raise WaveformError(
            f"{_label(name)}: does not oscillate, {rises.size} rising crossing(s) of {level:g} V")
    if rises.size < needed:
        raise WaveformError(
            f"{_label(name)}: stopped after {rises.size} rising crossings of {level:g} V, "
            f"{needed} are needed to skip {settle} and average {count} periods")

    return float(np.mean(np.diff(rises[settle:needed])))
