# Loop bench

The loop bench (`bench/loop.py`, bench `loop` in the signoff configuration) shows that the loop locks at each corner. It measures the oscillator at that corner and fits the behavioural oscillator and divider of the settling run to it. From the fit on, three lanes run at once: the settling run, the ten reference cycles with every analog block on transistors, and the block measurements that the loop model needs. The model then runs the settling run's own phase step, and the two responses are compared. Each stage prints a `stage:` line when it starts.

| Stage | Circuit | Figures |
|---|---|---|
| band search | oscillator with its coil and loads | band, fmid_ghz |
| fit | the same, five vctrl points in the chosen band, and the capacitance on vctrl | kvco_mhz_per_v, trim, div_delay_ps, vtune_cap_ff, vfit_v |
| settling run | detector, pump, filter, presets and bias on transistors, behavioural oscillator and divider | settled, settle_us, final_error_ps, fb_ppm, vlock_v |
| ten cycles | the whole macro, after a settled tank, pump-off runs and two zero-charge probes | start_ppm, drift_ppm, correction_runs, start_vctrl_v, first_error_ps, charge_trajectory_ps, count_errors, wrong_sign, corrections, power_mw, zero_charge_ps, mean_error_late_ps, mean_error_early_ps, mean_charge_late_fc, mean_charge_early_fc, zero_crossing_ps, ten_cycle_slope_fc_per_ps, model_slope_fc_per_ps, slope_error_pct, fb_rise_loop_ps, fb_fall_loop_ps, fb_rise_curve_ps, fb_fall_curve_ps |
| model inputs and model | detector, filter, lock detector, presets and pump decks, then `mica_model --step` | model_rms_pct, model_peak_pct, model_error_pct |

## Oscillator runs

The oscillator runs use `bench/oscillator.py`: the oscillator with its coil, div2_cml, cml2cmos, div8_tspc, the counter divider and outbuf. One settled run of 120 ns at band 8 and VDD/2 is made at each corner, and every band-search and fit run starts from its state and counts over 10 ns. The band search probes three bands a round at VDD/2 and keeps the band nearest 4.0 GHz. The fit measures that band at five control voltages from 0.4 to 1.3 V. Kvco is the slope between the second and fourth points, and the divider delay is taken in the VDD/2 run from a tank crossing to the fb edge through div2_cml, cml2cmos and div8_tspc. vfit_v is the voltage at which the fitted table reaches 4.0 GHz, by linear interpolation as in the behavioural oscillator. The capacitance on vctrl is measured by `blocks.vctrl_capacitance` at the five fit voltages: the varactor alone becomes the behavioural oscillator's input capacitance (vtune_cap_ff), and the varactor with the idle pump becomes the model's c_vctrl.

## Settling run

