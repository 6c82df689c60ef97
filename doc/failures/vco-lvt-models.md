# vco: lvt device limits in the PDK

## What failed

A varactor slice of nfet_01v8_lvt with 2 um fingers at L 1 stopped the simulation with "Fatal: Pclm = -0.142818 is not positive" during BSIM parameter checking. A trial core with pfet_01v8_lvt at L 0.15 failed with "could not find a valid modelname".

## Cause

The lvt nfet bin that covers narrow fingers has a negative pclm, and the lvt pfet has no bin below L 0.35.

## Fix

The varactor uses nfet_01v8_lvt at L 0.5 with fingers of about 5 um, which simulate cleanly. The core keeps pfet_01v8 at L 0.15.
