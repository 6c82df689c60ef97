# vco: bands started from the settled state ran fast or slow

## What failed

The vco bench starts each of its 32 runs from the node voltages of one settled run (band 8, vctrl VDD/2). At tt_27C_1v80 band 0 at 0.4 V, started that way, ran +2150 ppm fast (about 9 MHz) in its first 2.5 ns against a 150 ns run of the same band from a kick, and band 15 at 0.4 V ran 830 ppm slow. Both errors decayed with a time constant near 17 ns and were still +370 and -50 ppm after 40 ns.

## Cause

The varactor gates, the bank plates and the tail gate are coupled to the tank and return to their bias through resistors. The value that each of them has at the saved instant, measured from its cycle average, depends on the swing and on vctrl, and band 0 swings 0.76 V where band 8 swings 0.70 V. Copied into another band, the slice on the mirror diode started about 20 mV below its bias and pulled current out of the diode node, so the tail current, the swing and the tank common mode were all off, and they came back only as fast as the gates recharged.

## Fix

Before each counted run a 2.5 ns probe run from the copied state measures the cycle average of each varactor gate, each bank plate and the tail gate against the node it returns to, and the initial condition is moved by that offset. Two passes are made, because one moves the average by only about two thirds of the shift. The count then starts after 10 ns. At tt_27C_1v80 the counted frequency of bands 0 and 15 at 0.4 V and 1.3 V is within 420 ppm of the 150 ns kick runs (+412, +374, -118 and -158 ppm). The remainder is a slow mode of the tank common mode and the gate bias that the probe does not reach.
