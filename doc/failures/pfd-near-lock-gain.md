# pfd: output width moved 1.14 ps per ps of phase near lock

## What failed

In bench spe the up width less the dn width at the detector outputs moved 1.09 to 1.18 ps per ps of pin phase near the lock point (1.14 at tt), so the pump saw a larger phase than the pins did. Through the charge per ps of phase this raised the loop's gain by the same factor at every corner.

## Cause

We ran the spe point deck by hand at tt, vctrl 0.9 V, with fb 0 and 20 ps late and every internal edge of the two halves measured at VDD/2 (schematic). Each edge pair should part by exactly 1 ps per ps. It parted by:

| Node pair | ps per ps of pin phase |
|---|---|
| ind (after the input delay) | 0.998 |
| clk (after the blocking gate) | 1.043 |
| q rise | 1.041 |
| up and dn rise | 1.085 |
| up and dn fall, dn less up | -0.051 |
| total width gain | 1.136 |

Two couplings between the halves account for almost all of it, and both act only when the two edges fall within a transition time of each other.

- Blocking gate, 0.043. The other input's pfet in the predictor (XMBP2) has its drain tied to pass through XMBP3, which is on while qx is low. Its gate edge kicks pass above vdd for a few tens of ps, and the nfet of the blocking gate then passes its own edge faster the closer the other edge came before it. With that gate tied to vss in a copy, the clk nodes parted by 1.0005.
- q loads, 0.09 on rise and fall together. q drives the reset NAND and the other half's predictor, whose Miller charge depends on the other flip-flop's state. The later q rose and fell more slowly when the earlier one had just switched, and the output drivers, fed from q, carried it to up and dn.

## Fix

- The output drivers take their own inverter from x (XMSN and XMSP, sized as the q inverter), so the state-dependent load stays on q and off the output path.
- XMBP2 is 0.42 um instead of 1 um. The clk nodes now part by 1.019 ps per ps.
- XMOTP went from 0.84 to 0.6 um, because the lighter output node made the upb fall lead the up rise by 11 ps and moved the static offset by 6 ps at vctrl 0.9 V. The windows of the up and dn pumps are now as long as before.

After the fix the width gain is 1.034 to 1.039 at tt (bench spe). The corners are in the detector note.
