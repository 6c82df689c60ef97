# cp: short one-sided pulses deliver too little charge

## What failed

With one direction leading by 200 ps (a 500 ps pulse on one side and 300 ps on the other, every 4 ns, trim 7), bench cp_lead gave a net charge per cycle of only 64 to 92 % of Icp x 200 ps at tt, 62 to 94 % at ss, 125 C and 58 to 91 % at ff, -40 C, depending on vctrl and direction. With a 1 ns up pulse and no down pulse the loss at tt was 12 % at vctrl 0.4 V and 55 % at 1.3 V, and the dummy node swung between 0.54 and 1.21 V at vctrl 0.9 V. The locked case (bench cp_pulse) is not affected, because both directions then switch together and the dummy node carries no net current.

## Cause

While only one direction is steered into vctrl, the dummy node loses the full Icp of the other direction. The follower can source or sink only 30 to 50 uA and its bandwidth corresponds to a time constant near 2 ns, so within a pulse the dummy node moves by roughly Icp x t / 0.4 pF. When the second switch then moves from the dummy node to vctrl, its common source node (60 to 150 fF) is recharged from vctrl by that difference. The loss is therefore a fixed fraction of the one-sided charge, close to the ratio of the source-node capacitance to the dummy-node capacitance, and it acts as a loop gain error of 10 to 40 %, not as an offset.

## Fix

Not fixed yet. The dummy node needs either a capacitance several times the source-node capacitance, which the 50 MHz follower cannot drive within the power budget, or a different steering scheme. Two ways are open:

- a class-AB follower (two stages, push-pull output) that can supply Icp on demand, with a dummy capacitance of a few pF
- steering switches driven with a reduced gate swing so that the on switch stays saturated and sets its source node itself, which removes the dependence on the dummy voltage

Until then the model must take the pump gain from bench cp_lead rather than from the DC currents, or the loop bandwidth will read high.
