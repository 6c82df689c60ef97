# vco: bias noise through the tail mirror set the jitter estimate

## What failed

The model bench at tt_27C_1v80 estimated 2.43 ps of integrated jitter from 10 kHz to 100 MHz, against 1.5 ps. Of that, 2.37 ps came from the oscillator's tail current, whose noise read 1.51 nA/rtHz at 1 MHz (deck `tail_noise`), with the frequency moving 52 MHz per mA of tail current.

## Cause

The tail is 32 units mirrored from one diode unit, and the tail gate had only 1.3 kOhm and 200 fF between it and the diode, a pole far above the loop bandwidth. Every noise source ahead of the tail gate therefore reached the tail 32 times over. A `.noise` run of the same deck by hand, with each device's share printed, gave at 1 MHz the bias block's XMN1 1.02 nA/rtHz, the mirror diode 0.63, XMP3 0.53, the bias resistor 0.35 and XMP4 0.31, mostly flicker. The 32 tail units themselves gave 0.11 nA/rtHz together.

## Fix

The tail gate now sits behind about 1 MOhm of res_high_po and 3.6 pF of MIM, which with the 2.2 pF of tail gates puts the pole near 27 kHz, well below the loop's 2.4 MHz crossover. The loop then sees the tail units' own noise and the resistor's, which the capacitance rolls off. A resistor that large would hold the tail off for tens of microseconds at start, so an nfet switch shorts it while en is low and for about 0.3 µs after en rises. The switch is timed by its own res_high_po and MIM from en and needs no new port. See the oscillator note for the figures.
