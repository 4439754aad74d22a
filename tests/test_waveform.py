# ----------------------------------------------------------------------------
# test_waveform.py: crossings, delays, slews and periods
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from altoloop.thresholds import read_thresholds
from altoloop.waveform import WaveformError, crossing, crossings, delay, period, slew

CASES = pathlib.Path(__file__).parent / "cases"
HALF = read_thresholds(CASES / "thresholds_half.lib")
UNEQUAL = read_thresholds(CASES / "thresholds_unequal.lib")

NS = 1e-9
VDD = 1.8

# ----------------------------------------------------------------------------
# Hand-computed ramps
# ----------------------------------------------------------------------------

# Samples every 0.4 ns from 0 to 6 ns. The input rises from 0.4 ns over
# 1.2 ns and the output falls from 1.2 ns over 2.0 ns, so a point at
# fraction f of the swing is reached at 0.4 + f * 1.2 on the input and at
# 1.2 + (1 - f) * 2.0 on the falling output.
STEP = 0.4
IN_START, IN_RAMP = 0.4, 1.2
OUT_START, OUT_RAMP = 1.2, 2.0

IN_HALF = 1.0               # 0.4 + 0.5 * 1.2
OUT_HALF = 2.2              # 1.2 + 0.5 * 2.0
DELAY_HALF = 1.2            # 2.2 - 1.0

IN_RISE_40 = 0.88           # 0.4 + 0.4 * 1.2
OUT_FALL_70 = 1.8           # 1.2 + (1 - 0.7) * 2.0
DELAY_UNEQUAL = 0.92        # 1.8 - 0.88
DELAY_SHIFT = -0.28         # 0.92 - 1.2

IN_SLEW_HALF = 0.72         # (0.4 + 0.8 * 1.2) - (0.4 + 0.2 * 1.2)
OUT_SLEW_HALF = 1.2         # (1.2 + 0.8 * 2.0) - (1.2 + 0.2 * 2.0)
IN_SLEW_UNEQUAL = 0.48      # ((0.4 + 0.9 * 1.2) - (0.4 + 0.1 * 1.2)) * 0.5
OUT_SLEW_UNEQUAL = 0.4      # ((1.2 + 0.7 * 2.0) - (1.2 + 0.3 * 2.0)) * 0.5


def ramp_pair():
    t = np.arange(16) * STEP * NS
    v_in = VDD * np.clip((t / NS - IN_START) / IN_RAMP, 0.0, 1.0)
    v_out = VDD * (1.0 - np.clip((t / NS - OUT_START) / OUT_RAMP, 0.0, 1.0))
    return t, v_in, v_out


def corners(points, stop=12.0, step=0.05):
    t = np.arange(0.0, stop + step / 2, step)
    knots_t, knots_v = zip(*points)
    return t * NS, np.interp(t, knots_t, knots_v)


def test_ramp_delay_at_half_thresholds():
    t, v_in, v_out = ramp_pair()
    assert crossing(t, v_in, 0.9, "rise") == pytest.approx(IN_HALF * NS, rel=1e-12, abs=0)
    assert crossing(t, v_out, 0.9, "fall") == pytest.approx(OUT_HALF * NS, rel=1e-12, abs=0)
    assert delay(t, v_in, v_out, VDD, "rise", "fall", HALF) == pytest.approx(DELAY_HALF * NS, rel=1e-12, abs=0)


def test_unequal_thresholds_move_the_delay():
    t, v_in, v_out = ramp_pair()
    half = delay(t, v_in, v_out, VDD, "rise", "fall", HALF)
    unequal = delay(t, v_in, v_out, VDD, "rise", "fall", UNEQUAL)
    assert unequal == pytest.approx(DELAY_UNEQUAL * NS, rel=1e-12, abs=0)
    assert unequal - half == pytest.approx(DELAY_SHIFT * NS, rel=1e-9, abs=0)

    # Mirrored edges use the fall input (60 %) and rise output (30 %) levels.
    mirrored = delay(t, VDD - v_in, VDD - v_out, VDD, "fall", "rise", UNEQUAL)
    assert mirrored == pytest.approx((OUT_FALL_70 - IN_RISE_40) * NS, rel=1e-12, abs=0)


