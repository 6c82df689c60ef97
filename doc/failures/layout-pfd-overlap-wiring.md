# pfd layout: reset overlap lengthened by the wiring

## What failed

The first drawn detector placed one routing channel of 25 met2 tracks between the pfet and nfet rows (51.8 x 16.15 um). On its extraction the overlap bench gave 524 ps at tt, 696 ps at ss and 415 ps at ff, against 233, 317 and 181 ps for the schematic without its estimated wire loads.

## Cause

The extraction held 173 fF of wiring. The reset loop (q, rstb, rst, pre, x) carried 13 fF on each q, 14 fF on rst, 6.5 fF on rstb, 6.3 fF on x and 4.0 fF on pre, where the schematic had assumed 5, 3, 1, 0.5 and 0.5 fF. Every crossing of the channel took a full-height met1 or poly column, and the long global tracks ran at minimum spacing beside each other. Leaving out one group of capacitors at a time at ss shortened the overlap by 145 ps (both q), 133 ps (rst), 99 ps (rstb), 93 ps (x) and 81 ps (pre).

## Fix

- The rows now face each other across a 1.26 um gate row, and the met2 tracks run over both rows, so a shared drain or gate reaches its track within about 1 um.
- The flip-flop and the predictor inputs sit next to the reset gate, and the loop nets keep to the middle tracks with quiet neighbours.
- Wires between vias are 0.14 um wide, and ref and fb run on met3.

The cell is now 51.8 x 6.95 um with 96 fF of wiring. The loop carries 5.8 and 5.6 fF on qup and qdn, 4.5 fF on rst, 2.2 fF on rstb, 2.7 fF on x and 1.3 fF on pre. The overlap is 347 ps at tt, 464 ps at ss and 274 ps at ff, so the slow corner still misses the 400 ps limit.

## Open

The layout alone will not close the last 64 ps, because the loop spans both halves and the schematic's estimates are below what this drawn loop reaches. Drawn and extracted with MRN/MRP at 1.0/2.0 um, MF1N at 1.0 um and MF2P at 2.0 um, the same layout gave 289 ps at tt, 384 ps at ss and 226 ps at ff. That sizing changes the schematic, so it is not drawn here. It leaves the prediction time unchanged. The drawn wiring lengthens that time too, and the detector timing bench gives 100 ps at ss on the extraction against the 80 ps allowed (71 ps with no wiring). Leaving out the wiring of pass or of blk shortened it by 17 and 12 ps.

The figures above come from the bench with inverter stand-ins for the detector's loads. With the pump and the lock detector themselves as loads (their schematics, since they are not drawn), the overlap on the same extraction is 348, 465 and 276 ps.

The detector has since been drawn with its clear and the resized reset path (doc/attempts/pfd_reset_overlap.md).
