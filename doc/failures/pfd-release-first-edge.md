# pfd: first edge after the clear's release comes late

## What failed

The first release run of bench pfdstates raised en 100 ps before a reference edge at the pin, with fb 30 ps late, and expected the first judged cycle to pump up. At ss_125C_1v71 (schematic) it pumped -0.37 fC in that cycle and +2.07 fC in the next, so release_errors read 1 although no edge was lost.

## Cause

While en is low the clear nfet holds pre near ground against the precharge. After en rises, pre must charge through the two 0.84 um pfets in series before the flip-flop can take a clock edge. The reference edge reached its flip-flop while pre was still rising and set it 29 ps late (up at 5.644 ns against 5.615 ns in the same cycle of a run without the release), which turned a 30 ps lead into a lag of about 1 ps for one cycle.

## Fix

The release runs now take fb 100 ps late and early, so that a late first edge keeps its sign while a lost or invented edge still gives a cycle of the wrong sign. The bench prints both judged cycles of each release run. The circuit is unchanged, because in the macro en rises about 1.3 ns after a reference edge at ss, and an fb edge that happens to follow the release closely costs a small phase error in one cycle.
