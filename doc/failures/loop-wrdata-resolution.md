# loop: repeated time points in a long waveform table

## What failed

pllmeas refused the 3 us settling table with "time does not rise" at row 107022.

## Cause

wrdata prints nine digits, so two solver points 0.05 ps apart at 1.1 us print as the same time.

## Fix

The table reader drops a row whose printed time equals the one before it, and still refuses a time that falls. A known-answer test covers the repeated row.
