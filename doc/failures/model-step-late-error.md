# model: a late phase step started as an early one

## What failed

A known-answer test of the plain-detector option ran `mica_model --step` with the feedback 3.9 ns late, to put the next reference edge into the reset. The blocking detector held no edge and the plain one lost none. The run started with the feedback 100 ps early, not 3.9 ns late, and the command gave no warning.

## Cause

The phase-step mode puts the first reference edge at 1 ns and sets the oscillator phase so that it crosses `ratio` cycles at the first reference edge plus the error less the divider delay. For a crossing later than one feedback period (4 ns at 4 GHz) the phase set at time zero is negative, so the oscillator crosses a multiple of `ratio` once before the first reference edge. That extra feedback edge came 0.1 ns ahead of the reference edge and set the start. The mode checked only that the error was under one reference period.

## Fix

`phase_step` now refuses a crossing later than one feedback period, as it already refused one before time zero, and `mica_model --step` stops with status 2 on either. The unit test `phase_step_range` checks that a 2.9 ns step starts 2.9 ns late (within the 12 ps that the first up pulse takes off) and that 3.9 ns is refused. The test of the plain-detector option now uses band 15 from VDD, out of reach of 4 GHz, where the feedback slips (model, hand run on the test's own parameter set: 4 edges held and none lost with blocking, 2 lost and none held with the plain detector over 0.2 µs). The loop bench's steps of 1 ns were never affected.
