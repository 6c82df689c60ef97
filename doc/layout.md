# Layout

## Pump layout

The pump is drawn by the same script as the detector (`layout/pfd_cp.py`), from netlist/cp.spice as it stands, into `build/gds/cp.gds`. Every transistor is a strip of vertical fingers placed by hand in a row. Source and drain columns reach the row's met2 tracks on their own met1 stubs, and the fingers of one gate are joined by a poly bar under the diffusion with one contact at the strip's end. The four steering switches and their buffers form a compact switching core at the right edge of the block, which is the edge that faces the detector. Nets that stay inside the core run on short met3 spines over the core's own tap columns. Every other net that leaves its row runs on a met3 spine in a zone at the left of the rows. The resistors are the kit's res_high_po stripes and the capacitors its cap_mim_m3_1, drawn as the kit's generators draw them.

### Floorplan

The rows, from the bottom of the block up:

| Row | Left part | Core, at the right edge | Finger height |
|---|---|---|---|
| resistor band | XRT, the divider XRD1 to XRD3, XRREF between its two dummies, XRVN, XRVP, XRZ | | |
| AN | the follower's and the bias nfets, lvt inputs under one implant | | 4 um |
| D0, D1 | the 32 down units (27 outputs, 5 XDN) and XMNC, a dummy unit at each end | | 2 um |
| SDN (turned over) | nfets of the trim inverters and of the down trim gates | XSDD, XSDO, the nfets of XBDNB and XBDN | up to 8 um |
| SDP | pfets of the trim inverters and of the down trim gates | the pfets of XBDNB and XBDN | 3 um |
| SUN (turned over) | XOT, XOVNC, XOVN, XIEN and the nfets of the up trim gates | the nfets of XBUP and XBUPB | up to 3 um |
| SUP | XSD, XST, XIEP, XOVP, XOVPC and the pfets of the up trim gates | XSUD, XSUO, the pfets of XBUP and XBUPB | up to 12 um |
| U0 to U3 | the 38 up units (27 outputs, 5 XUR, 5 XUN, XUNC), a dummy unit at each end | | 4 um |
| AP1, AP2 | the follower sources XMOP, XMPT, XMP1/2, XMPC1/2, XMPI1/2, the two lift diodes and the cascode replicas | | 4 um |

![pump layout](plots/cp_layout.png)

The core holds the down path in the row pair SDN and SDP, directly above the sink rows, and the up path in SUN and SUP, directly below the unit rows. Each pair faces across its gate bars. From left to right both pairs hold the dummy switch, the vctrl switch, the last stages and the first stages (the en gating), so the detector's outputs (up, upb, dn, dnb) land on the first stages 1.2 to 4.5 um from the edge. The core is 21.7 um wide and 37.7 um high. The core rows are padded between their control part and the core, so that the core ends flush with the unit rows. A first stage is drawn as its two devices on one diffusion, the input's gate contacted on the right, and a series node between them has no contact. A tap column stands before, between and after the core's slots, and each carries one spine: the source node, the two switch gates, the two mid nodes and the two inputs. sup reaches the core from the four unit rows and sdn from the two sink rows, each on one spine. The control devices stand left of the core in the same rows and reach it only through en, enb, the supplies, vctrl and dummy.

The core's edge nets take the tracks nearest the gate bars, with a grounded met2 shield (the row's own rail) between every two of them. The shields are tied to the rail at the core's left end. en or enb, the other supply, vctrl and dummy come in from the spine zone on tracks of their own, and the control nets take the track heights that the core leaves free on the left. The MIMs stand one above the other at the left edge, left of the spines, so that their met3 bottom plates block no strap. Each plate reaches its spine on met4. Every row has its tap strip along its full length. The core and control rows also have a tap column every four devices or fewer, because Magic checks the latch-up distance at 6 um in a block without the chip marker.

### Matching

