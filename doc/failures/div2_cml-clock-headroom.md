# div2_cml: clock pair too narrow for a 0.8 V tank common mode

## What failed

We tried clock pairs of w=8 to halve the input capacitance from 40 fF to 21 fF per side. At ss, 125 C with the tank common mode at 0.8 V the output swing fell to 0.14 V and the 3.4 GHz case stopped dividing.

## Cause

The clock pair is driven DC-coupled from the tank. At 0.75 mA a narrow lvt pair needs close to 0.8 V of VGS, so its sources sit near 0.1 V and the tail mirror leaves saturation. The latch current, and with it the swing and the latch gain, collapse.

## Fix

The clock pairs stay at w=16 lvt, which keeps the tail node at 0.2 V or more in the worst case. With w=12 the divider still worked (0.30 V swing at 0.8 V, 32 fF), but with little margin. The input capacitance is 37 to 40 fF per side over the corners (bench div2_cml), and the oscillator must absorb it in its tank.
