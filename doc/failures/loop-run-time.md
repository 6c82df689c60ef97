# loop: bench too slow for the CI budget

## What failed

In the first CI run the loop bench took about 8 minutes for each 40 ns run of the whole macro, and the whole CI took 85.8 minutes for 13 rows against a budget of 40 minutes on 8 cores.

## Cause

The band search (16 ns runs) and the five fit runs (40 ns) simulated the whole macro from a kick on the tank and waited for the varactor gates to settle in every run. The ten-cycle run added a 40 ns warm-up and 80 ns of judged cycles on the whole macro.

## Fix

- The band search and the fit run the oscillator with its coil and loads alone, each from the state of one settled run at that corner, and count over 10 ns. The divider delay is measured in the same runs.
- The ten-cycle runs start from a settled tank with vctrl already corrected, so they need no warm-up and last 46 ns each. The late and early runs go in parallel.

`make lock` at tt_27C_1v80 now takes 13.3 CPU minutes, of which the settling run with the behavioural oscillator takes 5.2. The bench took 10.4 CPU minutes at ss_125C_1v71 and 18.7 at ff_n40C_1v89, where the settling run alone took 9.0.
