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

## Pump

During a pulse the pump runs on its DC currents: Iup while only up is high, -Idn while only dn is high and Iup - Idn during reset. When the cycle ends, the filter is advanced again from the start of the pulse with the measured net charge Q(φ) of the cycle spread evenly over the pulse, if φ lies inside the measured curve. Outside the curve the DC charge stands, which is Iup (φ + Treset) - Idn Treset for up first and the mirror for dn first. A trim with no curve in the file is outside it at every φ, so calibration runs on `pump_dc` alone. The oscillator phase inside the pulse is not integrated again. With the pump's currents and C2 of 1.19 pF this moves a feedback edge by well under 0.1 ps. The idle leakage `pump_leakage` flows at all times while the pump is enabled.

The pump gain of the loop is the slope of Q(φ) over ±10 ps around the rest point, where Q cancels the leakage over one reference period. `pump_gain_ratio` is that slope over Icp = (Iup + Idn) / 2 of the trim in use.

## Lock detector and enables

lk is 1 after a detector cycle whose phase error is inside `lock_window`, and 0 otherwise. While the pump is disabled the detector is not run and lk is 0. The pump runs only with en_cp high, and the detector starts from its cleared state when en_cp rises. The logic's clock is the reference divided by 4, so clk_logic toggles on every second reference edge.

## Linearised loop

The bandwidth and phase margin come from the open-loop gain, with the output phase as the loop variable:

G(s) = Kpd Z(s) 2π Kvco / (N s) exp(-s T), with Kpd = slope / 2π, so that

G(s) = slope Kvco / (N (C1 + C2)) (1 + s R C1) / (s² (1 + s R Cs)) exp(-s T)

Here slope is the pump slope near lock in A (charge per second of phase error), Kvco the band's gain at the lock voltage (secant over ±50 mV), N = 16 and T the 2 ns detector-to-pump sampling delay. T is evaluated exactly as exp(-jωT) in the frequency response, not in a Padé form. The phase margin is 180° + arg G at |G| = 1. The bandwidth is the first frequency at which |G / (1 + G)| falls to 1/√2.

Each of the three figures (3.90, 4.00 and 4.10 GHz) uses the band and trim that the Verilated logic picks at that reference frequency. The pump curve must therefore be measured at each picked trim, which `mica_model --calibrate` lists before the curves are made.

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

Lock time runs from band-search completion, the clk_logic edge of CLOSE on which en_cp rises. At that edge the model forces both filter nodes to 0 V or to VDD. The oscillator phase at close is whatever calibration leaves, and it moves the lock time by more than half a microsecond, so each start is run eight times with the phase moved by 2 oscillator cycles (an eighth of a reference period) from run to run, and the slowest run counts. Each run continues for 8 µs and records the phase error at every reference edge (nearest feedback edge, as in the loop bench). The settling time is the first edge after which every error stays within ±10 ps of the final error, which is the mean over the last 0.5 µs. The lock time is the later of the lock flag and the settling time, and both are printed beside it. A start with a run that never shows the flag or never settles prints 1e9.

## Plots

The two plots below come from the model, run on the parameter file that the model bench of commit 9c1db5f wrote at tt_27C_1v80 (copied to `tests/cases/model_tt.par`). Both are model estimates. `make model-plots` writes the tables with `mica_model --plots` and renders them with `doc/plot_model.py`, and the PNGs are committed together with that script. The table columns are listed in the model's README (section "Plot tables").

![Lock transient from vctrl 0 V at 4.00 GHz, model estimate, tt_27C_1v80](plots/lock_transient.png)

The lock transient is the run behind `lock_time_us` from 0 V, which is the slowest of the eight feedback phases (8 oscillator cycles added at close). In that run the lock flag comes at 1.232 µs, the error settles at 1.252 µs, and the final phase error is 8.0 ps. At this phase the feedback edge comes first after close, so the detector gives dn pulses of about 3 ns until the slow feedback drifts past the reference, and the pump holds vctrl at 0 V for the first 0.2 µs. While cycles slip, the phase error is measured to the nearest feedback edge and wraps at ±2 ns.

The pump cannot drive vctrl past a rail, because its output devices leave saturation there. The model splits a filter step where vctrl reaches 0 V or VDD, and from there holds vctrl at the rail while C1 discharges into it through R (with the preset on, the pump simply stops). Before this was added, vctrl fell to -1.45 V in this run and the lock from 0 V took 1.352 µs at tt_27C_1v80 on the same parameter file.

![Output phase noise by source at 4.00 GHz, model estimate, tt_27C_1v80](plots/phase_noise.png)

The phase noise is the estimate from the section "Jitter estimate", at the calibrated lock point (band 6, trim 6, vlock 0.812 V), as single-sideband L(f) = S(f) / 2. The pump dominates up to about 20 MHz. At 1 MHz the model gives the following values.

| Source | L(1 MHz) (dBc/Hz) |
|---|---|
| Pump | -105.1 |
| Bias | -108.5 |
| Oscillator | -122.8 |
| Filter resistor | -126.5 |
| Total | -103.4 |

Integrated from 10 kHz to 100 MHz, the same spectra give `rj_estimate_ps` = 0.698 ps in the full run of that parameter file (pump 0.595, bias 0.353, oscillator 0.081 and filter resistor 0.049 ps). A unit test checks that the table, integrated between its rows, gives each source's rms value within 2 %.

## Corner sets

The logic bench runs on the parameter files of model bench runs, one per corner, copied into tests/cases by `make corner-sets`. The model's figures on those files are the model bench's own and are listed in its note, with the run that made them. They replace the provisional sets that were built by hand from the first loop's runs.

The model leaves out the pump current's dependence on vctrl within a cycle (its DC currents are given per trim, at the lock voltage for the trims that calibration picks) and all noise in the event runs.
