# flow: the gain difference missed setup at the cold slow corner

## What failed

The first run of the stock flow (hand run, corners ss_100C_1v60 and ff_n40C_1v95) closed with 0.58 ns of setup slack, and after clock tree synthesis only 0.14 ns were left on the path from `counter.count` into `sequencer.pair_gain[15]`. The routed block, timed again by hand in OpenROAD with its extracted parasitics at ss_n40C_1v60, missed setup by 2.04 ns on the same path.

## Cause

The platform maps every adder onto the kit's full-adder cells through its adder map, so the 16-bit difference `count - low_count` became a ripple chain of 15 fa cells at 0.8 to 1.0 ns each at ss_100C_1v60, 14 ns in all. At 1.60 V the kit's cells are slower at -40 C than at 100 C, and the flow timed only the hot slow corner.

## Fix

`flow/config.mk` clears ADDER_MAP_FILE, so Yosys builds its own carry logic and ABC maps it for speed. The slow corner is now timed cold as well (slow_cold, ss_n40C_1v60). On the next routed block the hand run gave 2.73 ns of setup slack at ss_n40C_1v60, on the Gray crossing's own 4 ns bound, and the clk_logic paths had 3.29 ns. The RTL is unchanged.
