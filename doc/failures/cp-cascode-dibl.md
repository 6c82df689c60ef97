# cp: up current 4 % low and 6 % mismatch with short cascodes

## What failed

The first cut used 8 um by 0.5 um lvt PMOS sources with 0.35 um cascodes in each 8 uA unit. Bench cp_dc at tt gave Iup 207.5 uA against Idn 214.4 uA at trim 15 and a worst mismatch of 6.6 % over vctrl 0.4 to 1.3 V. Iup also fell by 8 uA towards vctrl 1.3 V.

## Cause

The source devices sat at VDS 0.18 to 0.23 V with a VDSAT of 0.15 V, so their current still depended on VDS. The short lvt cascode has a strong DIBL, so its VSG, and with it the source VDS, moved by 26 to 46 mV between the reference units (drain at 0.6 V) and the pump units (drain at vctrl plus the switch drop). The NMOS chain had no such error, so the two directions parted.

## Fix

- Sources are 16 um by 0.5 um (0.5 uA/um, VDSAT near 0.1 V) and cascodes 24 um by 1 um. Mismatch fell to 1.1 to 1.5 % at tt, ss and ff.
- A diode-connected lvt PMOS above the reference resistor lifts the reference unit drains to about 1.1 V, the middle of their range in the pump, and a matching diode does the same in the down mirror. The residual output-resistance error now splits either side of vctrl 0.9 V, and the tt mismatch is 0.5 to 0.7 %.
