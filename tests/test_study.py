# ----------------------------------------------------------------------------
# test_study.py: stage identifiability study on synthetic loops
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from altoloop import chips, estimate, loops, study, trinv
from altoloop.cells import Transistor
from altoloop.characterize import Corner
from altoloop.chips import ChipError
from altoloop.estimate import DOMAINS, EstimateError, Solve
from altoloop.loops import (MEASURED_PATHS, SOLVE_ROWS, LoopCase, LoopDevice, LoopError,
                            State)
from altoloop.study import (CORNER_PERIODS, RULE_NOISE, CornerResult, RandomError,
                            SmallSignal, StudyError)
from plots import Plot

TT = Corner.from_name("tt_025C_1v80")

PS = 1e-12
MV = 1e-3
UV = 1e-6

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def near(expected, rel=1e-9, absolute=0.0):
    # pytest's default absolute floor of 1e-12 would pass any figure in volts
    return pytest.approx(expected, rel=rel, abs=absolute)


# ----------------------------------------------------------------------------
# Synthetic loop
# ----------------------------------------------------------------------------

def device(path, model, w, l, role="outside"):
    instance, name = path.split(".")
    owner = trinv.STAGE if instance == "xstage" else "sky130_fd_sc_hd__inv_1"
    return LoopDevice(path, owner, Transistor(name.upper(), "d", "g", "s", "b", model, w, l), role)


DEVICES = (
    device("xstage.xpg1", NFET, 1.0,  1.0,  "pass-gate 1"),
    device("xstage.xpg2", NFET, 1.0,  1.0,  "pass-gate 2"),
    device("xstage.xpd",  NFET, 2.0,  0.5,  "pull-down"),
    device("xstage.xb1n", NFET, 2.0,  0.5),
    device("xstage.xb1p", PFET, 4.0,  0.5),
    device("xcell1.mn",   NFET, 0.65, 0.15),
    device("xcell1.mp",   PFET, 1.0,  0.15),
)
PATHS = tuple(device.path for device in DEVICES)

# nominal periods of the inv_1 row table (ps)
NOMINAL = {"na_pg": 4096.2, "nb_pg": 4096.2, "nc_pg": 4091.3, "na_pd": 3601.9,
           "nb_pd": 3601.9, "nc_pd": 3346.7, "h": 1346.5}

# dT/dV of each row against each device, in the order of PATHS (ps/mV)
SLOPES = {
    "na_pg": (20.0,  0.0,  6.0, 1.5, -1.0, 0.8, -0.6),
    "nb_pg": ( 0.0, 20.0,  6.0, 1.5, -1.0, 0.7, -0.5),
    "nc_pg": (10.0, 10.0,  7.0, 1.4, -0.9, 0.8, -0.6),
    "na_pd": ( 5.0,  0.0, 18.0, 1.6, -1.1, 0.6, -0.4),
    "nb_pd": ( 0.0,  5.0, 18.0, 1.6, -1.1, 0.6, -0.5),
    "nc_pd": ( 3.0,  3.0, 20.0, 1.7, -1.2, 0.5, -0.4),
    "h":     ( 0.3,  0.3,  0.5, 2.0, -1.5, 1.2, -0.9),
}

PLANTED      = np.array([12.0, -7.0, 4.0]) * MV
COMMON_TIME  = 3 * PS
STAGE_SHARE  = 0.85

# each domain's observation of a period, its inverse and its slope in T
FORWARD    = {"frequency": lambda t: 1 / t, "period": lambda t: t, "log": np.log}
BACKWARD   = {"frequency": lambda y: 1 / y, "period": lambda y: y, "log": np.exp}
DERIVATIVE = {"frequency": lambda t: -1 / t ** 2, "period": np.ones_like, "log": lambda t: 1 / t}


def nominal(rows=SOLVE_ROWS):
    return np.array([NOMINAL[row] for row in rows]) * PS


def slopes(rows=SOLVE_ROWS, paths=MEASURED_PATHS, table=SLOPES):
    columns = [PATHS.index(path) for path in paths]
    return np.array([[table[row][column] for column in columns] for row in rows]) * PS / MV


def image(domain, rows=SOLVE_ROWS, paths=MEASURED_PATHS):
    """Sensitivity of each row's observation at the nominal periods."""
    return slopes(rows, paths) * DERIVATIVE[domain](nominal(rows))[:, None]


def shift_vector(shifts):
    return np.array([shifts.get(path, 0.0) for path in PATHS])


def straight(domain, common=0.0, table=SLOPES):
    """Periods whose observation in domain is linear in every shift and in a common time."""
    def model(shifts, rows):
        periods = nominal(rows)
        change = slopes(rows, PATHS, table) @ shift_vector(shifts) + common
        return BACKWARD[domain](FORWARD[domain](periods) + DERIVATIVE[domain](periods) * change)
    return model


def curved(bend):
    """Periods bent by bend times the square of the linear change over the period."""
    def model(shifts, rows):
        periods = nominal(rows)
        change = slopes(rows, PATHS) @ shift_vector(shifts)
        return periods + change + bend * change ** 2 / periods
    return model


def row_entry():
    rows = {}
    for row, picoseconds in NOMINAL.items():
        period = picoseconds * PS
        rows[row] = {"vb": 0.9, "vp": 0.9, "stop": loops.TRAN_PERIODS * period,
                     "max_step": period / loops.STEPS_A_PERIOD, "period": period, "rate": 0.39e9,
                     "stage_rise": 0.7 * STAGE_SHARE * period,
                     "stage_fall": 0.3 * STAGE_SHARE * period, "g_error": 0.0}
    return {"trip": 0.68, "target_rate": 0.39e9, "devices": len(DEVICES), "rows": rows}


def fill(case, states, model):
    for state in states:
        if state.tag not in case.periods:
            periods = model(state.shift_map(), state.rows)
            case.periods[state.tag] = {row: float(value) for row, value in zip(state.rows, periods)}


