import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/slots"
CACHE = ROOT / "build/decks"


def slot_count():
    return max(1, int(os.environ.get("MICA_SIMULATION_SLOTS", len(os.sched_getaffinity(0)))))


# MACHINE SLOTS
# signoff counts a command bench as one core, but the loop, model and vco benches run several
# simulations at once. Every simulation that a bench script starts therefore holds one lock file of
# build/slots, one per core, so that the benches that run side by side start no more simulations than
# the machine has cores. One deck took 79 CPU-s with sixteen other simulations running on eight cores,
# against 60 s alone. The lock goes with the process, so a killed bench frees its slot.
@contextlib.contextmanager
def slot(urgent=False, first=False):
    FOLDER.mkdir(parents=True, exist_ok=True)
    if urgent:
        URGENT.mkdir(parents=True, exist_ok=True)
        marker = URGENT / f"{os.getpid()}-{threading.get_ident()}"
        marker.touch()
        try:
            yield
        finally:
            marker.unlink(missing_ok=True)
        return
    QUEUE.mkdir(parents=True, exist_ok=True)
    ticket = QUEUE / f"{0 if first else 1}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            place = queue_place(ticket)
            handle = free_slot(slot_count() - urgent_running()) if place == 0 else None
            if handle:
                break
            time.sleep(0.1 if place < 2 else 0.5)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# THE QUEUE
# Runs take the free slots in the order they asked for them, the loop bench's runs ahead of the rest.
# When every waiting run polled for a slot, the one that took a freed slot was chosen by chance: in one
# CI run the loop bench's ten-cycle runs, which follow one another, waited up to 24 minutes for each
# deck while the benches of many short decks kept the slots, and the loop's ff corner ended the rows
# 8 minutes after every other bench. A waiting run holds a ticket named by its rank and the time it
# asked, and only the first live ticket tries for a slot. The first two tickets look every 0.1 s and
# the rest every 0.5 s, because a hundred waiting runs that each read the queue ten times a second
# took a tenth of a core for each bench process.
QUEUE = FOLDER / "queue"


def queue_place(ticket):
    """The number of live tickets ahead of this one. Only the first ticket is checked for its process."""
    while True:
        names = sorted(os.listdir(QUEUE))
        if not names or names[0] == ticket.name:
            return 0
        try:
            os.kill(int(names[0].split("-")[2]), 0)
        except (ProcessLookupError, ValueError, IndexError):
            (QUEUE / names[0]).unlink(missing_ok=True)
            continue
        except PermissionError:
            pass
        return names.index(ticket.name) if ticket.name in names else 0


def free_slot(count):
    for index in range(count):
        handle = open(FOLDER / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


# URGENT RUNS
# The loop bench's band search, fit and settling run follow one another and set the length of the
# whole sign-off run, and in one CI run they waited 8 minutes for slots. They start at once, at normal
# priority, and while they run the other simulations, which run at a lower priority, take that many
# fewer slots. With the urgent runs outside the count, three settling runs beside eight slotted runs
# kept eleven simulations on eight cores for the first 40 minutes of a CI run, and eight copies of one
# deck side by side made 20 % more decks an hour than twelve. When they took a slot like the rest, the
# first settled oscillator run waited up to 5 minutes for one.
URGENT = FOLDER / "urgent"


def urgent_running():
    count = 0
    for marker in URGENT.glob("*-*") if URGENT.is_dir() else ():
        try:
            os.kill(int(marker.name.split("-")[0]), 0)
            count += 1
        except (ProcessLookupError, ValueError):
            marker.unlink(missing_ok=True)
        except PermissionError:
            count += 1
    return count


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


# SHARED DECKS
# The loop, model and oscillator benches run some decks that are the same at a corner (the settled
# oscillator, the oscillator's band runs, the detector timing and the lock detector window), and a
# fault's rerun of a bench runs many of its decks as the rows did. The first run of a deck keeps its
# output under build/decks, keyed by the deck's text with every project file that it includes written
# out in full, and a bench that runs the same deck later, or waits while it runs, takes that output.
# Kit files are keyed by their path. A deck that reads a file in any other way, or writes anything other
# than its log and the files named by its write and wrdata commands, is never shared.
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)
WRITTEN = re.compile(r"^\s*(?:write|wrdata)\s+(\S+)", re.I | re.M)
UNSHARED = re.compile(r">\s*\S|<|^\s*(?:wrs2p|rawfile|hardcopy|gnuplot|shell|load|source|codemodel)\b|"
                      r"^\s*\.(?:lib|inc\b|incl\b|model\s+\S+\s+\S+\s*\(?\s*file)|file\s*=", re.I | re.M)


