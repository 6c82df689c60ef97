# Oscillator

The oscillator is an NMOS-PMOS cross-coupled LC core (nfet 120 µm, pfet 200 µm, both L 0.15) on a tail of 32 nfet units mirrored from one diode unit, which takes 100 µA from the bias block. The coil is a pi model outside the cell. The tank carries a fixed MIM pair, the 4-bit MIM bank and two varactor slices.

## Tail gate filter

The bias block's noise reaches the tail 32 times over. The tail gate therefore sits behind about 1 MOhm of res_high_po (XRFILT) with two 30 µm MIM plates (3.6 pF) beside the 2.2 pF of tail gates, a pole near 27 kHz. The loop's crossover is near 2.4 MHz, so it sees only the tail units' own noise and the resistor's, both rolled off by the capacitance.

A 6 µs time constant would hold the tail off for far too long at start. An nfet switch (XMBYP) therefore shorts the resistor while en is low and for a short time after en rises, so the tail gate follows the diode node as before and XMOFF discharges it when en falls. The switch is timed inside the cell, with no new port. en charges 1 pF through about 500 kOhm (XRDLY, XCDLY), and an inverter with L 1 devices turns the switch off when that node crosses its threshold. XMDLYR empties the timer while en is low. `bench/vco_tail_timer.sp` checks the timing. It holds the tank at 0.55 VDD, steps en on, off and on again, and runs with `bench/run_deck.sh` and cells bias and vco. It gave these results on the schematic:

| Corner | Tail gate within 1 % after en | Bypass opens after en |
|---|---|---|
| tt_27C_1v80 | 78 ns | 264 ns |
| ss_125C_1v71 | 114 ns | 372 ns |
| ss, -40 °C, 1.71 V | 178 ns | 318 ns |
| ff_n40C_1v89 | 56 ns | 192 ns |

About 2.6 µs after the switch opens, the tail gate still differs from the diode node by 0.2 mV at tt and at ss, 125 °C, and by 1.6 mV at ss, -40 °C, where the gate had not quite settled. The difference decays through the filter. By hand calculation, the switch's channel charge moves the gate by less than 0.2 mV on 5.8 pF.

The oscillator benches that start from a settled state need nothing new. The tail gate is already one of the nodes that the probe runs correct against ibias, and the timer nodes sit at the rails.

## Tail noise and jitter

The tail current's noise is measured as in the model bench's `tail_noise` deck: bias block and oscillator at tt_27C_1v80, tail held at 0.381 V, core pair cut off, `.noise` of the current. We ran it by hand with signoff's start-up settings.

| Offset | 1.3 kOhm, 200 fF | 1 MOhm, 5.8 pF |
|---|---|---|
| 10 kHz | 8.46 nA/rtHz | 9.13 nA/rtHz |
| 100 kHz | 3.32 nA/rtHz | 1.66 nA/rtHz |
| 1 MHz | 1.51 nA/rtHz | 0.18 nA/rtHz |
| 10 MHz | 0.72 nA/rtHz | 0.054 nA/rtHz |

Before the filter, the run with each device's share printed gave the following at 1 MHz, mostly flicker:
- the bias block's XMN1, 1.02 nA/rtHz;
- the mirror diode, 0.63 nA/rtHz;
- XMP3, 0.53 nA/rtHz;
- the bias resistor, 0.35 nA/rtHz;
- XMP4, 0.31 nA/rtHz.

The 32 tail units together gave 0.11 nA/rtHz. The bias block itself is unchanged.

