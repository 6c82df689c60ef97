# Phase-frequency detector

The detector is a three-state detector with prediction-based edge blocking, after section III of K. Park and I.-C. Park, "Fast Frequency Acquisition Phase Frequency Detectors with Prediction-Based Edge Blocking". It is built from two identical halves, one for ref driving up and upb and one for fb driving dn and dnb, and a reset path. Each half contains an input delay of two inverters, a blocking gate (a transmission gate), a dynamic flip-flop with reset and clear, and the output drivers. The reset is a NAND of both flip-flop outputs followed by one inverter.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference from refbuf |
| fb | in | divided oscillator from div8_tspc |
| en | in | en_cp from the logic; low clears both flip-flops |
| up, upb | out | pump up switch and its complement |
| dn, dnb | out | pump down switch and its complement |
| vdd, vss | supply | 1.8 V |

## Edge blocking

A plain three-state detector loses an edge that arrives while its flip-flop is held in reset. Between 360 deg less 360 deg·Treset/Tref and 360 deg it then pumps the wrong way (section II of the same paper). In this detector the flip-flop's clock node is fed through the blocking gate. While the gate blocks, the clock node floats and keeps its level, and an edge that arrives in the meantime reaches the flip-flop when the gate passes again. The edge is held and replayed after the reset instead of being lost.

The gate of the reference half blocks while up·(fb + dn) + rstx is high, and the feedback half mirrors it:

- up·fb predicts the reset from the undelayed fb pin, before dn has risen.
- up·dn keeps the block once both flip-flops are set. Both outputs are taken ahead of the reset delay.
- rstx rises with the reset NAND and falls one inverter after the reset ends, so the gate blocks until the flip-flops have recovered.

Each input passes the two-inverter delay before its own gate, while the predictor of the other half takes it undelayed. The block is therefore in place before an edge that follows the other input reaches its gate.

## Clear

While en is low, both flip-flops are held cleared. Each half has its own minimum inverter for enb, an nfet that pulls pre low and a pfet that pulls x high. With pre low the flip-flop can't set whatever its clock does, so the held state is dropped. Once both q are low, the reset NAND, rst and rstx return to rest and both blocking gates pass, so each clk node follows its delayed input and a held edge is released without reaching the flip-flop. In the macro en is en_cp, which the sequencer raises in CLOSE together with the pump's enable, so the loop always closes from the cleared state. Benches that do not exercise the clear tie en to the supply.

The clear fights the precharge on pre while clk is low (two 0.84 um pfets in series against the 0.42 um nfet), which is harmless because x has no pull-down while clk is low. We ran the circuit of `bench/pfd_timing.sp` by hand with en tied low and both clocks at 250 MHz (schematic). At the three corners up and dn stayed below 11 uV, x above 1.70 V and pre below 0.27 V, and the detector drew 78, 66 and 94 uA at tt, ss and ff, against 144, 135 and 151 uA in lock. After en rises, pre has to charge before the flip-flop can take an edge, so an edge that arrives 100 ps after en sets the flip-flop 29 ps late at ss (bench pfdstates, release runs). The sequencer raises en about 1.3 ns after a reference edge at ss, and an edge held back this way shows up as a small phase error in one cycle only.

pre and x belong to the reset loop, so the drains of the clear devices add to the loop's load. Their share is counted in the overlap below, which was brought back into its window by resizing the reset path (see Reset overlap).

## Timing

We ran `bench/pfd_timing.sp` by hand at the three corners and the slow, cold crossing with sign-off's models and settings (`bench/run_deck.sh`), on the schematic of commit 5c92357 with its estimated wire loads, which follow the drawn reset loop (6.5 fF on each q, 5 fF on rst, 2.3 fF on rstb, 3.7 fF on x, 1.9 fF on pre). The held-edge figures are from the case with ref leading by 340 deg.