def test_ramp_slew():
    t, v_in, v_out = ramp_pair()
    assert slew(t, v_in, VDD, "rise", HALF) == pytest.approx(IN_SLEW_HALF * NS, rel=1e-12, abs=0)
    assert slew(t, v_out, VDD, "fall", HALF) == pytest.approx(OUT_SLEW_HALF * NS, rel=1e-12, abs=0)
    assert slew(t, v_in, VDD, "rise", UNEQUAL) == pytest.approx(IN_SLEW_UNEQUAL * NS, rel=1e-12, abs=0)
    assert slew(t, v_out, VDD, "fall", UNEQUAL) == pytest.approx(OUT_SLEW_UNEQUAL * NS, rel=1e-12, abs=0)


def test_output_searched_from_after_gives_negative_delay():
    # Output falls 0.0..0.8 ns (50 % at 0.4), rises 1.6..2.0, falls again
    # 2.6..3.4 (50 % at 3.0). The input crosses 50 % at 1.0 ns.
    t, v_in, _ = ramp_pair()
    v_out = np.interp(t / NS, [0.0, 0.8, 1.6, 2.0, 2.6, 3.4], [VDD, 0.0, 0.0, VDD, VDD, 0.0])
    assert delay(t, v_in, v_out, VDD, "rise", "fall", HALF) == pytest.approx(-0.6 * NS, rel=1e-12, abs=0)
    assert delay(t, v_in, v_out, VDD, "rise", "fall", HALF, after=0.8 * NS) == pytest.approx(2.0 * NS, rel=1e-12, abs=0)


def test_missing_output_crossing_names_output():
    t, v_in, v_out = ramp_pair()
    with pytest.raises(WaveformError, match=r"v\(y\)"):
        delay(t, v_in, np.zeros_like(v_out), VDD, "rise", "fall", HALF, names=("v(a)", "v(y)"))


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_in_last_and_first_interval():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert crossing(t, [0.0, 0.0, 0.0, 1.8], 0.9, "rise") == pytest.approx(2.5 * NS, rel=1e-12, abs=0)
    assert crossing(t, [1.8, 1.8, 1.8, 0.0], 0.9, "fall") == pytest.approx(2.5 * NS, rel=1e-12, abs=0)
    assert crossing(t, [0.0, 1.8, 1.8, 1.8], 0.45, "rise") == pytest.approx(0.25 * NS, rel=1e-12, abs=0)


@pytest.mark.parametrize("edge, values", [("rise", [0.0, 0.9, 1.8]), ("rise", [0.0, 0.9, 0.9, 1.8]),
                                          ("fall", [1.8, 0.9, 0.0]), ("fall", [1.8, 0.9, 0.9, 0.0])])
def test_level_exactly_at_sample_counts_once(edge, values):
    t = np.arange(len(values)) * NS
    found = crossings(t, values, 0.9, edge)
    assert found.tolist() == [1.0 * NS]


def test_touching_or_ending_on_level_is_no_crossing():
    t = np.arange(3) * NS
    for edge in ("rise", "fall"):
        assert crossings(t, [0.0, 0.9, 0.0], 0.9, edge).size == 0
        assert crossings(t, [1.8, 0.9, 1.8], 0.9, edge).size == 0
    assert crossings(t, [0.0, 0.45, 0.9], 0.9, "rise").size == 0


def test_crossings_alternate_on_triangle():
    t, v = corners([(0, 0.0), (1, 1.8), (2, 0.0), (3, 1.8), (4, 0.0)], stop=4.0)
    assert crossings(t, v, 0.9, "rise") / NS == pytest.approx([0.5, 2.5])
    assert crossings(t, v, 0.9, "fall") / NS == pytest.approx([1.5, 3.5])


