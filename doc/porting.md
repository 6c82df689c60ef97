# Porting note

MICA-Lock takes its detector from K. Park and I.-C. Park, "Fast Frequency Acquisition Phase Frequency Detectors with Prediction-Based Edge Blocking" (KAIST), and keeps the technique of its section III: a switch in front of each flip-flop's clock is opened by the predicted reset, and an edge that arrives during reset is held and replayed afterwards. Nearly everything around the detector has changed. The paper's loop is a 0.18 um CMOS design that it uses to compare acquisition times, while this macro is a 4.0 GHz synthesizer in sky130A held to the binding rows of the MICA-Lock specification.

| Item | Original (section IV of the paper) | MICA-Lock |
|---|---|---|
| Process | 0.18 um CMOS | sky130A, 1.8 V devices only |
| Oscillator | 1.2 to 1.8 GHz, three capacitors for coarse tuning, varactors for fine tuning | LC, 16 bands of a 4-bit cap_mim_m3_1 bank, sliced MOS varactors |
| Reference, division, output | 373 MHz, divide-by-4, 1.49 GHz | 250 MHz, divide-by-16, 4.00 GHz |
| Acquisition | tracking with the control voltage ramping, 28.25 us against 40.14 us for a plain detector | band search by counting, then lock in 1.04 to 1.788 us (model) |
| Detector | switch opened by the reset, with an estimate of the reset while U is high and D low | gates blocked on up·(fb + dn) plus the reset until recovery, input delays, and a clear |

## Frequency plan

The specification fixes a 250 MHz reference and a divide-by-16 feedback path to 4.00 GHz. The period is 4 ns against 2.68 ns in the original, whose reset width the paper does not give. On the extraction our reset overlap is 279, 369 and 220 ps at tt, ss and ff (detector note, section Reset overlap), 5.5 to 9.2 % of the period. By section II of the paper a plain detector would then give the wrong sign from about 327 to 340 deg up to 360 deg, which the specification's phase-sign row (±350 deg) reaches.

The oscillator covers 3.65 to 4.35 GHz at typical in 16 bands, which leaves -5.7 % and +6.8 % for corner shift (the MICA-Lock architecture, section Frequency plan and loop). The vco bench in the whole CI runs of commits 9855848 and 2fa4b9d (schematic, the same figures in both) gives 3.6388 to 4.3317 GHz at tt, 3.4592 to 4.2070 GHz at ss and 3.7873 to 4.4312 GHz at ff, with adjacent bands overlapping by at least 43.918 %.

## Oscillator

The paper describes its oscillator only by range and tuning. The specification asks for an NMOS-PMOS cross-coupled LC core, and we keep it for two reasons:
- The tank sets the frequency, so process and temperature move the bands by about 5 % (above), where a ring's frequency follows every device and wire delay. On this kit an extracted ring runs at 0.45 to 0.8 of its bare schematic (the tool notes, section Design facts), far more than the margin that the bank leaves for corner shift.
- Flicker noise sets a ring's phase noise on this kit (same section). The LC core alone gives -116.6 dBc/Hz at 1 MHz and 0.086 ps of the 0.705 ps jitter estimate at tt (model bench, CI run of 2fa4b9d, oscillator on its schematic, estimate).

The coil is a pi model of 1.5 nH with a Q of 10 at 4 GHz and 27 C, outside every drawn cell. Its aluminium resistance rises with temperature, so at the slow corner and 125 C the Q falls to about 7.2 and the swing to 0.46737 V per side, against a floor of 0.45 V (design review finding DR-7, vco bench, CI runs of 9855848 and 2fa4b9d).

The original's three coarse capacitors become a 4-bit MIM bank. Sixteen bands of overlapping range need a bank LSB of at most 0.6 of the varactor's swing at every corner (DR-2). The varactor is sliced with offset bias so that Kvco stays within ±10 % over 0.55 to 1.25 V. Over the bands Kvco runs from 74.6 to 109.5 MHz/V (bands 13 and 1, model bench at tt, CI run of 9855848; 74.7 to 108.6 MHz/V in the CI run of 2fa4b9d), which the calibration below takes up.

## Devices and supply

Every transistor is a 1.8 V device (nfet_01v8, pfet_01v8 and their lvt forms), and the passives are the kit's res_high_po and cap_mim_m3_1. The macro contains no thick-oxide device. The supply is 1.8 V within 5 % (the MICA-Lock specification), so a 5 V device would add no range. The kit's model of a fully-on nfet_g5v0d10v5 also gives negative thermal noise, so .noise reads low or nan with such a switch, and the jitter estimate rests on .noise.

The kit's 1.8 V devices set three limits on the design:
- At ss, -40 C and 1.71 V the regular thresholds of 0.84 and 0.86 V add up to the supply, and a self-biased inverter runs at almost no overdrive. The output buffer's slicers and the two linear stages of cml2cmos are lvt for that reason (crossing runs).
- The kit's lvt pfet has no model bin below L 0.35, and its narrow lvt nfet bins stop ngspice with a negative pclm. The varactor is therefore nfet_01v8_lvt at L 0.5 with fingers of about 5 um, and the core keeps pfet_01v8 at L 0.15.
- The pump's cascoded sources and sinks need headroom at both ends of vctrl. The usable control range is 0.4 to 1.3 V (the architecture, section Frequency plan and loop), and the band edges are taken there, never at the rails. At tt and trim 4, Iup holds 128.48 uA at 0.9 V and 127.16 uA at 1.3 V, and falls to 120.61 uA at 1.5 V (model bench, CI run of 9855848, schematic). Calibration places the lock point within about ±0.35 V of VDD/2, inside 0.55 to 1.25 V.

