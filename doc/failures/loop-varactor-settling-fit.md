# loop: oscillator gain fitted before the varactor bias settled

## What failed

In the first ten-cycle runs the feedback period shortened by 5 to 20 ps a cycle, although the control voltage was the settling run's lock voltage. The behavioural oscillator of the settling run had been fitted to frequencies read from 8 to 15 ns after the tank started.

## Cause

The varactor gates are AC-coupled and settle with a time constant near 9 ns after the tank starts (see the vco note on the varactor bias). A 16 ns run of band 6 at 0.9 V read 3.992 GHz where a 40 ns run read 4.009 GHz.

## Fix

The band search still uses 16 ns runs, because the choice only needs the order of the bands. The five fit runs last 40 ns and measure the last 8 ns, and the ten-cycle run warms up for 40 ns before its first judged edge.
