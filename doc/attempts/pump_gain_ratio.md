# pump_gain_ratio: detector-pump gain g within 5 % of its typical value

g is the net charge per ps of phase near lock over Icp. The trim table holds g x Icp x Kvco with g measured at tt_27C_1v80 and vctrl 0.9 V, so the row asks g to stay within 5 % of that value at every corner and control voltage, and within 5 % over the mismatch samples (design review DR-19 and DR-20). Attempts 1 to 4 below were made against the earlier target of 0.95 to 1.05 of Icp, which the trim target on g replaced.

g is printed by bench spe as pump_gain_ratio at vctrl 0.55, 0.9 and 1.25 V, for every mismatch sample too. It is the product of the detector's width gain and the pump's charge per ps of width difference over its DC current. After the detector repair (see the detector note) the width gain is 1.02 to 1.04 at tt and ss and up to 1.065 at ff. The pump's part is 1.00 to 1.18, so the ratio is 1.05 to 1.22 and the target is missed at 0.9 and 1.25 V at every corner.

## Cause

Runs of the pump alone with ideal drive pulses (doc/pump.md, pump gain near lock) show that the pump's excess comes from the shared dummy node. Each pair turns its dummy switch off first, the switch's channel charge steps the dummy node, and the source node of the other pair follows that step until its own dummy switch opens. The step then reaches vctrl when the vctrl switch closes. With the dummy node held by an ideal follower, the charge per ps of start shift at tt and 1.25 V fell from 1.21 Iup and 1.19 Idn to 1.03 and 1.01.

## Attempt 1: dummy capacitor 0.65 pF

XCDUM went from 9 x 9 um (0.16 pF) to 18 x 18 um. Bench spe at tt (schematic, first-cut detector) gave a charge per ps of width over DC current of 0.997, 1.039 and 1.008 at 0.55, 0.9 and 1.25 V, against 1.022, 1.100 and 1.183 before. The follower's -3 dB bandwidth (the small-signal part of bench/cp_pulse.sp, run by hand at tt) fell from 86 to 40 MHz at vctrl 0.4 V, below the architecture's 50 MHz. Rejected.

## Attempt 2: 0.65 pF and twice the PMOS tail

XMPT went from 48 to 96 um (about 60 uA), because the PMOS pair carries the follower at the low end. The bandwidth at tt became 61.5, 99 and 61 MHz at 0.4, 0.9 and 1.3 V, but at ss_125C_1v71 it was 41.7, 60 and 38.4 MHz (the unchanged pump gives 61.7, 111 and 70 MHz there). Rejected.

## Attempt 3: 0.47 pF with a faster follower

Both tails doubled (XMPT 96 um, XMNT 24 um) and the folded sources at 48 uA each (XMP1 and XMP2 96 um). With 0.65 pF this follower gave 41 MHz at 0.4 V at ss, so the capacitor was cut to 15 x 15 um (0.47 pF), which gave 52, 108 and 71 MHz at 0.4, 0.9 and 1.3 V at ss. The ideal-drive run at tt and 1.25 V then gave 1.12 Iup and 1.10 Idn per ps of start shift, worse than 0.41 pF with the present follower (1.09 and 1.07). A faster follower moves the dummy node during the skew as well, so speed alone does not help. Rejected, and the pump was left as it was.

## Attempt 4: a dummy node for each direction

XSUD was moved to its own node dummy_up and XSDD to dummy_dn, each with a copy of the folded-cascode follower and its own 9 x 9 um capacitor (0.16 pF). Each node then carries the idle current of its own pair (Iup flows into dummy_up and Idn out of dummy_dn), and the follower can supply only a few tens of uA. We therefore added a replica of the 27 down units (with their trim gates) from dummy_up to vss and a replica of the 27 up units from vdd to dummy_dn, so that each follower carries only the mismatch. The current between two nodes at vctrl has no other return than the supplies, so any split costs about Icp plus the second follower.

