# pfd extraction in the loop benches: start states dropped without an error

## What failed

With the detector's layout key in `signoff/mica_lock.toml`, the first run of bench pfdcp at tt_27C_1v80 on the extraction gave its four figures with no error, but its start deck logged `Warning : IC on non-existent node - xpfd.xref.x, ignored` for both flip-flops. The operating point happened to land cleared, so the figures stood, but nothing had set the state that the bench asks for. Bench pfdstates would have run its 16 start states as one, because it sets each flip-flop and held clock by .ic on xpfd.xref.x, xpfd.xfb.x, xpfd.xref.clk and xpfd.xfb.clk.

## Cause

Magic's netlist of the drawn cell is flat, so the schematic's inner net xref.x of the detector is xref_x in the extraction. The benches address the detector's inner nets by the schematic's names (pfdcp, pfdedge, pfdstates, spe, spur, loop, and the pfd_timing and lockdet_window decks of the model and loop benches), and ngspice ignores an .ic on a missing node with a warning. The benches' error filters do not read warnings.

## Fix

- `bench/machine.py` renames every deck before it runs: where the cell netlist holds a cell's Magic extraction (pfd, and cp once drawn), a path below its instance (xpfd.xref.x, xcore.xpfd.xfb.clk) becomes the flat name (xpfd.xref_x).
- The same function fails a run whose log names an .ic on a missing node, so a name that the rename misses stops the bench.
- Bench pfdstates compares its overrides with the start state in the flat names, so each state sets exactly one value on each node.

After the fix the pfdstates decks at tt_27C_1v80 held one .ic for each of xpfd.xref_x, xpfd.xref_clk and xpfd.qup, with the levels of their state, and every bench that lists pfd ran at the three corners without the warning (hand runs on commit 501faca).
