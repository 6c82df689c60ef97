# Static charge of the detector and pump

In lock the loop rests at the phase error where the detector and pump put no net charge on vctrl in a reference cycle. We find that phase on transistors with vctrl held by a voltage source, so the filter does not move while a point is measured, and read the net charge per cycle in that source.

## Static run

`bench/pump.py` builds the run and `bench/spe.py` is the command bench around it. The deck holds:

- refbuf, fed through 200 ohm from a source with 40 ps edges, as in the macro
- fb from a copy of the output stage of div8_tspc, fed the same way, with 10 fF of route and 3 fF for each div4_tspc clock input
- pfd, with lockdet on up and dn
- cp at the trim that calibration chose in the first loop (6 at tt, 4 at ss, 7 at ff), enabled
- the real load of vctrl: lpf, vpreset with every select low, and a kit MIM of 442 fF for the varactor channel (its capacitance at the lock point at tt from the loop bench fit)
- a voltage source holding vctrl at 0.55, 0.9 or 1.25 V

The operating point is solved once for each vctrl, with the flip-flop output nodes of the pfd set to their cleared level, and every point starts from it with uic. The clock sources are changed with alter, so each group of points parses the deck once. A point runs two warm-up cycles and reads the third. Its charge is the integral of the holding source's current over one reference period that starts half a period before the edges, where both outputs are idle, so leakage on vctrl is included. The phase is t_fb - t_ref at the pfd pins at VDD/2 in the read cycle, positive when the feedback is late.

The offset is found by a secant on the fb source delay from -5 ps and +5 ps, which stops when the net charge is below 0.1 fC (about 0.6 ps). The offset is the zero of the line through the last two points, and the slope of that line is the pump gain in lock. Its ratio to the DC current comes from a separate operating point of two pumps at the same trim and vctrl, one with up held on and one with dn held on, read in their holding sources. The width of up less the width of dn at the pfd outputs is also measured at each point, which splits the gain between the detector and the pump.

| Figure | Meaning |
|---|---|
| static_phase_error_ps | largest magnitude of the three offsets |
| offset_0v55_ps, offset_0v90_ps, offset_1v25_ps | phase at zero net charge at each vctrl |
| pump_gain_ratio_0v55 (and 0v90, 1v25) | charge per ps of phase in lock over the mean of Iup and Idn |
| pump_gain_ratio | the ratio furthest from 1 |
| width_gain_0v55 (and 0v90, 1v25) | up width less dn width, per ps of phase |
| width_charge_ratio_0v55 (and 0v90, 1v25) | charge per ps of that width difference over the DC current |
| iup_0v55_ua, idn_0v55_ua (and 0v90, 1v25) | DC currents with one direction held on |

`spe.py --step-check` repeats the point at the offset with half the step limit, and `spe.py --curve` prints the charge curve below. Neither is used by sign-off.

## Charge curve

