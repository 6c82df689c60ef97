# spur: drift search on the .meas charge

## What failed

At ff_n40C_1v89 the search for the drift-free feedback phase stopped at a phase where `meas tran ... integ i(vsense)` gave +0.05 fC a cycle, well inside its 0.05 fC tolerance. In the ripple run that followed at the same phase, vctrl rose steadily by 17 uV every reference period, which is about 0.33 fC a cycle on the 19.5 pF of the filter at that corner.

## Cause

The trapezoid of the same sense current as written by `wrdata`, over the same eight periods, gives 0.32 fC a cycle, which agrees with the drift of vctrl. The `.meas` integral disagreed with both by 0.26 fC a cycle at ff_n40C_1v89, and by 0.02 fC a cycle at ss_125C_1v71. We have not found why.

## Fix

The bench writes the sense current with `wrdata` and takes the net charge a cycle as its mean over whole periods from `spurmeas`, which integrates the samples exactly as straight segments. The search and the ripple run both use it.
