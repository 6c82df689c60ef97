# Charge pump and its static charge

The pump steers a trimmed source and sink between vctrl and a dummy node that a follower holds at vctrl. Icp is 8 uA x (12 + trim), built from 8 uA units mirrored off a reference loop that holds VDD/3 across a res_high_po resistor of the filter resistor's type, so Icp x R tracks. en holds both vctrl switches off.

## Design

| Part | What it is |
|---|---|
| Units | 27 up units (pfet_01v8_lvt 16 x 0.5 um source, 12 x 1 um cascode) and 27 down units (nfet 4 x 0.5 um sink, 4 x 0.3 um cascode); a trim group is switched at its cascode gate |
| Reference | five up units into 15 kOhm at VDD/3, a lift diode that puts the unit drains mid-range, and a five-unit down mirror |
| Switches | a pfet pair (20 x 0.15 um) from sup and an nfet pair from sdn, each pair to vctrl and to the dummy node |
| Switch buffers | a NOR or NAND for en, then an inverter skewed so that each pair breaks before it makes |
| Dummy follower | two input pairs summed in a folded cascode, then a class-A output stage (nfet common source, eight unit sources as load), 0.48 pF Miller capacitance and 0.65 pF on the dummy node |

Between pulses both currents flow through the dummy node, so the follower carries Iup - Idn. The output stage makes its DC output impedance the folded cascode's 1/gm over the stage's gain. Without it the dummy node sat 2.6 mV per uA off vctrl, and each source node carried that offset into vctrl at every edge (see the failure note on the dummy node's idle mismatch). The 0.65 pF on the dummy node cuts the step that each dummy switch leaves there at its edge, which the other pair's source node picks up. The up cascodes are 12 um wide, because at 24 um their drains and gate overlaps made up most of the 360 fF on sup (about 95 fF on sdn), and every edge effect on sup scaled with it. At 8 um the static error improved further, but Iup fell 3.5 % below Idn at ss, 1.3 V and trim 15 (see the failure note on the cascode width).

The follower's -3 dB bandwidth (small-signal hand runs as in bench/cp_pulse.sp, idle pump at trim 7, schematic) is:

| Corner | 0.4 V | 0.9 V | 1.3 V | Peaking |
|---|---|---|---|---|
| tt_27C_1v80 | 86 MHz | 174 MHz | 141 MHz | 0.36 dB |
| ss_125C_1v71 | 62 MHz | 107 MHz | 84 MHz | 0.66 dB |
| ff_n40C_1v89 | 132 MHz | 294 MHz | 240 MHz | 0.26 dB |

Its DC offset is under 0.4 mV at every corner.

The pump draws 0.477 mA at tt_27C_1v80 with trim 7 and 0.541 mA with trim 15, both idle at vctrl 0.9 V (0.379 and 0.431 mA at ss_125C_1v71, 0.600 and 0.680 mA at ff_n40C_1v89), against the architecture's 0.6 mA at typical. The output stage adds 64 uA. Disabled, it leaks 0.6 nA from vctrl at ss (operating points run by hand with sign-off's models and settings, schematic, with the 8 um cascodes of commit 0f334d1, whose width does not change the currents).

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

No group carries the error alone. Over the 16 samples at tt on the final pump, the up edge charge less the down edge charge at 0.9 V ran from -3.16 to +1.36 fC against -0.48 fC without mismatch, so the edge mismatch reached 2.7 fC a cycle, at the top of the 2.2 to 3.0 fC a cycle (under 1 fC an edge) that the budget allows. The follower's and the switches' parts act through the source nodes (the follower's input offset and the switches' on-resistance both shift sup and sdn between their dummy and vctrl levels), so narrower up cascodes cut both. With 8 um cascodes the same sample read +29.3 ps at 0.9 V, and with the 12 um cascodes of the final pump +32.2 ps. The detector's share is not the pump's to remove.

## Static run

In lock the loop rests at the phase error where the detector and pump put no net charge on vctrl in a reference cycle. We find that phase on transistors with vctrl held by a voltage source, so the filter does not move while a point is measured, and read the net charge per cycle in that source.

`bench/pump.py` builds the run and `bench/spe.py` is the command bench around it. The deck holds:

