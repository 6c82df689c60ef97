# Charge pump and its static charge

The pump steers a trimmed source and sink between vctrl and a dummy node that a follower holds at vctrl. Icp is 8 uA x (12 + trim), built from 8 uA units mirrored off a reference loop that holds VDD/3 across a res_high_po resistor of the filter resistor's type, so Icp x R tracks. en holds both vctrl switches off.

## Design

| Part | What it is |
|---|---|
| Units | 27 up units (pfet_01v8_lvt 16 x 0.5 um source, 8 x 1 um cascode) and 27 down units (nfet 4 x 0.5 um sink, 4 x 0.3 um cascode); a trim group is switched at its cascode gate |
| Reference | five up units into 15 kOhm at VDD/3, a lift diode that puts the unit drains mid-range, and a five-unit down mirror |
| Switches | a pfet pair (20 x 0.15 um) from sup and an nfet pair from sdn, each pair to vctrl and to the dummy node |
| Switch buffers | a NOR or NAND for en, then an inverter skewed so that each pair breaks before it makes |
| Dummy follower | two input pairs summed in a folded cascode, then a class-A output stage (nfet common source, eight unit sources as load), 0.48 pF Miller capacitance and 0.65 pF on the dummy node |

Between pulses both currents flow through the dummy node, so the follower carries Iup - Idn. The output stage makes its DC output impedance the folded cascode's 1/gm over the stage's gain. Without it the dummy node sat 2.6 mV per uA off vctrl, and each source node carried that offset into vctrl at every edge (see the failure note on the dummy node's idle mismatch). The 0.65 pF on the dummy node cuts the step that each dummy switch leaves there at its edge, which the other pair's source node picks up. The up cascodes are 8 um wide, because at 24 um their drains and gate overlaps made up most of the 360 fF on sup (about 95 fF on sdn), and every edge effect on sup scaled with it.

The follower's -3 dB bandwidth (small-signal hand runs as in bench/cp_pulse.sp, idle pump at trim 7, schematic) is:

| Corner | 0.4 V | 0.9 V | 1.3 V | Peaking |
|---|---|---|---|---|
| tt_27C_1v80 | 86 MHz | 172 MHz | 138 MHz | 0.20 dB |
| ss_125C_1v71 | 62 MHz | 106 MHz | 83 MHz | 0.43 dB |
| ff_n40C_1v89 | 131 MHz | 290 MHz | 238 MHz | 0.13 dB |

Its DC offset is under 0.4 mV at every corner.

The pump draws 0.477 mA at tt_27C_1v80 with trim 7 and 0.541 mA with trim 15, both idle at vctrl 0.9 V (0.379 and 0.431 mA at ss_125C_1v71, 0.600 and 0.680 mA at ff_n40C_1v89), against the architecture's 0.6 mA at typical. The output stage adds 64 uA. Disabled, it leaks 0.6 nA from vctrl at ss (operating points run by hand with sign-off's models and settings, schematic).

Each switch pair still breaks before it makes, so its source node floats for a few tens of ps at each edge and rises by about 0.1 V (sup at tt, vctrl 0.9 V: 1.080 V idle, 1.182 V at most, bench spe). A make-before-break trial with an earlier output-stage follower (four output units, 0.16 pF on the dummy node, the buffers' strong and weak devices exchanged, hand run at tt with sign-off's models and settings) gave offsets of -34.8, -9.3 and +3.5 ps at 0.55, 0.9 and 1.25 V against +7.0, +9.8 and +10.5 ps for the same pump breaking before making, because the overlap of a pfet pair depends on where its switches turn, and that moves by several hundred mV over vctrl. The gap was kept. The architecture's rule that no source node floats between the switches of a pair is therefore not met.

## Static error budget

In lock both pulses last the reset overlap T, and the static error is T times the difference of the two directions' effective currents over the slope g x Icp. bench spe prints both parts for each direction: the DC current with that direction held on, and its edge charge, the charge it delivers beyond its current times its own pulse width at the detector output. At tt_27C_1v80 a 1 % difference of Iup and Idn gives about 2.7 ps (T = 290 ps, g = 1.07), and 1 fC of edge-charge difference about 6.5 ps. The overlap is 1.6 times longer at ss on the drawn detector while g x Icp is about 0.75 of its typical value, so the same mismatch reads about twice the error there.

