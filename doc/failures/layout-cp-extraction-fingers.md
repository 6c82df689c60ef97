# cp layout: the finger-split extraction tripled the loop benches' run time

## What failed

With the pump's layout key in the models configuration, bench pfdedge at tt_27C_1v80 took 8.4 CPU-min against 2.6 CPU-min with only the detector extracted (hand runs, `signoff sim signoff/mica_lock.toml pfdedge`, both met). Every bench that holds the pump would have grown alike, which puts the whole CI far past its budget.

## Cause

Magic writes every finger as a transistor of its own, so the pump's 270 schematic devices became 723 (an up unit's w=16 nf=4 source is four w=4 devices). Each finger is also simulated in the kit's model bin for its own width (3 to 5 um) instead of the bin of the device's total width that the schematic was sized in (doc/failures/cp-model-bins.md).

## Fix

`layout/cp_devices.py` joins the fingers back into the schematic's devices. Fingers with the same model, length, gate, bulk and source-drain pair form one group, and the group is cut as the schematic cuts the same place (the eight XMOP sources stay eight w=16 nf=4 devices). Each device takes the schematic's name and drain, so that the benches' probes of the switch currents (`@m.xcp.xsuo...[id]`) read the same devices as on the schematic. Nets that Magic named from a label must agree, and a group that matches no schematic device, or more than one way of cutting, stops the build. Areas and perimeters are summed, and every wiring capacitor is kept as Magic wrote it. `make` writes the result to `build/extracted/cp_devices.spice` after `signoff extract`, and the models configuration simulates it through the cell's `extracted` key, which signoff matches against the schematic. The same first transient of pfdedge's sweep took 8.1 s against 17.8 s, with its charge within 0.1 % (565.0 against 564.6 fC), and the whole bench 3.4 CPU-min at tt.
