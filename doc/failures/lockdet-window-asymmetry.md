# lockdet: window differed between the two signs

## What failed

The first lock detector gave a window of 91 ps with ref leading and 78 ps with fb leading at tt (bench lockdet_window).

## Cause

The up and dn inputs sat at different places in the series stacks of the AND and OR gates, so one input switched its gate faster than the other.

## Fix

Each series pair is split into two parallel branches with the inputs swapped. With equal drivers on ref and fb the windows are now 117 ps and 118 ps at tt.