The settling run is a 1 ns phase step from the lock point. vctrl starts at vfit_v, and both detector flip-flops start cleared. The first reference edge is at 0.5 ns at its source, so the divided clock is low at the operating point (see the loop note on the settling run's start). A 2.5 ns probe of the same deck with the pump off measures the first phase error at the detector's pins, and the divided phase is moved so that the feedback is exactly 1 ns late there. The run then lasts 2.1 us with a 50 ps step limit (see the loop note on its step limit), and a run that has not settled by then is made again over 3 us.

`pllmeas settle` judges the run as before. It is settled when every error in its last 0.5 us lies within 10 ps of the last one and the feedback frequency is within 10 ppm. The comparison below needs only the first 2 us and half a period beyond, but the settled row needs more at ss_125C_1v71. There a span of 2.01 us gave settled 0: the errors were within 10 ps from 1.31 us on, but they still crept from 10 to 16 ps over the last 0.5 us, which is 11.6 ppm. The span was therefore put back at 3 us, its length before the model comparison. With 3 us the error crept on to 20.8 ps and stayed within 10 ps of it from 1.94 us, and the run was settled. On both extractions the runs settled in 0.861, 1.141 and 0.713 us at tt, ss and ff (loop bench hand runs on 50f4104), and the settling run cost 28 to 31 CPU-min a corner. It now runs over 2.1 us first, whose last 0.5 us start 0.46 us after the slowest of those, and over 3 us only where that run has not settled.

## Model comparison

The model's parameter file (`loop_model.par` in the run folder) is written from this corner's measurements:

| Entry | Source |
|---|---|
| reset_width, block_window, block_latency | `bench/pfd_timing.sp`: pfd_overlap_ps, pfd_recover_ps, pfd_predict_ps |
| r_filter, c1, c2 | `bench/lpf_ac.sp` |
| lock_window | `bench/lockdet_window.sp` |
| preset_tau | `bench/vpreset_dc.sp` with the measured capacitance on vctrl |
| c_vctrl | varactor and idle pump at vfit_v |
| pump_dc, pump_leakage | `pump.charge_curve`'s own DC currents at the chosen trim, repeated for every trim, and the idle current of `blocks.pump_code_currents` at the chosen trim and vfit_v |
| pump_charge | `pump.charge_curve` at the chosen trim and vfit_v, from -500 to +1000 ps |
| vco_freq, div_delay | the fit of the chosen band, extended to 0 V and VDD along its end segments, and repeated for every band |
| sampling_delay | half a reference period, as in the model bench |

The model runs `mica_model loop_model.par --step --band B --trim T --vctrl vfit_v --error 1e-9 --span 2e-6`. Both responses are taken as the phase error at each reference edge, paired with the nearest feedback edge, and matched by the edge's index from the first reference edge (501 edges). We print two measures as notes and figures:

- model_rms_pct, the rms difference over the rms of the settling run's response;
- model_peak_pct, the largest difference as a share of the 1 ns step.

model_error_pct, which the model_agreement row judges, is the larger of the two. Every 25th edge of both responses is printed as a note.

The behavioural oscillator's pwl carries its end segments on beyond 0.4 and 1.3 V, while the model holds the end values of its table. At ss_125C_1v71 the step took vctrl from 0.87 to 1.20 V, so the step at ff_n40C_1v89, which starts at 1.07 V, must pass 1.3 V. With the plain fit the model's response was much slower than the settling run's (565.6 against 347.9 ps at 100 ns, model_error_pct 45.2). The model's table is therefore extended to 0 V and VDD along the fit's end segments, so that both runs see the same oscillator. Above 1.3 V neither is a measurement of the transistor oscillator.

The pump curve is measured with vctrl held, but in the settling run vctrl rises by about 0.1 V during each 1 ns up pulse and sits well above the integrating capacitor while the error is large. Its pump then delivers less charge than the curve says. In a hand run of the settling deck at tt (schematic, 10 ps step limit, with the detector netlist from before its output drivers were changed), the charge into vctrl over the first six cycles was 110.6, 103.1, 98.3, 95.0, 93.0 and 92.0 fC at errors from 991 to 910 ps, against 127.9 to 123.1 fC with vctrl held at the lock voltage and the same pulse widths. The model cannot follow this, because its curve has no vctrl axis, and we expect it to be the main source of difference while the error is large.

## Start in lock

The ten-cycle runs must start in lock, with a settled tank and the feedback period on 4 ns over the whole run. The runs of the macro that lead up to them start from the state of the oscillator with its loads (tank, varactor gates, tail, dividers), and the ten cycles from the macro's own state in the last check (below). Each state is taken at the peak of the coil current that puts the next fb edge about 1.3 ns after the start. The coil's inner node gets no initial condition (see the loop note on the coil's initial condition), and the detector starts cleared, with the node x of both flip-flops at VDD.

vctrl needs care of its own. At that instant the two tank nodes are nearly equal and the varactor charge on vtune sits at an extreme of its ripple, so vctrl's cycle mean jumps above its initial condition in the first tank cycle (13.9 mV at tt_27C_1v80) and then runs back through R into C1 with a time constant near 19 ns. The filter's zero node therefore starts at the target vctrl and vctrl itself starts lower by the jump, which the bench measures on the macro (see the loop note on the start's vctrl jump). The start goes as follows:

1. The oscillator with its loads is started at the lock band and vfit_v from the band search's settled state, with its gates moved onto their bias by two short probes, and runs 60 ns (tank0). The tank's own drift is taken between two 5 ns windows 15 ns apart at its end.
2. A 0.6 ns run of the macro with the pump off measures the jump. An 18.4 ns run with the jump taken out (the probe) measures 8 tank periods from the 64th tank crossing, after the varactor gates have settled from the oscillator's state (at ff_n40C_1v89 the first nanoseconds read 21 ppm away from the settled macro). The probe's frequency less the oscillator's at the same vctrl is the macro's offset from the oscillator bench. At tt_27C_1v80 it is about +785 ppm, of which about 480 ppm is the step limit (the oscillator bench's 5 ps against the macro's 4 ps, shown by a hand run of a settled tank at both), and the rest comes from vctrl's ripple and the macro's own loads.
3. The tank is settled again at each new vctrl from its last state, for 30 ns after the first step and 20 ns after the second. Each Newton step uses the band table's local slope at first, and then the slope measured from vfit_v to the last settled vctrl, and it is taken ahead of the drift that the run's own span will add. The steps stop when the oscillator's frequency and the offset put the middle of the check within 10 ppm, or after two runs.
4. The check runs the macro with the pump off from the last settled state for 24 ns, so that the gates, vctrl and the filter settle together on the macro, and takes the macro's state at the peak of the coil current that puts the next fb edge about 1.3 ns later. The ten cycles start from that state. The same run goes on for four more feedback cycles, which are judged. Their period is taken from the tank, as 16 tank periods from the tank crossing just ahead of each fb edge, because a single fb edge carries a few tenths of a picosecond of interpolation noise. Both the first and the last must lie within 20 ppm of 4 ns. start_ppm is the first and drift_ppm the last less the first.
5. If the check misses, its own mean period gives the offset again, and steps 3 and 4 repeat, aimed at the check's mean. The bench fails after three checks.

correction_runs counts the runs of the macro before the ten cycles (the jump, the probe and the checks). The reference edges of the ten-cycle runs are placed 30 ps before (late run) or after (early run) the loop's zero-charge phase (below), counted from the fb edges that follow the state in the last check. They are placed from the first fb edge on, because an fb edge without its reference edge would pump down for a whole period. Both runs start from that state. The second reference edge is the first judged one, and its measured error is printed as first_error_ps.

The two runs are independent and run in parallel. The tank starts from vfit_v, so none of these runs waits for the settling run.

## Zero-charge phase

The loop does not rest at zero phase error. In the macro the net pump charge crosses zero at a positive error, so runs placed 30 ps either way about zero error leave the late run about 10 ps from the loop's rest phase. In the whole CI run of 05a9b1c at tt the +30 ps run read 25.5 to 27.8 ps with only 0.90 to 1.14 fC a cycle, while the -30 ps run read -4.45 to -5.49 fC. A shift of a few femtocoulombs from layout or corner would then leave the late run's sign to chance. The ten-cycle runs are therefore placed 30 ps either way about the loop's own zero-charge phase at the corner.

That phase is measured on the macro itself. Two probes of the ten-cycle deck start from the same state as the ten cycles, placed at +5 and +35 ps, either side of the rest phase at tt. A rest phase outside them is reached by extrapolating the secant, as at ss_125C_1v71 (below). Each probe runs one unjudged and two judged cycles. The secant through the two probes' mean errors and mean charges gives zero_charge_ps at the detector's pins. The runs are then placed at that phase ±30 ps, less the probes' mean difference between their placement and their first judged error.

Neither the held pump curve nor the settling run gives this phase. At tt the loop bench's pump curve (same trim, vctrl held at vfit_v, fb from a copy of div8_tspc's last stage) crosses zero at +3.0 ps, and the settling run, whose divider is behavioural, rests at -0.6 ps (final_error_ps), against +18.8 ps on the macro. The curve's fb and ref edges match the macro's within 2.7 ps (see the fb edge below), so the edges do not explain the difference. We have not traced where it comes from.

Each run prints its mean error and mean charge over the ten judged cycles, and zero_crossing_ps is the zero of the secant through the two runs. It should lie within a few picoseconds of zero_charge_ps.

Note that the sign rule still counts the error from zero. The early run starts near -9 ps and its error rises toward the rest phase, so its last cycles fall below the 5 ps threshold and are not judged. At tt that left 7 judged cycles in the early run and 17 corrections in all. A run longer than ten cycles would cross +5 ps with a negative charge, which is the loop's correct response there but counts as a wrong sign.

## Slope against the model

The agreement row compares the model with the settling run, whose divided edge is behavioural, so it does not see the detector and pump near lock as the macro drives them. The bench therefore compares the macro's slope across the two ten-cycle runs with the model's:

- ten_cycle_slope_fc_per_ps is the difference of the two runs' mean charges over the difference of their mean errors;
- model_slope_fc_per_ps is the secant of the pump curve that the model takes (`pump.charge_curve` at the chosen trim and vfit_v), interpolated linearly at the two runs' mean errors;
- slope_error_pct is their difference in percent of the ten-cycle slope, without its sign.

The row loop_slope_agreement requires slope_error_pct of at most 10 % at every corner. The curve has points at ±40 and +60 ps besides its earlier ones, so that both mean errors lie within 10 ps of a point.

### fb edge

The pump curve used to take fb from a copy of div8_tspc's output buffer, driven by a 40 ps pulse through 200 Ω and loaded with 13 fF. The curve's deck now copies div8_tspc from the stage 3 clock buffer on (clock buffer, third TSPC stage, output buffer and their wire loads), clocked at 500 MHz from a pulse source through 200 Ω. fb is loaded as in the core, by the detector's fb pin and a div4_tspc instance with 10 fF on its output, and by the 5 fF inside the copy. The source leads by the copied stage's delay less refbuf's, set for each process so that fb trails ref by 9 to 17 ps at the pins at equal source delays, as before. The model bench takes the same circuit.

20-80 % times at the detector's fb pin and at q3 at tt_27C_1v80 (schematic, detector extracted). The ten cycles and the curve after the change come from the loop bench run below, and the curve before it from a hand run of the curve's skew deck on commit f2763a8:

| Edge (ps) | ten cycles | curve, before | curve, after |
|---|---|---|---|
| fb rise | 40.7 | 42.7 | 38.0 |
| fb fall | 31.5 | 36.2 | 32.3 |
| q3 rise (source edge before) | 107.8 | 23.9 | 107.9 |
| q3 fall (source edge before) | 60.4 | 24.0 | 60.1 |

The ref edge reads 29.2 and 27.5 ps in the ten cycles against 29.4 and 27.9 ps in the curve's deck.

### Results at tt_27C_1v80

From `signoff sim signoff/mica_lock.toml loop --corner tt_27C_1v80` with `MICA_SIMULATION_SLOTS=2` on commit 6639a65, the detector as its extraction and every other block as its schematic. The machine was shared with three other benches, so its CPU figures run about three times those of the run time table below and are no measure of the bench's cost.

| Figure | Value |
|---|---|
| probe at +5 ps, two judged cycles | 3.25 ps -2.029 fC, 4.20 ps -1.893 fC |
| probe at +35 ps, two judged cycles | 32.07 ps +1.731 fC, 32.79 ps +1.819 fC |
| zero_charge_ps | 18.79 |
| placed, late and early (ps) | +51.14, -8.86 |
| first_error_ps, late and early | 48.71, -9.37 |
| last error, late and early (ps) | 42.62, -2.04 |
| charge, first and last cycle, late (fC) | 3.60, 3.00 |
| charge, first and last cycle, early (fC) | -3.47, -2.73 |
| mean_error_late_ps, mean_charge_late_fc | 46.10, 3.344 |
| mean_error_early_ps, mean_charge_early_fc | -6.23, -3.200 |
| zero_crossing_ps | 19.36 |
| ten_cycle_slope_fc_per_ps | 0.1250 |
| model_slope_fc_per_ps | 0.1361 |
| slope_error_pct | 8.84 |
| charge_trajectory_ps | 1.50 |
| count_errors, wrong_sign, corrections | 0, 0, 17 |
| power_mw | 16.14 |
| settled, final_error_ps | 1, -0.61 |
| model_error_pct | 4.26 |

Every row of the loop bench is met, and loop_slope_agreement with 8.84 % against its 10 %. Both runs now correct by 2.7 to 3.7 fC a cycle, with the late run 27 ps above and the early run 25 ps below the rest phase on average. The probes took 94 and 85 CPU s and the ten-cycle runs 232 and 226 s on the loaded machine. The ten cycles still ended before the settling run (21.3 against 25.0 minutes after the start), so the probes did not lengthen the bench. The model's secant is 8.8 % steeper than the macro's. The model reads its curve from -9 to +43 ps about its own zero, and the macro from -25 to +27 ps about its own, so part of that difference is the offset above.

At ss_125C_1v71 (same command on commit 927f080, whose bench is that of 6639a65, band 3, trim 1) the probes read +0.23 fC at a mean 4.0 ps and +3.09 fC at 32.3 ps, so the rest phase lay at +1.7 ps, near the curve's own zero of +1.2 ps and the settling run's +0.36 ps. The runs were placed at +33.3 and -26.7 ps and read 30.99 to 24.95 ps and -25.03 to -17.54 ps, with mean charges of +2.761 and -3.128 fC. zero_crossing_ps was 4.80, ten_cycle_slope_fc_per_ps 0.1170 and model_slope_fc_per_ps 0.1116, so slope_error_pct was 4.65. count_errors and wrong_sign were 0, corrections 20, power_mw 14.40, model_error_pct 3.31, settled 1, and fb rose and fell in 49.9 and 42.7 ps in the ten cycles against 48.6 and 42.3 ps in the curve's deck. Every row of the loop bench was met.

The bench has not been run at ff_n40C_1v89 with this placement.

## Drift of the tank

The check spans four feedback cycles and not the eleven of a ten-cycle run, because the oscillator has a drift that no practical settling removes. At ss_125C_1v71, band 3 at 0.874 V, five 120 ns runs of the oscillator with its loads, from a kick and then each from the last one's state, read 3.99304, 3.99236, 3.99167, 3.99099 and 3.99030 GHz at their ends (-1.4 ppm/ns with no sign of slowing), and between the second and the third the tail gate rose 0.38 mV while the tail fell 1.3 mV (hand runs of the bench's settled-tank deck, schematic). The tail gate sits behind a filter of microseconds, and a hand run of the start at tt_27C_1v80 showed the tank moving about 480 ppm per mV of it. Over eleven feedback cycles that drift comes to about 60 ppm, so a check started straight from the oscillator's state, as the first version was, could not pass there. The start therefore aims the middle of the check at 4 ns, using the drift measured in tank0, and drift_ppm is printed. On the macro, after the check's own settling, the four judged cycles at ss drifted +7.9 ppm, which would be about 26 ppm over eleven. A check over eleven cycles of that settled run has not been tried. A drift of 60 ppm centred on lock moves the ten cycles' errors by a few tenths of a picosecond, where a start 60 ppm off would move them by 2.4 ps. The charge trajectory below shows what is left.

## Judgement

Each of the ten judged cycles is read by `pllmeas cycles` (see Loop measurements, Definitions). Its count is the number of oscillator cycles from its fb edge to the next fb edge, which is the divider's count. The number of oscillator crossings between its reference edges is printed beside it and not judged. A cycle is judged when its error is at least 5 ps, and its net pump charge over one reference period centred on the reference edge must have the sign of the error. count_errors, wrong_sign and corrections are summed over both runs, and power_mw is the larger of the two runs' supply power over their last eight cycles. The detail of every cycle and each wrong-sign cycle, with its error and charge, is printed as notes.

The errors must also follow the charges. Each cycle's net charge is taken as a kick at its reference edge into C2 with the capacitance on vctrl, beside R in series with C1 (the lpf_ac figures of the same bench), and the feedback edges move by the integral of Kvco times vctrl over the tank frequency. The charge of the unjudged first cycle is integrated from the start of the run. Kvco is the slope that the start measured from vfit_v to the lock vctrl. The errors that the charges alone give are printed beside the measured ones, and charge_trajectory_ps is the largest difference over both runs. It is printed, not judged.

## Results

Figures from `signoff sim signoff/mica_lock.toml loop --corner CORNER -j 2` with `LOOP_WORKERS=2` and `MICA_SIMULATION_SLOTS=2`, one corner at a time, on commit 27431a1 (tt and ff) and 53d12e0 (ss), whose bench differs only in the wording of a note, schematic with estimated wire loads. The machine was shared with other simulations, so the wall times are upper bounds.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band | 6 | 3 | 10 |
| trim | 6 | 5 | 8 |
| kvco_mhz_per_v | 93.46 | 101.81 | 84.61 |
| div_delay_ps | 678.6 | 898.4 | 515.8 |
| vtune_cap_ff | 459.9 | 445.1 | 413.3 |
| vfit_v | 0.8058 | 0.8736 | 1.0611 |
| settled | 1 | 1 | 1 |
| settle_us | 0.777 | 1.941 | 0.721 |
| final_error_ps | 15.22 | 20.82 | 22.41 |
| fb_ppm | -0.00 | -0.05 | -0.25 |
| vlock_v | 0.8059 | 0.8736 | 1.0614 |
| model_rms_pct | 7.24 | 5.74 | 7.32 |
| model_peak_pct | 2.95 | 3.66 | 4.65 |
| model_error_pct | 7.24 | 5.74 | 7.32 |
| start_ppm | +6.2 | -9.7 | -3.9 |
| drift_ppm | +3.8 | +7.9 | +1.6 |
| correction_runs | 3 | 3 | 3 |
| start_vctrl_v | 0.7757 | 0.8533 | 1.0231 |
| first_error_ps, late and early | 29.23, -30.35 | 30.86, -28.87 | 30.34, -29.07 |
| last error, late and early (ps) | 23.49, -18.47 | 26.39, -18.82 | 27.62, -10.78 |
| last error from the charges, late and early (ps) | 21.63, -19.18 | 26.25, -16.58 | 28.10, -10.27 |
| charge, first and last cycle, late (fC) | 3.56, 2.90 | 2.02, 1.54 | 1.42, 0.92 |
| charge, first and last cycle, early (fC) | -5.48, -3.37 | -4.50, -3.86 | -10.93, -7.77 |
| charge_trajectory_ps | 1.86 | 2.24 | 0.71 |
| count_errors | 0 | 0 | 0 |
| wrong_sign | 0 | 0 | 0 |
| corrections | 20 | 20 | 20 |
| power_mw | 15.95 | 14.26 | 18.26 |
| cpu_ten_cycles_min | 4.67 | 4.60 | 5.98 |
| cpu_total_min | 15.98 | 15.35 | 20.58 |
| wall_min | 9.28 | 8.43 | 11.48 |

The ten cycles now follow their charges. In the late run at tt the error falls from 29.23 to 23.49 ps while the net charge per cycle falls from 3.56 to 2.90 fC, and the charges alone give 21.63 ps at the last cycle. In the early run it rises from -30.35 to -18.47 ps with charges from -5.48 to -3.37 fC, against -19.18 ps from the charges. The measured errors alternate by about 0.6 ps from one cycle to the next, which the charges do not show. The charges are larger in the early run than in the late run at the same error, because the net charge crosses zero at a positive error, as the settling run's final error also shows. At ss the late run goes from 30.86 to 26.39 ps (26.25 ps from the charges) and the early run from -28.87 to -18.82 ps (-16.58 ps). At ff, where the net charge is small at +30 ps because the offset lies near +22 ps, the late run goes from 30.34 to 27.62 ps with charges of 1.42 to 0.92 fC (28.10 ps from the charges), and the early run from -29.07 to -10.78 ps with charges of -10.93 to -7.77 fC (-10.27 ps). With the start before this one (commit 5fb4d85) the late run at tt fell only from 28.81 to 26.35 ps with much the same charges, and the late run at ff grew from 28.9 to 32.1 ps (see the loop note on the start's vctrl jump).

