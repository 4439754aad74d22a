# ----------------------------------------------------------------------------
# test_precision.py: sweep figures, precision rule and study wiring
# ----------------------------------------------------------------------------

import math
import zlib
from pathlib import Path

import numpy as np
import pytest

from altoloop import estimate, loops, ngspice, precision, study
from altoloop.characterize import Corner
from altoloop.precision import (RULE_LIMIT, SHIFT_STEP, SWEEP_POINTS, PrecisionError, Sweep,
                                SweepFigures, checked_sweep, passes, rule_figure, sweep_figures,
                                worst_step, worst_sweep)

TT = Corner.from_name("tt_025C_1v80")
MV = 1e-3
FS = 1e-15
PS = 1e-12

# a quadratic near the na_pg row: 4.1 ns, 2.5 ps/mV and a gentle bend
PERIOD    = 4.1e-9
SLOPE     = 2.5e-9
CURVATURE = 1.2e-8


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def grid(points=SWEEP_POINTS, step=SHIFT_STEP):
    return np.array(precision.sweep_shifts(points, step))


def quadratic(shifts):
    return PERIOD + SLOPE * shifts + CURVATURE * shifts ** 2


def planted_residuals(shifts, rms, seed):
    """Residuals with no part in the quadratic basis, scaled to rms over N - 3."""
    units = (shifts - shifts.mean()) / (shifts[1] - shifts[0])
    basis = np.vander(units, 3, increasing=True)
    noise = np.random.default_rng(seed).standard_normal(shifts.size)
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    return noise * rms / math.sqrt(np.sum(noise ** 2) / (shifts.size - 3))


# ----------------------------------------------------------------------------
# Fit and noise
# ----------------------------------------------------------------------------

def test_quadratic_without_noise():
    shifts = grid()
    figures = sweep_figures(shifts, quadratic(shifts))
    assert figures.period == near(PERIOD)
    assert figures.slope == near(SLOPE, 1e-7)
    assert figures.spacing == near(SHIFT_STEP)
    assert figures.noise < 1e-7 * FS
    assert figures.step_change == near(SLOPE * SHIFT_STEP, 1e-7)

    # hand values: a step's change is SLOPE h + CURVATURE h (x_i + x_i+1), worst at the
    # ends of the sweep, and the mean step of a centred sweep has no bend in it
    assert figures.worst_step == near(CURVATURE * 1.9 * MV / SLOPE, 1e-6)
    assert abs(figures.mean_step) < 1e-9


def test_noise_of_planted_residuals():
    shifts = grid()
    periods = quadratic(shifts) + planted_residuals(shifts, 3 * FS, seed=7)
    figures = sweep_figures(shifts, periods)
    assert figures.noise == near(3 * FS, 1e-6)
    assert figures.slope == near(SLOPE, 1e-7)


def test_noise_recovers_seeded_gaussian_noise():
    # The mean of 400 variance estimates with 18 degrees of freedom each has a
    # relative spread of sqrt(2 / 18 / 400) = 1.7 %, so 6 % is over three sigma.
    sigma = 2 * FS
    shifts = grid()
    rng = np.random.default_rng(2026)
    estimates = [sweep_figures(shifts, quadratic(shifts) + sigma * rng.standard_normal(shifts.size))
                 .noise for _ in range(400)]
    assert math.sqrt(np.mean(np.square(estimates))) == pytest.approx(sigma, rel=0.06)

    # one sweep alone lands within 40 % (more than two sigma of 17 %)
    assert estimates[0] == pytest.approx(sigma, rel=0.4)


def test_noise_divides_by_points_less_three():
    # four points leave one degree of freedom, so the RMS is the residual's size
    shifts = grid(5)[:4]
    residual = planted_residuals(shifts, 1.0, seed=3)
    figures = sweep_figures(shifts, quadratic(shifts) + residual * FS)
    assert figures.noise == near(math.sqrt(np.sum((residual * FS) ** 2)), 1e-6)


