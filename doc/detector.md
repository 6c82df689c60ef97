# Phase-frequency detector

The detector is a three-state detector with prediction-based edge blocking, after section III of K. Park and I.-C. Park, "Fast Frequency Acquisition Phase Frequency Detectors with Prediction-Based Edge Blocking". It is built from two identical halves, one for ref driving up and upb and one for fb driving dn and dnb, and a reset path. Each half contains an input delay of two inverters, a blocking gate (a transmission gate), a dynamic flip-flop with reset, and the output drivers. The reset is a NAND of both flip-flop outputs followed by one inverter.

| Port | Direction | Function |
|---|---|---|
| ref | in | reference from refbuf |
| fb | in | divided oscillator from div8_tspc |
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

We ran `bench/pfd_timing.sp` by hand at the three corners and at the slow, cold crossing (ss models with resistors and capacitors high, -40 C, 1.71 V). All figures are from the schematic with estimated wire loads. The held-edge figures are from the case with ref leading by 340 deg.

| Figure (ps) | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| Reset overlap of up and dn (pfd_overlap_ps) | 275 | 380 | 212 | 343 |
| Gate shut after the other pin's edge (pfd_predict_ps) | 60 | 82 | 45 | 74 |
| Gate shut before the other input's delayed edge reaches that input's gate | 26 | 32 | 23 | 45 |
| Gate passing again after the flip-flops recover (pfd_recover_ps) | 154 | 201 | 128 | 202 |
| Gate passing again after the fb pin edge | 856 | 1128 | 678 | 1145 |
| Held ref edge to up (pfd_regen_ps) | 1001 | 1383 | 744 | 1425 |

From 50 ps after the gate shut until recovery, its controls stayed within 25 mV of their rails (pfd_break_mv), so the block does not break between prediction and recovery.

## Reference duty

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

## Missing-edge bench

`bench/pfd_edges.py` (bench pfdedge) runs the missing-edge region at every corner. It uses the circuit of the detector-pump bench: refbuf, pfd, cp at trim 7 into lpf, and lockdet, with fb from a driver sized as div8_tspc's output stage. The reference runs at 40 % and at 60 % duty and fb at 50 %, at every 5 deg from +325 to +350 deg and from -325 to -350 deg, which gives 24 points. Each point starts from the operating point with both flip-flops cleared and vctrl at VDD/2, runs five reference periods, and judges the net pump charge over periods 3 to 5. The step limit is 10 ps. At tt the charges then lie within 0.3 % of those with a 5 ps limit.

| Row | Figure | Limit | What it counts |
|---|---|---|---|
| edge_region_sign | pfdedge.sign_errors | at most 0 | points whose net charge has the wrong sign |
| edge_region_points | pfdedge.points | at least 24 | points judged |
| edge_region_reset | pfdedge.stuck_points | at most 0 | points at which the judged periods hold a stretch of more than 1.5 periods without a reset |

Results of `signoff sim signoff/mica_lock.toml pfdedge --corner X`, and of the same bench by hand at the slow, cold crossing, on the schematic with estimated wire loads:

| Corner | sign_errors | points | stuck_points | Smallest charge | CPU time |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | 24 | 0 | +511 fC, -615 fC | 2.5 min |
| ss_125C_1v71 | 0 | 24 | 0 | +368 fC, -447 fC | 2.4 min |
| ff_n40C_1v89 | 0 | 24 | 0 | +663 fC, -741 fC | 2.9 min |
| ss, -40 C, 1.71 V (by hand) | 0 | 24 | 0 | +487 fC, -524 fC | 2.2 min |

## Planted fault

`tests/faults/detector_prediction_swap.patch` drives each blocking gate from the other half's prediction. That prediction is formed from the gate's own undelayed input, so once the other flip-flop is set the gate shuts ahead of its own delayed edge and holds it until the input falls. The edge is lost and the output that led stays on. At equal frequencies the side that led is the side of the right sign, so the fault leaves the sign row met. It is therefore aimed at edge_region_reset. On a patched copy, `signoff sim ... pfdedge --corner tt_27C_1v80` gave sign_errors 0 and stuck_points 24 (+714 fC at every positive phase), and the row failed.
