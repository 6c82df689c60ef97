# pfd layout: first shields left the width gain 0.03 high

## What failed

The first shielded drawing (commit 3b2ac65) put ref and fb between grounded met3 shields over grounded met2 tracks 3 and 9, and grounded track 7 under qdn. Bench spe at vctrl 0.9 V gave a width gain of 1.0731 at tt_27C_1v80 and 1.0629 at ss_125C_1v71, against 1.043 and 1.031 on the schematic (`signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0`, extracted detector). The slow corner was 0.032 over, the target being 0.03.

## Cause

The couplings between the halves fell from 5.04 to 2.33 fF. What was left sat where the shields cannot reach: the other input's gate contact and riser among the other half's predictor, and qup and qdn running across the other half's pre, pass and x.

We reran one spe deck at ss_125C_1v71 (vctrl 0.9 V, fb 10 ps early and 10 ps late at its source) on copies of that extraction, with groups of cross-half capacitors moved to ground at their full value on both nets (hand runs):

| Extraction | Width gain |
|---|---|
| as extracted | 1.0633 |
| couplings of qup and qdn to the other half moved to ground | 1.0554 |
| couplings of ref and fb to the other half moved to ground | 1.0461 |
| the same for the other half's predictor nets alone (pass, blk, b1 to b3) | 1.0591 |
| the same for the other half's clk, qs, x and the rest | 1.0483 |
| every coupling between the halves moved to ground | 1.0386 |

Most of the excess came from ref onto the feedback half's clk and fb onto the reference half's qs, 0.05 to 0.09 fF each. The other input's riser dropped across the clk track beside the predictor, and clk floats while its blocking gate is open.

## Fix

- The slot of the other input's gate now stands before the clk slot, outside clk's span, so ref's riser no longer crosses the feedback half's clk (hand deck 1.0600).
- A terminal whose track lies level with the gate row reaches it on li, so no met1 stub passes under qup or qdn (hand deck 1.0625 on its own).
- The predictor's qx slot stands nearer the reset gate than its q slot, so each q reaches 1.2 um less far into the other half and runs beside its pass for 0.4 um instead of 1.6 um (hand deck 1.0593).

Grounded tracks 3 and 9 drawn 0.26 um wide instead of 0.14 um gave the same 1.0625 and more load on the reset loop, so they stay narrow. On the commits after f6d2e67, bench spe gives the width gains of the layout note (section "Detector-pump gain and bandwidth").
