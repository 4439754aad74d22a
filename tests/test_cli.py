# ----------------------------------------------------------------------------
# test_cli.py: command-line refusals
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from altoloop import cli, loops, study, trinv


@pytest.mark.parametrize("value", ["0", "-1", "1.5", "two", ""])
def test_workers_below_one_refused(value, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.parser().parse_args(["loops", "--workers", value])
    assert stop.value.code == 2
    assert "--workers" in capsys.readouterr().err


def test_one_worker_accepted():
    assert cli.parser().parse_args(["loops", "--workers", "1"]).workers == 1


@pytest.mark.parametrize("value", ["0", "-3"])
def test_runs_per_session_below_one_refused(value):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["characterize", "--runs-per-session", value])


def test_unknown_loop_refused(capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["loops", "--loops", "nokit_inv"])
    assert "invalid choice" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stage study sample
# ----------------------------------------------------------------------------

COMMITTED = {"inv_1": {"condition": 10.0}}


@pytest.mark.parametrize("condition, missed", [(10.0999, False), (9.9001, False),
                                               (10.1001, True), (9.8999, True)])
def test_sample_condition_against_the_committed_study(condition, missed):
    keys = [key for key, _ in cli.sample_misses("inv_1", condition, COMMITTED)]
    assert keys == (["study:sample:inv_1"] if missed else [])


@pytest.mark.parametrize("condition, missed", [(20.0, False), (20.001, True)])
def test_sample_condition_bound(condition, missed):
    keys = [key for key, _ in cli.sample_misses("inv_1", condition, {"inv_1": {"condition": condition}})]
    assert keys == (["plan:stage:condition:inv_1"] if missed else [])


@pytest.mark.parametrize("committed", [{}, {"inv_1": {}}, {"inv_1": {"condition": "8.7"}},
                                       {"inv_1": {"condition": 0.0}}, None])
def test_sample_refuses_a_missing_or_garbled_committed_figure(committed):
    with pytest.raises(study.StudyError, match="no committed condition number of loop inv_1"):
        cli.sample_misses("inv_1", 8.7, committed)


def test_only_listed_stage_rows_stand(capsys):
    misses = [("plan:stage:random_error:inv_1", "listed row"),
              ("plan:stage:condition:inv_1", "unlisted row")]
    assert cli.report_misses(misses[:1], {"plan:stage:random_error:inv_1"}) == 0
    assert cli.report_misses(misses, {"plan:stage:random_error:inv_1"}) == 1
    # a sample drift never stands, even when the pending list names it
    assert cli.report_misses([("study:sample:inv_1", "drift")], {"study:sample:inv_1"}) == 1
    printed = capsys.readouterr()
    assert "listed: listed row" in printed.out and "miss: drift" in printed.err


# ----------------------------------------------------------------------------
# Probe stage and row table
# ----------------------------------------------------------------------------

def options(stage=None, rows=None):
    return cli.parser().parse_args(["study", "--sample"]
                                   + (["--stage", str(stage)] if stage else [])
                                   + (["--rows", str(rows)] if rows else []))


def probe_netlist(tmp_path):
    path = tmp_path / "probe_stage.spice"
    path.write_text(trinv.netlist_path().read_text().replace("wsn=4", "wsn=3"))
    return path


def test_committed_stage_and_rows_write_to_reports():
    chosen = cli.candidate(options())
    assert chosen.committed and chosen.reports == Path("reports") and chosen.options() == ""
    assert chosen.stage == trinv.netlist_path()


def test_probe_writes_to_build(tmp_path):
    stage, rows = probe_netlist(tmp_path), tmp_path / "rows.json"
    chosen = cli.candidate(options(stage, rows))
    assert not chosen.committed and chosen.reports == Path("build") / "reports"
    assert chosen.options() == f" --stage {stage} --rows {rows}"


def test_missing_stage_is_refused_by_name(tmp_path, capsys):
    absent = tmp_path / "nokit_stage.spice"
    with pytest.raises(trinv.StageError, match=f"stage netlist {absent} does not exist"):
        cli.candidate(options(absent, tmp_path / "rows.json"))
    assert cli.main(["study", "--sample", "--stage", str(absent)]) == 1
    assert f"stage netlist {absent} does not exist" in capsys.readouterr().err


def test_probe_stage_needs_its_own_rows(tmp_path):
    with pytest.raises(loops.LoopError, match="needs a row table of its own"):
        cli.candidate(options(probe_netlist(tmp_path)))


