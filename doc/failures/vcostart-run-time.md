# vcostart: start bench three times slower than planned

## What failed

We planned about 10 minutes a run for bench/bias_vco_start.sp. Runs by hand with bench/run_deck.sh took 26 to 42 minutes on one core (tt 28 min, ff at -40 C 42 min), and in a whole CI run beside the other benches the fast-corner runs were still going after 80 minutes.

## Cause

About three quarters of the time goes into the two 4.096 us BIAS periods, not into the oscillator windows. With its bias on and the tank idle near 1.6 V, div2_cml free-runs near 3.7 GHz, and its edges force small steps while nothing else moves.

## Fix

div2_cml has an enable, tied to en_vco, whose inverter pulls the tail mirror's gate to vss and sinks the 50 uA reference while the oscillator is off. The BIAS periods are then quiet. `signoff sim signoff/mica_lock.toml vcostart --corner tt_27C_1v80` took 13.7 CPU-min for its two temperatures (about 6.8 min a run against 28 min before), with the start times unchanged (40.8 ns at -40 C, 41.5 ns at 125 C). The tail current is also saved during BIAS.
