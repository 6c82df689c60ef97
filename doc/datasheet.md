# MICA-Lock datasheet

MICA-Lock is a 4.0 GHz integer-N charge-pump PLL hard macro in SKY130 (sky130A, 1.8 V devices). A 250 MHz reference is compared with the oscillator divided by 16 in a prediction-based edge-blocking phase-frequency detector, which holds a reference or feedback edge that arrives during reset and replays it afterwards instead of losing it. A current-steering pump with a 4-bit trim drives a passive second-order filter, which tunes an NMOS-PMOS cross-coupled LC oscillator with a 4-bit MIM bank and MOS varactors. On-chip logic at 62.5 MHz starts the macro, picks the band, trims the pump from the band's measured gain and reports lock through a small register port.

Every figure below names the run that made it and says whether it comes from the schematic, from the capacitance-only extraction of a drawn block or from the loop model. The detector and the pump are drawn, and every transistor bench of the loop simulates both as their extractions, with the route between them in the core netlist; the oscillator, the dividers, the bias, the buffers, the lock detector, the presets and the filter are simulated from their schematics, and the coil is a pi model. The results table comes from the whole clean-clone CI run of commit 2fa4b9d (`.ci/run`, 104.8 minutes, SIGNOFF OPEN for the macro with the two pending rows below, SIGNOFF PASS for the drawn detector and pump).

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

The duty was searched at the slow, cold crossing (ss, -40 C, 1.71 V), where the schematic's search had found the least margin. There, with the detector and the pump extracted, the detector keeps the right sign down to 0.80 ns high (the least tried) and 0.70 ns low, so 40 to 60 % leaves 0.8 ns on the high time and 0.9 ns on the low time (hand runs of `bench/pfd_edges.py` judged over periods 3 to 5, in steps of 100 to 200 ps; the detector note, section Reference duty). A held edge is replayed in every period only from 1.60 ns high at +350 deg, 1.50 ns at +345 deg, and from 1.20 ns low, so a 40 % reference is at the edge of that: below it the detector still pumps the right way but with a small fraction of the charge. With 0.60 ns low or less it pumps the wrong way at -325 deg.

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

SEARCH and CHOOSE take 37,401 cycles, 598 us at 62.5 MHz. In the model the loop closes 603.6 us after the start of the run at 4.00 GHz, and 588.9 to 619.1 us after it over 4.10 to 3.90 GHz, at every corner (model bench, whole CI run of commit 2fa4b9d). Lock time counts from CLOSE to the later of the lock flag and the phase error settling within ±10 ps, and is given in the results below. The model's pump gives its full current from CLOSE, and leaves out the start of the pump's own bias, which en_cp powers from the same edge.

The lock monitor samples lk once a cycle. Four bad samples in a row clear locked and set the sticky lock_lost, which stays set until CTRL bit 4 is written. The lock window, the narrower of its two sides, is 113 ps at tt_27C_1v80, 156 ps at ss_125C_1v71 and 97 ps at ff_n40C_1v89 (model bench, same run, lockdet on its schematic with the detector extracted).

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

One gain count is 0.8138 MHz/V of oscillator gain at nominal supply. The trim holds g·Icp·Kvco at 13,500 uA·MHz/V with the detector-pump gain g = 1.25, the centre of the model bench's slopes at its nine lock points with both drawn blocks extracted (the logic note, section on the trim table).

## Results