def synthetic_case(model, states, name="inv_1"):
    case = LoopCase(name, row_entry(), None, DEVICES)
    fill(case, states, model)
    return case


def planted_state():
    return State("planted", loops.shifted({}, dict(zip(MEASURED_PATHS, PLANTED))))


# ----------------------------------------------------------------------------
# Offset column
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("domain", DOMAINS)
def test_common_time_leaves_estimates_in_place(domain):
    periods = nominal()
    inverse = estimate.solve_matrix(image(domain), estimate.offset_column(periods, domain))
    deviation = estimate.observe(periods + COMMON_TIME, domain) - estimate.observe(periods, domain)
    assert np.max(np.abs(inverse @ deviation)) < 0.2 * UV


@pytest.mark.parametrize("domain", DOMAINS)
def test_common_time_at_a_corner_is_taken_up_by_the_update(domain):
    # u is taken at the reference periods, so 3 ps on a 30 mV corner moves
    # the first estimate by tens of uV in 1/T; the update's u is taken near
    # the measured periods.
    signs = (1, -1, 1)
    model = straight(domain)
    case = synthetic_case(model, study.corner_base_states(synthetic_case(model, [])))
    truth = f"cnom_t{study.corner_tag(signs)}"
    case.periods[truth] = {row: period + COMMON_TIME for row, period in case.periods[truth].items()}
    fill(case, study.update_states(case, (0.0, 0.0), signs, domain), model)

    after, before = study.updated_error(case, (0.0, 0.0), signs, domain)
    assert np.max(np.abs(before)) < 100 * UV
    assert np.max(np.abs(after)) < 0.2 * UV


def test_ones_column_in_frequency_moves_estimates():
    # The 1/T image of a common time is -dt/T^2, which a column of ones
    # cannot take up because the rows' periods differ by a fifth.
    periods = nominal()
    deviation = estimate.observe(periods + COMMON_TIME, "frequency") - estimate.observe(periods, "frequency")
    sensitivity = image("frequency")

    offset = estimate.offset_column(periods, "frequency")
    kept = estimate.solve_matrix(sensitivity, offset) @ deviation
    moved = estimate.solve_matrix(sensitivity, np.ones(len(periods))) @ deviation
    assert np.max(np.abs(kept)) < 0.2 * UV
    assert np.min(np.abs(moved)) > 10 * UV


@pytest.mark.parametrize("domain", DOMAINS)
def test_offset_column_is_the_image_of_a_common_time(domain):
    periods = nominal()
    step = 1e-3 * PS
    plus, minus = estimate.observe(periods + step, domain), estimate.observe(periods - step, domain)
    assert estimate.offset_column(periods, domain) == near((plus - minus) / (2 * step), rel=1e-6)


# ----------------------------------------------------------------------------
# Planted shifts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("domain", DOMAINS)
def test_solve_recovers_planted_shifts(domain):
    states = loops.sensitivity_states("nom", {}, SOLVE_ROWS)
    case = synthetic_case(straight(domain), states)
    fill(case, [planted_state()], straight(domain, common=5 * PS))

    solve = estimate.solve_at(case, "nom", domain)
    assert solve.sensitivity == near(image(domain), rel=1e-6)
    assert solve.inverse @ solve.deviation(case.vector("planted")) == near(PLANTED, absolute=1e-3 * UV)


@pytest.mark.parametrize("domain", DOMAINS)
def test_swapped_deviation_negates_the_estimate(domain):
    states = loops.sensitivity_states("nom", {}, SOLVE_ROWS) + [planted_state()]
    case = synthetic_case(straight(domain), states)
    solve = estimate.solve_at(case, "nom", domain)

    swapped = estimate.observe(solve.reference, domain) - estimate.observe(case.vector("planted"), domain)
    assert solve.inverse @ swapped == near(-PLANTED, absolute=1e-3 * UV)


# ----------------------------------------------------------------------------
# Solve matrix and condition number
# ----------------------------------------------------------------------------

def test_projected_condition_hand_value():
    # P removes (1, 1, 0, 0), which leaves (1, -1, 0, 0) of the first column,
    # so the singular values are sqrt(2), 2 and 3.
    sensitivity = np.array([[3.0, 0.0, 0.0],
                            [1.0, 0.0, 0.0],
                            [0.0, 2.0, 0.0],
                            [0.0, 0.0, 3.0]])
    offset = np.array([1.0, 1.0, 0.0, 0.0])
    assert estimate.projected_condition(sensitivity, offset) == near(3 / math.sqrt(2), rel=1e-12)
    assert np.linalg.cond(sensitivity) == near(math.sqrt(10) / 2, rel=1e-12)


@pytest.mark.parametrize("domain", DOMAINS)
def test_offset_scale_changes_neither_condition_nor_solve(domain):
    sensitivity = image(domain)
    offset = estimate.offset_column(nominal(), domain)
    condition = estimate.projected_condition(sensitivity, offset)
    inverse = estimate.solve_matrix(sensitivity, offset)
    for scale in (1e9, 1e-9):
        assert estimate.projected_condition(sensitivity, scale * offset) == near(condition, rel=1e-9)
        assert estimate.solve_matrix(sensitivity, scale * offset) == near(inverse, rel=1e-6)


def test_solve_matrix_refuses_fewer_rows_than_unknowns():
    with pytest.raises(EstimateError, match="3 rows cannot fix 4 unknowns"):
        estimate.solve_matrix(image("frequency")[:3], estimate.offset_column(nominal()[:3], "frequency"))


def test_solve_matrix_refuses_a_zero_column():
    sensitivity = image("frequency")
    sensitivity[:, 1] = 0.0
    with pytest.raises(EstimateError, match=r"column of \[S \| u\] is zero"):
        estimate.solve_matrix(sensitivity, estimate.offset_column(nominal(), "frequency"))
    with pytest.raises(EstimateError, match="is zero"):
        estimate.solve_matrix(image("frequency"), np.zeros(len(SOLVE_ROWS)))


