# Model bench

The model bench (`bench/model.py`, bench `model` in `signoff/mica_lock.toml`) measures every analog block on transistors at one corner, writes the loop model's parameter file from those measurements, and runs the model for the loop rows: bandwidth, phase margin, lock time and the jitter estimate. Nothing is carried from one corner to another, and nothing comes from the first loop's fits. The parameter file format is given in the model's README (section "Parameter file"), and the model's equations are in the engineering note on the loop model.

## Block measurements

Existing block decks are run as they stand, behind the corner's header and cells, and their `name = value` lines are read. The remaining measurements are decks of the bench's own (`bench/blocks.py`) or functions of the oscillator and pump benches.

| Parameter | Source | Run |
|---|---|---|
| `reset_width` | `pfd_overlap_ps` | `bench/pfd_timing.sp`, in lock |
| `block_window` | `pfd_recover_ps`, gate shut after the flip-flops recover | `bench/pfd_timing.sp`, ±340° |
| `block_latency` | `pfd_predict_ps`, other input's edge to gate shut | `bench/pfd_timing.sp`, ±340° |
| `r_filter`, `c1`, `c2` | `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf` | `bench/lpf_ac.sp` |
| `lock_window` | `lockdet_window_ps`, the narrower side | `bench/lockdet_window.sp` |
| `preset_tau` | `vpreset_tau_us`, with the measured vctrl capacitance in place of the deck's 0.3 pF estimate | `bench/vpreset_dc.sp` |
| `c_vctrl` | varactor (oscillator on, band 8) plus idle pump, AC at 2 MHz, at the 4.00 GHz lock voltage | `vctrl_cap` |
| `pump_dc` | Iup and Idn of every trim at VDD/2 (`pump_mid`), and of each trim in use at the points of a 0.3 to 1.5 V grid in 0.2 V steps on either side of its lock voltages, interpolated there (`pump_dc_t*`) | `pump_mid`, `pump_dc_t*` |
| `pump_leakage` | enabled idle pump, at the 4.00 GHz trim and lock voltage | `pump_dc_t*` |
| `div_delay` | tank crossing to fb, in the oscillator run nearest 4.00 GHz | oscillator bench functions |
| `pump_charge` | net charge per cycle at 9 phase errors from about -210 to +220 ps at the detector pins, at each trim and lock voltage that calibration picks | pump bench circuit, `charge_t*` |
| `vco_freq` | DR-10 construction below | `tank_bank` and oscillator runs |
| `sampling_delay` | half a reference period (2 ns) | none |

The charge runs use the pump bench's circuit (detector with refbuf and a copy of the feedback divider's last stage, pump, filter, presets, vctrl held) and its start state, read one cycle after two warm-up cycles, and stop half a nanosecond after the read cycle. The net charge is a static measurement, so the bench reruns two points of the 4.00 GHz curve (source delays of ±10 ps) with half the time step and prints the larger change as `pump_step_change_fc`. The two reruns are appended to that curve's own deck and compared with the curve's points, because a separate deck at the full step would only repeat them.

fb comes from a kit-device copy of div8_tspc from its stage 3 clock buffer on (clock buffer, third TSPC stage, output buffer and their wire loads), clocked at 500 MHz from a pulse source through 200 Ω, and it is loaded as in the core by the detector's fb pin and a div4_tspc instance. The copied stage starts with q3 low, so the first fall of its source makes the first fb edge. Its source leads by the stage's delay less refbuf's, set for each process (206, 264 and 158 ps at tt, ss and ff), so that fb trails ref at the pins by 13, 17 and 9 ps at equal source delays (hand runs of the skew deck on commit 6c94dba, schematic, detector extracted). With both cells extracted and the route in place fb trailed by 22.2 ps at ss, so the bench now runs one point of the curve's deck at equal source delays first and moves every source of its curves by the skew it reads, which puts the points at -20 to +20 ps at the pins at every corner (model bench, hand runs on commit 42ee2aa; 12.3 ps at ff). The output stage used to be driven straight from a 40 ps pulse, which gave fb a rise and fall of 42.7 and 36.2 ps at tt, against 40.7 and 31.5 ps at the detector's pin in the loop bench's ten-cycle runs. The copy gives 38.0 and 32.3 ps, and its q3 rises and falls in 107.9 and 60.1 ps against 107.8 and 60.4 ps in the macro (20-80 %, loop bench run of commit 6639a65 and a hand run on commit f2763a8).

