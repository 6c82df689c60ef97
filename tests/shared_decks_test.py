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


def bench(base, name, cells, body="R1 a 0 1k", output="settled.raw"):
    folder = base / name / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n{cells}")
    deck = folder / "settled.sp"
    deck.write_text(f"settled\n.include {folder}/cells.spice\n{body}\n.control\nwrite {output}\n.endc\n.end\n")
    return deck


CELLS = ".subckt lpf a b\nXR a b half\n.ends\n.subckt half a b\nR1 a b 1k\n.ends\n.subckt vco a\nR1 a 0 9k\n.ends\n"


with tempfile.TemporaryDirectory() as scratch:
    base = Path(scratch)
    os.environ.pop("SPICE_USERINIT_DIR", None)
    loop = bench(base, "loop", ".subckt lpf a b\nR1 a b 2k\n.ends\n")
    model = bench(base, "model", ".subckt lpf a b\nR1 a b 2k\n.ends\n")
    fault = bench(base, "fault", ".subckt lpf a b\nR1 a b 1.5k\n.ends\n")
    using = bench(base, "using", CELLS, "X1 a 0 lpf")
    other = bench(base, "other", CELLS.replace("9k", "8k"), "X1 a 0 lpf")
    inner = bench(base, "inner", CELLS.replace("1k", "1.5k"), "X1 a 0 lpf")
    renamed = bench(base, "renamed", CELLS, "X1 a 0 lpf", "vco_b1.raw")
    continued = bench(base, "continued", CELLS, "X1 a\n+ 0 lpf")
    continued_inner = bench(base, "continued_inner", CELLS.replace("1k", "1.5k"), "X1 a\n+ 0 lpf")
    keys = {path.parent.parent.name: machine.deck_key(path, path.read_text())
            for path in (loop, model, fault, using, other, inner, renamed, continued, continued_inner)}

    # The same deck in two bench folders, whose cells differ in their comment alone
    check("key of the model bench's deck against the loop bench's", keys["model"], keys["loop"])
    # One resistor changed in the included cells
    # One resistor changed in a cell that the deck does not instantiate
    check("a changed cell that the deck does not instantiate keeps the key", keys["fault"] == keys["loop"], True)

    check("a changed cell beside the one that the deck instantiates keeps the key", keys["other"] == keys["using"], True)
    # A cell that the deck instantiates through another cell
    check("a changed cell reached through another cell changes the key", keys["inner"] == keys["using"], False)
    # The same run with its output named otherwise
    check("the same run with its output named otherwise keeps the key", keys["renamed"] == keys["using"], True)
    # An instance line continued on a second line
    check("a changed cell named on a continued instance line changes the key",
          keys["continued_inner"] == keys["continued"], False)

    # The kept output reaches the second deck under its own name
    (using.parent / "settled.raw").write_text("run of the first deck\n")
    (using.parent / "settled.log").write_text("log\n")
    entry = base / "cache" / keys["using"]
    entry.parent.mkdir()
    machine.keep(entry, machine.shared_outputs(using.read_text()), using, using.parent / "settled.log", None)
    taken = machine.reuse(entry, machine.shared_outputs(renamed.read_text()), renamed, renamed.parent / "settled.log", None)
    check("the second deck takes the kept run", taken, True)
    output = renamed.parent / "vco_b1.raw"
    check("the kept output under the second deck's name", output.is_file() and output.read_text(), "run of the first deck\n")

    text = loop.read_text()
    check("files written", machine.shared_outputs(text), ["settled.raw"])
    check("a deck with a redirected print", machine.shared_outputs(text.replace("write settled.raw", "print v(a) > out.txt")), None)
    check("a deck that loads a file", machine.shared_outputs(text.replace("write settled.raw", "load state.raw")), None)
    check("a deck that writes into another folder", machine.shared_outputs(text.replace("settled.raw", "/tmp/s.raw")), None)

for failure in failures:
    print(f"FAIL {failure}")
print(f"shared_decks_test: {'failed' if failures else 'passed'}")
sys.exit(1 if failures else 0)
