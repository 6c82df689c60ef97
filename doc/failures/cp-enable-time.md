# cp: pump took 0.5 us to settle after en

## What failed

An enable check (en rising with the up current steered into a forced vctrl of 0.9 V) showed the up current within 1 % of its final value only 508 ns after en at tt. The logic turns the pump on in the same cycle that closes the loop, so that delay would add to the lock time.

## Cause

Three nodes slewed in turn. The VDD/3 tap had 1 pF on an 80 kOhm Thevenin resistance, the cascode gate line vpc carries every cascode gate and was pulled down by 8 uA, and the reference amplifier slewed vp with an 8 uA tail into 1.8 pF plus the source gates.

## Fix

The tap capacitor is 0.24 pF, the vpc branch runs at 16 uA (two replica diodes over 12.5 kOhm, so the source VDS is unchanged), the amplifier tail is 16 uA and the vp capacitor is 0.65 pF. The up current now settles in 191 ns at tt, 228 ns at ss and 157 ns at ff, and the reference loop overshoots by 7 % once during slewing without ringing.

Note that the same check run with method=trap showed a slow drift of the source current (174 uA falling to 157 uA over 2 us, and a different drift at a larger step) with every node voltage constant. It is an integration artefact. Gear gives a flat 152.2 uA, and the net charge of bench cp_pulse agrees between trap and gear within 0.07 fC.
