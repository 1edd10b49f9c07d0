import pytest

from uglis import histories
from uglis.histories import HistoryError


def results(check, edge, clock, data, closed, opened):
    common = {"check": check, "edge": edge, "clock": clock, "data": data, "reference": 0.3}
    return [{**common, "history": "closed", "pushout": closed}, {**common, "history": "open", "pushout": opened}]


def test_the_points_hold_the_check_points_and_the_sample_once():
    listed = histories.points()
    assert len(listed) == len(set(listed)) == 9 + 25 - 5
    assert set(histories.CHECK_POINTS) <= set(listed)


@pytest.mark.parametrize("closed, opened, worse", [(-0.3439, -0.3463, "closed"), (-0.3463, -0.3439, "open")],
                         ids=["closed worse", "open worse"])
def test_the_worse_history_is_the_larger_requirement(closed, opened, worse):
    (row,) = histories.spread(results("hold", "fall", 1.4, 1.4, closed, opened))
    assert row["worse"] == worse
    assert row["spread"] == pytest.approx(0.0024)


@pytest.mark.parametrize("difference, worse", [(0.00029, None), (0.00031, "closed")], ids=["inside", "just past"])
def test_a_difference_within_the_resolution_names_neither(difference, worse):
    (row,) = histories.spread(results("setup", "rise", 0.01, 0.01, 0.07 + difference, 0.07))
    assert row["worse"] == worse


def test_a_point_without_every_history_is_refused():
    with pytest.raises(HistoryError, match="open"):
        histories.spread(results("setup", "rise", 0.01, 0.01, 0.07, 0.07)[:1])


def test_the_report_sums_each_table():
    rows = []
    for check, edge in histories.TABLES:
        rows += histories.spread(results(check, edge, 1.4, 1.4, 0.1024, 0.1))
        rows += histories.spread(results(check, edge, 0.01, 0.01, 0.1, 0.1011))
    text = histories.report(rows)
    assert "hold_fall 1.4 1.4 102.40 100.00 +2.40 closed check" in text
    assert "hold_fall 2 1 1 0 +2.40 -1.10" in text.splitlines()


def test_a_report_without_a_table_is_refused():
    with pytest.raises(HistoryError, match="setup rise"):
        histories.report(histories.spread(results("hold", "fall", 1.4, 1.4, 0.1, 0.1)))


@pytest.mark.parametrize("words, message", [(["--workers", "0"], "whole number"), (["--corner", ""], "list of names")])
def test_a_bad_setting_of_the_history_report_is_one_line(capsys, words, message):
    from uglis import cli

    arguments = ["histories", "--corner", "tt_025C_1v80"] + words
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_the_history_report_names_a_missing_netlist_before_any_run(capsys, tmp_path):
    from uglis import cli

    assert cli.main(["--build", str(tmp_path), "histories", "--corner", "tt_025C_1v80"]) == 2
    (line,) = capsys.readouterr().err.splitlines()
    assert "sky130_fd_sc_hd__dfxtp_2.spice" in line and not (tmp_path / "runs").exists()
