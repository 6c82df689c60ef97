#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from machine import slot_count

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
DETECTORS = {"blocking": [], "plain": ["--plain-detector"]}
KEYS = ("lock_us", "mean_us", "locked", "runs", "in_reset", "after_reset", "held", "lost", "all_in_reset",
        "all_after_reset", "all_held", "all_lost", "peak_error_ns")
NEVER = 1e9


class ComparisonError(Exception):
    pass


def parse(text, source):
    cases = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        words = line.split()
        if len(words) != 2 + 2 * len(KEYS) or tuple(words[2::2]) != KEYS:
            raise ComparisonError(f"{source}: cannot read '{line}'")
        try:
            values = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
        except ValueError:
            raise ComparisonError(f"{source}: cannot read '{line}'") from None
        if words[1] in cases:
            raise ComparisonError(f"{source}: case {words[1]} printed twice")
        cases[words[1]] = values
    if not cases:
        raise ComparisonError(f"{source}: no case lines")
    return cases


def run(model, parameters, detector, folder):
    corner = re.sub(r"^detector_|\.par$", "", parameters.name)
    log = folder / f"{corner}.{detector}.txt"
    result = subprocess.run([str(model), str(parameters), "--detector-cases", *DETECTORS[detector]],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ComparisonError(f"{log}: mica_model exited with {result.returncode}")
    return corner, detector, parse(result.stdout, log)


# TABLE

def time_text(case):
    if case["lock_us"] >= NEVER:
        return f"no lock ({case['locked']:.0f} of {case['runs']:.0f})"
    return f"{case['lock_us']:.3f}"


def table(corner, blocking, plain):
    lines = [f"{corner}", "",
             "| Case | Runs | Blocking lock (us) | Plain lock (us) | Plain / blocking | Blocking edges in reset, "
             "behind the block, held, lost | Plain edges in reset, lost | Peak error blocking, plain (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for name, a in blocking.items():
        b = plain[name]
        if a["lock_us"] < NEVER and b["lock_us"] < NEVER:
            ratio = f"{b['lock_us'] / a['lock_us']:.3f}"
        else:
            ratio = "none"
            misses += [f"{corner} {name} {detector}" for detector, case in (("blocking", a), ("plain", b))
                       if case["lock_us"] >= NEVER]
        lines.append(
            f"| {name} | {a['runs']:.0f} | {time_text(a)} | {time_text(b)} | {ratio} | "
            f"{a['all_in_reset']:.0f}, {a['all_after_reset']:.0f}, {a['all_held']:.0f}, {a['all_lost']:.0f} | "
            f"{b['all_in_reset']:.0f}, {b['all_lost']:.0f} | {a['peak_error_ns']:.3f}, {b['peak_error_ns']:.3f} |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=ROOT / "build/bin/mica_model", type=Path)
    parser.add_argument("--out", default=ROOT / "build/detector_comparison", type=Path)
    parser.add_argument("parameters", nargs="*", type=Path,
                        default=[ROOT / f"tests/cases/detector_{corner}.par" for corner in CORNERS])
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    for path in [options.model, *options.parameters]:
        if not path.is_file():
            print(f"detector_comparison: no file {path}", file=sys.stderr)
            return 2

    jobs = [(path, detector) for path in options.parameters for detector in DETECTORS]
    try:
        with ThreadPoolExecutor(max_workers=slot_count()) as pool:
            results = list(pool.map(lambda job: run(options.model, job[0], job[1], options.out), jobs))
        found = {}
        for corner, detector, cases in results:
            found.setdefault(corner, {})[detector] = cases
        report, misses = [], []
        for corner, both in found.items():
            if set(both["blocking"]) != set(both["plain"]):
                raise ComparisonError(f"{corner}: the two detectors printed different cases")
            lines, missed = table(corner, both["blocking"], both["plain"])
            report += lines + [""]
            misses += missed
    except ComparisonError as error:
        print(f"detector_comparison: {error}", file=sys.stderr)
        return 1

    report.append(f"Cases without lock within the run: {len(misses)}")
    report += [f"- {miss}" for miss in misses]
    text = "\n".join(report) + "\n"
    (options.out / "comparison.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
