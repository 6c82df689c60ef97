# Planted detector fault no longer reaches the simulated detector

## What failed

The planted fault `tests/faults/detector_prediction_swap.patch` changes `netlist/pfd.spice` only. Since the detector is simulated as its extraction, the patched schematic is no longer what the benches run. On a patched copy of commit 501faca, `signoff sim signoff/mica_lock.toml pfdedge --corner tt_27C_1v80` simulated the unpatched drawn cell, whose netlist came with Magic's own net names (net_16_365_3_305) and no LVS report, and the bench stopped on the start deck's .ic on xpfd.xref_x, so edge_region_reset was not measured (hand run).

## Cause

A [[fault]] patch is applied to the sources, and the drawn cell is made by `layout/pfd_cp.py` from its own placement and wiring. The patch leaves that script alone and names no build step, so the GDS is the unpatched detector, and its extraction no longer matches the patched schematic.

## Open

Without the .ic check in `bench/machine.py` the bench would have run the healthy drawn cell, found no stuck point and let the fault pass uncaught. With the check the row is not measured, which fails it for the wrong reason. The fault must plant the same swap in the drawn detector (the blocking gates of each half wired to the other half's pass and blk in `layout/pfd_cp.py`, with `build = "make all"`), so that the extraction matches the patched schematic and the row fails on the circuit. That change is not made here.
