# pfd: complement outputs too slow for the pump switches

## What failed

The first output stage drove upb and dnb through an inverter and a pass gate straight onto the pump's switch gates (about 30 fF on upb, 12 fF on dn at that time). The upb and dnb edges took 200 to 300 ps, and with the pump on a 0.9 V source the net charge at zero phase was -13 fC per cycle, about 85 ps of static phase error. The ideal-source check of the pump alone gave -1.9 fC.

## Cause

The pass gate's resistance set the edge on a large load, so the two switches of each pair spent a long time both half on or both half off.

## Fix

Each output has its own final inverter (1.0/2.0 um), and the pass gate that matches the extra inverter of the true path sits ahead of it, where it only drives a gate. The pump now buffers its switch inputs, so every output sees the same load. With the pump of that time the net charge at zero phase was then -2.0 fC per cycle, against -1.9 fC with ideal sources driving its switches. The output skew is 9 ps at tt (bench pfd_timing).
