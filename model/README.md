# Loop model

`mica_model` is an event-driven model of the MICA-Lock loop around the Verilated logic (`mica_lock_logic`). Between events the filter is advanced in closed form and the oscillator phase is integrated from the band's f(vctrl) table. The detector is a three-state machine with a reset width and a blocking window, the pump is the measured net charge per cycle against phase error, and lk comes from a lock-window model of the lock detector. The equations are written out in the engineering note "Loop model" under doc/.

## Parameter file

A parameter file is plain text. A `#` starts a comment that runs to the end of the line, and blank lines are ignored. Every other line is either a scalar, `key = value`, or part of a named table:

```
fref = 250e6
table pump_dc
  0  96.0e-6  96.2e-6
  ...
end
```

Values are plain numbers in SI units (`275e-12`, never `275p`). A table starts with `table NAME` and ends with `end`, and each row holds the number of columns given below. Every scalar and every table must appear exactly once. The model stops with a message naming the file and line, and exits with status 2, when an entry is missing, repeated, unknown, not a finite number, out of its range, or when a table row has the wrong number of fields or breaks the table's rules.

| Scalar | Unit | Range | Meaning |
|---|---|---|---|
| `vdd` | V | 1.0 to 2.5 | supply, sets the presets VDD/3, VDD/2 and 2 VDD/3 |
| `temperature` | C | -60 to 175 | for the filter resistor's thermal noise |
| `fref` | Hz | 1e6 to 1e9 | reference frequency of the set |
| `ratio` | | 1 to 1024, integer | feedback division (16) |
| `reset_width` | s | 0 to 2e-9 | time up and dn are both high (detector overlap) |
| `block_window` | s | 0 to 1e-9 | time the blocking gates stay shut after reset ends; 0 gives a plain three-state detector |
| `block_latency` | s | 0 to 1e-9 | time from the edge that predicts reset until the gates are shut; an edge in this gap is lost |
| `sampling_delay` | s | 0 to 1e-7 | detector-to-pump delay of the linearised loop (2e-9) |
| `div_delay` | s | 0 to 4e-9 | oscillator crossing to feedback edge |
| `lock_window` | s | 1e-12 to 2e-9 | lk is 1 while the phase error is inside +- this |
| `preset_tau` | s | 1e-9 to 1e-4 | settling time constant of vctrl from a preset |
| `r_filter` | ohm | 100 to 1e6 | R, in series with C1 |
| `c1` | F | 1e-13 to 1e-9 | C1 |
| `c2` | F | 1e-15 to 1e-10 | C2, the MIM capacitor alone |
| `c_vctrl` | F | 0 to 1e-10 | varactor and pump capacitance on vctrl, added to C2 |
| `pump_leakage` | A | -1e-6 to 1e-6 | DC current into vctrl while the pump is idle |
| `vco_bias_sensitivity` | Hz/A | 0 to 1e15 | oscillator frequency against its tail current |

| Table | Columns | Rules |
|---|---|---|
| `pump_dc` | trim, Iup (A), Idn (A) | 16 rows, trims 0 to 15 once each, currents 1e-6 to 1e-3 A |
| `pump_charge` | trim, phase error (s), net charge per cycle (C) | for each trim present, at least 3 rows with rising phase error within +- 2/fref, spanning zero, negative charge at the first row and positive at the last |
| `vco_freq` | band, vctrl (V), frequency (Hz) | bands 0 to 15, each with at least 2 rows at rising vctrl within 0 to vdd, frequencies 1e8 to 2e10 Hz |
| `pump_noise` | frequency (Hz), current noise (A^2/Hz) | pump output noise into vctrl in lock, averaged over the reference cycle |
| `bias_noise` | frequency (Hz), current noise (A^2/Hz) | noise of the oscillator's tail current |
| `vco_noise` | frequency (Hz), phase noise (dBc/Hz) | free-running oscillator, single sideband |

The phase error is t_fb - t_ref at the detector inputs, positive when the feedback is late, which calls for up current and a positive net charge into vctrl. The pump curve is interpolated linearly. Outside its table the charge is Iup (t + Treset) - Idn Treset for up first, and the mirror of it for dn first, with the DC currents of the trim. A trim without rows in `pump_charge` runs on that DC rule at every phase error, which is how `--calibrate` runs from `pump_dc` alone (the table may then be absent). The full run needs rows for each trim that calibration picks, because the linearised loop takes its rest point and slope from them. The frequency table is interpolated linearly in vctrl and held at its end values outside. The three noise tables are interpolated on logarithmic axes and must each cover 10 kHz to 100 MHz with rising frequencies.

## Commands