The change moved g (`pump_gain_ratio`, the model's slope over Icp) at tt by up to 3.2 % and left every trim as it was (schematic, detector extracted, `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` with two slots, before on commit f2763a8 and after on commit 927f080, whose bench is that of 6639a65). The parameter file of the run before names "f2763a8 with local changes", because the bench was edited while it ran, but its charge decks are those of f2763a8:

| Lock point | trim, before and after | g before | g after | bandwidth_mhz before | bandwidth_mhz after |
|---|---|---|---|---|---|
| 3.90 GHz | 3, 3 | 1.3165 | 1.2866 | 2.938 | 2.872 |
| 4.00 GHz | 2, 2 | 1.2772 | 1.3180 | 2.927 | 3.020 |
| 4.10 GHz | 1, 1 | 1.3325 | 1.3006 | 2.978 | 2.907 |

The phase margin stayed within 60.87 to 60.94°. The lock time from 0 V stayed at 1.216 µs and from VDD rose from 1.08 to 1.14 µs, and rj_estimate_ps fell from 0.679 to 0.661. The runs at ss and ff have not been made with the copied stage.

The curve is taken at source delays of -220, -50, -20, -10, 0, 10, 20, 50 and 210 ps. It is steep within about 30 ps of its rest point and flatter beyond, and the linearised loop reads it only within 10 ps of the rest point, so the points stay dense there and are few outside. Four of the earlier thirteen points (-100, -30, 30 and 100 ps) were left out after the model was rerun on the tt file of a 13-point run with those rows deleted (netlists of commit 07fa541, schematic):

| Curve | bandwidth_mhz at 3.90 / 4.00 / 4.10 GHz | phase_margin_deg | lock_time_us from 0 V, from VDD | rj_estimate_ps |
|---|---|---|---|---|
| 13 points | 3.7930 / 3.7552 / 3.7795 | 60.611 / 60.644 / 60.623 | 1.380, 1.068 | 2.4309 |
| 9 points | unchanged | unchanged | 1.380, 1.064 | unchanged |
| 7 points, without ±50 ps | unchanged | unchanged | 1.388, 1.084 | unchanged |
| 7 points, without ±20 ps | 3.7642 / 3.6789 / 3.7332 | 60.636 / 60.706 / 60.663 | 1.388, 1.072 | 2.4618 |

The nine-point curve moves one lock time by 4 ns, a single reference period. On the ff file of an earlier run (13 points) it changed no figure at all.

## Oscillator table

The oscillator runs start from the oscillator bench's settled state (120 ns from a kick at band 8 and VDD/2, within 20 ppm over its last 10 ns) and count over 10 ns. Bands 1 and 13 are run at 0, 0.4, 0.55, 0.9, 1.25, 1.3 V and VDD. The tank's differential capacitance is measured for every band code by an AC run at 4 GHz (`tank_bank`), and the bank step of band b is its difference from band 0. At each control voltage the two transient points then give the effective inductance and the fixed plus varactor capacitance from

1/(2π f)² = L (C0(v) + Cbank(b)),

and every band's frequency follows from the same equation. The large-signal averaging of the varactor is thus in the table, and only the bank step is small-signal. The points at 0 V and VDD keep the model's gain right when the loop slews in from either rail after the preset is released. The bench prints each transient point (`f_band1_v900_ghz` and the like) and the Kvco of both bands over 0.55 to 1.25 V (`kvco_band1_mhz_per_v`, `kvco_band13_mhz_per_v`).

Before a point is counted, two probe runs of 2.5 ns move its varactor gates and bank plates onto their bias (`vco_b*_probe0`, `probe1`). The gates copied from the settled run at band 8 and VDD/2 start off their bias in another band or voltage and relax through their 10 kΩ resistors in about 9 ns, which is most of the 10 ns before counting. The probes can't be dropped. Hand runs from the settled record of a tt run (netlists of commit 07fa541, schematic, sign-off's ngspice settings) gave:

