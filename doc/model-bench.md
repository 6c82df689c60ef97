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
| `pump_dc` | Iup and Idn of each trim from 0.3 to 1.5 V in 0.2 V steps, interpolated at the lock voltage for the trims in use and at VDD/2 for the others | `pump_dc` |
| `pump_leakage` | enabled idle pump, at the 4.00 GHz trim and lock voltage | `pump_dc` |
| `div_delay` | tank crossing to fb, in the oscillator run nearest 4.00 GHz | oscillator bench functions |
| `pump_charge` | net charge per cycle at 13 phase errors from about -215 to +215 ps at the detector pins, at each trim and lock voltage that calibration picks | pump bench circuit, `charge_t*` |
| `vco_freq` | DR-10 construction below | `tank_bank` and oscillator runs |
| `sampling_delay` | half a reference period (2 ns) | none |

The charge runs use the pump bench's circuit (detector with refbuf and the divider's output stage, pump, filter, presets, vctrl held) and its start state, read one cycle after two warm-up cycles, and stop half a nanosecond after the read cycle. The net charge is a static measurement, so the bench reruns two points of the 4.00 GHz curve with half the time step and prints the larger change as `pump_step_change_fc`.

## Oscillator table

The oscillator runs start from the oscillator bench's settled state (120 ns from a kick at band 8 and VDD/2, within 20 ppm over its last 10 ns) and count over 10 ns. Bands 1 and 13 are run at 0, 0.4, 0.55, 0.9, 1.25, 1.3 V and VDD. The tank's differential capacitance is measured for every band code by an AC run at 4 GHz (`tank_bank`), and the bank step of band b is its difference from band 0. At each control voltage the two transient points then give the effective inductance and the fixed plus varactor capacitance from

1/(2π f)² = L (C0(v) + Cbank(b)),

and every band's frequency follows from the same equation. The large-signal averaging of the varactor is thus in the table, and only the bank step is small-signal. The points at 0 V and VDD keep the model's gain right when the loop slews in from either rail after the preset is released. The bench prints each transient point (`f_band1_v900_ghz` and the like) and the Kvco of both bands over 0.55 to 1.25 V (`kvco_band1_mhz_per_v`, `kvco_band13_mhz_per_v`).

## Order of runs

1. Block measurements and oscillator runs, in parallel.
2. `mica_model --calibrate`, which gives the band, trim and lock voltage that the Verilated logic picks at 3.90, 4.00 and 4.10 GHz. The model keeps the pump running for 100 ns after close while it reads the gain registers, so this file gives each trim the straight DC charge line, the model's own rule outside a measured curve. It enters none of the printed calibration figures.
3. The pump curve at each picked trim and its lock voltage (DR-11). A trim picked for two targets is measured once, at the mean of their lock voltages (trim 5 at ss, 0.886 and 0.825 V; trim 7 at ff, 1.023 and 0.889 V).
4. Noise inputs (below).
5. `mica_model` on the full file. Its figures and notes are passed through unchanged.

The bench exits non-zero when any simulation, measurement or model run fails. The parameter files stay in the run folder as `model_calibrate.par` and `model.par`.

## Noise inputs

The jitter row applies at the typical corner, so the oscillator and tail noise are measured there alone.

- Pump: `.noise` of the pump at the 4.00 GHz trim and lock voltage, with vctrl held and its current read through a noiseless current-controlled probe, once idle and once with both sources on. The two spectra are averaged over the cycle with the reset width as the share of both-on time.
- Oscillator: 24 differential charge kicks of 10 fC, eight cycles apart and spread over one cycle, in one transient against the same run without kicks, give the phase shift per unit charge. `.noise` with the tank held at 16 points of the cycle gives the differential noise current there, and the coil's loss noise comes from the coil alone. The phase noise is the cycle average of sensitivity squared times the white noise, plus the flicker excess weighted by the mean sensitivity, over (2π f)².
- Tail: `.noise` of the tail current with the tail node held at its running average and the core pair cut off, and the frequency change for 30 µA drawn from the tail node, as `vco_bias_sensitivity`.

The pump noise is measured at every corner. At ss and ff the oscillator and tail tables are written as zero noise (with a comment in the file), and the bench withholds the model's `rj_estimate_ps`, which would otherwise be a partial estimate.