# ----------------------------------------------------------------------------
# Linearity of a step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [[1.05, 0.8, 1.0], [1.0, 0.8, 1.05], [0.8, 1.05, 1.0]])
def test_worst_step_in_any_order(changes):
    assert worst_step(changes, 1.0) == near(0.2)


@pytest.mark.parametrize("changes", [[-1.3, -0.9], [-0.9, -1.3]])
def test_worst_step_of_a_falling_period(changes):
    assert worst_step(changes, -1.0) == near(0.3)


@pytest.mark.parametrize("expected", [0.0, math.nan, math.inf])
def test_worst_step_refuses_a_flat_fit(expected):
    with pytest.raises(PrecisionError, match="fitted change of a step"):
        worst_step([1.0, 1.0], expected)


def test_worst_step_needs_changes():
    with pytest.raises(PrecisionError, match="no step changes"):
        worst_step([], 1.0)


@pytest.mark.parametrize("index", [1, SWEEP_POINTS - 2])
def test_one_bad_point_sets_the_linearity(index):
    # a bump of 0.02 ps at the second or the second-last point
    shifts = grid()
    periods = PERIOD + SLOPE * shifts
    periods[index] += 0.02 * PS
    figures = sweep_figures(shifts, periods)
    changes = np.diff(periods)
    step = figures.step_change
    assert figures.worst_step == near(float(np.max(np.abs(changes / step - 1))))
    assert figures.worst_step > 0.9 * 0.02 * PS / (SLOPE * SHIFT_STEP)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_four_points_are_enough_and_three_are_not():
    shifts = grid(5)
    checked_sweep(shifts[:4], quadratic(shifts[:4]))
    with pytest.raises(PrecisionError, match="3 points"):
        checked_sweep(shifts[:3], quadratic(shifts[:3]))


def test_unequal_lengths():
    shifts = grid()
    with pytest.raises(PrecisionError, match="21 shifts but 20 periods"):
        sweep_figures(shifts, quadratic(shifts)[:-1])


def test_nested_lists_are_refused():
    with pytest.raises(PrecisionError, match="flat list"):
        checked_sweep([[0.0, 1.0]] * 4, [[1.0, 1.0]] * 4)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1e-15])
def test_bad_period(bad):
    shifts = grid()
    periods = quadratic(shifts)
    periods[5] = bad
    with pytest.raises(PrecisionError, match="at point 5 is not a positive number"):
        sweep_figures(shifts, periods)


def test_smallest_positive_period_is_accepted():
    shifts = grid()
    periods = quadratic(shifts)
    periods[5] = 5e-324
    checked_sweep(shifts, periods)


def test_shift_that_is_not_finite():
    shifts = grid()
    shifts[2] = math.nan
    with pytest.raises(PrecisionError, match="shift is not finite"):
        checked_sweep(shifts, quadratic(grid()))


def test_falling_shifts_are_refused():
    shifts = grid()[::-1]
    with pytest.raises(PrecisionError, match="must rise"):
        checked_sweep(shifts, quadratic(shifts))


@pytest.mark.parametrize("index", [1, SWEEP_POINTS - 2])
@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_spacing_tolerance(index, factor, fails):
    # moving an inner point by d makes its two steps h + d and h - d about an unchanged mean
    shifts = grid()
    shifts[index] += factor * precision.SPACING_TOLERANCE * SHIFT_STEP
    if fails:
        with pytest.raises(PrecisionError, match="not equally spaced"):
            checked_sweep(shifts, quadratic(shifts))
    else:
        checked_sweep(shifts, quadratic(shifts))


# ----------------------------------------------------------------------------
# Rule figure
# ----------------------------------------------------------------------------

# Estimate rows whose 2-norm is 5e-8 V/Hz by hand: orthogonal rows of norms
# 2, 5 and 1 (x 1e-8), so the Frobenius norm (5.48) and the largest entry
# (4) both differ from it.
INVERSE = 1e-8 * np.array([
    [2.0, 0.0, 0.0, 0.0, 0.0, 0.0],
    [0.0, 3.0, 4.0, 0.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, 0.6, 0.8, 0.0],
])


