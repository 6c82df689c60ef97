#!/usr/bin/python3
"""Supply current of each block of the core in lock.

Reruns a ten-cycle deck of the loop bench with a copy of the core whose blocks each take vdd through a
0 V source of their own, and reads each source's mean current over the window of the deck's own
supply measurement, so the blocks add up to the loop bench's power row. The copy is written beside the
deck's rerun and is a bench netlist: the product's core keeps one vdd.

usage: bench/power_split.py DECK OUT    (SPICE_USERINIT_DIR as for the run that wrote DECK)
"""
import re
import subprocess
import sys
from pathlib import Path

CORE = re.compile(r"^\.include (\S*/netlist/mica_lock_core\.spice)$", re.M)
SUPPLY = re.compile(r"^meas tran ivdd avg i\(vdd\) from=(\S+) to=(\S+)$", re.M)


def split_core(text):
    """The core with a 0 V source between vdd and each block's supply pin, and the block names."""
    lines, blocks, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mica_lock_core"]:
            # a name of its own, because the bench's cells file may hold the core as well
            inside = True
            line = line.replace("mica_lock_core", "mica_lock_core_split", 1)
        elif words[:1] == [".ends"] and inside:
            inside = False
            line = ".ends mica_lock_core_split"
        elif inside and words and words[0].lower().startswith("x") and "vdd" in words[1:-1]:
            block = words[0].lower()
            blocks.append(block)
            supply = f"vdd_{block}"
            lines.append(f"Vpwr_{block} vdd {supply} 0")
            line = " ".join([words[0]] + [supply if word == "vdd" else word for word in words[1:-1]] + [words[-1]])
        lines.append(line)
    if not blocks:
        raise SystemExit("power_split: no block with a vdd pin in the core")
    return "\n".join(lines) + "\n", blocks


def main():
    deck, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    window, included = SUPPLY.search(text), CORE.search(text)
    if not window or not included:
        raise SystemExit(f"power_split: {deck} is not a ten-cycle deck of the loop bench on the core netlist")
    core, blocks = split_core(Path(included.group(1)).read_text())
    (out / "mica_lock_core_split.spice").write_text(core)
    start, stop = window.groups()
    probes = "".join(f"meas tran i_{block} avg i(v.xcore.vpwr_{block}) from={start} to={stop}\n" for block in blocks)
    text = text.replace(included.group(0), f".include {out / 'mica_lock_core_split.spice'}")
    text = re.sub(r"^wrdata .*\n", "", text, flags=re.M)
    text, instances = re.subn(r"\bmica_lock_core[ \t]*$", "mica_lock_core_split", text, flags=re.M)
    saves = " ".join(f"i(v.xcore.vpwr_{block})" for block in blocks)
    text, saved = re.subn(r"^(save .*)$", lambda match: f"{match.group(1)} {saves}", text, count=1, flags=re.M)
    if instances != 1 or saved != 1:
        raise SystemExit(f"power_split: {deck} has {instances} core instances and {saved} save lines, not one each")
    text = text.replace(window.group(0), window.group(0) + "\n" + probes.rstrip("\n"))
    run = out / f"{deck.stem}_split.sp"
    run.write_text(text)
    log = out / f"{deck.stem}_split.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=out, stdout=handle, stderr=subprocess.STDOUT).returncode
    found = dict(re.findall(r"^(i_\w+|ivdd)\s*=\s*([-+0-9.eE]+)", log.read_text(), re.M))
    missing = [block for block in blocks if f"i_{block}" not in found] + ([] if "ivdd" in found else ["ivdd"])
    if status or missing:
        raise SystemExit(f"power_split: ngspice exit {status}, not measured: {missing}; see {log}")
    supply = re.search(r"^Vdd\s+vdd\s+0\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not supply:
        raise SystemExit(f"power_split: no supply source Vdd in {deck}")
    vdd = float(supply.group(1))
    total = -float(found["ivdd"])
    print(f"supply current of each block, mean over {float(start) * 1e9:.2f} to {float(stop) * 1e9:.2f} ns of {deck}")
    print("| Block | mA | mW |")
    print("|---|---|---|")
    for block in sorted(blocks, key=lambda name: -float(found[f"i_{name}"])):
        amps = float(found[f"i_{block}"])
        # rounded first, so that a current below the last digit prints as 0.0000 and not -0.0000
        print(f"| {block[1:]} | {round(amps * 1e3, 4) + 0.0:.4f} | {round(amps * vdd * 1e3, 4) + 0.0:.4f} |")
    parts = sum(float(found[f"i_{block}"]) for block in blocks)
    print(f"| sum of blocks | {parts * 1e3:.4f} | {parts * vdd * 1e3:.4f} |")
    print(f"| whole supply | {total * 1e3:.4f} | {total * vdd * 1e3:.4f} |")


if __name__ == "__main__":
    main()
