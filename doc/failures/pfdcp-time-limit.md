# pfdcp: bench stopped by its time limit

## What failed

In the whole run the detector-pump bench gave no figure at any corner. signoff stopped it after its 30-minute limit, with 105 of the 140 phase points done at typical.

## Cause

Each phase point is a 21 ns transient with a 20 ps step limit, about 17 s a point with 18 ngspice runs sharing 8 cores (three loop benches in their oscillator runs, two other member runs). Alone it takes about a third of that.

## Fix

The bench's limit is 90 minutes. Its rows stay on the pending list until a whole run gives their figures.
