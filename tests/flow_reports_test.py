#!/usr/bin/python3
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from flow_reports import DESIGN, ReportError, corner_slack, figures  # noqa: E402

CASES = ROOT / "tests/cases/flow"
failures = []


def check(what, got, want):
    if got != want:
        failures.append(f"{what} is {got!r}, expected {want!r}")


def refused(what, body):
    try:
        body()
    except ReportError:
        return
    failures.append(f"{what} was read without an error")


# The case files are excerpts of a flow run, with the violation counts and one slack changed so
# that no figure is a zero, and the last count is neither the first nor the smallest.
def work_folder(base, route=None, slack=None, report=None):
    logs = base / "logs" / DESIGN
    reports = base / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    texts = {logs / "5_2_route.log": route, reports / "6_corner_slack.rpt": slack, logs / "6_report.log": report}
    for path, text in texts.items():
        if text is None:
            shutil.copy(CASES / path.name, path)
        elif text is not False:
            path.write_text(text)
    return base


with tempfile.TemporaryDirectory() as temporary:
    temporary = Path(temporary)

    # KNOWN ANSWER
    got = dict(figures(work_folder(temporary / "known")))
    check("route_drc_violations", got.get("route_drc_violations"), 3)
    check("antenna_violations", got.get("antenna_violations"), 3)
    check("route_violations", got.get("route_violations"), 6)
    check("setup_slack_ns", got.get("setup_slack_ns"), -0.3125)
    check("setup_slack_slow_ns", got.get("setup_slack_slow_ns"), 2.805)
    check("setup_slack_fast_ns", got.get("setup_slack_fast_ns"), 3.6445)
    check("hold_slack_ns", got.get("hold_slack_ns"), 0.094)
    check("hold_slack_slow_cold_ns", got.get("hold_slack_slow_cold_ns"), 0.1282)
    check("cells", got.get("cells"), 1990)
    check("cell_area_um2", got.get("cell_area_um2"), 21305.43)

    # WORST IN BOTH ORDERS
    slack_text = (CASES / "6_corner_slack.rpt").read_text().splitlines()
    reversed_text = "\n".join(slack_text[:1] + slack_text[:0:-1]) + "\n"
    got = dict(figures(work_folder(temporary / "reversed", slack=reversed_text)))
    check("setup_slack_ns, lines reversed", got.get("setup_slack_ns"), -0.3125)
    check("hold_slack_ns, lines reversed", got.get("hold_slack_ns"), 0.094)

    # MISSING AND GARBLED
    good = "\n".join(slack_text) + "\n"
    for name, text in [
        ("a slack report in ps", good.replace("time unit ns", "time unit ps")),
        ("a slack report without fast hold", good.replace("corner fast hold 0.0940\n", "")),
        ("a slack of nan", good.replace("3.6445", "nan")),
        ("an unconstrained corner", good.replace("0.2230", "1e+30")),
        ("a cut line", good.replace("corner slow_cold setup -0.3125", "corner slow_cold setup")),
        ("a corner given twice", good + "corner slow setup 9.0000\n"),
        ("an empty slack report", ""),
    ]:
        refused(name, lambda text=text: corner_slack(text))

    route_text = (CASES / "5_2_route.log").read_text()
    for index, (name, arguments) in enumerate([
        ("a route log without the router's count", {"route": route_text.replace("DRT-0199", "DRT-0000")}),
        ("a route log without the antenna check", {"route": route_text.replace("ANT-0001", "ANT-0000")}),
        ("a report log without the cell type report", {"report": "Report metrics stage 6, finish...\n"}),
        ("a missing route log", {"route": False}),
        ("a missing slack report", {"slack": False}),
    ]):
        refused(name, lambda folder=temporary / f"garbled{index}", arguments=arguments:
                figures(work_folder(folder, **arguments)))

for failure in failures:
    print(f"flow_reports_test: {failure}")
if failures:
    sys.exit(1)
print("flow_reports_test: passed")
