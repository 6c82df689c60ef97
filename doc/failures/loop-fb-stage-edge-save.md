# loop: pump curve's fb edge times not measured

## What failed

The first loop bench run at tt_27C_1v80 with the pump curve on the copied fb stage stopped after its settling run with "no such vector as 'v(xfbstage.q3)'" in the curve's skew deck (`charge_v806_t2_k2`). The settling run, the zero-charge probes and both ten-cycle runs had finished, but no figure of the ten cycles was printed.

## Cause

The charge decks save only the vectors that they read (i(vhold), ref, fb, up, dn). The 20-80 % measures of q3 added to the skew deck named a node that the deck did not save, and ngspice then fails the measure.

## Fix

A deck that reads the edge times also saves v(xfbstage.q3). A hand run of the skew deck at tt then read fb at 38.0 and 32.3 ps and q3 at 107.9 and 60.1 ps (rise and fall).
