# ----------------------------------------------------------------------------
# test_estimate.py: the estimator on stand-in loops
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from altoloop import chips, estimate, loops, standin, trinv
from altoloop.characterize import Corner
from altoloop.estimate import EstimateError
from altoloop.loops import MEASURED_PATHS, SOLVE_ROWS, LoopCase, LoopError, State
from plots import Plot

TT = Corner.from_name("tt_025C_1v80")
ROWS = trinv.ROW_NAMES
PS = 1e-12
MV = 1e-3
CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "fixture_chip" / "chip901.json"
STANDIN = CASES / "standin_tt_025C_1v80.json"

# S of the inv_1 loop in period at the nominal state, PG1, PG2, PD (ps/mV)
SLOPES = {
    "na_pg": (14.3, 0.0, 3.4),
    "nb_pg": (0.0, 14.3, 3.4),
    "nc_pg": (8.9, 8.9, 4.2),
    "na_pd": (-0.5, 0.0, 26.2),
    "nb_pd": (0.0, -0.5, 26.2),
    "nc_pd": (-0.5, -0.5, 21.0),
    "h":     (0.3, 0.3, 0.5),
}


@pytest.fixture(scope="module")
def devices():
    return chips.chip_devices()


@pytest.fixture(scope="module")
def table():
    return loops.read_table(loops.table_path(TT.name))


def fresh_cases(devices, table):
    return [LoopCase(name, table["loops"][name], None, devices[name]) for name in loops.KINDS]


def nominal_periods(table, name):
    return {row: values["period"] for row, values in table["loops"][name]["rows"].items()}


def h_only(found, row):
    """Slopes of the devices outside the solve in the H row alone, so the solve rows
    see only the measured devices (s/V)."""
    if row != "h":
        return 0.0
    return (0.2 if found.transistor.polarity == "n" else -0.5) * PS / MV


def period_model(devices, table, outside=h_only):
    """A stand-in model in period: S above for the measured devices, and outside(device,
    row) (s/V) for every other device."""
    model = {}
    for name in loops.KINDS:
        slopes = {}
        for found in devices[name]:
            if found.path in MEASURED_PATHS:
                index = MEASURED_PATHS.index(found.path)
                slopes[found.path] = {row: SLOPES[row][index] * PS / MV for row in ROWS}
            else:
                slopes[found.path] = {row: outside(found, row) for row in ROWS}
        model[name] = {"periods": nominal_periods(table, name), "slopes": slopes}
    return model


class PeriodLinear:
    """Periods linear in every shift, so the H periods give global shifts exactly."""

    def __init__(self, model):
        self.model = model

    def __call__(self, cases, states_by_loop, label=""):
        for case in cases:
            loop = self.model[case.name]
            for state in states_by_loop.get(case.name, ()):
                if state.tag not in case.periods:
                    case.periods[state.tag] = {
                        row: loop["periods"][row] + sum(loop["slopes"][path][row] * volts
                                                        for path, volts in state.shift_map().items())
                        for row in state.rows}


# ----------------------------------------------------------------------------
# Condition numbers
# ----------------------------------------------------------------------------

def test_condition_number_of_the_paper_matrix(capsys):
    # Eq. (10) of "In-Situ Variability Characterization of Individual Transistors Using
    # Topology-Reconfigurable Ring Oscillators" (section III); the paper states 10
    matrix = np.array([[0.0715, 0.0000, 0.0927],
                       [0.0000, 0.0715, 0.0927],
                       [0.0355, 0.0355, 0.0536]])
    found = estimate.condition_number(matrix)
    with capsys.disabled():
        print(f"\nEq. (10) of Islam and Onodera: 2-norm condition number {found:.4f}, "
              f"the paper states 10")
    assert found == pytest.approx(9.97, abs=0.01)


def test_condition_number_hand_value():
    assert estimate.condition_number(np.diag([4.0, 0.5, 2.0])) == pytest.approx(8.0, rel=1e-12)
    assert estimate.condition_number(np.array([[1.0, 1.0], [1.0, 1.0]])) == math.inf


