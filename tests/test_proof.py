# ----------------------------------------------------------------------------
# test_proof.py: the proof's figures, report and known answer
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from altoloop import chips, cli, estimate, loops, proof, standin
from altoloop.characterize import Corner
from altoloop.proof import ProofError

TT = Corner.from_name("tt_025C_1v80")
MV = 1e-3
CASES = Path(__file__).parent / "cases"
KNOWN_ANSWER = CASES / "proof" / "known_answer_inv_1.json"
STANDIN = CASES / "standin_tt_025C_1v80.json"
DRAWN = {"PG1": 5.034e-3, "PG2": 5.034e-3, "PD": 3.356e-3}


# ----------------------------------------------------------------------------
# Figures of made-up chips
# ----------------------------------------------------------------------------

def made_chip(name, errors, truth=(1e-3, 2e-3, 3e-3), globals_=(2e-3, -1e-3), refined=None,
              first=None, spread_steps=(0.5e-3, -0.5e-3, 0.25e-3)):
    """A chip whose stage in the k-th loop has the injected totals truth plus k times
    spread_steps, and the errors after the update given (V), with the first errors first
    (twice those by default)."""
    first = first if first is not None else [2 * value for value in errors]
    refined = refined if refined is not None else list(globals_)
    stages = {}
    for index, loop in enumerate(loops.KINDS):
        totals = [value + index * step for value, step in zip(truth, spread_steps)]
        stages[loop] = {"truth": totals, "locals": [value - globals_[0] for value in totals],
                        "first": [t + e for t, e in zip(totals, first)], "first_condition": 8.0,
                        "first_pass_gate": 300.0,
                        "updated": [t + e for t, e in zip(totals, errors)],
                        "update_condition": 9.0, "update_pass_gate": 900.0}
    return {"name": name, "seed": None, "globals": {"n": globals_[0], "p": globals_[1]},
            "coarse": [globals_[0] + 20e-3, globals_[1] + 10e-3], "refined": list(refined),
            "updates": 1, "failures": [], "stages": stages}


def made_data(chips_):
    run = {"command": "alto-loop all", "revision": "abc1234", "cores": 8, "workers": 8,
           "runs_per_session": 64, "wall_seconds": 600.0, "cpu_seconds": 4000.0,
           "parts": {"proof": {"wall_seconds": 500.0, "cpu_seconds": 3900.0}},
           "batches": [{"label": "x", "planned": 10, "cached": 0, "simulated": 10,
                        "sessions": 2, "failed": 0, "cpu_seconds": 30.0,
                        "peak_rss_kb": 204800}],
           "peak_memory": {"main_kb": 102400, "largest_child_kb": 204800},
           "ended": "2026-12-20 23:00:00 UTC"}
    return {"seed": 1000, "count": len(chips_), "bound": 3e-3,
            "roles": dict(zip(proof.ROLES, loops.MEASURED_PATHS)), "drawn_sigma": dict(DRAWN),
            "run": run, "chips": chips_, "periods": {"chip": None, "loops": {}}}


def test_largest_errors_whichever_chip_comes_first():
    small = made_chip("chip1", [0.1e-3, -0.2e-3, 0.3e-3])
    large = made_chip("chip2", [-1.7e-3, 0.2e-3, 0.1e-3])
    for order in ([small, large], [large, small]):
        found = proof.figures(made_data(order))
        assert found["largest"]["after"] == pytest.approx(1.7e-3, rel=1e-12)
        assert found["largest"]["before"] == pytest.approx(3.4e-3, rel=1e-12)
        assert found["beyond_half"] == 5
        assert found["beyond"] == {"before": 5, "after": 0}


def test_a_shift_just_past_three_millivolts_is_a_miss_and_just_inside_is_not():
    inside = made_chip("chip1", [2.9999e-3, -2.9999e-3, 0.0])
    outside = made_chip("chip2", [3.0001e-3, 0.0, -3.0001e-3])
    found = proof.figures(made_data([inside, outside]))
    keys = [key for key, _ in found["misses"]]
    assert len(keys) == 2 * len(loops.KINDS)
    assert "plan:proof:chip2:inv_1:xstage.xpg1" in keys
    assert "plan:proof:chip2:clkinv_4:xstage.xpd" in keys
    assert not any(":chip1:" in key for key in keys)
    text = dict(found["misses"])["plan:proof:chip2:inv_1:xstage.xpg1"]
    assert "chip chip2 loop inv_1 xstage.xpg1 (PG1): +3.000 mV from the injected total" in text


