# logic: count read-out and band choice too slow for one cycle at ss

## What failed

The first logic, mapped by Yosys onto sky130_fd_sc_hd and timed in OpenSTA at ss_100C_1v60 without placement, missed the 16 ns clk_logic period by 3.1 ns. The worst path ran from the counter's result through the sum and difference of the two counts of a band, the gain floor and the state logic into the counter's own abort. Once that was mended, the next ran from the synchronised gray count through its decoding and the 16-bit difference into COUNT (18.4 ns).

## Cause

Each path chained two or three ripple adders, and abc maps them as chains of maj3 cells near 0.86 ns a bit at that corner.

## Fix

The sequencer registers the sum and difference of each count and acts on the count one cycle after it arrives, and the choice between the two bands takes its own cycle before CLOSE. The abort of an open window now depends only on enable, manual and start. The counter decodes the gray count in one cycle and forms the difference a byte at a time in the next two, so COUNT is ready eight cycles after the window closes instead of six, with the sample still taken at four. The same run then gave 4.22 ns of slack at ss_100C_1v60. SEARCH and CHOOSE together grew by 25 cycles to 37,401.
