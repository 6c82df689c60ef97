#!/usr/bin/python3
# Writes the README's CI table from the run folder of a whole signoff run.
# usage: doc/ci_table.py RUN_FOLDER COMMIT CPU_MINUTES WALL_MINUTES
# Runs that a bench script starts leave their CPU seconds beside the deck (bench/machine.py). signoff
# runs the plain decks (biasstart, vcostart) itself, and for those the time from the deck's last write
# to its log's last write stands in, which holds while a single-threaded run has a core of its own.
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- ci:begin -->", "<!-- ci:end -->"


def runs(folder):
    for deck in folder.rglob("*.sp"):
        cpu, log = deck.with_suffix(".cpu"), deck.with_suffix(".log")
        if cpu.exists():
            yield deck, float(cpu.read_text().split()[0]), True
        elif log.exists():
            yield deck, max(log.stat().st_mtime - deck.stat().st_mtime, 0.0), False


# The flow bench runs OpenROAD and no ngspice, and prints its own CPU time into the bench's log.
FLOW_LINE = re.compile(r"^flow: ([0-9.]+) min wall, ([0-9.]+) CPU-min", re.M)


def flow_runs(folder):
    for log in folder.rglob("command.log"):
        for match in FLOW_LINE.finditer(log.read_text(errors="replace")):
            yield log, float(match.group(2)) * 60


def group(deck, folder):
    parts = deck.relative_to(folder).parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"fault {parts[1]}", ""
    if "spec" in parts:
        at = parts.index("spec")
        if len(parts) > at + 2:
            return parts[at + 1], parts[at + 2]
    return "/".join(parts[:2]), ""


def main():
    folder, commit, cpu, wall = Path(sys.argv[1]), sys.argv[2], sys.argv[3], sys.argv[4]
    minutes = defaultdict(float)
    count = defaultdict(int)
    measured = defaultdict(set)
    corners = defaultdict(set)
    for deck, seconds, timed in runs(folder):
        bench, corner = group(deck, folder)
        minutes[bench] += seconds / 60
        count[bench] += 1
        measured[bench].add("CPU" if timed else "wall")
        if corner:
            corners[bench].add(re.sub(r"_temp_.*$", "", re.sub(r"_sample_\d+$", " samples", corner)))
    for log, seconds in flow_runs(folder):
        bench, _ = group(log, folder)
        minutes[bench] += seconds / 60
        count[bench] += 1
        measured[bench].add("CPU")
    if not minutes:
        sys.exit(f"no ngspice runs under {folder}")
    lines = [BEGIN,
             f"Whole CI on a clean clone of commit {commit} with HOME empty, 8 cores: {wall} min wall, "
             f"{cpu} CPU-min (user plus system of `time bash .ci/run`). The minutes of each bench are the CPU "
             "time of its ngspice runs where a bench script started them (of the OpenROAD flow for bench flow), "
             "and the wall time of each run where "
             "signoff ran a plain deck itself (biasstart, vcostart). Written by `doc/ci_table.py`.",
             "",
             "| Bench | Corners | Runs | Minutes | Measured as |",
             "|---|---|---|---|---|"]
    for bench in sorted(minutes, key=lambda name: -minutes[name]):
        kind = " and ".join(sorted(measured[bench]))
        lines.append(f"| {bench} | {', '.join(sorted(corners[bench])) or 'none'} | {count[bench]} | "
                     f"{minutes[bench]:.1f} | {kind} |")
    lines.append(END)
    readme = ROOT / "README.md"
    text = readme.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    readme.write_text(text[:start] + "\n".join(lines) + text[stop:])


if __name__ == "__main__":
    main()
