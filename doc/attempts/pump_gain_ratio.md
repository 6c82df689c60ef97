# pump_gain_ratio: charge per ps of phase near lock within 0.95 to 1.05 of Icp

The ratio is printed by bench spe at vctrl 0.55, 0.9 and 1.25 V. It is the product of the detector's width gain and the pump's charge per ps of width difference over its DC current. After the detector repair (see the detector note) the width gain is 1.02 to 1.04 at tt and ss and up to 1.065 at ff. The pump's part is 1.00 to 1.18, so the ratio is 1.05 to 1.22 and the target is missed at 0.9 and 1.25 V at every corner.

## Cause

Runs of the pump alone with ideal drive pulses (doc/pump.md, pump gain near lock) show that the pump's excess comes from the shared dummy node. Each pair turns its dummy switch off first, the switch's channel charge steps the dummy node, and the source node of the other pair follows that step until its own dummy switch opens. The step then reaches vctrl when the vctrl switch closes. With the dummy node held by an ideal follower, the charge per ps of start shift at tt and 1.25 V fell from 1.21 Iup and 1.19 Idn to 1.03 and 1.01.

## Attempt 1: dummy capacitor 0.65 pF

XCDUM went from 9 x 9 um (0.16 pF) to 18 x 18 um. Bench spe at tt (schematic, first-cut detector) gave a charge per ps of width over DC current of 0.997, 1.039 and 1.008 at 0.55, 0.9 and 1.25 V, against 1.022, 1.100 and 1.183 before. The follower's -3 dB bandwidth (the small-signal part of bench/cp_pulse.sp, run by hand at tt) fell from 86 to 40 MHz at vctrl 0.4 V, below the architecture's 50 MHz. Rejected.

## Attempt 2: 0.65 pF and twice the PMOS tail

XMPT went from 48 to 96 um (about 60 uA), because the PMOS pair carries the follower at the low end. The bandwidth at tt became 61.5, 99 and 61 MHz at 0.4, 0.9 and 1.3 V, but at ss_125C_1v71 it was 41.7, 60 and 38.4 MHz (the unchanged pump gives 61.7, 111 and 70 MHz there). Rejected.

## Attempt 3: 0.47 pF with a faster follower

Both tails doubled (XMPT 96 um, XMNT 24 um) and the folded sources at 48 uA each (XMP1 and XMP2 96 um). With 0.65 pF this follower gave 41 MHz at 0.4 V at ss, so the capacitor was cut to 15 x 15 um (0.47 pF), which gave 52, 108 and 71 MHz at 0.4, 0.9 and 1.3 V at ss. The ideal-drive run at tt and 1.25 V then gave 1.12 Iup and 1.10 Idn per ps of start shift, worse than 0.41 pF with the present follower (1.09 and 1.07). A faster follower moves the dummy node during the skew as well, so speed alone does not help. Rejected, and the pump was left as it was.

## Why it is not reached

The step on the dummy node scales as the switch charge over the dummy capacitance. Bringing the pump's part within 1.05 at 1.25 V needs about 0.65 pF at tt, and the follower then needs about 1.5 times its present bandwidth at ss at both ends of the range to keep 50 MHz. Attempts 2 and 3 show that more gm in the present folded cascode buys bandwidth but not a smaller step. A pair of dummy nodes, one for each direction with its own follower, would remove the coupling between the halves, at the cost of a second follower (about 0.1 mA against the pump's 0.6 mA budget). It has not been built or simulated. At 0.55 V a second part remains even with an ideal follower (1.09 Iup at tt), from the up source node still draining its gap charge when the window ends.
