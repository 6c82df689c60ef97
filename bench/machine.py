import contextlib
import fcntl
import os
import re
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


# EXTRACTED CELLS
# Magic's netlist of a drawn cell is flat, so the schematic's inner net xpfd.xref.x is xpfd.xref_x
# there. Every deck is renamed to match before it runs, and an .ic on a net that the netlist lacks
# fails the run, because ngspice ignores it with no more than a warning.
INSTANCES = {"pfd": "xpfd", "cp": "xcp"}
MISSING_NET = re.compile(r"IC on non-existent node", re.I)


def flat_names(text):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        return text
    cells = Path(netlist).read_text(errors="replace")
    for cell, instance in INSTANCES.items():
        found = re.search(rf"^\* {cell}, extracted by (?:Magic|the project)\n(.*?)^\.ends", cells, re.M | re.S)
        if found:
            # Inner nodes of the kit's device models (xcp.x80.x0.rb) keep their dots.
            nets = set(found.group(1).split())
            text = re.sub(rf"\b{instance}\.(\w+(?:\.\w+)+)",
                          lambda match: rename(match, instance, nets), text)
    return text


def rename(match, instance, nets):
    flat = match.group(1).replace(".", "_")
    return f"{instance}.{flat}" if flat in nets else match.group(0)


def ngspice(deck, log, errors=None, urgent=False):
    """Runs a deck in its own folder. Returns the exit status and the CPU seconds."""
    text = deck.read_text()
    renamed = flat_names(text)
    if renamed != text:
        deck.write_text(renamed)
    command = ["ngspice", "-b", deck.name] if urgent else ["nice", "-n", "10", "ngspice", "-b", deck.name]
    with no_slot() if urgent else slot(), open(log, "w") as out, open(errors or os.devnull, "w") as err:
        process = subprocess.Popen(command, cwd=deck.parent, stdout=out, stderr=err if errors else subprocess.STDOUT)
        _, code, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    # beside the deck for the README's CI table (doc/ci_table.py)
    deck.with_suffix(".cpu").write_text(f"{seconds:.3f}\n")
    status = os.waitstatus_to_exitcode(code)
    output = Path(log).read_text(errors="replace") + (Path(errors).read_text(errors="replace") if errors else "")
    if MISSING_NET.search(output):
        with open(log, "a") as out:
            out.write("error: an .ic names a net that the netlist does not hold\n")
        status = status or 1
    return status, seconds
