# Loop bench

The loop bench (`bench/loop.py`, bench `loop` in the signoff configuration) shows that the loop locks at each corner. It measures the oscillator at that corner and fits the behavioural oscillator and divider of the settling run to it. From the fit on, three lanes run at once: the settling run, the ten reference cycles with every analog block on transistors, and the block measurements that the loop model needs. The model then runs the settling run's own phase step, and the two responses are compared. Each stage prints a `stage:` line when it starts.

| Stage | Circuit | Figures |
|---|---|---|
| band search | oscillator with its coil and loads | band, fmid_ghz |
| fit | the same, five vctrl points in the chosen band, and the capacitance on vctrl | kvco_mhz_per_v, trim, div_delay_ps, vtune_cap_ff, vfit_v |
| settling run | detector, pump, filter, presets and bias on transistors, behavioural oscillator and divider | settled, settle_us, final_error_ps, fb_ppm, vlock_v |
| ten cycles | the whole macro, after a settled tank and pump-off runs | start_ppm, drift_ppm, correction_runs, start_vctrl_v, first_error_ps, charge_trajectory_ps, count_errors, wrong_sign, corrections, power_mw |
| model inputs and model | detector, filter, lock detector, presets and pump decks, then `mica_model --step` | model_rms_pct, model_peak_pct, model_error_pct |

## Oscillator runs

The oscillator runs use `bench/oscillator.py`: the oscillator with its coil, div2_cml, cml2cmos, div8_tspc, the counter divider and outbuf. One settled run of 120 ns at band 8 and VDD/2 is made at each corner, and every band-search and fit run starts from its state and counts over 10 ns. The band search probes three bands a round at VDD/2 and keeps the band nearest 4.0 GHz. The fit measures that band at five control voltages from 0.4 to 1.3 V. Kvco is the slope between the second and fourth points, and the divider delay is taken in the VDD/2 run from a tank crossing to the fb edge through div2_cml, cml2cmos and div8_tspc. vfit_v is the voltage at which the fitted table reaches 4.0 GHz, by linear interpolation as in the behavioural oscillator. The capacitance on vctrl is measured by `blocks.vctrl_capacitance` at the five fit voltages: the varactor alone becomes the behavioural oscillator's input capacitance (vtune_cap_ff), and the varactor with the idle pump becomes the model's c_vctrl.

## Settling run

The settling run is a 1 ns phase step from the lock point. vctrl starts at vfit_v, and both detector flip-flops start cleared. The first reference edge is at 0.5 ns at its source, so the divided clock is low at the operating point (see the loop note on the settling run's start). A 2.5 ns probe of the same deck with the pump off measures the first phase error at the detector's pins, and the divided phase is moved so that the feedback is exactly 1 ns late there. The run then lasts 3 us with a 50 ps step limit (see the loop note on its step limit).

`pllmeas settle` judges the run as before. It is settled when every error in its last 0.5 us lies within 10 ps of the last one and the feedback frequency is within 10 ppm. The comparison below needs only the first 2 us and half a period beyond, but the settled row needs more at ss_125C_1v71. There a span of 2.01 us gave settled 0: the errors were within 10 ps from 1.31 us on, but they still crept from 10 to 16 ps over the last 0.5 us, which is 11.6 ppm. The span is therefore back at 3 us, its length before the model comparison. With 3 us the error crept on to 20.8 ps and stayed within 10 ps of it from 1.94 us, and the run was settled.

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

The ten-cycle runs must start in lock, with a settled tank and the feedback period on 4 ns over the whole run. Every run on the macro starts from the state of the oscillator with its loads (tank, varactor gates, tail, dividers), taken at the peak of the coil current that puts the next fb edge about 1.3 ns after the start. The coil's inner node gets no initial condition (see the loop note on the coil's initial condition), and the detector starts cleared, with the node x of both flip-flops at VDD.

