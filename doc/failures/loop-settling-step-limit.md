# loop: settling run edges off by tens of ps

## What failed

With the settling run started as a clean 1 ns phase step, its phase error at tt_27C_1v80 did not fall smoothly. Over the first 30 reference cycles it went 955.8, 891.0, 884.8, 883.6, 862.2, 810.0 ps, where the same deck with a 10 ps step limit gave 953.5, 933.3, 910.4, 886.2, 859.5, 832.2 ps. The worst edge was 42 ps off.

## Cause

The behavioural divider makes its edge from a smooth square, a B source in time, and two kit inverters. The solver does not see the square's transition of about 50 ps in advance. While the phase error is large, the feedback edge falls in a quiet part of the cycle, where the 100 ps step limit let the solver step across most of the transition.

## Fix

The step limit is 50 ps. Hand runs of the first 130 ns of the settling deck at tt_27C_1v80 (schematic), from the same start:

| Step limit | Worst edge against 10 ps | CPU seconds per simulated ns |
|---|---|---|
| 100 ps | 42 ps | 0.10 (a run of 300 ns) |
| 50 ps | 12 ps | 0.13 |
| 20 ps | 3 ps | 0.21 |
| 10 ps | | 0.33 |

50 ps keeps the error near 1 % of the step for 27 % more time than 100 ps. 20 ps would have doubled the settling run, which is the longest part of the bench.