def test_condition_number_round_off_bound_both_sides_and_orders():
    # the bound for a 2 by 2 matrix of largest value 1 is 2 eps, about 4.44e-16
    eps = np.finfo(float).eps
    for values in ([1.0, 3 * eps], [3 * eps, 1.0]):
        assert estimate.condition_number(np.diag(values)) == pytest.approx(1 / (3 * eps))
    for values in ([1.0, eps], [eps, 1.0]):
        assert estimate.condition_number(np.diag(values)) == math.inf
    # a rank-one matrix whose SVD leaves a round-off least value
    assert estimate.condition_number(np.outer([1.0, 2.0, 3.0], [0.3, 0.7])) == math.inf


def test_condition_number_refuses_a_value_that_is_not_finite():
    with pytest.raises(EstimateError, match="not finite"):
        estimate.condition_number(np.array([[1.0, math.nan], [0.0, 1.0]]))


# ----------------------------------------------------------------------------
# Deviation and stop times
# ----------------------------------------------------------------------------

def test_frequency_deviation_is_measurement_less_prediction():
    # a measured period 0.1 ns slower than predicted is a negative frequency deviation
    found = estimate.frequency_deviation(np.array([4.0e-9]), np.array([3.9e-9]))
    assert found[0] == pytest.approx(1 / 4.0e-9 - 1 / 3.9e-9, rel=1e-12)
    assert found[0] < 0


def test_prediction_is_first_order_in_the_measured_shifts(devices, table):
    slopes = np.array([SLOPES[row] for row in ROWS]) * PS / MV
    nominal = estimate.Nominal("inv_1", np.array(list(nominal_periods(table, "inv_1").values())),
                               None, slopes, 1.0, np.zeros(2))
    predicted = dict(nominal.predict({"xstage.xpg1": 10 * MV, "xstage.xpd": -2 * MV,
                                      "xcell1.x0": 30 * MV}))
    period = table["loops"]["inv_1"]["rows"]["na_pg"]["period"]
    # linear in frequency: 1/T = 1/T0 - dT/T0^2 with dT = 143.0 - 6.8 ps
    change = (143.0 - 6.8) * PS
    assert predicted["na_pg"] == pytest.approx(1 / (1 / period - change / period ** 2),
                                               rel=1e-12)


def test_prediction_takes_the_globals_from_the_devices_outside_the_solve(table):
    # PG1 10 mV above an nMOS global of 20 mV (its outside devices at 18 and 22 mV), and
    # a pMOS global of -6 mV; dT/dV of the globals 1.5 and -0.8 ps/mV in na_pg
    slopes = np.array([SLOPES[row] for row in ROWS]) * PS / MV
    global_period = np.tile([1.5, -0.8], (len(ROWS), 1)) * PS / MV
    periods = np.array(list(nominal_periods(table, "inv_1").values()))
    nominal = estimate.Nominal("inv_1", periods, None, slopes, 1.0, global_period[-1],
                               global_period, (("xn1", "xn2"), ("xp1",)))
    shifts = {"xstage.xpg1": 30 * MV, "xstage.xpg2": 20 * MV, "xstage.xpd": 20 * MV,
              "xn1": 18 * MV, "xn2": 22 * MV, "xp1": -6 * MV}
    predicted = dict(nominal.predict(shifts))
    period = periods[ROWS.index("na_pg")]
    change = (14.3 * 10 + 1.5 * 20 - 0.8 * -6) * PS
    assert predicted["na_pg"] == pytest.approx(1 / (1 / period - change / period ** 2),
                                               rel=1e-12)
    with pytest.raises(EstimateError, match="loop inv_1: the prediction at the state stops"):
        nominal.predict({path: 5.0 for path in ("xn1", "xn2", *MEASURED_PATHS)})


def test_state_stop_follows_its_predicted_period(table):
    values = table["loops"]["inv_1"]["rows"]["na_pd"]
    state = State("chip_meas", (), ("na_pd",), predicted=(("na_pd", 5.125e-9),))
    assert state.stop("na_pd", values) == pytest.approx(9 * 5.125e-9, rel=1e-15)
    plain = State("nom_0", (), ("na_pd",))
    assert plain.stop("na_pd", values) == pytest.approx(values["stop"], rel=1e-15)
    with pytest.raises(LoopError, match="state chip_meas: no positive predicted period of row h"):
        state.stop("h", values)


