# loop: divider count read between reference edges

## What failed

The ten-cycle judgement counted the oscillator crossings between two reference edges and called any count other than 16 a count error. A correct divider then read 15 or 17 whenever the phase error moved a crossing across a reference edge.

## Cause

The reference edges are not made from the oscillator, so the number of crossings between them follows the phase error and not the divider.

## Fix

pllmeas now counts the oscillator crossings from each cycle's feedback edge to the next feedback edge, which is what the divider counts. The count between reference edges is still printed for every cycle but is not judged. A known-answer test has a reference edge moved by 150 ps, which gives 17 and 15 between reference edges and 16 in every feedback period, and a real 15-count feedback period that must still give one error.