def test_a_failed_chip_is_set_aside_and_listed_by_chip_and_loop():
    failed = made_chip("chip3", [0.0, 0.0, 0.0])
    failed["failures"] = [{"loop": "mux2i_1", "state": "chip3_coarse",
                           "error": "row na_pg: run mux2i_1__chip3_coarse__na_pg: aborted"}]
    failed["stages"] = {}
    data = made_data([made_chip("chip1", [0.1e-3] * 3), failed])
    found = proof.figures(data)
    assert (found["chips"], found["estimated"], found["shifts"]) == (2, 1, 15)
    key, text = found["misses"][0]
    assert key == "plan:proof:chip3:mux2i_1:failed"
    assert "state chip3_coarse failed" in text and "aborted" in text
    report, _ = proof.report(data, "run")
    assert "A chip with a failed run is set aside whole" in report
    assert "| 1 of 2 | 15 |" in report


def test_a_chip_without_an_estimate_or_a_failure_is_refused():
    chip = made_chip("chip1", [0.0] * 3)
    del chip["stages"]["a21oi_1"]["updated"]
    with pytest.raises(ProofError, match="chip chip1: loop a21oi_1 has no estimate"):
        proof.figures(made_data([chip]))


def test_histogram_edges_and_the_bins_beyond_them():
    edges = proof.histogram_edges()
    assert len(edges) == 25
    assert (edges[0], edges[-1]) == pytest.approx((-3e-3, 3e-3), rel=1e-12)
    counts = proof.histogram([-3.0001e-3, -3e-3, -0.1e-3, 0.0, 3e-3, 3.0001e-3], edges)
    assert len(counts) == 26
    assert counts[0] == 1 and counts[-1] == 1
    assert counts[1] == 1                         # -3 mV opens the first bin
    assert counts[12] == 1 and counts[13] == 1    # -0.1 mV below zero, 0 above it
    assert counts[24] == 1                        # +3 mV closes the last bin
    assert sum(counts) == 6


def test_histogram_refuses_a_value_that_is_not_a_number():
    with pytest.raises(ProofError, match="not a finite number"):
        proof.histogram([0.0, math.nan], proof.histogram_edges())


def test_spreads_and_their_ratio_against_a_hand_calculation():
    # locals of PG1, PG2, PD: chip1 (+1, -1, +2), chip2 (-1, +1, -2) mV about a global of
    # 0, and every estimate 0.5 mV above its total with the refined global 0.5 mV high
    first = made_chip("chip1", [0.5e-3] * 3, truth=(1e-3, -1e-3, 2e-3), globals_=(0.0, 0.0),
                      refined=(0.5e-3, 0.0), spread_steps=(0.0, 0.0, 0.0))
    second = made_chip("chip2", [0.5e-3] * 3, truth=(-1e-3, 1e-3, -2e-3), globals_=(0.0, 0.0),
                       refined=(0.5e-3, 0.0), spread_steps=(0.0, 0.0, 0.0))
    found, ratios = proof.spreads([first, second], DRAWN)
    # pass-gates: 20 values of +-1 mV, half each; pull-downs: 10 of +-2 mV
    pass_gate = math.sqrt(20 * 1e-6 / 19)
    pull_down = math.sqrt(10 * 4e-6 / 9)
    assert found["pass-gate"]["realised"] == pytest.approx(pass_gate, rel=1e-12)
    assert found["pull-down"]["realised"] == pytest.approx(pull_down, rel=1e-12)
    assert found["pass-gate"]["estimated"] == pytest.approx(pass_gate, rel=1e-12)
    assert found["pass-gate"]["count"] == 20 and found["pull-down"]["count"] == 10
    assert ratios["drawn"] == pytest.approx(1.5, rel=1e-12)
    assert ratios["realised"] == pytest.approx(pass_gate / pull_down, rel=1e-12)
    assert ratios["estimated_against_realised"] == pytest.approx(0.0, abs=1e-12)

    # about each chip's mean total (+2/3 mV in chip1, -2/3 mV in chip2): pass-gates at
    # +-1/3 and +-5/3 mV, pull-downs at +-4/3 mV, five loops each
    centred_pass_gate = math.sqrt(10 * (1 / 9 + 25 / 9) * 1e-6 / 19)
    centred_pull_down = math.sqrt(10 * (16 / 9) * 1e-6 / 9)
    assert found["pass-gate"]["realised_centred"] == pytest.approx(centred_pass_gate, rel=1e-9)
    assert found["pull-down"]["realised_centred"] == pytest.approx(centred_pull_down, rel=1e-9)
    assert found["pull-down"]["estimated_centred"] == pytest.approx(centred_pull_down, rel=1e-9)
    assert ratios["centred_against_centred"] == pytest.approx(0.0, abs=1e-9)