| Figure (ps) | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| Reset overlap of up and dn (pfd_overlap_ps) | 272 | 359 | 216 | 349 |
| Gate shut after the other pin's edge (pfd_predict_ps) | 58.2 | 79.5 | 44.0 | 72.7 |
| Gate shut before the other input's delayed edge reaches that input's gate (pfd_block_ps) | 27 | 34 | 24 | 46 |
| Gate passing again after the flip-flops recover (pfd_recover_ps) | 108 | 148 | 86 | 134 |
| Held ref edge to up (pfd_regen_ps) | 1037 | 1436 | 761 | 1458 |
| Skew of each output against its complement (pfd_output_skew_ps) | 7.8 | 15.4 | 10.5 | 17.5 |
| Supply current (pfd_supply_ua, uA) | 144 | 135 | 151 | 128 |

The earlier table of this note, from the netlist before the clear with 5, 3 and 1 fF estimated on q, rst and rstb, gave an overlap of 287, 387 and 227 ps, a recovery of 153, 200 and 127 ps and a held-edge time of 977, 1361 and 721 ps. The recovery is now shorter and the replay of a held edge 40 to 75 ps longer. From 50 ps after the gate shut until recovery, its controls stayed within 21 mV of their rails at the three corners (pfd_break_mv), so the block does not break between prediction and recovery.

## Reset overlap

The reset overlap runs from the later flip-flop output through the NAND, the reset inverter, pre and x back to q, and it lengthens with every femtofarad on those nodes. On the drawn detector the row asks for 200 to 400 ps at every corner, and because the loop delay grows by about 1.7 from ff to ss, the overlap must sit near 370 ps at ss to keep ff above 200 ps. We reached it with the reset inverter at 1.0/2.0 um, MF1N at 1.0 um, MF2P at 2.0 um and the NAND's nfets at 1.2 um (the attempts are in `doc/attempts/pfd_reset_overlap.md`).

`bench/pfd_overlap.sp` (configuration `signoff/pfd.toml`) runs the extracted detector with ref and fb in phase. Its loads are kit-device copies of what the detector drives: the first stage of each pump switch buffer (with its second stage as load), the lock detector's two input gates, and 5 fF of route on each output. The copies follow `netlist/cp.spice` and must be redone when the pump's buffers change.

| Corner | Overlap before the shields (ps) | Overlap with the shields (ps) |
|---|---|---|
| tt_27C_1v80 | 279 | 291 |
| ss_125C_1v71 | 369 | 384 |
| ff_n40C_1v89 | 220 | 230 |

These come from `signoff run signoff/pfd.toml -j 2` (SIGNOFF PASS), on commit 5344aa2 before the shields and on commit 79481aa with them (section Drawn cell). The grounded tracks beside qup, qdn and rst lengthen the overlap by 11 to 15 ps, which leaves 16 ps to the limit at ss. The same deck at the crossings was run by hand with `bench/run_deck.sh` before the shields only, and gave 359 ps at ss, -40 C, 1.71 V, 279 ps at ff, 125 C, 1.71 V, 369 ps at ss with resistors and capacitors low, 125 C, 1.71 V, and 220 ps at ff with them high, -40 C, 1.89 V. The drawn cell is 56.6 x 6.95 um with 142 fF of wiring (109 fF before the shields), clean in both DRC decks and matched in LVS. The clear adds two slots to each half beside the flip-flop, and en joins both halves on met2 track 11.

The timing bench on the extraction (by hand, with the pump and the lock detector as schematics) is compared with the schematic in the layout note (section "Schematic against extraction"). The gate shuts at least 23 ps before the delayed edge at every corner, and the held edge is replayed up to 1725 ps after it arrives at ss. The extraction carries 4.4 fF on each pass and 10.4 fF on rstx, where the schematic estimates 1 and 3 fF, and those estimates have not been raised.

## Drawn cell