At tt the settling run and the model agree closely up to 500 ns (348.1 against 329.8 ps at 100 ns, -141.6 against -157.8 ps at 300 ns). The largest difference is +29.5 ps at 56 ns, in the large-signal part. Later the settling run holds 14.6 ps and the model 5.4 ps. The model's offset is where the held curve crosses zero, and we have not traced where the other 10 ps of the settling run come from. This offset makes up most of the rms difference. At ss the picture is the same (377.5 against 354.7 ps at 100 ns, largest difference +36.6 ps at 52 ns).

## Step limit

The whole-macro runs use a 4 ps step limit. We checked the late run at ff_n40C_1v89 by hand at 2 ps, on the pump netlist of the time, with the start corrected at each step limit:

| Step limit | Start vctrl | First judged cycle | Mean over ten cycles |
|---|---|---|---|
| 4 ps | 0.9447 V | 28.90 ps, 2.57 fC | 28.6 ps, 2.55 fC |
| 2 ps | 0.9170 V | 28.91 ps, 2.83 fC | 28.1 ps, 2.72 fC |

Halving the step moved the charge at the same error by about 0.26 fC (10 %) and changed no sign. It also moved the tank frequency by about 600 ppm, so the start must be corrected at the step limit of the judged runs. A 2 ps run started from the 4 ps correction ran that much fast, its error fell from 25.6 to 6.0 ps over the ten cycles, and the six cycles below 15.2 ps had the wrong sign. The net charge there changes sign near +16 ps of error, which is the detector and pump's static offset at this corner. The ±30 ps runs show the right sign only because their errors stay above it.

