# outbuf: no clock at slow, cold, low supply

## What failed

The crossing run of bench/outbuf.sp at ss, -40 C, 1.71 V gave no clkout edge. The tank swung from 0.27 to 1.67 V, but clkout sat between 1.69 and 1.74 V over the whole window, in a 56 ns run and again in a 116 ns run. The first crossing run also failed there, but on the deck's own pfet mirror, which starved the oscillator's tail.

## Cause

The deck's regular pfet mirror (|VTH| near 1 V at L 1, cold) left no headroom at 1.71 V, so the deck now uses the macro's constant-gm bias, as the macro does. With it the oscillator runs and the buffer still failed.

The node waveforms of that run show the CML stage working (0.85 to 1.74 V on each side) and the slicer input swinging 0.20 to 1.03 V. The first slicer stage answered with only 0.46 to 1.05 V, half a period late, and the second stage stayed between 0.22 and 0.77 V, below the driver's nfet threshold, so clkout never fell. At ss, -40 C the regular thresholds are 0.84 V (nfet) and 0.86 V (pfet) in an operating-point run, together the whole supply. A regular inverter held at its trip point then has almost no overdrive, and the first stage's gain at 4 GHz was 0.7. With the weak pfets the pull-ups suffer most (22 uA/um at 1.2 V of VSG against 46 uA/um at tt).

## Fix

Both slicer stages are lvt now (pfet L 0.35, nfet L 0.15). The first stage is 10/2.5 with a 10 um header, the second 8/4. The lvt pfet at L 0.35 carries twice the current of a regular one at L 0.15 at 1.2 V of VSG at ss, -40 C, and 1.0 to 1.3 times as much at tt and ff, 125 C. To stay within the old current, the tail has 10 units instead of 12 (1.0 mA at tt, with the loads lengthened to l=4.8 for the same swing), and the dummy driver on side b is replaced by a 40 fF MIM capacitor.

Steps that did not give a clock at ss, -40 C (bench/outbuf.sp, schematic):

- First stage lvt, second regular: second_a reached only 0.82 V.
- Both stages lvt at the old 7/1.75 and 9/4.5: 1.42 V swing, duty 58 %.
- Three-stage chains of lvt and regular stages: the regular stage sat off the trip point of the lvt stage before it, and clkout stayed high.
- An lvt cross-coupled pair between the first-stage outputs latched.

Results of the mended buffer are in doc/crossings.md.
