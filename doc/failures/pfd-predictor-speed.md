# pfd: predictor alone too slow at the slow corner

## What failed

With the blocking gate fed straight from the pin, the two-input predictor (q and the other input into a complex gate, then one inverter for the pfet side) shut the gate 90 ps after the other input's edge at ss, 125 C, 1.71 V. A 2 um nfet stack brought this to 82 ps, still past the 80 ps target. At +350 deg the ref edge arrives 111 ps after the fb edge, which left under 30 ps.

## Cause

The complex gate drives the gate's nfet, the blk inverter and its own pull-up drains, and at ss each stage takes about 40 ps.

## Fix

Each input now passes two inverters before its blocking gate (85 ps at tt, 114 ps at ss), and the predictor takes the undelayed other input. The gate is then shut 23 to 32 ps before the other input's delayed edge reaches its own gate, so an edge that reaches the pin after the other one is held (pfd_block_ps, bench pfd_timing).