| Command | Prints |
|---|---|
| `mica_model FILE` | calibration, linearised loop, lock time and jitter estimate (below) |
| `mica_model FILE --calibrate` | band, trim, gain count and lock voltage picked by the logic at 3.90, 4.00 and 4.10 GHz |
| `mica_model FILE --step --band B --trim T --vctrl V [--error S] [--span S]` | phase-step response |
| `mica_model FILE --plots FOLDER` | writes the lock transient and the phase noise by source at 4.00 GHz into FOLDER (below) |
| `mica_model FILE --slope-scale X` | calibration and the linearised loop only, with the pump slope of the file times X (0.1 to 10) |
| `mica_model FILE --detector-cases` | lock times and the edges that met a reset in the acquisition cases of the detector comparison (below) |
| `mica_model FILE ... --plain-detector` | any of the above with `block_window` set to 0 for that run, which gives a plain three-state detector |

The bench that measures the blocks runs `--calibrate` first, measures the pump curve at each trim that it lists, and then runs the full model with those curves in the file.

The figures go to standard output as `name = number`, detail as lines that start with `note:`. For each of the three target frequencies the full run prints `fout_ghz`, `band`, `trim`, `vlock_v`, `kvco_mhz_per_v`, `pump_gain_ratio`, `bandwidth_mhz` and `phase_margin_deg`, so each name appears three times, in the order 3.90, 4.00, 4.10 GHz. It then prints `lock_time_us` twice (vctrl from 0 V, then from VDD), each the slowest of eight runs with the feedback phase at close moved by an eighth of a reference period from run to run, and each followed by that run's `lock_flag_us` and `settle_us`. A start that fails to lock in any of its runs prints 1e9 for all three. Then comes `slip_lock_time_us`, the lock time at 4.00 GHz from a whole-cycle state of the detector reached in lock, the slowest of the runs that slip one cycle (doc/model.md, section "Cycle slip"). It is 1e9 when no run slips, or when a run does not lock again or slips more than one cycle. Last comes `rj_estimate_ps` at 4.00 GHz. The phase-step mode starts the pump at the first reference edge with the feedback `--error` late (1e-9 by default), runs `--span` (2e-6), and prints one line `step TIME ERROR` per reference edge, both in seconds. The first reference edge comes at 1 ns, so `--error` must lie above the divider delay less 1 ns and at most one feedback period (`ratio` cycles at the starting frequency) less 1 ns plus the divider delay, or the command stops with status 2, because otherwise another feedback edge would come first. `--slope-scale X` prints `slope_scale` and then, for each target, the same eight figures as the full run, with `pump_gain_ratio`, `bandwidth_mhz` and `phase_margin_deg` at the scaled slope. Band and trim are those of the file's own data, because calibration never sees the pump slope, so the figures are those of a die whose pump gain is X times the data's (the extreme slopes of the mismatch samples, for example). The model exits with status 1 when a calibration ends in FAIL or the calibrated band can't reach its target, because a figure is then missing or meaningless, and with status 2 on a bad parameter file or command line, which includes a `--plots` folder that does not exist.

## Detector cases

`--detector-cases` calibrates at 4.00 GHz and runs the cases below, each for 8 µs. With `--plain-detector` the same cases run on a plain three-state detector, and everything else in the file stays as it is. `make detector-comparison` runs both on the comparison's parameter files and puts them side by side (doc/detector.md, section "Edge blocking against a plain detector").

| Case | Start | Runs |
|---|---|---|
| `calibrated_band_from_0v`, `calibrated_band_from_vdd` | as `lock_time_us`: calibrated band and trim, vctrl forced to a rail at close | 8 feedback phases |
| `band_up_one_from_0v`, `band_down_one_from_vdd` | band set by hand (CTRL manual) one code above or below the calibrated one, with the calibrated trim, vctrl forced to the rail farther from that band's lock point | 8 feedback phases |
| `reference_step_plus1pct` and the minus and 2 % cases | the reference frequency moved at a reference edge, 8 µs after close with the loop locked | 1 |
| `whole_cycle_up_at_close`, `whole_cycle_dn_at_close` | one flip-flop set at close, vctrl where calibration leaves it | 8 feedback phases |
| `whole_cycle_up_in_lock`, `whole_cycle_dn_in_lock` and the `_shut_at_once` cases | the slip runs of `slip_lock_time_us` | 1 |

Each case prints one line, `case NAME` followed by pairs of a key and a value:

| Key | Meaning |
|---|---|
| `lock_us` | the slowest run's lock time in µs, from close or from the event, measured as for `lock_time_us`; 1e9 when a run does not lock or its start was never reached |
| `mean_us` | mean lock time over the runs, 1e9 unless every run locked |
| `locked`, `runs` | runs that locked, runs made |
| `in_reset`, `after_reset`, `held`, `lost` | edges of the slowest run (or of the first that did not lock) that came while the flip-flops were in reset, or behind the block after it, and of those the ones held and replayed, and the ones lost |
| `all_in_reset` and the other `all_` keys | the same edges summed over all runs |
| `peak_error_ns` | largest detector-cycle error of any run, either sign |

