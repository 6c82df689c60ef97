# model bench: hand runs without sign-off's ngspice init file

## What failed

Oscillator points rerun by hand from the settled record of a tt model bench run, with decks identical to the bench's apart from their title, read band 1 at 0 V as 4.1638 GHz where the bench had 4.1517 GHz, and the first probe run moved the tail gate by 5.8 mV where the bench's moved it by none. A comparison of probe passes made that way showed no effect of the second pass, which was wrong.

## Cause

Sign-off starts ngspice with `SPICE_USERINIT_DIR` pointing at the run's `spice/` folder, whose `.spiceinit` sets `ngbehavior=hsa`, `numdgt=10` and `ng_nomodcheck` among others. The hand runs were started from Python without it, so ngspice ran with its own defaults and the kit's models behaved differently.

## Fix

Hand runs of bench functions set `SPICE_USERINIT_DIR` to the `spice/` folder of a sign-off run. Note that `bench/run_deck.sh` does not set it either, so its runs carry the same difference. With it the two-probe run gave 4.151654 GHz, the bench's figure, and the probe comparison in the model bench note was made again that way.
