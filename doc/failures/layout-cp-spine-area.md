# cp layout: spines below the met3 minimum area

## What failed

Magic found 15 met3.6 errors and KLayout 5 m3.6 errors (met3 area under 0.24 um2).

## Cause

A net that landed on its spine once, such as pc1 before the resistors were drawn, got a spine of one via landing, 0.33 um square.

## Fix

Every spine runs 0.4 um past its first and last landing, so the shortest is 0.3 x 0.8 um. Both decks are clean.