An edge held in the block after the reset would have set its flip-flop at once in a plain detector, so `in_reset` is the count to compare between the two detectors.

## Plot tables

`--plots` calibrates at 4.00 GHz and writes two tab-separated tables into FOLDER, which must exist. Each starts with comment lines (`#`), the first of which says that the figures are a model estimate and names the parameter file with its own first line. A header line with the column names follows.

`lock_transient.tsv` holds the lock from vctrl 0 V that `lock_time_us` reports, which is the slowest of the eight feedback phases. A second comment line gives the phase added at close and that run's lock time, lock flag, settling time and final phase error. The table has one row per reference edge over the 8 µs of the run.

| Column | Unit | Meaning |
|---|---|---|
| `time_us` | µs | reference edge, from band-search completion |
| `vctrl_v` | V | vctrl as the edge arrives |
| `phase_error_ps` | ps | t_fb - t_ref to the nearest feedback edge, so it wraps at half a reference period |
| `feedback_error_ppm` | ppm | feedback frequency at that vctrl against the reference |

`phase_noise.tsv` holds the output phase noise of the linearised loop at the calibrated lock point, from the same sources and transfers that `rj_estimate_ps` integrates. There are 51 rows, from 1 kHz to 100 MHz at ten offsets a decade.

| Column | Unit | Meaning |
|---|---|---|
| `offset_hz` | Hz | offset from the carrier |
| `pump_dbc_hz`, `bias_dbc_hz`, `oscillator_dbc_hz`, `resistor_dbc_hz` | dBc/Hz | each source alone |
| `total_dbc_hz` | dBc/Hz | sum of the four |

The values are single sideband, L(f) = S(f) / 2 with S(f) the one-sided phase noise in rad²/Hz, which is the convention of the `vco_noise` table. The rms phase is then the square root of 2 ∫ L(f) df.

## Logic bench

`logic_bench [FOLDER]` (or `model/logic_bench.sh`, which builds it first) runs the Verilated logic around the analog part of the model with the three corner sets `model_CORNER.params` in `tests/cases/` or FOLDER. Each case prints one line, `pass NAME: facts` or `FAIL NAME: reasons and facts`, and the bench ends with `failures = N` and `cases = N`. It exits with status 1 when a case fails, and with status 2, printing no figure, when a set can't be read or a case stops on an error.

| Case | Set | Passes when |
|---|---|---|
| `calibrate_CORNER` | each corner at 4.00 GHz | band is the one whose mean frequency at VDD/3 and 2 VDD/3 is nearest in the set's table, trim within one code of the table's gain, GAIN within 3 counts of it, lock flag within 20 µs of close |
| `target_above_range` | tt, 16 fref 1 % above band 0 at 2 VDD/3 | FAIL state, cal_fail, oscillator off |
| `target_below_range` | tt, 16 fref 1 % below band 15 at VDD/3 | as above |
| `stopped_oscillator` | tt, no oscillator edge | as above |
| `free_running_divider` | tt, both divided clocks from 3.7 GHz whatever band and preset | as above |
| `free_running_divider_CORNER` | each corner, the divided clocks at the rate that the transistor divider free-runs with the tank held still (as from a 7.58, 6.40 and 9.31 GHz tank at tt, ss and ff, bench/div2_free_run.sp) | as above |
| `loss_and_relock` | tt, relock on, reference moved two bands up after lock | lock_lost rises and stays, a new search locks in the band the table gives, clear-loss drops the flag |
| `registers_manual` | tt, BAND_SET, TRIM_SET, CTRL manual | outputs and read-back follow the settings, STATUS shows MANUAL, the loop locks, a new BAND_SET takes effect |

The corner sets in `tests/cases/` are the parameter files of model bench runs, copied by `tests/cases/make_params.py` (`make corner-sets MODEL_RUNS="FOLDER ..."`, each FOLDER a corner's run folder or the `--out` folder of `signoff sim`). Their first lines name the run folder, the corner and the commit.

## Build and test

`make` builds `build/bin/model_test`, Verilates the logic into `build/model/logic` with two jobs and builds `build/bin/mica_model` and `build/bin/logic_bench`. `make unit` runs the known-answer tests. They need no logic, except the check that `--plots` refuses a missing folder, which runs `build/bin/mica_model` and fails when it has not been built. Each prints `pass NAME` or `FAIL NAME: reason`, then `N passed, N failed`, and the binary exits non-zero on a failure.

`make model-plots` runs `--plots` on `tests/cases/model_tt.par` into `build/model/plots` and renders the tables with `doc/plot_model.py` into `doc/plots/lock_transient.png` and `doc/plots/phase_noise.png`. It makes `build/venv` with matplotlib when that is missing. The target is not part of `make all` or `make test`.
