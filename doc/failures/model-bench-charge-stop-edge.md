# model bench: charge runs stopped on a source edge

## What failed

The first pump curves at tt (trim 6 at 0.81 V and 0.739 V) stopped with "Timestep too small" at 11.0 ns in most points, with the charge of the read cycle already measured. The bench treats any such line as a failed run, so no curve came out.

## Cause

Each point ran to the end of its read cycle, START + 3 periods - half a period, which is exactly where the 4 ns sources start a falling edge (1 ns + 40 ps rise + 1.96 ns high + 2 periods). A stop on a breakpoint left ngspice with a step of 5e-24 s.

## Fix

The model bench runs its own charge deck around the pump bench's circuit and start state, and stops half a nanosecond after the read cycle, where no edge lies. Halving the time step moved the charge at +25 ps by 0.05 fC (about 0.3 ps of phase).