- Up and down units sit in interleaved rows with a dummy unit at both ends of each row. The dummies are in the schematic with every terminal on the supply (XDMU, XDMN), so they carry no current and LVS drops them.
- The reference units XUR, the mirror units XUN and the replica XUNC are spread among the output units of the same rows, and XDN among the down outputs, so that a gradient along a row moves a mirror and its outputs alike. The trim groups are spread over all rows in the same way.
- The down path is the up path drawn one row pair lower, with each buffer in the place of the buffer that drives the same switch (XBDNB where XBUP is, XBDN where XBUPB is). Every slot has one width in all four core rows, and both paths use the same track heights and spine columns.
- XRREF is one straight stripe with a dummy stripe of its own width and length on each side (XRDM1, XRDM2 in the schematic, both ends on vss). The three divider resistors lie side by side in one field.
- Every resistor is one straight stripe of the schematic's length. A stripe split into segments adds one head resistance per segment (see the failure note on the split reference resistor).

### Checks and area

| Block | Size | Area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|
| cp, core layout (commit 584b160) | 156.4 x 111.9 um | 17,505 um2 | 0 errors in both | 284 devices and 12 ports match |
| cp, two switch rows (commit f2763a8) | 173.2 x 112.7 um | 19,513 um2 | 0 errors in both | 284 devices and 12 ports match |

