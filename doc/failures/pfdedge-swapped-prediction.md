# pfdedge: swapped prediction kept the right sign

## What failed

The planted fault that drives each blocking gate from the other half's prediction left `sign_errors` at 0 in the missing-edge bench at tt_27C_1v80. Every point gave the same charge whatever its phase, +716 fC at each positive phase and -708 fC at each negative one.

## Cause

The other half's prediction is formed from this half's own undelayed input. Once the other flip-flop is set, the gate shuts about 60 ps after its own pin's edge, ahead of the delayed edge (85 ps at tt), and holds that edge until the input falls. The edge is lost, no reset follows, and the output that led stays on for good. At equal frequencies the side that led is the side of the right sign, so the sign check passes. In a loop the control voltage would run to a rail.

## Fix

The bench also finds the longest stretch of the judged cycles without a reset (up and dn both high). A point at which it exceeds 1.5 reference periods counts in `stuck_points`, judged by the row edge_region_reset, and the fault is aimed at that row. The fault gives 24 stuck points at tt, and the clean detector none at the three corners.

A held edge that the clean detector loses, because the reference high time is too short, does not show as a stuck point. The detector then settles at the equivalent phase on the other side (-10 deg for +350 deg) and resets every period, and the sign check catches it.
