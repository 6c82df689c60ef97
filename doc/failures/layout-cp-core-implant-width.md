# cp layout: implant stripe before the first tap column of the core rows

## What failed

The first build of the switching core gave 2 nsdm.2 and 2 psdm.2 errors in KLayout (implant narrower than 0.38 um), one in each of the four core rows, at the rows' left end.

## Cause

Each core row opened with a tap column, so the diffusion implant between the row's left end and that column's own implant was only 0.33 um wide.

## Fix

The control part of each core row now starts with a 0.3 um gap before its first tap column, which leaves 0.63 um of implant. Both decks are clean.