@pytest.mark.parametrize("points, first, second", [
    ([(1.0, 0.0), (1.2, 1.8), (3.0, 1.8), (3.2, 0.0), (5.0, 0.0), (7.0, 1.8)], 1.1, 6.0),
    ([(1.0, 0.0), (3.0, 1.8), (4.0, 1.8), (4.2, 0.0), (6.0, 0.0), (6.2, 1.8)], 2.0, 6.1),
])
def test_crossing_picks_first_at_or_after(points, first, second):
    # Steep edge then slow edge, and the reverse.
    t, v = corners(points)
    found = crossing(t, v, 0.9, "rise")
    assert found == pytest.approx(first * NS, rel=1e-9, abs=0)
    assert crossing(t, v, 0.9, "rise", after=found) == found
    assert crossing(t, v, 0.9, "rise", after=first * NS * 1.001) == pytest.approx(second * NS, rel=1e-9, abs=0)


def test_never_crosses_fails():
    t = np.arange(4) * NS
    with pytest.raises(WaveformError, match=r"v\(y\): never rises"):
        crossing(t, [0.0, 0.5, 0.8, 0.3], 0.9, "rise", name="v(y)")


def test_crosses_only_before_after_fails():
    t = np.arange(4) * NS
    with pytest.raises(WaveformError, match=r"v\(y\): no fall crossing .* at or after"):
        crossing(t, [1.8, 0.0, 0.0, 0.0], 0.9, "fall", after=2.0 * NS, name="v(y)")


# ----------------------------------------------------------------------------
# Slew pairing
# ----------------------------------------------------------------------------

def test_slew_starting_inside_transition_fails():
    # 1.0 V lies between the 20 % (0.36 V) and 80 % (1.44 V) points.
    t, v = corners([(0.0, 1.0), (0.5, 1.8), (2.0, 1.8), (2.5, 0.0), (4.0, 0.0), (5.0, 1.8)])
    with pytest.raises(WaveformError, match=r"v\(y\): rise crosses 1.44 V .* before 0.36 V"):
        slew(t, v, VDD, "rise", HALF, name="v(y)")
    assert slew(t, v, VDD, "rise", HALF, after=3.0 * NS) == pytest.approx(0.6 * NS, rel=1e-9, abs=0)


def test_slew_across_two_transitions_fails():
    # Rises past 20 % to 1.0 V, drops back to 0, then rises fully
    # 4.0..5.0 ns, so 20..80 % is 4.2..4.8 ns = 0.6 ns.
    t, v = corners([(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (4.0, 0.0), (5.0, 1.8)])
    with pytest.raises(WaveformError, match=r"v\(y\): rise crosses 0.36 V more than once"):
        slew(t, v, VDD, "rise", HALF, name="v(y)")
    assert slew(t, v, VDD, "rise", HALF, after=3.0 * NS) == pytest.approx(0.6 * NS, rel=1e-9, abs=0)
    with pytest.raises(WaveformError, match=r"v\(y\): fall crosses 1.44 V more than once"):
        slew(t, VDD - v, VDD, "fall", HALF, name="v(y)")


# ----------------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------------

def test_sine_period():
    length = 1.7 * NS
    t = np.arange(400) * length / 40 + 0.013 * NS
    v = 0.9 + 0.9 * np.sin(2 * math.pi * t / length)
    assert period(t, v, 0.9, settle=2, count=5, name="v(osc)") == pytest.approx(length, rel=1e-9, abs=0)


@pytest.mark.parametrize("first_rise, first_period", [(1.5, 2.75), (0.5, 1.25)])
def test_triangle_period_leaves_out_settle_cycles(first_rise, first_period):
    # First cycle slower or faster than the 2 ns steady cycle.
    points = [(0.0, 0.0), (first_rise, 1.8), (2 * first_rise, 0.0)]
    points += [(2 * first_rise + k, 1.8 * (k % 2)) for k in range(1, 10)]
    t, v = corners(points, stop=2 * first_rise + 9.0)
    assert period(t, v, 0.9, settle=1, count=3) == pytest.approx(2.0 * NS, rel=1e-9, abs=0)
    assert period(t, v, 0.9, settle=0, count=3) == pytest.approx((first_period + 4.0) / 3 * NS, rel=1e-9, abs=0)


def test_period_needs_enough_crossings():
    # Three full cycles give four rising crossings (at 0.5, 2.5, 4.5, 6.5 ns).
    t, v = corners([(0.0, 0.0), (1.0, 1.8), (2.0, 0.0), (3.0, 1.8), (4.0, 0.0),
                    (5.0, 1.8), (6.0, 0.0), (7.0, 1.8), (8.0, 0.0)])
    assert period(t, v, 0.9, settle=1, count=2) == pytest.approx(2.0 * NS, rel=1e-9, abs=0)
    with pytest.raises(WaveformError, match=r"v\(osc\): stopped after 4"):
        period(t, v, 0.9, settle=1, count=3, name="v(osc)")
    with pytest.raises(WaveformError, match=r"v\(osc\): stopped after 4"):
        period(t, v, 0.9, settle=2, count=2, name="v(osc)")


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0, 0.0], [0.0, 1.8, 1.8, 1.8], [0.0, 1.8, 0.0, 0.0]])
def test_period_without_oscillation_fails(values):
    with pytest.raises(WaveformError, match=r"v\(osc\): does not oscillate"):
        period(np.arange(4) * NS, values, 0.9, settle=0, count=1, name="v(osc)")


