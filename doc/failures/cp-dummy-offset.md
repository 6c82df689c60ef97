# cp: dummy amplifier offset moved the net charge with vctrl

## What failed

The first dummy amplifier was two five-transistor followers, an NMOS-input and a PMOS-input one, with their outputs tied to the dummy node. At tt its output sat 20.6 mV above vctrl at 0.4 V and 13.9 mV below it at 1.3 V. Bench cp_pulse gave a net charge per cycle of -0.8 to -4.2 fC, and the value tracked the offset.

## Cause

Near either end of the range one pair fades, but its mirror and input devices still carry current at unequal VDS, and the difference lands on the dummy node as a systematic current. The net charge depends on the offset because the common source-switch nodes (about 130 fF each) move by the dummy-to-vctrl difference at every edge. With the amplifier's input shifted on purpose, we measured 0.09 to 0.13 fC per mV.

## Fix

The two input pairs now feed a folded cascode whose fold and mirror devices sit at VDS fixed by the pump's own cascode biases. Neither pair sees a drain swing. The remaining offset is 4 to 5 mV at the ends of the range at tt (9 mV at ss, 1.3 V), mostly the idle difference Iup - Idn that the follower has to absorb, divided by its gm.
