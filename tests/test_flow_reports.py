import json
import shutil
from pathlib import Path

import pytest

from rutmix.flow_reports import (
    ReportError,
    count_route_violations,
    flow_figures,
    read_corner_power,
    read_corner_slacks,
    stage_paths,
    worst_power_mw,
    worst_slack,
)

# The case files:
#   flow_run/            a run of flow/trim_search.sh on two cores, its route and finish
#                        metrics cut down to the route and timing keys by hand
#   route_drc_five.rpt   the router's DRC report after one iteration of detailed_route on
#                        that run's 5_1_grt.odb: five Metal2 spacing violations
#   corner_slack_*.rpt   per-corner reports written for these tests, the slow corner worst
#                        in setup and the fast in hold, and the other way round
#   finish_power.rpt     a final report written for these tests, its power section giving
#                        0.25 mW at the slow corner and 0.125 mW at the fast
CASES = Path(__file__).parent / "cases"
RUN = CASES / "flow_run"


def copy_run(tmp_path):
    work = tmp_path / "run"
    shutil.copytree(RUN, work)
    return work, stage_paths(work)


def edit_metrics(path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_clean_run_figures():
    figures = flow_figures(RUN)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.7202)
    assert figures["hold_slack_ns"] == pytest.approx(0.1013)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.8873)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3503)


def test_router_report_with_five_violations():
    assert count_route_violations(CASES / "route_drc_five.rpt") == 5


