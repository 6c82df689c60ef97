# loop: oscillator runs stopped at the fast corner

## What failed

At ff_n40C_1v89 the first band-search run stopped 34 ps into the transient with "Timestep too small" on a node of the disabled pump (xcore.xcp.xmn2).

## Cause

The tank was started by setting outp and outn 0.25 V either side of 0.9 V. The step that this forces through the coil at the first time point was more than the solver could follow with the pump's switches off. The same deck with gear integration stopped at the same place.

## Fix

The kick is 0.1 V either side. The tank still reaches full swing well inside the runs' settling time.
