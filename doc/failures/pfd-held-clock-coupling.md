# pfd: held clock node pushed by the flip-flop

## What failed

In the first cut the flip-flop had its reset pfet next to vdd and its clock nfet next to the output node x. While the blocking gate held clk high through a reset, x rose from 0 to vdd under the clock nfet and pushed clk to 2.4 V at ff, -40 C, 0.5 V above the supply. With clk held low, the precharge node rising under the clock pfet at recovery pushed clk up again after the reset had pulled it to -0.35 V.

## Cause

A held clk has only about 3 fF of its own. The clock devices were on, so their whole channel charge coupled into it whenever the node between them and the output moved.

## Fix

The clock devices were moved next to the rails (clock pfet at vdd, clock nfet at vss). The nodes under them then stay near the rail while x and pre switch. A held clk now moves by at most 0.11 V above and 0.17 V below its level over the three corners.