def test_route_violations_add_drc_and_antenna(tmp_path):
    work, paths = copy_run(tmp_path)
    shutil.copy(CASES / "route_drc_five.rpt", paths["route_drc"])
    edit_metrics(
        paths["route_metrics"],
        **{"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 2},
    )
    figures = flow_figures(work)
    assert figures["route_violations"] == 7
    assert figures["route_drc_errors"] == 5


@pytest.mark.parametrize(
    "case, setup, hold",
    [
        ("corner_slack_slow_setup_fast_hold.rpt", 2.5, -0.05),
        ("corner_slack_fast_setup_slow_hold.rpt", 1.25, 0.02),
    ],
)
def test_worst_slack_in_both_orders(case, setup, hold):
    slacks = read_corner_slacks(CASES / case)
    assert worst_slack(slacks, "setup") == pytest.approx(setup)
    assert worst_slack(slacks, "hold") == pytest.approx(hold)


@pytest.mark.parametrize(
    "case, setup, hold",
    [
        ("corner_slack_slow_setup_fast_hold.rpt", 2.5, -0.05),
        ("corner_slack_fast_setup_slow_hold.rpt", 1.25, 0.02),
    ],
)
def test_figures_take_the_worse_corner(tmp_path, case, setup, hold):
    work, paths = copy_run(tmp_path)
    shutil.copy(CASES / case, paths["corner_slack"])
    edit_metrics(paths["finish_metrics"], finish__timing__setup__ws=setup, finish__timing__hold__ws=hold)
    figures = flow_figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(setup)
    assert figures["hold_slack_ns"] == pytest.approx(hold)


@pytest.mark.parametrize("report", ["route_metrics", "finish_metrics", "route_drc", "corner_slack"])
def test_missing_report_fails(tmp_path, report):
    work, paths = copy_run(tmp_path)
    paths[report].unlink()
    with pytest.raises(ReportError):
        flow_figures(work)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_figures(tmp_path / "no_run")


@pytest.mark.parametrize(
    "text",
    [
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\n",
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\nfast hold n/a\n",
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\nfast hold nan\n",
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\nfast hold 1e+30\n",
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\nfast hold 0.1013\nfast hold 0.2\n",
        "slow setup 3.7202\nslow hold 0.3503\nfast setup 3.8873\nfast hold 0.1013 ns\n",
        "slow setup 3.7202\nslow hold 0.3503\nnokit setup 3.8873\nfast hold 0.1013\n",
        "",
    ],
)
def test_garbled_corner_report_fails(tmp_path, text):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    with pytest.raises(ReportError):
        read_corner_slacks(path)


@pytest.mark.parametrize(
    "text",
    [
        "violation type: Short\n\tsrcs: net:a net:b\nTotal violations: 1\n",
        "\tsrcs: net:a\nviolation type: Short\n",
        "violation type:\n\tsrcs: net:a\n",
    ],
)
def test_garbled_route_report_fails(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    with pytest.raises(ReportError):
        count_route_violations(path)


def test_route_report_disagreeing_with_metric_fails(tmp_path):
    work, paths = copy_run(tmp_path)
    shutil.copy(CASES / "route_drc_five.rpt", paths["route_drc"])
    with pytest.raises(ReportError):
        flow_figures(work)


@pytest.mark.parametrize(
    "report, changes",
    [
        ("route_metrics", {"detailedroute__route__drc_errors": None}),
        ("route_metrics", {"detailedroute__route__drc_errors": "0"}),
        ("route_metrics", {"detailedroute__antenna__violating__nets": -1}),
        ("finish_metrics", {"finish__timing__setup__ws": None}),
        ("finish_metrics", {"finish__timing__hold__ws": 2.5}),
        ("finish_metrics", {"finish__timing__setup__ws": -3.7202}),
    ],
)
def test_bad_metric_fails(tmp_path, report, changes):
    work, paths = copy_run(tmp_path)
    edit_metrics(paths[report], **changes)
    with pytest.raises(ReportError):
        flow_figures(work)


def test_metrics_that_are_not_json_fail(tmp_path):
    work, paths = copy_run(tmp_path)
    paths["finish_metrics"].write_text('{"finish__timing__setup__ws": 3.72')
    with pytest.raises(ReportError):
        flow_figures(work)


def power_case(tmp_path, edit=lambda text: text):
    path = tmp_path / "6_finish.rpt"
    path.write_text(edit((CASES / "finish_power.rpt").read_text()))
    return path


def swap_corners(text):
    return text.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow").replace(
        "Corner: other", "Corner: fast"
    )


def test_corner_power():
    totals = read_corner_power(CASES / "finish_power.rpt")
    assert totals["slow"] == pytest.approx(2.50e-4)
    assert totals["fast"] == pytest.approx(1.25e-4)


@pytest.mark.parametrize("edit, slow, fast", [(lambda text: text, 2.50e-4, 1.25e-4), (swap_corners, 1.25e-4, 2.50e-4)])
def test_worst_power_in_both_orders(tmp_path, edit, slow, fast):
    path = power_case(tmp_path, edit)
    totals = read_corner_power(path)
    assert (totals["slow"], totals["fast"]) == (pytest.approx(slow), pytest.approx(fast))
    assert worst_power_mw(path) == pytest.approx(0.25)


def test_missing_power_corner_fails(tmp_path):
    path = power_case(tmp_path, lambda text: text[: text.index("Corner: fast\nGroup")])
    with pytest.raises(ReportError, match="no total power for corner fast"):
        read_corner_power(path)


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_corner_power(tmp_path / "6_finish.rpt")


SLOW_TOTAL = "Total                  1.95e-04   5.50e-05   2.00e-07   2.50e-04 100.0%"


@pytest.mark.parametrize(
    "old, new",
    [
        ("Corner: fast\nGroup", "Group"),
        ("Corner: fast\nGroup", "Corner: nokit\nGroup"),
        ("Corner: fast\nGroup", "Corner: slow\nGroup"),
        ("finish report_power", "finish report_design_area"),
        (SLOW_TOTAL, ""),
        (SLOW_TOTAL, SLOW_TOTAL.replace("2.50e-04", "n/a")),
        (SLOW_TOTAL, SLOW_TOTAL.replace("2.50e-04", "nan")),
        (SLOW_TOTAL, SLOW_TOTAL.replace(" 100.0%", "")),
        (SLOW_TOTAL, SLOW_TOTAL.replace("1.95e-04", "2.50e-04").replace("2.50e-04 100", "1.95e-04 100")),
        (SLOW_TOTAL, SLOW_TOTAL + "\n" + SLOW_TOTAL),
        ("Power (Watts)\n-", "Power (mW)\n-"),
    ],
)
def test_garbled_power_report_fails(tmp_path, old, new):
    path = power_case(tmp_path, lambda text: text.replace(old, new, 1))
    assert path.read_text() != (CASES / "finish_power.rpt").read_text()
    with pytest.raises(ReportError):
        read_corner_power(path)
