# vpreset: leakage onto vctrl when idle

## What failed

With every select low, the first cut let the ladder float between its open head and foot switches. At ss, 125 C the ladder drifted up to 1.70 V, so the switch pfets saw VSG = 0 and 0.43 nA leaked from vctrl. That is within the 1 nA limit, but it rested on a balance of leakages that moves with process. Later, with the mid and hi switches changed to lvt pfets at L 0.35, a run at ff, 125 C, 1.71 V gave 1.84 nA.

## Cause

An idle ladder has no defined voltage. Whichever rail it drifts to, one type of switch device sits at VGS = 0 with up to 1.3 V across it. In the second case the ladder was already clamped, but at ff, 125 C the lvt pfets leaked 1.1 nA even with VSG = -0.41 V (vctrl at 1.3 V, vdd at 1.71 V).

## Fix

- A unit nfet clamp pulls the ladder to vss when idle, so the pfets stay reverse biased by at least 0.4 V.
- The nfets, which then carry the remaining off current, use L 0.18 (lo, hi) and L 0.3 (mid).
- The lvt pfets moved to L 0.5 and were widened to keep the switch resistance.

Leakage is now 0.23 nA at ss, 125 C and 0.66 nA at ff, 125 C, 1.71 V (bench vpreset_dc).
