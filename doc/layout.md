## Pump layout

The pump is drawn by the same script as the detector (`layout/pfd_cp.py`), from netlist/cp.spice as it stands, into `build/gds/cp.gds`. Every transistor is a strip of vertical fingers placed by hand in a row. Source and drain columns reach the row's met2 tracks on their own met1 stubs, and the fingers of one gate are joined by a poly bar under the diffusion with one contact at the strip's end. A net that leaves its row runs on a met3 spine in a zone at the left of the rows. The resistors are the kit's res_high_po stripes and the capacitors its cap_mim_m3_1, drawn as the kit's generators draw them.

### Floorplan

The rows, from the bottom of the block up:

| Row | Devices | Finger height |
|---|---|---|
| resistor band | XRT, the divider XRD1 to XRD3, XRREF between its two dummies, XRVN, XRVP, XRZ | |
| D0, D1 | the 32 down units (27 outputs, 5 XDN) and XMNC, a dummy unit at each end | 2 um |
| AN | the follower's and the bias nfets, lvt inputs under one implant | 4 um |
| SN (turned over) | the nfet switches XSDO and XSDD, every buffer's nfets, the control inverters and trim gates | up to 8 um |
| SP | the pfet switches XSUO and XSUD, every buffer's pfets, the pull-ups and the pfets of the trim gates | up to 12 um |
| U0 to U3 | the 38 up units (27 outputs, 5 XUR, 5 XUN, XUNC), a dummy unit at each end | 4 um |
| AP1, AP2 | the follower sources XMOP, XMPT, XMP1/2, XMPC1/2, XMPI1/2, the two lift diodes and the cascode replicas | 4 um |

![pump layout](plots/cp_layout.png)

The four MIMs stand one above the other at the left edge, left of the spines, so that their met3 bottom plates block no strap. Each plate reaches its spine on met4. Every row has its tap strip along its full length. The tall switch rows also have a tap column every two or three devices, because Magic checks the latch-up distance at 6 um in a block without the chip marker.

### Matching

- Up and down units sit in interleaved rows with a dummy unit at both ends of each row. The dummies are in the schematic with every terminal on the supply (XDMU, XDMN), so they carry no current and LVS drops them.
- The reference units XUR, the mirror units XUN and the replica XUNC are spread among the output units of the same rows, and XDN among the down outputs, so that a gradient along a row moves a mirror and its outputs alike. The trim groups are spread over all rows in the same way.
- The switch rows face each other across their gate bars. The two switches of each direction stand side by side between their last buffer stages, drawn in the same order on both rows (dummy-side driver, dummy switch, vctrl switch, vctrl-side driver).
- XRREF is one straight stripe with a dummy stripe of its own width and length on each side (XRDM1, XRDM2 in the schematic, both ends on vss). The three divider resistors lie side by side in one field.
- Every resistor is one straight stripe of the schematic's length. A stripe split into segments adds one head resistance per segment (see the failure note on the split reference resistor).

The edge nets ups, upbs, dns and dnbs take the four tracks nearest the middle of the switch rows, so their spines are about a micron long. vp, vpc, vn and vnc lie at the far ends of those rows and, in the spine zone, far left of the switch nets. sup and sdn take the outermost tracks of the switch rows, next to the unit rows that they come from.

### Checks and area

| Block | Size | Area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|
| cp | 166.2 x 107.1 um | 17,794 um2 | 0 errors in both | 284 devices and 12 ports match |

The figures come from `signoff run signoff/cp.toml --only drc,lvs` on commit 01d7410 (hand run). The MIM column takes about 20 x 75 um and the 55 spines a zone 38 um wide. The switch rows are sized by their 40 met2 tracks, not by their devices.

### Extraction

Magic writes every finger as a device of its own, with no nf and no m. An up unit's source (w=16 nf=4 in the schematic) becomes four pfet_01v8_lvt of w=4, and the extraction holds 723 transistors where the schematic has 270 with its dummies. The kit picks its model bin from the device's width, so each finger is simulated in the w=4 bin, not in the bin of w=16 (see the failure note on the pump's model bins). The reference loop sets the unit current through XRREF, so the per-unit current hardly moves:

| Corner | Up unit, schematic | Up unit, extraction | Down unit, schematic | Down unit, extraction |
|---|---|---|---|---|
| tt_27C_1v80 | 8.022 uA | 8.027 uA | 8.004 uA | 8.010 uA |
| ss_125C_1v71 | 6.437 uA | 6.436 uA | 6.430 uA | 6.428 uA |
| ff_n40C_1v89 | 9.988 uA | 9.997 uA | 9.968 uA | 9.978 uA |

A unit's current is Iup or Idn over 19, at trim 7 and vctrl 0.9 V, from a hand deck with sign-off's models and settings at each corner (operating point, one pump held up and one held down, schematic against `signoff extract` of commit 01d7410). Ratios and gm outside the reference loop can still differ by bin, and the loop's benches have not run the extraction yet.

The extraction of commit 01d7410 holds 2.56 pF of wiring. The nets that the schematic gives an estimated load:

| Net | Schematic estimate | Extraction |
|---|---|---|
| sup | 20 fF | 96.9 fF |
| sdn | 20 fF | 47.3 fF |
| ups / upbs | 3 fF each | 11.2 / 9.3 fF |
| dns / dnbs | 3 fF each | 11.6 / 11.1 fF |
| vctrl | 15 fF | 39.9 fF |
| dummy | 10 fF | 102.7 fF |
| vp | 10 fF | 265.6 fF |
| vn | 10 fF | 113.6 fF |
| x | 5 fF | 54.5 fF |
| fo | 5 fF | 82.6 fF |

sup carries twice the wiring of sdn because it reaches 54 drain columns of 4 um between cascode fingers, against 27 columns of 2 um for sdn, and its units fill four rows against two. Moving both source nodes onto 0.3 um met3 above their tracks gave 89.3 and 44.2 fF with more coupling of sup onto vpc (hand trial on commit 5be2dd6, sup then on the top track), so they stay on met2.

In the unit rows sup and sdn run one track clear of the bias gates, in the middle of the row. On the top track, next to the rail and the gate bars of the row above, sup picked up 9.9 fF onto vp (extraction of commit 5be2dd6), and next to its own gate bars 24.2 fF (hand trial). The couplings of the edge nets onto the mirror gates are now:

| Pair | Coupling |
|---|---|
| sup to vpc / vp / vnc | 7.0 / 3.5 / 3.1 fF |
| sdn to vn / vnc | 1.7 / 1.4 fF |
| dummy to vp | 4.4 fF |
| vctrl to vp | 1.4 fF |

Most of what is left sits inside the units, where the drain columns run between the gate fingers, and in the follower sources, whose drains are the dummy node.