def expanded(path, folder, seen):
    kit = os.environ.get("PDK_ROOT")
    resolved = path.resolve()
    if (kit and str(resolved).startswith(str(Path(kit).resolve()) + os.sep)) or resolved in seen:
        return [f"@include {resolved}"]
    seen.add(resolved)
    lines = []
    for line in resolved.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            inner = Path(match.group(1))
            lines += expanded(inner if inner.is_absolute() else resolved.parent / inner, folder, seen)
        elif not line.lstrip().startswith("*"):
            lines.append(line.replace(str(folder), "@"))
    return lines


def deck_key(deck, text):
    folder = deck.parent.resolve()
    lines = []
    for line in text.splitlines()[1:]:
        match = INCLUDE.match(line)
        if match:
            inner = Path(match.group(1))
            lines += expanded(inner if inner.is_absolute() else folder / inner, folder, set())
        else:
            lines.append(line.replace(str(folder), "@"))
    lines = written_by_place(reachable([line for line in lines if line.strip()]))
    binary = shutil.which("ngspice") or "ngspice"
    context = [KEY_FORM, binary, str(os.stat(binary).st_mtime_ns) if os.path.exists(binary) else ""]
    # the start-up file is keyed by its text, not by the folder that holds it, which is the run's own;
    context += [f"{name}={value}" for name, value in sorted(os.environ.items())
                if "SPICE" in name and name != "SPICE_USERINIT_DIR"]
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init and (Path(init) / ".spiceinit").is_file():
        # its source path names the project's folder, which under a fault is a copy
        context.append((Path(init) / ".spiceinit").read_text(errors="replace").replace(str(ROOT), "@root"))
    return hashlib.sha256("\n".join(context + lines).encode()).hexdigest()