def cut_ring(first, period, stop, ramp=20 * PS):
    """v(n1) rising at first and every period after it, cut at stop."""
    knots, rise = [(0.0, 0.0)], first
    while rise + ramp / 2 < stop:
        fall = rise + period / 2
        knots += [(rise - ramp / 2, 0.0), (rise + ramp / 2, TT.vdd)]
        if fall + ramp / 2 < stop:
            knots += [(fall - ramp / 2, TT.vdd), (fall + ramp / 2, 0.0)]
        rise += period
    knots.append((stop, knots[-1][1]))
    time, level = (np.array(values) for values in zip(*knots))
    return Plot(time, {"time": time, "v(n1)": level})


@pytest.mark.parametrize("actual, short", [(5.0e-9, False), (5.1e-9, True)])
def test_run_with_one_crossing_too_few_fails_by_name(actual, short):
    # a 4 ns prediction stops at 36 ns; the eighth rise of a 5.0 ns ring from 0.5 ns
    # lands at 35.5 ns, and of a 5.1 ns ring after the stop
    stop = State("chip_meas", (), ("na_pd",), predicted=(("na_pd", 4e-9),)).stop("na_pd", {})
    plot = cut_ring(0.5e-9, actual, stop)
    label = "loop inv_1 state chip_meas row na_pd"
    if short:
        with pytest.raises(LoopError, match=f"{label}: stopped after 7 rising crossings .* "
                                            f"8 are needed"):
            loops.run_period(plot, TT.vdd, label)
    else:
        assert loops.run_period(plot, TT.vdd, label) == pytest.approx(actual, rel=1e-9)


# ----------------------------------------------------------------------------
# The estimator whole
# ----------------------------------------------------------------------------

def test_estimator_recovers_a_chip_exactly_where_frequency_is_linear(devices, table):
    runner = standin.LinearPeriods(period_model(devices, table))
    chip = chips.draw(901, devices, apart=10 * MV)
    result = estimate.Estimator(fresh_cases(devices, table), runner).estimate([chip])[0]
    for loop, stage in result.stages.items():
        assert stage.first == pytest.approx(chip.measured(loop), abs=1e-4 * MV)
        assert stage.updated == pytest.approx(chip.measured(loop), abs=1e-4 * MV)
        assert stage.offset == pytest.approx(0.0, abs=1e-3 * PS)


def test_estimator_makes_one_update_of_fifty_five_runs_a_stage(devices, table):
    runner = standin.LinearPeriods(period_model(devices, table))
    estimator = estimate.Estimator(fresh_cases(devices, table), runner)
    estimator.prepare()
    nominal_runs = runner.answered
    assert nominal_runs == len(loops.KINDS) * (7 * len(ROWS) + 4 * len(ROWS))
    result = estimator.estimate([chips.draw(1000, devices)])[0]
    assert result.updates == estimate.UPDATES == 1
    assert runner.answered - nominal_runs == len(loops.KINDS) * 55


def test_estimator_takes_global_shifts_alone_back_exactly(devices, table):
    # every device at its global, the periods linear in the shifts: the H periods give
    # the globals exactly, so the prediction matches the measurement and the first
    # estimates are the globals
    def outside(found, row):
        return (0.12 if found.transistor.polarity == "n" else -0.08) * PS / MV * (1 + ROWS.index(row))

    runner = PeriodLinear(period_model(devices, table, outside))
    globals_ = {"n": 7 * MV, "p": -4 * MV}
    shifts = {name: loops.global_shifts(found, globals_["n"], globals_["p"])
              for name, found in devices.items()}
    chip = chips.Chip("chip_globals", None, globals_, shifts)
    result = estimate.Estimator(fresh_cases(devices, table), runner).estimate([chip])[0]
    assert result.coarse == pytest.approx((7 * MV, -4 * MV), abs=1e-9 * MV)
    assert result.refined == pytest.approx((7 * MV, -4 * MV), abs=1e-6 * MV)
    for stage in result.stages.values():
        assert stage.first == pytest.approx(np.full(3, 7 * MV), abs=1e-6 * MV)


def test_estimator_needs_the_five_loops(devices, table):
    with pytest.raises(EstimateError, match="needs the loops inv_1, nor2_2"):
        estimate.Estimator(fresh_cases(devices, table)[:4], standin.LinearPeriods({}))


