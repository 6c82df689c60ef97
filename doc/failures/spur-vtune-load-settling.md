# spur: varactor load read from an unsettled oscillator

## What failed

The first measurement of the varactor's capacitance at 250 MHz ran the oscillator with its loads (band 3, ss_125C_1v71) from a 0.2 V kick, with a 10 mV sine at 250 MHz on vtune, and took the 250 MHz component of the vtune current with a rectangular window. Over 44 to 60 ns it gave 409 fF, over 52 to 60 ns 367 fF, and a Hann window over 44 to 60 ns gave 456 fF.

## Cause

At 60 ns the oscillator had not settled. The varactor gates still moved by 5 mV between 40 and 60 ns, and the frequency still rose by 0.5 MHz every 4 ns, with a time constant near 20 ns. The channel charge follows the gate bias, so the mean vtune current still changed from 0.24 to 0.59 uA. That slow part leaks into a window of a few periods, by an amount that depends on where the window sits.

## Fix

The bench starts the capacitance run from the node voltages of the oscillator's settled run at the same corner, as every oscillator run does (design review, finding DR-12), and reads the current with a Hann window over four reference periods. The two halves of the window now agree within 0.05 %, and the rectangular and Hann windows give the same capacitance within 0.1 % (425 fF at ss_125C_1v71).
