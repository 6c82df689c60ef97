# loop: control voltage held at ground in one settling run

## What failed

One settling run at tt_27C_1v80, with a detector netlist of an earlier revision, pulled vctrl from 0.79 V to ground within 160 ns and held it there until 1.9 us, then locked at 2.6 us, too late for the settled flag. The feedback was slower than the reference throughout, which calls for up current.

## Cause

Not established. The detector of that revision differed from the one now in netlist/pfd.spice only in the pull-up of the flip-flop's second stage (XMF2P, 0.84 um against 1.2 um). The pump, filter and behavioural oscillator were the same as in the runs that settle. The waveforms of up and dn were not saved in that run. The detector's operating point is known to be able to leave up and dn high with the reset node near mid-rail (see the pfd note on its power-up state). A detector that starts from such a state with a clock held on a blocking gate could pump down until a dynamic node leaks, which would match the delay, but it was not shown.

## Fix

None yet. The same bench with the current detector settles in 0.68 us at typical. The detector's start from arbitrary states needs a bench of its own (every combination of flip-flop and held-clock states at the operating point, then clocks applied), and it is listed in signoff/pending.