def test_rule_figure_by_hand():
    # 2 fs at 4 ns is 125 Hz, and 125 Hz times 5e-8 V/Hz is 6.25 uV
    figure = rule_figure(2 * FS, 4e-9, INVERSE)
    assert figure == near(6.25e-6, 1e-12)
    assert figure != pytest.approx(2 * 6.25e-6, rel=0.5)
    assert figure != pytest.approx(6.25e-6 / 2, rel=0.5)


def test_rule_figure_uses_the_frequency_noise_and_the_two_norm():
    figure = rule_figure(2 * FS, 4e-9, INVERSE)
    frobenius = 2 * FS / 16e-18 * np.linalg.norm(INVERSE)
    relative = 2 * FS / 4e-9 * np.linalg.norm(INVERSE, 2)
    assert figure != pytest.approx(frobenius, rel=0.05)
    assert figure != pytest.approx(relative, rel=0.05)


def test_doubled_noise_flips_the_rule():
    # planted noise puts the figure at 0.6 of the limit, and twice that misses
    shifts = grid()
    norm = float(np.linalg.norm(INVERSE, 2))
    sigma = 0.6 * RULE_LIMIT * PERIOD ** 2 / norm
    figures = [sweep_figures(shifts, quadratic(shifts) + planted_residuals(shifts, scale, seed=11))
               for scale in (sigma, 2 * sigma)]
    figures_rule = [rule_figure(f.noise, f.period, INVERSE) for f in figures]
    assert figures_rule[0] == near(0.6 * RULE_LIMIT, 1e-5)
    assert figures_rule[1] == near(1.2 * RULE_LIMIT, 1e-5)
    assert [passes(value) for value in figures_rule] == [True, False]


@pytest.mark.parametrize("figure, passed", [
    (RULE_LIMIT * (1 - 1e-9), True),
    (RULE_LIMIT, False),
    (RULE_LIMIT * (1 + 1e-9), False),
])
def test_rule_limit(figure, passed):
    assert RULE_LIMIT == near(0.1 * MV)
    assert passes(figure) is passed


@pytest.mark.parametrize("noise, period, inverse, match", [
    (-1e-15, 4e-9, INVERSE, "period noise"),
    (math.nan, 4e-9, INVERSE, "period noise"),
    (1e-15, 0.0, INVERSE, "period 0.0"),
    (1e-15, math.inf, INVERSE, "period inf"),
    (1e-15, 4e-9, INVERSE[0], "finite matrix"),
    (1e-15, 4e-9, INVERSE * math.nan, "finite matrix"),
])
def test_rule_figure_refuses_bad_input(noise, period, inverse, match):
    with pytest.raises(PrecisionError, match=match):
        rule_figure(noise, period, inverse)


def test_zero_noise_is_a_zero_figure():
    assert rule_figure(0.0, 4e-9, INVERSE) == 0.0


# ----------------------------------------------------------------------------
# Worst sweep and run settings
# ----------------------------------------------------------------------------