@pytest.mark.parametrize("where", ["sensitivity", "offset"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_solve_matrix_refuses_non_finite_values(where, value):
    sensitivity = image("frequency")
    offset = estimate.offset_column(nominal(), "frequency")
    (sensitivity if where == "sensitivity" else offset)[2] = value
    with pytest.raises(EstimateError, match="not finite"):
        estimate.solve_matrix(sensitivity, offset)


def test_observe_and_offset_column_refuse_an_unknown_domain():
    with pytest.raises(EstimateError, match="no solve domain 'hertz'"):
        estimate.observe(nominal(), "hertz")
    with pytest.raises(EstimateError, match="no solve domain 'hertz'"):
        estimate.offset_column(nominal(), "hertz")


@pytest.mark.parametrize("domain", DOMAINS)
@pytest.mark.parametrize("bad", [0.0, -4 * PS, math.nan])
def test_observe_refuses_bad_periods(domain, bad):
    periods = nominal()
    periods[3] = bad
    with pytest.raises(EstimateError, match="not all positive"):
        estimate.observe(periods, domain)


@pytest.mark.parametrize("domain", DOMAINS)
@pytest.mark.parametrize("bad", [0.0, -4 * PS])
def test_offset_column_refuses_non_positive_periods(domain, bad):
    periods = nominal()
    periods[3] = bad
    with pytest.raises(EstimateError):
        estimate.offset_column(periods, domain)


# ----------------------------------------------------------------------------
# Mismatch law
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, w, l, role, sigma", [
    (NFET, 0.65, 0.15, "outside",     10.75),
    (PFET, 1.0,  0.15, "outside",     14.20),
    (NFET, 1.0,  1.0,  "pass-gate 1",  5.03),
    (NFET, 1.0,  1.0,  "pass-gate 2",  5.03),
    (NFET, 2.0,  0.5,  "pull-down",    3.36),
])
def test_local_sigma_hand_values(model, w, l, role, sigma):
    assert chips.local_sigma(device("xstage.xm", model, w, l, role)) == near(sigma * MV,
                                                                          absolute=0.01 * MV)


@pytest.mark.parametrize("path, sigma", [("xstage.xs1n", 2.373), ("xstage.xs2n", 2.373),
                                         ("xstage.xs1p", 2.750), ("xstage.xs1off", 8.665),
                                         ("xstage.xpg1", 5.034), ("xstage.xpd", 3.356)])
def test_local_sigma_of_the_committed_stage(path, sigma):
    # sizes come from the netlist's own parameters: switches 4/0.5 n and 8/0.5 p
    devices = {found.path: found for found in loops.loop_devices(loops.kind("inv_1"))}
    assert chips.local_sigma(devices[path]) == near(sigma * MV, absolute=0.001 * MV)


def test_local_sigma_pass_gate_factor():
    plain = chips.local_sigma(device("xstage.xm", NFET, 1.0, 1.0))
    pass_gate = chips.local_sigma(device("xstage.xpg1", NFET, 1.0, 1.0, "pass-gate 1"))
    assert plain == near(chips.PELGROM_N)
    assert pass_gate == near(1.5 * plain)


@pytest.mark.parametrize("w, l", [(0.0, 0.15), (1.0, 0.0), (-1.0, 0.15), (math.nan, 0.15)])
def test_local_sigma_refuses_no_area(w, l):
    with pytest.raises(ChipError, match="xcell1.mn: .* has no area"):
        chips.local_sigma(device("xcell1.mn", NFET, w, l))


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def test_small_signal_against_the_period_model():
    states = study.small_signal_states(DEVICES)
    case = synthetic_case(straight("period"), states)
    found = study.small_signal(case, "period")

    inverse = np.linalg.pinv(np.column_stack([slopes(), np.ones(len(SOLVE_ROWS))]))[:3]
    assert found.solve.inverse == near(inverse, rel=1e-6)
    sigmas = {device.path: chips.local_sigma(device) for device in DEVICES}
    assert found.sigmas == sigmas

    # leak states are rounded to 0.1 uV, hence the looser match
    outside = [device for device in DEVICES if device.path not in MEASURED_PATHS]
    assert set(found.leaks) == {device.path for device in outside}
    for device in outside:
        change = slopes(paths=(device.path,))[:, 0] * sigmas[device.path]
        assert found.leaks[device.path] == near(inverse @ change, rel=1e-4)
    for path in PATHS:
        assert found.homogeneous[path] == near(slopes(("h",), (path,))[0, 0], rel=1e-4)

    for polarity in ("n", "p"):
        common = [device.path for device in outside if device.transistor.polarity == polarity]
        column = slopes(paths=common).sum(axis=1)
        assert found.couplings[polarity] == near(inverse @ column, rel=1e-6)
    n_paths = [device.path for device in DEVICES if device.transistor.polarity == "n"]
    p_paths = [device.path for device in DEVICES if device.transistor.polarity == "p"]
    assert found.common_homogeneous["n"] == near(slopes(("h",), n_paths).sum(), rel=1e-6)
    assert found.common_homogeneous["p"] == near(slopes(("h",), p_paths).sum(), rel=1e-6)
    assert found.shares == {row: near(STAGE_SHARE) for row in NOMINAL}


# ----------------------------------------------------------------------------
# Corner cube
# ----------------------------------------------------------------------------

def test_worst_corner_takes_the_largest_error_in_either_order():
    small = np.array([0.3, -0.2, 0.1]) * MV
    large = np.array([0.1, -0.5, 0.2]) * MV
    assert study.worst_corner({(1, 1, 1): small, (-1, 1, -1): large}) == (-1, 1, -1)
    assert study.worst_corner({(-1, 1, -1): large, (1, 1, 1): small}) == (-1, 1, -1)
    assert study.worst_corner({(1, 1, 1): small, (1, 1, -1): -small}) == (1, 1, 1)


def test_worst_corner_refuses_no_errors():
    with pytest.raises(StudyError, match="no corner errors"):
        study.worst_corner({})


