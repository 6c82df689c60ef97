# cp layout: sup above its wiring target

## What failed

With the switching core in place, sup carries 70.0 fF of wiring on the extraction against a target of 40 fF (sdn 36.6 fF), from `signoff extract signoff/cp.toml cp` on commit 584b160.

## Cause

sup reaches the drains of 27 output units spread over the four unit rows, so it runs on about 380 um of met2, and almost all of its load is the fringe along that run: 19.2 fF to vdd (well, rails and source contacts), 13.9 fF to the trim group 3 cascode gates, 7.3 fF to vp in the row above and 6.8 fF to vpc. The strap to the core adds little. sdn has half the drain columns, 2 um high, in two rows.

## What was tried

All figures are the wiring of sup from `signoff extract` on hand builds of the core layout.

| Unit rows | sup |
|---|---|
| 4.0 um high, sup on track 11 of 12 with an empty track below it (commit 319e3ab) | 78.1 fF |
| 4.4 um high, sup on track 11 of 13 with an empty track on each side | 71.2 fF |
| 4.4 um high, sup on the top track with two empty tracks below it | 76.2 fF |
| 4.4 um high, xr and vnr moved next to vpc, sup as in the second row (commit 584b160) | 70.0 fF |

The last arrangement is kept. Moving sup onto met3 over its track gave 15 % less on the earlier layout (Layout, section "Extraction" of the pump), which would still leave it near 60 fF.

## Open

The target needs shorter unit rows or fewer drain columns on sup, which changes the matching arrangement of the unit rows. sup is left at 70.0 fF for now.