def made_sweep(rule, accuracy=(400, 1e-5), row="na_pg"):
    figures = SweepFigures(PERIOD, SLOPE, FS, SHIFT_STEP, 0.01, 0.001)
    return Sweep(row, "xstage.xpg1", accuracy, grid(), quadratic(grid()), figures, rule, 2.5,
                 SWEEP_POINTS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sweep_in_both_orders(order):
    sweeps = [made_sweep(20e-6, row="na_pg"), made_sweep(70e-6, row="na_pd")]
    assert worst_sweep([sweeps[index] for index in order]).row == "na_pd"


def test_worst_sweep_keeps_the_first_of_equals():
    sweeps = [made_sweep(50e-6, row="na_pg"), made_sweep(50e-6, row="na_pd")]
    assert worst_sweep(sweeps).row == "na_pg"
    with pytest.raises(PrecisionError, match="no sweeps"):
        worst_sweep([])


def timed_sweep(rule, seconds, accuracy, row="na_pg"):
    sweep = made_sweep(rule, accuracy, row)
    sweep.seconds = seconds
    return sweep


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (2, 3, 0, 1)])
def test_cheapest_takes_the_least_time_within_the_share(order):
    sweeps = [timed_sweep(0.02 * RULE_LIMIT, 2.0, (400, 1e-5)),
              timed_sweep(0.03 * RULE_LIMIT, 2.2, (400, 1e-5), "na_pd"),
              timed_sweep(0.10 * RULE_LIMIT, 1.1, (200, 1e-5)),
              timed_sweep(0.25 * RULE_LIMIT, 1.3, (200, 1e-5), "na_pd")]
    choice, seconds = precision.cheapest([sweeps[index] for index in order])
    assert choice == (200, 1e-5)
    assert seconds == near(1.2)


def test_cheapest_refuses_a_setting_just_past_the_share_in_one_sweep():
    sweeps = [timed_sweep(0.02 * RULE_LIMIT, 2.0, (400, 1e-5)),
              timed_sweep(0.10 * RULE_LIMIT, 1.1, (200, 1e-5)),
              timed_sweep(0.25001 * RULE_LIMIT, 1.3, (200, 1e-5), "na_pd")]
    assert precision.cheapest(sweeps) == ((400, 1e-5), 2.0)


def test_cheapest_needs_timed_sweeps_and_one_setting_within_the_share():
    with pytest.raises(PrecisionError, match="came from the run cache"):
        precision.cheapest([timed_sweep(0.02 * RULE_LIMIT, None, (400, 1e-5))])
    with pytest.raises(PrecisionError, match="no run setting keeps every sweep within 25%"):
        precision.cheapest([timed_sweep(0.3 * RULE_LIMIT, 1.0, (400, 1e-5))])
    with pytest.raises(PrecisionError, match="no sweeps"):
        precision.cheapest([])


def test_report_names_the_cheapest_setting(found):
    text = precision.precision_report(found, "stand-in run", "abc1234")
    assert "The cheapest setting whose rule figure stays within 25% of the limit" in text


def noisy_sweep(noise, accuracy=(400, 1e-5), row="na_pg"):
    figures = SweepFigures(PERIOD, SLOPE, noise, SHIFT_STEP, 0.01, 0.001)
    return Sweep(row, "xstage.xpg1", accuracy, grid(), quadratic(grid()), figures, 1e-6, 2.5,
                 SWEEP_POINTS)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2)])
def test_own_noise_is_the_noisiest_sweep_at_the_study_settings(order):
    # the other setting's sweep is noisier still, but is not the rows' own
    other = next(accuracy for accuracy in precision.ACCURACIES if accuracy != precision.OWN)
    sweeps = [noisy_sweep(10 * FS, precision.OWN, row="na_pg"),
              noisy_sweep(14 * FS, precision.OWN, row="na_pd"), noisy_sweep(30 * FS, other)]
    relative, noise = precision.own_noise([sweeps[index] for index in order])
    assert noise == near(14 * FS)
    assert relative == near(14 * FS / PERIOD)
    with pytest.raises(PrecisionError, match="no sweep"):
        precision.own_noise(sweeps[2:])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_one_miss_fails_its_run_settings(order):
    sweeps = [made_sweep(0.2 * MV, row="na_pg"), made_sweep(0.05 * MV, row="na_pd"),
              made_sweep(0.05 * MV, (200, 1e-5)), made_sweep(0.09 * MV, (200, 1e-5), "na_pd")]
    chosen = [sweeps[index] for index in order] + sweeps[2:]
    assert precision.accuracy_passes(chosen, (400, 1e-5)) is False
    assert precision.accuracy_passes(chosen, (200, 1e-5)) is True
    with pytest.raises(PrecisionError, match="no sweep at 800 steps"):
        precision.accuracy_passes(chosen, (800, 1e-5))


