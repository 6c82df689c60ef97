# Detector start states

The detector holds its state in four nodes. Each half has a dynamic flip-flop, cleared while x is high and set while x is low, and a clk node that floats and keeps its level while the blocking gate in front of it is open. Power-up, or a band search that runs the detector on ref and fb of different frequencies with the pump off, can leave any of the 16 combinations. The detector is therefore cleared while en (en_cp) is low, and the loop closes from the cleared state when the sequencer raises en in CLOSE. A glitch on ref in lock can still leave a state with one flip-flop set, so the detector is also run from each state without the clear. It must reset from each of them within a reference cycle, and through the close it must pump the way of the phase error from the first cycle after the release.

## Bench

`bench/pfd_states.py` is built on the deck of `bench/pump.py`: refbuf on ref, the fb driver of div8_tspc on fb, pfd, lockdet, cp at the corner's trim, vpreset and the varactor's capacitance (the filter is left out, as in bench spe's deck), with vctrl held at VDD/2 by a source. The operating point is solved once with both flip-flops cleared. Every start then takes that state with x, q and clk of both halves overridden by `.ic`, and runs with `uic`. A set flip-flop starts with x at vss and q at vdd, and a clk node starts at vss or vdd.

From each start, ref and fb run at 250 MHz with the fb pin 30 ps late and then 30 ps early, the first edges at 1 ns. The skew of refbuf against the fb driver is measured first and taken out of the sources. A run is judged as follows:

- the first reset (up and dn both high) must come before the judged window, which begins half a period before the second reference edge;
- each of the two judged cycles must contain a reset;
- the net charge into the holding source in each judged cycle must have the sign of the error and stay below a quarter period of the pump's mean DC current (about 100 fC at tt).

The charge limit is there because a detector that keeps a whole-cycle offset pumps with the right sign at one of the two errors.

Each start is then run a second time through the close. en is driven low from the start, so the clear acts on the start state at once, and rises at the logic's delay after the first reference edge. The same two cycles are judged, half a period before the next reference edge and on, by the same rules except that the first reset falls inside them. The logic's delay is the delay of div4_tspc from a reference edge to clk_logic, measured at the corner in the bench with the divider on ref, plus the clock-to-output of the flip-flop that drives en_cp. We take that from sky130_fd_sc_hd__dfrtp_1 in the kit's liberty files (tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, rising Q at 10 fF and 50 to 80 ps of clock slew): 0.36, 0.72 and 0.24 ns. en reaches the detector from a source with 100 ps edges through 200 ohm and 5 fF of route. The pump stays enabled in these runs, so that each judged cycle shows the detector's outputs at full current. The clock tree of the logic is not built yet and will add its insertion delay, which only moves the release within the cycle.

Two more runs start from the cleared state and release en at a reference edge. In the first, en rises 100 ps before the second reference edge at the pin with fb 100 ps late, so that edge must be seen and the first judged cycle must pump up. In the second, en rises 100 ps after it with fb 100 ps early, so no edge may be made up at the release and the first judged cycle must pump down. A lost or an invented edge gives a cycle of the wrong sign. The error is 100 ps and not 30 ps, because an edge that follows the release closely is set about 30 ps late (see `doc/failures/pfd-release-first-edge.md`).

| Figure | Meaning |
|---|---|
| start_states | runs judged, 16 starts times two errors |
| late_resets | runs whose first reset comes too late or that miss a reset in a judged cycle |
| wrong_sign | runs with a judged cycle of the wrong sign or over the charge limit |
| first_reset_cycles | latest first reset, in reference periods after the first edge |
| close_runs | runs through the close, 16 starts times two errors |
| close_missed_resets | runs through the close that miss a reset in a judged cycle |
| close_wrong_sign | runs through the close with a judged cycle of the wrong sign, over the charge limit or without a reset |
| close_delay_ps | en after the reference edge at the pin, divider and flip-flop |
| release_before_sign, release_after_sign | sign of the first judged cycle's charge in the two release runs (+1 up, -1 down) |
| release_errors | release runs whose first judged cycle has the wrong sign |

| Row | Figure | Limit |
|---|---|---|
| pfd_start_reset | late_resets | at most 0 |
| pfd_start_states | wrong_sign | at most 0, on `signoff/pending` |
| pfd_close_states | close_wrong_sign | at most 0 |
| pfd_release_edge | release_errors | at most 0 |

The step is limited to 25 ps to keep a corner near 2.5 CPU minutes. Against a 10 ps limit at tt this moved the charges of the cleared start by up to 0.9 fC, with no change of sign. With the clear in place we ran the bench at tt once more with a 12.5 ps limit (`signoff sim` on commit 1e276fa with MAX_STEP changed by hand and not committed, schematic). The charges of the close runs moved by up to 0.9 fC, those of the release runs by up to 1.7 fC, those of the starts with both flip-flops alike by up to 1.3 fC and those of the one-set starts by up to 4.2 fC, and no verdict changed.

## Results

`signoff sim signoff/mica_lock.toml pfdstates --corner X` on commit 1e276fa, on the schematic with estimated wire loads. The crossings were not run.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| start_states | 32 | 32 | 32 |
| late_resets | 0 | 0 | 0 |
| wrong_sign | 16 | 16 | 16 |
| first_reset_cycles | 0.134 | 0.174 | 0.108 |
| Charge per judged cycle, both cleared or both set (fC) | -7.8 to +2.7 | -3.5 to +2.1 | -12.2 to +2.0 |
| Charge per judged cycle, one flip-flop set (magnitude, fC) | 285 to 323 | 177 to 210 | 406 to 480 |
| close_runs | 32 | 32 | 32 |
| close_missed_resets | 0 | 0 | 0 |
| close_wrong_sign | 0 | 0 | 0 |
| Charge per judged cycle through the close (fC) | -7.7 to +2.9 | -3.8 to +2.6 | -13.1 to +2.0 |
| close_delay_ps (div4_tspc + flip-flop) | 772 (412 + 360) | 1290 (570 + 720) | 551 (311 + 240) |
| Release before an edge, judged cycles (fC) | +7.2, +12.2 | +5.4, +9.7 | +14.0, +16.1 |
| Release after an edge, judged cycles (fC) | -18.8, -19.1 | -12.6, -12.4 | -23.9, -24.7 |
| release_errors | 0 | 0 | 0 |
| CPU (s) | 141 | 136 | 159 |

Without the clear, the detector resets promptly from every state. A start with both flip-flops set resets before the first edge, and every other start resets within 0.7 ns of it. The level of a clk node moves the charge of a judged cycle by 1 fC at most and changes no verdict.

The 8 starts with exactly one flip-flop set fail without the clear. They reset every cycle, but they pump for most of each period in the direction of the set flip-flop, whatever the sign of the error. The edge blocking holds and replays the other input's edge through each reset, so the detector keeps the start state as an error of one period less 30 ps and never drops it while the frequencies match. In a closed loop this costs a full cycle slip with the pump on for most of each period (`doc/failures/pfd-start-whole-cycle.md`). The row stays on `signoff/pending`, because a glitch on ref in lock can still leave such a state.

Through the close every start gives the charges of the cleared start without the clear within 0.5 fC at tt and ss and 1.1 fC at ff, so the clear removes the start state before the release. The release runs keep their sign at every corner. With en 100 ps before the edge, the first cycle pumps 56 to 87 % of the second, because that edge sets its flip-flop late while pre is still charging. With en 100 ps after the edge, both cycles match, so no edge is made up at the release.