The cell has one row of pfets over one row of nfets, with the reset gate on the axis and the two halves drawn as mirror images on either side of it. Each device pair takes one slot of three contact columns, and every net runs on met2 tracks at 0.4 um pitch over both rows. ref and fb run undelayed on met3 from their own input delay to the other half's predictor, and qup and qdn run on met2 tracks 4 and 8 across both halves. In the first drawing these crossing nets coupled into the other half and raised the width gain near lock by up to 0.1 (layout note, section "Detector-pump gain and bandwidth").

Every net that runs between the halves now has ground beside it:

- ref and fb run over grounded met2 tracks 3 and 9, between two grounded met3 shields each. The inner shields are cut only where a run turns to its own gate contacts.
- qup has grounded track 3 on one side, and qdn has grounded tracks 7 and 9 on both sides. rstx and rst, which the reset gate drives into both halves, lie beside tracks 3 and 9. en is static in lock and runs on track 11.
- In each half the other input's gate stands before the clk slot, so its riser does not cross clk, and grounded met1 stands on both sides of that gate through the gate row.
- Terminals whose track lies between the rows reach it on li, so no met1 stub passes under qup or qdn.

Tracks 3 and 9 are tied to the supply columns of each half's tie slot (track 9 to vdd), track 7 to vdd through its own columns beside the flip-flop, and the met3 shields to the vss rail beyond the inputs' risers. pre still lies beside qup on track 5, because no other track is free over its span.

## Gain near lock

Near lock the up width less the dn width should move exactly 1 ps per ps of phase at the pins. In the first cut it moved 1.09 to 1.18 ps, because two couplings between the halves act whenever both edges fall within a transition time of each other (see the failure note on the near-lock gain):

- the other input's pfet in the predictor kicks pass through the on qx pfet, so the blocking gate passes a near edge faster
- q carries the reset NAND and the other half's predictor, whose load depends on the other flip-flop's state, and the outputs were fed from q

The outputs now take their own inverter from x, the other input's pfet is 0.42 um, and the complement pass gate's pfet is 0.6 um so that the pump windows keep their length. Bench spe prints the figure as width_gain (table below, `signoff sim ... spe --samples 0`, schematic):

| Corner | Width gain at vctrl 0.55 / 0.9 / 1.25 V, before | after |
|---|---|---|
| tt_27C_1v80 | 1.14 / 1.14 / 1.14 | 1.036 / 1.039 / 1.034 |
| ss_125C_1v71 | 1.10 / 1.10 / 1.09 | 1.020 / 1.019 / 1.025 |
| ff_n40C_1v89 | 1.18 / 1.18 / 1.17 | 1.065 / 1.062 / 1.041 |

With the clear and the resized reset path (`signoff sim ... spe --samples 0` on commit 88a52e7, schematic) the width gain is 1.039, 1.040 and 1.045 at tt, 1.027, 1.027 and 1.025 at ss and 1.069, 1.064 and 1.048 at ff, at 0.55, 0.9 and 1.25 V, and the offset without mismatch is at most 15.0, 17.6 and 16.5 ps. At ff the gain is still above 1.05 at 0.55 and 0.9 V. At tt the remaining 0.035 is 0.019 at the clk nodes, from the predictor pfet, which is already at the kit's least width, and 0.016 in the falling edges. The pump's switch buffers add about 0.015 behind the detector outputs, which bench spe counts in the pump's part.

We measured the split by hand on the spe point deck at tt, vctrl 0.9 V, fb 0 and 20 ps late, with the edges of both halves read at VDD/2 (schematic):

| Edge pair, ps per ps of pin phase | First cut | Own output inverter | and 0.42 um predictor pfet |
|---|---|---|---|
| clk | 1.043 | 1.043 | 1.019 |
| q rise | 1.041 | 1.030 | 1.016 |
| up and dn rise | 1.085 | 1.036 | 1.019 |
| up and dn fall, dn less up | -0.051 | -0.016 | -0.016 |
| width gain | 1.136 | 1.052 | 1.035 |

