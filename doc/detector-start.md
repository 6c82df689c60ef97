# Detector start states

The detector holds its state in four nodes. Each half has a dynamic flip-flop, cleared while x is high and set while x is low, and a clk node that floats and keeps its level while the blocking gate in front of it is open. Power-up, or a band search that runs the detector on ref and fb of different frequencies with the pump off, can leave any of the 16 combinations when the loop closes. The detector must reset from each of them within a reference cycle and then pump the way of the phase error.

## Bench

`bench/pfd_states.py` is built on the deck of `bench/pump.py`: refbuf on ref, the fb driver of div8_tspc on fb, pfd, lockdet, cp at the corner's trim, lpf, vpreset and the varactor's capacitance, with vctrl held at VDD/2 by a source. The operating point is solved once with both flip-flops cleared. Every start then takes that state with x, q and clk of both halves overridden by `.ic`, and runs with `uic`. A set flip-flop starts with x at vss and q at vdd, and a clk node starts at vss or vdd.

From each start, ref and fb run at 250 MHz with the fb pin 30 ps late and then 30 ps early, the first edges at 1 ns. The skew of refbuf against the fb driver is measured first and taken out of the sources. A run is judged as follows:

- the first reset (up and dn both high) must come before the judged window, which begins half a period before the second reference edge;
- each of the two judged cycles must contain a reset;
- the net charge into the holding source in each judged cycle must have the sign of the error and stay below a quarter period of the pump's mean DC current (about 100 fC at tt).

The charge limit is there because a detector that keeps a whole-cycle offset pumps with the right sign at one of the two errors.

| Figure | Meaning |
|---|---|
| start_states | runs judged, 16 starts times two errors |
| late_resets | runs whose first reset comes too late or that miss a reset in a judged cycle |
| wrong_sign | runs with a judged cycle of the wrong sign or over the charge limit |
| first_reset_cycles | latest first reset, in reference periods after the first edge |

The step is limited to 25 ps to keep a corner under 2 CPU minutes. Against a 10 ps limit at tt this moved the charges of the cleared start by up to 0.9 fC, with no change of sign.

## Results

Runs by hand at the three corners on the schematic with estimated wire loads (`SIGNOFF_*` set to the hand headers of `bench/hand_header.sh`). The crossings were not run.

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| start_states | 32 | 32 | 32 |
| late_resets | 0 | 0 | 0 |
| wrong_sign | 16 | 16 | 16 |
| first_reset_cycles | 0.128 | 0.163 | 0.102 |
| Charge per judged cycle, both cleared or both set (fC) | -7.8 to +3.3 | -3.2 to +3.1 | -9.6 to +3.8 |
| Charge per judged cycle, one flip-flop set (magnitude, fC) | 282 to 330 | 182 to 212 | 404 to 484 |
| CPU (s) | 96 | 104 | 109 |

The detector resets promptly from every state. A start with both flip-flops set resets before the first edge, and every other start resets within 0.65 ns of it. The level of a clk node moves the charge of a judged cycle by 1 fC at most and changes no verdict.

The 8 starts with exactly one flip-flop set fail. They reset every cycle, but they pump for most of each period in the direction of the set flip-flop, whatever the sign of the error. The edge blocking holds and replays the other input's edge through each reset, so the detector keeps the start state as an error of one period less 30 ps and never drops it while the frequencies match. In a closed loop this costs a full cycle slip with the pump on for most of each period. The cause and the possible fix are in `doc/failures/pfd-start-whole-cycle.md`. The row stays unmet until the detector starts from a cleared state.
