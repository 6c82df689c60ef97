# loop: ten-cycle run not started in lock

## What failed

In the CI run of 9ddb390 the ten transistor cycles did not start in lock. At tt_27C_1v80 the feedback period shrank from 4000.5 to 3996.3 ps over the ten cycles. At ss_125C_1v71 the start ran 0.23 % fast, and the first judged cycle counted 17 oscillator crossings.

## Cause

The run started from a 0.1 V kick on the tank, warmed up for 40 ns with the pump on, and held vctrl at the lock voltage of the settling run. Two things were wrong with that start:

- The varactor gates were still settling towards their large-signal bias after the warm-up (time constant near 9 ns, see the vco note on the varactor bias), so the frequency kept moving during the judged cycles.
- The lock voltage comes from the behavioural oscillator, whose frequency is fitted on another circuit. At tt the settling run locked at 0.7656 V, where the transistor core runs 560 ppm fast. The core needs 0.7415 V.

## Fix

The whole-macro run now starts from the state of a settled oscillator with its loads (tank, varactor gates, tail, dividers) at the lock band and voltage. vctrl is then corrected on the transistor core with the pump off, by Newton steps with the fitted Kvco, until the feedback period is within 20 ppm of 4 ns. At tt this took two runs (-559.5 ppm, then -4.8 ppm). The reference edges are placed 30 ps either side of the feedback edges of the last correction run.

## Later

The fix above judged the start by the feedback period averaged over each correction run, which hid a tank that was still settling. The loop note on the start's vctrl jump describes what that hid and how the start is judged now.