lockdet, replaced by 2 fF on up and dn in the same deck, changed the rise figure by 0.005.

## Reference duty

The duty limits in the table below were searched on the netlist before the clear, and those on both extractions at the end of this section. At the worst crossing the held edge took 1458 ps to replay on the schematic with the clear against 1425 ps before (see Timing).

The accepted reference duty is 40 to 60 % at 250 MHz, so the reference must stay high and low for at least 1.60 ns. At the worst crossing (ss, -40 C, 1.71 V) the detector needs 1.15 ns high and 0.62 ns low, which leaves a margin of 0.45 ns on the high time and 0.98 ns on the low time. There it gives the right sign from 28.75 to 84.5 % duty.

The high time is set by the held edge. At +350 deg the ref edge arrives 111 ps after the fb edge and is held until the gate passes again, 1145 ps after the fb edge at the worst crossing. A held edge is replayed only if the input is still high when the gate passes, and for long enough after that to set the flip-flop. With a shorter high time the edge is lost, and the detector settles at -10 deg and pumps down.

The low time is set by the feedback gate. While dn is set, that gate blocks as long as ref is high (the term dn·ref), so the fb clock node, high since the last fb edge, can fall only while ref is low. After ref falls, the gate's control is pulled up through three pfets in series, and at the worst crossing the gate passed again 460 ps later (hand run at 84.5 % duty and -340 deg). With a shorter low time the clock node is still high when the next fb edge is replayed, the flip-flop sees no rising clock and the edge is lost. The detector then settles at the equivalent phase of the other sign and pumps up, at every phase from -325 to -350 deg. The reference half mirrors this with fb, whose duty the divider sets.

We searched the least high and low time by hand with `bench/pfd_edges.py --duty ... --phases ...` in 10 ps steps (0.25 % of duty) with the 10 ps step limit. The duty is set at the reference source, which drives refin through 200 ohm with 40 ps edges, and times are between the 50 % points. Each limit is the least time that still gave the right sign, and the next 10 ps step below it gave the wrong sign. The pump's netlist changed while these runs were made, but not its input stage, which loads the detector, and the detector's netlist did not change.

| Condition | Least high time | Least low time | Phases searched |
|---|---|---|---|
| tt, 27 C, 1.80 V | 0.82 ns (20.5 %) | 0.40 ns (10 %) | +-350 deg |
| ss, 125 C, 1.71 V | 1.13 ns (28.25 %) | 0.48 ns (12 %) | +-350 deg |
| ff, -40 C, 1.89 V | 0.62 ns (15.5 %) | 0.33 ns (8.25 %) | +-350 deg |
| ss, -40 C, 1.71 V | 1.15 ns (28.75 %) | 0.62 ns (15.5 %) | +345 and +350 deg for the high time, -325 to -350 deg for the low time |

At the worst crossing the low-time limit was the same at all six negative phases, and +345 deg kept the right sign down to 1.10 ns, so a search at +-350 deg finds both limits. The search first ran with a 50 ps step limit, which moved both limits by 10 to 20 ps (see the failure notes).

### On both extractions

The search was made again at ss, -40 C, 1.71 V with the detector and the pump extracted and the route in the core netlist (`bench/pfd_edges.py` by hand, with the hand header of that crossing and the cells file of bench pfdedge in the CI run of 2fa4b9d, 10 ps step limit). Each point is judged over periods 3 to 5. The steps were 100 ps on the high time and 100 to 200 ps on the low time, coarser than the 10 ps of the schematic's search.

| Time held by the reference | Right sign | Whole replay | Wrong sign or stuck |
|---|---|---|---|
| high, at +345 and +350 deg | from 0.80 ns (20 %), the least tried | from 1.50 ns at +345 deg and 1.60 ns at +350 deg | none down to 0.80 ns |
| low, at -325, -340 and -350 deg | from 0.70 ns (82.5 %) | from 1.20 ns (70 %) | -325 deg at 0.60 ns (85 %) down to 0.30 ns; no reset at 0.20 ns (95 %) |

