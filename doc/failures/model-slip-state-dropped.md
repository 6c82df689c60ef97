# model: the whole-cycle state from a glitch on ref is dropped at once

## What failed

The first cycle-slip run of the loop model set the up flip-flop just after a detector cycle in lock at 4.00 GHz, as a glitch on ref would, and expected the held-edge detector to pump up until the loop had slipped one feedback cycle. On the model bench's parameter files with the trim on the loop gain, it printed 1e9 at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89. In each run there was one detector cycle of most of a period, ending 4 ns after the glitch, and then the loop recovered from that single pulse within 0.25 µs, with no cycle slipped.

## Cause

In lock the feedback edge came 3 to 15 ps after the reference edge on the sets of that time. One period of up current moves the next feedback edge only 6 to 13 ps earlier (9.0 ps at tt), so the next reference edge comes either first or within the gate's latency after the feedback edge (58 ps at tt). Either way it reaches the up flip-flop while it is still set and is lost, which drops the state. This follows the model's detector rule, which takes the latency from bench/pfd_timing.sp. The start-state bench on transistors kept the state with errors of both signs at 30 ps, inside that latency, so the model and the transistors disagree here.

## Fix

The model now sets either flip-flop (up as by a glitch on ref, dn as by a glitch on fb) and runs each with the measured latency and with the gates shut at once from the glitch on. `slip_lock_time_us` is the slowest lock of the runs that slip a cycle: 1.200, 1.599 and 1.192 µs at tt, ss and ff on the corner sets of the pump before its rework (model, schematic block data, hand run of 204405f), where only the dn run with the gates shut at once slipped at ff (rest error 14.6 ps). On the corner sets of the repaired detector and pump it is 1.176, 1.615 and 1.296 µs, with rest errors of 2.6, -3.2 and 11.0 ps (doc/model.md, section "Cycle slip"). A transistor run of a glitch in lock has not been made, and it would tell which detector rule holds.
