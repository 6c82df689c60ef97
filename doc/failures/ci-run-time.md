# CI: over the 40 minute budget

## What failed

The whole CI of 46dfa61 took 47.2 minutes and 322 CPU-minutes on 8 cores. signoff starts one job for each bench and corner on each of its 8 threads, and counts a command bench as one core, but the loop, model and vco benches each ran up to four ngspice at once. The load stood near 18 for much of the run.

After the first repair (39a3457, below) the CPU total fell to 250 CPU-minutes, but the run still took 45.2 minutes. Every job had ended 25 minutes into sign-off except the loop bench at ff_n40C_1v89. Its fit, four short oscillator runs, waited from minute 4.3 to minute 12.3 of the bench for simulation slots, and its settling run then took 10.8 minutes. The faults ran for another 11.3 minutes, because signoff gives each of the three faults 8 / 3 = 2 cores, so the planted filter fault ran the model bench at two corners and then at the third.

## Cause

- A simulation that shares its core takes more CPU time. One pump deck took 79 CPU-s with sixteen other simulations running on eight cores and 60 s alone, and the loop bench at tt_27C_1v80 took 30.2 CPU-minutes in that CI run against 18.1 in a run beside one other bench.
- Three decks spent most of their time on a tight step limit or a failed Newton start. The pump's DC sweep fell back to gmin stepping at every point, the detector timing deck ran at 2 ps, and the start-up pacer held the oscillator at 1.4 to 2.5 ps steps.
- The loop bench's band search, fit and settling run follow one another, and nothing gave them precedence over the other benches' simulations.

## Fix

- Every simulation that a bench script starts holds one lock file of `build/slots`, one per core (`bench/machine.py`), so the benches that signoff runs side by side start no more simulations than the machine has cores.
- The loop bench's band search, fit and settling run take no slot, and every other simulation of the bench scripts runs at nice 10.
- The pump's DC sweep enters gmin stepping at once and runs as four decks side by side. The detector timing deck runs at 5 ps, which moved no timing figure by more than 0.2 ps at tt and ff. The start-up pacer runs at 30 GHz, which moved the start at ss, -40 C by 0.5 ns and took 101 CPU-s against 251.
- The model bench runs its noise measurements beside the pump curves and up to eight simulations at once, which shortens each of its runs under the planted filter fault.

The whole CI of 1feba6e then took 35.6 minutes and 238.4 CPU-minutes. A trial that gave signoff twice the cores as threads (214cf00) started the loop bench three minutes earlier, but with more benches side by side the loop's ten-cycle and model-input lanes waited for slots, and one loop corner took 19.5 minutes, so the trial was stopped after 26 minutes of rows and reverted.

## The CPU total after the layout's review

The whole CI of 05a9b1c took 356.9 CPU-min, and the design review's findings DR-27 and DR-31 make the CPU total the budget, with an aim of 200 CPU-min. The model bench alone runs six times in a whole CI (three corners, and again under the filter fault), so we measured it by part at tt_27C_1v80 and cut what its figures do not need. Bench spe runs 19 times (three corners and 16 mismatch samples), so each run it saves counts nineteen-fold.

