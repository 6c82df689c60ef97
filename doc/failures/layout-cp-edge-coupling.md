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

Every edge net has a static net (a trim bit, en, a rail) or an empty track beside it on the switch rows, and the spines of the two paths are kept apart the same way, at the cost of six tracks (2.4 um) on each switch row. The same deck gives a width gain of 1.374 and g of 1.52 (hand run on the layout of this note). The remaining excess over the detector alone comes from the load on its outputs and from the pump's source nodes, and the trim table is regenerated from g measured at the typical lock point on this extraction.
