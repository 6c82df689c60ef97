# bias: start-up time reported for a core that never started

## What failed

The first bias_start bench took 90 % of the final ibias_vco of the same run as its threshold. Run with the start-up kicker removed from a copy of the block, it printed a start time of 0 ns after en, although the core had stayed in its zero-current state (ibias_vco 4 nA).

## Cause

A core that never starts also reaches 90 % of its own final value at once.

## Fix

A case whose final ibias_vco is below 50 uA (half the nominal 100 uA) now counts as no start, and bias_start_ns prints 1e9. The same copy without the kicker now gives 1e9 when en rises 20 us after the supply has settled, which also confirms that the core has a stable zero-current state that only the level-sensitive kick leaves.