The ideal-drive run at tt (hand run with sign-off's models and settings, schematic) gave 1.010 Iup and 1.001 Idn per ps of start shift at 1.25 V (common end +0.4 uA), against 1.21 and 1.19 with the shared node. At 0.55 V it gave 1.105 Iup and 0.977 Idn (common end +17 uA), against 1.14 and 0.93.

Bench spe was then run by hand (bench/spe.py with sign-off's models and settings, schematic, no mismatch) on the trial pump and on the present pump in the same tree. The present pump in this tree does not repeat the results in the pump note exactly (1.011 against 1.021 at tt and 0.55 V, for example), so the comparison below is between runs made the same way. The third group puts an ideal voltage follower of vctrl on each of the two nodes and has no replicas.

| Corner | Pump | Charge per ps of width over DC current, 0.55 / 0.9 / 1.25 V | Gain ratio | Offset (ps) |
|---|---|---|---|---|
| tt_27C_1v80 | present | 1.011 / 1.065 / 1.199 | 1.047 / 1.104 / 1.244 | +3.3 / +7.2 / +12.5 |
| tt_27C_1v80 | split | 1.075 / 1.030 / 0.993 | 1.114 / 1.068 / 1.032 | -3.2 / +5.3 / +16.8 |
| tt_27C_1v80 | split, ideal followers | 1.047 / 1.040 / 0.987 | 1.086 / 1.079 / 1.023 | +4.8 / +9.3 / +5.6 |
| ss_125C_1v71 | present | 1.018 / 1.135 / 1.142 | 1.039 / 1.158 / 1.169 | +2.1 / +1.8 / +12.1 |
| ss_125C_1v71 | split | 0.993 / 1.058 / 0.920 | 1.017 / 1.079 / 0.947 | -12.7 / +3.7 / +45.6 |
| ss_125C_1v71 | split, ideal followers | 1.089 / 1.079 / 1.041 | 1.113 / 1.101 / 1.061 | +8.6 / +3.4 / -2.0 |
| ff_n40C_1v89 | present | 1.014 / 1.090 / 1.215 | 1.074 / 1.154 / 1.300 | +6.6 / +7.0 / +15.6 |
| ff_n40C_1v89 | split | 0.896 / 1.067 / 1.072 | 0.990 / 1.130 / 1.130 | +1.0 / +6.4 / +13.8 |

The followers were checked with the pump idle at trim 7 and vctrl forced (the small-signal part of bench/cp_pulse.sp, run by hand with both nodes probed). The operating point of the same deck gives the node offsets and the pump's supply current at vctrl 0.9 V.

| Corner | -3 dB at 0.4 / 0.9 / 1.3 V (MHz), shared node | dummy_up | dummy_dn | Supply current, shared / split (uA) |
|---|---|---|---|---|
| tt_27C_1v80 | 85.9 / 196.6 / 119.4 | 93.8 / 202.7 / 102.3 | 61.9 / 138.5 / 126.2 | 372 / 620 |
| ss_125C_1v71 | 61.7 / 110.8 / 70.0 | 65.6 / 102.6 / 60.4 | 43.6 / 93.5 / 74.2 | 300 / 499 |
| ff_n40C_1v89 | 127.5 / 294.3 / 203.5 | 141.1 / 338.8 / 174.7 | 93.3 / 203.0 / 213.1 | 463 / 772 |

The offset of dummy_dn rose to +12.2 mV at 0.4 V at tt (+5.4 mV on the shared node), and dummy_up reached -9.2 mV at 1.3 V at ss (-8.3 mV).

Rejected, and the pump was left as it was. The split removes most of the excess at 0.9 and 1.25 V, but the pump's part moved away from 1 at 0.55 V at tt and ff, the offset at ss and 1.25 V rose to 45.6 ps, dummy_dn fell to 43.6 MHz at ss (most likely from the drains of its 27 replica up units), and the pump drew 0.62 mA at tt and trim 7 against its budget of 0.6 mA. Bench pfdcp and the mismatch run were not made. Unlike the shared node, each node loses its pair's current for the whole pulse while its replica keeps running, so the follower must recover it in every cycle. We expect this to cause the offset at ss, but the node was not probed there. With ideal followers the split still leaves 1.08 to 1.09 at ss at 0.55 and 0.9 V, so that part comes from sup and sdn and not from the dummy node.

## Attempt 5: dummy follower with an output stage, 0.65 pF

The follower got a class-A output stage for the static error under mismatch (see the failure note on the dummy node's idle mismatch), and with it the dummy capacitor could grow to 0.65 pF (18 x 18 um) with 0.48 pF of Miller capacitance, keeping 63, 107 and 85 MHz at 0.4, 0.9 and 1.3 V at ss_125C_1v71 (88, 176 and 141 MHz at tt, small-signal hand runs as in bench/cp_pulse.sp). Bench spe (schematic, commit b9f10b0) gave:

| Corner | g at 0.55 / 0.9 / 1.25 V |
|---|---|
| tt_27C_1v80 | 1.081 / 1.078 / 1.181 |
| ss_125C_1v71 | 1.142 / 1.197 / 1.233 |
| ff_n40C_1v89 | 1.046 / 1.140 / 1.133 |

Against g at tt and 0.9 V this is -3.0 % to +14.4 %. Over the 16 mismatch samples at tt, g ran -9.1 % to +8.5 % about its mean at 0.55 V, -5.1 % to +6.8 % at 0.9 V and -6.3 % to +9.5 % at 1.25 V. The up direction's charge per ps of its own width stayed at 1.19 at tt and 1.32 at ss at 1.25 V, while the down direction's was 1.02 to 1.11.

## Attempt 6: narrower up cascodes

The up source node sup carried about 360 fF, most of it the drains and gate overlaps of the 27 cascodes (24 x 1 um each) against about 95 fF on sdn, so the up pair took four times the down pair's share of the dummy node's step. The unit cascode went to 8 x 1 um, with its two replicas in the cascode bias and the follower's two cascodes (96 to 32 um) at the same density. Bench spe (schematic):

| Corner | g at 0.55 / 0.9 / 1.25 V |
|---|---|
| tt_27C_1v80 | 1.143 / 1.070 / 1.106 |
| ss_125C_1v71 | 1.104 / 1.133 / 1.170 |
| ff_n40C_1v89 | 1.020 / 1.095 / 1.210 |

This is -4.7 % to +13.1 % against g at tt and 0.9 V. At 8 um, though, Iup fell 3.5 % below Idn at ss, 1.3 V and trim 15 (see the failure note on the cascode width), so the pump keeps 12 x 1 um cascodes (48 um in the follower). Bench spe on that pump (commit c5921cf, schematic):

| Corner | g at 0.55 / 0.9 / 1.25 V |
|---|---|
| tt_27C_1v80 | 1.086 / 1.071 / 1.120 |
| ss_125C_1v71 | 1.114 / 1.149 / 1.185 |
| ff_n40C_1v89 | 1.024 / 1.075 / 1.244 |

This is -4.4 % to +16.2 % against g at tt and 0.9 V, and over the 16 mismatch samples g ran -9.7 % to +9.3 % about its mean at tt and -7.3 % to +4.9 % at ss. The static error improved (see the pump note), but the row is still missed.

## Attempt 7: 1.3 pF on the dummy node

On the pump of attempt 6 with 8 um cascodes the dummy capacitor went to 25.5 x 25.5 um (about 1.3 pF) and the follower's output stage to sixteen unit sources with a 32 um common-source device (128 uA), which kept its bandwidth at 57, 109 and 85 MHz at 0.4, 0.9 and 1.3 V at ss_125C_1v71 (80, 190 and 146 MHz at tt) without peaking. The offset search of bench spe, run by hand with sign-off's models and settings (schematic), gave g of 1.052 at tt and 0.9 V, 1.065 at tt and 1.25 V, 1.121 at ss and 1.25 V and 1.129 at ff and 1.25 V, against 1.070, 1.106, 1.170 and 1.210 on the pump of attempt 6. The worst point is still 7.3 % above g at tt and 0.9 V, the pump would draw about 0.54 mA at tt with trim 7 and about 0.6 mA with trim 15, and the mismatch and corner runs were not repeated on it. Not adopted.

## Why it is not reached

With attempts 5 and 6 the pump has the dummy capacitance that attempt 1 found necessary, and sup has about half of its former cascode load, yet g still rises towards 1.25 V at every corner (1.120 at tt, 1.185 at ss, 1.244 at ff against 1.071 at tt and 0.9 V). At 1.25 V the up direction delivers 1.15 (tt), 1.23 (ss) and 1.07 (ff) of Iup per ps of its own width, and at ff the detector's own width gain is 1.067. Attempt 7 halved the step on the dummy node again and brought the worst point from +13 % to +7 %, so the dummy node is not the whole of it. Both pairs still break before they make, so each source node floats at every edge and rises by about 0.1 V, and the charge it hands to the switch that comes on depends on how far the other pair's edge is away. Removing that needs a pair that never floats its source node at any vctrl, which the make-before-break trial in the pump note did not give with the present switches and buffers. Over the mismatch samples the spread of g comes from the same edges, so it follows the same fix.
