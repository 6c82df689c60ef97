#!/usr/bin/python3
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import machine  # noqa: E402

failures = []


def check(what, got, want):
    if got != want:
        failures.append(f"{what} is {got!r}, expected {want!r}")


def bench(base, name, cells):
    folder = base / name / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n{cells}")
    deck = folder / "settled.sp"
    deck.write_text(f"settled\n.include {folder}/cells.spice\nR1 a 0 1k\n.control\nwrite settled.raw\n.endc\n.end\n")
    return deck


with tempfile.TemporaryDirectory() as scratch:
    base = Path(scratch)
    os.environ.pop("SPICE_USERINIT_DIR", None)
    loop = bench(base, "loop", ".subckt lpf a b\nR1 a b 2k\n.ends\n")
    model = bench(base, "model", ".subckt lpf a b\nR1 a b 2k\n.ends\n")
    fault = bench(base, "fault", ".subckt lpf a b\nR1 a b 1.5k\n.ends\n")
    keys = {path.parent.parent.name: machine.deck_key(path, path.read_text()) for path in (loop, model, fault)}

    # The same deck in two bench folders, whose cells differ in their comment alone
    check("key of the model bench's deck against the loop bench's", keys["model"], keys["loop"])
    # One resistor changed in the included cells
    check("a changed cell keeps the key", keys["fault"] == keys["loop"], False)

    text = loop.read_text()
    check("files written", machine.shared_outputs(text), ["settled.raw"])
    check("a deck with a redirected print", machine.shared_outputs(text.replace("write settled.raw", "print v(a) > out.txt")), None)
    check("a deck that loads a file", machine.shared_outputs(text.replace("write settled.raw", "load state.raw")), None)
    check("a deck that writes into another folder", machine.shared_outputs(text.replace("settled.raw", "/tmp/s.raw")), None)

for failure in failures:
    print(f"FAIL {failure}")
print(f"shared_decks_test: {'failed' if failures else 'passed'}")
sys.exit(1 if failures else 0)
