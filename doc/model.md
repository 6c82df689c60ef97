# Loop model

The loop model (`build/bin/mica_model`) is an event-driven C++ simulation of the analog loop around the Verilated logic `mica_lock_logic`. The logic runs on the model's clocks, so the band search, the trim, the presets, the enables and the lock monitor are the RTL itself. The analog blocks are reduced to the equations below, each with its parameters from a plain parameter file, whose format is given in the model's README (section "Parameter file"). Events are the reference edges, the divider edges, the detector's reset and gate timing and the logic's clocks. Between events the filter is advanced in closed form and the oscillator phase is integrated on the closed-form control voltage.

## Filter

vctrl sits on C2, which includes the varactor and pump capacitance (`c2 + c_vctrl`), and R in series with C1 hangs from it. With a constant current I into vctrl, the total charge q = C1 v1 + C2 v2 rises as I t and the difference d = v2 - v1 relaxes with the series time constant:

- q(t) = q0 + I t
- d(t) = d∞ + (d0 - d∞) exp(-t / R Cs), with Cs = C1 C2 / (C1 + C2) and d∞ = I R C1 / (C1 + C2)
- v2 = (q + C1 d) / (C1 + C2), v1 = (q - C2 d) / (C1 + C2)

While a preset is selected, vctrl is also tied to VDD/3, VDD/2 or 2 VDD/3 through a source resistance Rp. The two-state system x' = A x + b then has two real poles, and x(t) = x∞ + exp(A t)(x0 - x∞) is evaluated with the 2 by 2 exponential in closed form. We take Rp from the measured settling time constant τ (0.74 µs), so that the slow pole of the network equals τ:

Rp = (τ - R C1) / (C1 + C2 - R C1 C2 / τ)

A unit test compares both closed forms with a fourth-order Runge-Kutta integration in 200,000 steps (agreement within 0.1 µV) and checks the decay by e over one τ.

## Oscillator and dividers

The oscillator phase θ, in cycles, is integrated from the band's f(vctrl) table with Simpson's rule. The panels are at most 0.25 ns and an eighth of R Cs, because a pump pulse moves vctrl with that time constant. The table is interpolated linearly and held at its end values outside its voltage range. A feedback edge follows every 16 cycles of θ by the divider delay, and clk_count toggles every 32 cycles (fvco/64). With en_vco low there is no edge. Two fault modes replace the oscillator: a stopped oscillator gives no edge at all, and a free-running divider gives both clocks from a fixed 3.7 GHz whatever band, preset and vctrl.

## Detector

The detector is a three-state machine. The first edge sets up (reference) or dn (feedback), and the second starts a reset of `reset_width`, during which both are high. The phase error of the cycle is t_fb - t_ref, positive when the feedback is late.

- Plain detector (`block_window` 0): an edge that arrives during reset is lost. With Δ = 2π Treset / Tref this loses an edge for every phase in 2π - Δ to 2π, and the output takes the wrong sign, as in section II of the reference paper ("Fast Frequency Acquisition Phase Frequency Detectors with Prediction-Based Edge Blocking").
- Blocking detector (`block_window` > 0): the gates shut at the edge that predicts the reset and stay shut until `block_window` after reset ends. An edge that arrives in that time is held and enters its flip-flop when the gates reopen (section III). An edge within `block_latency` of the predicting edge still slips past the closing gate and is lost.

The model assumes that each input stays high longer than the block, which is the input requirement of the macro.

Because no edge is lost, a flip-flop set with no edge of the other input to match it (up set by a glitch on ref in lock, for example) is a whole cycle of phase. The detector pairs each reference edge with the next feedback edge, and pumps up for most of each period until the oscillator has gained one feedback cycle. The next reference edge keeps the state only if it comes after the feedback edge and at least `block_latency` after it. An edge in the latency reaches a flip-flop that is still set and is lost, which drops the state.

## Pump

