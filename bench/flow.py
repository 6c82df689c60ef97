import contextlib
import os
import subprocess
import sys
import time
from pathlib import Path

from flow_reports import ReportError, figures
from machine import ROOT, slot, slot_count

WORK = ROOT / "build/flow"

# OpenROAD runs two threads, so the flow holds two of the machine's simulation slots.
threads = min(2, slot_count())
log = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow.log"
log.parent.mkdir(parents=True, exist_ok=True)

with contextlib.ExitStack() as slots:
    for _ in range(threads):
        slots.enter_context(slot())
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["nice", "-n", "10", "sh", "flow/run.sh"], cwd=ROOT, stdout=out,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, FLOW_THREADS=str(threads)))
        _, code, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start

status = os.waitstatus_to_exitcode(code)
print(f"flow: {wall / 60:.1f} min wall, {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-min, "
      f"{threads} threads, log in {log}", file=sys.stderr)
if status != 0:
    print(f"flow: flow/run.sh ended with {status}; the end of its log:", file=sys.stderr)
    print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
    sys.exit(1)

try:
    result = figures(WORK)
except ReportError as error:
    print(f"flow: {error}", file=sys.stderr)
    sys.exit(1)
for name, value in result:
    print(f"{name} = {value}")