With the held edge replayed whole, the pump puts 343 fC over the three periods at +345 and +350 deg, and 724 to 733 fC at the negative phases. Below that the sign stays right, but the charge falls to 5 to 22 fC at the positive phases and to 16 to 125 fC at the negative ones: the edge is no longer replayed in every period, and the detector pumps the right way only in part of them. So the accepted 40 to 60 % keeps the right sign with 0.8 ns to spare on the high time and 0.9 ns on the low time, but at +350 deg a 40 % reference is at the edge of the whole replay: 37.5 % (1.50 ns) gave 22.5 fC there against 342.9 fC at 40 %. Over periods 2 and 3 the same deck at 85 % and -325 deg gave -340.8 fC, the right sign, so bench pfdedge judges periods 3 to 5.

## Missing-edge bench

`bench/pfd_edges.py` (bench pfdedge) runs the missing-edge region at every corner. It uses the circuit of the detector-pump bench: refbuf, pfd, cp at trim 7 into lpf, and lockdet, with fb from a driver sized as div8_tspc's output stage. The reference runs at 40 % and at 60 % duty and fb at 50 %, at every 5 deg from +325 to +350 deg and from -325 to -350 deg, which gives 24 points. Each point starts from the operating point with both flip-flops cleared and vctrl at VDD/2, runs five reference periods, and judges the net pump charge over periods 3 to 5. The step limit is 10 ps. At tt the charges then lie within 0.3 % of those with a 5 ps limit.

| Row | Figure | Limit | What it counts |
|---|---|---|---|
| edge_region_sign | pfdedge.sign_errors | at most 0 | points whose net charge has the wrong sign |
| edge_region_points | pfdedge.points | at least 24 | points judged |
| edge_region_reset | pfdedge.stuck_points | at most 0 | points at which the judged periods hold a stretch of more than 1.5 periods without a reset |

Results of `signoff sim signoff/mica_lock.toml pfdedge --corner X` on commit f7d1718 (the detector with its clear), on the schematic with estimated wire loads. The slow, cold crossing is from the netlist before the clear and the output inverter, by hand, and was not rerun.

| Corner | sign_errors | points | stuck_points | Smallest charge | CPU time |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 24 | 0 | +504 fC, -609 fC | 2.4 min |
| ss_125C_1v71 | 0 | 24 | 0 | +358 fC, -443 fC | 2.5 min |
| ff_n40C_1v89 | 0 | 24 | 0 | +657 fC, -727 fC | 2.5 min |
| ss, -40 C, 1.71 V (by hand, earlier netlist) | 0 | 24 | 0 | +487 fC, -524 fC | 2.2 min |

## Planted fault

`tests/faults/detector_prediction_swap.patch` drives each blocking gate from the other half's prediction. That prediction is formed from the gate's own undelayed input, so once the other flip-flop is set the gate shuts ahead of its own delayed edge and holds it until the input falls. The edge is lost and the output that led stays on. At equal frequencies the side that led is the side of the right sign, so the fault leaves the sign row met. It is therefore aimed at edge_region_reset. The patch was made again for the netlist with the clear. On a patched copy of commit f7d1718, `signoff sim ... pfdedge --corner tt_27C_1v80` gave sign_errors 0 and stuck_points 24 (+714 fC at every positive phase, -705 fC at every negative one), and the row failed.

## Edge blocking against a plain detector

