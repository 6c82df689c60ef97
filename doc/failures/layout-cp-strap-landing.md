# cp layout: notch between two landings on the vp spine

## What failed

After the sink rows grew by 0.2 um each, Magic found 14 met3.2 errors and KLayout 2 m3.2 errors (met3 spacing under 0.3 um) on the vp spine at y = 73.5 um.

## Cause

The met4 strap from the top plate of XCVP lands on the vp spine through a via3 with a 0.4 um met3 pad, and the vp track of the top unit row lands 0.44 um above it through a via2 with a 0.33 um pad. On a 0.3 um spine the two pads left a notch narrower than 0.3 um between them.

## Fix

The spines are 0.4 um wide, as wide as the largest landing, so no landing sticks out of its spine. At the 0.7 um spine pitch this leaves exactly 0.3 um between spines. Both decks are clean.