| Point | no probe | one probe | two probes (bench) |
|---|---|---|---|
| band 1 at 0 V (GHz) | 4.153723 | 4.152150 | 4.151654 |
| band 13 at 1.8 V (GHz) | 3.801856 | 3.802428 | 3.802630 |

The 2 MHz (500 ppm) of the first row is 20 mV of lock voltage at 100 MHz/V.

## Order of runs

1. Block measurements and oscillator runs, in parallel.
2. `mica_model --calibrate` on a file without `pump_charge`, which gives the band, trim and lock voltage that the Verilated logic picks at 3.90, 4.00 and 4.10 GHz. The model keeps the pump running for 100 ns after close while it reads the gain registers, and a trim without a curve runs on its DC currents there.
3. The pump curve at each picked trim and its lock voltage (DR-11), with the step check in the 4.00 GHz curve's deck. A trim picked for two targets is measured once, at the mean of their lock voltages.
4. Noise inputs, at tt only (below).
5. `mica_model` on the full file. Its figures and notes are passed through unchanged.

After the phase margin of each lock point the bench prints that point's detector-pump gain, trim and band as `g_3p90`, `trim_3p90` and `band_3p90` (likewise `_4p00` and `_4p10`), so that a CI report shows the codes that calibration picked and the gain that the loop ran on. The gain is the model's own `pump_gain_ratio` there, the slope of the pump curve at the lock point's rest error over Icp. It differs from the slope of the three points nearest zero phase that the bench's notes give for each trim, because the curve bends between its points near zero.

The bench exits non-zero when any simulation, measurement or model run fails. The parameter files stay in the run folder as `model_calibrate.par` and `model.par`. The first line of each names the corner and the commit, with "with local changes" when the tree differed from it.

## Corner sets

The logic bench reads one parameter file per corner from `tests/cases/`. These are copies of `model.par` from model bench runs, made by

```
make corner-sets MODEL_RUNS="build/model_runs/tt/spec/model/tt_27C_1v80 build/model_runs/ssff/spec/model/ss_125C_1v71 build/model_runs/ssff/spec/model/ff_n40C_1v89"
```

(the runs of the results below), where each folder is a corner's run folder or the `--out` folder of `signoff sim` (default `build/signoff/mica_lock.sim.model`, where the specification run leaves them). `tests/cases/make_params.py` refuses a file without the bench's first line and puts the run folder, corner and commit in the set's header.

## Noise inputs

The jitter row applies at the typical corner, so every noise input is measured there alone.

- Pump: `.noise` of the pump at the 4.00 GHz trim and lock voltage, with vctrl held and its current read through a noiseless current-controlled probe, once idle and once with both sources on. The two spectra are averaged over the cycle with the reset width as the share of both-on time.
- Oscillator: 24 differential charge kicks of 10 fC, eight cycles apart and spread over one cycle, in one transient against the same run without kicks, give the phase shift per unit charge. `.noise` with the tank held at 16 points of the cycle gives the differential noise current there, and the coil's loss noise comes from the coil alone. The phase noise is the cycle average of sensitivity squared times the white noise, plus the flicker excess weighted by the mean sensitivity, over (2π f)².
- Tail: `.noise` of the tail current with the tail node held at its running average and the core pair cut off, and the frequency change for 30 µA drawn from the tail node, as `vco_bias_sensitivity`.

At ss and ff no noise run is made. The three noise tables are written as zero noise (with a comment in the file), and the bench withholds the model's `rj_estimate_ps`, which would then be the filter resistor's share alone. The impulse sensitivity and the tail current runs start from one set of corrected conditions, because both use the same band and voltage.

Note that the held-tank noise runs leave the varactor gates at their DC bias, so the varactor's contribution is taken at its mean state. The kit's nfet_g5v0d10v5 is not used in any noisy path here, and every noise run uses the default sparse solver.

## Results

