# cp: switch timing set the net charge per cycle

## What failed

- With the pfd signals driving the switches through one inverter each, the 20 um PMOS gate loaded upb far more than the 8 um NMOS gate loaded dn. In bench cp_pulse the down current started about 40 ps before the up current, and the net charge at vctrl 0.9 V was -2.3 fC.
- With matched switches and identical buffers the common source-switch nodes still jumped by up to 70 mV at each edge, because the two switches of a pair crossed at mid-rail where both are off. The net charge stayed near -2 fC.
- Buffers skewed hard for make-before-break then held both switches of a pair on for about 80 ps. During that overlap vctrl and the dummy node are joined through the two switches, and the net charge moved from +5.8 fC at 0.4 V to -1.1 fC at 1.3 V.

## Cause

The net charge in lock comes from the edges, not from the current mismatch (0.6 % of 152 uA for 300 ps is 0.3 fC). Unequal gate loads shift the two pulses against each other, a gap between the switches of a pair dumps the node charge, and a long overlap connects vctrl to the dummy node.

## Fix

All four switches are 20 um by 0.15 um and each has its own two-stage buffer inside the pump. Only the second stage is skewed, by a ratio chosen from six variants in bench cp_pulse. The net charge at tt is now -0.7 fC at vctrl 0.4 and 0.9 V and -1.7 fC at 1.3 V.