We compared the edge-blocking detector with a plain three-state detector in the loop model. The plain detector is the same model with `block_window` set to 0 for the run (`mica_model --plain-detector`). It loses every edge that arrives while its flip-flops are in reset, where the blocking detector holds the edge and replays it when the gates pass, and loses it only when it comes within `block_latency` of the edge that starts the reset. Calibration, pump, filter and oscillator are the same in both. `make detector-comparison` (`bench/detector_comparison.py`) runs the cases of `mica_model --detector-cases` with both detectors on the parameter files that the model bench wrote at each corner in the whole CI run of commit 9855848, kept as `tests/cases/detector_CORNER.par`. Their block data are from the schematic, and their contents are those of the corner sets `tests/cases/model_CORNER.params`. The cases and their output are listed in the model's README (section "Detector cases"). Every case runs at 4.00 GHz, and lock time is measured as for `lock_time_us`, as the later of the lock flag and the settling of the phase error within ±10 ps, from close or from the event.

| Corner | Reset overlap | Block after reset | Gate latency | Missing-edge region starts at |
|---|---|---|---|---|
| tt_27C_1v80 | 272 ps (6.8 % of the period) | 108 ps | 58 ps | 3.73 ns, 335.5 deg |
| ss_125C_1v71 | 359 ps (9.0 %) | 148 ps | 79 ps | 3.64 ns, 327.7 deg |
| ff_n40C_1v89 | 216 ps (5.4 %) | 86 ps | 44 ps | 3.78 ns, 340.6 deg |

The table below gives the lock times, the slowest of 8 feedback phases for the rail and close cases and a single run for the others, as blocking / plain, with the ratio of the plain time to the blocking time. These are model figures from `make detector-comparison` on commit 8a86f31 (hand run, 41 s on two cores).

| Case | tt_27C_1v80 (us) | ss_125C_1v71 (us) | ff_n40C_1v89 (us) |
|---|---|---|---|
| calibrated band from 0 V | 1.200 / 1.200 (1.000) | 1.788 / 1.788 (1.000) | 1.232 / 1.232 (1.000) |
| calibrated band from VDD | 1.040 / 1.040 (1.000) | 1.664 / 1.664 (1.000) | 1.080 / 1.080 (1.000) |
| band one code up from 0 V | 1.428 / 1.428 (1.000) | 1.732 / 1.732 (1.000) | 1.424 / 1.424 (1.000) |
| band one code down from VDD | 1.356 / 1.356 (1.000) | 1.512 / 1.512 (1.000) | 1.092 / 1.092 (1.000) |
| reference +1 % in lock | 0.903 / 0.903 (1.000) | 1.295 / 1.295 (1.000) | 1.101 / 1.101 (1.000) |
| reference -1 % in lock | 0.921 / 0.921 (1.000) | 1.430 / 1.430 (1.000) | 0.982 / 0.982 (1.000) |
| reference +2 % in lock | no lock / no lock | no lock / no lock | no lock / no lock |
| reference -2 % in lock | no lock / no lock | 4.359 / 4.359 (1.000) | 4.796 / 4.796 (1.000) |
| up set at close | 1.168 / 1.136 (0.973) | 1.684 / 1.640 (0.974) | 1.288 / 1.288 (1.000) |
| dn set at close | 1.104 / 1.100 (0.996) | 1.424 / 1.344 (0.944) | 1.144 / 1.144 (1.000) |
| up set in lock, measured latency | 0.240 / 0.244 (1.017) | 0.239 / 0.240 (1.000) | 0.368 / 0.368 (1.000) |
| up set in lock, gates shut at once | 1.132 / 0.244 (0.215) | 1.615 / 0.240 (0.148) | 1.296 / 0.368 (0.284) |
| dn set in lock, measured latency | 0.368 / 0.368 (1.000) | 0.232 / 0.232 (1.000) | 0.400 / 0.456 (1.140) |
| dn set in lock, gates shut at once | 1.176 / 0.368 (0.313) | 1.595 / 0.232 (0.145) | 1.188 / 0.456 (0.384) |