<!-- datasheet:begin -->
Figures from `signoff run signoff/mica_lock.toml` on commit 2fa4b9d, read from its values.csv by `doc/datasheet_table.py`, which writes this table. Where a row holds several values at a corner they are given in the order the bench printed them, or as a range over more than three.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | From | Status |
|---|---|---|---|---|---|---|
| Lowest frequency covered | at most 3.9 GHz | 3.639 | 3.459 | 3.787 | schematic | met |
| Highest frequency covered | at least 4.1 GHz | 4.332 | 4.207 | 4.431 | schematic | met |
| Overlap of adjacent bands | at least 30 % | 48.88 | 43.92 | 51.99 | schematic | met |
| Oscillator swing at the slow corner | at least 0.45 V |  | 0.4674 |  | schematic | met |
| Wrong-sign phases within ±350 deg | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Wrong-sign divided clocks, 125 to 500 MHz | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Reference spur | at most -42 dBc |  | -78.56 |  | schematic, pfd and cp extracted | met |
| Static phase error, no mismatch | at most 50 ps | 14.18 | 10.79 | 14.87 | schematic, pfd and cp extracted | met |
| Static phase error over 16 mismatch samples | at most 50 ps | 7.417 to 41.18 |  |  | schematic, pfd and cp extracted | met |
| Bandwidth at 3.90 / 4.00 / 4.10 GHz | 2.5 to 3.5 MHz | 2.957 / 2.969 / 2.884 | 3.008 / 3.027 / 3.056 | 2.765 / 2.793 / 3.006 | model on blocks measured with pfd and cp extracted | met |
| Phase margin at 3.90 / 4.00 / 4.10 GHz | at least 55 deg | 60.72 / 60.73 / 60.68 | 61.44 / 61.42 / 61.38 | 58.52 / 58.61 / 59.2 | model on blocks measured with pfd and cp extracted | met |
| Lock time from vctrl 0 V / VDD at 4.00 GHz | at most 2.0 us | 1.216 / 1.04 | 1.716 / 1.608 | 1.252 / 1.148 | model on blocks measured with pfd and cp extracted | met |
| Lock time, stretch | at most 1.0 us | 1.216 / 1.04 | 1.716 / 1.608 | 1.252 / 1.148 | model on blocks measured with pfd and cp extracted | not met (stretch, gates nothing) |
| Integrated jitter, 10 kHz to 100 MHz, estimate | at most 1.5 ps | 0.7054 |  |  | model on blocks measured with pfd and cp extracted | met |
| Integrated jitter, stretch | at most 1.1 ps | 0.7054 |  |  | model on blocks measured with pfd and cp extracted | met (stretch, gates nothing) |
| Power in lock, judged at tt | at most 35 mW | 16.19 |  |  | schematic, pfd and cp extracted | met |
| Settling run reaches and holds lock | at least 1 | 1 | 1 | 1 | schematic, pfd and cp extracted | met |
| Ten cycles: count errors | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Ten cycles: wrong-sign cycles | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Ten cycles: cycles judged | at least 8 | 20 | 18 | 20 | schematic, pfd and cp extracted | met |
| Model against the settling run | at most 20 % | 4.8 | 5.022 | 5.955 | schematic, pfd and cp extracted | met |
| Ten-cycle charge slope against the model's | at most 10 % | 23.21 | 10.81 | 2.784 | schematic, pfd and cp extracted | pending, not met |
| Bias start from enable at -40 / 125 C | at most 4100 ns | 19.49 / 28.52 | 27.17 / 37.1 | 15.01 / 34.09 | schematic | met |
| Oscillator start from enable at -40 / 125 C | at most 1024 ns | 81.78 / 70.41 | 124.4 / 99.43 | 58.19 / 50.4 | schematic | met |
| Missing-edge region: wrong sign | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Missing-edge region: stuck points | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Detector start states: late resets | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Detector start states through the close | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Detector release edges | at most 0 | 0 | 0 | 0 | schematic, pfd and cp extracted | met |
| Detector start states without the clear | at most 0 | 16 | 16 | 16 | schematic, pfd and cp extracted | pending, not met |
| Logic bench failures | at most 0 | 0 |  |  | logic with the model | met |
| Logic bench cases | at least 6 | 12 |  |  | logic with the model | met |
| Logic routing violations | at most 0 | 0 |  |  | routed logic, extracted | met |
| Logic setup slack, slow corners | at least 0 ns | 2.731 |  |  | routed logic, extracted | met |
| Logic hold slack, fast corner | at least 0 ns | 0.0928 |  |  | routed logic, extracted | met |
<!-- datasheet:end -->