Every figure below is from the schematic (estimated wire loads, nothing extracted), through `signoff sim signoff/mica_lock.toml model`, with the bench as described here, on the detector with its clear at close and resized reset and the pump with the dummy node's follower and output stage and 12 µm up cascodes. The tt figures are from a run of commit 1726524. The ss and ff figures are from one run of commit f015d54, marked "with local changes" because doc/design_review.rst, a document, was not yet committed. The two commits differ only in bench/spe.py and the pump note, so the netlists and this bench are the same in both. Bandwidth, phase margin, lock time, slip lock time and jitter come from the model on that corner's parameter file, and these files are the corner sets now in `tests/cases/`.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| R, C1, C2 (kΩ, pF, pF) | 15.00, 20.00, 0.760 | 17.81, 22.44, 0.855 | 12.64, 17.69, 0.671 |
| reset width, block window, latency (ps) | 272, 108, 58 | 359, 148, 79 | 216, 86, 44 |
| lock window (ps) | 113 | 159 | 98 |
| preset tau (µs), switch (kΩ) | 0.78, 0.87 | 1.04, 1.22 | 0.58, 0.60 |
| divider delay (ps) | 679 | 898 | 516 |
| Kvco band 1, band 13, 0.55 to 1.25 V (MHz/V) | 108.6, 74.7 | 109.5, 74.6 | 105.6, 75.4 |
| band, trim at 3.90 / 4.00 / 4.10 GHz | 9, 5 / 6, 4 / 4, 3 | 5, 4 / 3, 3 / 1, 2 | 13, 6 / 10, 5 / 7, 4 |
| lock voltage (V) | 1.061 / 0.812 / 0.955 | 0.886 / 0.891 / 0.835 | 1.092 / 1.075 / 0.939 |
| pump_gain_ratio | 1.139 / 1.143 / 1.155 | 1.162 / 1.167 / 1.166 | 1.122 / 1.132 / 1.122 |
| bandwidth_mhz (2.5 to 3.5) | 2.880 / 2.994 / 2.979 | 2.952 / 2.984 / 2.991 | 2.852 / 2.920 / 2.961 |
| phase_margin_deg (at least 55) | 60.87 / 60.93 / 60.93 | 61.73 / 61.69 / 61.68 | 58.98 / 59.17 / 59.28 |
| lock_time_us from 0 V, from VDD (at most 2) | 1.200, 1.040 | 1.788, 1.664 | 1.232, 1.080 |
| slip_lock_time_us | 1.176 | 1.615 | 1.296 |
| pump_step_change_fc | 0.023 | 0.003 | 0.039 |
| rj_estimate_ps (at most 1.5, tt only) | 0.712 | withheld | withheld |

Every bandwidth lies in 2.85 to 2.99 MHz, inside the architecture's 2.7 to 3.3 MHz, with the phase margin between 59.0 and 61.7°. The trim table holds g·Icp·Kvco with g = 1.15, so the pump's slope of 1.12 to 1.17 times Icp no longer makes the loop run hot, as it did while the table centred Icp·Kvco alone (DR-9 of the design review). The lock time meets its limit of 2 µs at every corner and misses the 1 µs stretch at every corner (1.200, 1.788 and 1.232 µs from 0 V). The model on the committed sets (commit 4060967, hand run) prints the same figures as these runs, and `build/bin/logic_bench` passes all 12 cases on them (0 failures, hand run on commit 4060967).

At tt the jitter estimate is 0.71 ps, of which the pump gives 0.58 ps, the tail current 0.40 ps, the oscillator's own noise 0.085 ps and the filter resistor 0.052 ps (summed in power). The tail current carries 0.18 nA/√Hz at 1 MHz, 30 µA taken from the tail moves the frequency by 1.78 MHz (59 MHz/mA), and the oscillator alone gives -116.6 dBc/Hz at 1 MHz. The pump's cycle-averaged noise into vctrl is 9.55 pA/√Hz at 1 MHz.

Before these, the corner sets came from runs with the trim table on the loop gain and the pump before its repair (commits 80ceb6f at tt and ff and bb4e38b at ss, same bench), which gave 2.915 to 3.074 MHz, phase margins of at least 59.31°, lock times up to 1.232, 1.768 and 1.224 µs at tt, ss and ff, and 0.711 ps at tt. The first runs of this bench, on the netlists of commit 179fed8 and with a trim table that centred Icp·Kvco alone, gave 3.27 to 3.60 MHz and missed the 3.5 MHz limit at 4.10 GHz at every corner. The sets of commit fa68b03 that followed them, on the same netlists, gave 3.26 to 3.60 MHz.

