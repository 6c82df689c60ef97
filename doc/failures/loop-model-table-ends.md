# loop: model slower than the settling run at ff

## What failed

In the first run of the model comparison at ff_n40C_1v89 the model's phase-step response was much slower than the settling run's: 565.6 against 347.9 ps at 100 ns, 121.8 against -83.0 ps at 200 ns. model_error_pct was 45.2 (rms 45.2 %, largest difference 25.8 % of the step), against 7.8 at tt_27C_1v80.

## Cause

The step at ff starts at 1.07 V. At ss the same step took vctrl 0.33 V above its start, so at ff it passes the last point of the fit (1.3 V) while the error is large. The behavioural oscillator's B source evaluates its table with ngspice's pwl function, which carries the end segments on linearly (a hand check gave 2.22 at 1.5 V for a table from 0.4 V, 1 to 1.3 V, 2). The model holds the end values of its table, so above 1.3 V its oscillator stopped speeding up while the settling run's kept on. At tt the step starts at 0.81 V, 0.49 V below the end of the table.

## Fix

The model's table is extended to 0 V and VDD along the fit's end segments, so the model sees the settling run's own oscillator. Neither is a measurement of the transistor oscillator above 1.3 V.
