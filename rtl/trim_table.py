#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Detector-pump gain at the typical lock point (net charge per ps of phase over Icp).
DETECTOR_PUMP_GAIN = 1.25

LOOP_GAIN_TARGET = 13500.0              # g Icp Kvco, uA MHz/V
UNIT_CURRENT = 8.0                      # uA, Icp = 8 uA (12 + trim)
BASE_CODE = 12
KVCO_PER_COUNT = 64 * 62.5 / 8192 / (1.8 / 3)  # MHz/V per count at nominal supply
CODES = 16

SEQUENCER = ROOT / "rtl/mica_lock_sequencer.sv"
TESTBENCH = ROOT / "tb/logic_tb.sv"
LOGIC_BENCH = ROOT / "model/logic_bench.cpp"

FIRST_LINE = "  // Written by rtl/trim_table.py"
LAST_LINE = "  // End of the lines written by rtl/trim_table.py\n"
GAIN_LINE = re.compile(r"^(.*= *)[0-9.]+(; *// written by rtl/trim_table\.py)$", re.M)


class TableError(Exception):
    pass


# TABLE
# Gain count times (12 + trim) that puts g Icp Kvco on its target, 2073.6 / g.
def target_counts(gain):
    return LOOP_GAIN_TARGET / (gain * UNIT_CURRENT * KVCO_PER_COUNT)


# Lowest gain count of each code. The boundary between codes t and t + 1 is the geometric mean of
# their ideal counts, rounded up. The last code takes every count below that of code 14.
def floors(gain):
    counts = target_counts(gain)
    table = [math.ceil(counts / math.sqrt((BASE_CODE + t) * (BASE_CODE + t + 1))) for t in range(CODES - 1)]
    if table[0] > 255:
        raise TableError(f"code 0 needs {table[0]} counts, more than the 8-bit entry holds")
    return table + [0]


def sequencer_lines(gain):
    table = floors(gain)
    lines = [
        f"{FIRST_LINE} for g = {gain:g} (make trim-table). Do not edit.\n",
        "  // Lowest gain count (8192 cycles between VDD/3 and 2*VDD/3) of each trim code. The boundary\n",
        f"  // between codes t and t+1 is {target_counts(gain):.2f} / sqrt((12 + t) * (13 + t)), rounded up,\n",
        f"  // so that g * Icp * Kvco stays nearest {LOOP_GAIN_TARGET:,.0f} uA MHz/V.\n",
        "  function automatic logic [7:0] trim_floor(input logic [3:0] code);\n",
        "    case (code)\n",
    ]
    for code, count in enumerate(table[:-1]):
        label = f"4'd{code}:"
        lines.append(f"      {label:<8} return 8'd{count};\n")
    lines += [
        "      default: return 8'd0;\n",
        "    endcase\n",
        "  endfunction\n",
        LAST_LINE,
    ]
    return "".join(lines)


# FILES

def with_table(text, gain, path):
    start = text.find(FIRST_LINE)
    end = text.find(LAST_LINE)
    if start < 0 or end < start or text.count(FIRST_LINE) != 1:
        raise TableError(f"{path}: no single block of lines written by rtl/trim_table.py")
    return text[:start] + sequencer_lines(gain) + text[end + len(LAST_LINE):]


def with_gain(text, gain, path):
    new, found = GAIN_LINE.subn(lambda match: f"{match.group(1)}{gain:g}{match.group(2)}", text)
    if found != 1:
        raise TableError(f"{path}: {found} lines of the detector-pump gain marked as written by rtl/trim_table.py")
    return new


def outputs(gain):
    files = {}
    for path, change in ((SEQUENCER, with_table), (TESTBENCH, with_gain), (LOGIC_BENCH, with_gain)):
        try:
            text = path.read_text()
        except OSError as error:
            raise TableError(f"{path}: {error.strerror}")
        files[path] = (text, change(text, gain, path.relative_to(ROOT)))
    return files


def listing(gain):
    counts = target_counts(gain)
    rows = [f"g = {gain:g}, target {LOOP_GAIN_TARGET:,.0f} uA MHz/V, gain count x (12 + trim) = {counts:.2f}",
            "trim  lowest count  Kvco there (MHz/V)  Icp (uA)"]
    for code, count in enumerate(floors(gain)):
        kvco = f"{count * KVCO_PER_COUNT:.1f}" if count else ""
        rows.append(f"{code:>4}  {count:>12}  {kvco:>18}  {UNIT_CURRENT * (BASE_CODE + code):>8.0f}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Trim threshold table of the sequencer from the detector-pump gain.")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when a committed file differs from what the committed gain gives")
    parser.add_argument("--list", action="store_true", help="print the table and change no file")
    args = parser.parse_args()
    try:
        if args.list:
            print(listing(DETECTOR_PUMP_GAIN))
            return 0
        files = outputs(DETECTOR_PUMP_GAIN)
    except TableError as error:
        print(f"trim_table.py: {error}", file=sys.stderr)
        return 1
    stale = [path for path, (old, new) in files.items() if old != new]
    if args.check:
        for path in stale:
            print(f"trim_table.py: {path.relative_to(ROOT)} does not match g = {DETECTOR_PUMP_GAIN:g}; "
                  f"run make trim-table", file=sys.stderr)
        if not stale:
            print(f"trim table matches g = {DETECTOR_PUMP_GAIN:g}")
        return 1 if stale else 0
    for path in stale:
        path.write_text(files[path][1])
        print(f"wrote {path.relative_to(ROOT)}")
    print(listing(DETECTOR_PUMP_GAIN))
    return 0


if __name__ == "__main__":
    sys.exit(main())