The planted filter fault (`tests/faults/filter_resistor_1k5.patch`, R of 1.5 kΩ), run the same way at tt from a patched copy of the tree with the commit 179fed8 netlists, gives phase_margin_deg of 13.44 to 13.77, bandwidth_mhz of 1.70 to 1.74 and no lock within 8 µs, so it fails phase_margin as it must. It has not been rerun on the repaired blocks.

## Cost

Worker threads come from `MODEL_BENCH_WORKERS` (8 by default, bounded by the machine's slots in `bench/machine.py`), and every run here used two. The pump's DC table runs as four decks side by side, and the noise runs go beside the pump curves. The bench prints the CPU minutes of each part in its last note. The figures below compare the bench before and after its cost was cut, both at tt from copies of commit 07fa541 (schematic), so that the netlists are the same in both.

| Part (CPU-min) | before | after |
|---|---|---|
| blocks and oscillator runs | 6.96 | 7.01 |
| calibration | 0.02 | 0.02 |
| pump curves and step check | 5.52 | 3.85 |
| noise | 2.01 | 2.47 |
| loop model | 0.10 | 0.10 |
| total of the parts | 14.60 | 13.44 |
| user and system time of `signoff sim` | 14.65 | 13.49 |
| wall time (min) | 8.9 | 8.5 |

| Figure | before | after |
|---|---|---|
| bandwidth_mhz at 3.90 / 4.00 / 4.10 GHz | 3.7930 / 3.7552 / 3.7795 | 3.7930 / 3.7552 / 3.7795 |
| phase_margin_deg | 60.611 / 60.644 / 60.623 | 60.611 / 60.644 / 60.623 |
| lock_time_us from 0 V, from VDD | 1.380, 1.068 | 1.380, 1.064 |
| rj_estimate_ps | 2.4309 | 2.4309 |
| pump_step_change_fc | 0.0347 | 0.0347 |

The pump curves cost 30 % less, from nine points instead of thirteen and the step check in the curve's deck (323 to 227 CPU-s of charge decks). Calibration gave the same band, trim and lock voltage from `pump_dc` alone. The noise part ran two decks fewer, and its rise is the load of other simulations on the shared machine (the 55 ns `isf_quiet` run took 42 s in the first run and 56 s in the second). CPU figures from this machine therefore carry about 20 % of noise. At ss and ff the noise part now runs nothing.

The whole bench is 8 % cheaper at tt, which is short of the third we aimed for. The rest is spent in runs whose count or length the figures need:

- the pump DC sweep (119 s), whose every point needs gmin stepping. Raising `itl2` to 2000 in a hand run (without sign-off's ngspice init file) made it take 605 s, with gmin stepping still in place. The bench now reads only the sweep points that interpolation uses, 22 instead of 53 at tt, which took 129 CPU-s against 289 with the detector extracted (failure note "CI: over the 40 minute budget", section "The CPU total after the layout's review").
- the detector timing and lock detector decks of other benches, run as they stand (83 and 27 s).
- the settled oscillator run (about 45 s) and the 14 oscillator points (about 10 s each, of which the two probe runs take a fifth, see above).
- at tt, the two 55 ns impulse sensitivity runs (45 to 55 s each).

The runs of the results above cost the following, as the bench's last note gives them. The bench now reports the pump curves and the noise as one part.

| Part (CPU-min) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| blocks and oscillator runs | 6.59 | 6.30 | 6.86 |
| calibration | 0.02 | 0.01 | 0.02 |
| pump curves, step check and noise | 5.60 | 3.84 | 3.90 |
| loop model | 0.13 | 0.11 | 0.13 |
| total of the parts | 12.34 | 10.26 | 10.91 |
| wall time of the parts (s) | 635 | 356 | 419 |

Calibration picked three different trims at every corner, so three curves were measured at each.
