# pfdedge: duty limits moved by the step limit

## What failed

The first search for the least reference high and low time used the detector-pump bench's 50 ps step limit far from zero phase. Halving the limit to 25 ps moved the charge at +-340 and +-350 deg by 8 % at tt_27C_1v80 (+480 to +522 fC at +340 deg). At ss, -40 C, 1.71 V it turned 29.0 % duty at +350 deg from the wrong sign to the right one, and 84.75 % duty at -350 deg the other way.

## Cause

Near either limit the held edge reaches the flip-flop while the input is about to fall, or while the clock node has only just fallen. Whether the flip-flop is set then depends on a few tens of picoseconds, which a 50 ps step does not resolve.

## Fix

The bench limits the step to 10 ps, whose charges lie within 0.3 % of those at 5 ps (tt, 40 % duty, +-340 and +-350 deg). Each corner still takes under 3 CPU minutes, because the edges already hold the step near that size for most of the run. The duty limits were searched again at 10 ps.
