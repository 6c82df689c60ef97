# vpreset: switch resistance at the mid tap

## What failed

The first cut used the same transmission gate for all three taps (nfet 2/0.18, pfet 4/0.18). Bench vpreset_dc gave 8.7 kOhm for the mid switch at tt, against the 2 kOhm limit. Widening the gate and moving its pfet to L 0.15 brought the three corners to 1.2 kOhm, but the same bench run once at ss, -40 C, 1.71 V showed 18.2 kOhm on the mid switch and 2.2 kOhm on the hi switch.

## Cause

At VDD/2 both devices of the gate have their source near 0.85 V with the body at a rail, so the body effect lifts both thresholds to about the available overdrive. The kit's pfet_01v8 is also much weaker at L 0.18 than at L 0.15 (2.7 against 8.8 uA/um at VSG 0.9 V in the gm/ID tables). In the slow, cold corner both devices are at threshold and width no longer helps.

## Fix

We sized each gate for the one tap it passes. The lo switch relies on its nfet, and the mid and hi switches on pfet_01v8_lvt devices (60/0.5 and 12/0.5). The worst switch is now 1.21 kOhm over the three corners and 1.50 kOhm at ss, -40 C. L 0.5 for the lvt pfets is set by leakage (see vpreset-idle-leakage).
