# cp: 8 um up cascodes left Iup low at the top of the range at ss

## What failed

With the up unit cascode narrowed from 24 x 1 um to 8 x 1 um, to take load off the source node sup, the pump's DC currents (operating points of the deck of two pumps in `bench/pump.py`, run by hand with sign-off's models and settings, schematic) gave Iup 167.6 uA against Idn 173.6 uA at ss_125C_1v71, vctrl 1.3 V and trim 15, a 3.5 % difference against the architecture's 3 %. The 24 um pump gave 170.3 against 173.6 uA (2.0 %) there.

## Cause

At 1.3 V and ss, sup sits about 0.1 V above vctrl and the cascode's source about 0.2 V below the 1.71 V supply, which leaves the cascode about 0.1 V. At three times the current density its saturation voltage is higher, so it entered triode and the source device's VDS fell. An 8 x 0.5 um cascode was worse (166.8 uA, 3.7 %).

## Fix

The cascode is 12 x 1 um, with its two replicas in the cascode bias and the follower's cascodes (48 um) at the same density. Iup is 168.9 uA against 173.6 uA there (2.7 %), and sup still carries about half of its former cascode load.
