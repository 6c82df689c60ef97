# cp layout: contacts at the ends of the tap columns

## What failed

The first drawn pump gave 80 licon.7 errors (tap overlap of a tap contact under 0.12 um in one direction) and 94 li.5 errors in Magic, and 20 li.5 errors in KLayout, all at the tap columns of the two switch rows.

## Cause

A tap column is 0.34 um wide, so its contacts have 0.085 um of tap on each side and need 0.12 um along the column. The first contact sat 0.115 um from the column's end, and the li began only 0.065 um below that contact.

## Fix

The first contact moved up to 0.25 um from the column's end, with the li from 0.05 um. Both decks are clean.
