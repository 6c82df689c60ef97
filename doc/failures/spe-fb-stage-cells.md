# spe: fb stage's divider not among the bench's cells

## What failed

`signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80` stopped at its first held deck with "unknown subckt: xdivcount fb count vdd 0 div4_tspc".

## Cause

The pump circuit that the model bench, bench spe and bench pfdstates share now loads fb with a div4_tspc instance, as the core does. signoff writes into each bench's netlist only the cells that the bench lists, and bench spe did not list div4_tspc.

## Fix

div4_tspc is among spe's cells in signoff/mica_lock.toml. pfdstates already listed it, and the model and loop benches list every cell.
