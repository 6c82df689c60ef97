# outbuf: slicer drive and keeper fight

## What failed

In the first cut clkout stayed near 0.9 V at 4.1 GHz. The first slicer stage swung only from 0.27 to 1.19 V (bench outbuf, node probes). After that was fixed, the disabled buffer still drew 0.40 mA with en low.

## Cause

The slicer is a self-biased NOR with enb, and its two series pfets of 3 um drove like one of 1.5 um against a 1.5 um nfet. It was too weak for a 122 ps half period when FO4 is 77 ps at typical. With en low both sides of the buffer rest with the second stage high, and the cross-coupled keeper then pulled one of them down against a 9 um pfet.

## Fix

- The slicer pfets are 7 um each and the later stages are sized for a fan-out near 2.5.
- The keeper runs from a header and a footer switched by en, so it is unpowered while the buffer is off.

The disabled buffer now draws 5 nA.
