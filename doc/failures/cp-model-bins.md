# cp: kit model bins (fatal bins and ratios set by total width)

## What failed

- ngspice stopped with "Fatal: Dsub = -0.197 is negative" for nfet_01v8 w=4 l=1 nf=2, and with "Pclm is not positive" for nfet_01v8_lvt of the same size, at every corner. nfet_01v8 w=6 l=0.15 nf=2 failed only at ff, -40 C, and w=6 l=0.15 nf=3 at tt and ff.
- A mirror check showed that pfet_01v8_lvt w=16 l=0.5 nf=8 carries 26 % less current per finger than w=2 l=0.5 nf=1 at the same bias. w=16 nf=1 gives the same current as w=16 nf=8.
- pfet_01v8 at L 1 needs VSG 1.2 V for 0.015 uA/um at tt, so its threshold is near 1 V at long L.

## Cause

The kit selects its model bin from the total width and length, not from the finger width, and a few bins carry parameters that BSIM4 rejects. A device with nf fingers is therefore not nf copies of one finger.

## Fix

- Every mirror ratio in the pump and the bias is a count of identical instances (the 8 uA units cp_up_unit and cp_dn_unit, and the 16/1 PMOS of the bias). nf is used only inside a unit or where the ratio does not matter.
- Each device size is loaded at tt, ss and ff before use, and sizes that stop ngspice were changed (nf=1 at w=4 l=1, w=8 nf=2 instead of w=6 nf=2).
- Analog PMOS use pfet_01v8_lvt.
