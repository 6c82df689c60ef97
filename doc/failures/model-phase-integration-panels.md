# model: oscillator phase over a fast filter pole

## What failed

The phase-step known-answer test of the loop model (C2 of 1 fF, so R Cs is 16 ps) ran about 45 % faster than the closed-form type-II response. A single cycle with the feedback 100 ps early advanced the oscillator by 0.0305 cycles, where the proportional path gives Kvco R Q = 0.0201 cycles.

## Cause

The phase was integrated with Simpson's rule in panels of up to 0.25 ns. After each one-sided part of a pump pulse vctrl relaxes towards C1 with R Cs, and a 300 ps reset step sampled at 0, 150 and 300 ps sees that 16 ps decay as a triangle about three times its true area.

## Fix

Panels are now at most an eighth of R Cs as well as 0.25 ns. The single cycle gives 0.0202 cycles and the step response stays within 2.6 % of the step from the closed form. With the corner sets (C2 with varactor 1.19 pF, R Cs 17 ns) the panels stay at 0.25 ns, so their figures did not move.