## Run time

The bench prints the CPU time of its own ngspice runs by lane as `cpu_*_min` figures, with pllmeas and the model counted under model inputs, and its wall time as wall_min. Every ngspice run waits for one of `LOOP_WORKERS` slots (4 by default). A free slot goes to the band search, the fit and the settling run first, then to the transistor runs, then to the model inputs, so the critical path is never queued behind a block measurement. With two slots the wall time is about half the CPU time. With four, the settling run bounds it, because the transistor runs and the model inputs together take less than the settling run on three slots. Across benches the simulations also share the machine's slots, one per core (`bench/machine.py`). The band search, the fit and the settling run take none of those and run at normal priority, while every other simulation of the bench scripts runs at nice 10, so that the loop's longest chain is not held up by the other benches that signoff runs beside it (doc/failures/ci-run-time.md).

Every ngspice run of the bench leaves its CPU seconds beside its deck (`*.cpu`). At tt_27C_1v80, before this start (commit 5fb4d85) and after it (commit 27431a1), the stages took:

| Stage | Runs | CPU s before | CPU s after |
|---|---|---|---|
| settling run, 3 us | 1 | 355.7 | 323.7 |
| ten-cycle runs | 2 | 164.4 | 143.1 |
| pump charge curve (model input) | 4 | 139.9 | 139.7 |
| ten-cycle start | 3, then 8 | 100.1 | 137.1 |
| band search, band runs | 18 | 66.1 | 58.5 |
| fit | 12 | 45.1 | 39.3 |
| pfd_timing (model input) | 1 | 42.0 | 40.2 |
| band search, settled oscillator | 1 | 42.0 | 39.5 |
| pump DC currents (model input) | 4, then 1 | 34.6 | 2.9 |
| lockdet_window (model input) | 1 | 32.5 | 28.0 |
| vctrl_cap, vpreset_dc, lpf_ac, settling probe | 4 | 6.4 | 5.8 |
| total | | 1028.7 | 957.7 |