- refbuf, fed through 200 ohm from a source with 40 ps edges, as in the macro
- fb from a copy of the output stage of div8_tspc, fed the same way, with 10 fF of route and 3 fF for each div4_tspc clock input
- pfd, with lockdet on up and dn
- cp at the trim that calibration chose in the first loop (6 at tt, 4 at ss, 7 at ff), enabled
- the load of vctrl that draws current while vctrl is held: vpreset with every select low, and a kit MIM of 442 fF for the varactor channel (its capacitance at the lock point at tt from the loop bench fit). The filter is left out. The holding source also removes vctrl's ripple, which the loop's rest phase includes (the datasheet compares the two at each corner). Without the filter the filter fault's rerun of the model bench takes these runs from the rows' runs (`bench/machine.py`, section Shared decks).
- a voltage source holding vctrl at 0.55, 0.9 or 1.25 V

The operating point is solved once for each vctrl, with the flip-flop output nodes of the pfd set to their cleared level, and every point starts from it with uic. The clock sources are changed with alter, so each group of points parses the deck once. A point runs two warm-up cycles and reads the third. Its charge is the integral of the holding source's current over one reference period that starts half a period before the edges, where both outputs are idle, so leakage on vctrl is included. The phase is t_fb - t_ref at the pfd pins at VDD/2 in the read cycle, positive when the feedback is late.

The offset is found by a secant on the fb source delay from -5 ps and +5 ps, which stops when the net charge is below 0.1 fC (about 0.6 ps). The offset is the zero of the line through the last two points, and the slope of that line over Icp is g. The currents come from an operating point of the same deck with the pump's switch inputs taken from sources, one direction held on at a time. It keeps every device in its place, because the kit draws mismatch in instance order, and a separate deck of two pumps read other devices under mismatch (see the failure note on the currents from other devices).

Each point also integrates the drain current of the two vctrl switches over the read cycle, which splits the net charge into an up and a down part (over a whole periodic cycle their capacitive currents integrate to zero), and measures the width of up and of dn at the pfd outputs. A pulse lengthens only while its own edge leads, so each direction's charge per ps of its own width is taken between the lock point and a point 20 ps beyond both the lock point and zero phase on that direction's side. A search point serves where it reaches within 4 ps of that, and otherwise the bench adds one. With search points from 8 ps beyond, one mismatch sample at tt failed the bench, because near lock the other pulse shortens as well and up lengthened by only 4.4 ps over 10 ps of phase (merged detector and pump, hand run of the 16 samples). The source-node and dummy-node voltages at lock are printed as notes. These probes use the schematic's device and node names, so only bench spe asks for them (`Setup.split`), and the other benches that take their charge points from `bench/pump.py` read the holding source alone.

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

A run takes 1.7 to 2.2 CPU-minutes a corner and 32.3 CPU-minutes for the 16 samples at tt with their typical run (commit c5921cf), against 1.2 and 26 before the per-direction figures. `spe.py --step-check` repeats the point at the offset with half the step limit, and `spe.py --curve` prints the charge curve below. Neither is used by sign-off.

`make spe-mismatch-ss` runs the 16 mismatch samples at ss_125C_1v71 and prints each sample's figures and the spread of g over the samples (`bench/spe_samples.sh`).

## Results

Schematic with estimated wire loads, `signoff sim signoff/mica_lock.toml spe --corner CORNER --samples 0` on the pump of commit c5921cf (the typical and slow runs are those of the mismatch runs below).

| Corner | Trim | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| tt_27C_1v80 | 6 | -0.3 / +3.6 / +7.9 | 1.086 / 1.071 / 1.120 | 144.5 / 144.2 |
| ss_125C_1v71 | 4 | -2.2 / -4.6 / +0.9 | 1.114 / 1.149 / 1.185 | 103.0 / 102.9 |
| ff_n40C_1v89 | 7 | +1.1 / +6.1 / +12.6 | 1.024 / 1.075 / 1.244 | 189.9 / 189.6 |

static_phase_error_ps is 7.9 ps at tt, 4.6 ps at ss and 12.6 ps at ff, within the architecture's 15 ps without mismatch. Iup and Idn agree within 1.4 % at the three vctrl and corners in these runs. Over 0.4 to 1.3 V and trims 0, 7 and 15 (operating points of the deck of two pumps, hand runs with sign-off's models and settings) they agree within 1.03 % at tt, 2.72 % at ss (168.9 against 173.6 uA at 1.3 V and trim 15) and 0.71 % at ff, against the architecture's 3 %.