def test_a_spread_needs_two_values_and_a_ratio_a_pull_down_spread():
    with pytest.raises(ProofError, match="two values or more"):
        proof.spread([1.0])
    chip = made_chip("chip1", [0.0] * 3, spread_steps=(0.5e-3, 0.5e-3, 0.0))
    with pytest.raises(ProofError, match="estimated pull-down spread is zero"):
        proof.spreads([chip], DRAWN)


def test_condition_numbers_least_median_greatest_in_both_orders():
    first = made_chip("chip1", [0.0] * 3)
    second = made_chip("chip2", [0.0] * 3)
    for stage in second["stages"].values():
        stage["first_condition"] = 12.0
    first["stages"]["inv_1"]["first_condition"] = 7.0
    for order in ([first, second], [second, first]):
        assert proof.conditions(order)["first"] == [7.0, 10.0, 12.0]


def test_chips_with_a_coarse_global_just_past_thirty_millivolts_off():
    near = made_chip("chip1", [0.9e-3] * 3, globals_=(0.0, 0.0))
    near["coarse"] = [29.999e-3, 0.0]
    far = made_chip("chip2", [0.4e-3, -0.6e-3, 0.1e-3], globals_=(0.0, 0.0))
    far["coarse"] = [-30.001e-3, 0.0]
    for order in ([near, far], [far, near]):
        found = proof.far_coarse(order)
        assert found["chips"] == 1
        assert found["largest"] == pytest.approx(0.6e-3, rel=1e-9)


def test_earlier_run_compared_on_the_chips_both_estimated():
    earlier = made_data([made_chip("chip1", [0.2e-3] * 3), made_chip("chip2", [0.0] * 3)])
    earlier["chips"][1]["failures"] = [{"loop": "inv_1", "state": "chip2_meas", "error": "x"}]
    now = made_data([made_chip("chip1", [0.25e-3, 0.2e-3, 0.2e-3]),
                     made_chip("chip2", [1.0e-3] * 3)])
    shared, largest = proof.earlier_difference(now, earlier)
    assert shared == 1
    assert largest == pytest.approx(0.05e-3, rel=1e-6)


def test_batch_table_names_the_longest_run_or_says_why_not():
    run = made_data([])["run"]
    run["batches"] = [
        {"label": "measured", "planned": 35, "cached": 0, "simulated": 35, "failed": 0,
         "longest_ratio": 1.0312, "longest_run": "inv_1__chip1_meas__na_pd"},
        {"label": "nominal", "planned": 7, "cached": 7, "simulated": 0, "failed": 0,
         "longest_ratio": 0.0, "longest_run": ""},
        {"label": "old", "planned": 1, "cached": 0, "simulated": 1, "failed": 1}]
    lines = proof.batch_table(run)
    assert lines[2] == "| measured | 35 | 0 | 35 | 0 | 1.0312 (inv_1__chip1_meas__na_pd) |"
    assert lines[3].endswith("| no prediction |") and lines[4].endswith("| not recorded |")
    cached = {"batches": [{"label": "old", "planned": 1, "longest_ratio": 1.01,
                           "longest_run": "inv_1__chip1_u_0__h"}]}
    assert proof.batch_table(run, cached)[4].endswith(
        "| 1.0100 (inv_1__chip1_u_0__h), from the pass from the cache |")


