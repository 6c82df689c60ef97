# pfd layout: model bench's charge curve missed zero phase with the shields

## What failed

`signoff sim signoff/mica_lock.toml model --corner ss_125C_1v71` on the shielded detector (commit ebe4eae) stopped with "fewer than three curve points near zero phase (trim 1)" after the block decks and calibration, so no loop figure was measured at ss.

## Cause

The bench sets its charge-curve points as source delays (-220, -20, -10, 0, 10, 20 and 210 ps) and takes the slope from the three points within 20.5 ps of zero phase at the pins. The shields add about 4 fF to ground on each of ref and fb, and at equal source delays the pins' phase at ss is now 22.1 ps against 18.2 ps before (hand run of the bench's curve deck at one point on both extractions, ref 4.1 ps and fb 8.0 ps later). The points fall at 2.1, 12.1 and 22.1 ps, and the third is outside the window.

## Fix

The model bench now runs one point of the curve deck at equal source delays at the 4.00 GHz trim and lock voltage first, reads the skew at the pins, and moves every source delay of its curves by it, so that the points fall at -20 to +20 ps at the pins at every corner. The skew read 22.2 ps at ss_125C_1v71 and 12.3 ps at ff_n40C_1v89 with both cells extracted (model bench, hand runs on commit 42ee2aa), and the ss run then measured its three lock points. The slope that the bench prints moved with it: at ff it fell from 1.229 to 1.264 over the three points to 1.144 to 1.215. The earlier points lay at -8 to +32 ps at ff, but the two runs also differ in the trim table (1.32 and 1.25) and so in trim, and the two causes have not been split.