The pump's unit current is VDD/3 across a res_high_po resistor of the filter resistor's type, so Icp·R, and with it the bandwidth, is independent of process and temperature.

## Calibration

The original tunes its coarse capacitors and then tracks. Here the logic picks the band and trims the pump before the loop closes (the logic note):
- A binary search counts the oscillator divided by 64 over 512 logic cycles at VDD/2, and needs no divider, because at the target the window holds exactly 512 counts.
- The search result and its neighbour are counted at VDD/3 and 2·VDD/3 over 8192 cycles each. The band whose mean count is nearer the target is kept, which keeps the lock point near VDD/2 and counts both end bands (DR-4, DR-8).
- The kept band's count difference is its gain. A 16-entry table turns it into the trim that holds g·Icp·Kvco at 13,500 uA·MHz/V, where g is the detector-pump gain at the typical lock point (DR-13, DR-20), now 1.25, the centre of the model bench's nine lock-point slopes with the drawn detector and pump simulated as their extractions.

The trim follows the loop gain and not Icp alone, because the loop sees the pump's slope near lock, 1.144 to 1.281 of Icp at the nine lock points of the model bench with both drawn blocks extracted (CI run of 2fa4b9d). While the table centred Icp·Kvco the bandwidth ran 3.26 to 3.60 MHz, with the table for g = 1.15 of the schematics it ran 2.8523 to 2.9937 MHz at the three corners (model, CI run of 9855848), with the table for g = 1.32 it ran 2.68 to 2.99 MHz on the detector's extraction (model bench, hand runs of commit 261a542), and with the table for g = 1.25 it runs 2.765 to 3.056 MHz on both extractions (model bench, CI run of 2fa4b9d). Calibration takes about 0.6 ms, and lock follows in 1.04 to 1.716 us (same run).

## Detector

The reference paper opens the switch on the reset and adds an estimate that predicts the reset while U is high and D is low. Our detector differs from it in four ways (the detector note, section Edge blocking):
- The gate of the reference half blocks on up·(fb + dn) + rstx, and the feedback half mirrors it. A gate driven by up·dn̄·fb alone, as the plan first had it, stopped blocking when dn rose, while the reset cleared the flip-flops only 300 ps or more after the fb edge, and an edge in that gap was lost from ±325 to ±350 deg (DR-1). up·dn keeps the block once both are set, and rstx holds it until the flip-flops have recovered.
- Each input passes two inverters before its own gate, while the other half's predictor takes it undelayed. The block is therefore in place before the delayed edge reaches the gate.
- en_cp low clears both flip-flops and releases the held clocks. A held edge survives every reset, so a state with one flip-flop set is a whole cycle of phase that the detector never drops while the frequencies match (DR-14). The band search runs the detector on clocks of different frequency with the pump off, so the loop closes from the cleared state. The clear's devices load the reset loop, and the reset path was resized to keep the overlap in its window (DR-18).
- A held edge is replayed only if its input is still high when the gate passes. The paper sets no rule on the input's duty, and it dismisses leakage on the held node because the reset is short. Here a held reference edge at +340 deg reaches up 1458 ps after it arrives at the slow, cold crossing (schematic), so the reference duty must stay within 40 to 60 % (the datasheet's operating conditions).

| Delay (ps) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|
| Reset overlap | 279 | 369 | 220 | extracted layout, `signoff/pfd.toml`, hand run on commit 5344aa2 |
| Gate shut after the other pin's edge (prediction time) | 75 | 101 | 57 | extracted layout, `bench/pfd_timing.sp` by hand |
| Gate passing again after the flip-flops recover (blocking window after reset) | 108 | 148 | 86 | schematic, `bench/pfd_timing.sp` by hand on commit 5c92357 |
| Held edge replayed | 1213 | 1664 | 899 | extracted layout, `bench/pfd_timing.sp` by hand |

The first plan asked for the gate to shut within 80 ps of the other input's edge at the slow corner. The schematic met it with 79.5 ps and the extraction missed it with 101 ps, so equal delays of about 100 ps went into both inputs ahead of the gates (design review, DR-25). The architecture (section Blocks) now asks that each gate be shut at least 20 ps before the delayed edge of the other input reaches its own gate. With the shielded detector extracted that margin is 25.9, 32.7 and 23.3 ps at tt, ss and ff (pfd_block_ps, from `bench/pfd_timing.sp` by hand on commit f94943a, in the layout note's table), so the item is closed.

## What the blocking does here

The paper reports a 42.1 % faster acquisition, from a loop that tracks for 28.25 us with its control voltage ramping (section IV). In this loop the band search closes the loop within a band, and it locks in under 2 us without that long tracking. The detector note (section "Edge blocking against a plain detector") compares the two detectors in this loop, in the model and on transistors, and its part "Against the reference paper" explains why the paper's gain in acquisition does not carry over. What the technique secures in this macro is the sign of the detector output up to ±350 deg, which benches pfdcp and pfdedge check at every corner, and its cost is the whole-cycle state that the clear removes at close.
