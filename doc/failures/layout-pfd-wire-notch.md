# pfd layout: notches where the wires were narrowed

## What failed

After the wires between vias were narrowed from 0.26 to 0.14 um, Magic reported 50 met1.2 and 24 met2.2 errors and KLayout 18 m1.2 and 6 m2.2 errors, all inside single nets.

## Cause

Where a contact pad and a via pad of one stub, or two via pads on one track, lay less than 0.3 um apart, the narrow neck between them left a notch under 0.14 um on each side.

## Fix

A neck shorter than 0.3 um keeps the full pad width. Longer wires stay at 0.14 um, and both decks are clean.
