# model bench: oscillator restarted from a snapshot of every node

## What failed

The first oscillator runs of the model bench started from the voltages of every node at the end of an 80 ns settled run (band 8, vctrl 0.9 V at tt). The 14 ns run of the same band stopped at once with a time step too small (6.9e-21 s).

## Cause

The snapshot included the coil's inner node. The operating point that `.ic` computes treats the coil as a short, so the two held ends of the coil, 0.5 V apart at that instant, drove an unbounded current through it. The settled run also showed that 40 ns is not enough: the tail mirror and the varactor gates moved the frequency from 3.905 GHz (5 to 13 ns) to 3.928 GHz (30 to 38 ns) and 3.934 GHz (90 to 98 ns).

## Fix

The model bench takes its oscillator runs from the oscillator bench's own functions, which hold no coil node, take the snapshot at a peak of the coil current from a 120 ns settled run, and move the varactor gates and bank plates onto their bias before counting.
