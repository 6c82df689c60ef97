.subckt coil a b vss
* Series loss is aluminium, so tc1 is pinned to 27 C by its own model and not left to the simulator's tnom.
.model coil_metal r tnom=27 tc1=3.9e-3
Lcoil a mid {1.5n*coil_scale}
Rcoil mid b coil_metal r=3.77
Ca a vss 40f
Cb b vss 40f
.ends coil