# ----------------------------------------------------------------------------
# Worst shift and recovery misses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [
    ({"inv_1": [0.1, -0.5, 0.2], "nor2_2": [0.3, 0.4, 0.0]}, ("inv_1", 1, -0.5)),
    ({"nor2_2": [0.3, 0.4, 0.0], "inv_1": [0.1, -0.5, 0.2]}, ("inv_1", 1, -0.5)),
    ({"inv_1": [0.1, 0.2, 0.3], "nor2_2": [0.0, 0.0, -0.6]}, ("nor2_2", 2, -0.6)),
])
def test_worst_shift_in_either_order(errors, worst):
    assert estimate.worst_shift(errors) == worst


def recovered(truth, updated, name="chip1"):
    stage = estimate.Stage("inv_1", np.array(truth) * MV, np.array(truth) * MV,
                           np.array(updated) * MV)
    return estimate.ChipResult(chips.Chip(name, 1, {"n": 0.0, "p": 0.0}, {}), {"inv_1": stage})


@pytest.mark.parametrize("error, missed", [(3.001, True), (-3.001, True), (2.999, False),
                                           (-2.999, False)])
def test_recovery_bound_just_past_three_millivolts(error, missed):
    result = recovered([10.0, -5.0, 20.0], [10.0, -5.0 + error, 20.0])
    misses = estimate.recovery_misses([result])
    assert bool(misses) == missed
    if missed:
        key, text = misses[0]
        assert key == "estimate:recovery:chip1:inv_1:xstage.xpg2"
        assert f"{error:+.3f} mV from the injected total" in text


# ----------------------------------------------------------------------------
# Period model at unseen states and S at twice the step
# ----------------------------------------------------------------------------

def test_playback_matches_fresh_runs_where_frequency_is_linear(devices, table):
    runner = standin.LinearPeriods(period_model(devices, table))
    estimator = estimate.Estimator(fresh_cases(devices, table), runner)
    chip = chips.draw(1003, devices)
    result = estimator.estimate([chip])[0]
    found = estimate.playback(estimator, result)
    for loop, check in found.items():
        assert check.model == pytest.approx(check.simulated, rel=1e-9)
        assert not estimate.playback_misses(found)


def test_playback_holds_the_common_time_and_the_move_from_the_first_estimate(devices, table):
    # Every outside device moves every row here, so the update takes a common time and
    # moves the estimates. The period model then meets the fresh runs to 0.2% or better,
    # where a common time of the wrong sign, or a move taken from the updated estimate,
    # misses them by about 4%, inside the playback's own bound of 5%.
    def everywhere(found, row):
        return (0.2 if found.transistor.polarity == "n" else -0.5) * PS / MV

    runner = standin.LinearPeriods(period_model(devices, table, everywhere))
    estimator = estimate.Estimator(fresh_cases(devices, table), runner)
    result = estimator.estimate([chips.draw(1003, devices)])[0]
    for stage in result.stages.values():
        assert abs(stage.offset) > 1 * PS
        assert np.max(np.abs(stage.updated - stage.first)) > 0.01 * MV
    for check in estimate.playback(estimator, result).values():
        assert check.model == pytest.approx(check.simulated, rel=5e-3)


def test_estimator_refuses_repeated_chip_names(devices, table):
    estimator = estimate.Estimator(fresh_cases(devices, table),
                                   standin.LinearPeriods(period_model(devices, table)))
    chip = chips.draw(1003, devices)
    with pytest.raises(EstimateError, match="chip names chip1003 repeat"):
        estimator.estimate([chip, chip])
    estimator.estimate([chip])
    with pytest.raises(EstimateError, match="chip names chip1003 repeat"):
        estimator.estimate([chip])


def test_playback_signs_come_from_the_seed():
    first = estimate.playback_signs(1003, 5)
    assert first.shape == (5, 3)
    assert set(np.unique(first)) <= {-1, 1}
    assert np.array_equal(first, estimate.playback_signs(1003, 5))
    with pytest.raises(EstimateError, match="has none"):
        estimate.playback_signs(None, 5)


@pytest.mark.parametrize("simulated, error, missed", [
    (4000.0, 200.1, True), (4000.0, -200.1, True), (4000.0, 199.9, False),
    (30.0, 2.01, True), (30.0, 1.99, False),
])
def test_playback_bound_just_past_five_percent_or_two_picoseconds(simulated, error, missed):
    periods = np.full((2, 6), simulated * PS)
    model = periods.copy()
    model[1, 4] += error * PS
    check = estimate.Playback("inv_1", (1, -1, 1), SOLVE_ROWS, model, periods)
    misses = estimate.playback_misses({"inv_1": check})
    assert bool(misses) == missed
    if missed:
        assert "row nb_pd, estimate minus 5 mV" in misses[0][1]


