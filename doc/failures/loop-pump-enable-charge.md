# loop: charge dumped by a late pump enable

## What failed

In the whole run the ten-cycle run at tt_27C_1v80 gave one wrong-sign cycle, and at ss_125C_1v71 seven, with a count of 17 in the second cycle. The first cycles carried 92 fC (tt) and 181 fC (ss) of up charge for an error of 29 ps, falling over four cycles.

## Cause

The bench enabled the pump 1 ns before the first judged edge. The pump's unit-current reference settles in about 200 ns after en, and its slewing nodes pushed charge into vctrl. The oscillator then ran fast, and the error crossed zero and kept falling.

## Fix

The pump is on from the operating point, where its reference is already settled, and the reference runs through the 40 ns warm-up aligned with the warm-up's feedback edges. The first judged charge at tt is now 4.6 fC for a 26 ps error, and no cycle has the wrong sign there.