def corner_case(model, signs, domains=DOMAINS):
    case = synthetic_case(model, study.corner_base_states(synthetic_case(model, [])))
    zero = (0.0, 0.0)
    for domain in domains:
        fill(case, study.update_states(case, zero, signs, domain), model)
    return case


@pytest.mark.parametrize("domain", DOMAINS)
def test_updated_error_one_newton_step(domain):
    signs = (1, -1, 1)
    case = corner_case(curved(0.5), signs, (domain,))
    after, before = study.updated_error(case, (0.0, 0.0), signs, domain)
    assert np.max(np.abs(before)) > 50 * UV
    assert np.max(np.abs(after)) < np.max(np.abs(before)) / 10


@pytest.mark.parametrize("domain", DOMAINS)
def test_updated_error_vanishes_on_a_straight_model(domain):
    signs = (-1, -1, 1)
    case = corner_case(straight(domain), signs, (domain,))
    after, before = study.updated_error(case, (0.0, 0.0), signs, domain)
    assert np.max(np.abs(before)) < 1e-3 * UV
    assert np.max(np.abs(after)) < 1e-3 * UV


def test_corner_study_with_stand_in_runs(monkeypatch):
    model = curved(0.5)

    def run_states(cases, states_by_loop, corner, settings, label):
        for case in cases:
            fill(case, states_by_loop.get(case.name, ()), model)

    monkeypatch.setattr(study, "run_states", run_states)
    case = synthetic_case(model, [])
    found = study.corner_study([case], TT, None)

    assert set(found) == {("inv_1", domain) for domain in DOMAINS}
    for domain in DOMAINS:
        result = found[("inv_1", domain)]
        assert set(result.cube) == set(study.corner_signs())
        assert result.worst == study.worst_corner(result.cube)
        assert set(result.globals) == set(study.global_corners())
        for signs, error in result.cube.items():
            assert error == near(study.updated_error(case, (0.0, 0.0), signs, domain)[0])
            assert np.max(np.abs(error)) < np.max(np.abs(result.first[signs]))
        for pair, error in result.globals.items():
            assert error == near(study.updated_error(case, pair, result.worst, domain)[0])
        everything = list(result.cube.values()) + list(result.globals.values())
        assert result.largest == max(float(np.max(np.abs(error))) for error in everything)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def bounded(condition=10.0, share=0.5, total=0.1e-3, corner=0.1e-3, loop="nor2_2"):
    """A loop's figures with the condition number, smallest share, random error
    and corner error set outright."""
    sensitivity = np.zeros((len(SOLVE_ROWS), 3))
    sensitivity[0, 0], sensitivity[1, 1], sensitivity[2, 2] = condition, 1.0, 1.0
    offset = np.zeros(len(SOLVE_ROWS))
    offset[-1] = 1.0
    solve = Solve("frequency", sensitivity, offset, estimate.solve_matrix(sensitivity, offset), nominal())
    shares = {row: 0.5 for row in SOLVE_ROWS}
    shares["nc_pd"] = share
    shares["h"] = 0.1
    result = SmallSignal(loop, solve, 1.0, {}, {}, {}, {}, {}, shares, {})
    zero = np.zeros(3)
    random = RandomError(loop, zero, zero, zero, RULE_NOISE * math.sqrt(2),
                         np.array([0.1e-3, total, 0.2e-3]), 0.0, 0.0, [])
    corners = CornerResult(loop, "frequency", {(1, 1, 1): np.array([0.2e-3, -corner, 0.0])}, {},
                           (1, 1, 1), {(0.01, 0.01): np.array([0.1e-3, 0.0, -0.3e-3])})
    return result, random, corners


@pytest.mark.parametrize("setting, missed", [
    ({"condition": 20.0},      None),
    ({"condition": 20.001},    "plan:stage:condition:nor2_2"),
    ({"total": 0.35e-3},       None),
    ({"total": 0.3501e-3},     "plan:stage:random_error:nor2_2"),
    ({"corner": 1.5e-3},       None),
    ({"corner": 1.5001e-3},    "plan:stage:corner:nor2_2"),
    ({"share": 0.20},          None),
    ({"share": 0.1999},        "plan:stage:share:nor2_2"),
], ids=["condition_at", "condition_past", "random_at", "random_past", "corner_at", "corner_past",
        "share_at", "share_past"])
def test_misses_at_each_bound(setting, missed):
    result, random, corners = bounded(**setting)
    keys = [key for key, _ in study.misses(result, random, corners)]
    assert keys == ([missed] if missed else [])


def test_misses_all_four_with_their_values():
    result, random, corners = bounded(condition=31.0, share=0.15, total=0.5e-3, corner=2.0e-3,
                                      loop="mux2i_1")
    found = dict(study.misses(result, random, corners))
    assert list(found) == [f"plan:stage:{name}:mux2i_1"
                           for name in ("condition", "random_error", "corner", "share")]
    assert "31.00" in found["plan:stage:condition:mux2i_1"]
    assert "0.500 mV" in found["plan:stage:random_error:mux2i_1"]
    assert "2.000 mV" in found["plan:stage:corner:mux2i_1"]
    assert "0.150" in found["plan:stage:share:mux2i_1"]


def test_misses_skips_what_was_not_studied():
    result, _, _ = bounded()
    assert study.misses(result, None, None) == []


# ----------------------------------------------------------------------------
# Random error with refined globals
# ----------------------------------------------------------------------------

