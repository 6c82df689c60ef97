# vco: start-up loop gain at the slow corner

## What failed

The first core (nfet 60 um, pfet 120 um, L 0.15) gave a small-signal loop gain of 2.0 at 4.0 GHz and 1.5 in band 15 at ss_125C_1v71 (bench vco_startup), against 2.5.

## Cause

At the start-up operating point the tail mirror is in triode. The core's VGS and VSG left about 0.1 V across the tail, so only 2.0 mA flowed and the pairs gave 8.5 mS. In oscillation the tail node rises and the full 3 mA flows, so the swing figures hid the problem.

## Fix

We widened the core to nfet 120 um and pfet 200 um, which lowers both gate voltages and raises gm/ID, and took the added capacitance out of the fixed MIM pair. The loop gain at ss is now 2.86 in band 0 (4.10 GHz) and 2.39 in band 8 (3.68 GHz). Band 15 runs at 3.40 GHz at that corner, where the coil's parallel resistance is 30 % lower than at 4.1 GHz, and stays at 2.10. At that corner bands 0 to 6 reach 3.9 to 4.1 GHz. Band 4 gives 2.60 and band 6, which reaches 3.9 GHz only near vtune 1.3 V, gives 2.50. We list the lower bands as a miss.