Oscillator rows are transistor benches on the schematic. Detector, pump, spur, static error, the loop's settling and ten-cycle runs and power are transistor benches with the detector and the pump extracted. Bench spe holds vctrl with a voltage source, so its static phase error leaves out vctrl's ripple, which the loop's own rest phase includes (loop bench, zero_charge_ps). The loop bench, with vctrl on its filter, put the macro's rest phase at 12.61, 20.13 and 10.00 ps at tt, ss and ff, where its pump curve with vctrl held, at the loop's trim and fitted lock voltage (trims 2, 1 and 4 at 0.806, 0.874 and 1.061 V), crossed zero at 13.76, 0.29 and 15.22 ps (whole CI run of 3a52edd, which gave every figure of the table above as the run of 2fa4b9d). The held figure can therefore read on either side of the loop's rest phase, by up to 20 ps at ss, and no mismatch sample has been run with vctrl on its filter. Bandwidth, phase margin, lock time and jitter are the loop model on block data measured at the same corner with both blocks extracted. Bandwidth and phase margin take g from the pump curve with vctrl held, which is steeper than the macro's own slope in the ten-cycle runs (open items). The spur row and both jitter rows are judged at one corner only, and the model bench withholds the jitter estimate at ss and ff because the noise inputs are measured at tt alone. Random jitter is an estimate from .noise on the pump and bias and from the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient. At tt the estimate splits into the pump 0.571 ps, the bias 0.402 ps, the oscillator 0.086 ps and the filter resistor 0.052 ps (model bench, same run). Power at ss and ff is printed by the same loop bench and not judged (section Power). The bias and oscillator start rows run at -40 and 125 C at each corner. The logic and flow rows stand in the tt column in name only: the logic bench sees no transistor corner, and the flow times the logic at the kit's slow, slow-cold and fast cell corners with a 5 % derate (the flow note).

The calibration's picks and the loop at the nine lock points, from the model bench of the same run:

| Corner | Output | Band | Trim | g | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 3.90 / 4.00 / 4.10 GHz | 9 / 6 / 4 | 4 / 3 / 2 | 1.241 / 1.208 / 1.197 | 2.957 / 2.969 / 2.884 | 60.72 / 60.73 / 60.68 |
| ss_125C_1v71 | 3.90 / 4.00 / 4.10 GHz | 5 / 3 / 1 | 3 / 2 / 1 | 1.261 / 1.266 / 1.281 | 3.008 / 3.027 / 3.056 | 61.44 / 61.42 / 61.38 |
| ff_n40C_1v89 | 3.90 / 4.00 / 4.10 GHz | 13 / 10 / 7 | 5 / 4 / 3 | 1.146 / 1.144 / 1.215 | 2.765 / 2.793 / 3.006 | 58.52 / 58.61 / 59.20 |

g is the slope of the pump charge near lock over Icp. The trim table's g = 1.25 lies within the 5 % that the pump_gain_ratio item asks of it at 7 of the nine points, and the code at 4.10 GHz at ss_125C_1v71, where Kvco is highest, is 1, below the 2 to 13 that the architecture asks for (both pending, below).

The start states without the clear are 16 of 32 runs at every corner. From the 8 starts with one flip-flop set, the edge blocking holds and replays the other edge through each reset, so the detector keeps a whole-cycle error and pumps the way of the set flip-flop. The detector is cleared while en_cp is low, and every start closes right through the clear. A glitch on ref in lock can still leave such a state, which the loop works off by a cycle slip (model, with the blocking gates shut at once; not run on transistors).

The drawn blocks have their own sign-off configurations, run in the same CI run: `signoff/pfd.toml` (reset overlap on the extraction, 200 to 400 ps) and `signoff/cp.toml` (up and down current match at trim 7 within 3 %), each with DRC in Magic and KLayout and LVS. The reset overlap on the extraction was 291.4, 384.0 and 230.5 ps at tt, ss and ff, the pump's current match 0.87, 2.28 and 0.63 %, both configurations were clean in both DRC decks and matched in LVS, and the planted via fault of the pump was caught.

### Open items

The macro is not signed off while these items stand on the pending list. The list in `signoff/pending` gives each with its figures and reason.

| Item | State |
|---|---|
| Detector start states without the clear | 16 of 32 runs at every corner, see above |
| Ten-cycle slope against the model | 23.2 % at tt, 10.8 % at ss and 2.8 % at ff against 10 % |
| Detector-pump gain g | within 5 % of 1.25 at 7 of the nine lock points; not measured over the mismatch samples on both extractions |
| Trim codes at the fast-Kvco points | code 1 at 4.10 GHz at ss, below the 2 to 13 of the architecture, because the unit current is still 8 uA |
| Pump wiring on sup | 70.0 fF against the architecture's 40 fF |
| Static phase error read over one cycle | the charge of one reference cycle moves by more than the search's tolerance from cycle to cycle, so the last 10 ps of the figure is not settled |
| Oscillator start-up loop gain | 2.16 in band 15 at ss_125C_1v71 and 1.62 at ss, -40 C, 1.71 V against the architecture's 2.5; the oscillator still starts (vco_start_from_enable above) |
| Cycle slip on transistors | whether a whole-cycle state from a glitch in lock lasts has not been run on transistors |
| Ten-cycle start span | the pump-off check judges four feedback periods, not the eleven that the ten cycles span |
| This datasheet | the macro's area is not known, because only the detector, the pump and the logic are drawn |
| CI budget | the whole CI is over its CPU aim (README, section CI) |

