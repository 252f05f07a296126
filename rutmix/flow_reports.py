"""Route violations, worst slacks and power from the final reports of the stock OpenROAD flow."""
import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Agreement between the per-corner report (4 decimals) and the finish metrics
SLACK_TOLERANCE_NS = 1e-3

# OpenSTA reports an unconstrained check as a slack of about 1e30
UNCONSTRAINED_NS = 1e6

# report_power prints three significant figures, so the Total column can differ
# from the sum of internal, switching and leakage power by a part in a few hundred
POWER_SUM_TOLERANCE = 0.01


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


def report_section(path, title):
    """Lines of one section of an ORFS report, from its banner title to the next banner."""
    lines = read_text(path).splitlines()
    starts = [
        index for index in range(1, len(lines))
        if lines[index].strip() == title and lines[index - 1].startswith("=====")
    ]
    if not starts:
        raise ReportError(f"{path}: no section {title!r}")
    if len(starts) > 1:
        raise ReportError(f"{path}: section {title!r} given twice")
    first = starts[0] + 1
    if first >= len(lines) or not lines[first].startswith("-----"):
        raise ReportError(f"{path}: section {title!r} has no rule under its title")
    section = []
    for number in range(first + 1, len(lines)):
        if lines[number].startswith("====="):
            break
        section.append((number + 1, lines[number]))
    return section


def power_total(path, number, line):
    """Total power in W from a report_power line 'Total INTERNAL SWITCHING LEAKAGE TOTAL PERCENT'."""
    words = line.split()
    if len(words) != 6 or words[0] != "Total" or words[5] != "100.0%":
        raise ReportError(f"{path}:{number}: unexpected Total line {line.strip()!r}")
    try:
        internal, switching, leakage, total = (float(word) for word in words[1:5])
    except ValueError:
        raise ReportError(f"{path}:{number}: power is not a number: {line.strip()!r}") from None
    parts = (internal, switching, leakage)
    if not all(math.isfinite(value) and value >= 0 for value in parts) or not (math.isfinite(total) and total > 0):
        raise ReportError(f"{path}:{number}: no positive finite power: {line.strip()!r}")
    if abs(sum(parts) - total) > POWER_SUM_TOLERANCE * total:
        raise ReportError(f"{path}:{number}: total {total:g} W is not the sum of its parts: {line.strip()!r}")
    return total


def read_corner_power(path, corners=CORNERS, title="finish report_power"):
    """Total power in W of each corner, from the report_power section of the finish report.

    The section holds a block per corner, opened by 'Corner: NAME', with a
    header in watts and one Total line.
    """
    totals = {}
    corner = None
    watts = False
    for number, line in report_section(path, title):
        words = line.split()
        if line.startswith("Corner:"):
            if len(words) != 2 or words[1] not in corners:
                raise ReportError(f"{path}:{number}: unexpected corner {line.strip()!r}")
            if corner is not None and corner not in totals:
                raise ReportError(f"{path}: no Total line for corner {corner}")
            corner = words[1]
            if corner in totals:
                raise ReportError(f"{path}:{number}: corner {corner} given twice")
            watts = False
        elif corner is None:
            if line.strip():
                raise ReportError(f"{path}:{number}: power line before any corner: {line.strip()!r}")
        elif "Power (" in line:
            watts = line.split("Power (", 1)[1].startswith("Watts)")
        elif words and words[0] == "Total":
            if corner in totals:
                raise ReportError(f"{path}:{number}: second Total line for corner {corner}")
            if not watts:
                raise ReportError(f"{path}:{number}: corner {corner} does not give its power in watts")
            totals[corner] = power_total(path, number, line)
    missing = [corner for corner in corners if corner not in totals]
    if missing:
        raise ReportError(f"{path}: no total power for corner {', '.join(missing)}")
    return totals


def worst_power_mw(path, corners=CORNERS):
    """The largest total power over the corners, in mW."""
    totals = read_corner_power(path, corners)
    return 1e3 * max(totals[corner] for corner in corners)


def stage_paths(work, design="trim_search", platform="ihp-sg13g2", variant="base"):
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    return {
        "route_metrics": logs / "5_2_route.json",
        "finish_metrics": logs / "6_report.json",
        "route_drc": reports / "5_route_drc.rpt",
        "corner_slack": reports / "6_corner_slack.rpt",
        "finish_report": reports / "6_finish.rpt",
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
