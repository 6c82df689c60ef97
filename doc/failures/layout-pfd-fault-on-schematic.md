# Planted detector fault on the drawn detector

## What failed

The planted fault `tests/faults/detector_prediction_swap.patch` changed `netlist/pfd.spice` only. Since every bench of `signoff/mica_lock.toml` simulates the detector as its extraction, the patched schematic was no longer what the benches ran. On a patched copy of commit 501faca, `signoff sim signoff/mica_lock.toml pfdedge --corner tt_27C_1v80` simulated the unpatched drawn cell, whose netlist came with Magic's own net names (net_16_365_3_305) and no LVS report. The bench stopped on the start deck's .ic on xpfd.xref_x, so edge_region_reset was not measured (hand run).

## Cause

A [[fault]] patch is applied to the sources, and the drawn cell is made by `layout/pfd_cp.py` from its own placement and wiring. The patch left that script alone and named no build step, so the GDS stayed the healthy detector and no longer matched the patched schematic in LVS. Without the .ic check in `bench/machine.py` the bench would have run the healthy cell, found no stuck point and let the fault through.

## Fix

The patch now draws the same swap in `layout/pfd_cp.py`, and the fault entry has `build = "make all"`, which remakes the GDS and the LVS copy of the schematic in the fault's copy (2.3 s there, the pump's extraction included). In each half the two gate contacts of the blocking gate take the other half's pass (XMTN) and blk (XMTP) instead of its own.

The met2 tracks are shared by height over the whole cell, and ref, fb and en run on met3 at their own heights, so only met2 tracks 3 and 9 and the met3 below the ref run are free from one half to the other. The four crossing wires are drawn there:

| Net | Gate | Route |
|---|---|---|
| xfb.pass | xref XMTN | met3 at the height of track 2, below the ref run, to the gate contact of xfb slot 11 |
| xfb.blk | xref XMTP | met2 track 9 to the blk drains of xfb slot 11 |
| xref.pass | xfb XMTN | met2 track 3 to the pass drains of xref slot 5 |
| xref.blk | xfb XMTP | met2 track 8 out to 22.07 um from the axis on each side, met3 at the height of track 0 between them |

The ref and fb runs lie over xref.blk's drains and over the right gate, so xref.blk changes layers beyond their outer ends. In the product, tracks 3 and 9 stay empty to keep coupling off qup and qdn. The faulty copy uses them because its detector is broken anyway.

## Results

The patch was applied to a copy of commit f499fe4 (the patch as committed in f3b3641) and built with `make build/gds/pfd.gds`. The clean figures come from the tree at f3b3641, whose product files are those of f499fe4. Every figure below is a hand run on the Magic extraction of the drawn detector and pump, with refbuf, lpf and lockdet as schematics.

| Check | Patched copy | Clean tree |
|---|---|---|
| `signoff run signoff/pfd.toml --only drc,lvs`, DRC (Magic and KLayout) | no violation | |
| same run, LVS against the patched schematic | 88 devices and 9 ports match | |
| pfdedge at tt_27C_1v80, stuck_points (edge_region_reset) | 24, missed | 0, met |
| same run, sign_errors (edge_region_sign) | 0, met | 0, met |
| same run, net charge per point | +710.9 fC at every positive phase, -720.7 fC at every negative one | +563.3 to +565.1 fC, -739.3 to -744.2 fC |
| same run, longest gap between resets | 12.00 ns (no reset in the judged cycles) | 4.00 ns |

The same patched copy, after `make all`, gave stuck_points 24 and sign_errors 0 at ss_125C_1v71 (+638.9 to +639.0 fC and -679.5 fC) and at ff_n40C_1v89 (+832.5 and -834.9 fC), with no reset in the judged cycles at any point, so the fault is caught at every corner. The clean tree was run at tt_27C_1v80 only.

As a check that the swap is really drawn, the patched GDS against the clean schematic fails LVS on Xref/XMTN and Xfb/XMTN. Each pfdedge run took about 3.3 min with two simulation slots.

## Routes with the shields

Since the detector's halves were shielded from each other, tracks 3 and 9 are grounded and the met3 between y = 1.5 and 5.44 um holds the ref and fb runs and their shields. The patch therefore leaves out the ground of tracks 3 and 9, and the grounded met1 beside the other input's gate that hangs on track 3, and routes the two other wires on met3 below and above the shields:

| Net | Gate | Route |
|---|---|---|
| xfb.pass | xref XMTN | met3 at y = 1.03 um, from the pass contact of xfb's rstx nfet |
| xfb.blk | xref XMTP | met2 track 9 from the blk drains of xfb slot 11 |
| xref.pass | xfb XMTN | met2 track 3 from the pass drain of xref slot 5 |
| xref.blk | xfb XMTP | met3 at y = 5.91 um, from the blk drains of xref slot 11 |

On a copy of commit ebe4eae with the patch applied, `signoff run signoff/pfd.toml --only drc,lvs -j 2` passes DRC in both decks and LVS against the patched schematic, and the patched drawing against the clean schematic fails LVS on Xref/XMTN and Xfb/XMTN (hand runs). The benches have not been run on the patched copy with the shields.