`pump.charge_curve(work, header, netlist, vdd, trim, vctrl)` returns the net charge per cycle at pin phases of -200 to +200 ps (19 points), the ratio of the slope through the points within 10 ps of zero to the DC current, and Iup and Idn. The model bench can call it at the trim and lock voltage that calibration picks, and the run takes about 2.5 CPU-minutes. At tt_27C_1v80, trim 6 and vctrl 0.9 V (final pump, run by hand with sign-off's models and settings) it gave:

| Phase (ps) | -200 | -100 | -50 | -20 | -10 | 0 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -30.31 | -17.77 | -10.45 | -5.31 | -3.52 | -1.60 | +0.20 | +2.05 | +6.99 | +13.09 | +24.01 |

The ratio near zero was 1.30 (Iup 144.5 uA, Idn 144.2 uA). Between -200 and +200 ps the slope is 0.136 fC/ps, 0.94 of the DC current, because long one-sided pulses lose charge through the dummy node.

## Time step

A step limit of 4 ps is used, with 1 ps as the print step. `spe.py --step-check` on the final pump at tt_27C_1v80, run by hand with the models and ngspice settings of sign-off:

| vctrl (V) | Phase (ps) | Charge at 4 ps (fC) | Charge at 2 ps (fC) |
|---|---|---|---|
| 0.55 | +2.76 | +0.010 | +0.011 |
| 0.9 | +8.77 | -0.000 | +0.031 |
| 1.25 | +14.55 | +0.003 | +0.064 |

The largest shift, 0.064 fC, is 0.35 ps of offset. On the pump before the repair (run by hand without sign-off's ngspice settings) the same check moved the charge by at most 0.03 fC at tt and 0.09 fC at ff_n40C_1v89.

The cycles converge within a few hundredths of a fC. At tt, vctrl 0.9 V and +5 ps, five successive cycles read 1.390, 1.374, 1.401, 1.409 and 1.409 fC before the repair below, so the third is read.

## Results

Schematic with estimated wire loads. The figures after the repair come from `signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0`, the figures before it from the same bench run by hand on the pump of the previous commit, with the same models and the same ngspice settings.

| Corner | Trim | Offset at 0.55 / 0.9 / 1.25 V (ps), before | after | Gain ratio at 0.55 / 0.9 / 1.25 V, before | after |
|---|---|---|---|---|---|
| tt_27C_1v80 | 6 | -22.6 / -1.2 / +11.2 | +2.8 / +8.8 / +14.6 | 1.17 / 1.27 / 1.32 | 1.16 / 1.25 / 1.35 |
| ss_125C_1v71 | 4 | -20.3 / +1.3 / +20.8 | +1.8 / +6.7 / +21.5 | 1.19 / 1.20 / 1.14 | 1.14 / 1.23 / 1.30 |
| ff_n40C_1v89 | 7 | -27.8 / -7.6 / +6.2 | +3.8 / +5.1 / +12.1 | 0.92 / 1.28 / 1.20 | 1.31 / 1.26 / 1.49 |

After the repair, static_phase_error_ps is 14.6 ps at tt, 21.5 ps at ss and 12.1 ps at ff, against the specification's limit of 50 ps. A run takes 1.3 to 1.6 CPU-minutes. The split of the gain after the repair:

| Corner | Width gain at 0.55 / 0.9 / 1.25 V | Charge per ps of width over DC current |
|---|---|---|
| tt_27C_1v80 | 1.14 / 1.14 / 1.14 | 1.02 / 1.10 / 1.18 |
| ss_125C_1v71 | 1.10 / 1.10 / 1.09 | 1.04 / 1.12 / 1.19 |
| ff_n40C_1v89 | 1.18 / 1.18 / 1.17 | 1.10 / 1.07 / 1.28 |

The offset moved with vctrl because the two switch pairs of the pump defined their charge windows in different ways (see the failure note on the pump's switch gap). With both pairs breaking before they make, the offset stays within 15 ps at tt and ff. At ss_125C_1v71 and vctrl 1.25 V it is still 23 ps. Part of that is the DC mismatch there (Iup 1.2 % below Idn, about 4 ps over the 380 ps reset overlap), and the rest is an up efficiency that falls with vctrl, which we have not traced.

The gain ratio is not yet within 0.95 to 1.05. The detector makes the up width less the dn width move 1.09 to 1.18 ps per ps of phase. At tt, vctrl 0.9 V, the clk nodes of the two flip-flops already part by 1.04 ps per ps, because each input's blocking gate passes its edge about 1 ps faster or slower when the other input switches within 50 ps of it. The output stages add 0.04 (the earlier output rises faster when the later one follows closely), and the falling edges add 0.05. lockdet accounts for about 0.02 of the total. The pump then delivers 1.02 to 1.28 times the DC current per ps of width difference, more at the higher vctrl. Neither part is repaired yet, and the model must take the measured slope from `charge_curve` meanwhile.

## Mismatch

`signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 16` on the final pump gave static_phase_error_ps from 4.6 to 85.9 ps, with two of the 16 samples above the limit of 50 ps (sigma 22 ps). The offsets at the three vctrl had a sigma of 20 to 27 ps. Iup and Idn had a sigma of 3.4 and 4.0 uA at trim 6, which over the 275 ps reset overlap accounts for about 8 ps, so most of the spread comes from the timing of the two detector halves and of the four switch buffers. The run took 25 CPU-minutes. Before the down mirror got five units, Idn had a sigma of 6.7 uA and two samples were also above 50 ps (worst 92 ps).
