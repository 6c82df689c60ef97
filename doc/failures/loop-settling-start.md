# loop: settling run pumped the wrong way from its start

## What failed

The settling run was to be compared with the model on its phase step, but it did not respond like a phase step. In the CI run at ff_n40C_1v89 the feedback started 1031 ps late, and vctrl fell from 0.945 to 0.15 V within 30 ns instead of rising. The error grew to +2023 ps and slipped a cycle before the loop turned round, and it settled only after 1.4 us. At tt_27C_1v80, started from the fitted lock voltage, the same deck took vctrl from 0.81 to 0.13 V in 25 ns and slipped a cycle at 77 ns.

## Cause

The first feedback edge was placed 2 ns after time zero, so the preceding falling edge of the behavioural divider fell at time zero and fb was high at the operating point. The deck had no initial condition on the detector. With fb high, the feedback flip-flop set as soon as the transient started, and dn stayed on until the first reference edge reset the detector. The real feedback edge 1 ns later then found the detector idle and was read as leading the next reference edge by 3 ns, so every cycle pumped down for about 3 ns. The ten-cycle runs did not show this, because they start the detector cleared with both clocks low.

## Fix

- Node x of both detector flip-flops starts at VDD, as in the other loop and detector decks.
- The first reference edge is at 0.5 ns at its source and the first feedback edge 1 ns after it at the pins. fb is then low for 0.5 ns either side of time zero.
- vctrl starts at the lock voltage of the fitted band. The run is then a 1 ns phase step from lock, and the model gets the same step.
