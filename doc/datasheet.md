# MICA-Lock datasheet

MICA-Lock is a 4.0 GHz integer-N charge-pump PLL hard macro in SKY130 (sky130A, 1.8 V devices). A 250 MHz reference is compared with the oscillator divided by 16 in a prediction-based edge-blocking phase-frequency detector, which holds a reference or feedback edge that arrives during reset and replays it afterwards instead of losing it. A current-steering pump with a 4-bit trim drives a passive second-order filter, which tunes an NMOS-PMOS cross-coupled LC oscillator with a 4-bit MIM bank and MOS varactors. On-chip logic at 62.5 MHz starts the macro, picks the band, trims the pump from the band's measured gain and reports lock through a small register port.

Every figure below comes from the schematic of each analog block, with estimated wire loads, or from the loop model built on those schematics (the drawn detector's reset overlap is also given on its extraction), and will be refreshed from the extraction once the pump is drawn.

## Pins

The macro is the analog core (`mica_lock_core`) and the logic (`mica_lock_logic`). A user connects the pins of the first table. The second table lists the nets that join the two parts inside the macro.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| refin | in | analog, vdd | 250 MHz reference, into refbuf |
| clkout | out | analog, vdd | 4.0 GHz CMOS clock from outbuf, loaded by 50 fF in the benches |
| clk_logic | out | clock | register port clock, the reference divided by 4 (62.5 MHz), which also clocks the logic |
| rst_n | in | asynchronous | reset of the logic, asserted asynchronously and released on clk_logic |
| reg_addr[3:0] | in | clk_logic | register address |
| reg_wdata[7:0] | in | clk_logic | write data |
| reg_we | in | clk_logic | write strobe, taken on the rising edge of clk_logic |
| reg_rdata[7:0] | out | clk_logic | read data, combinational from reg_addr |
| locked, cal_done, cal_fail, lock_lost | out | clk_logic | status, the same as STATUS bits 0 to 3 |
| vdd, vss | supply | | 1.8 V and ground |

| Net | From | To | Function |
|---|---|---|---|
| clk_count | core (div4_tspc on fb) | logic | oscillator divided by 64, counted during calibration |
| lk | core (lockdet) | logic | high while the phase error is inside the lock window |
| band[3:0] | logic | vco | bank code, 0 has every capacitor off (highest frequency) |
| trim[3:0] | logic | cp | pump current, Icp = 8 uA x (12 + trim), 96 to 216 uA |
| en_bias, en_vco, en_cp, en_out | logic | bias, vco and dividers, pfd and cp, outbuf | block enables, and en_cp low also clears the detector |
| sel_lo, sel_mid, sel_hi | logic | vpreset | vctrl presets of VDD/3, VDD/2 and 2·VDD/3 |

The coil is a pi model (1.5 nH, Q of 10 at 4 GHz and 27 C) across the tank and lies outside every drawn cell.

## Operating conditions

| Item | Value | Source |
|---|---|---|
| Supply | 1.71 to 1.89 V | the specification |
| Temperature | -40 to 125 C | the specification |
| Reference frequency | 250 MHz for 4.00 GHz, with bandwidth and phase margin judged at 243.75, 250 and 256.25 MHz (3.90, 4.00 and 4.10 GHz) | the specification, the architecture's model section |
| Reference duty | 40 to 60 %, so the reference stays high and low for at least 1.60 ns | detector note, section Reference duty |
| Reference drive in the benches | 200 ohm source, 40 ps edges | detector note |

The accepted duty has its least margin at the slow, cold crossing (ss, -40 C, 1.71 V), where the detector needs 1.15 ns high and 0.62 ns low. This leaves 0.45 ns on the high time and 0.98 ns on the low time (hand runs of `bench/pfd_edges.py`, schematic, on the detector before its clear). The clear lengthened the replay of a held edge by 33 ps at that crossing, which comes off the margin on the high time, and the search has not been repeated. A shorter high time loses a held edge, and the detector then pumps the wrong way near +350 deg.

## Calibration and lock

Writing CTRL.enable starts the sequence. Every step is counted in clk_logic cycles, and STATUS bits 7:4 give the state code.

| Code | State | What the macro does | Leaves when |
|---|---|---|---|
| 0 | OFF | every enable and preset off | enable set |
| 1 | BIAS | bias on | 256 cycles (4.1 us) |
| 2 | START | oscillator, dividers and output on, band 8, trim 8, vctrl preset to VDD/2 | 64 cycles, to MANUAL if CTRL.manual is set |
| 3 | SEARCH | binary band search, MSB first, counting clk_count over 512 cycles at VDD/2 | four counts |
| 4 | CHOOSE | the search result and its neighbour each counted over 8192 cycles at VDD/3 and 2·VDD/3, and the band whose mean count is nearer the target is kept, with its count difference as its gain | four counts |
| 5 | CLOSE | trim from the gain, preset off, pump on and detector released, all in one cycle | 1 cycle |
| 6 | ACQUIRE | lock monitor runs | 16 good lk samples in a row (LOCKED), or 1024 cycles (one retry from SEARCH, then FAIL) |
| 7 | LOCKED | lock monitor runs | loss with CTRL.relock set, or a start command (to SEARCH) |
| 8 | MANUAL | band from BAND_SET, trim from TRIM_SET, pump on | CTRL.manual cleared (to SEARCH) |
| 9 | FAIL | every enable and preset off | enable cleared |

SEARCH and CHOOSE take 37,401 cycles, 598 us at 62.5 MHz. In the model the loop closes 603.6 us after the start of the run at 4.00 GHz, and 588.9 to 619.1 us after it over 4.10 to 3.90 GHz, at every corner (model bench, whole CI run of commit 9855848). Lock time counts from CLOSE to the later of the lock flag and the phase error settling within ±10 ps, and is given in the results below.

The lock monitor samples lk once a cycle. Four bad samples in a row clear locked and set the sticky lock_lost, which stays set until CTRL bit 4 is written. The lock window, the narrower of its two sides, is 113 ps at tt_27C_1v80, 159 ps at ss_125C_1v71 and 98 ps at ff_n40C_1v89 (model bench, same run, schematic).

Calibration ends in FAIL when a count is zero (a stopped oscillator), when the target lies above band 0 at 2·VDD/3 or below band 15 at VDD/3, when a candidate's gain is below 40 counts (about 33 MHz/V), or when ACQUIRE times out a second time.

## Registers

The port is reg_addr, reg_wdata, reg_we and reg_rdata in the clk_logic domain. A write is taken no earlier than the third rising edge of clk_logic after rst_n rises. Every register resets to 0, and other addresses read 0.

| Address | Register | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | 0 | rw | enable |
| | | 1 | 0 | w, self-clearing, reads 0 | restart the calibration at SEARCH (acted on from SEARCH through LOCKED) |
| | | 2 | 0 | rw | manual band and trim |
| | | 3 | 0 | rw | relock on loss |
| | | 4 | 0 | w, self-clearing, reads 0 | clear lock_lost |
| 0x1 | BAND_SET | 3:0 | 0 | rw | band in MANUAL |
| 0x2 | TRIM_SET | 3:0 | 0 | rw | trim in MANUAL |
| 0x3 | STATUS | 0 | 0 | ro | locked |
| | | 1 | 0 | ro | cal_done, set from CLOSE through LOCKED |
| | | 2 | 0 | ro | cal_fail |
| | | 3 | 0 | ro | lock_lost (sticky) |
| | | 7:4 | 0 | ro | state code |
| 0x4 | BAND | 3:0 | 0 | ro | band in use |
| 0x5 | TRIM | 3:0 | 0 | ro | trim in use |
| 0x6, 0x7 | GAIN | 7:0, 7:0 | 0 | ro | kept band's gain count in two's complement, low and high byte |
| 0x8, 0x9 | COUNT | 7:0, 7:0 | 0 | ro | last count, low and high byte |

One gain count is 0.8138 MHz/V of oscillator gain at nominal supply. The trim holds g·Icp·Kvco at 13,500 uA·MHz/V with the detector-pump gain g = 1.32, measured with the drawn detector extracted (the logic note's trim table).

## Results

The results come from the whole CI run of commit 9855848 (`signoff run signoff/mica_lock.toml`, SIGNOFF OPEN), read from that run's report and its table of values. Oscillator, detector, pump, spur, static error and power are transistor benches on the schematic. Bandwidth, phase margin, lock time and jitter are the model, whose block data are measured on the schematic at the same corner.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | From | Status |
|---|---|---|---|---|---|---|
| Lowest frequency covered | at most 3.90 GHz | 3.6388 | 3.4592 | 3.7873 | schematic, vco | met |
| Highest frequency covered | at least 4.10 GHz | 4.3317 | 4.2070 | 4.4312 | schematic, vco | met |
| Overlap of adjacent bands | at least 30 % | 48.878 | 43.918 | 51.992 | schematic, vco | met |
| Wrong-sign phases within ±350 deg, of 140 | 0 | 0 | 0 | 0 | schematic, pfdcp | met |
| Wrong-sign divided clocks, 125 to 500 MHz, of 15 | 0 | 0 | 0 | 0 | schematic, pfdcp | met |
| Reference spur | at most -42 dBc at ss | | -78.376 | | schematic, spur | met |
| Static phase error, no mismatch | at most 50 ps | 7.9408 | 3.5501 | 12.361 | schematic, spe | met |
| Static phase error, 16 mismatch samples | at most 50 ps | 2.0157 to 28.258 | | | schematic, spe | met |
| Bandwidth at 3.90 / 4.00 / 4.10 GHz | 2.5 to 3.5 MHz | 2.8798 / 2.9937 / 2.9786 | 2.9521 / 2.9843 / 2.9911 | 2.8523 / 2.9200 / 2.9610 | model | met |
| Phase margin at 3.90 / 4.00 / 4.10 GHz | at least 55 deg | 60.871 / 60.935 / 60.928 | 61.725 / 61.687 / 61.678 | 58.976 / 59.169 / 59.278 | model | met |
| Lock time from vctrl 0 V / VDD | at most 2 us | 1.200 / 1.040 | 1.788 / 1.664 | 1.232 / 1.080 | model | met |
| Lock time, stretch | at most 1 us | 1.200 | 1.788 | 1.232 | model | missed (gates nothing) |
| Integrated jitter, 10 kHz to 100 MHz, estimate | at most 1.5 ps at tt | 0.71195 | withheld | withheld | model, estimate | met |
| Integrated jitter, stretch | at most 1.1 ps at tt | 0.71195 | | | model, estimate | met |
| Power in lock | at most 35 mW at tt | 16.134 | 14.385 | 18.470 | schematic, loop | met |

The spur row and both jitter rows are judged at one corner only. The model bench withholds the jitter estimate at ss and ff because the noise inputs are measured at tt alone. Random jitter is an estimate from .noise on the pump and bias and from the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient. At tt it splits into the pump 0.582 ps, the bias 0.398 ps, the oscillator 0.085 ps and the filter resistor 0.052 ps. Power at ss and ff is printed by the same loop bench and not judged.

The sign-off rows beside the specification's are these.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | From | Status |
|---|---|---|---|---|---|---|
| Settling run reaches and holds lock | 1 | 1 | 1 | 1 | schematic, loop | met |
| Ten cycles: count errors, wrong sign, cycles judged | 0, 0, at least 8 | 0, 0, 20 | 0, 0, 20 | 0, 0, 20 | schematic, loop | met |
| Model against the settling run | at most 20 % | 10.644 | 6.6648 | 14.054 | schematic and model | met |
| Logic bench failures, cases, unknowns after reset | 0, at least 6, 0 | 0, 12, 0 | | | logic with the model | met |
| Bias start from enable | at most 4100 ns | 28.516 | 37.099 | 34.088 | schematic, at 125 C | met |
| Oscillator start from enable | at most 1024 ns | 81.779 | 124.44 | 58.195 | schematic, at -40 C | met |
| Oscillator swing at the slow corner | at least 0.45 V | | 0.46737 | | schematic, vco | met |
| Missing-edge region: wrong sign, points, stuck | 0, at least 24, 0 | 0, 24, 0 | 0, 24, 0 | 0, 24, 0 | schematic, pfdedge | met |
| Detector start states: late resets, states through the close, release edges | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic, pfdstates | met |
| Detector start states without the clear | 0 | 16 | 16 | 16 | schematic, pfdstates | not met |
| Detector reset overlap on the extraction | 200 to 400 ps | 279 | 369 | 220 | extracted layout, pfd.toml | met in a hand run |
| Logic routing violations, setup and hold slack | 0, at least 0, at least 0 | 0, 2.728 ns, 0.102 ns | | | extracted routed logic, flow | met in a hand run |

The bias and oscillator start rows run at -40 and 125 C at each corner, and the table gives the worse of the two. The overlap row is from `signoff run signoff/pfd.toml` (SIGNOFF PASS), a hand run on commit 5344aa2. The logic's flow rows were not measured in the CI run of 9855848, and their figures are from `signoff sim signoff/mica_lock.toml flow` on commit af25c45, the worst over the flow's slow, slow-cold and fast corners with a 5 % derate (the flow note).

The start states without the clear are 16 of 32 runs at every corner. From the 8 starts with one flip-flop set, the edge blocking holds and replays the other edge through each reset, so the detector keeps a whole-cycle error and pumps 177 to 480 fC a cycle the way of the set flip-flop. The detector is cleared while en_cp is low, and every start closes right through the clear. A glitch on ref in lock can still leave such a state, which the loop works off by a cycle slip in 1.176, 1.615 and 1.296 us at tt, ss and ff (model, with the blocking gates shut at once).

### Open items

These items stand on the pending list, and the macro is not signed off while they do.

| Item | State |
|---|---|
| Detector layout in the loop | drawn, clean in DRC and LVS, overlap met on the extraction, but the loop's benches still simulate its schematic, and its prediction time on the extraction is 101 ps at ss_125C_1v71 against the architecture's 80 ps |
| Pump layout | not drawn, so the extraction is not run back in the loop and the planted via fault waits for it |
| Detector-pump gain g | must stay within 5 % of 1.15, where bench spe gives -9.0 % to +3.7 % over corners and 0.55 to 1.25 V, and -10.6 % to +8.4 % over the 16 samples at tt (hand runs, commit f015d54) |
| Oscillator start-up loop gain | 2.16 in band 15 at ss_125C_1v71 and 1.62 at ss, -40 C, 1.71 V against the architecture's 2.5, though the oscillator still starts (124 ns at ss, -40 C) |
| Cycle slip on transistors | whether a whole-cycle state from a glitch in lock lasts has not been run on transistors |
| Ten-cycle start span | the pump-off check judges four feedback periods, not the eleven that the ten cycles span |

## Power

Power in lock is 16.134 mW at tt_27C_1v80 for every analog block on transistors (loop bench, CI run of 9855848), against the specification's 35 mW. The blocks below were measured alone, and the rest were not.

| Block | Budget at typical | Measured at tt_27C_1v80 | Run |
|---|---|---|---|
| vco (core and tail) | 3.0 mA | 3.19 mA (band 13, vctrl 0.9 V) | model bench oscillator run, CI 9855848, schematic |
| cp | 0.6 mA | 0.477 mA idle at trim 7, vctrl 0.9 V | hand run, pump note, schematic |
| pfd | 0.2 mA | 0.144 mA in lock | model bench detector timing deck, CI 9855848, schematic |
| lockdet | 0.05 mA | 0.016 mA | model bench lock window deck, CI 9855848, schematic |
| vpreset | 20 uA while selected | 19.9 uA while selected | model bench, CI 9855848, schematic |
| div2_cml, cml2cmos, div8_tspc, div4_tspc, outbuf, bias, refbuf | 1.5, 0.6, 0.5, 0.1, 3.0, 0.3, 0.05 mA | not measured alone | |

The budgets are those of the architecture's block table.

## Area

Only the detector and the logic are laid out, so the macro's area is not known yet.

| Block | Size | Area | From |
|---|---|---|---|
| pfd | 56.6 x 6.95 um | 389.1 um2 | drawn cell, hand run on commit 5344aa2 |
| logic | 219.92 x 219.92 um die | 20,635 um2 of cells (2,008 cells, without 607 tap cells and fill) | ORFS flow on commit af25c45 |

## Plots

![Frequency against band at vctrl 0.4 V and 1.3 V at the three corners](plots/tuning.png)

Band frequencies from the vco bench by `make tuning` on commit e577acd (schematic). The oscillator's tail filter came later, and the range and overlap figures above are the current ones.

![Lock transient from vctrl 0 V at 4.00 GHz, tt_27C_1v80](plots/lock_transient.png)

The model's lock from vctrl at 0 V at 4.00 GHz and tt_27C_1v80, the slowest of its eight feedback phases (model of commit 4060967 on the parameter file of the model bench run of commit 1726524, schematic block data). The flag comes at 1.200 us.

![Output phase noise by source at 4.00 GHz, tt_27C_1v80, estimate](plots/phase_noise.png)

Phase noise by source, an estimate from the same model run and parameter file. At 1 MHz the total is -102.9 dBc/Hz, with the pump at -105.0 dBc/Hz and the bias at -107.3 dBc/Hz.

![Drawn detector](plots/pfd_layout.png)

The drawn detector, rendered by `make layout-plot` from the gdstk layout.
