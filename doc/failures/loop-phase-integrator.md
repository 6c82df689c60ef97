# loop: behavioural divider stuck at the operating point

## What failed

The settling run with the behavioural oscillator stopped with "Timestep too small" at the first time point.

## Cause

The oscillator's phase is integrated on a 1 F capacitor with a 1e15 ohm leak. Without `uic` the operating point treats the capacitor as open, so the integrating current source drove the node to about 1e21 V.

## Fix

The integrating source is held at zero while the time is zero, and the initial phase enters the output expression as a constant instead of as a capacitor voltage.