def test_accuracy_tags_are_plain_and_distinct():
    tags = [precision.accuracy_tag(accuracy) for accuracy in precision.ACCURACIES]
    assert tags == ["n800_r1em5", "n400_r1em5", "n200_r1em5", "n100_r1em5", "n400_r1em4"]
    assert precision.accuracy_tag((400, 2.5e-5)) != precision.accuracy_tag((400, 2e-5))
    assert all(ngspice.RUN_NAME.match(tag) for tag in tags)


@pytest.mark.parametrize("accuracy, match", [
    ((0, 1e-5), "steps a period"),
    ((400.0, 1e-5), "steps a period"),
    ((True, 1e-5), "steps a period"),
    ((400, 0.0), "reltol"),
    ((400, 1.0), "reltol"),
])
def test_bad_run_settings(accuracy, match):
    with pytest.raises(PrecisionError, match=match):
        precision.check_accuracy(accuracy)


def test_sweep_states_span_plus_and_minus_one_millivolt():
    states = precision.sweep_states((400, 1e-5), "na_pd", "xstage.xpd")
    shifts = [state.shift_map().get("xstage.xpd", 0.0) for state in states]
    assert len(states) == 21
    assert shifts[0] == near(-1.0 * MV) and shifts[-1] == near(1.0 * MV)
    assert np.diff(shifts) == pytest.approx(np.full(20, 0.1 * MV), rel=1e-6)
    assert states[10].shifts == ()
    assert all(state.rows == ("na_pd",) for state in states)
    assert len({state.tag for state in states}) == 21


@pytest.mark.parametrize("points", [3, 20])
def test_sweep_needs_an_odd_count(points):
    with pytest.raises(PrecisionError, match="odd count"):
        precision.sweep_shifts(points)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def case():
    table = loops.read_table(loops.table_path(TT.name))
    return loops.loop_case("inv_1", table, TT)


def test_default_reltol_keeps_the_deck(case):
    explicit, _ = loops.loop_deck(loops.kind("inv_1"), TT, reltol=loops.RELTOL)
    assert explicit.text == case.deck.text
    assert ".option gmin=1e-15 reltol=1e-05\n" in case.deck.text


def test_reltol_changes_only_its_option(case):
    looser, _ = loops.loop_deck(loops.kind("inv_1"), TT, reltol=1e-4)
    old, new = case.deck.text.splitlines(), looser.text.splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new)
    assert changed == [(".option gmin=1e-15 reltol=1e-05", ".option gmin=1e-15 reltol=0.0001")]


def test_own_settings_make_the_study_runs(case):
    # the same analysis and values give the same cache key as the study's nominal run
    state = precision.sweep_states(precision.OWN, "na_pg", "xstage.xpg1")[10]
    nominal = loops.State("nom_0", (), ("na_pg",))
    mine = precision.sweep_runs(case, state, TT, precision.OWN[0])[0]
    theirs = loops.state_runs(case.name, case.entry, nominal, case.devices, TT)[0]
    assert (mine.analysis, mine.vectors, mine.values, mine.stop) == \
           (theirs.analysis, theirs.vectors, theirs.values, theirs.stop)
    assert ngspice.keyed(case.deck, mine, "v", []) == ngspice.keyed(case.deck, theirs, "v", [])


@pytest.mark.parametrize("steps", [100, 800])
def test_steps_scale_the_maximum_step(case, steps):
    factor = loops.STEPS_A_PERIOD / steps
    state = precision.sweep_states((steps, 1e-5), "na_pd", "xstage.xpd")[0]
    run = precision.sweep_runs(case, state, TT, steps)[0]
    values = case.entry["rows"]["na_pd"]
    words = run.analysis.split()
    assert float(words[4]) == near(values["max_step"] * factor, 1e-5)
    assert float(words[2]) == near(values["stop"], 1e-11)
    target = next(device.target for device in case.devices if device.path == "xstage.xpd")
    assert run.values[target] == near(-1.0 * MV)


