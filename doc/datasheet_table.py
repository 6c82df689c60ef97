#!/usr/bin/python3
# Writes the datasheet's results table by corner from the values.csv of a whole signoff run.
# usage: doc/datasheet_table.py VALUES.csv COMMIT
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- datasheet:begin -->", "<!-- datasheet:end -->"
CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]

# Each row of the table: the locked or project row, its label, and where its figure comes from. "both"
# means a transistor bench with the drawn detector and pump simulated as their extractions.
ROWS = [
    ("range_low", "Lowest frequency covered", "schematic"),
    ("range_high", "Highest frequency covered", "schematic"),
    ("band_overlap", "Overlap of adjacent bands", "schematic"),
    ("vco_swing_slow", "Oscillator swing at the slow corner", "schematic"),
    ("phase_sign", "Wrong-sign phases within ±350 deg", "both"),
    ("frequency_sign", "Wrong-sign divided clocks, 125 to 500 MHz", "both"),
    ("reference_spur", "Reference spur", "both"),
    ("static_phase_error", "Static phase error, no mismatch", "both"),
    ("static_phase_error_mismatch", "Static phase error over 16 mismatch samples", "both"),
    ("bandwidth", "Bandwidth at 3.90 / 4.00 / 4.10 GHz", "model"),
    ("phase_margin", "Phase margin at 3.90 / 4.00 / 4.10 GHz", "model"),
    ("lock_time", "Lock time from vctrl 0 V / VDD at 4.00 GHz", "model"),
    ("lock_time_stretch", "Lock time, stretch", "model"),
    ("jitter", "Integrated jitter, 10 kHz to 100 MHz, estimate", "model"),
    ("jitter_stretch", "Integrated jitter, stretch", "model"),
    ("power", "Power in lock, judged at tt", "both"),
    ("lock_settled", "Settling run reaches and holds lock", "both"),
    ("lock_count", "Ten cycles: count errors", "both"),
    ("lock_sign", "Ten cycles: wrong-sign cycles", "both"),
    ("lock_corrections", "Ten cycles: cycles judged", "both"),
    ("model_agreement", "Model against the settling run", "both"),
    ("loop_slope_agreement", "Ten-cycle charge slope against the model's", "both"),
    ("bias_start_from_enable", "Bias start from enable at -40 / 125 C", "schematic"),
    ("vco_start_from_enable", "Oscillator start from enable at -40 / 125 C", "schematic"),
    ("edge_region_sign", "Missing-edge region: wrong sign", "both"),
    ("edge_region_reset", "Missing-edge region: stuck points", "both"),
    ("pfd_start_reset", "Detector start states: late resets", "both"),
    ("pfd_close_states", "Detector start states through the close", "both"),
    ("pfd_release_edge", "Detector release edges", "both"),
    ("pfd_start_states", "Detector start states without the clear", "both"),
    ("logic_bench", "Logic bench failures", "logic"),
    ("logic_cases", "Logic bench cases", "logic"),
    ("flow_routing", "Logic routing violations", "flow"),
    ("flow_setup", "Logic setup slack, slow corners", "flow"),
    ("flow_hold", "Logic hold slack, fast corner", "flow"),
]
FROM = {"schematic": "schematic", "both": "schematic, pfd and cp extracted",
        "model": "model on blocks measured with pfd and cp extracted", "logic": "logic with the model",
        "flow": "routed logic, extracted"}


def number(value):
    return f"{float(value):.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def inside(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main():
    values, commit = Path(sys.argv[1]), sys.argv[2]
    limits = tomllib.loads((ROOT / "signoff/mica_lock.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/mica_lock.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"] + own.get("spec", [])}
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.startswith("mica_lock:spec:")}
    found = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = [f"Figures from `signoff run signoff/mica_lock.toml` on commit {commit}, read from its values.csv "
             "by `doc/datasheet_table.py`, which writes this table. Where a row holds several values at a corner "
             "they are given in the order the bench printed them, or as a range over more than three.",
             "",
             "| Row | Limit | " + " | ".join(CORNERS) + " | From | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, label, origin in ROWS:
        row = rows.get(name)
        if row is None:
            raise SystemExit(f"datasheet_table: no row {name} in the configuration")
        cells = []
        every = []
        for corner in CORNERS:
            got = found.get(name, {}).get(corner, [])
            every += got
            if not got:
                cells.append("")
            elif len(got) <= 3:
                cells.append(" / ".join(number(value) for value in got))
            else:
                cells.append(f"{number(min(got))} to {number(max(got))}")
        if not every:
            status = "not measured"
        elif all(inside(row, value) for value in every):
            status = "met"
        else:
            status = "pending, not met" if name in pending else "not met"
        if row.get("stretch"):
            status += " (stretch, gates nothing)"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {FROM[origin]} | {status} |")
    page = ROOT / "doc/datasheet.md"
    text = page.read_text()
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    page.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