| Figure at tt_27C_1v80 | before | after |
|---|---|---|
| cpu_band_search_min | 1.80 | 1.63 |
| cpu_fit_min | 0.75 | 0.65 |
| cpu_settling_run_min | 5.96 | 5.42 |
| cpu_ten_cycles_min | 4.41 | 4.67 |
| cpu_model_inputs_min | 3.65 | 3.60 |
| cpu_total_min | 17.95 | 15.98 |
| wall_min | 9.60 | 9.28 |
| `signoff sim` wall, user plus system | 9.61 min, 17.2 CPU-min | 9.30 min, 16.0 CPU-min |

The machine was shared, and the same deck took different CPU time from run to run: the settling run took 355.7, 336.4 and 323.7 s in three runs at tt, and one ten-cycle run 84.5 and 72.9 s. Differences under about 10 % in one stage are noise.

Two cuts change no figure:

- The pump's DC currents are measured at the chosen trim only. The model's step run reads the pump at its own trim, whose up and down currents come from the charge curve's own DC deck, so the other fifteen codes and the second point fed nothing but the parameter file's format. model_error_pct read 7.2399 % at tt before and after, and 5.74 % at ss as in the earlier runs of this note.
- The pump-off runs of the macro enter their operating point with up to 500 Newton iterations (itl1). A 0.5 ns run of the same pump-off deck took 18.9 s with the default, which falls into gmin stepping, and 4.6 s without it, with the same waveforms to the last printed digit (hand runs at tt). With the pump on, or at ff_n40C_1v89, the direct Newton fails and gmin stepping follows as before, so the ten-cycle runs are unchanged.

The new start costs 137.1 CPU s at tt against 100.1 s for the old one, so it does not meet the aim of costing no more. Its check alone, a 48 ns run of the macro, takes 62.4 s, and the probe 30.9 s. The settling run, the pump's charge curve and the ten-cycle runs themselves were left as they are. The settling run's step limit is set by its own check (see the loop note on its step limit), and its operating point takes 1.5 s. The charge curve's 19 phases all enter the model.

The band search, the fit and the settling run follow one another and set the bench's length. The settling run ended 7.1 minutes after the start at tt, and the model inputs, which run last on two slots, 9.3 minutes after it. At ff_n40C_1v89 the start took 191.0 CPU s, because its runs of the macro cost about twice as much there and fall back to gmin stepping, and the ten cycles ended 11.5 minutes after the start, 1.4 minutes after the settling run, with two slots. We have not run the whole CI, so its length with this bench is not known.

## Running it

`make lock` runs the bench at tt_27C_1v80 through `signoff sim`, shows the bench's log while it runs, and then prints what `signoff sim` printed. It passes when every lock row is met. `LOOP_WORKERS` sets the number of ngspice runs at once (4 by default).
