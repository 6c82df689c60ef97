# pfd layout: notch at the tie of a grounded track

## What failed

With both grounded tracks 3 and 9 tied by a via onto the vss column of each half's tie slot, Magic reported 16 met1.2 errors and KLayout 4 m1.2 errors beside that column, near y = 4.8 um.

## Cause

The via pad of track 9 (4.67 um) ended 0.06 um below the via pad of the column's own vss track 10 (5.07 um), and the 0.14 um neck between them left a notch on both sides.

## Fix

Track 9 is tied to the vdd column of the tie slot instead, which passes the track far from its own pad. Both tracks are AC ground, and both decks are clean.
