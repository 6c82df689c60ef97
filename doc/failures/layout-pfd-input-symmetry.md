# pfd layout: ref and fb loaded unequally

## What failed

With ref, fb and rstx all moved to met3, the extracted wiring gave 7.73 fF on ref and 6.60 fF on fb, 17 % apart, although the two halves are mirror images.

## Cause

The rstx run lay on met3 0.5 um from the ref run along 28 um and added 2.4 fF to ref. The fb run had no such neighbour.

## Fix

rstx went back to a met2 track. ref and fb now rise to met3 straight from the vias on their gate contacts and run two tracks below and two above the gate row, the same offsets that qup and qdn have on met2. The extraction gives 5.94 fF on ref and 5.79 fF on fb. The remaining 2.5 % comes from the different local nets under the two runs.
