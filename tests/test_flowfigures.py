# ============================================================================
# test_flowfigures.py  -  flow figures from written corner and router reports
# ============================================================================

import pytest

from herpipe import flowfigures as figures

ROUTER_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Metal Spacing
\tsrcs: net:_023_ net:_067_
\tbbox = (72.5800, 58.7000) - (72.7350, 58.9550) on Layer Metal2
"""


def write_corner(path, setup, hold, ff_hold, cells=185):
    path.write_text(f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
                    f"ff_hold_ns = {ff_hold}\ncells = {cells}\n")
    return path


def write_router(folder, last, entries):
    log = folder / "5_2_route.log"
    report = folder / "5_route_drc.rpt"
    log.write_text(ROUTER_LOG.format(last=last))
    report.write_text(VIOLATION * entries)
    return log, report


# ============================================================================
# corner files
# ============================================================================

def test_corner_figures_read_back(tmp_path):
    corner = figures.read_corner(write_corner(tmp_path / "slow.txt", 27.657, 0.3206, -0.0412))
    assert corner == {"setup_slack_ns": 27.657, "hold_slack_ns": 0.3206,
                      "ff_hold_ns": -0.0412, "cells": 185}


def test_corner_without_a_figure_fails(tmp_path):
    path = tmp_path / "fast.txt"
    path.write_text("setup_slack_ns = 27.9\nhold_slack_ns = 0.1\ncells = 185\n")
    with pytest.raises(ValueError, match="ff_hold_ns"):
        figures.read_corner(path)


def test_garbled_corner_line_fails(tmp_path):
    path = write_corner(tmp_path / "fast.txt", 27.9, 0.1, -0.02)
    path.write_text(path.read_text() + "hold_slack_ns = INF\n")
    with pytest.raises(ValueError, match="unreadable"):
        figures.read_corner(path)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(OSError):
        figures.read_corner(tmp_path / "slow.txt")


# ============================================================================
# router reports
# ============================================================================

def test_clean_route_counts_zero(tmp_path):
    assert figures.route_violations(*write_router(tmp_path, last=0, entries=0)) == 0


def test_violations_left_are_counted(tmp_path):
    assert figures.route_violations(*write_router(tmp_path, last=3, entries=3)) == 3


def test_report_and_log_disagreeing_fails(tmp_path):
    with pytest.raises(ValueError, match="last count 0"):
        figures.route_violations(*write_router(tmp_path, last=0, entries=2))


def test_missing_route_report_fails(tmp_path):
    log, report = write_router(tmp_path, last=0, entries=0)
    report.unlink()
    with pytest.raises(OSError):
        figures.route_violations(log, report)


def test_unfinished_router_fails(tmp_path):
    log, report = write_router(tmp_path, last=0, entries=0)
    log.write_text(log.read_text().replace("Complete detail routing", "Start"))
    with pytest.raises(ValueError, match="did not finish"):
        figures.route_violations(log, report)


def test_report_in_another_format_fails(tmp_path):
    log, report = write_router(tmp_path, last=0, entries=0)
    report.write_text('{"violations": [1]}\n')
    with pytest.raises(ValueError, match="no violation entries"):
        figures.route_violations(log, report)


# ============================================================================
# worst over the corners
# ============================================================================

SLOW = {"setup_slack_ns": 27.657, "hold_slack_ns": 0.3206, "ff_hold_ns": -0.0412, "cells": 185}
FAST = {"setup_slack_ns": 27.947, "hold_slack_ns": 0.1068, "ff_hold_ns": -0.0192, "cells": 185}


def test_worst_slack_of_either_corner():
    result = figures.combine(SLOW, FAST, 0)
    assert result["setup_slack_ns"] == 27.657
    assert result["hold_slack_ns"] == 0.1068
    swapped = figures.combine(FAST, SLOW, 0)
    assert swapped["setup_slack_ns"] == 27.657
    assert swapped["hold_slack_ns"] == 0.1068


def test_flip_flop_hold_comes_from_the_fast_corner():
    assert figures.combine(SLOW, FAST, 0)["ff_hold_fast_ns"] == -0.0192


def test_corners_counting_other_cells_fail():
    with pytest.raises(ValueError, match="cells"):
        figures.combine(SLOW, dict(FAST, cells=184), 0)


def test_printed_figures(tmp_path, capsys):
    log, report = write_router(tmp_path, last=0, entries=0)
    slow = write_corner(tmp_path / "slow.txt", 27.657, 0.3206, -0.0412)
    fast = write_corner(tmp_path / "fast.txt", 27.947, 0.1068, -0.0192)
    assert figures.main(["--slow", str(slow), "--fast", str(fast),
                         "--route-log", str(log), "--route-report", str(report)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 27.6570", "hold_slack_ns = 0.1068", "route_violations = 0",
        "ff_hold_fast_ns = -0.0192", "cells = 185"]


def test_missing_input_exits_non_zero(tmp_path):
    log, report = write_router(tmp_path, last=0, entries=0)
    slow = write_corner(tmp_path / "slow.txt", 27.657, 0.3206, -0.0412)
    assert figures.main(["--slow", str(slow), "--fast", str(tmp_path / "fast.txt"),
                         "--route-log", str(log), "--route-report", str(report)]) == 1