During a pulse the pump runs on its DC currents: Iup while only up is high, -Idn while only dn is high and Iup - Idn during reset. When the cycle ends, the filter is advanced again from the start of the pulse with the measured net charge Q(φ) of the cycle spread evenly over the pulse, if φ lies inside the measured curve. Outside the curve the DC charge stands, which is Iup (φ + Treset) - Idn Treset for up first and the mirror for dn first. A trim with no curve in the file is outside it at every φ, so calibration runs on `pump_dc` alone. The oscillator phase inside the pulse is not integrated again. With the pump's currents and C2 of 1.19 pF this moves a feedback edge by well under 0.1 ps. The idle leakage `pump_leakage` flows at all times while the pump is enabled.

The pump gain of the loop is the slope of Q(φ) over ±10 ps around the rest point, where Q cancels the leakage over one reference period. `pump_gain_ratio` is that slope over Icp = (Iup + Idn) / 2 of the trim in use.

## Lock detector and enables

lk is 1 after a detector cycle whose phase error is inside `lock_window`, and 0 otherwise. While the pump is disabled the detector is not run and lk is 0. The pump runs only with en_cp high, and the detector starts from its cleared state when en_cp rises. The model's pump gives its full current from CLOSE, and leaves out the start of the pump's own bias, which en_cp powers from the same edge. The logic's clock is the reference divided by 4, so clk_logic toggles on every second reference edge.

## Linearised loop

The bandwidth and phase margin come from the open-loop gain, with the output phase as the loop variable:

G(s) = Kpd Z(s) 2π Kvco / (N s) exp(-s T), with Kpd = slope / 2π, so that

G(s) = slope Kvco / (N (C1 + C2)) (1 + s R C1) / (s² (1 + s R Cs)) exp(-s T)

Here slope is the pump slope near lock in A (charge per second of phase error), Kvco the band's gain at the lock voltage (secant over ±50 mV), N = 16 and T the 2 ns detector-to-pump sampling delay. T is evaluated exactly as exp(-jωT) in the frequency response, not in a Padé form. The phase margin is 180° + arg G at |G| = 1. The bandwidth is the first frequency at which |G / (1 + G)| falls to 1/√2.

Each of the three figures (3.90, 4.00 and 4.10 GHz) uses the band and trim that the Verilated logic picks at that reference frequency. The pump curve must therefore be measured at each picked trim, which `mica_model --calibrate` lists before the curves are made.

`mica_model FILE --slope-scale X` runs calibration and the linearised loop alone, with the slope multiplied by X. Calibration never sees the pump slope, so band, trim and lock voltage stay those of the file, and the figures are those of a die whose pump gain is X times the data's (for the mismatch samples, X is a sample's slope over the nominal slope of bench spe). A unit test builds the textbook loop (wn = 2π·1 MHz, ζ = 1, no delay) from a parameter set and checks bandwidth, crossover and margin at X = 0.25, 1 and 4, where wn and ζ both scale with √X, and a second test checks that the command line gives the same figures.

## Jitter estimate

