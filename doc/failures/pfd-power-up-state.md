# pfd: first edge lost after the operating point

## What failed

At ff the bench at +250 deg showed dn for 1.2 ns a cycle instead of up for 2.8 ns, so the detector had settled on -110 deg. The operating point left up and dn high and the reset node at 0.78 V, and the first ref edge at 1 ns arrived while that reset was still clearing.

## Cause

At equal frequencies +250 and -110 deg are the same pair of clocks, and the detector keeps whichever reading its first edges give it. The reset loop has a metastable operating point, which it leaves within about 0.5 ns.

## Fix

The detector benches start the leading clock at 3 ns, and the detector-pump bench starts every point from one operating point found with both clocks low and vctrl held at VDD/2. On the chip the first edges after power-up can be read either way, which the loop corrects like any other phase error.