# Three loops, each with its leaks at +1 sigma (mV), couplings (V/V), H
# sensitivities (ps/mV, in the order of PATHS) and common H sensitivities
# (ps/mV). The buffer leaks most and moves H most, and the n and p couplings
# share their sign, so a wrong sense anywhere in the chain moves the RSS
# well past the agreement.
LOOP_FIGURES = {
    "inv_1": {
        "leaks": {"xstage.xb1n": ( 0.20,  0.18, -0.10), "xstage.xb1p": (-0.15, -0.12,  0.08),
                  "xcell1.mn":   ( 0.05, -0.03,  0.02), "xcell1.mp":   (-0.04,  0.02,  0.03)},
        "couplings": {"n": (0.18, 0.15, -0.09), "p": (0.12, 0.09, 0.06)},
        "homogeneous": (0.30, 0.30, 0.50, 2.0, -1.5, 1.2, -0.9),
        "common": {"n": 4.3, "p": -2.4},
    },
    "nor2_2": {
        "leaks": {"xstage.xb1n": ( 0.16,  0.15, -0.08), "xstage.xb1p": (-0.12, -0.10,  0.06),
                  "xcell1.mn":   ( 0.03,  0.04, -0.02), "xcell1.mp":   ( 0.05, -0.02,  0.01)},
        "couplings": {"n": (0.24, 0.21, -0.06), "p": (0.06, 0.06, 0.09)},
        "homogeneous": (0.25, 0.25, 0.40, 1.8, -1.2, 2.0, -2.2),
        "common": {"n": 6.0, "p": -5.5},
    },
    "a21oi_1": {
        "leaks": {"xstage.xb1n": ( 0.22,  0.20, -0.12), "xstage.xb1p": (-0.18, -0.15,  0.10),
                  "xcell1.mn":   (-0.02,  0.05,  0.04), "xcell1.mp":   ( 0.03,  0.03, -0.05)},
        "couplings": {"n": (0.15, 0.12, -0.12), "p": (0.15, 0.12, 0.03)},
        "homogeneous": (0.35, 0.35, 0.60, 2.2, -1.7, 0.8, -1.1),
        "common": {"n": 5.0, "p": -3.0},
    },
}

DRAWS          = 40000
DRAW_AGREEMENT = 0.03    # sample sigma against the RSS, relative
TINY_NOISE     = 1e-9    # relative period noise that leaves the leaks alone


def frequency_solve():
    sensitivity = image("frequency")
    offset = estimate.offset_column(nominal(), "frequency")
    return Solve("frequency", sensitivity, offset, estimate.solve_matrix(sensitivity, offset), nominal())


def loop_figures(name, couplings=None):
    figures = LOOP_FIGURES[name]
    couplings = couplings or figures["couplings"]
    return SmallSignal(
        loop=name,
        solve=frequency_solve(),
        pass_gate_condition=1.0,
        leaks={path: np.array(leak) * MV for path, leak in figures["leaks"].items()},
        sigmas={device.path: chips.local_sigma(device) for device in DEVICES},
        couplings={polarity: np.array(value) for polarity, value in couplings.items()},
        homogeneous={path: value * PS / MV for path, value in zip(PATHS, figures["homogeneous"])},
        common_homogeneous={polarity: value * PS / MV for polarity, value in figures["common"].items()},
        shares={row: STAGE_SHARE for row in NOMINAL},
        polarity={device.path: device.transistor.polarity for device in DEVICES})


def drawn_errors(results, draws=DRAWS, seed=20):
    """Sample sigma of every final error and of both refined globals, from
    seeded chips run through the estimator's chain."""
    generator = np.random.default_rng(seed)
    truth_globals = generator.normal(0.0, 10 * MV, size=(2, draws))
    globals_matrix = np.array([[result.common_homogeneous["n"], result.common_homogeneous["p"]]
                               for result in results])

    # chips: H periods, injected totals and raw estimates of every loop
    homogeneous, injected, raw = [], [], []
    for row, result in enumerate(results):
        local = {path: result.sigmas[path] * generator.standard_normal(draws)
                 for path in result.homogeneous}
        homogeneous.append(globals_matrix[row] @ truth_globals
                           + sum(result.homogeneous[path] * local[path] for path in local))
        truth = np.array([truth_globals[0] + local[path] for path in MEASURED_PATHS])
        estimate = (truth + np.outer(result.couplings["n"], truth_globals[0])
                    + np.outer(result.couplings["p"], truth_globals[1]))
        for path, leak in result.leaks.items():
            estimate = estimate + np.outer(leak, local[path] / result.sigmas[path])
        injected.append(truth)
        raw.append(estimate)
    homogeneous = np.array(homogeneous)

    # coarse globals by least squares on H
    coarse = np.linalg.lstsq(globals_matrix, homogeneous, rcond=None)[0]

    # first estimates at the coarse globals
    first = [estimate - np.outer(result.couplings["n"], coarse[0])
             - np.outer(result.couplings["p"], coarse[1])
             for result, estimate in zip(results, raw)]

    # refined nMOS global, then pMOS from H with the nMOS held
    refined_n = np.concatenate(first).mean(axis=0)
    column_n, column_p = globals_matrix[:, 0], globals_matrix[:, 1]
    refined_p = column_p @ (homogeneous - np.outer(column_n, refined_n)) / (column_p @ column_p)

    # final errors, estimate minus injected
    errors = [estimate - np.outer(result.couplings["n"], refined_n)
              - np.outer(result.couplings["p"], refined_p) - truth
              for result, estimate, truth in zip(results, raw, injected)]
    return ([np.std(error, axis=1, ddof=1) for error in errors],
            float(np.std(refined_n - truth_globals[0], ddof=1)),
            float(np.std(refined_p - truth_globals[1], ddof=1)))


def combined(found):
    """Leak-and-coupling part of the total, with the fixed period-noise term taken out."""
    return np.sqrt(found.total ** 2 - found.noise ** 2)


def test_random_errors_against_drawn_chips():
    results = [loop_figures(name) for name in LOOP_FIGURES]
    found = study.random_errors(results, TINY_NOISE)
    drawn, global_n, global_p = drawn_errors(results)

    for loop, sample in zip(found, drawn):
        assert loop.noise == near(RULE_NOISE * math.sqrt(2))
        assert loop.leak == near(loop.leak_raw, rel=1e-6)
        assert combined(loop) == near(sample, rel=DRAW_AGREEMENT)
    assert found[0].global_n == near(global_n, rel=DRAW_AGREEMENT)
    assert found[0].global_p == near(global_p, rel=DRAW_AGREEMENT)