`signoff run signoff/cp.toml -j 2` ended SIGNOFF PASS on commit 584b160 and again on 4337184, whose layout script draws the same geometry (hand runs). The pump_match row is met at the three corners (0.63 to 2.28 % against 3 %, worst at ss_125C_1v71, on Magic's extraction), and LVS catches the planted via fault. The figures of f2763a8 are its sign-off figures (area, and the size printed by the layout script). The spine zone is about 29 um wide, 17 um narrower than before, because the core's nets no longer reach it.

### Extraction

Magic writes every finger as a device of its own, with no nf and no m. An up unit's source (w=16 nf=4 in the schematic) becomes four pfet_01v8_lvt of w=4, and the extraction holds 723 transistors where the schematic has 270 with its dummies. Each finger is then simulated in the kit's model bin for w=4, not for the device's total width, and the loop's benches take about three times as long (see the failure note on the finger-split extraction). `layout/cp_devices.py` joins the fingers back into the schematic's devices, names them as the schematic does, and keeps every wiring capacitor, and `make build/extracted/cp_devices.spice` writes that netlist after `signoff extract`. The reference loop sets the unit current through XRREF, so the per-unit current hardly moves between schematic and extraction:

| Corner | Up unit, schematic | Up unit, extraction | Down unit, schematic | Down unit, extraction |
|---|---|---|---|---|
| tt_27C_1v80 | 8.022 uA | 8.027 uA | 8.004 uA | 8.010 uA |
| ss_125C_1v71 | 6.437 uA | 6.436 uA | 6.430 uA | 6.428 uA |
| ff_n40C_1v89 | 9.988 uA | 9.997 uA | 9.968 uA | 9.978 uA |

A unit's current is Iup or Idn over 19, at trim 7 and vctrl 0.9 V, from a hand deck with sign-off's models and settings at each corner (operating point, one pump held up and one held down, schematic against Magic's extraction of commit 01d7410).

The wiring below is each net's total capacitance in `build/extracted/cp.spice` from `signoff extract signoff/cp.toml cp`, to ground and to every other net, before (commit f2763a8) and after the core was drawn (commit 584b160). The whole extraction holds 2.69 and 2.40 pF of wiring. The core's targets are at most 3 fF on each input, 6 fF on each switch gate and 40 fF on sup and sdn.

| Net | Schematic estimate | f2763a8 | 584b160 |
|---|---|---|---|
| up / upb / dn / dnb | | 3.42 / 6.41 / 5.98 / 5.72 fF | 1.33 / 1.30 / 1.29 / 1.32 fF |
| XBUP / XBUPB / XBDN / XBDNB mid nodes | | 19.96 / 22.99 / 22.29 / 21.91 fF | 5.73 / 6.09 / 5.96 / 5.74 fF |
| ups / upbs | 3 fF each | 19.02 / 19.19 fF | 4.88 / 5.64 fF |
| dns / dnbs | 3 fF each | 18.31 / 17.51 fF | 5.73 / 4.99 fF |
| sup | 20 fF | 104.40 fF | 69.98 fF |
| sdn | 20 fF | 52.19 fF | 36.57 fF |
| vctrl | 15 fF | 55.98 fF | 67.14 fF |
| dummy | 10 fF | 118.52 fF | 124.79 fF |
| vp | 10 fF | 276.26 fF | 252.23 fF |
| vn | 10 fF | 119.49 fF | 102.78 fF |
| x | 5 fF | 57.95 fF | 51.76 fF |
| fo | 5 fF | 86.52 fF | 82.58 fF |

sup is still above its target. It reaches 54 drain columns of 4 um spread over four unit rows, about 380 um of met2, and most of its load is fringe along that run (see the failure note on sup wiring). In the unit rows sup and sdn lie on the outer tracks with an empty track inside. Moving both source nodes onto 0.3 um met3 above their tracks gave 89.3 and 44.2 fF on the two-row layout, against 104.4 and 52.2 fF, with more coupling of sup onto vpc (hand trial on commit 5be2dd6), so they stay on met2. vctrl and dummy grew by 11 and 6 fF because they now cross the control part of the core rows to reach the switches.

The couplings between an edge net of the up path (up, upb, the mid nodes of XBUP and XBUPB, ups, upbs, sup) and one of the down path (dn, dnb, the mid nodes of XBDN and XBDNB, dns, dnbs, sdn), from the same extractions, against a target of 0.2 fF for each pair:

| Pair | f2763a8 | 584b160 |
|---|---|---|
| upbs to dns | 2.002 fF | none |
| XBUPB mid to XBDN mid | 0.666 fF | 0.010 fF |
| XBUPB mid to XBDNB mid | 0.243 fF | none |
| XBUP mid to XBDNB mid | 0.233 fF | none |
| XBUP mid to XBDN mid | 0.177 fF | none |
| up to dn | 0.174 fF | none |
| 30 other pairs | 0.001 to 0.143 fF | none |
| Sum over all pairs | 5.285 fF | 0.010 fF |

Within one path the largest couplings fell from 1.39 fF (up to upb), 1.19 fF (dns to dnbs), 1.13 fF (dn to dnb) and 0.99 fF (ups to upbs) to 0.38 fF at most (the two down mid nodes, and XBDNB's mid node to dnbs). Up to upb and dn to dnb are now 0.06 fF or less.

### The pump's extraction in the loop

Until the core was drawn the loop's benches simulated the pump as its schematic with the estimated loads above. The detector's outputs are inverters of w=2/1 um, and every femtofarad of the pump's input wiring, and every coupling between edge nets, moves their edges by the phase when the up and down edges come together near lock. This raises the detector-pump gain g near lock and not far from it. With the first layout (commit 0cdf1c8 and before) bench spe gave g of 3.41 to 3.55 at tt, and the redrawn switch rows brought one spe deck at tt and 0.9 V from g = 1.52 to 1.31, against 1.21 with the pump's devices and no wiring at all (hand runs on commits 0cdf1c8 to f58154c). The failure note on edge coupling gives the hand runs that split the gain into its parts.

The switching core takes most of that excess away. We ran the model bench at tt_27C_1v80 by hand with the pump's finger-joined extraction and the detector's extraction (`signoff sim` on a copy of `signoff/mica_lock.toml` whose cell cp has the layout, schematic and extracted keys). The two-row figures are the same run on commit f2763a8 (design review, DR-21). g is the pump slope over Icp at the lock point (pump_gain_ratio), and the trims come from the calibration with the trim table's g = 1.32.

| Lock point | Trim | g, two switch rows | g, core (584b160) | Bandwidth, two switch rows | Bandwidth, core (584b160) |
|---|---|---|---|---|---|
| 3.90 GHz | 3 | 1.73 | 1.359 | 3.89 MHz | 3.036 MHz |
| 4.00 GHz | 2 | 1.49 | 1.370 | 3.41 MHz | 3.142 MHz |
| 4.10 GHz | 1 | 1.59 | 1.371 | 3.56 MHz | 3.067 MHz |

With the pump's schematic the same bench gives g of 1.27 to 1.32. On the core's extraction the phase margin is 60.75 to 60.77 deg and the lock time 1.168 to 1.216 us, and every bandwidth lies inside 2.5 to 3.5 MHz. g is nearly the same at the three lock points and about 4 % above the table's value. That run was made with the detector's unshielded extraction and without the route between the cells. The models configuration now simulates both extractions and the route in every bench, and the last column of the table below gives their figures.

## Schematic against extraction

Every bench of `signoff/mica_lock.toml` simulates the drawn detector as Magic's capacitance-only extraction of `build/gds/pfd.gds`, because the cell pfd has its layout key there. `netlist/pfd.spice` has lost its estimated wire loads, so it is now the LVS schematic as it stands. Since the switching core was drawn the pump is simulated as its extraction too, with its fingers joined back into the schematic's devices (`build/extracted/cp_devices.spice`), and `netlist/cp.spice` has lost its wire loads. The route between the two cells is the subcircuit pfd_cp_route of `netlist/mica_lock_core.spice` (2.7 fF on up and dn, 2.5 fF on upb and dnb, from Magic's coefficients for 10 um of met2 between grounded rails). The detector's extraction is flat, and `bench/machine.py` renames the detector's inner nets in every deck (xpfd.xref.x becomes xpfd.xref_x) and fails a run whose .ic names a missing net (see the failure note on inner net names).

We ran each bench that lists pfd through `signoff sim signoff/mica_lock.toml BENCH --corner CORNER` at the three corners, bench spe with `--samples 0`. The extraction runs are hand runs on commit 501faca (the commits after it up to 6f85d62 change documents and the pending list only). The schematic runs are hand runs on commit 83d46f8, whose netlists and benches are those of the CI run of 477c87a. Where the README's results table gives a row's worst figure from that CI run, the schematic runs give the same value (static phase error 12.3467 ps at ff, bandwidth 2.79291 MHz at ss, phase margin 58.9758 deg at ff, lock time 1.788 us at ss, jitter 0.712807 ps). Figures are given as tt_27C_1v80 / ss_125C_1v71 / ff_n40C_1v89. The reset overlap row itself is judged in `signoff/pfd.toml` with `bench/pfd_overlap.sp`, whose kit-device loads and 5 fF of route give 279, 369 and 220 ps on the same extraction (detector note), while the table gives the model bench's timing deck with the pump and lock detector as loads.

The column "pfd extracted and shielded" is the extraction of the drawing with grounded tracks and shields between the halves (detector note, section "Drawn cell"), commit f94943a, whose layout the later commits keep. Bench spe ran through `signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0`. The timing rows come from `bench/pfd_timing.sp` run by hand with `bench/run_deck.sh` on that extraction, with the inner net names flattened as `bench/machine.py` does. The same hand run on the extraction before the shields gave the figures of the column "pfd extracted" at ff (224.1, 57.3 and 22.5 ps for overlap, prediction and margin), so the two columns compare. At ss the model bench's own run of the deck on commit ebe4eae gave the same overlap, recovery and prediction time.

| Figure | Limit | Schematic | pfd extracted | pfd extracted, trim table for g = 1.32 | pfd extracted and shielded | Bench | both extracted, route, table for g = 1.25 |
|---|---|---|---|---|---|---|---|
| Reset overlap (pfd_overlap_ps) | 200 to 400 ps on the extraction | 272.2 / 358.8 / 215.7 ps | 279.5 / 364.1 / 224.1 ps | | 291.3 / 378.4 / 234.2 ps | model (bench/pfd_timing.sp) | 288.5 / 377.3 / 230.4 ps |
| Blocking window, gate passing after recovery (pfd_recover_ps) | | 108.3 / 147.7 / 85.7 ps | 185.6 / 245.9 / 149.6 ps | | 209.0 / 276.6 / 167.2 ps | model | 209.0 / 276.6 / 167.2 ps |
| Prediction time, gate shut after the other pin's edge (pfd_predict_ps) | none (80 ps at ss before finding DR-25) | 58.2 / 79.5 / 44.0 ps | 75.1 / 100.7 / 57.3 ps | | 77.2 / 103.4 / 59.0 ps | model | 77.2 / 103.4 / 59.0 ps |
| Gate shut ahead of the delayed edge (pfd_block_ps) | architecture: 20 ps at every corner on the extraction | 27.3 / 34.1 / 23.9 ps | 25.1 / 31.7 / 22.5 ps | | 25.9 / 32.7 / 23.3 ps | model |  |
| Held edge replayed after it arrives (pfd_regen_ps) | | 1037 / 1436 / 761 ps | 1213 / 1664 / 899 ps | | 1260 / 1725 / 935 ps | model |  |
| Output to complement skew (pfd_output_skew_ps) | | 7.8 / 15.4 / 10.5 ps | 16.7 / 17.0 / 18.7 ps | | 16.8 / 16.0 / 18.6 ps | model |  |
| Detector supply current (pfd_supply_ua) | | 144 / 135 / 151 uA | 153 / 141 / 162 uA | | 156 / 142 / 165 uA | model |  |
| Wrong-sign phases of 140, wrong-sign frequencies of 15 | 0, 0 | 0, 0 at every corner (CI 477c87a) | 0, 0 at every corner | | | pfdcp |  |
| Missing-edge region: wrong sign, stuck points, of 24 | 0, 0 | 0, 0 at every corner (CI 477c87a) | 0, 0 at every corner | | 0, 0 at ss | pfdedge |  |
| Start states: late resets, wrong sign without the clear, through the close, release errors | 0, 0, 0, 0 | 0, 16, 0, 0 at every corner (CI 477c87a) | 0, 16, 0, 0 at every corner | | | pfdstates |  |
| Iup / Idn at 0.9 V | | 144.5 / 144.2, 103.0 / 102.9, 189.9 / 189.6 uA | the same | | the same | spe |  |
| Static phase error, no mismatch | 50 ps | 8.0 / 3.5 / 12.3 ps | 8.4 / 2.1 / 11.7 ps | 8.4 / 2.1 / 11.7 ps | 8.0 / 4.6 / 12.4 ps | spe |  |
| Static phase error over the 16 mismatch samples at tt | 50 ps | 28.25 ps worst (CI 477c87a) | 2.16 to 33.62 ps (sample 5) | | | spe |  |
| g at 0.9 V over the 16 mismatch samples at tt | | | 1.075 to 1.653 | | | spe |  |
| g at 0.55 / 0.9 / 1.25 V, tt | | 1.088 / 1.116 / 1.157 | 1.168 / 1.207 / 1.216 | | 1.077 / 1.213 / 1.127 | spe (pump_gain_ratio) |  |
| g at 0.55 / 0.9 / 1.25 V, ss | | 1.112 / 1.158 / 1.176 | 1.217 / 1.269 / 1.288 | | 1.118 / 1.167 / 1.193 | spe |  |
| g at 0.55 / 0.9 / 1.25 V, ff | | 1.086 / 0.852 / 1.125 | 0.977 / 1.152 / 0.911 | | 1.091 / 1.225 / 1.130 | spe |  |
| Width gain at 0.9 V | | 1.043 / 1.031 / 1.106 | 1.128 / 1.136 / 1.127 | | 1.067 / 1.055 / 1.100 | spe |  |
| Pump slope at the lock point over Icp, 3.90 / 4.00 / 4.10 GHz, tt | | 1.139 / 1.142 / 1.155 | 1.308 / 1.270 / 1.318 | | | model (pump_gain_ratio) | 1.241 / 1.208 / 1.197 |
| The same, ss | | 1.101 / 1.105 / 1.115 | 1.196 / 1.200 / 1.224 | | | model | 1.261 / 1.266 / 1.281 |
| The same, ff | | 1.122 / 1.132 / 1.122 | 1.254 / 1.254 / 1.281 | | | model | 1.146 / 1.144 / 1.215 |
| Bandwidth, 3.90 / 4.00 / 4.10 GHz, tt | 2.5 to 3.5 MHz | 2.880 / 2.990 / 2.979 MHz | 3.309 / 3.328 / 3.401 MHz | 2.938 / 2.927 / 2.978 MHz | | model | 2.957 / 2.969 / 2.884 MHz |
| The same, ss | | 2.793 / 2.822 / 2.858 MHz | 3.039 / 3.073 / 3.145 MHz | 2.680 / 2.714 / 2.921 MHz | | model | 3.008 / 3.027 / 3.056 MHz |
| The same, ff | | 2.852 / 2.920 / 2.961 MHz | 3.163 / 3.213 / 3.355 MHz | 2.846 / 2.874 / 2.991 MHz | | model | 2.765 / 2.793 / 3.006 MHz |
| Phase margin, least of the three frequencies | 55 deg | 60.87 / 61.83 / 58.98 deg | 60.93 / 61.47 / 59.73 deg | 60.90 / 61.76 / 58.96 deg | | model | 60.68 / 61.38 / 58.52 deg |
| Lock time from vctrl 0 V / VDD | 2 us | 1.200 / 1.040, 1.788 / 1.704, 1.236 / 1.084 us | 1.200 / 1.056, 1.748 / 1.696, 1.212 / 1.064 us | 1.216 / 1.080, 1.636 / 1.592, 1.312 / 1.164 us | | model | 1.216 / 1.040, 1.716 / 1.608, 1.252 / 1.148 us |
| Jitter estimate at tt | 1.5 ps | 0.713 ps | 0.657 ps | 0.679 ps | | model | 0.705 ps |
| Reference spur at ss | -42 dBc | -78.38 dBc (CI 477c87a) | -77.78 dBc (-78.53 at tt, -78.00 at ff) | | | spur |  |
| Settling run, count errors, wrong sign, cycles judged, at ss | 1, 0, 0, at least 8 | 1 (settled in 1.349 us), 0, 0, 20 | 1 (settled in 1.125 us), 0, 0, 20 | 1 (settled in 1.133 us), 0, 0, 20; tt and ff the same with 0.769 and 0.785 us | | loop | 1 (settled in 1.141 us), 0, 0, 18; tt and ff 1, 0, 0, 20 with 0.861 and 0.713 us |
| Model against the settling run at ss | 20 % | 6.66 % | 4.03 % | 3.91 % (4.66 at tt, 11.12 at ff) | | loop | 5.08 % (5.20 at tt, 6.49 at ff) |
| Power in lock at ss (the row is at tt) | 35 mW | 14.385 mW | 14.412 mW | 14.401 mW (16.134 at tt) | | loop | 14.451 mW (16.190 at tt) |

The last column comes from hand runs on the merged tree of this change with both cells extracted and the route in the core netlist: the model bench with `--out` at each corner on commit 42ee2aa (the corner sets in `tests/cases/`), and the loop bench at each corner on commit 50f4104, whose benches are the same. Its rows were not all run: the detector-pump, missing-edge, start-state, spe and spur benches are in the clean-clone CI run of 36768a5, which had not finished when this was written. The loop bench there also missed the new slope agreement at tt and ss (the loop note and `signoff/pending`).

The column for the trim table for g = 1.32 is the whole CI run of 05a9b1c, with the trim table regenerated for the model bench's slope on the detector's extraction (g = 1.32, the logic note), given for the rows that the table moves and for the loop bench at every corner. The other rows of that run are in the README's results table. The mismatch samples of bench spe ran at tt on the extraction through `signoff sim ... spe --corner tt_27C_1v80 --samples 16` (hand run on commit 6f85d62, whose netlists are those of 501faca). The loop bench was not run at tt or ff on the extraction.

Every row of the specification stays within its limit on the detector's extraction at the three corners, the loop's rows at ss alone. What moved is below.

### Detector-pump gain and bandwidth

The detector's width gain at 0.9 V (up width less dn width, per ps of phase at the pins) rose from 1.03 to 1.11 on the schematic to 1.13 to 1.14 on the first extraction, and the slope of the pump charge followed it. With the trim table still holding g at 1.15, the model's bandwidth rose by 9 to 15 %, to 3.40 MHz at tt and 4.10 GHz, which left 0.1 MHz to the limit.

We found the cause by hand on the deck of one spe point at tt and vctrl 0.9 V, with fb 10 ps early and 10 ps late at its source, on the extraction of commit 501faca with some of its coupling capacitors moved to ground (each at its full value on both nets):

| Extraction | Width gain |
|---|---|
| as extracted | 1.149 |
| couplings of ref and fb to the other half's nets moved to ground | 1.079 |
| couplings of qup and qdn to the other half's nets moved to ground | 1.123 |
| the same for qdn to the reference half's x and qup to the feedback half's x alone | 1.110 |
| every coupling between the two halves moved to ground | 1.055 |
| every coupling moved to ground | 1.047 |

The extra gain came from coupling between the halves. ref and fb run undelayed on met3 to the other half's predictor, and qup and qdn run on met2 across both halves (0.51 fF from qdn to the reference half's x, 0.33 fF from qup to the feedback half's pass, 0.18 fF from ref to the feedback half's pass, 1.40 fF from ref to fb). We take the mechanism to be that such a coupling moves an edge only while the other half's edge lies within a transition time of it, so it changes the width difference near lock and not far from it.

The halves are now shielded from each other (detector note, section "Drawn cell"). The couplings between them add up to 1.98 fF on the shielded extraction against 5.04 fF before, and the wiring grows from 109 to 142 fF, with 10.9 fF on ref and 10.7 fF on fb against 6.7 and 6.5 fF. Bench spe gives a width gain at 0.9 V of 1.067, 1.055 and 1.100 at tt, ss and ff, within 0.024, 0.024 and 0.006 of the schematic's (column "pfd extracted and shielded"). The largest couplings left are from qup to the feedback half's pre, pass and x (0.24, 0.23 and 0.21 fF), because pre and pass share track 5 beside qup, and 0.05 to 0.09 fF from each input to the other half's pass, qs and x, where the input turns to its gate in that half's predictor. The failure note on the first shields gives the hand runs that split them.

Bench spe reads g from the last two points of its search, which lie a few ps apart, so its g scatters by about 0.1 between control voltages (1.077 to 1.213 at tt on the shielded extraction), and its width gain by up to 0.02. On one spe deck at tt and vctrl 0.9 V with fb 10 ps either side of lock (hand run), the width gain was 1.072 on the first shielded drawing (commit 3b2ac65) and 1.063 on commit f94943a.

At ff, g from bench spe jumps between control voltages on both netlists (0.85 to 1.15), while the model's slope at the three lock points stays within 3 %, so the spe figure at ff reads the slope poorly.

The trim table was regenerated from the model bench's slope at the typical lock point on the first extraction, g = 1.32 (the logic note), which brought the bandwidth to 2.93 to 2.98 MHz at tt, 2.68 to 2.92 MHz at ss and 2.85 to 2.99 MHz at ff (model bench, hand runs of commit 261a542). The shields bring the slope back towards the schematic's, so with that table the bandwidth falls again. The model bench at ss_125C_1v71 on the shielded extraction (`signoff sim signoff/mica_lock.toml model --corner ss_125C_1v71`, commit ebe4eae) stopped before the loop model, because its charge curve had fewer than three points near zero phase (see the failure note on the charge curve with the shields), so the bandwidth with the present trim table has not been measured on the shielded extraction. The spread of g over the mismatch samples (design review, finding DR-19) would still take single dies past the bandwidth's limits. On the first extraction that spread was wider still: g at 0.9 V ran 1.075 to 1.653 over the 16 samples at tt, with 11 of them within 1.15 to 1.25 and samples 8 and 3 at 1.447 and 1.653. The samples have not been run on the shielded extraction.

### Blocking window, prediction time and replay

The first extraction carried 4.3 fF on each pass node and 8.1 fF on rstx, where the schematic estimated 1 and 3 fF, and 3.6 fF on each qs node against 0.5 fF. The gates therefore passed again 64 to 98 ps later after the flip-flops recovered, and a held edge was replayed 138 to 228 ps later. The shielded extraction carries 4.4 fF on each pass and 10.4 fF on rstx, whose track now lies beside grounded track 3, and the gates pass again a further 18 to 31 ps later and a held edge is replayed 36 to 61 ps later still. The missing-edge bench ran the reference at 40 and 60 % duty without a wrong sign or a stuck point at every corner on the first extraction. On the shielded extraction `signoff sim signoff/mica_lock.toml pfdedge --corner ss_125C_1v71` (commit 1c6279c) gave no wrong sign and no stuck point of 24, and tt and ff were not run. The duty limits of the detector note were searched on the schematic at the slow, cold crossing and have not been searched on either extraction, and the longer replay comes off their margin on the high time.

The prediction time is 103.4 ps at ss on the shielded extraction (100.7 ps before the shields). The architecture no longer limits it, and asks instead that each gate shut at least 20 ps before the delayed edge of the other input reaches its own gate, at every corner on the extraction (design review, finding DR-25). The input delay ahead of each gate slows with the predictor, and the gate shuts 25.9, 32.7 and 23.3 ps ahead at tt, ss and ff (25.1, 31.7 and 22.5 ps before the shields), so the margin is met at every corner.

### Outputs

Each output carried 5 fF of estimated wire to the pump and lock detector on the schematic. The extraction holds only the 0.8 to 0.9 fF inside the cell, and the route between the drawn detector and the pump is in no netlist now. The skew of each output against its complement doubles at tt, from 7.8 to 16.7 ps, which moves the edges that the pump's switch pairs see.

### CPU time

Minutes are the CPU time of the ngspice runs that each bench started, summed over the three corners.

| Bench | CI of 477c87a, schematic | Hand runs, schematic | Hand runs, pfd extracted |
|---|---|---|---|
| pfdcp | 22.6 | | 23.6 |
| pfdedge | 7.2 | | 7.5 |
| pfdstates | 7.2 | | 7.7 |
| spe, no mismatch | | 5.4 | 5.6 |
| spe, all corners and the samples at tt | 33.7 | | 37.9 |
| spur, ss only | 3.2 | | 3.2 |
| model | 28.1 | 28.0 | 28.9 |
| loop, ss only | | 15.7 | 16.6 |

The extraction costs 3 to 7 % more for most benches and 12 % more for spe with its samples, which ran five at a time beside other simulations on the machine and so may read high. Scaled to the CI's own minutes, with the filter fault's model runs and the loop at three corners, that is about 11 CPU-min more than the 229.9 CPU-min of the CI run of 477c87a, which would put the whole CI at about 241 CPU-min, just over the aim of 240. The loop bench at ss took 8.1 min of wall time on the extraction against 6.8 min on the schematic, the two run side by side on three shared simulation slots.