vctrl needs care of its own. At that instant the two tank nodes are nearly equal and the varactor charge on vtune sits at an extreme of its ripple, so vctrl's cycle mean jumps above its initial condition in the first tank cycle (13.9 mV at tt_27C_1v80) and then runs back through R into C1 with a time constant near 19 ns. The filter's zero node therefore starts at the target vctrl and vctrl itself starts lower by the jump, which the bench measures on the macro (see the loop note on the start's vctrl jump). The start goes as follows:

1. The oscillator with its loads is started at the lock band and vfit_v from the band search's settled state, with its gates moved onto their bias by two short probes, and runs 60 ns (tank0). The tank's own drift is taken between two 5 ns windows 15 ns apart at its end.
2. A 0.6 ns run of the macro with the pump off measures the jump. A 3.4 ns run with the jump taken out (the probe) measures 8 tank periods from the fourth tank crossing. The first nanosecond after the start read 7 ppm apart from the feedback periods that follow, so it is skipped. The probe's frequency less the oscillator's at the same vctrl is the macro's offset from the oscillator bench, +785 ppm at tt_27C_1v80. About 480 ppm of that is the step limit (the oscillator bench's 5 ps against the macro's 4 ps, shown by a hand run of a settled tank at both), and the rest comes from vctrl's ripple and the macro's own loads.
3. The tank is settled again at each new vctrl from its last state, for 30 ns after the first step and 20 ns after the smaller ones that follow. Each Newton step uses the band table's local slope at first, and then the slope measured from vfit_v to the last settled vctrl, and it is taken ahead of the drift that the run's own span will add. The steps stop when the oscillator's frequency and the offset put the middle of the check within 10 ppm, or after three runs.
4. A pump-off run of the macro over four feedback cycles (17.6 ns), started from the last settled state at that vctrl, is the check. Its feedback period is taken from the tank over each feedback cycle, as 16 tank periods from the tank crossing just ahead of each fb edge, because a single fb edge carries a few tenths of a picosecond of interpolation noise. Both its first and its last feedback period must lie within 20 ppm of 4 ns. start_ppm is the first and drift_ppm the last less the first.
5. If the check misses, its own mean period gives the offset again, its end gives the jump again, and the zero node is started above the target by the drop of vctrl below it that the check showed at its end. Steps 3 and 4 then repeat, aimed at the check's mean. The bench fails after three checks.

correction_runs counts the runs of the macro (the probe and the checks). The reference edges of the ten-cycle runs are placed 30 ps before (late run) or after (early run) the fb edges of the last check, from the first fb edge on, because an fb edge without its reference edge would pump down for a whole period. Both runs start from exactly the check's initial conditions. The second reference edge is the first judged one, and its measured error is printed as first_error_ps.

The two runs are independent and run in parallel. The tank starts from vfit_v, so none of these runs waits for the settling run.

## Drift of the tank

The check spans four feedback cycles and not the eleven of a ten-cycle run, because the oscillator has a drift that no practical settling removes. At ss_125C_1v71, band 3 at 0.874 V, five 120 ns runs of the oscillator with its loads, from a kick and then each from the last one's state, read 3.99304, 3.99236, 3.99167, 3.99099 and 3.99030 GHz at their ends (-1.4 ppm/ns with no sign of slowing), and between the second and the third the tail gate rose 0.38 mV while the tail fell 1.3 mV (hand runs of the bench's settled-tank deck, schematic). The tail gate sits behind a filter of microseconds, and a hand run of the start at tt_27C_1v80 showed the tank moving about 480 ppm per mV of it. Over eleven feedback cycles the drift is about 60 ppm at that corner, so both ends can't lie within 20 ppm. The start therefore aims the middle of the check at 4 ns, using the drift measured in tank0, and drift_ppm is printed. A drift centred on lock moves the ten cycles' errors by a few tenths of a picosecond at most. The charge trajectory below shows what is left.

## Judgement

Each of the ten judged cycles is read by `pllmeas cycles` (see Loop measurements, Definitions). Its count is the number of oscillator cycles from its fb edge to the next fb edge, which is the divider's count. The number of oscillator crossings between its reference edges is printed beside it and not judged. A cycle is judged when its error is at least 5 ps, and its net pump charge over one reference period centred on the reference edge must have the sign of the error. count_errors, wrong_sign and corrections are summed over both runs, and power_mw is the larger of the two runs' supply power over their last eight cycles. The detail of every cycle and each wrong-sign cycle, with its error and charge, is printed as notes.

The errors must also follow the charges. Each cycle's net charge is taken as a kick at its reference edge into C2 with the capacitance on vctrl, beside R in series with C1 (the lpf_ac figures of the same bench), and the feedback edges move by the integral of Kvco times vctrl over the tank frequency. The charge of the unjudged first cycle is integrated from the start of the run. Kvco is the slope that the start measured from vfit_v to the lock vctrl. The errors that the charges alone give are printed beside the measured ones, and charge_trajectory_ps is the largest difference over both runs. It is printed, not judged.

## Results

Figures from `signoff sim signoff/mica_lock.toml loop --corner CORNER -j 2` with `LOOP_WORKERS=2`, one corner at a time, schematic with estimated wire loads. The bench changed between these runs, so each column names its settling span and whether the model's table was extended. The machine was shared with other simulations, so the wall times are upper bounds.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| settling span | 2.1 us | 2.01 us | 3 us | 2.01 us |
| model table extended | no | yes | yes | no |
| band | 6 | 3 | 3 | 10 |
| trim | 6 | 5 | 5 | 8 |
| kvco_mhz_per_v | 93.41 | 101.81 | 101.81 | 84.63 |
| div_delay_ps | 678.6 | 898.4 | 898.4 | 515.8 |
| vtune_cap_ff | 458.7 | 445.1 | 445.1 | 412.2 |
| vfit_v | 0.8119 | 0.8736 | 0.8736 | 1.0661 |
| settled | 1 | 0 | 1 | 1 |
| settle_us | 0.785 | 1.313 | 1.941 | 0.721 |
| final_error_ps | 15.17 | 15.61 | 20.82 | 22.28 |
| fb_ppm | -0.11 | -11.61 | -0.05 | 0.22 |
| vlock_v | 0.8119 | 0.8731 | 0.8736 | 1.0665 |
| model_rms_pct | 7.79 | 5.74 | 5.74 | 45.17 |
| model_peak_pct | 2.93 | 3.66 | 3.66 | 25.79 |
| model_error_pct | 7.79 | 5.74 | 5.74 | 45.17 |
| start_ppm | -11.9 | +1.1 | +1.1 | -0.8 |
| correction_runs | 2 | 3 | 3 | 3 |
| start_vctrl_v | 0.8224 | 0.9066 | 0.9066 | 1.0102 |
| first_error_ps, late and early | 28.80, -30.78 | 28.80, -30.92 | 28.80, -30.92 | 28.89, -30.52 |
| count_errors | 0 | 0 | 0 | 0 |
| wrong_sign | 0 | 0 | 0 | 0 |
| corrections | 20 | 20 | 20 | 20 |
| power_mw | 16.14 | 14.43 | 14.43 | 18.18 |
| wall_min | 11.3 | 9.3 | 10.4 | 11.7 |

