# cp layout: wiring of the edge nets raised the loop gain near lock

## What failed

With both cells extracted, bench spe at tt_27C_1v80 gave a detector-pump gain g of 3.41 to 3.55 at vctrl 0.55 to 1.25 V, against 1.17 to 1.22 with the detector alone extracted, and the model bench's charge curve at the 4.00 GHz lock point rose 3.45 times Icp per ps over the three points nearest zero (hand runs of the first pump layout). The model's bandwidth at tt was 8.3 to 8.6 MHz. Away from lock the curve kept its slope of about 1.2 Icp per ps, so the excess lives within a few tens of ps of zero, where the up and down edges of the detector come together.

## Cause

The switch rows carried the up-path nets (up, upb, the buffers' mid nodes, ups, upbs) and the down-path nets side by side on 0.4 um tracks, and on neighbouring spines. Near lock both paths switch within a few ps of each other, so each edge slows or speeds the other by an amount that depends on the phase. The extraction had 30 fF between the two paths (dn to upb 6.1 fF, the mid nodes of XBDN and XBUPB 5.2 fF, dns to upbs 3.6 fF).

We ran one spe deck (vctrl 0.9 V, the two points 25 ps either side of lock) on copies of the extraction, each with one group of capacitors changed. The detector's width gain is the change of the up-less-down pulse width per ps of phase.

| Pump netlist (detector extracted in all) | Width gain | g |
|---|---|---|
| devices only, no wiring capacitance | 1.143 | 1.21 |
| wiring on the four inputs only, each capacitor to ground | 1.260 | 1.32 |
| all wiring but the inputs', to ground | 1.148 | 1.45 |
| all wiring to ground | 1.264 | 1.64 |
| paths kept apart by en and the trim bits, as extracted | 1.370 | 2.11 |
| the same, couplings of up to upb and dn to dnb to ground | 1.266 | 1.80 |
| the same, couplings among buffer nodes and switch gates to ground | 1.365 | 1.79 |

So three things add up: the load on the detector's outputs, the capacitance inside the pump, and every coupling between edge nets, of one path as well as of two. Shields that are themselves driven weakly do not help: enb, from a minimum inverter, carried the down edges onto XBUPB's hold input.

## Fix

Every edge net has a static net (a trim bit, en, a rail) or an empty track beside it on the switch rows, and the spines of the two paths are kept apart the same way, at the cost of six tracks (2.4 um) on each switch row. The same deck gives a width gain of 1.374 and g of 1.52 (hand run on the layout of this note). The remaining excess over the detector alone comes from the load on its outputs and from the pump's source nodes.

The remaining load on the detector's outputs came from the length of the input wiring. Each input ran from its spine, 20 um left of the rows, along both switch rows to its buffer's first stage, and the first stages of one path sat halfway along the other path's row. We moved the first stages of all four buffers to the start of both switch rows, so that the mid nodes (driven by the first stage) carry the distance to the last stages. The input spines now stand last in the spine zone, and the inputs take the four tracks nearest the middle of the switch rows, so each spine is a micron or two long. The mid nodes have trimb bits between them, because the trimb spines lie left of the mid spines and shield their whole run. The same deck gives, on the extraction of each commit (hand runs, tt_27C_1v80, vctrl 0.9 V):

| Commit | Layout | Width gain | g | Wiring on up / upb / dn / dnb |
|---|---|---|---|---|
| 0cdf1c8 | as above | 1.374 | 1.522 | 13.4 / 16.9 / 15.9 / 13.1 fF |
| df366f8 | first stages at the start of the rows, input spines last | 1.245 | 1.512 | 8.7 / 10.5 / 10.3 / 9.1 fF |
| 9d9971e | trimb bits between the mid nodes | 1.241 | 1.425 | 9.8 / 11.1 / 10.9 / 9.4 fF |
| 1ad289b | inputs on the middle tracks | 1.172 | 1.354 | 3.4 / 6.2 / 6.0 / 5.4 fF |
| f58154c | the other path's last stage of each row beside its first stages | 1.171 | 1.308 | 3.4 / 6.4 / 6.0 / 5.7 fF |

On f58154c the coupling between the mid nodes of one path is 0.17 and 0.16 fF, against 3.6 and 3.1 fF before, and no input couples to another by more than 1.4 fF (up to upb). The switch gates ups, upbs, dns and dnbs carry 17.5 to 19.2 fF each against 10.3 to 13.0 fF, because they reach the switches across the first stages and their tracks lie further from the middle. We have not yet split the remaining excess of g over the 1.2 of the devices alone on this layout, and the longer switch-gate wiring is the first suspect. Four other arrangements, each tried on 1ad289b, did not help on the same deck (width gain, g): en in place of the rail between ups/upbs and dns/dnbs (1.172, 1.372), the switch-gate spines right of the input spines (1.191, 1.381), empty tracks instead of trim3 between the two input pairs (1.201, 1.371) and the switch gates on the tracks just outside the inputs, with the mid nodes beyond them (1.172, 1.454).

On f58154c, `signoff run signoff/cp.toml -j 2` passes DRC, LVS and the pump's match row (2.28 % at ss_125C_1v71 against 3 %, 0.63 to 2.28 % over the three corners, as on 1ad289b). The block grows to 19,513 um2.

## Open

The last layout still reads g = 1.31 on that deck, and the model bench reads more than the deck near lock, which is beyond the trim's lowest code. The loop's benches therefore keep the pump's schematic (signoff/pending, layout_cp), and the trim table holds g = 1.32 measured with the detector alone extracted. The detector's output inverters (w=2/1 um) or the pump's first stages must change before the pump's extraction goes into the loop.

The pump has since been redrawn around a compact switching core at its right edge (Layout, "Pump layout"). On its extraction the inputs carry 1.29 to 1.33 fF of wiring, the switch gates 4.88 to 5.73 fF, and the two paths couple by 0.010 fF in all. The model bench at tt_27C_1v80 gives g of 1.359, 1.370 and 1.371 at the three lock points, against 1.73, 1.49 and 1.59 on the two switch rows (hand runs on commits 584b160 and f2763a8).
