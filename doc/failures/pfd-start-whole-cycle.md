# pfd: a start with one flip-flop set keeps a whole-cycle offset

## What failed

bench/pfd_states.py started the detector from each state of its two flip-flops and two clk nodes and fed ref and fb at lock with 30 ps of error of each sign. From the 8 starts with exactly one flip-flop set, the detector reset once a cycle from the first edge on, but every judged cycle pumped 182 to 484 fC the way of the set flip-flop, whatever the sign of the error, against 3 to 10 fC of the right sign from the other starts. At tt, 27 C, 1.80 V with the up flip-flop set, the two judged cycles took +330 and +319 fC at +30 ps and +325 and +315 fC at -30 ps.

## Cause

The edge blocking does what it is built for. With dn set, the ref edge sets up and the fb half's gate blocks on dn·(ref + up). The fb edge that follows 30 ps later is held through the reset and replayed, so dn is set again and stays on until the next ref edge. The detector keeps the start state as a phase of one cycle less 30 ps and never drops it while the frequencies match, because it never loses an edge. A plain three-state detector would drop the fb edge in the reset and read the true 30 ps from the second cycle on. In a closed loop the offset is worked off by a full cycle slip, with the pump on for most of each period. This matches the settling run that held vctrl at ground for 1.9 us.

## Fix

The detector is cleared while en (en_cp) is low, by minimum devices on pre and x of each flip-flop, so the loop closes from the cleared state (doc/detector.md, Clear). Bench pfdstates runs every start through the close (row pfd_close_states). A state reached in lock, after a glitch on ref, is still kept and worked off by a cycle slip, so the runs without the clear stay printed and on `signoff/pending` as pfd_start_states.