# ----------------------------------------------------------------------------
# Study with a stand-in simulator
# ----------------------------------------------------------------------------

# relative period change per volt of each measured device, by row
GAINS = {
    "na_pg": (0.30, 0.00, 0.02),
    "nb_pg": (0.00, 0.30, 0.02),
    "nc_pg": (0.15, 0.15, 0.02),
    "na_pd": (0.05, 0.00, 0.25),
    "nb_pd": (0.00, 0.05, 0.25),
    "nc_pd": (0.03, 0.03, 0.20),
}
LOOSE_NOISE = 4 * FS      # planted in runs of a deck at reltol 1e-4
SESSION_CPU = 60.0
LOAD_CPU    = 9.0


class TrianglePlot:
    # A triangle is straight through every crossing of VDD/2, so the measured
    # period is exact to rounding wherever the samples fall.
    def __init__(self, period, max_step, stop):
        self.time = np.arange(0.0, stop + max_step / 2, max_step)
        phase = np.mod(self.time / period + 0.1, 1.0)
        self.wave = np.where(phase < 0.5, 2 * phase, 2 - 2 * phase) * TT.vdd

    def __getitem__(self, name):
        assert name == "v(n1)"
        return self.wave


class Session:
    def __init__(self, folder, names, cpu):
        self.folder = Path(folder)
        self.results = dict.fromkeys(names)
        self.cpu_seconds = cpu
        self.exit_code = 0


@pytest.fixture
def stand_in(monkeypatch, case, tmp_path):
    """Periods follow GAINS and a bend; decks at reltol 1e-4 add seeded noise."""
    targets = {device.target: device.path for device in case.devices}
    measured = loops.MEASURED_PATHS
    planted, batches = {}, []

    def period_of(deck, run):
        row = run.name.rsplit("__", 1)[1]
        base = case.entry["rows"][row]["period"]
        shifts = {targets[target]: value for target, value in run.values.items()
                  if target in targets}
        total = sum(gain * shifts.get(path, 0.0) for gain, path in zip(GAINS[row], measured))
        period = base * (1 + total + 30 * total ** 2)
        if "reltol=0.0001" in deck.text:
            rng = np.random.default_rng(zlib.crc32(run.name.encode()))
            period += LOOSE_NOISE * rng.standard_normal()
        planted[run.name] = period
        return period

    def run_batch(batch_list, folder, cache=None, workers=None, runs_per_session=64, label="",
                  keep_going=False):
        batches.append((label, batch_list))
        plots, sessions = {}, []
        for deck, runs in batch_list:
            for run in runs:
                max_step = float(run.analysis.split()[4])
                plots[run.name] = TrianglePlot(period_of(deck, run), max_step, run.stop)
            sessions.append(Session(tmp_path, [run.name for run in runs], SESSION_CPU))
        planned = sum(len(runs) for _, runs in batch_list)
        return ngspice.BatchResult(plots, sessions, planned, 0)

    def run_all(jobs, workers=None, progress=""):
        (deck, runs, folder), = jobs
        assert runs == []
        folder.mkdir(parents=True)
        (folder / "session.log").write_text("")
        return [Session(folder, [], LOAD_CPU)]

    monkeypatch.setattr(ngspice, "run_batch", run_batch)
    monkeypatch.setattr(ngspice, "run_all", run_all)
    return planted, batches


@pytest.fixture
def found(stand_in, case, tmp_path):
    settings = loops.Settings(tmp_path / "runs", None, 2, 21)
    fresh = loops.LoopCase(case.name, case.entry, case.deck, case.devices)
    return precision.precision_study(fresh, TT, settings)


