# vco: a run by hand settled at another bias current

## What failed

The settled run of the oscillator with its loads (band 8, vctrl 0.9 V, tt_27C_1v80) gave 3.93267 GHz when run by hand with the corner's models and 3.92868 GHz when the same deck ran under `signoff sim`. The bias block's output to the oscillator sat at 0.7672 V in the first run and at 0.7743 V in the second.

## Cause

`signoff` starts ngspice with its own start-up file, which sets `ngbehavior=hsa` for the sky130 models. A plain `ngspice -b` ran without a compatibility mode, and the same deck then settled at a different bias current (the operating points differ in the same way).

## Fix

Runs by hand use a start-up file with the same lines (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`, `set num_threads=1`), found through `SPICE_USERINIT_DIR`, or go through `signoff sim`. Every figure in the vco note comes from `signoff sim`.