g at tt and 0.9 V is 1.071, the value the trim table takes. Against it g runs -4.4 % to +16.2 % over the corners and control voltages, so the row on g stays pending (see the attempts note on the pump gain ratio). The split into the two directions shows where it rises at 1.25 V:

| Corner | Width gain at 0.55 / 0.9 / 1.25 V | Up charge per ps of up width | Down charge per ps of down width | Up / down edge charge at 0.9 V (fC) |
|---|---|---|---|---|
| tt_27C_1v80 | 1.035 / 1.035 / 1.038 | 1.076 / 1.082 / 1.152 | 1.093 / 1.055 / 1.025 | -1.68 / -1.20 |
| ss_125C_1v71 | 1.020 / 1.019 / 1.019 | 1.092 / 1.135 / 1.226 | 1.095 / 1.062 / 1.032 | -1.21 / -1.68 |
| ff_n40C_1v89 | 1.068 / 1.061 / 1.063 | 1.036 / 1.040 / 1.074 | 1.029 / 1.029 / 1.001 | -1.64 / -0.70 |

Before the follower's output stage and the narrow cascodes (commit 5fb4d85, same bench) the offsets were +2.7 / +8.5 / +14.8 ps at tt, +1.5 / +3.1 / +17.7 ps at ss and +5.0 / +8.4 / +16.6 ps at ff, and g ran 1.031 to 1.233.

## Mismatch

`signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 16` on the pump of commit c5921cf (schematic) gave static_phase_error_ps from 1.5 to 34.3 ps, so every sample meets the specification's 50 ps and the architecture's aim of 35 ps, the worst by 0.7 ps. The offsets had a sigma of 15.0, 13.6 and 13.0 ps at 0.55, 0.9 and 1.25 V about means of +5.3, +7.8 and +10.9 ps. The run took 32.3 CPU-minutes. g over the samples:

| vctrl | Mean g | Lowest and highest against the mean |
|---|---|---|
| 0.55 V | 1.079 | -7.1 % / +9.3 % |
| 0.9 V | 1.118 | -6.9 % / +5.4 % |
| 1.25 V | 1.145 | -9.7 % / +6.3 % |

The spread exceeds the 5 % that the bandwidth budget allows over the samples, and this stays on the pending row of g.

| Sample | Static error (ps) | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| 1 | 23.7 | -23.7 / -17.8 / -11.9 | 1.179 / 1.138 / 1.111 | 142.1 / 136.2 |
| 2 | 25.0 | -25.0 / -17.5 / -10.3 | 1.053 / 1.127 / 1.142 | 140.8 / 139.2 |
| 3 | 18.9 | +17.5 / +14.0 / +18.9 | 1.105 / 1.115 / 1.184 | 140.0 / 136.6 |
| 4 | 5.1 | +2.6 / +2.7 / +5.1 | 1.098 / 1.134 / 1.135 | 142.8 / 144.0 |
| 5 | 34.3 | +34.3 / +32.2 / +31.0 | 1.069 / 1.137 / 1.173 | 141.2 / 144.6 |
| 6 | 10.2 | +5.6 / +8.9 / +10.2 | 1.096 / 1.150 / 1.174 | 143.8 / 150.1 |
| 7 | 20.4 | +13.0 / +15.4 / +20.4 | 1.079 / 1.171 / 1.217 | 144.0 / 145.5 |
| 8 | 14.3 | +2.6 / +9.7 / +14.3 | 1.002 / 1.118 / 1.142 | 145.5 / 156.3 |
| 9 | 6.2 | -6.2 / -4.2 / -2.1 | 1.037 / 1.041 / 1.135 | 145.0 / 144.8 |
| 10 | 1.5 | +1.5 / +0.3 / -0.3 | 1.082 / 1.114 / 1.142 | 144.7 / 142.8 |
| 11 | 18.2 | +18.2 / +12.0 / +10.7 | 1.113 / 1.121 / 1.131 | 143.0 / 141.7 |
| 12 | 22.8 | +14.5 / +18.0 / +22.8 | 1.054 / 1.095 / 1.034 | 141.3 / 145.2 |
| 13 | 29.9 | +16.9 / +23.3 / +29.9 | 1.090 / 1.082 / 1.118 | 141.6 / 147.9 |
| 14 | 19.9 | +6.9 / +16.1 / +19.9 | 1.088 / 1.178 / 1.202 | 145.0 / 147.6 |
| 15 | 13.4 | +6.4 / +12.4 / +13.4 | 1.071 / 1.088 / 1.149 | 141.6 / 142.7 |
| 16 | 2.4 | -0.0 / -1.5 / +2.4 | 1.040 / 1.084 / 1.130 | 147.4 / 148.2 |