def test_study_runs_every_sweep_in_its_own_session(found, stand_in, case):
    _, batches = stand_in
    labels = [label for label, _ in batches]
    assert labels == ["precision: S at nominal", "precision sweeps"]
    sweeps = batches[1][1]
    assert len(sweeps) == 10 and all(len(runs) == 21 for _, runs in sweeps)
    for (deck, runs), accuracy in zip(sweeps, [a for a in precision.ACCURACIES for _ in range(2)]):
        assert f"reltol={accuracy[1]:g}\n" in deck.text
        row = runs[0].name.rsplit("__", 1)[1]
        max_step = case.entry["rows"][row]["max_step"] * loops.STEPS_A_PERIOD / accuracy[0]
        assert float(runs[0].analysis.split()[4]) == near(max_step, 1e-5)
    assert [(sweep.accuracy, sweep.row, sweep.path) for sweep in found.sweeps] == \
           [(accuracy, row, path) for accuracy in precision.ACCURACIES
            for row, path in precision.SWEEPS]


def test_study_measures_the_planted_periods(found, stand_in, case):
    planted, _ = stand_in
    for sweep in found.sweeps:
        tags = precision.sweep_states(sweep.accuracy, sweep.row, sweep.path)
        expected = [planted[loops.run_name(case.name, state.tag, sweep.row)] for state in tags]
        assert sweep.periods == pytest.approx(expected, rel=1e-12, abs=0)
        gain = GAINS[sweep.row][loops.MEASURED_PATHS.index(sweep.path)]
        base = case.entry["rows"][sweep.row]["period"]
        loose = sweep.accuracy[1] == 1e-4
        assert sweep.figures.slope == near(base * gain, 2e-2 if loose else 1e-4)


def test_study_recovers_the_planted_noise(found):
    for sweep in found.sweeps:
        if sweep.accuracy[1] == 1e-4:
            # 18 degrees of freedom spread one estimate by 17 %, and 40 % still
            # catches a factor of 2
            assert sweep.figures.noise == pytest.approx(LOOSE_NOISE, rel=0.4)
        else:
            assert sweep.figures.noise < 1e-4 * FS


def test_study_rule_figure(found, case):
    # S by hand: d(1/T)/dV of T = T0 (1 + g V) is -g / T0 at nominal
    periods = np.array([case.entry["rows"][row]["period"] for row in loops.SOLVE_ROWS])
    sensitivity = -np.array([GAINS[row] for row in loops.SOLVE_ROWS]) / periods[:, None]
    inverse = estimate.solve_matrix(sensitivity, -1 / periods ** 2)
    assert found.inverse_norm == near(float(np.linalg.norm(inverse, 2)), 1e-3)
    for sweep in found.sweeps:
        expected = sweep.figures.noise / sweep.figures.period ** 2 * found.inverse_norm
        assert sweep.rule == near(expected, 1e-12)
        assert sweep.passed is (sweep.rule < RULE_LIMIT)


def test_study_one_core_time(found):
    assert found.load_seconds == LOAD_CPU
    assert all(sweep.seconds == near((SESSION_CPU - LOAD_CPU) / 21) for sweep in found.sweeps)


def test_study_refuses_an_unknown_device(stand_in, case, tmp_path):
    settings = loops.Settings(tmp_path / "runs", None, 2, 21)
    with pytest.raises(loops.LoopError, match="no device xstage.xnone"):
        precision.precision_study(case, TT, settings, cases=(("na_pg", "xstage.xnone"),))
    with pytest.raises(PrecisionError, match="no row h2"):
        precision.precision_study(case, TT, settings, cases=(("h2", "xstage.xpd"),))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_of_the_stand_in(found):
    text = precision.precision_report(found, "stand-in run", "abc1234")
    lines = text.splitlines()
    assert lines[0] == "# Period noise of the loop runs at tt_025C_1v80"
    assert lines[2].startswith("The delvto of one measured device of the inv_1 loop was stepped "
                               "from -1.0 mV to +1.0 mV in 0.1 mV steps")
    assert "Generated from stand-in run at revision abc1234." in text
    assert "under 0.1 mV" in text
    table = [line for line in lines if line.startswith("| ") and line[2].isdigit()]
    assert len(table) == 10
    assert sum(line.count("| pass |") for line in table) == \
           sum(sweep.passed for sweep in found.sweeps)
    assert all(line.endswith("| 2.43 |") for line in table)


