# loop: core run from a settled state stopped at its first step

## What failed

The first core run started from the state of a settled oscillator stopped at 0.15 fs with "Timestep too small" (trouble with node vref#branch). A band run of the oscillator with its loads from the same state stopped in the same way at 0.67 fs.

## Cause

Every node of the settled run had an initial condition, the coil's inner node (xcoil.mid) among them. The operating point that `.ic` computes treats the coil as a short, so a held inner node beside a held tank node drove an arbitrary current through the coil, and the first time step could not follow it.

## Fix

The coil's inner node gets no initial condition. The state is taken at a peak of the coil current, where the tank's differential voltage is the series loss times that current, so the operating point then carries the running coil current. The same core run went through and took 21 s for 14 ns.
