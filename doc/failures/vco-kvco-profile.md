# vco: Kvco bump with three varactor slices

## What failed

Three equal slices biased at vdd, 0.77 vdd and 0.56 vdd gave a Kvco of 77 to 92 MHz/V over vtune 0.55 to 1.25 V in band 8 at typical (bench vco_band at eight tuning voltages), which is outside the ±10 % window. Moving weight between the slices by hand traded the top end against the bottom end.

## Cause

With about 0.55 V of swing on each gate, the large-signal C-V curve of one slice spreads over more than 1 V of vtune. The middle slice then added to both neighbours, and the slope peaked in the middle of the range.

## Fix

We measured one 20 um slice alone at seven bias points (0.4 vdd to vdd) at the three corners and searched slice sets and widths for the flattest sum. Two equal slices at vdd and about 0.4 vdd came out best (±3 % predicted at typical, ±11 % worst over corners). The drawn pair gives ±2 % at typical (84.9 to 88.2 MHz/V).
