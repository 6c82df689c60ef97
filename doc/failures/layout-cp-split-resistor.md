# cp layout: pump current low with XRREF in two stripes

## What failed

The first extraction gave 7.757 uA per up unit and 7.740 uA per down unit at trim 7, against 8.022 and 8.004 uA on the schematic (hand deck at tt_27C_1v80, operating point at vctrl 0.9 V, extraction of the layout of commit 436c8a0). Both directions were 3.3 % low, DRC was clean and LVS matched.

## Cause

The resistors were drawn as stripes of 20 um or less joined on met1, XRREF as two stripes of 15.365 um. The kit's res_high_po model adds one head resistance and 0.247 um of body for each device, so the second stripe of XRREF added about 500 ohm to its 15 kOhm, and the reference loop set every unit 3.3 % lower. LVS merges the series stripes and does not compare resistor bodies, so it passed.

## Fix

Every resistor is now one straight stripe of the schematic's length, laid along x in a band under the rows (XRT 140 um, the divider 3 x 120 um). The extraction gives 8.027 and 8.010 uA per unit, within 0.1 % of the schematic (same deck, commit b1fdaff).
