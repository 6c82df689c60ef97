# pfd: reset overlap too long at the slow corner

## What failed

The first reset path (NAND, three inverters, flip-flop reset) gave an up and dn overlap of 354 ps at tt and 490 ps at ss, 125 C, 1.71 V, past the 400 ps limit. The ff measurement also failed, because the count of output edges included the power-up pulse.

## Cause

The overlap is the whole loop from the later flip-flop output back to its reset, about seven gate delays, and the output node q was loaded by eight gates through a 0.6 um inverter. The loop delay grows by 1.8 from ff to ss, so the 200 to 400 ps window leaves only about 5 % either side of its centre.

## Fix

- The reset path is now the NAND and one inverter, and q is driven by a 1.0/2.0 um inverter.
- The flip-flop pull-up on x was widened to 1.2 um and the reset inverter set to 0.75/1.5 um, which centres the overlap at 275 ps (tt), 380 ps (ss) and 212 ps (ff).
- The bench takes every edge after a fixed time instead of counting edges.