Every run below used two simulation slots on the 8-core machine while other sign-off jobs shared it. The CPU seconds of identical decks differed by up to 30 % between runs (the 0.55 V offset search's first deck of bench spe took 45.3 and 48.9 s), so run counts are given beside the CPU. The model bench's figures come from the model on blocks measured with the detector extracted, and bench spe's from the schematic with the detector extracted.

| Run | Command or method | Tree |
|---|---|---|
| M1 | `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` | f2763a8 (bench/model.py was edited after the run had started, so its parameter file says "with local changes") |
| M2 | the same | 1434f4f |
| S1 | `signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 0` | f2763a8 |
| S2 | `signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 2` | a16bd3c with bench/spe.py as committed in a7d80c0 |
| S3 | bench/spe.py of f2763a8, by hand on the header and cells of S2's samples 1 and 2 (`SPICE_USERINIT_DIR` at `build/hand`) | f2763a8 |
| H1 | M1's charge decks for trims 1 and 3 by hand, each point run to the end of its fourth cycle with the charge of every cycle read | f2763a8 |

### Model bench

The pump's DC decks read every trim at VDD/2 and at VDD/2 + 0.2 V, and each picked trim at seven voltages from 0.3 to 1.5 V. Calibration only reads the first of the two, and the lock point's currents and leakage are interpolated between the two sweep points on either side of the lock voltage. The bench now runs exactly those points, so the values that enter the parameter file come from the same points as before. Every point needs gmin stepping, so the cost falls with the count of points (53 to 22 at tt).

A sweep of one point leaves ngspice with scalars that it refuses to index, so the pump current deck reads them without an index then. The decks of two or more points, which the loop bench also runs, are unchanged in text. The loop bench ran through `signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80` on the tree of 1434f4f and met every loop row (settled 1, no count or sign error, 20 corrections, model_error_pct 4.66, 16.13 mW), schematic with the detector extracted. It took 69.0 CPU-min of user time on this machine.

| Part (CPU-min) | M1 | M2 |
|---|---|---|
| blocks | 16.08 | 15.06 |
| calibration | 0.03 | 0.03 |
| pump curves and noise | 18.80 | 16.53 |
| loop model | 0.24 | 0.21 |
| total of the parts | 35.15 | 31.84 |
| pump DC decks alone | 4.82 | 2.15 |
| user and system time of `signoff sim` | 35.42 | 32.09 |
| wall time (min) | 19.1 | 17.5 |

| Figure | M1 | M2 |
|---|---|---|
| bandwidth_mhz at 3.90 / 4.00 / 4.10 GHz | 2.93804 / 2.92694 / 2.97825 | 2.93804 / 2.92694 / 2.97825 |
| phase_margin_deg | 60.9079 / 60.9016 / 60.928 | 60.9079 / 60.9016 / 60.928 |
| lock_time_us from 0 V, from VDD | 1.216, 1.08 | 1.216, 1.08 |
| rj_estimate_ps | 0.679075 | 0.679075 |
| pump_step_change_fc | 0.065484 | 0.065484 |
| g (`pump_gain_ratio` in M1) | 1.31654 / 1.2772 / 1.33252 | 1.31654 / 1.2772 / 1.33252 |
| trim, band | 3, 9 / 2, 6 / 1, 4 | 3, 9 / 2, 6 / 1, 4 |

Every other figure that the bench prints, the oscillator points included, is the same in both runs, and so is the parameter file but for `pump_leakage` (1.719386e-13 against 1.719419e-13 A), which now comes from a sweep that starts at 0.9 V instead of 0.3 V. The pump DC decks took 160 CPU-s less. The rest of the 3.3 CPU-min between the totals is the machine's load, because identical decks moved both ways (the charge curves took 721 and 641 CPU-s, the detector timing deck 131 and 158).

### Bench spe

The offset search starts from two points about 25 ps either side of zero at the sources, and these serve as side points where they reach 20 ps beyond the lock point and beyond zero phase. The fb driver's skew moved the pair about 14 ps late at the pins at tt (-9.6 and +38.3 ps), so the early point fell short and every voltage ran one more charge deck for its early side point. After the first voltage the bench now places the pair 25 ps either side of the last lock point at the pins. The search and its tolerance of 0.1 fC are unchanged.

| Run | Charge decks | Decks in all | CPU-s | offset_0v55_ps | offset_0v90_ps | offset_1v25_ps | static_phase_error_ps |
|---|---|---|---|---|---|---|---|
| S1, nominal | 9 | 15 | 340.7 | -0.656 | 4.542 | 8.384 | 8.384 |
| S2, nominal | 8 | 14 | 339.6 | -0.656 | 4.644 | 8.404 | 8.404 |
| S3, sample 1 | 9 | 15 | 313.7 | -2.160 | 1.095 | -1.421 | 2.160 |
| S2, sample 1 | 8 | 14 | 345.2 | -2.160 | 1.108 | -1.426 | 2.160 |
| S3, sample 2 | 11 | 17 | 337.7 | -15.971 | -13.701 | -9.589 | 15.971 |
| S2, sample 2 | 10 | 16 | 388.3 | -15.971 | -13.706 | -9.606 | 15.971 |

Each run saved one charge deck of its nine to eleven. At 0.9 V in the nominal run the first secant step ended at -0.111 fC, just outside the tolerance, and took one more step. The offsets moved by 0.10 ps at most, less than the 0.6 ps that the search's tolerance of 0.1 fC allows at the curve's slope of 0.17 fC/ps. The CPU totals do not show the saving, because S2 ran three benches on two slots beside other jobs and its decks took up to 30 % longer than the same decks in S1.

### What is not cut

- The charge curves need their two warm-up cycles. In H1 the charge read in the first cycle differed from the second by 0.10 to 0.51 fC, while the second agreed with the third and fourth within 0.042 fC. The step check of the same run moved a point by 0.065 fC (M1), so a single warm-up cycle would move the curve by more than its numerical noise.
- The detector timing and lock detector decks (131 and 152 CPU-s in M1) are run as they stand, because the crossing runs use them too. The lock detector's window is a bisection of sixteen 27 ns runs.
- The settled oscillator run (128 CPU-s in M1), the 14 oscillator points with their probes, and at tt the two 55 ns impulse sensitivity runs (105 and 115 CPU-s) are as long as the settling and the noise figures need (see the oscillator note, section "Initial conditions").
- The loop bench's own block measurements are outside this repair.

At the CPU seconds of M1 and S1, the cuts save about 16 CPU-min over the six model runs of a whole CI and about 8 over the 19 runs of bench spe. This estimate assumes that calibration picks three trims at every corner, as it did at tt, and it leaves out the machine's load. A whole CI run has not been made on this tree, so the README's CI table still holds the figures of 05a9b1c, and the total stays far above the aim of 200 CPU-min.

## With both extractions in the loop

The clean-clone run of 36768a5, the first with the pump's extraction and the route in every loop bench, was on course for about two hours on 8 cores when this was written, against CI's limit of 120 minutes. Three things add up.

- The machine ran slower. Bench vco, whose circuit did not change, took 17.0 CPU-min at tt_27C_1v80 against 8.21 in the CI run of 05a9b1c.
- The pump's extraction costs about a third more per deck. Three points of the detector-pump bench's phase deck at tt took 38 to 46 CPU-s with the pump's extraction and 30 CPU-s with its schematic, side by side on the loaded machine (hand runs). Moving the extraction's couplings between static nets to ground, or folding every capacitor to ground into one for each net, gave 45 and 35 CPU-s, so the 1,276 coupling capacitors are not the cause.
- signoff starts its runs in the order of the rows, and with 12 jobs on 8 cores the loop bench, whose rows come last, had not started after 35 minutes, behind the 19 runs of bench spe. Its three corners would then have run nearly alone for their last 20 minutes.

In that run bench vco at ss_125C_1v71 and ff_n40C_1v89 stopped at its 45-minute time-out, so the run would have failed on the range rows whatever the loop gave.

We moved `make test` to 8 jobs a core, so that every run starts at once and the loop bench's unslotted lanes run ahead, with `patience = 5` in `signoff/mica_lock.toml`, because the benches then take the slots in turn and each one's wall time stretches towards that of the whole run. `signoff run -j 64 signoff/pfd.toml` passed with it (hand run). A whole CI run with this schedule has not been made in this change, and the CPU total is not yet back under the 357 CPU-min of 05a9b1c, let alone the aim of 200.

## The first whole runs with both extractions

CI's own run of 6023196, on 8 cores with every run started at once, was stopped at its limit of 120 minutes while signoff/mica_lock.toml was still running its benches. On this machine the decks of the detector and the pump cost about twice their CPU time in the run of 05a9b1c, and the extractions add a third to that, so the CPU total came to about 800 CPU-min against 357 (an estimate from the table below and the hand runs, not a whole run). A clean-clone run of f0f107a, which had the first of the cuts below, was stopped 76 minutes in, when only the loop's settling runs, bench pfdedge, the spe samples' first decks, the logic and the flow had finished. Its finished decks had used 458 CPU-min, and what was left would have taken it to about 124 minutes. The benches themselves set the total, not the schedule, so we cut what the rows do not use and ran the long single decks side by side.

| Part | Hand run (CPU-s, tt_27C_1v80) | Finding |
|---|---|---|
| settling run, 3 us | 1876 (loaded), 786 for 1.6 us alone | settled by 0.86, 1.14 and 0.71 us at tt, ss and ff (loop bench hand runs on 50f4104) |
| loop bench's pump curve, 22 points in one deck | 994 (loaded) | the straight parts carry points 0.03 fC from the line between their neighbours |
| a charge point of 3 cycles at 4 ps | 31 alone, 40 to 53 loaded | sets the cost of bench spe, the curves and the start states |
| filter fault | one model bench run a corner, 34 CPU-min at tt | judged at every corner of phase_margin |

- The filter fault and the detector fault are judged on rows of their own, phase_margin_typical and edge_region_reset_typical, which hold the locked rows' limits at the typical corner alone. Each fault then reruns its bench once instead of at three corners. The locked rows still hold every corner in the normal run. Under the filter fault the model bench at tt gives a phase margin of 12.3 to 12.5 deg and a bandwidth of 1.55 to 1.58 MHz, and the loop does not lock (hand run from a patched copy of 6023196 with `signoff sim ... model --corner tt_27C_1v80`). The jitter row, which stands at tt alone, was tried first and does not catch the fault: the measured filter resistor is 1.97 kOhm, not 1.5, and the estimate reads 1.41 ps against its limit of 1.5.
- The settling run lasts 1.8 us and is made again over 3 us only when it has not settled. The CI decks of f0f107a ran 2.1 us, and cut at 1.8 us they were settled at every corner (ss_125C_1v71 by 1.137 us with its feedback within 0.8 ppm, `pllmeas settle` on the cut records). The model comparison covers the first 1.7 us of the step, where it covered 2 us.
- The loop bench's pump curve has 15 points. The seven that went (-40, -30, 40, 60, 70, 350 and 750 ps) lay within 0.1 fC of the line between their neighbours near zero and within 1 % of their charge beyond.
- Bench pfdcp runs its phase points as four decks beside its frequency deck, and bench pfdedge its sweep as four decks, because each point starts from the same state. In the stopped run the single phase deck took 32 to 42 CPU-min at each corner and set the end of the run. Phase points beyond 20 deg run with a 100 ps step limit, which moved the charge by 1 to 5 % at -345, -180, -90, 90 and 345 deg against 50 ps (tt, CI decks of f0f107a by hand) and took 13 % less CPU. The frequency points keep 50 ps, because their mean charge nets large pulses of both signs.
- `make test` runs the three configurations side by side, so that the drawn cells' own runs no longer add to the models configuration's time.
- Bench spe runs the offset search alone in CI. The held currents, the gain over them and each direction's charge and side points come with `MICA_SPE_GAIN=1`, which `make spe-mismatch-ss` sets. The first control voltage starts from equal source delays with a guessed slope, and each later one from the last zero and slope. At tt_27C_1v80 the bench took 295 CPU-s in 10 decks with offsets of 9.23, 14.19 and 6.37 ps (`signoff sim ... spe --corner tt_27C_1v80 --samples 0` on f0f107a, both extractions), against 340.7 CPU-s and 15 decks in S1 with the pump's schematic.

Two cuts were tried and left out.

- A larger step limit with a tighter truncation tolerance. A charge point at 10 ps and trtol 0.5 took 0.57 to 0.63 of the CPU time of 4 ps, but at ss_125C_1v71 it moved the charge at a given pin phase by about 0.1 fC from a 2 ps reference, where 4 ps moved it by under 0.01 fC, and it moved the measured pin phase by 0.2 ps. That is the search's own tolerance, so the 4 ps limit stays.
- A larger step limit in the settling run. Over 1.6 us at tt the run took 786, 633 and 617 CPU-s with 50, 100 and 200 ps, but its final error read 23.1, -5.1 and -17.5 ps. The behavioural divider's edges move with the step, so 50 ps stays, and the settling run's static error is not a figure that we quote from it.

## The run of 286bf92

CI's own run of 286bf92, which differs from 867ee04 only in bench pfdstates' decks and in documents, was stopped at 120 minutes. The clean-clone run of 867ee04 had finished in 118.1 minutes, so the two runs sat either side of the limit. In that run every bench of the rows ended between 96 and 103 minutes, and the faults ran until minute 116: the filter fault's model bench alone took 13 minutes (298 s for its blocks, 364 s for its pump curves and noise). The rows were bound by the machine's throughput, not by one long chain, so no change of order would have helped.

The machine's speed moves by about a factor of two from hour to hour. The same charge deck of bench spe (tt_27C_1v80, 0.9 V, copied from the run of 867ee04) took 15.5 CPU-s alone at one time and 28.9 CPU-s alone an hour later with nothing else running, and 63.7 CPU-s in the CI run. Side by side at the faster time, 8 copies took 30 s each, 12 copies 35 s and 24 copies 34 s, so eight simulations at once still give the most decks an hour. Of the 15.5 s, 5.2 s went to the device set-up ahead of the transient (the same deck with its `tran` removed). KLU and the sparse solver took 28.0 and 30.9 s on the deck.

Three cuts followed, each of which leaves the figures as they were or moves them by less than their own numerical tolerance.

- Bench pfdcp judges cycles 2 and 3 of each phase point instead of 3 to 5, so a phase deck runs 13.2 ns instead of 21.2 ns. On the CI decks of 867ee04 run by hand with both windows read, every one of the 140 phases kept its sign at tt_27C_1v80 and ss_125C_1v71, and the least charge a cycle was 5.5 fC (+5 deg, both corners) against 5.1 and 5.4 fC over cycles 3 to 5. `signoff sim signoff/mica_lock.toml pfdcp --corner ss_125C_1v71` then met all four rows, with phase decks of 245 to 251 CPU-s against 366 in the CI run.
- A deck that two benches run alike is simulated once (`bench/machine.py`, section "Shared decks"). The loop and model benches both run the settled oscillator, the detector timing deck and the lock detector window at each corner, which took 7.3, 10.0 and 6.0 CPU-min in the loop bench of the run of 867ee04. The key is the deck's text with every project file that it includes written out in full and its comments dropped, so a cell that differs in one device gets a key of its own. A deck that reads any other file, or writes anything but its log and the files of its `write` and `wrdata` commands, is never shared. Under a fault signoff runs the project from a copy with its own `build`, so a faulted run shares nothing with the rows.
- The model bench splits each pump curve into two decks that run side by side, which halves the longest deck of the bench that runs alone after the rows under the filter fault. `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` gave the same bandwidths (2.88379, 2.96898 and 2.95689 MHz), phase margins, lock times and jitter estimate (0.705354 ps) as the CI run of 867ee04.
- The loop bench's urgent runs (band search, fit and settling run) start at once as before, but while they run the slotted simulations take that many fewer slots, so that the machine holds eight simulations instead of eleven for the first 40 minutes.

A clean-clone run of e153d7e, which gave the urgent runs the next free slot instead, was stopped 39 minutes in. Its band search and fit took 11.6, 16.0 and 21.9 minutes against 9.3 at most in the run of 867ee04. The loop bench's first settled oscillator run at tt_27C_1v80 waited 5 minutes for a slot behind decks of several minutes, and at ss_125C_1v71 the loop bench waited 12 minutes for the model bench's run of the same deck, which queued as an ordinary run. An urgent run now never waits for another bench's run of a shared deck: it takes the output if it is there and runs the deck itself if not.

Two other cuts were measured and left out.

- Reading the pump charge in the second cycle instead of the third. The charge of one cycle moves from cycle to cycle by more than the offset search's tolerance of 0.1 fC: at ss_125C_1v71 and 0.9 V the charge deck of bench spe read 0.26, 3.80 and 2.32 fC in cycles 2, 3 and 4, and a point of the model bench's curve near zero read -2.35, +0.74 and -0.73 fC (CI decks of 867ee04 run by hand to their fourth cycle). At tt_27C_1v80 the same deck read 3.12, 0.34 and 0.68 fC.
- A larger step limit in the charge decks, which the section above already rejected.

A clean-clone run of 28718c4, which has all of these cuts, was still running its rows 85 minutes in, when this was written. The loop bench had ended at ss_125C_1v71 after 73.6 minutes (103.3 in the run of 867ee04), while at tt_27C_1v80 it was in its last ten-cycle run and at ff_n40C_1v89 in its third settled tank run. The oscillator bench had 202 of its 291 decks done, because its runs wait for slots like every other and it started late.

## The run of 28718c4 and CI's run of f6144d7

CI's own run of f6144d7, whose code is that of 28718c4, passed in 6589 s (109.8 minutes), 10 minutes inside the limit. The clean-clone run of 28718c4 shows where the time went. Its rows ended 98.2 minutes into signoff, and the filter fault's model bench at tt was still running 9.7 minutes later, when that run was stopped.

- The loop bench's chain waited for slots. At ff_n40C_1v89 its settling run ended 35 minutes into the rows and the bench 98 minutes in, while its remaining runs (the pump's operating point and curve, the tank runs, the check and the ten-cycle runs) took about 26 CPU-min in series. The pump's operating point of 6 CPU-s waited 18 minutes for a slot, and a tank run of 64 CPU-s took 24 minutes from its deck to its end. Every waiting run polled the slots, so the one that took a freed slot was chosen by chance, and the benches with many short decks took most of them. From minute 90 the loop's ff corner ran alone with its two ten-cycle runs while six cores stood idle.
- The filter fault reran 81 decks of the model bench, 41.8 CPU-min, although it changes one resistor of the filter. The decks that did not use the filter included the bench's cells file, which holds the filter, so their keys changed with it, and the pump's charge decks instantiated the filter although vctrl was held by a source.
- The model and loop benches ran some band decks that the oscillator bench ran too (bands 1 and 13 and the loop's band at 0.4 and 1.3 V, with their probes), under other names and with other cells files, so they were not shared.

Three changes followed (commits 73dac87 and 2fa4b9d).

- Runs take the slots in the order they asked for them, and the loop bench's runs go ahead of the rest (`bench/machine.py`, section "The queue"). `tests/slot_queue_test.py` checks the order and the count of runs at once. A first version had every waiting run read the queue ten times a second and test each ticket ahead of it for a live process, which took 7 to 8 % of a core in each model bench process, so only the first ticket is tested now and the tickets beyond the second look every 0.5 s.
- A deck's key leaves out every subcircuit that the deck does not instantiate, directly or through another subcircuit, and blank lines, and it names written files by their place, so the model bench's band runs share the oscillator bench's and a faulted run shares every deck that does not reach the faulted cell. The start-up file is keyed by its text with the project's folder taken out, because a fault runs from a copy. `tests/shared_decks_test.py` has cases for each of these. In the run of 2fa4b9d, 58 runs were taken from another run of the same deck, against 27 in the run of 28718c4.
- The pump's charge decks leave out the filter. Its nodes start at vctrl, so it draws no current from the holding source: one charge deck of bench spe at tt read -4.16947e-17 C with it and -4.1695e-17 C without. `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` then gave the same figures as the CI run of 28718c4 to the last digit printed (bandwidth 2.88379, 2.96898 and 2.95689 MHz, g 1.24101, 1.20813 and 1.1966, rj 0.705354 ps). With the faulted filter in a copy, the keys of 60 of its 62 shared decks matched the rows' run; lpf_ac and vpreset_dc, which use the filter, did not.

A larger step limit in bench spe's charge decks was measured again and left out (one CI deck of 28718c4 at tt, 0.55 V, by hand). With trtol 1 and a 25 ps limit the charge moved by 0.04 fC and the fb crossing by 0.8 ps against a 1 ps limit, while 1, 2 and 4 ps agreed within 0.015 fC and 0.01 ps. It took 15.1 CPU-s against 24.1 with six decks side by side, but trtol 1 with 10 ps took 26.2, and the default trtol with 10 to 100 ps moved the charge by 0.3 to 2.4 fC.

The clean-clone run of 2fa4b9d then took 104.8 minutes and 784.0 CPU-min (README, CI table), against 118.1 minutes and 856.0 CPU-min for 867ee04, with every figure of the results table the same as in the run of 867ee04. The filter fault took 1.2 CPU-min against 42.4 and the faults 142 s in all. The loop bench ended 65.9 to 67.5 minutes into the rows, and the model and oscillator benches, which now waited behind it, ended the rows at 100 minutes. Most of the CPU saved is the filter fault's, because the band runs that the benches share are few. Two things were seen in that run and left for a later change. The loop bench's runs through the shared helpers (its pump DC sweep, vpreset and detector timing decks) are ranked with the rest, so its pump DC sweep waited about 10 minutes, and a first-ranked run can still wait for another bench's run of a shared deck that is queued behind every other. With the loop no longer last, the model bench's chain (settled oscillator, band runs, pump curves, noise) sets the end of the rows.

## Bench pfdedge's judged periods

The change that judged bench pfdcp's phase points over periods 2 and 3 (commit 011fe48) reached bench pfdedge as well, because bench pfdedge took its window from bench pfdcp, and it was checked on bench pfdcp's phase points only. A search of the reference duty at ss, -40 C, 1.71 V on both extractions then showed that the shorter window can miss a lost edge: with the reference at 85 % duty (0.6 ns low) and -325 deg, the net charge was -340.8 fC over periods 2 and 3 and +38.6 fC, the wrong sign, over periods 3 to 5 (hand runs of `bench/pfd_edges.py` on the cells of the CI run of 2fa4b9d). Bench pfdedge judges periods 3 to 5 again, with a window of its own. At the three corners of the CI, with the header and cells of that run, the 24 points at 40 and 60 % duty gave no wrong sign and no stuck point over periods 3 to 5 (at ss_125C_1v71 +287.7 to +288.1 fC at positive phases and -426.3 to -427.1 fC at negative ones), so its rows keep the verdict that the CI run of 2fa4b9d gave. Its decks run 21.2 ns again instead of 13.2 ns. In the whole CI run of 3a52edd, on a machine that ran the whole CI in 281.2 CPU-min against the 784.0 of 2fa4b9d, bench pfdedge met its four rows at every corner in 12.6 CPU-min, and every figure of the results table was that of the run of 2fa4b9d.
