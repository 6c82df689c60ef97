# Oscillator band table

The vco testbench (`bench/vco.py`) runs the LC oscillator on transistors with its coil and its real loads, and measures each of the 16 bands at vctrl 0.4 V and 1.3 V. Every figure here is from `signoff sim signoff/mica_lock.toml vco --corner CORNER`, on the schematic with estimated wire loads. Nothing is drawn or extracted yet.

## Testbench

The deck contains:
- vco with the coil (pi model) across outp and outn;
- div2_cml with its enable tied high like en_vco, then cml2cmos and div8_tspc, whose output drives a div4_tspc (the clk_count divider) and 10 fF for the detector's fb input and its route;
- outbuf into 50 fF;
- the bias block, with ibias_c2c left open as in the macro.

We bias from the bias block and not from the ideal 100 uA mirror of the older vco decks, so the tail current follows the corner through the constant-gm loop and its res_high_po resistor, as it does in the macro. vctrl and the band bits are sources. Every run uses method=trap with a 5 ps step limit, about 50 steps a cycle at 4 GHz.

## Initial conditions

One settled run is made at each corner: band 8, vctrl VDD/2, 120 ns from a 0.1 V kick. The bench fails unless its last two 10 ns windows agree within 20 ppm in frequency and 1 mV in the varactor-gate and tail averages. In the runs so far they agreed within 2.1 ppm and 0.02 mV. From a kick at tt_27C_1v80, band 8 at VDD/2 comes within 100 ppm of its final frequency after about 40 ns, within 10 ppm after about 75 ns and within 2 ppm after about 105 ns. After the first 15 ns the error decays with a time constant near 16 ns. In a run by hand of band 0 the averages of the varactor gates, the bank plates and the tank common mode moved with it, while the swing settled within a few ns.

The state is read at a peak of the coil current in the last 2 ns. There the coil's voltage equals its series loss times its current, so the operating point that `.ic` computes, with the coil shorted, carries the running coil current (the state at tt_27C_1v80 gives 3.763 ohm against the coil's 3.77 ohm). Every node except the sources, the bank's control nodes and the coil's inner node is interpolated to that instant, 98 nodes in all: tank, varactor gates, tail, tail gate, bank plates, bias nodes, divider and buffer nodes.

Each of the 32 runs then starts from that state:
1. Each bank plate takes the offset from its rest level that a plate in the same switch state had in the settled run.
2. Two probe runs of 2.5 ns measure the cycle average of each varactor gate, bank plate and the tail gate against the node it returns to, and move its initial condition by the difference.
3. The counted run settles for 10 ns and counts tank crossings over the next 10 ns. The swing is the smaller of the peak excursions above and below the tank common mode, on either side.

Step 2 is needed because a gate's value at the saved instant depends on the swing and on vctrl. Copied unchanged into band 0, the varactor slice on the mirror diode started about 20 mV below its bias (in a run by hand) and the frequency read 2100 to 2400 ppm high, decaying with about the same time constant (see the failure note on bands started from the settled state).

## Agreement with long runs

At tt_27C_1v80 we compared the bench's figure with a 150 ns run from a kick, counted over its last 10 ns (bench run with `VCO_BENCH_COMPARE=1`). We hold the bench to 500 ppm (2 MHz at 4 GHz).

| Band | vctrl | Kick run, 140 to 150 ns | Bench run | Difference |
|---|---|---|---|---|
| 0 | 0.4 V | 4.23411 GHz | 4.23585 GHz | +412 ppm |
| 0 | 1.3 V | 4.33409 GHz | 4.33571 GHz | +374 ppm |
| 15 | 0.4 V | 3.64001 GHz | 3.63958 GHz | -118 ppm |
| 15 | 1.3 V | 3.70445 GHz | 3.70386 GHz | -158 ppm |

The swing agreed within 2 mV. The error grows with the band's distance from band 8, so adjacent bands share nearly all of it. Spread linearly over the bands, the four points move the least overlap by less than half a point and the cover ends by 2 MHz at most. Started from the corrected state, bands 0 and 15 still needed about 40 ns to come within 100 ppm of the kick run. From the copied state band 0 was still 250 to 370 ppm off after 40 ns. The bench trades that remainder for run time.

## Results

| Corner | cover_low_ghz | cover_high_ghz | band_overlap_pct | Least overlap | swing_v | Divider delay | ngspice CPU |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 3.6396 | 4.3357 | 48.8 | bands 7 and 8 | 0.655 (band 15) | 677 to 680 ps | 6.4 to 7.5 min |
| ss_125C_1v71 | 3.4575 | 4.2086 | 43.9 | bands 7 and 8 | 0.464 (band 15) | 898 to 899 ps | 7.1 min |
| ff_n40C_1v89 | 3.7903 | 4.4372 | 52.5 | bands 6 and 7 | 0.826 (band 15) | 516 to 517 ps | 7.6 min |

Every band overlaps its neighbours, so each corner covers one contiguous range from band 15 at 0.4 V to band 0 at 1.3 V. The specification's rows (cover at most 3.90 and at least 4.10 GHz, overlap at least 30 %) and the slow-corner swing of at least 0.45 V are met at all three corners. The tightest margins are the slow corner's swing (14 mV) and its top end (108 MHz above 4.10 GHz), and the fast corner's bottom end (110 MHz below 3.90 GHz). The typical swing of 0.655 V meets the 0.65 V that the architecture asks of the oscillator at typical. The divider delay runs from a falling tank crossing to the div8_tspc output edge it causes.

![Frequency against band at vctrl 0.4 V and 1.3 V](plots/tuning.png)

`make tuning` runs the bench at the three corners and draws this plot with `bench/plot_tuning.py` (matplotlib in `build/venv`). It is not part of CI.

## Run time

With two simulations at a time the bench took 3.8 to 5.1 minutes of wall time a corner and 6.4 to 7.6 CPU-minutes in ngspice, within the 10 CPU-minutes budgeted for it. The spread comes from the load that other jobs put on the machine (three runs at tt_27C_1v80 took 6.4, 7.5 and 7.1 minutes and gave the same figures). The settled run takes about 45 s, and each of the 32 points takes two 2.5 ns probes and a 20 ns run. In CI the bench runs four simulations at once (`VCO_BENCH_JOBS`, default 4).