The model bench gives 0.698 ps at tt_27C_1v80 in the whole CI run of 46dfa61 (model on the schematic's block measurements), against 1.5 ps allowed. An earlier model bench run during this work stopped in the kicked run for the impulse sensitivity with "Timestep too small" (node xbias.enb), as did the same deck with the previous vco cell; the cause was not traced, and the model bench runs at tt since then (on fa68b03 and in the CI run) ran through. Before that run, the tt parameter file of the previous CI run with only its tail noise table replaced by the spectrum above gave 0.63 ps in the model (`build/bin/mica_model`), with these shares:
- tail current, 0.29 ps (2.37 ps before);
- pump, 0.54 ps;
- oscillator, 0.12 ps;
- filter resistor, 0.05 ps.

The frequency's sensitivity to the tail current (52 MHz/mA) belongs to the core and is unchanged. With a single 2 pF plate in place of the two, the same substitution gave 0.37 ps from the tail. Below the filter's pole the resistor's noise dominates the tail current (9 nA/rtHz at 10 kHz), but the loop removes it.

## Start-up loop gain

`bench/vco_startup.sp` takes the operating point on the macro's bias and finds the tank's net conductance where its susceptance crosses zero. Adding back the pairs' mean gm gives the tank loss, and the loop gain is the pairs' mean gm over that loss. The tail filter does not move the operating point. Run by hand with signoff's start-up settings at ss_125C_1v71, the gain is 2.16 in band 15 (3.40 GHz), 2.45 in band 8 and 2.94 in band 0. At ss, -40 °C, 1.71 V, band 15 gives 1.62. The architecture asks for 2.5 at ss, 125 °C.

At that operating point the tail sits at 0.17 V and carries 2.69 mA, and the pairs run at gm/ID 11.5 (nfet) and 7.7 (pfet). A core 1.7 times as wide reaches 2.56 to 2.66, but it drops the typical swing from 0.658 V to 0.628 to 0.635 V, below the 0.65 V that the architecture asks at typical. A wider tail unit gains only 7 %. We keep the core, and the row stays unmet. The three attempts and the analysis are in `doc/attempts/vco_start_gain.md`.

## Start from enable

`bench/bias_vco_start.sp` (bench vcostart) raises en_vco 4.096 µs after the bias enable, and again after both enables have been low for 100 ns. The bench judges only the first 154 ns of each START window. The filter capacitance adds 50 to 60 ns of slewing on the diode node at start, because 100 µA now charges 5.8 pF in place of 2.2 pF.

| Run | en rise | After the toggle | Swing | Before the filter |
|---|---|---|---|---|
| ss_125C_1v71 at -40 °C | 123.97 ns | 123.01 ns | 607 mV | 63.6 ns |
| ss_125C_1v71 at 125 °C | 99.06 ns | 98.54 ns | 534 mV | 50.2 ns |

Both runs are well within the 1024 ns of row vco_start_from_enable. The worst leaves 30 ns inside the bench's window. The two temperatures ran side by side and took 4.1 and 4.5 minutes of wall time. The bias block is unchanged, so biasstart was not rerun.

The deck's step pacer now runs at 30 GHz in place of 90 GHz, which gives about 50 steps an oscillator cycle in the START windows. At ss_125C_1v71, -40 °C the start moved from 123.97 to 124.44 ns and the final swing from 606 to 604 mV, and the run took 101 CPU-s against 251 (hand runs of the same deck with signoff's ngspice settings).

## Band table

### Testbench

The deck contains:
- vco with the coil (pi model) across outp and outn;
- div2_cml with its enable tied high like en_vco, then cml2cmos and div8_tspc, whose output drives a div4_tspc (the clk_count divider) and 10 fF for the detector's fb input and its route;
- outbuf into 50 fF;
- the bias block, with ibias_c2c left open as in the macro.

We bias from the bias block and not from the ideal 100 uA mirror of the older vco decks, so the tail current follows the corner through the constant-gm loop and its res_high_po resistor, as it does in the macro. vctrl and the band bits are sources. Every run uses method=trap with a 5 ps step limit, about 50 steps a cycle at 4 GHz.

### Initial conditions

One settled run is made at each corner: band 8, vctrl VDD/2, 120 ns from a 0.1 V kick. The bench fails unless its last two 10 ns windows agree within 20 ppm in frequency and 1 mV in the varactor-gate and tail averages. In the runs so far they agreed within 2.1 ppm and 0.02 mV. From a kick at tt_27C_1v80, band 8 at VDD/2 comes within 100 ppm of its final frequency after about 40 ns, within 10 ppm after about 75 ns and within 2 ppm after about 105 ns. After the first 15 ns the error decays with a time constant near 16 ns. In a run by hand of band 0 the averages of the varactor gates, the bank plates and the tank common mode moved with it, while the swing settled within a few ns.

The state is read at a peak of the coil current in the last 2 ns. There the coil's voltage equals its series loss times its current, so the operating point that `.ic` computes, with the coil shorted, carries the running coil current (the state at tt_27C_1v80 gives 3.763 ohm against the coil's 3.77 ohm). Every node except the sources, the bank's control nodes and the coil's inner node is interpolated to that instant, 98 nodes in all: tank, varactor gates, tail, tail gate, bank plates, bias nodes, divider and buffer nodes.