@pytest.mark.parametrize("polarity, factor", [("n", 2.0), ("n", -1.0), ("p", 2.0), ("p", -1.0)],
                         ids=["n_doubled", "n_negated", "p_doubled", "p_negated"])
def test_random_errors_comparison_catches_a_wrong_coupling(polarity, factor):
    # The chips are drawn with the true couplings and random_errors is given
    # one loop's coupling scaled, so the comparison must fail somewhere.
    results = [loop_figures(name) for name in LOOP_FIGURES]
    drawn, _, _ = drawn_errors(results)
    couplings = dict(LOOP_FIGURES["inv_1"]["couplings"])
    couplings[polarity] = tuple(factor * value for value in couplings[polarity])
    wrong = [loop_figures("inv_1", couplings)] + results[1:]

    found = study.random_errors(wrong, TINY_NOISE)
    worst = max(float(np.max(np.abs(combined(loop) / sample - 1))) for loop, sample in zip(found, drawn))
    assert worst > 2 * DRAW_AGREEMENT


def test_random_errors_refuse_a_single_loop():
    with pytest.raises(StudyError, match="two or more loop kinds"):
        study.random_errors([loop_figures("inv_1")], TINY_NOISE)


def test_random_errors_refuse_loops_with_parallel_globals():
    first, second = loop_figures("inv_1"), loop_figures("nor2_2")
    second.common_homogeneous = {key: 3.0 * value for key, value in first.common_homogeneous.items()}
    with pytest.raises(StudyError, match="cannot tell the nMOS global"):
        study.random_errors([first, second], TINY_NOISE)


def test_random_errors_refuse_noise_over_the_leaks():
    results = [loop_figures(name) for name in LOOP_FIGURES]
    with pytest.raises(StudyError, match="loop inv_1: period noise makes .* xstage.xpg1"):
        study.random_errors(results, 1e-3)


# ----------------------------------------------------------------------------
# Leak check and the whole study
# ----------------------------------------------------------------------------

def test_leak_check_matches_the_table_on_a_straight_model():
    model = straight("frequency")
    case = synthetic_case(model, study.small_signal_states(DEVICES))
    result = study.small_signal(case)
    state, estimate, shifts = study.leak_check_state(result)
    fill(case, [state], model)

    sums = np.sqrt(sum(leak ** 2 for leak in result.leaks.values()))
    assert estimate == int(np.argmax(sums))
    for path, volts in shifts.items():
        assert volts == near(math.copysign(result.sigmas[path], result.leaks[path][estimate]))
    simulated, summed, found = study.leak_check(case, result)
    assert found == estimate
    assert simulated == near(summed, rel=1e-4)
    assert abs(summed[estimate]) == near(sum(abs(leak[estimate]) for leak in result.leaks.values()))


def test_central_leak_check_drops_the_bend_that_the_first_state_keeps():
    model = curved(40.0)
    case = synthetic_case(model, study.small_signal_states(DEVICES))
    result = study.small_signal(case)
    fill(case, [study.leak_check_state(result, sign)[0] for sign in (1, -1)], model)
    assert {"leakcheck", "leakcheck_m"} <= set(case.periods)

    simulated, summed, estimate = study.leak_check(case, result)
    central = study.leak_check_central(case, result)
    one_sided = abs(simulated[estimate] / summed[estimate] - 1)
    mirrored = abs(central[estimate] / summed[estimate] - 1)
    assert one_sided > 0.01
    assert mirrored < 0.1 * one_sided


@pytest.mark.parametrize("ratio, refused", [(1.0999, False), (0.9001, False), (1.1001, True),
                                            (0.8999, True), (-1.0, True)])
def test_leak_check_error_bound(ratio, refused):
    summed = np.array([0.2e-3, -0.4e-3, 0.1e-3])
    simulated = summed * np.array([1.0, ratio, 1.0])
    if refused:
        with pytest.raises(StudyError, match="loop a21oi_1: the leak-check state moved xstage.xpg2"):
            study.leak_check_error("a21oi_1", simulated, summed, 1)
    else:
        assert study.leak_check_error("a21oi_1", simulated, summed, 1) == near(ratio - 1)


def leaning_model():
    """The second loop's H row leans twice as hard on the pMOS devices, so that two loops
    can tell the globals apart."""
    leaning = dict(SLOPES)
    leaning["h"] = tuple(2 * slope if device.transistor.polarity == "p" else slope
                         for slope, device in zip(SLOPES["h"], DEVICES))
    return straight("frequency", table=leaning)


def stand_in_study(monkeypatch, models):
    """Every run of the named loops answered by its model, nothing simulated."""
    def run_states(cases, states_by_loop, corner, settings, label):
        for case in cases:
            fill(case, states_by_loop.get(case.name, ()), models[case.name])

    monkeypatch.setattr(study, "run_states", run_states)
    monkeypatch.setattr(study, "loop_case",
                        lambda name, table, corner, **_: LoopCase(name, row_entry(), None, DEVICES))


