# ----------------------------------------------------------------------------
# test_cli.py: command-line refusals
# ----------------------------------------------------------------------------

import pytest

from altoloop import cli, study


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
