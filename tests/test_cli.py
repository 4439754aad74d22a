# ----------------------------------------------------------------------------
# test_cli.py: command-line refusals
# ----------------------------------------------------------------------------

import pytest

from altoloop import cli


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