def test_global_errors_chip_by_chip():
    chip = made_chip("chip1", [0.0] * 3, globals_=(4e-3, -2e-3), refined=(5e-3, -2.5e-3))
    row, = proof.global_errors([chip])
    assert row["coarse"] == pytest.approx([20e-3, 10e-3], rel=1e-12)
    assert row["refined"] == pytest.approx([1e-3, -0.5e-3], rel=1e-9)


def test_report_names_the_run_the_misses_and_the_blocked_release():
    data = made_data([made_chip("chip1", [3.5e-3, 0.0, 0.0]), made_chip("chip2", [0.2e-3] * 3)])
    text, found = proof.report(data, "the proof run of 2026-12-20")
    assert "`alto-loop all`" in text and "abc1234" in text
    assert "the proof run of 2026-12-20" in text
    assert "the release is blocked" in text
    assert "chip chip1 loop inv_1 xstage.xpg1 (PG1): +3.500 mV" in text
    assert "| 2 of 2 | 30 | 7.000 | 3.500 | 5 | 5 | 5 |" in text
    assert "The sample's runs" in text and "not run again from the full cache" in text
    figures = proof.report_figures(data, found, "label")
    assert figures["shifts_mv"]["chip2"]["nor2_2"]["updated"] == [1.7, 1.7, 3.45]


def test_report_lists_the_failures_of_an_earlier_run():
    earlier = made_data([made_chip("chip1", [0.2e-3] * 3), made_chip("chip2", [0.0] * 3)])
    earlier["run"]["revision"] = "0ld0ld0"
    earlier["chips"][1]["failures"] = [{"loop": "clkinv_4", "state": "chip2_coarse",
                                        "error": "row na_pd: stopped after 7 rising crossings"}]
    text, _ = proof.report(made_data([made_chip("chip1", [0.2e-3] * 3)]), "run", earlier=earlier)
    assert "at 0ld0ld0 (ended 2026-12-20 23:00:00 UTC) set aside 1 of 2 chips" in text
    assert "- chip chip2 loop clkinv_4 state chip2_coarse: row na_pd: stopped after 7" in text


def test_report_without_misses_says_so():
    text, _ = proof.report(made_data([made_chip("chip1", [0.2e-3] * 3)]), "run")
    assert "No shift misses 3 mV and no run failed." in text


def test_histograms_are_written_as_a_png(tmp_path):
    _, found = proof.report(made_data([made_chip("chip1", [0.2e-3] * 3)]), "run")
    path = proof.write_histograms(found, tmp_path / "proof.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------------

def test_figures_file_round_trip(tmp_path):
    data = made_data([made_chip("chip1", [0.2e-3] * 3)])
    path = proof.write_data(data, tmp_path / "proof" / "figures.json")
    assert proof.read_data(path) == data


def test_a_missing_or_garbled_figures_file_fails_by_name(tmp_path):
    with pytest.raises(ProofError, match="no proof figures; run alto-loop all first"):
        proof.read_data(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"seed\": 1000,")
    with pytest.raises(ProofError, match="garbled.json: not a proof figures file"):
        proof.read_data(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"seed": 1000, "count": 1}))
    with pytest.raises(ProofError, match="no 'bound' in the proof figures"):
        proof.read_data(short)


def test_report_refuses_a_cached_pass_with_other_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    first = proof.write_data(made_data([made_chip("chip1", [0.2e-3] * 3)]), tmp_path / "a.json")
    other = proof.write_data(made_data([made_chip("chip1", [0.3e-3] * 3)]), tmp_path / "b.json")
    status = cli.main(["report", "--proof", "--label", "run", "--figures", str(first),
                       "--cached", str(other)])
    assert status == 1
    assert "does not give the first pass's figures" in capsys.readouterr().err
    assert not (tmp_path / "reports" / "proof_tt_025C_1v80.md").exists()
    assert cli.main(["report", "--proof", "--label", "run", "--figures", str(first),
                     "--cached", str(first)]) == 0
    assert (tmp_path / "reports" / "proof_tt_025C_1v80.png").exists()


