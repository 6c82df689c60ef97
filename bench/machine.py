import contextlib
import fcntl
import os
import subprocess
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


# URGENT RUNS
# The loop bench's band search, fit and settling run follow one another and set the length of the
# whole sign-off run, and in one CI run they waited 8 minutes for slots. They take no slot, and every
# other simulation runs at a lower priority, so that they get a core as soon as they start.
@contextlib.contextmanager
def no_slot():
    yield


def ngspice(deck, log, errors=None, urgent=False):
    """Runs a deck in its own folder. Returns the exit status and the CPU seconds."""
    command = ["ngspice", "-b", deck.name] if urgent else ["nice", "-n", "10", "ngspice", "-b", deck.name]
    with no_slot() if urgent else slot(), open(log, "w") as out, open(errors or os.devnull, "w") as err:
        process = subprocess.Popen(command, cwd=deck.parent, stdout=out, stderr=err if errors else subprocess.STDOUT)
        _, code, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    # beside the deck for the README's CI table (doc/ci_table.py)
    deck.with_suffix(".cpu").write_text(f"{seconds:.3f}\n")
    return os.waitstatus_to_exitcode(code), seconds
