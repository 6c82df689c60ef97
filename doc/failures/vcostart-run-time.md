# vcostart: start bench three times slower than planned

## What failed

We planned about 10 minutes a run for bench/bias_vco_start.sp. Runs by hand with bench/run_deck.sh took 26 to 42 minutes on one core (tt 28 min, ff at -40 C 42 min), and in a whole CI run beside the other benches the fast-corner runs were still going after 80 minutes.

## Cause

About three quarters of the time goes into the two 4.096 us BIAS periods, not into the oscillator windows. With its bias on and the tank idle near 1.6 V, div2_cml free-runs near 3.7 GHz, and its edges force small steps while nothing else moves.

## Fix

None in the circuit yet: the free-running divider is listed as pending (div2_free_run), because it can also hide a dead oscillator from the count. The bench keeps the real divider and the real sequence, follows only the first 256 ns of each START window, and has a 110-minute time-out.