With the follower's output stage alone (commit b9f10b0) the same run gave 2.1 to 44.0 ps, with 8 um up cascodes (commit 0f334d1) 2.0 to 31.3 ps, and on the pump of commit 5fb4d85 2.9 to 86.0 ps (CI run of 5fb4d85). The currents of that earlier run came from another deck and were not the sample's own.

At the slow corner, `make spe-mismatch-ss` on the same pump (schematic detector, whose pulses at lock are about 395 ps long there against an overlap of 465 ps on its extraction) gave:

| Sample | Static error (ps) | Offset at 0.55 / 0.9 / 1.25 V (ps) | g at 0.55 / 0.9 / 1.25 V | Iup / Idn at 0.9 V (uA) |
|---|---|---|---|---|
| 1 | 31.0 | -31.0 / -30.3 / -24.0 | 1.135 / 1.135 / 1.228 | 101.4 / 98.1 |
| 2 | 37.0 | -37.0 / -31.8 / -23.4 | 1.122 / 1.154 / 1.177 | 100.5 / 99.6 |
| 3 | 23.3 | +23.3 / +14.1 / +22.7 | 1.093 / 1.149 / 1.156 | 99.8 / 98.3 |
| 4 | 9.2 | -1.4 / -9.2 / -5.9 | 1.113 / 1.146 / 1.182 | 102.0 / 102.7 |
| 5 | 49.0 | +49.0 / +34.2 / +36.6 | 1.028 / 1.129 / 1.150 | 100.4 / 103.2 |
| 6 | 5.0 | +1.9 / -5.0 / -3.7 | 1.108 / 1.147 / 1.175 | 102.8 / 106.3 |
| 7 | 20.2 | +18.4 / +13.7 / +20.2 | 1.143 / 1.162 / 1.184 | 102.9 / 104.4 |
| 8 | 5.0 | -4.3 / -3.6 / +5.0 | 1.151 / 1.141 / 1.157 | 103.5 / 109.9 |
| 9 | 15.4 | -9.4 / -15.4 / -10.8 | 1.121 / 1.129 / 1.161 | 103.5 / 104.2 |
| 10 | 11.2 | +2.5 / -11.2 / -8.8 | 1.086 / 1.157 / 1.168 | 102.5 / 101.7 |
| 11 | 17.4 | +17.4 / +1.4 / +4.0 | 1.117 / 1.148 / 1.177 | 101.9 / 101.2 |
| 12 | 16.3 | +11.6 / +9.5 / +16.3 | 1.090 / 1.139 / 1.166 | 101.1 / 102.5 |
| 13 | 31.0 | +20.4 / +21.7 / +31.0 | 1.109 / 1.143 / 1.158 | 101.0 / 105.3 |
| 14 | 16.5 | +8.1 / +10.9 / +16.5 | 1.129 / 1.150 / 1.169 | 103.5 / 105.0 |
| 15 | 7.1 | +7.1 / +4.7 / +6.3 | 1.082 / 1.138 / 1.171 | 100.6 / 101.8 |
| 16 | 16.5 | -10.0 / -16.5 / -9.5 | 1.120 / 1.134 / 1.152 | 104.7 / 104.9 |

Every sample stays within 50 ps (5.0 to 49.0 ps), but two exceed the 35 ps that the budget aims at. The offsets had a sigma of 20.8, 18.1 and 18.2 ps at 0.55, 0.9 and 1.25 V about means of +4.2, -0.8 and +4.5 ps, and g ran -7.3 % to +3.8 %, -1.3 % to +1.6 % and -1.8 % to +4.9 % about its means of 1.109, 1.144 and 1.171. The run took 30.2 CPU-minutes. On the extracted detector the overlap is about 18 % longer again, which scales the mismatch part of each sample by about as much, so the worst sample would exceed 50 ps there (an estimate, not run).

### With the detector's clear

