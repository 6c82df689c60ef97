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

The follower got a class-A output stage (an nfet common source with eight unit sources as its load, Miller compensated), so its DC output impedance is its folded cascode's 1/gm divided by the output stage's gain. The same 6 uA then moves the offset by 0.1 ps. With a 0.65 pF dummy capacitor the follower keeps 63 MHz at vctrl 0.4 V at ss_125C_1v71 (86 MHz at tt), and the pump draws 64 uA more.