Each of the 32 runs then starts from that state:
1. Each bank plate takes the offset from its rest level that a plate in the same switch state had in the settled run.
2. Two probe runs of 2.5 ns measure the cycle average of each varactor gate, bank plate and the tail gate against the node it returns to, and move its initial condition by the difference.
3. The counted run settles for 10 ns and counts tank crossings over the next 10 ns. The swing is the smaller of the peak excursions above and below the tank common mode, on either side.

Step 2 is needed because a gate's value at the saved instant depends on the swing and on vctrl. Copied unchanged into band 0, the varactor slice on the mirror diode started about 20 mV below its bias (in a run by hand) and the frequency read 2100 to 2400 ppm high, decaying with about the same time constant (see the failure note on bands started from the settled state).

### Agreement with long runs

At tt_27C_1v80 we compared the bench's figure with a 150 ns run from a kick, counted over its last 10 ns (bench run with `VCO_BENCH_COMPARE=1`). We hold the bench to 500 ppm (2 MHz at 4 GHz). These runs predate the tail gate filter.

| Band | vctrl | Kick run, 140 to 150 ns | Bench run | Difference |
|---|---|---|---|---|
| 0 | 0.4 V | 4.23411 GHz | 4.23585 GHz | +412 ppm |
| 0 | 1.3 V | 4.33409 GHz | 4.33571 GHz | +374 ppm |
| 15 | 0.4 V | 3.64001 GHz | 3.63958 GHz | -118 ppm |
| 15 | 1.3 V | 3.70445 GHz | 3.70386 GHz | -158 ppm |

The swing agreed within 2 mV. The error grows with the band's distance from band 8, so adjacent bands share nearly all of it. Spread linearly over the bands, the four points move the least overlap by less than half a point and the cover ends by 2 MHz at most. Started from the corrected state, bands 0 and 15 still needed about 40 ns to come within 100 ppm of the kick run. From the copied state band 0 was still 250 to 370 ppm off after 40 ns. The bench trades that remainder for run time.

### Results

The table is from the cell with the tail gate filter, one corner a run with `VCO_BENCH_JOBS=1`.

| Corner | cover_low_ghz | cover_high_ghz | band_overlap_pct | Least overlap | swing_v | Divider delay | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 3.6384 | 4.3310 | 48.9 | bands 7 and 8 | 0.658 (band 15) | 677 to 680 ps | 7.4 min |
| ss_125C_1v71 | 3.4588 | 4.2062 | 43.9 | bands 7 and 8 | 0.467 (band 15) | 898 to 899 ps | 6.8 min |
| ff_n40C_1v89 | 3.7870 | 4.4308 | 52.0 | bands 0 and 1 | 0.824 (band 15) | 515 to 517 ps | 7.2 min |

Every band overlaps its neighbours, so each corner covers one contiguous range from band 15 at 0.4 V to band 0 at 1.3 V. The specification's rows (cover at most 3.90 and at least 4.10 GHz, overlap at least 30 %) and the slow-corner swing of at least 0.45 V are met at all three corners. The tightest margins are the slow corner's swing (17 mV) and its top end (106 MHz above 4.10 GHz), and the fast corner's bottom end (113 MHz below 3.90 GHz). The typical swing of 0.658 V meets the 0.65 V that the architecture asks of the oscillator at typical. The divider delay runs from a falling tank crossing to the div8_tspc output edge it causes.

![Frequency against band at vctrl 0.4 V and 1.3 V](plots/tuning.png)

`make tuning` runs the bench at the three corners and draws this plot with `bench/plot_tuning.py` (matplotlib in `build/venv`). It is not part of CI.

### Run time

With two simulations at a time the bench took 3.8 to 5.1 minutes of wall time a corner and 6.4 to 7.6 CPU-minutes in ngspice, within the 10 CPU-minutes budgeted for it. The spread comes from the load that other jobs put on the machine (three runs at tt_27C_1v80 took 6.4, 7.5 and 7.1 minutes and gave the same figures). The settled run takes about 45 s, and each of the 32 points takes two 2.5 ns probes and a 20 ns run. In CI the bench runs four simulations at once (`VCO_BENCH_JOBS`, default 4). With the tail gate filter and one simulation at a time, the three corners took 6.8 to 7.4 CPU-minutes and 6.8 to 8.0 minutes of wall time.
