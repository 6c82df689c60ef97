# model bench: pump currents of every trim in one sweep

## What failed

The model bench first measured Iup and Idn of all 16 trim codes in one DC sweep, with one pump held up and one held down for each code and an idle pump, 33 pumps on a shared vctrl behind their own sense sources. At tt the sweep from 0.3 to 1.4 V had not finished after ten minutes and ngspice had grown to 6 GB, so it was stopped.

## Cause

Every pump carries its own reference loop (VDD/3 divider, amplifier, mirror), whose operating point needs about a thousand Newton iterations (see the pfdcp note on run time). With 33 loops in one matrix the iterations no longer converge step by step, and the matrix is large enough that each iteration is slow.

## Fix

The deck holds three pumps (up, down and idle) and steps the trim bits with `alter` in the control section, one DC sweep of 23 points for each code, each sweep starting from the last operating point. All 16 codes take 55 s at tt.