The runs above used the detector before its clear and resizing. On the merged detector and pump (commit f015d54, `signoff sim signoff/mica_lock.toml spe --corner tt_27C_1v80 --samples 16`, schematic) the 16 samples at tt gave 2.0 to 28.3 ps, with the typical run at 7.9 ps. g over the samples ran -10.6 % to +5.5 %, -6.9 % to +8.4 % and -4.9 % to +5.7 % about its means of 1.114, 1.166 and 1.172 at 0.55, 0.9 and 1.25 V, still outside the 5 % of the bandwidth budget. One sample first stopped the bench, because a search point only 10 ps beyond the lock point lengthened up by 4.4 ps, and each direction's side point now reaches within 4 ps of 20 ps beyond the lock point. The samples at ss were not rerun on the merged detector.

Against the typical run's g (1.118, 1.103 and 1.137), the samples' g runs from 0.891 to 1.146 of it. `build/bin/mica_model PARAMETERS --slope-scale X` on the parameter file of the same merged blocks (model bench, tt, commit 1726524, then kept as `tests/cases/model_tt.par`) gives 2.57, 2.67 and 2.66 MHz at 3.90, 4.00 and 4.10 GHz for X = 0.891, and 3.30, 3.43 and 3.42 MHz for X = 1.146, with phase margins of 60.5 to 61.0 deg. Both extremes stay inside 2.5 to 3.5 MHz, without the margin that the plan keeps for the drawn blocks.

## Noise

The pump's noise sets most of the jitter estimate. `signoff sim signoff/mica_lock.toml model --corner tt_27C_1v80` (model estimate, schematic blocks) gave:

| Figure | Pump of commit 5fb4d85 | Pump of commit c5921cf |
|---|---|---|
| Pump noise into vctrl, cycle average, at 10 kHz / 1 MHz / 100 MHz (pA/rtHz) | 66.52 / 10.93 / 5.10 | 66.48 / 10.91 / 5.07 |
| Pump slope at the 4.00 GHz lock point (0.812 V, Icp 144 uA) | 167.6 uA (g 1.161) | 161.7 uA (g 1.121) |
| rj_estimate_ps | 0.698 | 0.719 |
| Pump's part / bias part (ps) | 0.595 / 0.353 | 0.612 / 0.365 |

The pump's noise current did not change (1.19e-22 A^2/Hz at 1 MHz), since the source and mirror devices kept their sizes (only the cascodes narrowed) and the follower's output stage drives the dummy node, not vctrl. The estimate rose by 3 % because the lower slope refers the same current noise to a larger phase noise. The trim still holds Icp x Kvco at 13,500 uA MHz/V in these runs, so the lower slope also lowered the bandwidth at tt from 3.42 to 3.60 MHz to 3.30 to 3.47 MHz. Once the trim table holds g x Icp x Kvco, the loop gain and with it the estimate return to their design values. The slope in this table is the model bench's own fit within 10 ps of its lock point, and differs from g of bench spe (1.071 at 0.9 V and +3.6 ps).

## Charge curve

`pump.charge_curve(work, header, netlist, vdd, trim, vctrl)` returns the net charge per cycle at pin phases of -200 to +200 ps (19 points), the ratio of the slope through the points within 10 ps of zero to the DC current, and Iup and Idn. The model bench can call it at the trim and lock voltage that calibration picks, and the run takes about 2.5 CPU-minutes. At tt_27C_1v80, trim 6 and vctrl 0.9 V (the pump before the switch repair and the output-stage follower, run by hand with sign-off's models and settings) it gave:

| Phase (ps) | -200 | -100 | -50 | -20 | -10 | 0 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -30.31 | -17.77 | -10.45 | -5.31 | -3.52 | -1.60 | +0.20 | +2.05 | +6.99 | +13.09 | +24.01 |

The ratio near zero was 1.30 (Iup 144.5 uA, Idn 144.2 uA). This curve is from the detector before its near-lock repair and has not been rerun. Between -200 and +200 ps the slope is 0.136 fC/ps, 0.94 of the DC current, because long one-sided pulses lose charge through the dummy node.

## Time step

A step limit of 4 ps is used, with 1 ps as the print step. `spe.py --step-check` on the pump of commit 0f334d1 (8 um up cascodes, not repeated on 12 um) at tt_27C_1v80, run by hand with the models and ngspice settings of sign-off (schematic):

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