The band one code off is set by hand with the calibrated trim, on the side that puts the rail far from that band's lock point. Its lock points are 1.267, 1.457 and 1.557 V from 0 V and 0.346, 0.401 and 0.647 V from VDD at tt, ss and ff, several of them outside the usable range of 0.4 to 1.3 V, where the oscillator table is extended along the fit's end segments. In the cases that lock from a rail, no edge reached a reset with either detector. The edges that did are listed below, summed over the runs of each case, as edges in reset for the blocking detector (held, lost) and for the plain detector (all lost). The blocking detector also held the edges that came in the block after a reset (53, 85 and 42 in the slipping steps), which a plain detector takes at once.

| Case | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| reference +2 % in lock | 0 / 0 | 165 (162 held, 3 lost) / 4 | 95 (84 held, 11 lost) / 11 |
| reference -2 % in lock | 112 (106 held, 6 lost) / 6 | 0 / 0 | 0 / 0 |
| up set at close | 1 (1 held) / 1 | 2 (2 held) / 1 | 0 / 0 |
| dn set at close | 0 / 0 | 5 (5 held) / 1 | 0 / 0 |
| up or dn set in lock, measured latency | 1 (1 lost) / 1 | 1 (1 lost) / 1 | 1 (1 lost) / 1 |
| up set in lock, gates shut at once | 5 (5 held) / 1 | 7 (7 held) / 1 | 5 (5 held) / 1 |
| dn set in lock, gates shut at once | 5 (5 held) / 1 | 6 (6 held) / 1 | 3 (3 held) / 1 |

The cases without lock stay in as listed misses. Each is a 2 % step whose new lock point lies beyond a rail (tt -2 %, ss +2 % and ff +2 %) or 9 mV below VDD (tt +2 %, where the model clips vctrl at the rail and the loop ends the run with a 529 ps error). Both detectors miss them alike. In the product the lock monitor then reports loss of lock, and with relock set the logic searches the band again.

### What the technique buys in this loop

