# ----------------------------------------------------------------------------
# test_flow_report.py   flow report reader on written excerpts
# ----------------------------------------------------------------------------

import shutil

import pytest

from hensd import MeasurementError
from hensd import flow_report


def work_folder(tmp_path, case, **replaced):
    """A flow folder holding the reports of one case, some swapped for others."""
    reports = tmp_path / "reports" / "sky130hd" / "test_controller" / "base"
    reports.mkdir(parents=True)
    for report in case.iterdir():
        shutil.copy(report, reports / report.name)
    for name, source in replaced.items():
        shutil.copy(source, reports / name)
    return tmp_path


def test_known_answer(tmp_path, cases):
    figures = flow_report.figures(work_folder(tmp_path, cases / "flow" / "known"))

    assert figures["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.2)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 1
    assert figures["slew_violations"] == 2
    assert figures["cap_violations"] == 1
    assert figures["violations"] == 7


@pytest.mark.parametrize("case, setup_corner, hold_corner", [
    ("slow_first", "slow", "fast"),
    ("fast_first", "fast", "slow"),
])
def test_worse_corner_in_either_order(tmp_path, cases, case, setup_corner, hold_corner):
    figures = flow_report.figures(work_folder(tmp_path, cases / "flow" / case))

    assert figures["setup_slack_ns"] == pytest.approx(3.0)
    assert figures["hold_slack_ns"] == pytest.approx(-0.1)
    assert figures[f"setup_slack_{setup_corner}_ns"] == pytest.approx(3.0)
    assert figures[f"hold_slack_{hold_corner}_ns"] == pytest.approx(-0.1)
    assert figures["violations"] == 0


@pytest.mark.parametrize("report, message", [
    ("corners_no_fast.rpt",    "no slack for corner fast"),
    ("corners_nan.rpt",        "no timed path"),
    ("corners_untimed.rpt",    "no timed path"),
    ("corners_no_antenna.rpt", "no antenna count"),
    ("corners_twice.rpt",      "corner slow twice"),
    ("corners_cut.rpt",        ":2: unread line"),
])
def test_garbled_corner_report_fails(tmp_path, cases, report, message):
    work = work_folder(tmp_path, cases / "flow" / "known",
                       **{"6_corners.rpt": cases / "flow" / "garbled" / report})
    with pytest.raises(MeasurementError, match=message):
        flow_report.figures(work)


@pytest.mark.parametrize("name, report, message", [
    ("5_route_drc.rpt", "drc_unread.rpt",     ":3: unread line"),
    ("6_finish.rpt",    "finish_no_hold.rpt", "no hold violations"),
    ("6_finish.rpt",    "finish_word.rpt",    "not a count: 'one'"),
])
def test_garbled_count_fails(tmp_path, cases, name, report, message):
    work = work_folder(tmp_path, cases / "flow" / "known",
                       **{name: cases / "flow" / "garbled" / report})
    with pytest.raises(MeasurementError, match=message):
        flow_report.figures(work)


@pytest.mark.parametrize("missing", ["6_corners.rpt", "5_route_drc.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, cases, missing, capsys):
    work = work_folder(tmp_path, cases / "flow" / "known")
    (work / "reports" / "sky130hd" / "test_controller" / "base" / missing).unlink()

    with pytest.raises(FileNotFoundError):
        flow_report.figures(work)
    assert flow_report.main([str(work)]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_printed_figures(tmp_path, cases, capsys):
    assert flow_report.main([str(work_folder(tmp_path, cases / "flow" / "known"))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 12.5000" in out
    assert "hold_slack_ns = 0.2000" in out
    assert "violations = 7" in out