def test_drawn_sigmas_are_the_mismatch_law_of_the_stage():
    found = proof.drawn_sigmas(chips.chip_devices())
    assert found["PG1"] == found["PG2"] == pytest.approx(1.5 * found["PD"], rel=1e-12)


# ----------------------------------------------------------------------------
# Known answer: one stage solved again by plain least squares
# ----------------------------------------------------------------------------

def frequencies(periods, tag, rows):
    return np.array([1.0 / periods[tag][row] for row in rows])


def plain_solve(periods, rows, step, measured, base, predicted):
    """Three shifts and the common time from [S | u] (v, c) = d by plain least squares,
    S a central difference about base in frequency, d = 1/T_meas - 1/T_pred and
    u = -1/T_pred^2."""
    sensitivity = np.column_stack([
        (frequencies(periods, f"{base}_s{index}p", rows)
         - frequencies(periods, f"{base}_s{index}m", rows)) / (2 * step)
        for index in range(3)])
    prediction = np.array([periods[predicted][row] for row in rows])
    matrix = np.column_stack([sensitivity, -1.0 / prediction ** 2])
    deviation = frequencies(periods, measured, rows) - 1.0 / prediction
    return np.linalg.lstsq(matrix, deviation, rcond=None)[0]


def test_known_answer_of_one_stage_by_plain_least_squares():
    fixture = json.loads(KNOWN_ANSWER.read_text())
    periods, rows, step = fixture["periods"], fixture["solve_rows"], fixture["step"]
    chip = fixture["chip"]

    # first estimate: S at the nominal state, the prediction at the coarse globals
    first = fixture["coarse"][0] + plain_solve(periods, rows, step, f"{chip}_meas", "nom",
                                               f"{chip}_coarse")[:3]
    assert np.abs(first - np.array(fixture["first"])).max() < 0.01 * MV

    # update: S and the prediction at the refined globals and the first estimates
    updated = first + plain_solve(periods, rows, step, f"{chip}_meas", f"{chip}_u",
                                  f"{chip}_u_0")[:3]
    assert np.abs(updated - np.array(fixture["updated"])).max() < 0.01 * MV
    assert np.abs(updated - np.array(fixture["truth"])).max() < 3 * MV


# ----------------------------------------------------------------------------
# A chip whose run failed, on the stand-in
# ----------------------------------------------------------------------------

class FailingStandIn(standin.LinearPeriods):
    """The stand-in, with every state of one tag returned as failed."""

    def __init__(self, model, failed_tag):
        super().__init__(model)
        self.failed_tag = failed_tag

    def __call__(self, cases, states_by_loop, label=""):
        failures = {}
        kept = {}
        for loop, states in states_by_loop.items():
            kept[loop] = []
            for state in states:
                if state.tag == self.failed_tag and loop == "nor2_2":
                    failures[(loop, state.tag)] = "row na_pg: run aborted"
                else:
                    kept[loop].append(state)
        super().__call__(cases, kept, label)
        return failures


@pytest.mark.parametrize("tag", ["chip1001_meas", "chip1001_coarse", "chip1001_u_s1p"])
def test_a_failed_state_sets_its_chip_aside_and_the_others_go_on(tag):
    devices = chips.chip_devices()
    table = loops.read_table(loops.table_path(TT.name))
    cases = [loops.LoopCase(name, table["loops"][name], None, devices[name])
             for name in loops.KINDS]
    runner = FailingStandIn(standin.read_model(STANDIN, devices), tag)
    drawn = proof.proof_chips(devices, 1000, 2)
    results = estimate.Estimator(cases, runner).estimate(drawn)
    assert [result.failed for result in results] == [False, True]
    assert results[1].failures == [("nor2_2", tag, "row na_pg: run aborted")]
    assert results[0].updates == 1 and results[1].updates == 0
    misses = estimate.recovery_misses(results, "plan:proof")
    assert [key for key, _ in misses] == ["plan:proof:chip1001:nor2_2:failed"]


def test_a_failure_is_given_to_the_longest_chip_name_that_starts_its_tag():
    results = [estimate.ChipResult(chips.Chip(name, None, {}, {}))
               for name in ("chip1", "chip1_b")]
    live = estimate.Estimator.set_aside(results, {("inv_1", "chip1_b_meas"): "lost"})
    assert [result.chip.name for result in live] == ["chip1"]
    results.reverse()
    with pytest.raises(estimate.EstimateError, match="failed state other_meas belongs to no chip"):
        estimate.Estimator.set_aside(results, {("inv_1", "other_meas"): "lost"})


