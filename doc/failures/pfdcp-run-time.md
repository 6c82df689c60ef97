# pfdcp: sweep too slow, then too coarse

## What failed

The first detector-pump sweep ran each point with alterparam, reset and its own operating point. A point took 23 s at tt, so the 140 phase points alone would have taken 54 minutes. Larger step limits cut the time but moved the small net charge near zero phase. Over four cycles at +5 deg, 40 ps gave +24 fC against +31 fC at 10 ps, and 100 ps gave -39 fC against -25 fC with an earlier pump.

## Cause

The reset re-expanded the kit models (2.2 s), and the pump's bias loop needed about a thousand Newton iterations to find its operating point (1.4 s). Most of the rest went into the step limit, because every time step evaluates about 300 BSIM4 devices. With large steps the edges of the pump current are not resolved well enough for the small net charge near zero phase.

## Fix

- The operating point is solved once, with vctrl held at VDD/2, and every point starts from it with uic. The pulse sources are changed with alter, so the deck is parsed once for each sweep.
- The step limit is 20 ps within 20 deg of zero phase, which keeps the charge at +-5 deg within a tenth of its 10 ps value. Further out, and at the frequency points, the net charge is ten times larger and 50 ps is used.
- Three cycles are judged instead of four, and each frequency point runs for the shortest span that holds whole beats and at least two of them (8 to 80 ns).

`signoff sim signoff/mica_lock.toml pfdcp --corner ss_125C_1v71` now takes 11.7 minutes on one core, against the 10 minutes we aimed for.