def table_for(stage):
    return {"corner": "tt_025C_1v80", "stage": loops.stage_entry(stage),
            "steps_a_period": loops.STEPS_A_PERIOD, "reltol": loops.RELTOL,
            "loops": loops.read_table(loops.table_path("tt_025C_1v80"))["loops"]}


def test_row_table_of_another_netlist_is_refused_by_name(tmp_path):
    stage, rows = probe_netlist(tmp_path), tmp_path / "rows.json"
    loops.write_table(table_for(stage), rows)
    assert loops.stage_table(rows, stage)["stage"]["sha256"] == trinv.netlist_digest(stage)
    with pytest.raises(loops.LoopError, match=f"{rows}: the row table was calibrated for the "
                                              f"stage netlist {stage}"):
        loops.stage_table(rows, trinv.netlist_path())
    with pytest.raises(loops.LoopError, match="calibrated for the stage netlist "
                                              "cells/alto_loop__trinv_1.spice"):
        loops.stage_table(loops.table_path("tt_025C_1v80"), stage)


def test_row_table_without_a_digest_is_refused(tmp_path):
    rows = tmp_path / "rows.json"
    data = table_for(trinv.netlist_path())
    del data["stage"]
    loops.write_table(data, rows)
    with pytest.raises(loops.LoopError, match="names no stage netlist digest"):
        loops.stage_table(rows)


@pytest.mark.parametrize("key, value", [("steps_a_period", 2 * loops.STEPS_A_PERIOD),
                                        ("reltol", 10 * loops.RELTOL), ("reltol", None)])
def test_row_table_of_other_run_settings_is_refused(tmp_path, key, value):
    rows = tmp_path / "rows.json"
    data = {**table_for(trinv.netlist_path()), "steps_a_period": loops.STEPS_A_PERIOD,
            "reltol": loops.RELTOL}
    loops.write_table(data, rows)
    assert loops.stage_table(rows)["reltol"] == loops.RELTOL
    loops.write_table({**data, key: value}, rows)
    with pytest.raises(loops.LoopError, match="calibrate again"):
        loops.stage_table(rows)


# ----------------------------------------------------------------------------
# Calibration of a probe, with a stand-in for the runs
# ----------------------------------------------------------------------------

@pytest.fixture
def stand_in_calibration(monkeypatch):
    committed = loops.read_table(loops.table_path("tt_025C_1v80"))["loops"]
    calls = []

    def calibrate(names, corner, settings, stage_path=None):
        calls.append((tuple(names), stage_path))
        return {name: committed[name] for name in names}

    def run_rows(table, corner, settings, stage_path=None):
        return {name: {row: loops.RowMeasure(values["period"], values["rate"],
                                             values["stage_rise"], values["stage_fall"], 0.0)
                       for row, values in entry["rows"].items()}
                for name, entry in table.items()}

    monkeypatch.setattr(loops, "calibrate", calibrate)
    monkeypatch.setattr(loops, "run_rows", run_rows)
    return committed, calls


def calibrate_probe(stage, rows, *names):
    return cli.main(["loops", "--calibrate", "--stage", str(stage), "--rows", str(rows),
                     "--loops", *names])


def test_probe_calibration_writes_its_own_table(tmp_path, stand_in_calibration):
    committed, calls = stand_in_calibration
    stage, rows = probe_netlist(tmp_path), tmp_path / "rows.json"
    before = loops.table_path("tt_025C_1v80").read_text()
    assert calibrate_probe(stage, rows, "inv_1") == 0
    assert calls == [(("inv_1",), stage)]
    written = loops.stage_table(rows, stage)
    assert written["stage"]["sha256"] == trinv.netlist_digest(stage)
    assert f"--stage {stage} --rows {rows}" in written["generator"]
    assert list(written["loops"]) == ["inv_1"]
    assert loops.table_path("tt_025C_1v80").read_text() == before

    # a second loop of the same netlist is merged
    assert calibrate_probe(stage, rows, "nor2_2") == 0
    assert list(loops.stage_table(rows, stage)["loops"]) == ["inv_1", "nor2_2"]


def test_probe_calibration_drops_loops_of_another_netlist(tmp_path, stand_in_calibration):
    stage, rows = probe_netlist(tmp_path), tmp_path / "rows.json"
    assert calibrate_probe(stage, rows, "inv_1") == 0
    other = tmp_path / "other_stage.spice"
    other.write_text(stage.read_text().replace("wsn=3", "wsn=2"))
    assert calibrate_probe(other, rows, "nor2_2") == 0
    assert list(loops.stage_table(rows, other)["loops"]) == ["nor2_2"]


