# pfd layout: first shields left the width gain 0.03 high

## What failed

The first shielded drawing (commit 3b2ac65) put ref and fb between grounded met3 shields over grounded met2 tracks 3 and 9, and grounded track 7 under qdn. Bench spe at vctrl 0.9 V gave a width gain of 1.0731 at tt_27C_1v80 and 1.0629 at ss_125C_1v71, against 1.043 and 1.031 on the schematic (`signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0`, extracted detector). The slow corner was 0.032 above the schematic, where 0.03 is allowed, and tt sat on the limit.

## Cause

The couplings between the halves fell from 5.04 to 2.33 fF. What was left sat where the shields cannot reach: the other input's gate contact and riser among the other half's predictor, and qup and qdn running across the other half's pre, pass and x.

We reran one spe deck at ss_125C_1v71 (vctrl 0.9 V, fb 10 ps early and 10 ps late at its source) on copies of that extraction, with groups of cross-half capacitors moved to ground at their full value on both nets (hand runs):

| Extraction | Width gain |
|---|---|
| as extracted | 1.0633 |
| couplings of qup and qdn to the other half moved to ground | 1.0554 |
| couplings of ref and fb to the other half moved to ground | 1.0461 |
| every coupling between the halves moved to ground | 1.0386 |

On the drawing with the li terminals below (1.0625), the couplings of ref and fb to the other half's predictor nets alone (pass, blk, b1 to b3) moved to ground gave 1.0591, and those to its clk, qs, x and the rest 1.0483.

Most of the excess came from ref onto the feedback half's clk and fb onto the reference half's qs, 0.05 to 0.09 fF each. The other input's riser dropped across the clk track beside the predictor, and clk floats while its blocking gate is open.

## Fix

Each change was tried on the same deck at ss, on drawings between commits 3b2ac65 and f6d2e67 (hand runs):

- A terminal whose track lies level with the gate row reaches it on li, so no met1 stub passes under qup or qdn (1.0625).
- The slot of the other input's gate now stands before the clk slot, outside clk's span, so ref's riser no longer crosses the feedback half's clk (1.0600).
- The predictor's qx slot stands nearer the reset gate than its q slot, so each q reaches 1.2 um less far into the other half and runs beside its pass for 0.4 um instead of 1.6 um (1.0593).

Grounded tracks 3 and 9 drawn 0.26 um wide instead of 0.14 um gave the same 1.0625 and more load on the reset loop, so they stay narrow. At tt, li that reaches only part of the way for the remaining terminals gave no change either (1.0667 against 1.0665).

The same deck at tt, fb 10 ps either side of lock, then split the drawing of f6d2e67 (1.0665): its couplings of ref and fb to the other half moved to ground gave 1.0481, those to the other half's clk, qs and x alone 1.0543, and those of qup and qdn 1.0595. Grounded met1 now stands on both sides of the other input's gate through the gate row, between it and the gates of x and clk, which gave 1.0634 (commit f94943a). Bench spe on that commit gives the width gains of the layout note (section "Detector-pump gain and bandwidth"), within 0.03 of the schematic's at every corner.
