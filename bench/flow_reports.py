import math
import re
from pathlib import Path

DESIGN = "sky130hd/mica_lock_logic/base"
CORNERS = ("slow", "slow_cold", "fast")


class ReportError(Exception):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line with {what}")
    return int(found[-1])


# DETAILED ROUTE
# The router prints its count after every pass, and the last one stands for the routed block.
def route_drc(log_text):
    return last_count(log_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "the router's number of violations")


# The antenna check after routing writes its counts to the log, and its report file only when it
# finds a violation.
def antenna(log_text):
    nets = last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "the antenna check's net violations")
    pins = last_count(log_text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$",
                      "the antenna check's pin violations")
    return nets, pins


# CORNER SLACK
# Written at the end of the final report by flow/corner_slack.tcl. A slack of 1e30 or more is the
# timer's mark for a corner without a constrained path.
def corner_slack(report_text):
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    if not lines or lines[0] != "time unit ns":
        raise ReportError("the corner slack report does not start with 'time unit ns'")
    slack = {}
    for line in lines[1:]:
        match = re.fullmatch(r"corner (\S+) (setup|hold) (\S+)", line)
        if not match:
            raise ReportError(f"unparsed line in the corner slack report: {line!r}")
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"slack {text!r} of {corner} {check} is no number") from None
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ReportError(f"{corner} {check} has no constrained path (slack {text})")
        if (corner, check) in slack:
            raise ReportError(f"{corner} {check} is given twice")
        slack[corner, check] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise ReportError(f"the corner slack report has no {check} slack at {corner}")
    return slack


# CELLS AND AREA
# report_cell_usage of the final report, in the flow's log of that step.
def cell_usage(log_text):
    start = log_text.rfind("Cell type report:")
    if start < 0:
        raise ReportError("no cell type report")
    usage = {}
    for line in log_text[start:].splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*", line)
        if not match:
            break
        usage[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    for needed in ("Tap cell", "Total"):
        if needed not in usage:
            raise ReportError(f"the cell type report has no {needed!r} line")
    return usage


def figures(work):
    """The figures of one flow run in the flow's WORK_HOME, as (name, value) pairs."""
    work = Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN

    def read(path):
        try:
            return path.read_text()
        except OSError as error:
            raise ReportError(f"{path}: {error.strerror}") from None

    route_log = read(logs / "5_2_route.log")
    drc = route_drc(route_log)
    nets, pins = antenna(route_log)
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    usage = cell_usage(read(logs / "6_report.log"))

    # Fill and tap cells are physical only, so the logic's cells and area leave them out.
    logic = [(name, count, area) for name, (count, area) in usage.items()
             if name not in ("Fill cell", "Tap cell", "Total")]
    result = [
        ("route_violations", drc + nets + pins),
        ("route_drc_violations", drc),
        ("antenna_violations", nets + pins),
    ]
    for check in ("setup", "hold"):
        result.append((f"{check}_slack_ns", min(slack[corner, check] for corner in CORNERS)))
        for corner in CORNERS:
            result.append((f"{check}_slack_{corner}_ns", slack[corner, check]))
    result.append(("cells", sum(count for _, count, _ in logic)))
    result.append(("cell_area_um2", round(sum(area for _, _, area in logic), 2)))
    return result