@pytest.mark.parametrize("settle, count", [(-1, 1), (0, 0), (1.5, 1), (0, True)])
def test_period_bad_settle_or_count_fails(settle, count):
    t, v = corners([(0.0, 0.0), (1.0, 1.8), (2.0, 0.0), (3.0, 1.8), (4.0, 0.0), (5.0, 1.8)])
    with pytest.raises(WaveformError, match=r"v\(osc\)"):
        period(t, v, 0.9, settle=settle, count=count, name="v(osc)")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

CALLS = {
    "crossings": lambda t, v, edge: crossings(t, v, 0.9, edge, name="v(y)"),
    "crossing":  lambda t, v, edge: crossing(t, v, 0.9, edge, name="v(y)"),
    "delay":     lambda t, v, edge: delay(t, v, v, VDD, edge, edge, HALF, names=("v(y)", "v(y)")),
    "slew":      lambda t, v, edge: slew(t, v, VDD, edge, HALF, name="v(y)"),
    "period":    lambda t, v, edge: period(t, v, 0.9, 0, 1, name="v(y)"),
}
GOOD_T = [0.0, 1e-9, 2e-9, 3e-9]
GOOD_V = [0.0, 1.8, 0.0, 1.8]


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1e-9, 1e-9, 3e-9], GOOD_V, "not strictly increasing"),
    ([0.0, 2e-9, 1e-9, 3e-9], GOOD_V, "not strictly increasing"),
    (GOOD_T, GOOD_V[:3], "4 time points but 3 values"),
    (GOOD_T[:3], GOOD_V, "3 time points but 4 values"),
    (GOOD_T, [0.0, float("nan"), 0.0, 1.8], "value contains NaN"),
    ([0.0, float("nan"), 2e-9, 3e-9], GOOD_V, "time contains NaN"),
    ([], [], "at least two samples"),
])
def test_bad_samples_fail(call, t, v, message):
    with pytest.raises(WaveformError, match=rf"v\(y\): .*{message}"):
        CALLS[call](np.array(t), np.array(v), "rise")


@pytest.mark.parametrize("call", ["crossings", "crossing", "delay", "slew"])
@pytest.mark.parametrize("edge", ["Rise", "up", ""])
def test_garbled_edge_fails(call, edge):
    with pytest.raises(WaveformError, match=r"v\(y\): edge must be"):
        CALLS[call](np.array(GOOD_T), np.array(GOOD_V), edge)