@pytest.mark.parametrize("single, double, missed", [
    (14.0 * 1.0201, 14.0, True), (14.0 * 1.0199, 14.0, False),
    (14.0, 14.0 / 0.9799, True), (14.0, 14.0 / 0.9801, False),
    (0.0501, 0.0, True), (0.0499, 0.0, False), (-0.0501, 0.0, True),
])
def test_cross_check_bound_just_past_two_percent_or_the_floor(single, double, missed):
    first, second = (np.full((6, 3), 3.0 * PS / MV) for _ in range(2))
    first[2, 1], second[2, 1] = single * PS / MV, double * PS / MV
    misses = estimate.cross_misses(estimate.CrossCheck("inv_1", first, second))
    assert bool(misses) == missed
    if missed:
        assert "row nc_pg xstage.xpg2" in misses[0][1]


def test_cross_check_of_a_cubic_model(devices, table):
    # a central difference of x^3 at step h is 3 x^2 + h^2, so at 2 and 4 mV the
    # slopes differ by 12 (mV)^2 times the cubic's coefficient
    def cubic(cases, states_by_loop, label=""):
        for case in cases:
            for state in states_by_loop.get(case.name, ()):
                if state.tag in case.periods:
                    continue
                x = state.shift_map().get("xstage.xpd", 0.0) / MV
                case.periods[state.tag] = {row: 4e-9 + (2.0 * x + 0.01 * x ** 3) * PS
                                           for row in state.rows}

    estimator = estimate.Estimator(fresh_cases(devices, table), cubic)
    estimator.nominal = {name: estimate.Nominal(name, np.full(7, 4e-9), None, np.zeros((7, 3)),
                                                1.0, np.zeros(2)) for name in loops.KINDS}
    result = estimate.ChipResult(chips.Chip("chip1", 1, {"n": 0.0, "p": 0.0}, {}))
    result.refined = (0.0, 0.0)
    result.stages["inv_1"] = estimate.Stage("inv_1", np.zeros(3), np.zeros(3))
    estimator.run(list(estimator.cases.values()),
                  {"inv_1": estimator.update_states(result, "inv_1")}, "")
    check = estimate.cross_check(estimator, result)
    assert check.single[0, 2] - check.double[0, 2] == pytest.approx(-12 * 0.01 * PS / MV,
                                                                     rel=1e-6)


# ----------------------------------------------------------------------------
# Stand-in model
# ----------------------------------------------------------------------------

def test_linear_periods_hand_value(devices, table):
    model = period_model(devices, table)
    runner = standin.LinearPeriods(model)
    case = LoopCase("inv_1", table["loops"]["inv_1"], None, devices["inv_1"])
    runner([case], {"inv_1": [State("x", (("xstage.xpg1", 2 * MV), ("xstage.xpd", -1 * MV)),
                                     ("na_pg", "h"))]})
    # linear in frequency: 1/T = 1/T0 - dT/T0^2, with dT the period slopes times the shifts
    nominal = nominal_periods(table, "inv_1")
    for row, change in (("na_pg", 28.6 - 3.4), ("h", 0.6 - 0.5)):
        expected = 1 / (1 / nominal[row] - change * PS / nominal[row] ** 2)
        assert case.periods["x"][row] == pytest.approx(expected, rel=1e-12)
        assert case.periods["x"][row] - nominal[row] == pytest.approx(change * PS, rel=0.02)


def test_linear_periods_refuse_an_unknown_device(devices, table):
    runner = standin.LinearPeriods(period_model(devices, table))
    case = LoopCase("inv_1", table["loops"]["inv_1"], None, devices["inv_1"])
    with pytest.raises(standin.StandInError, match="no device xstage.xnokit"):
        runner([case], {"inv_1": [State("x", (("xstage.xnokit", MV),), ("h",))]})