def test_full_study_and_summary_with_stand_in_runs(monkeypatch):
    models = {"inv_1": straight("frequency"), "nor2_2": leaning_model()}
    stand_in_study(monkeypatch, models)
    result = study.full_study(list(models), None, TT, None, TINY_NOISE)

    assert set(result.small) == set(result.random) == set(models)
    assert set(result.corners) == {(name, domain) for name in models for domain in DOMAINS}
    for name in models:
        assert abs(result.leak_checks[name][3]) < 1e-3
    assert not [key for key, _ in result.misses if "leak_check" in key]
    for name in models:
        assert abs(result.central_checks[name][1]) < 1e-3

    found = json.loads(json.dumps(study.summary(result)))
    entry = found["loops"]["inv_1"]
    measured = [[SLOPES[row][PATHS.index(path)] for path in MEASURED_PATHS] for row in SOLVE_ROWS]
    assert np.array(entry["sensitivity_ps_per_mv"]) == near(np.array(measured), rel=1e-3)
    assert entry["periods_ps"] == near([NOMINAL[row] for row in SOLVE_ROWS])
    assert entry["leak_check"]["error"] == near(result.leak_checks["inv_1"][3])
    assert entry["random"]["total_mv"] == near(list(result.random["inv_1"].total * 1e3))
    assert found["misses"] == [list(miss) for miss in result.misses]

    assert not result.pairs and "leak_pairs" not in entry

    # the T and ln T cubes of one loop only, which the report states and no miss holds
    result = study.full_study(list(models), None, TT, None, TINY_NOISE, compare=["nor2_2"])
    assert set(result.corners) == {("inv_1", "frequency")} | {("nor2_2", domain)
                                                             for domain in DOMAINS}
    assert "plan:stage:solve_comparison" not in [key for key, _ in result.misses]


# ----------------------------------------------------------------------------
# Leak pairs
# ----------------------------------------------------------------------------

PAIR_WEIGHT = 3e-8   # s/V^2, about 1 ps at 1 sigma of xstage.xb1n and xcell1.mn


def interacting(first, second, weight=PAIR_WEIGHT):
    """The straight frequency model plus a term in the product of two shifts in row na_pg,
    which the offset cannot take up as it would a term common to every row."""
    base = straight("frequency")

    def model(shifts, rows):
        product = weight * shifts.get(first, 0.0) * shifts.get(second, 0.0)
        return base(shifts, rows) + np.array([product if row == "na_pg" else 0.0
                                              for row in rows])
    return model


def pair_case(model):
    case = synthetic_case(model, study.small_signal_states(DEVICES))
    result = study.small_signal(case)
    fill(case, study.pair_states(result), model)
    return case, result


def test_pairs_are_the_largest_leakers_two_at_a_time():
    case, result = pair_case(straight("frequency"))
    chosen, estimate, shifts = study.pair_devices(result)
    outside = [path for path in PATHS if path not in MEASURED_PATHS]
    assert sorted(chosen) == sorted(outside)
    moves = [abs(result.leaks[path][estimate]) for path in chosen]
    assert moves == sorted(moves, reverse=True)
    assert study.pair_devices(result, 2)[0] == chosen[:2]
    states = study.pair_states(result)
    assert len(states) == 2 * 6
    assert {len(state.shifts) for state in states} == {2}
    first = states[0].shift_map()
    # states round shifts to 0.1 uV
    assert first == {chosen[0]: near(shifts[chosen[0]], 0, 1e-7),
                     chosen[1]: near(shifts[chosen[1]], 0, 1e-7)}
    assert states[1].shift_map() == {path: -volts for path, volts in first.items()}


def test_pairs_match_the_table_on_a_straight_model():
    case, result = pair_case(straight("frequency"))
    for pair in study.pair_checks(case, result):
        assert pair.plus == near(pair.summed, rel=1e-4)
        assert pair.minus == near(-pair.summed, rel=1e-4)


def test_pairs_find_the_planted_interaction():
    planted = ("xstage.xb1n", "xcell1.mn")
    case, result = pair_case(interacting(*planted))
    pairs = study.pair_checks(case, result)
    estimate = study.pair_devices(result)[1]
    found = study.largest_interaction(pairs, estimate)
    assert {found.first, found.second} == set(planted)

    # the product term is even, so it stays in the one-sided move and leaves the central one
    assert abs(found.interaction[estimate]) > 0.05 * abs(found.summed[estimate])
    assert found.central == near(found.summed, rel=1e-3)
    assert (found.plus + found.minus) / 2 == near(found.interaction, rel=1e-2)
    for pair in pairs:
        if pair is not found:
            assert abs(pair.interaction[estimate]) < 1e-3 * abs(found.interaction[estimate])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_interaction_in_both_orders(order):
    zero = np.zeros(3)
    pairs = [study.PairCheck("a", "b", np.array([0.0, 0.2, 0.0]), zero, zero),
             study.PairCheck("a", "c", np.array([0.0, -0.3, 0.0]), zero, zero)]
    assert study.largest_interaction([pairs[index] for index in order], 1).second == "c"
    with pytest.raises(StudyError, match="no pair checks"):
        study.largest_interaction([], 1)


def test_pairs_need_two_leakers():
    case, result = pair_case(straight("frequency"))
    for path in list(result.leaks)[1:]:
        result.leaks[path] = np.zeros(3)
    with pytest.raises(StudyError, match="fewer than two devices leak"):
        study.pair_devices(result)


def test_full_study_runs_pairs_where_the_leak_check_misses(monkeypatch):
    models = {"inv_1": interacting("xstage.xb1n", "xcell1.mn", 8 * PAIR_WEIGHT),
              "nor2_2": leaning_model()}
    stand_in_study(monkeypatch, models)
    result = study.full_study(list(models), None, TT, None, TINY_NOISE)
    assert abs(result.leak_checks["inv_1"][3]) > study.LEAK_CHECK_TOLERANCE
    assert set(result.pairs) == {"inv_1"}
    assert "plan:stage:leak_check:inv_1" in [key for key, _ in result.misses]
    entry = json.loads(json.dumps(study.summary(result)))["loops"]["inv_1"]
    assert len(entry["leak_pairs"]) == 6
    assert entry["leak_pairs"][0]["plus_mv"] == near(list(result.pairs["inv_1"][0].plus * 1e3))


# ----------------------------------------------------------------------------
# Runs and periods
# ----------------------------------------------------------------------------

def ring_plot(rises, period, ramp=20 * PS):
    """v(n1) swinging rail to rail, rising at each of rises and falling half a period later."""
    knots = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        knots += [(rise - ramp / 2, 0.0), (rise + ramp / 2, TT.vdd),
                  (fall - ramp / 2, TT.vdd), (fall + ramp / 2, 0.0)]
    knots.append((rises[-1] + period, 0.0))
    time, level = (np.array(values) for values in zip(*knots))
    return Plot(time, {"time": time, "v(n1)": level})


