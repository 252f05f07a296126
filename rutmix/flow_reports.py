"""Route violations and worst slacks from the final reports of the stock OpenROAD flow."""
import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Agreement between the per-corner report (4 decimals) and the finish metrics
SLACK_TOLERANCE_NS = 1e-3

# OpenSTA reports an unconstrained check as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class ReportError(ValueError):
    """A flow report is missing, unreadable or does not say what we need."""


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def read_metrics(path):
    """The metrics that one ORFS stage wrote as a JSON object."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a JSON object")
    return metrics


def metric_number(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is not a finite number: {value!r}")
    return value


def metric_count(metrics, key, path):
    value = metric_number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: metric {key} is not a count: {value!r}")
    return int(value)


def count_route_violations(path):
    """Violations in the detailed router's DRC report (-output_drc).

    Each violation starts with a line 'violation type: NAME' and carries
    indented lines (srcs, bbox, comment). An empty report means a clean route.
    Any other line fails, so that a changed format is not read as zero.
    """
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not line[len("violation type:"):].strip():
                raise ReportError(f"{path}:{number}: violation without a type")
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
    return count


def read_corner_slacks(path, corners=CORNERS):
    """Worst slack in ns of each check at each corner, from lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in corners or words[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        corner, check, text = words
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) > UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: no finite slack, the check is unconstrained: {text!r}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """The least slack of one check over the corners."""
    values = [slacks[corner, check] for corner in corners]
    if not values:
        raise ReportError("no corners to take the worst slack of")
    return min(values)


def stage_paths(work, design="trim_search", platform="ihp-sg13g2", variant="base"):
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    return {
        "route_metrics": logs / "5_2_route.json",
        "finish_metrics": logs / "6_report.json",
        "route_drc": reports / "5_route_drc.rpt",
        "corner_slack": reports / "6_corner_slack.rpt",
    }


def flow_figures(work, corners=CORNERS, **names):
    """Figures of one finished flow run in the work folder `work`.

    route_violations counts the detailed router's DRC violations, which its
    report and its metric must agree on, and the nets that break an antenna
    rule. The slacks are the worst over the corners of the per-corner report,
    which must agree with the finish stage's worst slack.
    """
    paths = stage_paths(work, **names)

    # route
    route = read_metrics(paths["route_metrics"])
    drc_errors = metric_count(route, "detailedroute__route__drc_errors", paths["route_metrics"])
    antenna_nets = metric_count(route, "detailedroute__antenna__violating__nets", paths["route_metrics"])
    reported = count_route_violations(paths["route_drc"])
    if reported != drc_errors:
        raise ReportError(
            f"{paths['route_drc']} lists {reported} violations where the route metric says {drc_errors}"
        )

    # timing
    finish = read_metrics(paths["finish_metrics"])
    slacks = read_corner_slacks(paths["corner_slack"], corners)
    figures = {
        "route_violations": drc_errors + antenna_nets,
        "route_drc_errors": drc_errors,
        "route_antenna_nets": antenna_nets,
    }
    for check in CHECKS:
        worst = worst_slack(slacks, check, corners)
        key = f"finish__timing__{check}__ws"
        metric = metric_number(finish, key, paths["finish_metrics"])
        if abs(metric - worst) > SLACK_TOLERANCE_NS:
            raise ReportError(
                f"{paths['corner_slack']}: worst {check} slack {worst} ns disagrees with {key} = {metric}"
            )
        figures[f"{check}_slack_ns"] = worst
        for corner in corners:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return figures