def test_stand_in_model_round_trip(tmp_path, devices, table):
    model = period_model(devices, table, lambda found, row: 0.25 * PS / MV)
    path = tmp_path / "model.json"
    standin.write_model(model, path, "test", "none")
    again = standin.read_model(path, devices)
    assert again["mux2i_1"]["slopes"]["xstage.xpd"]["na_pd"] == pytest.approx(26.2 * PS / MV)
    assert again["inv_1"]["periods"]["h"] == pytest.approx(model["inv_1"]["periods"]["h"],
                                                          abs=1e-6 * PS)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["loops"].pop("clkinv_4"), "must hold exactly the loops"),
    (lambda data: data["loops"]["inv_1"]["slopes_ps_per_mv"].pop("xstage.xpd"),
     "loop inv_1: the slopes must name every device"),
    (lambda data: data["loops"]["inv_1"]["periods_ps"].update({"h": "fast"}),
     "loop inv_1 periods: row h is 'fast', not a number"),
    (lambda data: data["loops"]["a21oi_1"]["slopes_ps_per_mv"]["xstage.xpd"].pop("na_pg"),
     "loop a21oi_1 device xstage.xpd: must hold exactly the rows"),
    (lambda data: data["loops"].update({"nor2_2": [1, 2]}), "loop nor2_2 is not an object"),
])
def test_stand_in_model_refusals(tmp_path, devices, table, edit, message):
    import json
    path = tmp_path / "model.json"
    standin.write_model(period_model(devices, table), path, "test", "none")
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    with pytest.raises(standin.StandInError, match=message):
        standin.read_model(path, devices)


def test_stand_in_model_garbled_or_missing(tmp_path, devices):
    path = tmp_path / "model.json"
    path.write_text("{")
    with pytest.raises(standin.StandInError, match="cannot read the stand-in model"):
        standin.read_model(path, devices)
    with pytest.raises(standin.StandInError, match="does not exist"):
        standin.read_model(tmp_path / "nomodel.json", devices)


# ----------------------------------------------------------------------------
# The committed stand-in and fixture chip
# ----------------------------------------------------------------------------

def test_fixture_chip_recovered_on_the_stand_in(devices, table):
    # the estimator whole on the committed linear model of the five loops, which
    # answers every state it asks for; the planted faults must fail here on a value
    model = standin.read_model(STANDIN, devices)
    chip = chips.read_chip(FIXTURE, devices)
    cases = [loops.loop_case(name, table, TT) for name in loops.KINDS]
    runner = standin.LinearPeriods(model)
    result = estimate.Estimator(cases, runner).estimate([chip])[0]
    assert result.updates == 1
    worst = result.worst
    print(f"fixture chip {chip.name} on the stand-in: worst error {worst[2] * 1e3:+.3f} mV "
          f"({worst[0]} {MEASURED_PATHS[worst[1]]})")
    misses = estimate.recovery_misses([result])
    assert not misses, "\n".join(text for _, text in misses)


@pytest.mark.ngspice
def test_stand_in_against_a_fresh_run(devices, table, tmp_path):
    # The stand-in's error at the fixture chip's inv_1 state is the loop's non-linearity
    # over those shifts; it is held to the bound of a period model, 5% or 2 ps.
    model = standin.read_model(STANDIN, devices)
    chip = chips.read_chip(FIXTURE, devices)
    case = loops.loop_case("inv_1", table, TT)
    answer = LoopCase("inv_1", case.entry, None, case.devices)
    shifts = loops.shifted({}, chip.loop_shifts("inv_1"))
    standin.LinearPeriods(model)([answer], {"inv_1": [State("fixture", shifts, ROWS)]})
    predicted = tuple(answer.periods["fixture"].items())
    settings = loops.Settings(tmp_path, None, 1, len(ROWS))
    loops.run_states([case], {"inv_1": [State("fixture", shifts, ROWS, predicted=predicted)]}, TT,
                     settings, "stand-in against ngspice")
    for row in ROWS:
        simulated, linear = case.period("fixture", row), answer.period("fixture", row)
        nominal = model["inv_1"]["periods"][row]
        print(f"{row:<6} nominal {nominal * 1e12:9.3f} ps, ngspice {simulated * 1e12:9.3f} ps, "
              f"stand-in {linear * 1e12:9.3f} ps ({(linear - simulated) * 1e12:+8.3f} ps)")
        assert abs(linear - simulated) <= max(0.05 * simulated, 2 * PS)
