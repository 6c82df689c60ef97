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

The ratio near zero was 1.30 (Iup 144.5 uA, Idn 144.2 uA). This curve is from the detector before its near-lock repair and has not been rerun. Between -200 and +200 ps the slope is 0.136 fC/ps, 0.94 of the DC current, because long one-sided pulses lose charge through the dummy node.

## Time step

A step limit of 4 ps is used, with 1 ps as the print step. `spe.py --step-check` on the final pump at tt_27C_1v80, run by hand with the models and ngspice settings of sign-off:

| vctrl (V) | Phase (ps) | Charge at 4 ps (fC) | Charge at 2 ps (fC) |
|---|---|---|---|
| 0.55 | +2.76 | +0.010 | +0.011 |
| 0.9 | +8.77 | -0.000 | +0.031 |
| 1.25 | +14.55 | +0.003 | +0.064 |

The largest shift, 0.064 fC, is 0.35 ps of offset. The check ran on the detector before its near-lock repair and has not been repeated. On the pump before the repair (run by hand without sign-off's ngspice settings) the same check moved the charge by at most 0.03 fC at tt and 0.09 fC at ff_n40C_1v89.

The cycles converge within a few hundredths of a fC. At tt, vctrl 0.9 V and +5 ps, five successive cycles read 1.390, 1.374, 1.401, 1.409 and 1.409 fC before the repair below, so the third is read.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0`. The first figures are from the switch-pair repair (see the failure note on the pump's switch gap), the second from the detector with its own output inverter (see the detector note). The pump did not change between them.

| Corner | Trim | Offset at 0.55 / 0.9 / 1.25 V (ps), switch repair | detector repair |
|---|---|---|---|
| tt_27C_1v80 | 6 | +2.8 / +8.8 / +14.6 | +2.7 / +8.5 / +14.8 |
| ss_125C_1v71 | 4 | +1.8 / +6.7 / +21.5 | +1.5 / +3.1 / +17.7 |
| ff_n40C_1v89 | 7 | +3.8 / +5.1 / +12.1 | +5.0 / +8.4 / +16.6 |

static_phase_error_ps is now 14.8 ps at tt, 17.7 ps at ss and 16.6 ps at ff, against the specification's limit of 50 ps. The architecture's aim of 15 ps is still missed at vctrl 1.25 V at ss and ff. At ss part of it is the DC mismatch there (Iup 1.0 % below Idn, about 4 ps over the 387 ps reset overlap). A run takes 1.1 to 1.4 CPU-minutes.

| Corner | Gain ratio at 0.55 / 0.9 / 1.25 V | Width gain | Charge per ps of width over DC current |
|---|---|---|---|
| tt_27C_1v80 | 1.058 / 1.132 / 1.220 | 1.036 / 1.039 / 1.034 | 1.021 / 1.090 / 1.179 |
| ss_125C_1v71 | 1.046 / 1.159 / 1.145 | 1.020 / 1.019 / 1.025 | 1.026 / 1.137 / 1.118 |
| ff_n40C_1v89 | 1.069 / 1.178 / 1.185 | 1.065 / 1.062 / 1.041 | 1.004 / 1.109 / 1.139 |

Before the detector repair the gain ratio was 1.14 to 1.49. The detector's part is now within 1.05 except at ff (up to 1.065), and the ratio is set mostly by the pump, which delivers up to 1.18 times its DC current per ps of width difference at the higher vctrl. The model must still take the measured slope from `charge_curve`.

## Pump gain near lock

We drove the pump alone with ideal pulses (50 ps edges, up and dn starting together and both ending 300 ps later, into the spe load with vctrl held) and moved one edge by 10 ps at a time. At tt (hand runs with sign-off's models and settings, schematic), the charge moved per ps of edge shift by:

| vctrl | Up start | Dn start | Common end |
|---|---|---|---|
| 0.55 V | 1.14 Iup | 0.93 Idn | +12 uA |
| 1.25 V | 1.21 Iup | 1.19 Idn | +2 uA |
| 1.25 V, dummy node held at vctrl by an ideal follower | 1.03 Iup | 1.01 Idn | +3 uA |
| 1.25 V, dummy capacitor 0.65 pF | 1.03 Iup | 1.01 Idn | +2 uA |
| 0.55 V, a dummy node for each direction (trial) | 1.11 Iup | 0.98 Idn | +17 uA |
| 1.25 V, a dummy node for each direction (trial) | 1.01 Iup | 1.00 Idn | +0 uA |

Both pairs turn their dummy switch off first, and its channel charge moved the shared dummy node by 15 to 22 mV at 0.16 pF (tt, 1.25 V). The source node of the pair that is still on the dummy side follows that step, and carries it into vctrl when its own vctrl switch closes. The step seen by each side therefore depends on which edge came first, which raises the charge per ps of phase. A larger dummy capacitor removes it, but at 0.65 pF the follower falls below the architecture's 50 MHz (see the attempts note on the pump gain ratio). A separate dummy node for each direction also removes it, but each node must then carry its own pair's idle current, which costs about Icp of supply current and a replica of the opposite sources (attempt 4 in the same note, not adopted). At 0.55 V a second part remains with the ideal follower (1.09 Iup and +12 uA at the common end): sup has not finished draining the charge gathered in the break-before-make gap when the window ends, because the up switch works with its body effect there.

## Mismatch

`signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 16` after the detector repair gave static_phase_error_ps from 2.9 to 86.0 ps (sigma 22.1 ps), with three of the 16 samples above the limit of 50 ps (55.5, 59.2 and 86.0 ps) and a fourth at 49.7 ps. The row static_phase_error_mismatch is therefore still missed. The offsets at the three vctrl had a sigma of 23.5 to 30.5 ps. The run took 25.7 CPU-minutes.

The spread does not come from the DC currents. Iup and Idn had a sigma of 3.4 and 4.0 uA at trim 6, which over the 287 ps reset overlap accounts for about 8 ps, and the worst sample (86 ps at 1.25 V) has Iup 2 to 3 % above Idn while it rests with fb late, so its net charge at zero phase is on the down side. The width gain stayed within 0.97 to 1.05 in every sample (sigma 0.01), but the pump's charge per ps of width over DC current ranged from 0.73 to 1.28 (sigma 0.09 to 0.13). The mismatch therefore acts mostly through the pump's edges: the four switch buffers and the switches with their charge on sup, sdn and the dummy node. No device was resized for it yet.

Before the detector repair the same run gave 4.6 to 85.9 ps with two samples above 50 ps (sigma 22 ps), and before the down mirror got five units, Idn had a sigma of 6.7 uA and two samples were also above 50 ps (worst 92 ps).
