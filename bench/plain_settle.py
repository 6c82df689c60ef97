#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import machine  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLAIN = ROOT / "bench/pfd_plain.spice"
PLLMEAS = ROOT / "build/bin/pllmeas"
HAND = ROOT / "build/hand"
FREF = 250e6


class SettleError(Exception):
    pass


def replace_once(text, old, new, deck):
    if text.count(old) != 1:
        raise SettleError(f"{deck}: '{old.strip()}' found {text.count(old)} times, expected once")
    return text.replace(old, new)


# The loop bench's own settling deck, with the plain detector in place of pfd and its own output.
def plain_deck(folder):
    deck = folder / "settle.sp"
    if not deck.is_file():
        raise SettleError(f"no settling deck {deck}; run the loop bench at this corner first")
    lines = deck.read_text().splitlines(keepends=True)
    if not lines or lines[0].strip() != "settle":
        raise SettleError(f"{deck}: first line is not the deck's title")
    last_include = max(i for i, line in enumerate(lines) if line.startswith(".include "))
    lines[0] = "settle_plain\n"
    lines.insert(last_include + 1, f".include {PLAIN}\n")
    text = "".join(lines)
    text = replace_once(text, "Xpfd ref fb en_cp up upb dn dnb vdd 0 pfd\n",
                        "Xpfd ref fb en_cp up upb dn dnb vdd 0 pfd_plain\n", deck)
    text = replace_once(text, "wrdata settle.txt ", "wrdata settle_plain.txt ", deck)
    vdd = re.search(r"^Vdd vdd 0 (\S+)$", text, re.M)
    if not vdd:
        raise SettleError(f"{deck}: no supply line")
    plain = folder / "settle_plain.sp"
    plain.write_text(text)
    return plain, float(vdd.group(1))


def settle_figures(data, vdd):
    if not data.is_file():
        raise SettleError(f"no waveform {data}")
    result = subprocess.run([str(PLLMEAS), "settle", str(data), "--ref", "v(ref)", "--fb", "v(fb)", "--vth",
                             str(vdd / 2), "--fref", str(FREF)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SettleError(f"pllmeas settle {data.name} failed: {result.stderr.strip()[:300]}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key.strip()] = float(value)
    errors = [float(error) for error in re.findall(r"^ref \S+ ns error (\S+) ps$", result.stderr, re.M)]
    if not errors or "settled" not in values:
        raise SettleError(f"pllmeas settle {data.name}: no figures")
    values["peak_error_ps"] = max(abs(error) for error in errors)
    return values


def main(folder):
    folder = Path(folder).resolve()
    if not PLLMEAS.is_file():
        raise SettleError(f"no {PLLMEAS}; run make first")
    if not (HAND / ".spiceinit").is_file():
        subprocess.run(["bash", "bench/hand_header.sh"], cwd=ROOT, check=True)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(HAND))

    deck, vdd = plain_deck(folder)
    log = deck.with_suffix(".log")
    status, seconds = machine.ngspice(deck, log)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if status != 0 or bad:
        raise SettleError(f"{deck.name}: ngspice exit {status}; {bad[:3]}; see {log}")
    print(f"note: plain detector settling run: {seconds / 60:.1f} CPU-min")

    for label, data in (("blocking", folder / "settle.txt"), ("plain", folder / "settle_plain.txt")):
        for key, value in settle_figures(data, vdd).items():
            print(f"{label}_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: plain_settle.py LOOP_RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (SettleError, subprocess.CalledProcessError, OSError) as error:
        print(f"plain_settle: {error}", file=sys.stderr)
        sys.exit(1)
