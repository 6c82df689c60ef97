# cp: bench spe read each mismatch sample's currents from other devices

## What failed

Under mismatch, bench spe reported Iup and Idn that did not belong to the pump whose charge it measured. In a hand run at tt_27C_1v80 with the mismatch switch on and seed 7 (schematic, vctrl 0.9 V, without sign-off's ngspice settings), the deck of two pumps gave Iup 142.9 uA and Idn 145.9 uA, while the same devices in the deck of the charge points gave 148.2 uA and 144.8 uA. The sign of Iup - Idn was wrong. The earlier reading of the worst sample (Iup 2.7 % above Idn) came from the deck of two pumps.

## Cause

The kit draws each device's mismatch in the order in which the devices are instantiated, with one seed for the whole run. The current deck instantiated two pumps and nothing else, so each of its pumps drew values that the charge deck gives to other devices, and Iup and Idn came from two different pumps. Holding one direction on with a long pulse in the charge deck keeps the devices, but the dummy node then runs to a rail and moves the pump's bias (Idn read 98.4 uA at ss_125C_1v71, vctrl 0.55 V, against 102.7 uA at DC, bench spe).

## Fix

`pump.held_currents` reads both currents from an operating point of the charge deck itself, with the pump's four switch inputs taken from sources instead of the detector, so every device keeps its place in the instance order. The reference loop's node vp in that deck matches the start state of the charge points to 1 uV in a mismatch sample (1.307951 V in both), and without mismatch the currents equal those of the deck of two pumps.