The estimate sums four sources as output phase noise S(f) in rad²/Hz and integrates from 10 kHz to 100 MHz (Simpson's rule in ln f, 400 points a decade). The rms jitter is the square root of the integral over 2π fout. H = G / (1 + G) and E = 1 / (1 + G).

| Source | Input | S(f) at the output |
|---|---|---|
| Pump | current noise Si into vctrl, averaged over the cycle | (2π N / slope)² Si \|H\|² |
| Bias | tail current noise Si, pushing kb in Hz/A | (kb / f)² Si \|E\|² |
| Oscillator | free-running L(f) in dBc/Hz | 2 · 10^(L/10) \|E\|² |
| Filter resistor | 4 k T R | (Kvco / f)² 4 k T R \|C1 / (C1 + C2) / (1 + s R Cs)\|² \|E\|² |

The figure `rj_estimate_ps` is only as good as its noise inputs, and the model says so in the line before it.

## Lock time

Lock time runs from band-search completion, the clk_logic edge of CLOSE on which en_cp rises. At that edge the model forces both filter nodes to 0 V or to VDD. The oscillator phase at close is whatever calibration leaves, and it moves the lock time by up to a quarter of a microsecond on the present corner sets (0.992 to 1.200 µs from 0 V and 0.784 to 1.040 µs from VDD at tt, section "Corner sets"), so each start is run eight times with the phase moved by 2 oscillator cycles (an eighth of a reference period) from run to run, and the slowest run counts. Each run continues for 8 µs and records the phase error at every reference edge (nearest feedback edge, as in the loop bench). The settling time is the first edge after which every error stays within ±10 ps of the final error, which is the mean over the last 0.5 µs. The lock time is the later of the lock flag and the settling time, and both are printed beside it. A start with a run that never shows the flag or never settles prints 1e9.

## Cycle slip

The detector is cleared while en_cp is low, so every lock run above starts from a cleared detector. In lock, a glitch can still set one flip-flop with no edge of the other input to match it (up after a glitch on ref, dn after a glitch on fb or a lost ref edge). While the detector keeps that whole-cycle state it pumps the way of the set flip-flop for most of each period, and the loop works it off by one cycle slip. `slip_lock_time_us` is the time that takes at 4.00 GHz.

Each run calibrates and closes as the lock runs do, with vctrl and the feedback phase as calibration leaves them, and runs 8 µs, which must end with the lock flag up and the phase error settled. At the first 10 ps step after the next detector cycle at which the detector is idle (reset and block over, both flip-flops clear), the model sets one flip-flop and runs 8 µs more. From that moment the lock time is measured as in the section "Lock time": the later of the start of the last run of the lock flag and the settling of the phase error within ±10 ps of its final value. The run also counts the detector cycles of more than half a period and the feedback edges gained or lost against the reference edges, which is the slip.

Whether the state lasts depends on where the set side's next edge lands. In lock the feedback edge comes between 3.2 ps before (ss) and 11.0 ps after (ff) the reference edge. One period of full pump current moved the next feedback edge by 6 to 13 ps in the up runs with the measured latency on the earlier corner sets (9.0, 5.6 and 13.1 ps at tt, ss and ff, model of commit 27e4ef2), and this move was not measured again on the present sets. The set side's edge then comes within the gate's latency (`block_latency`, 44 to 79 ps over the corners) of the other edge, or before it. It reaches a flip-flop that is still set and is lost, so with the measured latency the model drops the state after one cycle at every corner, and no cycle slips. The start-state bench, on transistors, saw the detector keep the state at both signs of a 30 ps error, which lies inside that latency, so the two disagree. We therefore also run each side with the gates shut at once from the glitch on (`block_latency` 0 for the rest of the run), which keeps the state whenever the set side's edge comes second. The model makes four runs: up and dn, each with the measured latency and with the gates shut at once. `slip_lock_time_us` is the slowest lock of the runs that slip a cycle, and each run is described in a note. Which of the two detectors is right needs a transistor run of a glitch in lock, which has not been made.

The table gives the four runs on the committed corner sets (section "Corner sets"). They are the model figures that the model bench printed in the runs that wrote those sets (commit 1726524 at tt, f015d54 at ss and ff), on schematic block data, and a hand run of the model of commit 4060967 on the committed sets gives the same lines. Times are from the glitch.

| Run | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| rest error (feedback after reference) | 2.6 ps | -3.2 ps | 11.0 ps |
| up, measured latency | dropped, lock 0.240 µs | dropped, 0.239 µs | dropped, 0.368 µs |
| up, gates shut at once | 27 cycles, slip over by 0.106 µs, lock 1.132 µs | 30 cycles, 0.118 µs, 1.615 µs | 37 cycles, 0.146 µs, 1.296 µs |
| dn, measured latency | dropped, 0.368 µs | dropped, 0.231 µs | dropped, 0.400 µs |
| dn, gates shut at once | 31 cycles, 0.124 µs, 1.176 µs | 27 cycles, 0.108 µs, 1.595 µs | 26 cycles, 0.104 µs, 1.188 µs |
| `slip_lock_time_us` | 1.176 | 1.615 | 1.296 |

The slip itself is over in 0.10 to 0.15 µs, and the rest is the loop's recovery from that excursion, which takes about as long as the lock from a rail after band-search completion (1.200, 1.788 and 1.232 µs from 0 V in the same runs). At ff the up run with the gates shut at once now slips a cycle as well. On the earlier ff set, with the feedback 14.6 ps late at rest, it dropped the state after one cycle, and the earlier sets gave `slip_lock_time_us` of 1.200, 1.599 and 1.192 µs.

Two unit tests cover the state on the detector alone. With the feedback 100 ps ahead of every reference edge, the blocking detector holds each reference edge through the reset and pumps up for 4 ns less reset and block in every cycle, the plain detector loses one edge and reads the true error from the second cycle, and an edge inside the latency is lost. The mirror case pumps down. With the feedback gaining 90 ps a period, the detector pumps up for exactly the 44 cycles until the feedback has gained a whole period and then turns to the true (negative) error. A third test runs the plan's loop from a glitch on ref in lock and counts one slipped feedback cycle with the gates shut at once and none with a 40 ps latency.

## Plots

The two plots below come from the model of commit 2fa4b9d, run on the parameter file that the model bench wrote at tt_27C_1v80 in the whole CI run of that commit, with the detector and the pump extracted (copied to `tests/cases/model_tt.par`). Both are model estimates. `make model-plots` writes the tables with `mica_model --plots` and renders them with `doc/plot_model.py`, and the PNGs are committed together with that script. The table columns are listed in the model's README (section "Plot tables").

![Lock transient from vctrl 0 V at 4.00 GHz, model estimate, tt_27C_1v80](plots/lock_transient.png)

The lock transient is the run behind `lock_time_us` from 0 V, which is the slowest of the eight feedback phases (8 oscillator cycles added at close). In that run the lock flag comes at 1.216 µs, the error settles at 1.172 µs, and the final phase error is 13.6 ps. At this phase the feedback edge comes first after close, so the detector gives dn pulses of about 3 ns until the slow feedback (17,100 ppm below the reference at 0 V) drifts past the reference, and the pump holds vctrl at 0 V for the first 0.19 µs. vctrl then overshoots to about 0.93 V near 0.5 µs and settles at 0.812 V. While cycles slip, the phase error is measured to the nearest feedback edge and wraps at ±2 ns.

The pump cannot drive vctrl past a rail, because its output devices leave saturation there. The model splits a filter step where vctrl reaches 0 V or VDD, and from there holds vctrl at the rail while C1 discharges into it through R (with the preset on, the pump simply stops). Before this was added, vctrl fell to -1.45 V in the same run on the parameter file of commit 9c1db5f, and the lock from 0 V took 1.352 µs at tt_27C_1v80 against 1.252 µs with the rails held.

![Output phase noise by source at 4.00 GHz, model estimate, tt_27C_1v80](plots/phase_noise.png)

The phase noise is the estimate from the section "Jitter estimate", at the calibrated lock point (band 6, trim 3, vlock 0.812 V), as single-sideband L(f) = S(f) / 2. The pump dominates up to about 20 MHz, and the bias current above. At 1 MHz the model gives the following values.

| Source | L(1 MHz) (dBc/Hz) |
|---|---|
| Pump | -105.2 |
| Bias | -107.2 |
| Oscillator | -121.4 |
| Filter resistor | -125.2 |
| Total | -103.0 |

Integrated from 10 kHz to 100 MHz, the same spectra give `rj_estimate_ps` = 0.705 ps in the full run of that parameter file (pump 0.571, bias 0.402, oscillator 0.086 and filter resistor 0.052 ps), as the model bench printed in the CI run of commit 2fa4b9d. A unit test checks that the table, integrated between its rows, gives each source's rms value within 2 %.

## Corner sets

The logic bench runs on the parameter files of model bench runs, one per corner, copied into tests/cases by `make corner-sets`. They replace the provisional sets that were built by hand from the first loop's runs.

The sets now in tests/cases come from two `signoff sim signoff/mica_lock.toml model` runs on the detector with its clear at close and resized reset and on the pump with the dummy node's follower and output stage and 12 µm up cascodes. The tt set is from a run of commit 1726524, and the ss and ff sets are from one run of commit f015d54, whose header says "with local changes" because doc/design_review.rst, a document, was not yet committed. The two commits differ only in bench/spe.py and the pump note, which the model bench does not use, so the netlists and the bench are the same in all three. All blocks are schematics with estimated wire loads, nothing extracted. The figures below are those that the model bench printed in these runs (model, on schematic block data), and the model of commit 4060967 gives the same figures on the committed sets (hand run).

| Corner | fout (GHz) | Band | Trim | Kvco (MHz/V) | pump_gain_ratio | bandwidth_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 3.90 | 9 | 5 | 84.0 | 1.139 | 2.880 | 60.87 |
| tt_27C_1v80 | 4.00 | 6 | 4 | 92.4 | 1.143 | 2.994 | 60.93 |
| tt_27C_1v80 | 4.10 | 4 | 3 | 97.0 | 1.155 | 2.979 | 60.93 |
| ss_125C_1v71 | 3.90 | 5 | 4 | 94.8 | 1.162 | 2.952 | 61.73 |
| ss_125C_1v71 | 4.00 | 3 | 3 | 101.8 | 1.167 | 2.984 | 61.69 |
| ss_125C_1v71 | 4.10 | 1 | 2 | 109.4 | 1.166 | 2.991 | 61.68 |
| ff_n40C_1v89 | 3.90 | 13 | 6 | 74.3 | 1.122 | 2.852 | 58.98 |
| ff_n40C_1v89 | 4.00 | 10 | 5 | 80.0 | 1.132 | 2.920 | 59.17 |
| ff_n40C_1v89 | 4.10 | 7 | 4 | 87.0 | 1.122 | 2.961 | 59.28 |

Every point lies in the architecture's 2.7 to 3.3 MHz and the specification's 2.5 to 3.5 MHz, with at least 58.98° of phase margin. Band, trim and Kvco are those of the earlier sets (the pump before its repair, commits 80ceb6f and bb4e38b), which gave 2.915 to 3.074 MHz and at least 59.31°. The lock times on the present sets are 1.200 and 1.040 µs at tt, 1.788 and 1.664 µs at ss and 1.232 and 1.080 µs at ff (from 0 V and from VDD), against 1.232 and 1.040, 1.768 and 1.648, and 1.224 and 1.076 µs on the earlier sets. `rj_estimate_ps` is 0.712 ps at tt (0.711 ps before), and the bench withholds it at ss and ff.

The slope spread of the repaired pump is given in the pump note (section "With the detector's clear"). Over the 16 mismatch samples of the merged detector and pump at tt, g runs from 0.891 to 1.146 of the typical run's g. `build/bin/mica_model tests/cases/model_tt.par --slope-scale X` then gives 2.57, 2.67 and 2.66 MHz at 3.90, 4.00 and 4.10 GHz for X = 0.891, and 3.30, 3.43 and 3.42 MHz for X = 1.146, with phase margins of 60.5 to 61.0° (model of commit 4060967, hand run). Both extremes stay inside the specification's 2.5 to 3.5 MHz, but the low one falls below the architecture's 2.7 MHz at every target and the high one reaches 3.3 MHz or more, so the window leaves no margin for the drawn blocks. The samples at ss have not been run on the merged blocks. On the earlier tt set, the first pump's extreme slopes (X = 0.73 and 1.28, the design review's finding DR-19) gave 2.19 to 2.26 MHz and 3.80 to 3.94 MHz, outside the specification's window, which is why the pump's slope spread became a target of its own.

The model leaves out the pump current's dependence on vctrl within a cycle (its DC currents are given per trim, at the lock voltage for the trims that calibration picks) and all noise in the event runs.
