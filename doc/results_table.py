#!/usr/bin/python3
# Writes the README's results table from a signoff report, the locked limits and the pending list.
# usage: doc/results_table.py REPORT.json COMMIT [NOTE...]
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
NOTE = " ".join(sys.argv[3:]) if len(sys.argv) > 3 else ""


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f">= {row['min']}{unit}"
    return f"<= {row['max']}{unit}"


def source(bench, measured, drawn):
    # drawn: the cells of the bench that the models configuration simulates as their extraction
    if not measured:
        return "none yet"
    if bench == "flow":
        return "routed logic, extracted"
    if bench == "logic":
        return "logic with the model"
    extracted = f", {' and '.join(drawn)} extracted" if drawn else ""
    if bench == "model":
        return "model" + (f" on blocks measured with {' and '.join(drawn)} extracted" if drawn else "")
    return "schematic" + extracted


def main():
    report = json.loads(Path(sys.argv[1]).read_text())
    commit = sys.argv[2]
    limits = tomllib.loads((ROOT / "signoff/mica_lock.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/mica_lock.toml").read_text())
    limits["spec"] += own.get("spec", [])
    laid_out = {cell["name"] for cell in own.get("cell", []) if cell.get("layout")}
    cells = {bench["name"]: bench.get("cell", []) for bench in own.get("bench", [])}
    pending = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("mica_lock:spec:"):
            pending[key.split(":")[2]] = reason.strip()
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])

    lines = [
        f"Figures from `signoff run signoff/mica_lock.toml` on commit {commit}. " + NOTE,
        "",
        "| Row | Limit | Figure | Worst value, corner | From | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in limits["spec"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        item = items.get(name)
        text = item["text"] if item else "not run"
        if item is None and row.get("stretch"):
            for note in notes:
                if note.startswith(f"stretch row {name},"):
                    text = note
        match = re.search(r"([-+0-9.eE]+)(?: [a-zA-Z%]+)? \((?:at least|at most)[^)]*\) at (\S+(?: temp=\S+)?)", text)
        worst = f"{match.group(1)} at {match.group(2).rstrip(';')}" if match else "none"
        if item and item["status"] == "pass":
            status = "met"
        elif name in pending:
            status = f"pending: {pending[name]}"
        elif item is None and row.get("stretch"):
            status = ("met" if ", met" in text else "missed") if match else "not measured"
        else:
            status = f"{item['status'] if item else 'not run'}: {text}"
        if row.get("stretch"):
            status = "stretch (gates nothing), " + status
        lines.append(f"| {name} | {limit_text(row)} | {row['figure']} | {worst} | {source(bench, bool(match), [c for c in cells.get(bench, []) if c in laid_out])} | {status} |")

    readme = (ROOT / "README.md").read_text()
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    (ROOT / "README.md").write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
