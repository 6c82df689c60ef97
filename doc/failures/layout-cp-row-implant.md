# cp layout: first diffusion of each row outside its implant

## What failed

Magic reported 118 diff/tap.8 errors (nwell overlap of p-diffusion under 0.18 um) and 4 LU.3 errors (p-diffusion too far from an n-tap), all at x = 42.66 um, the left end of the rows, including the nfet rows.

## Cause

A row's implant and tap strip started at the row's origin, but the first strip's first source-drain column sat there too, so its diffusion reached 0.145 um further left. That sliver had no select implant, and Magic read it as p-diffusion with no well and no tap.

## Fix

The first strip of every row now starts 0.3 um inside the row's implant, tap strip and well. Both decks are clean.
