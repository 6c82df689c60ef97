#!/usr/bin/python3
# The machine slots: no more runs at once than slots, first-ranked runs ahead of the others, and the
# rest in the order they asked. Runs in its own slot folder, so it can run beside a sign-off run.
import os
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import machine  # noqa: E402

failures = []


def check(what, got, want):
    if got != want:
        failures.append(f"{what} is {got!r}, expected {want!r}")


with tempfile.TemporaryDirectory() as scratch:
    machine.FOLDER = Path(scratch)
    machine.QUEUE = machine.FOLDER / "queue"
    machine.URGENT = machine.FOLDER / "urgent"
    os.environ["MICA_SIMULATION_SLOTS"] = "3"
    guard = threading.Lock()
    running, peak, order = [0], [0], []

    def job(index, first):
        time.sleep(0.1 * index)
        with machine.slot(first=first):
            with guard:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
                order.append(index)
            time.sleep(2.0)
            with guard:
                running[0] -= 1

    # jobs 0 to 7 ask first, one every 0.1 s; 8 to 11 ask later with the first rank, while 0 to 2 still
    # hold the three slots
    threads = [threading.Thread(target=job, args=(index, index >= 8)) for index in range(12)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    check("most runs at once", peak[0], 3)
    check("order of the runs", order, [0, 1, 2, 8, 9, 10, 11, 3, 4, 5, 6, 7])
    check("tickets left", sorted(machine.QUEUE.iterdir()), [])

    # a ticket of a process that has gone does not hold the queue
    (machine.QUEUE / f"0-{0:020d}-999999999-1").touch()
    started = time.time()
    with machine.slot():
        pass
    check("a dead ticket is passed within a second", time.time() - started < 1, True)

for failure in failures:
    print(f"FAIL {failure}")
print(f"slot_queue_test: {'failed' if failures else 'passed'}")
sys.exit(1 if failures else 0)