def test_probe_calibration_refuses_a_garbled_table_before_any_run(tmp_path,
                                                                  stand_in_calibration, capsys):
    _, calls = stand_in_calibration
    stage, rows = probe_netlist(tmp_path), tmp_path / "rows.json"
    rows.write_text("{ not json")
    assert calibrate_probe(stage, rows, "inv_1") == 1
    assert calls == [] and rows.read_text() == "{ not json"
    assert "cannot read the row table" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Chips and the estimator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", ["chips", "estimate", "all"])
def test_chip_count_of_zero_refused(step, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.parser().parse_args([step, "--count", "0"])
    assert stop.value.code == 2
    assert "--count: 0 is below 1" in capsys.readouterr().err


@pytest.mark.parametrize("step", ["chips", "all"])
@pytest.mark.parametrize("value", ["-1", "seven"])
def test_chip_seed_refused(step, value, capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args([step, "--seed", value])
    assert "--seed" in capsys.readouterr().err


def test_all_runs_the_proof_by_default():
    args = cli.parser().parse_args(["all"])
    assert (args.seed, args.count, args.scheduler) == (1000, 50, None)


def test_session_benchmark_needs_a_label(capsys):
    assert cli.main(["benchmark"]) == 1
    assert "the session benchmark needs --label" in capsys.readouterr().err


def test_scheduler_address_is_refused_when_empty(capsys):
    assert cli.main(["estimate", "--scheduler", " ", "--seed", "900"]) == 1
    assert "scheduler address ' ' is not an address" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["-0.5", "60.1", "ten"])
def test_chip_apart_refused(value, capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["chips", "--apart", value])
    assert "--apart" in capsys.readouterr().err


def test_estimate_refuses_a_missing_chip_file(tmp_path, capsys):
    missing = tmp_path / "nochip.json"
    assert cli.main(["estimate", "--chips", str(missing), "--runs", str(tmp_path)]) == 1
    assert f"chip file {missing} does not exist" in capsys.readouterr().err


def test_estimate_refuses_a_chip_of_an_unknown_loop(tmp_path, capsys):
    path = tmp_path / "chip.json"
    path.write_text('{"name": "chip1", "seed": 1, "globals_mv": {"n": 0, "p": 0}, '
                    '"shifts_mv": {"nokit_inv": {}}}')
    assert cli.main(["estimate", "--chips", str(path), "--runs", str(tmp_path)]) == 1
    assert "no loop kind 'nokit_inv'" in capsys.readouterr().err


def test_chips_writes_seeded_files(tmp_path, capsys):
    assert cli.main(["chips", "--seed", "1000", "--count", "2", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["chip1000.json", "chip1001.json"]
    assert "alto-loop chips --seed 1000 --count 2" in (tmp_path / "chip1000.json").read_text()


def test_all_records_the_command_it_was_given(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "run_all", lambda args: seen.append(cli.command_line(args)) or 0)
    assert cli.main(["all", "--count", "2", "--seed", "1010"]) == 0
    assert seen == ["alto-loop all --count 2 --seed 1010"]


def test_characterize_defaults_to_the_six_loop_cells():
    args = cli.parser().parse_args(["characterize"])
    assert [name.split("__")[1] for name in args.cells] == ["inv_1", "nand2_1", "nor2_2",
                                                              "a21oi_1", "mux2i_1", "clkinv_4"]
    assert (args.carry, args.stage) == (None, None)
    assert cli.parser().parse_args(["characterize", "--stage"]).stage == []


def test_characterize_refuses_a_missing_carry_library(tmp_path, capsys):
    missing = tmp_path / "nokit.lib"
    assert cli.main(["characterize", "--carry", str(missing), "--runs", str(tmp_path)]) == 1
    assert f"{missing}: no library to carry cells from" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_characterize_refuses_an_unknown_stage_pair(tmp_path, capsys):
    assert cli.main(["characterize", "--stage", "pg", "nokit", "--runs", str(tmp_path)]) == 1
    assert "no stage corner nokit; the corners are pg, nc_pg, pd, nc_pd, h" in \
        capsys.readouterr().err
    assert not any(tmp_path.iterdir())
