# cp: down current spread in the mismatch run

## What failed

The first mismatch run of bench spe (16 samples at tt, trim 6) gave static_phase_error_ps from 3.8 to 92 ps, two samples above 50 ps. Idn had a sigma of 6.7 uA (4.6 %) against 2.7 uA for Iup.

## Cause

The down mirror took its current from two up units into two diode-connected down units. Those two diodes, 4 um by 0.5 um each, set every down sink and had a fifth of the area of the reference's five up units.

## Fix

The down mirror now has five up units and five diode units, as the reference has, and its lvt lift diode carries the same current as the reference's. The supply rose by 24 uA (0.372 mA at tt, bench cp_dc), and Iup and Idn still agree within 0.64 % over vctrl 0.4 to 1.3 V at tt. Idn's sigma fell to 4.0 uA. The row is still missed: 4.6 to 85.9 ps, two samples above 50 ps, because most of the spread comes from the timing of the detector halves and the switch buffers, which mismatch moves by a few ps each.
