# loop: slope across the ten cycles below the model's on both extractions

## What failed

With both drawn cells extracted and the route in the core netlist, the loop bench at tt_27C_1v80 gave a ten-cycle slope of 0.1117 fC/ps (mean charges +3.157 and -2.863 fC at mean errors +40.15 and -13.73 ps), while the model's pump curve gives 0.1382 fC/ps over the same phases, so slope_error_pct is 23.7 % against 10 % (hand run on commit 50f4104). Every other loop row was met there: settled, no count error, no wrong sign, 20 corrections, model_error_pct 5.20, power 16.19 mW. At ss_125C_1v71 it read 10.9 % (0.0963 against 0.1067 fC/ps) and at ff_n40C_1v89 2.6 % (0.1941 against 0.1890 fC/ps), with every other loop row met at both. With the pump's schematic the same comparison read 8.84 % at tt and 4.65 % at ss.

## Cause

Not traced yet. Both curves cross zero near the same phase (the model's curve at +13.8 ps, the loop's probes at +12.6 ps), so it is the slope and not the offset that differs. The model's curve is measured with vctrl held by a source, while in the ten cycles vctrl moves by each cycle's charge through the filter's resistor, and the pump's switching core now carries its extracted wiring. Which of the two the difference follows has not been split.

## Fix

None yet. The row stays on signoff/pending with its figure. The model's bandwidth rests on the steeper curve, so the loop's own bandwidth may lie up to about a fifth lower than the model's figure.
