# cml2cmos: cross-coupled keeper latched the converter

## What failed

The first cut coupled the two sides with a pair of small cross-coupled inverters after the second stage, to force complementary edges. Driven alone at ss, 125 C from a CML source of 0.1 V per side at 2.35 GHz, its output stayed at vdd. Behind a weaker divider variant at 0.8 V common mode and 4.7 GHz it stayed low for the whole run.

## Cause

The keeper is a latch. The self-biased first stage is a linear amplifier with a gain of only 2.4 to 4.5 at 2.35 GHz, so with a small input its output cannot overpower the keeper, and the second stage holds whatever state it started in.

## Fix

The keeper was removed. The inn side now only balances the load on the divider, and the duty cycle follows from the self-bias, which puts every stage at the same trip point. The converter now gives full swing from 0.06 V per side at ss, 125 C, with duty 48 to 51 %.