Note that the held-tank noise runs leave the varactor gates at their DC bias, so the varactor's contribution is taken at its mean state. The kit's nfet_g5v0d10v5 is not used in any noisy path here, and every noise run uses the default sparse solver.

## Results

Every figure below is from the schematic (estimated wire loads, nothing extracted), through `signoff sim signoff/mica_lock.toml model --corner CORNER` with two worker threads, one corner at a time. Bandwidth, phase margin, lock time and jitter come from the model on that corner's parameter file. All three runs used the pump with its break-before-make switch buffers and five-unit down mirror.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| R, C1, C2 (kΩ, pF, pF) | 15.00, 20.00, 0.760 | 17.81, 22.44, 0.855 | 12.64, 17.69, 0.671 |
| reset width, block window, latency (ps) | 276, 154, 59 | 382, 201, 81 | 213, 125, 45 |
| lock window (ps) | 110 | 158 | 97 |
| preset tau (µs), switch (kΩ) | 0.78, 0.87 | 1.04, 1.22 | 0.58, 0.60 |
| divider delay (ps) | 679 | 898 | 516 |
| Kvco band 1, band 13, 0.55 to 1.25 V (MHz/V) | 109.0, 75.2 | 109.9, 74.9 | 107.4, 76.4 |
| band, trim at 3.90 / 4.00 / 4.10 GHz | 9, 8 / 6, 6 / 4, 5 | 5, 6 / 3, 5 / 1, 5 | 13, 9 / 10, 7 / 7, 7 |
| lock voltage (V) | 1.038 / 0.786 / 0.926 | 0.885 / 0.886 / 0.825 | 1.040 / 1.023 / 0.889 |
| pump_gain_ratio | 1.261 / 1.268 / 1.276 | 1.223 / 1.225 / 1.225 | 1.341 / 1.337 / 1.337 |
| bandwidth_mhz (2.5 to 3.5) | 3.793 / 3.755 / 3.780 | 3.520 / 3.575 / 3.844 | 3.983 / 3.868 / 4.312 |
| phase_margin_deg (at least 55) | 60.61 / 60.64 / 60.62 | 60.81 / 60.70 / 60.14 | 60.40 / 60.36 / 60.43 |
| lock_time_us from 0 V, from VDD (at most 2) | 1.380, 1.068 | 1.876, 1.684 | 1.188, 0.944 |
| pump_step_change_fc | 0.035 | 0.005 | 0.080 |
| rj_estimate_ps (at most 1.5, tt only) | 2.431 | withheld | withheld |

The bandwidth misses its upper limit at every corner (3.52 to 4.31 MHz), with the phase margin near 60° everywhere. The pump's slope near lock is 1.22 to 1.34 times Icp, and the trim centres Icp·Kvco, so the loop runs 22 to 34 % hot. This is DR-9 of the design review, still open in the pump.

At tt the jitter estimate is 2.43 ps, of which the tail current gives 2.37 ps, the pump 0.54 ps, the oscillator's own noise 0.12 ps and the filter resistor 0.05 ps (summed in power). The tail current carries 1.5 nA/√Hz at 1 MHz and 0.11 nA/√Hz at 100 MHz, and 30 µA taken from the tail moves the frequency by 1.56 MHz (52 MHz/mA). The oscillator alone gives -111.7 dBc/Hz at 1 MHz. The bias current reaches the tail through the 32:1 mirror, but we have not split the tail noise between the bias block, the mirror diode and the tail devices, so the cure (a lower corner on the tail gate filter, or a quieter bias) is not chosen yet.

## Cost

Worker threads come from `MODEL_BENCH_WORKERS` (4 by default). The bench prints the CPU minutes of each part in its last note.

| Part | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| blocks and oscillator runs | 7.36 | 7.94 | 9.18 |
| calibration | 0.02 | 0.02 | 0.02 |
| pump curves and step check | 6.40 | 4.45 | 4.24 |
| noise | 2.02 | 0.03 | 0.03 |
| loop model | 0.10 | 0.12 | 0.10 |
| total (CPU-min) | 15.9 | 12.6 | 13.6 |
| wall time, two threads (min) | 10 | 10 | 8 |

The largest decks are the pump curves (about 110 s each), the pump DC sweep (130 to 200 s, every point needs gmin stepping), the detector timing deck (90 s) and the 15 oscillator runs (about 3 CPU-min together). The bench is above the 10 CPU-min a corner that we aimed for.
