# cp layout: one end of a dummy stripe left open

## What failed

LVS found 8 res_high_po in the layout against 7 in the schematic, with one net of a single resistor end at the left end of the lower dummy stripe beside XRREF.

## Cause

The vss ends drop on met1 to a vss strip under the resistor band. The strip began at the vss spine, 20 um right of the left heads, so the drop from the dummy's left head ended in nothing and that dummy was no longer shorted.

## Fix

The strip now spans every vss drop as well as the spine. LVS matches, and the dummies are dropped on both sides.
