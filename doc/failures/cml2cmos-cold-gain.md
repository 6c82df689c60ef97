# cml2cmos: no gain at ss, -40 C

## What failed

With regular devices in every stage, the crossing run at ss, -40 C, 1.71 V gave no output at 4.7 GHz input (2.35 GHz into the converter) and a duty of 38 % at 4.0 GHz.

## Cause

A self-biased inverter sits at its trip point, 0.79 V there, while the threshold of both device types is close to 0.75 V at ss, -40 C. Both devices run at almost no overdrive, and an AC analysis gave a gain of 0.85 per stage at 2.35 GHz (3.1 at low frequency). Two such stages attenuate instead of squaring the signal.

## Fix

The two linear stages use lvt devices (nfet L 0.15, pfet L 0.35). Their trip point moves to 0.87 V and the gain at 2.35 GHz rises to 2.5 per stage at ss, -40 C. The buffer stages after them see a nearly full swing and stay regular. At ss, -40 C the converter now switches fully at every divider case, with duty 47.5 to 51.6 %.