# ----------------------------------------------------------------------------
# Performance sample
# ----------------------------------------------------------------------------

def test_sample_is_the_first_hundred_measured_runs_chip_by_chip():
    devices = chips.chip_devices()
    table = loops.read_table(loops.table_path(TT.name))
    cases = [loops.loop_case(name, table, TT) for name in loops.KINDS]
    estimator = estimate.Estimator(cases, standin.LinearPeriods(standin.read_model(STANDIN,
                                                                                   devices)))
    estimator.prepare()
    batches = proof.sample_batches(estimator, devices, TT)
    names = [run.name for _, runs in batches for run in runs]
    assert len(names) == len(set(names)) == 100
    assert [deck.name.split("_tt")[0] for deck, _ in batches] == list(loops.KINDS)
    assert sum(1 for name in names if "chip1002_meas" in name) == 30
    assert not any("chip1003" in name for name in names)
    with pytest.raises(ProofError, match="hold 105 measured runs, fewer than 106"):
        proof.sample_batches(estimator, devices, TT, count=106)


class NamedPlot:
    def __init__(self, vectors):
        self.vectors = vectors
        self.names = list(vectors)

    def __getitem__(self, name):
        return self.vectors[name]


def test_same_plots_bit_for_bit_in_both_orders():
    time_ = np.linspace(0.0, 1e-9, 5)
    first = {"run": NamedPlot({"time": time_, "v(n1)": np.array([0.0, 0.9, 1.8, 0.9, 0.0])})}
    other = {"run": NamedPlot({"time": time_, "v(n1)": np.array([0.0, 0.9, 1.8, 0.9, 1e-18])})}
    assert proof.same_plots(first, dict(first))
    assert not proof.same_plots(first, other) and not proof.same_plots(other, first)
    assert not proof.same_plots(first, {}) and not proof.same_plots({}, first)


def test_performance_table_against_a_hand_calculation():
    data = made_data([made_chip("chip1", [0.2e-3] * 3)])
    performance = {"command": "alto-loop benchmark --proof", "revision": "abc1234",
                   "sample": {"runs": 100, "runs_per_session": 8, "chips": 3},
                   "sessions_one_worker": {"wall_seconds": 200.0, "cpu_seconds": 200.0,
                                           "sessions": 14, "workers": 1},
                   "single_one_worker": {"wall_seconds": 800.0, "cpu_seconds": 800.0,
                                         "sessions": 100, "workers": 1},
                   "sessions_many_workers": {"wall_seconds": 50.0, "cpu_seconds": 300.0,
                                             "sessions": 14, "workers": 8},
                   "identical": True, "load": {"sessions": 15, "cpu_seconds": 6.0}}
    cached = dict(data["run"], wall_seconds=30.0, cpu_seconds=120.0, command="alto-loop all",
                  revision="def5678")
    text = "\n".join(proof.performance_lines(data["run"], performance, cached))
    assert "| One process a run against sessions, CPU | 4.000 | ratio |" in text
    assert "| Share of CPU spent loading models, one process a run | 75.0% | sample |" in text
    # 2 sessions of the proof's batch at 6 s a load against its 30 s of ngspice CPU
    assert "| Share of CPU spent loading models, the proof | 40.00% | 2 sessions |" in text
    assert "| CPU a run of the sample, sessions, 8 workers | 3.000 s | +50.0% against 1 worker |" \
        in text
    assert "speed-up 4.00" in text
    assert "| 0.5 min, 2.0 min | first pass 10.0 min, 66.7 min;" in text
    assert "| Peak RSS of an ngspice session | 200 MiB |" in text


def test_paths_inside_the_working_folder_are_shown_relative(tmp_path):
    assert proof.shown_path(tmp_path / "build" / "cache", tmp_path) == "build/cache"
    assert proof.shown_path("/elsewhere/cache", tmp_path) == "/elsewhere/cache"
    assert proof.shown_path("build/cache", tmp_path) == "build/cache"
