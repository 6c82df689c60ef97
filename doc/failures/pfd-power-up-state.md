# pfd: first edges lost after the operating point

## What failed

At ff the timing bench at +250 deg showed dn for 1.2 ns a cycle instead of up for 2.8 ns, so the detector had settled on -110 deg. Starting the clocks at 3 ns instead of 1 ns cured that, but the crossing run at ss, -40 C, 1.71 V then read +340 deg as -20 deg. In both runs the operating point had left up and dn high, q at half supply and the reset node at about 0.75 V, and at ss, -40 C the transient stayed there for more than 4 ns, so the first ref edge was swallowed.

## Cause

With both clocks low the flip-flop output node x has no DC path, and the reset loop then has a consistent operating point half way between set and reset. A noiseless transient leaves it only slowly. At equal frequencies +340 and -20 deg are the same pair of clocks, and the detector keeps whichever reading its first edges give it.

## Fix

The benches set x of both flip-flops to vdd as an initial condition, so every run starts with the detector cleared. The detector-pump bench takes its start state from such an operating point and checks that up and dn start low. On the chip, noise resolves the half-way state within a few gate delays, and a first edge read the other way is corrected by the loop like any other phase error.