## Power

Power in lock is 16.19 mW at tt_27C_1v80, 14.45 mW at ss_125C_1v71 and 18.55 mW at ff_n40C_1v89 (loop bench, whole CI run of 2fa4b9d, the mean supply current over the last eight reference cycles of its ten-cycle runs), against the specification's 35 mW at typical.

The blocks' shares at tt_27C_1v80 come from `bench/power_split.py`, which reran that run's late ten-cycle deck with each block of the core on a 0 V supply source of its own, over the same window (13.14 to 45.14 ns; a hand run of the script on the CI run's deck; `make power-split` runs the loop bench at tt and then the same script on its deck, and has not been run whole). The blocks add up to the whole supply to the last digit shown. The detector and the pump are extracted, every other block is on its schematic.

| Block | Budget at typical | Supply current | Power |
|---|---|---|---|
| vco (core and tail) | 3.0 mA | 3.164 mA | 5.696 mW |
| outbuf | 3.0 mA | 2.793 mA | 5.027 mW |
| div2_cml | 1.5 mA | 1.542 mA | 2.776 mW |
| cp | 0.6 mA | 0.559 mA | 1.006 mW |
| cml2cmos | 0.6 mA | 0.331 mA | 0.595 mW |
| bias | 0.3 mA | 0.312 mA | 0.561 mW |
| pfd | 0.2 mA | 0.145 mA | 0.262 mW |
| div8_tspc | 0.5 mA | 0.095 mA | 0.170 mW |
| refbuf | 0.05 mA | 0.026 mA | 0.047 mW |
| lockdet | 0.05 mA | 0.011 mA | 0.020 mW |
| div4_tspc, two (logic clock and count) | 0.1 mA | 0.008 mA each | 0.014 mW each |
| vpreset | 20 uA while selected | 0.000 mA, none selected | 0.000 mW |
| whole supply | | 8.993 mA | 16.188 mW |

The budgets are those of the architecture's block table. The oscillator, div2_cml and the bias draw 3 to 5 % over theirs, and the total is within the specification with 19 mW to spare. The power row's 16.19 mW is the larger of the two ten-cycle runs, 0.002 mW above this one.

## Area

Only the detector, the pump and the logic are drawn, so the macro's area is not known.

| Block | Size | Area | From |
|---|---|---|---|
| pfd | 56.6 x 6.95 um | 389.1 um2 | drawn cell (`layout/pfd_cp.py`); area from `signoff run signoff/pfd.toml` in the same CI run, size from the detector note |
| cp | 156.4 x 111.9 um | 17,505 um2 | drawn cell (`layout/pfd_cp.py`); area from `signoff run signoff/cp.toml` in the same CI run, size from the layout note |
| logic | 219.92 x 219.92 um die | 20,656 um2 of cells (1,961 cells, without tap cells and fill) | ORFS flow, bench flow in the same CI run |

## Plots

![Frequency against band at vctrl 0.4 V and 1.3 V at the three corners](plots/tuning.png)

Band frequencies at vctrl 0.4 and 1.3 V from the vco bench in the whole CI run of commit 2fa4b9d (schematic), drawn by `bench/plot_tuning.py`, the plotter of `make tuning`, from that run's tuning tables.

![Lock transient from vctrl 0 V at 4.00 GHz, tt_27C_1v80](plots/lock_transient.png)

The model's lock from vctrl at 0 V at 4.00 GHz and tt_27C_1v80, the slowest of its eight feedback phases, drawn by `make model-plots` from the parameter file that the model bench wrote in the same run (block data measured with the detector and the pump extracted). The flag comes at 1.216 us.

![Output phase noise by source at 4.00 GHz, tt_27C_1v80, estimate](plots/phase_noise.png)

Phase noise by source, an estimate from the same model run and parameter file. At 1 MHz the total is -103.0 dBc/Hz, with the pump at -105.2 dBc/Hz and the bias at -107.2 dBc/Hz.

![Drawn detector](plots/pfd_layout.png)

![Drawn pump](plots/cp_layout.png)

The drawn detector and pump, rendered by `make layout-plot` from the gdstk layouts.
