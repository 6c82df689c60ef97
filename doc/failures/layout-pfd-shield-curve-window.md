# pfd layout: model bench's charge curve missed zero phase with the shields

## What failed

`signoff sim signoff/mica_lock.toml model --corner ss_125C_1v71` on the shielded detector (commit ebe4eae) stopped with "fewer than three curve points near zero phase (trim 1)" after the block decks and calibration, so no loop figure was measured at ss.

## Cause

The bench sets its charge-curve points as source delays (-220, -20, -10, 0, 10, 20 and 210 ps) and takes the slope from the three points within 20.5 ps of zero phase at the pins. The shields add about 4 fF to ground on each of ref and fb, and at equal source delays the pins' phase at ss is now 22.1 ps against 18.2 ps before (hand run of the bench's curve deck at one point on both extractions, ref 4.1 ps and fb 8.0 ps later). The points fall at 2.1, 12.1 and 22.1 ps, and the third is outside the window.

## Fix

Not fixed. The curve points of the model bench follow the pin-phase offset of the drawn inputs, and the bench must place them around the measured zero instead, or the shields must load ref and fb less. Until then the model bench fails at ss on the shielded detector, and tt and ff have not been run.
