# pfd layout: gate contacts too close to the drain contacts

## What failed

Both DRC decks found 8 li.3 errors (local interconnect spacing under 0.17 um), two in each blocking gate and output pass gate of the two halves. These are the slots whose pfet and nfet take different gates, so they carry two gate contacts in the gap between the rows.

## Cause

The nfet gate contact sat 0.19 um above the diffusion, which is the licon rule, but its li pad reaches 0.09 um past the licon and the drain li reaches 0.02 um past the diffusion. The two li shapes ended 0.09 um apart vertically and 0.045 um apart sideways.

## Fix

The nfet gate contact moved up to 3.20 um and the pfet gate contact to 3.74 um, and the pfet row moved up by 0.06 um. The li shapes are now 0.17 um apart corner to corner, and both decks are clean.