The detector's output drivers were changed just before the tt run, and the oscillator netlist after it, so the ss and ff runs used a later oscillator than tt. The ff run was made before the model's table was extended (see the loop note on the table's ends), and its run folder was not kept, so model_agreement at ff has not been judged with the extended table.

At tt the two responses agree closely up to 500 ns (347.0 against 330.0 ps at 100 ns, -141.6 against -157.7 ps at 300 ns). The largest difference is +29.3 ps at 56 ns, in the large-signal part. Later the settling run holds 15.2 ps and the model 5.5 ps. The model's offset is where the held curve crosses zero (+5.6 ps), and we have not traced where the other 10 ps of the settling run come from. This offset makes up most of the rms difference. At ss the picture is the same (377.5 against 354.7 ps at 100 ns, largest difference +36.6 ps at 52 ns).

## Step limit

The whole-macro runs use a 4 ps step limit. We checked the late run at ff_n40C_1v89 by hand at 2 ps, on the pump netlist of the time, with the start corrected at each step limit:

| Step limit | Start vctrl | First judged cycle | Mean over ten cycles |
|---|---|---|---|
| 4 ps | 0.9447 V | 28.90 ps, 2.57 fC | 28.6 ps, 2.55 fC |
| 2 ps | 0.9170 V | 28.91 ps, 2.83 fC | 28.1 ps, 2.72 fC |

Halving the step moved the charge at the same error by about 0.26 fC (10 %) and changed no sign. It also moved the tank frequency by about 600 ppm, so the start must be corrected at the step limit of the judged runs. A 2 ps run started from the 4 ps correction ran that much fast, its error fell from 25.6 to 6.0 ps over the ten cycles, and the six cycles below 15.2 ps had the wrong sign. The net charge there changes sign near +16 ps of error, which is the detector and pump's static offset at this corner. The ±30 ps runs show the right sign only because their errors stay above it.

## Run time

The bench prints the CPU time of its own ngspice runs by lane as `cpu_*_min` figures, with pllmeas and the model counted under model inputs, and its wall time as wall_min. Every ngspice run waits for one of `LOOP_WORKERS` slots (4 by default). A free slot goes to the band search, the fit and the settling run first, then to the transistor runs, then to the model inputs, so the critical path is never queued behind a block measurement. With two slots the wall time is about half the CPU time. With four, the settling run bounds it, because the transistor runs and the model inputs together take less than the settling run on three slots. Across benches the simulations also share the machine's slots, one per core (`bench/machine.py`). The band search, the fit and the settling run take none of those and run at normal priority, while every other simulation of the bench scripts runs at nice 10, so that the loop's longest chain is not held up by the other benches that signoff runs beside it (doc/failures/ci-run-time.md).

| CPU minutes | tt_27C_1v80 | ss_125C_1v71, 2.01 us | ss_125C_1v71, 3 us | ff_n40C_1v89 |
|---|---|---|---|---|
| band search | 2.07 | 1.87 | 1.76 | 2.06 |
| fit | 0.86 | 0.77 | 0.79 | 0.95 |
| settling run | 4.64 | 3.80 | 6.01 | 6.05 |
| ten cycles | 4.82 | 4.22 | 4.61 | 5.97 |
| model inputs | 5.41 | 5.24 | 5.31 | 6.00 |
| total | 17.80 | 15.91 | 18.49 | 21.03 |

At ff the critical path was 2.1 minutes of band search and fit and 7 minutes of settling run on a loaded machine, and the other two lanes ended 1.4 and 2.6 minutes after it with two slots. With four slots they share three, so the bench should end with the settling run. The last CI run took 18.5 minutes at ff with a 3 us settling run of 8.5 CPU minutes.

## Running it

`make lock` runs the bench at tt_27C_1v80 through `signoff sim`, shows the bench's log while it runs, and then prints what `signoff sim` printed. It passes when every lock row is met. `LOOP_WORKERS` sets the number of ngspice runs at once (4 by default).