def test_run_period_hand_value():
    # three periods settle, and the next four average exactly 4 ns
    lengths = np.array([4.3, 4.2, 4.1, 3.9, 4.1, 3.95, 4.05, 5.0]) * 1e3 * PS
    rises = 100 * PS + np.concatenate([[0.0], np.cumsum(lengths)])
    assert loops.run_period(ring_plot(rises, 4000 * PS), TT.vdd, "case") == near(4000 * PS)


@pytest.mark.parametrize("count, message", [(6, "stopped after 6 rising"),
                                            (1, "does not oscillate")])
def test_run_period_too_few_crossings(count, message):
    rises = 100 * PS + 4000 * PS * np.arange(count)
    with pytest.raises(LoopError, match=f"loop inv_1 state nom_0 row h.*{message}"):
        loops.run_period(ring_plot(rises, 4000 * PS), TT.vdd, "loop inv_1 state nom_0 row h")


def test_state_runs_one_run_a_row():
    state = State("cnom_s0p", (("xstage.xpg1", 2e-3), ("xcell1.mp", -1e-3)), SOLVE_ROWS,
                  CORNER_PERIODS)
    entry = row_entry()
    runs = loops.state_runs("inv_1", entry, state, DEVICES, TT)

    assert [run.name for run in runs] == [f"inv_1__cnom_s0p__{row}" for row in SOLVE_ROWS]
    for run, row in zip(runs, SOLVE_ROWS):
        assert run.stop == near(entry["rows"][row]["stop"] * CORNER_PERIODS / loops.TRAN_PERIODS)
        assert run.values["@m.xstage.xpg1.msky130_fd_pr__nfet_01v8[delvto]"] == 2e-3
        assert run.values["@m.xcell1.mp.msky130_fd_pr__pfet_01v8_hvt[delvto]"] == -1e-3
        assert run.values["@vc1[dc]"] == trinv.row(row).c1 * TT.vdd
        assert run.values["@vc2[dc]"] == trinv.row(row).c2 * TT.vdd


@pytest.mark.parametrize("volts", [loops.SHIFT_LIMIT + 1e-3, -(loops.SHIFT_LIMIT + 1e-3), 5.0])
def test_state_runs_refuse_a_shift_beyond_the_limit(volts):
    state = State("leak_xcell1_mn_p", (("xcell1.mn", volts),), ("na_pg",))
    with pytest.raises(LoopError, match=r"shift of xcell1.mn .* beyond 0.2 V"):
        loops.state_runs("inv_1", row_entry(), state, DEVICES, TT)


def test_state_runs_refuse_an_unknown_device():
    state = State("leak_xcell9_mn_p", (("xcell9.mn", 1e-3),), ("na_pg",))
    with pytest.raises(LoopError, match="no device xcell9.mn"):
        loops.state_runs("inv_1", row_entry(), state, DEVICES, TT)


# ----------------------------------------------------------------------------
# Leak check on the resolved leaks
# ----------------------------------------------------------------------------

NOISY = 3e-6   # relative period noise, about 0.01 mV a leak here


def resolved_case(model, result_change=None):
    case = synthetic_case(model, study.small_signal_states(DEVICES))
    result = study.small_signal(case)
    if result_change:
        result_change(result)
    states = [study.leak_check_state(result, sign)[0] for sign in (1, -1)]
    states += [study.resolved_check_state(result, NOISY, sign)[0] for sign in (1, -1)]
    fill(case, states, model)
    return case, result


def test_resolved_check_keeps_leaks_just_past_three_noise_sigmas():
    case, result = resolved_case(straight("frequency"))
    _, estimate, _, noise = study.resolved_check_state(result, NOISY)
    noises = np.sqrt(study.leak_noise_variance(result, NOISY))
    assert noise == near(noises[estimate])

    # each leak a set number of its own estimate's noise sigmas, whichever estimate is checked
    outside = [path for path in PATHS if path not in MEASURED_PATHS]
    for path, factor in zip(outside, (3.0001, -3.0001, 2.9999, -2.9999)):
        result.leaks[path] = factor * noises
    _, _, kept, _ = study.resolved_check_state(result, NOISY)
    assert set(kept) == set(outside[:2])
    for path in outside:
        result.leaks[path] = 2.9999 * noises
    with pytest.raises(StudyError, match="loop inv_1: no leak into xstage.x.* stands above 3 sigmas"):
        study.resolved_check_state(result, NOISY)


def test_resolved_check_matches_the_table_on_a_straight_model():
    case, result = resolved_case(straight("frequency"))
    found = study.resolved_check(case, result, NOISY)
    assert found.kept == 4
    assert found.simulated == near(found.summed, rel=1e-4)
    assert found.central == near(found.summed, rel=1e-4)


def test_resolved_check_drops_the_rectified_noise_of_the_full_sum():
    # xcell1.mn and xcell1.mp move nothing, but their tabled leaks carry noise whose
    # signs the full state follows, so the full sum gains both and the state does not
    silent = dict(SLOPES)
    silent.update({row: values[:5] + (0.0, 0.0) for row, values in SLOPES.items()})
    model = straight("frequency", table=silent)

    def plant_noise(result):
        noise = np.sqrt(study.leak_noise_variance(result, NOISY))
        result.leaks["xcell1.mn"] = 1.5 * noise
        result.leaks["xcell1.mp"] = -2.0 * noise

    case, result = resolved_case(model, plant_noise)
    simulated, summed, estimate = study.leak_check(case, result)
    found = study.resolved_check(case, result, NOISY)
    assert found.estimate == estimate and found.kept == 2
    noise = found.noise
    assert summed[estimate] - simulated[estimate] == near(3.5 * noise, rel=1e-3)
    assert found.simulated[estimate] == near(found.summed[estimate], rel=1e-4)
