# cp layout: via1 too close in the supply stacks

## What failed

Both decks found 22 via.2 errors (via1 spacing under 0.17 um), at the stacks that take each row's rail up to its supply spine.

## Cause

The three via1 cuts of each stack were drawn at a 0.3 um pitch, which leaves 0.15 um between cuts.

## Fix

The cuts are now 0.4 um apart. Both decks are clean.