# The key leaves out every subcircuit that the deck does not instantiate, directly or through another
# subcircuit, so that a deck keeps its key when a cell it does not use changes: a bench's cells file
# holds every cell of the bench, and a planted filter fault need not rerun the oscillator's decks.
# Every line outside a subcircuit stays in the key, and so does every subcircuit that is reached; blank
# lines do not.
# A file that a deck writes is keyed by its place among the written files, not by its name, so that two
# benches that name the same run's output differently share it.
KEY_FORM = "deck key 2: reached subcircuits, written files by place"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def instance_of(line):
    """The subcircuit that an instance line names: the last word before its parameters."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names[-1].lower() if names else None


def reachable(lines):
    logical = []
    for line in lines:
        if line.lstrip().startswith("+") and logical:
            logical[-1][1].append(line)
            logical[-1][0] += " " + line.lstrip()[1:]
        else:
            logical.append([line, [line]])
    top, blocks, uses = [], [], {}
    depth, current = 0, None
    for joined, raw in logical:
        opening = SUBCKT.match(joined)
        if opening and depth == 0:
            current = [opening.group(1).lower(), list(raw)]
            blocks.append(current)
            depth = 1
            continue
        if current is not None:
            current[1] += raw
            if opening:
                depth += 1
            elif ENDS.match(joined):
                depth -= 1
                if depth == 0:
                    current = None
                    continue
            name = instance_of(joined)
            if name:
                uses.setdefault(blocks[-1][0], set()).add(name)
            continue
        top += raw
        name = instance_of(joined)
        if name:
            uses.setdefault(None, set()).add(name)
    reached, waiting = set(), list(uses.get(None, ()))
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += uses.get(name, ())
    kept = [line for name, block in blocks if name in reached for line in block]
    return top + kept


def written_by_place(lines):
    place = {}
    result = []
    for line in lines:
        match = WRITTEN.match(line)
        if match:
            name = match.group(1)
            place.setdefault(name, f"@written{len(place)}")
            line = line[:match.start(1)] + place[name] + line[match.end(1):]
        result.append(line)
    return result


def shared_outputs(text):
    if UNSHARED.search(text):
        return None
    names = WRITTEN.findall(text)
    if any("/" in name or name.startswith("$") for name in names):
        return None
    return names


# An urgent run never waits for another bench's run of its deck, which may be queued behind every
# slotted run: in one CI run the loop bench's band search waited up to 13 minutes that way for the model
# bench's settled oscillator. It takes the output only if it is there, and runs the deck itself if not.
@contextlib.contextmanager
def shared(deck, text, urgent=False):
    """Yields the cache entry of the deck, or None if it is not shared, holding the entry's lock."""
    outputs = shared_outputs(text)
    if outputs is None:
        yield None, None
        return
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / deck_key(deck, text)
    with open(entry.with_suffix(".lock"), "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | (fcntl.LOCK_NB if urgent else 0))
        except BlockingIOError:
            yield None, None
            return
        try:
            yield entry, outputs
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def reuse(entry, outputs, deck, log, errors):
    if entry is None or not (entry / "status").is_file():
        return False
    for place, name in enumerate(outputs):
        shutil.copyfile(entry / "files" / str(place), deck.parent / name)
    shutil.copyfile(entry / "log", log)
    if errors:
        shutil.copyfile(entry / "errors", errors)
    deck.with_suffix(".cpu").write_text(f"0.000 shared with {(entry / 'deck').read_text().strip()}\n")
    return True


def keep(entry, outputs, deck, log, errors):
    if entry is None or any(not (deck.parent / name).is_file() for name in outputs):
        return
    staging = entry.with_suffix(".part")
    shutil.rmtree(staging, ignore_errors=True)
    (staging / "files").mkdir(parents=True)
    for place, name in enumerate(outputs):
        shutil.copyfile(deck.parent / name, staging / "files" / str(place))
    shutil.copyfile(log, staging / "log")
    if errors:
        shutil.copyfile(errors, staging / "errors")
    else:
        (staging / "errors").write_text("")
    (staging / "deck").write_text(f"{deck}\n")
    (staging / "status").write_text("0\n")
    shutil.rmtree(entry, ignore_errors=True)
    staging.rename(entry)


def ngspice(deck, log, errors=None, urgent=False, first=False):
    """Runs a deck in its own folder, or takes the output of the same deck run before. Returns the exit
    status and the CPU seconds."""
    text = deck.read_text()
    renamed = flat_names(text)
    if renamed != text:
        deck.write_text(renamed)
        text = renamed
    with shared(deck, text, urgent) as (entry, outputs):
        if reuse(entry, outputs, deck, log, errors):
            status, seconds = 0, 0.0
        else:
            status, seconds = run(deck, log, errors, urgent, first)
            if status == 0:
                keep(entry, outputs, deck, log, errors)
    output = Path(log).read_text(errors="replace") + (Path(errors).read_text(errors="replace") if errors else "")
    if MISSING_NET.search(output):
        with open(log, "a") as out:
            out.write("error: an .ic names a net that the netlist does not hold\n")
        status = status or 1
    return status, seconds


def run(deck, log, errors, urgent, first=False):
    command = ["ngspice", "-b", deck.name] if urgent else ["nice", "-n", "10", "ngspice", "-b", deck.name]
    with slot(urgent, first), open(log, "w") as out, open(errors or os.devnull, "w") as err:
        process = subprocess.Popen(command, cwd=deck.parent, stdout=out, stderr=err if errors else subprocess.STDOUT)
        _, code, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    # beside the deck for the README's CI table (doc/ci_table.py)
    deck.with_suffix(".cpu").write_text(f"{seconds:.3f}\n")
    return os.waitstatus_to_exitcode(code), seconds
