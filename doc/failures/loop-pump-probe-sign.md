# loop: pump charge read with the wrong sign

## What failed

The first ten-cycle run reported about -37 fC of net pump charge in every reference cycle, whatever the sign of the phase error, and four wrong-sign cycles.

## Cause

The loop bench sums the drain currents of the pump devices on vctrl, and assumed that ngspice gives `@m[id]` into the drain for both device types. A DC check of netlist/cp.spice with only the up source on (vctrl forced to 0.9 V) read +152 uA in the pfet switch and +152 uA in the forced source, so a pfet's id is the current out of its drain.

## Fix

The bench now takes a pfet's id as current into vctrl and an nfet's as current out of it. The same run then gave charges whose signs follow the error in every cycle.