In acquisition after the band search it buys nothing that the model can see. The blocking acts only on an edge that comes within the reset of the cycle before, which needs a phase error of 3.64 to 3.78 ns, nearly a whole period. In every case that started from a cleared detector and locked, the largest detector error stayed below that, at most 3.55, 3.41 and 3.51 ns at tt, ss and ff (both band-off cases from VDD). From the worst start the oscillator is 2.4 to 3.3 % off frequency, so the phase moves 94 to 131 ps a period (from the files' oscillator tables at the rail), and the loop turns the frequency around before the phase has run through a period. The loop does not slip, so no edge is lost and the two detectors give identical times.

We read this as the effect of two figures of this design. The band search closes the loop 0.4 to 0.9 % off frequency (vctrl at 2·VDD/3 in the chosen band, from the files' tables), and a band covers only 3.4 to 4.0 % of 4 GHz from 0 V to VDD, so no start inside a band is far off frequency. Icp·R at the calibrated trim is 1.93 V at tt (128.5 uA into 15.0 kOhm), 1.72 V at ss (96.6 uA into 17.8 kOhm) and 2.15 V at ff (169.8 uA into 12.6 kOhm), as large as the whole control range or larger, so the long pulses of the first cycles move the oscillator across most of a band before the phase error has grown to a period.

The loop slips only when the new frequency lies beyond the reach of the band (the 2 % steps that did not lock). There the blocking detector held 106 to 162 edges in reset in 8 us and lost 3 to 11 within its gate latency, while the plain detector lost 4 to 11, about one a slipped cycle. The blocking detector thus replays the edges that the plain one loses, as section III of the reference paper intends, but no detector can reach a frequency that the band does not cover.

The one place where the two differ in lock time is the whole-cycle state, and there the technique costs time. With the gates shut at once the blocking detector keeps the state and slips a cycle, which takes 1.13 to 1.62 us against 0.23 to 0.46 us for the plain detector, which loses the held edge and drops the state in its first cycle. With the measured latency both drop it in the first cycle, and the times agree within 0.06 us. At close, which the clear prevents in the product, the blocking detector was up to 6 % slower (dn set at ss). Which latency holds on transistors is open (section "Cycle slip" of the model note).

What the detector does buy here is its sign near ±360 deg. A plain detector with these overlaps gives the wrong sign from the start of the missing-edge region in the first table up to ±350 deg (section II of the reference paper), inside the range of the specification's phase sign row. The plain netlist below does so at ±340 deg on transistors, where the blocking detector keeps the sign, as it does at every point of bench pfdedge. The model runs above do not show it, because in this loop the region is reached only while cycles slip.

### On transistors

`bench/pfd_plain.spice` is the detector with both blocking gates held conducting, the nfet's gate on vdd and the pfet's on vss. `bench/pfd_plain.py` writes it from `netlist/pfd.spice`, so it follows every change of the detector. The predictor still drives its own nodes, so the flip-flops and the reset see the loads they see in the macro. It is a bench netlist of this comparison and never part of the macro.

We first ran `bench/pfd_timing.sp` by hand on it at tt_27C_1v80 (`bench/run_deck.sh` with pfd replaced by pfd_plain, schematic). Its reset overlap is 272.2 ps, the same as the detector's in the loop bench's run of that deck. At ±340 deg it pumps the wrong way, as a plain detector must: with the reference leading, mean up was 0.115 V against 0.209 V on dn over the two periods after the feedback edge, and pfd_kept_p340 and pfd_kept_m340 read 0 where the blocking detector gives 1.

`make detector-plain-settle` then takes the settling deck that the loop bench wrote at tt_27C_1v80 (`signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80` on commit 51c3d01), puts pfd_plain in place of pfd and runs it again (`bench/plain_settle.py`, hand run of the target on commit 18a59eb). Both runs have the detector, pump, filter, presets and bias on transistors (schematic) and the behavioural oscillator and divider fitted by that loop bench run, and start from band 6, trim 4, vctrl 0.806 V and a 1 ns phase error.

| Detector | settled | settle_us | final_error_ps | fb_ppm | CPU |
|---|---|---|---|---|---|
| edge blocking (loop bench) | 1 | 1.105 | 28.4 | +0.22 | 5.7 min |
| plain (bench/pfd_plain.spice) | 1 | 1.081 | 27.8 | -0.70 | 5.7 min |

The phase errors of the two runs differ by at most 4.9 ps at any of the 749 reference edges (1.0 ps rms). From this start no edge reaches a reset, as in the model, and the two detectors settle alike within 24 ns. A run from a rail or with a band off on transistors has not been made.

### Against the reference paper

The reference paper reports lock in 28.25 us against 40.14 us for a plain detector, 42.1 % faster ((40.14 - 28.25) / 28.25), in 0.18 um with a 373 MHz reference and an oscillator of 1.2 to 1.8 GHz divided by 4 to 1.49 GHz (section IV). Its loop tracks for tens of microseconds with the control voltage ramping, so the phase runs through many whole periods, and at each slip the plain detector loses an edge and pumps the wrong way for a cycle or more (its section II). Its C model shows acquisition lengthening with missing-edge rates of 2 to 10 %. Our loop differs on each of these counts:

- the band search closes the loop under 1 % off frequency and the worst start of the lock-time row (a rail) is 1.4 to 2.1 % off, where the paper's oscillator spans -19.5 to +20.8 % of its target under fine and coarse tuning
- the loop locks in 1 to 2 us, about 250 to 450 reference periods, and in that time it does not slip once
- the reset overlap is 5.4 to 9.0 % of our 4 ns period, so each slip would put about one edge in the reset, but there are no slips to multiply it

The paper's 42 % therefore does not carry over to this loop, and the lock-time rows of the specification are met on the plain detector's figures as well. The technique's gain would show in a loop that must acquire without a band search or over a wide tuning range, which is not the case here.