def test_report_names_the_settings_that_meet_the_rule(found):
    assert [sweep.passed for sweep in found.sweeps] == [True] * 10
    found.sweeps[-1].rule = 2 * RULE_LIMIT
    text = precision.precision_report(found, "stand-in run", "abc1234")
    assert "At least one sweep misses it at (400, 1e-4)." in text
    assert ("Every sweep meets the rule at (800, 1e-5), (400, 1e-5), (200, 1e-5) and "
            "(100, 1e-5).") in text
    assert ("The largest rule figure is 0.20000 mV (200.0 % of the limit), in row na_pd at "
            "(400, 1e-4).") in text


def test_report_without_one_core_time(found):
    found.load_seconds = None
    for sweep in found.sweeps:
        sweep.seconds = None
    text = precision.precision_report(found, "stand-in run", "abc1234")
    assert "Every run came from the run cache" in text
    assert all(line.endswith("|  |") for line in text.splitlines()
               if line.startswith("| 400 |"))


@pytest.mark.parametrize("value, text", [(1e-5, "1e-5"), (1e-4, "1e-4"), (2.5e-7, "2.5e-7")])
def test_reltol_in_the_report(value, text):
    assert precision.number_text(value) == text


# ----------------------------------------------------------------------------
# Periods against the row table
# ----------------------------------------------------------------------------

def test_zero_shift_period_against_the_table():
    sweeps = [made_sweep(1e-6, (800, 1e-5), "na_pg"), made_sweep(1e-6, precision.OWN, "na_pg"),
              made_sweep(1e-6, precision.OWN, "na_pd")]
    sweeps[1].periods = sweeps[1].periods * 1.01
    offsets = precision.table_offsets(sweeps, {"na_pg": PERIOD, "na_pd": 2 * PERIOD})
    assert list(offsets) == ["na_pg", "na_pd"]
    assert offsets["na_pg"] == (PERIOD, near(1.01 * PERIOD), near(0.01))
    assert offsets["na_pd"] == (2 * PERIOD, near(PERIOD), near(-0.5))


def test_table_offsets_refuse_missing_input():
    sweep = made_sweep(1e-6, precision.OWN)
    with pytest.raises(PrecisionError, match="no period of row na_pg"):
        precision.table_offsets([sweep], {})
    with pytest.raises(PrecisionError, match="no sweep at 800 steps"):
        precision.table_offsets([sweep], {"na_pg": PERIOD}, (800, 1e-5))
    sweep.shifts = sweep.shifts + 0.05 * MV
    with pytest.raises(PrecisionError, match="no single zero shift"):
        precision.table_offsets([sweep], {"na_pg": PERIOD})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, away", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_row_check_limit(sign, factor, away):
    relative = sign * factor * loops.CHECK_RELATIVE
    offsets = {"na_pg": (PERIOD, PERIOD * (1 + relative), relative),
               "na_pd": (PERIOD, PERIOD, 0.0)}
    assert precision.rows_off_table(offsets) == (["na_pg"] if away else [])


def test_report_states_rows_off_the_table(found):
    text = precision.precision_report(found, "stand-in run", "abc1234")
    assert "## 4 Periods against the row table" in text
    assert "Every row is within the 0.01 % that the row check allows." in text
    found.table_periods = {row: period * 0.98 for row, period in found.table_periods.items()}
    text = precision.precision_report(found, "stand-in run", "abc1234")
    assert "| na_pd | " in text and "| +2.0408 |" in text
    assert "Rows na_pg and na_pd differ by more than the 0.01 %" in text