We split the error of the worst sample (sample 5 at tt, vctrl 0.9 V, +41.9 ps with the follower's output stage and the 24 um cascodes) by removing the mismatch from one group at a time (.param mismatch_factor=0 inside the group's subcircuit, hand runs with sign-off's models and settings, schematic). The nominal pump sat at +9.9 ps.

| Mismatch removed from | Offset (ps) | Share (ps) |
|---|---|---|
| nothing | +41.9 | |
| the detector | +31.1 | 10.7 |
| the dummy follower | +35.1 | 6.8 |
| the four switches | +35.2 | 6.6 |
| the source and mirror units | +34.6 | 7.3 |
| the switch buffers | +40.5 | 1.4 |
| the whole pump | +20.8 | 21.0 |

No group carries the error alone. Over the 16 samples at tt on the final pump, the up edge charge less the down edge charge at 0.9 V ran from -2.89 to +1.59 fC against -0.26 fC without mismatch, so the edge mismatch reached 2.6 fC a cycle, at the top of the 2.2 to 3.0 fC a cycle (under 1 fC an edge) that the budget allows. The follower's and the switches' parts act through the source nodes (the follower's input offset and the switches' on-resistance both shift sup and sdn between their dummy and vctrl levels), so the narrower up cascodes cut both. The same sample then read +29.3 ps at 0.9 V. The detector's share is not the pump's to remove.

## Static run

In lock the loop rests at the phase error where the detector and pump put no net charge on vctrl in a reference cycle. We find that phase on transistors with vctrl held by a voltage source, so the filter does not move while a point is measured, and read the net charge per cycle in that source.

`bench/pump.py` builds the run and `bench/spe.py` is the command bench around it. The deck holds:

- refbuf, fed through 200 ohm from a source with 40 ps edges, as in the macro
- fb from a copy of the output stage of div8_tspc, fed the same way, with 10 fF of route and 3 fF for each div4_tspc clock input
- pfd, with lockdet on up and dn
- cp at the trim that calibration chose in the first loop (6 at tt, 4 at ss, 7 at ff), enabled
- the real load of vctrl: lpf, vpreset with every select low, and a kit MIM of 442 fF for the varactor channel (its capacitance at the lock point at tt from the loop bench fit)
- a voltage source holding vctrl at 0.55, 0.9 or 1.25 V

The operating point is solved once for each vctrl, with the flip-flop output nodes of the pfd set to their cleared level, and every point starts from it with uic. The clock sources are changed with alter, so each group of points parses the deck once. A point runs two warm-up cycles and reads the third. Its charge is the integral of the holding source's current over one reference period that starts half a period before the edges, where both outputs are idle, so leakage on vctrl is included. The phase is t_fb - t_ref at the pfd pins at VDD/2 in the read cycle, positive when the feedback is late.

The offset is found by a secant on the fb source delay from -5 ps and +5 ps, which stops when the net charge is below 0.1 fC (about 0.6 ps). The offset is the zero of the line through the last two points, and the slope of that line over Icp is g. The currents come from an operating point of the same deck with the pump's switch inputs taken from sources, one direction held on at a time. It keeps every device in its place, because the kit draws mismatch in instance order, and a separate deck of two pumps read other devices under mismatch (see the failure note on the currents from other devices).

Each point also integrates the drain current of the two vctrl switches over the read cycle, which splits the net charge into an up and a down part (over a whole periodic cycle their capacitive currents integrate to zero), and measures the width of up and of dn at the pfd outputs. A pulse lengthens only while its own edge leads, so each direction's charge per ps of its own width is taken between the lock point and a point at least 8 ps beyond both the lock point and zero phase on that direction's side. A search point serves where it reaches far enough, and otherwise the bench adds one 20 ps beyond. The source-node and dummy-node voltages at lock are printed as notes. These probes use the schematic's device and node names, so only bench spe asks for them (`Setup.split`), and the other benches that take their charge points from `bench/pump.py` read the holding source alone.

| Figure | Meaning |
|---|---|
| static_phase_error_ps | largest magnitude of the three offsets |
| offset_0v55_ps, offset_0v90_ps, offset_1v25_ps | phase at zero net charge at each vctrl |
| pump_gain_ratio_0v55 (and 0v90, 1v25) | g: charge per ps of phase in lock over the mean of Iup and Idn |
| pump_gain_ratio | the g furthest from 1 |
| width_gain_0v55 (and 0v90, 1v25) | up width less dn width, per ps of phase |
| width_charge_ratio_0v55 (and 0v90, 1v25) | charge per ps of that width difference over the DC current |
| up_charge_ratio_0v55, dn_charge_ratio_0v55 (and 0v90, 1v25) | one direction's charge per ps of its own width over its own DC current |
| up_edge_charge_0v55_fc, dn_edge_charge_0v55_fc (and 0v90, 1v25) | one direction's charge at lock less its DC current times its own width |
| iup_0v55_ua, idn_0v55_ua (and 0v90, 1v25) | DC currents with one direction held on |

A run takes 1.7 to 2.2 CPU-minutes a corner and 32.8 CPU-minutes for the 16 samples at tt with their typical run (commit 0f334d1), against 1.2 and 26 before the per-direction figures. `spe.py --step-check` repeats the point at the offset with half the step limit, and `spe.py --curve` prints the charge curve below. Neither is used by sign-off.

`make spe-mismatch-ss` runs the 16 mismatch samples at ss_125C_1v71 and prints each sample's figures and the spread of g over the samples (`bench/spe_samples.sh`).

## Results

Schematic with estimated wire loads, `signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0` on the pump of commit 0f334d1.

| Corner | Trim | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| tt_27C_1v80 | 6 | -1.8 / +2.1 / +8.4 | 1.143 / 1.070 / 1.106 | 144.5 / 144.1 |
| ss_125C_1v71 | 4 | -5.1 / -5.9 / +4.1 | 1.104 / 1.133 / 1.170 | 103.0 / 102.8 |
| ff_n40C_1v89 | 7 | +0.4 / +5.6 / +12.3 | 1.020 / 1.095 / 1.210 | 189.9 / 189.5 |

static_phase_error_ps is 8.4 ps at tt, 5.9 ps at ss and 12.3 ps at ff, within the architecture's 15 ps without mismatch. Iup and Idn agree within 1.7 % at the three vctrl and corners (101.1 against 102.9 uA at ss and 1.25 V is the widest).

g at tt and 0.9 V is 1.070, the value the trim table takes. Against it g runs -4.7 % to +13.1 % over the corners and control voltages, so the row on g stays pending (see the attempts note on the pump gain ratio). The split into the two directions shows where it rises at 1.25 V:

| Corner | Width gain at 0.55 / 0.9 / 1.25 V | Up charge per ps of up width | Down charge per ps of down width | Up / down edge charge at 0.9 V (fC) |
|---|---|---|---|---|
| tt_27C_1v80 | 1.053 / 1.036 / 1.039 | 1.062 / 1.068 / 1.129 | 1.094 / 1.053 / 1.025 | -1.46 / -1.20 |
| ss_125C_1v71 | 1.019 / 1.019 / 1.020 | 1.074 / 1.110 / 1.186 | 1.092 / 1.059 / 1.033 | -1.05 / -1.66 |
| ff_n40C_1v89 | 1.065 / 1.063 / 1.067 | 1.027 / 1.032 / 1.072 | 1.031 / 1.032 / 1.003 | -1.50 / -0.71 |

The tt row is from the bench as committed. The ss and ff rows are from the run before the bench took search points from 8 ps on as side points, which can move a direction's charge per ps by about 0.01 (1.119 against 1.129 for up at tt and 1.25 V); every other figure of this note is unchanged by it.

Before the follower's output stage and the narrow cascodes (commit 5fb4d85, same bench) the offsets were +2.7 / +8.5 / +14.8 ps at tt, +1.5 / +3.1 / +17.7 ps at ss and +5.0 / +8.4 / +16.6 ps at ff, and g ran 1.031 to 1.233.

## Mismatch

`signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 16` on the pump of commit 0f334d1 (schematic) gave static_phase_error_ps from 2.0 to 31.3 ps, so every sample meets the specification's 50 ps and the architecture's aim of 35 ps. The offsets had a sigma of 14.6, 13.2 and 12.8 ps at 0.55, 0.9 and 1.25 V about means of +3.6, +6.0 and +11.2 ps. The run took 32.8 CPU-minutes. g over the samples:

| vctrl | Mean g | Lowest and highest against the mean |
|---|---|---|
| 0.55 V | 1.070 | -7.0 % / +9.7 % |
| 0.9 V | 1.088 | -11.3 % / +5.7 % |
| 1.25 V | 1.129 | -7.5 % / +5.2 % |

The spread exceeds the 5 % that the bandwidth budget allows over the samples (sample 7 has 0.965 at 0.9 V), and this stays on the pending row of g.

| Sample | Static error (ps) | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| 1 | 24.3 | -24.3 / -18.6 / -10.8 | 1.173 / 1.150 / 1.147 | 142.1 / 136.2 |
| 2 | 25.7 | -25.7 / -18.2 / -9.0 | 1.074 / 1.112 / 1.127 | 140.9 / 139.2 |
| 3 | 17.8 | +15.1 / +11.6 / +17.8 | 1.066 / 1.103 / 1.143 | 140.1 / 136.6 |
| 4 | 6.3 | +1.7 / +1.8 / +6.3 | 1.094 / 1.128 / 1.128 | 142.9 / 144.0 |
| 5 | 31.3 | +31.3 / +29.3 / +30.0 | 1.068 / 1.139 / 1.164 | 141.2 / 144.5 |
| 6 | 11.8 | +4.8 / +7.9 / +11.8 | 1.072 / 1.109 / 1.077 | 143.8 / 150.1 |
| 7 | 21.1 | +11.3 / +13.5 / +21.1 | 1.062 / 0.965 / 1.172 | 144.1 / 145.5 |
| 8 | 16.2 | +0.8 / +8.2 / +16.2 | 0.995 / 1.110 / 1.124 | 145.3 / 156.0 |
| 9 | 8.0 | -8.0 / -6.1 / -2.5 | 1.060 / 1.007 / 1.135 | 144.9 / 144.7 |
| 10 | 2.0 | -1.0 / -2.0 / +0.3 | 1.064 / 1.099 / 1.188 | 144.7 / 142.8 |
| 11 | 16.4 | +16.4 / +9.9 / +10.8 | 1.096 / 1.101 / 1.119 | 143.0 / 141.7 |
| 12 | 21.3 | +12.6 / +15.8 / +21.3 | 1.044 / 1.081 / 1.044 | 141.4 / 145.0 |
| 13 | 30.6 | +15.2 / +21.6 / +30.6 | 1.082 / 1.062 / 1.104 | 141.7 / 148.0 |
| 14 | 21.3 | +5.2 / +14.5 / +21.3 | 1.081 / 1.097 / 1.181 | 145.0 / 147.5 |
| 15 | 13.6 | +4.4 / +10.5 / +13.6 | 1.051 / 1.084 / 1.091 | 141.6 / 142.6 |
| 16 | 3.5 | -1.7 / -3.5 / +0.5 | 1.032 / 1.068 / 1.118 | 147.5 / 148.1 |

With the follower's output stage alone (commit b9f10b0) the same run gave 2.1 to 44.0 ps, and on the pump of commit 5fb4d85 it gave 2.9 to 86.0 ps (CI run of 5fb4d85). The currents of that earlier run came from another deck and were not the sample's own.

At the slow corner, `make spe-mismatch-ss` on the same pump (schematic detector, whose pulses at lock are 393 to 399 ps long there against an overlap of 465 ps on its extraction) gave:

| Sample | Static error (ps) | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| 1 | 32.5 | -32.5 / -30.6 / -20.1 | 1.130 / 1.116 / 1.162 | 101.4 / 98.2 |
| 2 | 38.7 | -38.7 / -32.2 / -19.0 | 1.126 / 1.143 / 1.182 | 100.5 / 99.6 |
| 3 | 23.5 | +19.3 / +11.4 / +23.5 | 1.087 / 1.129 / 1.168 | 99.9 / 98.3 |
| 4 | 9.3 | -3.4 / -9.3 / -1.9 | 1.103 / 1.129 / 1.157 | 102.1 / 102.7 |
| 5 | 44.1 | +44.1 / +31.0 / +37.6 | 1.036 / 1.115 / 1.138 | 100.4 / 103.2 |
| 6 | 4.7 | +0.1 / -4.7 / +1.6 | 1.093 / 1.128 / 1.159 | 102.8 / 106.4 |
| 7 | 23.6 | +15.5 / +12.7 / +23.6 | 1.115 / 1.130 / 1.172 | 103.0 / 104.5 |
| 8 | 10.4 | -7.5 / -4.2 / +10.4 | 1.108 / 1.120 / 1.138 | 103.3 / 109.8 |
| 9 | 17.3 | -12.3 / -17.3 / -9.1 | 1.116 / 1.114 / 1.144 | 103.4 / 104.1 |
| 10 | 13.1 | -1.9 / -13.1 / -5.3 | 1.075 / 1.137 / 1.147 | 102.4 / 101.7 |
| 11 | 14.0 | +14.0 / -0.6 / +6.5 | 1.094 / 1.131 / 1.154 | 101.9 / 101.1 |
| 12 | 16.7 | +8.0 / +6.3 / +16.7 | 1.072 / 1.123 / 1.154 | 101.1 / 102.4 |
| 13 | 34.3 | +17.2 / +20.1 / +34.3 | 1.078 / 0.953 / 1.149 | 101.0 / 105.3 |
| 14 | 21.2 | +4.9 / +10.3 / +21.2 | 1.119 / 1.131 / 1.199 | 103.5 / 105.0 |
| 15 | 9.3 | +3.7 / +3.0 / +9.3 | 1.074 / 1.120 / 1.155 | 100.6 / 101.8 |
| 16 | 19.8 | -12.9 / -19.8 / -10.3 | 1.121 / 1.143 / 1.101 | 104.7 / 104.8 |

Every sample stays within 50 ps (4.7 to 44.1 ps), but four exceed the 35 ps that the budget aims at. The offsets had a sigma of 20.1, 17.7 and 17.8 ps at 0.55, 0.9 and 1.25 V about means of +1.1, -2.3 and +7.4 ps, and g ran -5.5 % to +3.0 %, -14.6 % to +2.4 % and -4.7 % to +3.8 % about its means of 1.097, 1.116 and 1.155. The run took 31.1 CPU-minutes. On the extracted detector the overlap is about 18 % longer again, which scales the mismatch part of each sample by about as much, so the worst sample would read about 50 ps there.

## Noise

The pump's noise sets most of the jitter estimate. `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` (model estimate, schematic blocks) gave:

| Figure | Pump of commit 5fb4d85 | Pump of commit 0f334d1 |
|---|---|---|
| Pump noise into vctrl, cycle average, at 10 kHz / 1 MHz / 100 MHz (pA/rtHz) | 66.52 / 10.93 / 5.10 | 66.43 / 10.89 / 5.06 |
| Pump slope at the 4.00 GHz lock point (0.812 V, Icp 144 uA) | 167.6 uA (g 1.161) | 160.5 uA (g 1.112) |
| rj_estimate_ps | 0.698 | 0.723 |
| Pump's part / bias part (ps) | 0.595 / 0.353 | 0.615 / 0.367 |

The pump's noise current did not change (1.19e-22 A^2/Hz at 1 MHz), since the source and mirror devices kept their sizes (only the cascodes narrowed) and the follower's output stage drives the dummy node, not vctrl. The estimate rose by 3.5 % because the lower slope refers the same current noise to a larger phase noise. The trim still holds Icp x Kvco at 13,500 uA MHz/V in these runs, so the lower slope also lowered the bandwidth at tt from 3.42 to 3.60 MHz to 3.27 to 3.44 MHz. Once the trim table holds g x Icp x Kvco, the loop gain and with it the estimate return to their design values. The slope in this table is the model bench's own fit within 10 ps of its lock point, and differs from g of bench spe (1.070 at 0.9 V and +2.1 ps).

## Charge curve

`pump.charge_curve(work, header, netlist, vdd, trim, vctrl)` returns the net charge per cycle at pin phases of -200 to +200 ps (19 points), the ratio of the slope through the points within 10 ps of zero to the DC current, and Iup and Idn. The model bench can call it at the trim and lock voltage that calibration picks, and the run takes about 2.5 CPU-minutes. At tt_27C_1v80, trim 6 and vctrl 0.9 V (the pump before the switch repair and the output-stage follower, run by hand with sign-off's models and settings) it gave:

| Phase (ps) | -200 | -100 | -50 | -20 | -10 | 0 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -30.31 | -17.77 | -10.45 | -5.31 | -3.52 | -1.60 | +0.20 | +2.05 | +6.99 | +13.09 | +24.01 |

The ratio near zero was 1.30 (Iup 144.5 uA, Idn 144.2 uA). This curve is from the detector before its near-lock repair and has not been rerun. Between -200 and +200 ps the slope is 0.136 fC/ps, 0.94 of the DC current, because long one-sided pulses lose charge through the dummy node.

## Time step

A step limit of 4 ps is used, with 1 ps as the print step. `spe.py --step-check` on the pump of commit 0f334d1 at tt_27C_1v80, run by hand with the models and ngspice settings of sign-off (schematic):

| vctrl (V) | Phase (ps) | Charge at 4 ps (fC) | Charge at 2 ps (fC) |
|---|---|---|---|
| 0.55 | -1.77 | -0.000 | +0.005 |
| 0.9 | +2.10 | +0.002 | -0.024 |
| 1.25 | +8.42 | -0.000 | -0.001 |

The largest shift, 0.026 fC, is 0.2 ps of offset. The cycles converge within a few hundredths of a fC: at tt, vctrl 0.9 V and a fb source delay of -5 ps, the cycles of the second to fifth edges read +1.059, +0.916, +0.928 and +0.930 fC on the same pump (hand run, same settings), so the third is read.

## Pump gain near lock

These runs were made on the pump of commit 5fb4d85, before the follower's output stage and the narrow cascodes.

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
