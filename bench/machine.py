import contextlib
import fcntl
import os
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/slots"


def slot_count():
    return max(1, int(os.environ.get("MICA_SIMULATION_SLOTS", len(os.sched_getaffinity(0)))))


# MACHINE SLOTS
# signoff counts a command bench as one core, but the loop, model and vco benches run several
# simulations at once. Every simulation that a bench script starts therefore holds one lock file of
# build/slots, one per core, so that the benches that run side by side start no more simulations than
# the machine has cores. One deck took 79 CPU-s with sixteen other simulations running on eight cores,
# against 60 s alone. The lock goes with the process, so a killed bench frees its slot.
@contextlib.contextmanager
def slot():
    FOLDER.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in range(count):
            handle = open(FOLDER / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.25)
