# cp layout: poly-contact implant boxes too close

## What failed

KLayout found 70 npc.2 errors (npc spacing under 0.27 um) along the gate bars.

## Cause

Each gate contact had its own npc box, 0.4 um wide. Where a strip ended in a gate contact and the next strip began with one, as the units do, the two boxes came closer than 0.27 um.

## Fix

Each row has one npc strip over its gate bars, from 0.1 um below the bars to 0.2 um short of the diffusion. Both decks are clean.
