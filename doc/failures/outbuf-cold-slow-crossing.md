# outbuf: no clock at slow, cold, low supply

## What failed

The crossing run of bench/outbuf.sp at ss, -40 C, 1.71 V gave no clkout edge. The tank swung from 0.27 to 1.67 V, but clkout sat between 1.69 and 1.74 V over the whole window, in a 56 ns run and again in a 116 ns run. The first crossing run also failed there, but on the deck's own pfet mirror, which starved the oscillator's tail.

## Cause

The deck's regular pfet mirror (|VTH| near 1 V at L 1, cold) left no headroom at 1.71 V, so the deck now uses the macro's constant-gm bias, as the macro does. With it the oscillator runs, and the buffer still fails. The bias gives 66 uA there against 100 uA at typical, so the CML stage carries about 0.8 mA and swings less, and the self-biased slicer inverters at ss and -40 C no longer resolve the smaller swing. The buffer draws 1.05 mA against 3.0 mA at typical. Not confirmed yet at node level.

## Fix

None yet. The case is on `signoff/pending` as crossing_outbuf_cold and stays there until the buffer is mended and the case is kept as a row.
