# cp: the idle current difference moved the dummy node under mismatch

## What failed

Bench spe's mismatch run at tt_27C_1v80 gave static_phase_error_ps up to 55.5 ps in 10 of its 16 samples (the other six stopped on a bench fault since mended, see the note on the currents from other devices), and sample 1 sat at -24.5 ps at vctrl 0.9 V with Iup 142 uA and Idn 136 uA in its own pump. The DC difference alone accounts for about 10.6 ps (6 uA over a 290 ps overlap, at 0.164 fC/ps).

## Cause

Between pulses both currents flow into the dummy node, so the follower must absorb Iup - Idn. The folded cascode did that at its own 1/gm, 2.6 mV per uA, so the dummy node sat off vctrl by ΔI/gm. Each source node rests on the dummy node between pulses and on vctrl during them, so at every edge sup and sdn carried that offset into vctrl (about 0.14 fC per mV for both pairs together). The offset and the DC difference have the same sign, so they add.

The split was found by removing the mismatch from one group of the pump at a time in sample 1 (a .param mismatch_factor=0 inside the group's subcircuit, hand runs with sign-off's models and settings, vctrl 0.9 V, schematic):

| Mismatch removed from | Offset (ps) |
|---|---|
| nothing | -24.6 |
| the whole pump | +1.7 |
| the detector | -19.0 |
| the switch buffers | -24.9 |
| the dummy follower | -25.9 |
| the source and mirror units | -1.4 |

A 6 uA current source into or out of the dummy node of the pump without mismatch moved the offset from +8.5 ps to -4.7 and +22.1 ps.

## Fix

The follower got a class-A output stage (an nfet common source with unit sources as its load, Miller compensated), so its DC output impedance is its folded cascode's 1/gm divided by the output stage's gain. With four output units the same 6 uA moved the offset by 0.1 ps (+9.8 to +9.9 ps, hand runs as above). The pump keeps eight output units (64 uA) and 0.65 pF on the dummy node, with which the follower reaches 62 MHz at vctrl 0.4 V at ss_125C_1v71 and 86 MHz at tt (see the pump note). The mismatch run at tt then gave 2.1 to 44.0 ps (commit b9f10b0), and 1.5 to 34.3 ps with the 12 um up cascodes that followed (commit c5921cf).
