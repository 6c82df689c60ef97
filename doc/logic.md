# Calibration logic

The logic starts the macro, picks the oscillator band, trims the pump from the band's measured gain and watches lock. It is synthesisable SystemVerilog in `rtl/`, clocked by clk_logic (62.5 MHz, the reference divided by 4), with the top module `mica_lock_logic`. It follows the Logic section of the MICA-Lock architecture with the fixes DR-4, DR-5, DR-6 and DR-8 of the design review of the plan, and DR-13 of the review of the corners (the trim on the loop gain).

| File | Contents |
|---|---|
| `rtl/mica_lock_logic.sv` | top level, reset synchroniser, registers |
| `rtl/mica_lock_sequencer.sv` | state machine, band search, band choice, trim table |
| `rtl/mica_lock_counter.sv` | clk_count window counter and its crossing |
| `rtl/mica_lock_monitor.sv` | lk synchroniser and lock runs |
| `rtl/trim_table.py` | generator of the trim table from the detector-pump gain |

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_logic | in | 1 | 62.5 MHz logic clock |
| rst_n | in | 1 | asynchronous reset, asserted asynchronously and released on clk_logic |
| clk_count | in | 1 | fvco/64, asynchronous to clk_logic |
| lk | in | 1 | lock-detector flip-flop, asynchronous, 1 while the phase error is inside the window |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, taken on the rising edge of clk_logic |
| reg_rdata | out | 8 | read data, combinational from reg_addr |
| band | out | 4 | bank code, 0 has every capacitor off (highest frequency) |
| trim | out | 4 | pump trim, Icp = 8 uA x (12 + trim) |
| en_bias, en_vco, en_cp, en_out | out | 1 each | enables |
| sel_lo, sel_mid, sel_hi | out | 1 each | vctrl presets VDD/3, VDD/2, 2·VDD/3, never more than one high |
| locked, cal_done, cal_fail, lock_lost | out | 1 each | status, the same as STATUS bits 0 to 3 |

Every output except reg_rdata comes straight from a flip-flop, so the analog blocks never see a decoding glitch. reg_rdata is a multiplexer of flip-flops selected by reg_addr, and a read returns the value in the same cycle.

## Sequence

Clearing CTRL.enable sends every state to OFF in one cycle. The state code is STATUS bits 7:4.

| Code | State | Outputs | Leaves when |
|---|---|---|---|
| 0 | OFF | every enable and preset off, band and trim held | enable set |
| 1 | BIAS | en_bias | 256 cycles |
| 2 | START | en_bias, en_vco, en_out, band 8, trim 8, sel_mid | 64 cycles, to MANUAL if CTRL.manual is set, else to SEARCH |
| 3 | SEARCH | as START, band is the trial code | four counts of 512 cycles at VDD/2 |
| 4 | CHOOSE | as START, band is the candidate, sel_lo or sel_hi instead of sel_mid | four counts of 8192 cycles |
| 5 | CLOSE | band and trim chosen, presets off, en_cp | 1 cycle |
| 6 | ACQUIRE | as CLOSE | lock (to LOCKED), or 1024 cycles (first time back to SEARCH, then FAIL) |
| 7 | LOCKED | as CLOSE | loss of lock with CTRL.relock set, or a start command (to SEARCH) |
| 8 | MANUAL | band from BAND_SET, trim from TRIM_SET, presets off, en_cp | CTRL.manual cleared (to SEARCH) |
| 9 | FAIL | every enable and preset off, band and trim held | enable cleared |

A start command (CTRL bit 1, self-clearing) restarts the calibration at SEARCH from SEARCH, CHOOSE, CLOSE, ACQUIRE or LOCKED, and is ignored elsewhere. Setting CTRL.manual in any of those states goes to MANUAL at once. The retry allowance of ACQUIRE is renewed whenever a calibration starts from START, a start command, relock or MANUAL.

### Band search

Each search step counts clk_count over a window of W = 512 logic cycles at VDD/2. At the target, fvco/64 equals clk_logic, so the window holds W counts. A count above W means that the oscillator is fast, so the trial bit is kept (more capacitance). The trial codes are 8, then 4 or 12, and so on, MSB first. The result b is the highest code whose count exceeded W, or 0 if none did, so band b runs above the target at VDD/2 and band b + 1 below it.

Before every count the preset must have stood for 512 cycles, because ladder, switch and filter settle with a 0.74 us time constant. The preset stays at VDD/2 through the search, so only its first count waits (448 cycles after the 64 of START).

### Band choice and gain

The candidates are b and b + 1, or 15 and 14 when b is 15, so that both end bands are counted (DR-8). Each candidate is counted over 8192 cycles at VDD/3 and then at 2·VDD/3, every count after 512 cycles of settling (DR-6). The band whose two counts sum nearer to 2 x 8192 (mean count nearer W) is kept, the search result on a tie (DR-4). The kept band's count difference (2·VDD/3 minus VDD/3) is its gain. The whole choice is made in the cycle that enters CLOSE, which sets band and trim, releases the preset and turns the pump on. That edge is the completion of band search from which lock time is counted (DR-5).

| Step | Cycles |
|---|---|
| BIAS and START | 320 |
| SEARCH, settling and four counts with their read-out | 2,540 |
| CHOOSE, four settling times, four counts with their read-out, and the choice | 34,861 |
| SEARCH and CHOOSE together | 37,401 (598 us) |

Each count is acted on one cycle after it arrives, with its sum and difference with the earlier count already registered, and the choice itself takes one more cycle before CLOSE. Both keep the adders apart from the state logic.

### Trim table

The loop gain is g·Icp·Kvco, where g is the detector-pump gain, the net charge per ps of phase error over Icp near lock. The trim holds that product at 13,500 uA·MHz/V (the architecture's frequency plan table). g is a design constant taken at the typical lock point, and only its spread over corners, control voltage and mismatch is left in the bandwidth budget.

The gain count n (the count difference between 2·VDD/3 and VDD/3 over 8192 cycles) converts to Kvco at nominal supply as

Kvco = n x 64 x 62.5 MHz / 8192 / (1.8 V / 3) = 0.8138 MHz/V per count.

The supply cancels from the trim, because Icp and the preset ladder both scale with VDD. With Icp = 8 uA x (12 + trim) the target asks for

n x (12 + trim) = 13,500 / (8 x 0.8138 x g) = 2073.6 / g,

which is 1658.9 for g = 1.25, so trim = 1658.9 / n - 12. We place the boundary between codes t and t + 1 at the geometric mean of their ideal counts, 1658.9 / sqrt((12 + t)(13 + t)), rounded up, so that the ratio error is the same on both sides of a boundary (4.1 % at the boundary of codes 0 and 1, 1.9 % at that of codes 14 and 15). The trim is the lowest code whose entry the count reaches.

We use g = 1.25, the centre of the model bench's slopes at its nine lock points (3.90, 4.00 and 4.10 GHz at the three corners) with both drawn blocks simulated as their extractions and the route between them in the core netlist. Those slopes ran 1.229 to 1.277 with the earlier table for 1.32 (model bench with `--out` at each corner, hand runs on the merged tree of this change, the tt run before its curve was centred on the measured skew), so the table's g lies within 2 % of each of them. The schematics of both blocks gave 1.143 at the typical lock point, the detector's first extraction 1.32, and the pump's first extraction up to 1.73 before it was drawn around a compact core (the layout note). With the table for 1.25 the same bench gives g of 1.241, 1.208 and 1.197 at tt_27C_1v80, 1.261, 1.266 and 1.281 at ss_125C_1v71 and 1.146, 1.144 and 1.215 at ff_n40C_1v89 (3.90, 4.00 and 4.10 GHz), with trims 4, 3 and 2, 3, 2 and 1, and 5, 4 and 3, and bandwidths of 2.765 to 3.056 MHz (model bench with `--out` at each corner on the tree of 42ee2aa, whose parameter files are the corner sets in `tests/cases/`). The centre of those nine slopes is 1.21, 3 % below the table's g, and the table was not generated again for it. The codes at the fast-Kvco points lie below the 2 to 13 that the architecture asks for, because the unit current is still 8 uA. The table is generated. `rtl/trim_table.py` holds g (DETECTOR_PUMP_GAIN) and writes the function `trim_floor` of the sequencer between its marker lines, together with the same g in the logic testbench and in the model's logic bench, which check the trim against the rule on their own. A new g is that one line changed and `make trim-table` run. `make trim-table-check`, which `make unit` runs through `tb/rtl_unit.sh`, fails when a committed file differs from what the committed g gives. With g = 1 the script gives the earlier table, which centred Icp·Kvco.

| Trim | Lowest count | Kvco at that count (MHz/V) | Icp (uA) |
|---|---|---|---|
| 0 | 133 | 108.2 | 96 |
| 1 | 123 | 100.1 | 104 |
| 2 | 115 | 93.6 | 112 |
| 3 | 108 | 87.9 | 120 |
| 4 | 101 | 82.2 | 128 |
| 5 | 95 | 77.3 | 136 |
| 6 | 90 | 73.2 | 144 |
| 7 | 86 | 70.0 | 152 |
| 8 | 81 | 65.9 | 160 |
| 9 | 78 | 63.5 | 168 |
| 10 | 74 | 60.2 | 176 |
| 11 | 71 | 57.8 | 184 |
| 12 | 68 | 55.3 | 192 |
| 13 | 66 | 53.7 | 200 |
| 14 | 63 | 51.3 | 208 |
| 15 | 0 | | 216 |

At a Kvco of 80 MHz/V a count of 98.3 gives trim 5, Icp = 136 uA and g·Icp·Kvco = 13,600. `python3 rtl/trim_table.py --list` prints the table for the committed g.

### Calibration failures

The calibration goes to FAIL (cal_fail) when:
- any count in SEARCH or CHOOSE is zero (a stopped oscillator);
- band 0 counted at 2·VDD/3 is below 8192 (the target lies above the range);
- band 15 counted at VDD/3 is above 8192 (the target lies below the range);
- either candidate's gain is below the floor of 40 counts;
- ACQUIRE times out a second time.

The lowest Kvco of the plan, 70 MHz/V at 1.71 V, gives a gain of 70 x 0.57 V / 64 x 131.072 us = 81.7 counts. We set the floor at half of that, 40 counts (33 MHz/V at nominal supply). A band with half of its lowest planned gain still calibrates, with the trim at 15. A divider that free-runs whatever the band and preset gives a difference of 0 ± 2 counts (two asynchronous counts), twenty times below the floor. A negative gain also fails.

## Lock monitor

lk passes through two flip-flops and is sampled once a logic cycle. ACQUIRE and LOCKED count runs of samples:
- 16 good samples in a row set locked;
- 4 bad samples in a row while locked clear locked and set the sticky lock_lost.

A single sample sees one reference cycle in four. We ask for a run of 4 (64 ns) before declaring a loss, so that one reference or supply disturbance does not throw away a good lock and, with relock set, a 0.6 ms calibration. A real loss keeps the phase error outside the window for many reference cycles and is still seen within 100 ns.

The monitor runs in CLOSE, ACQUIRE, LOCKED and MANUAL, and is cleared elsewhere. locked rises on the sixteenth good sample, one cycle before the state code shows LOCKED, and so no earlier than 18 cycles (288 ns) after CLOSE, two of them in the synchroniser. After a loss without relock the state stays LOCKED, locked returns after a new run of 16 good samples, and lock_lost stays set until CTRL bit 4 is written. Setting relock while the lock is lost in LOCKED restarts SEARCH at once. A loss in MANUAL only sets the flag.

## Counter

The counter lives in the clk_count domain. The window enable is a clk_logic flip-flop that passes through two clk_count flip-flops, so both ends of the window move by the same latency and the window holds W counts within ±1. The count is kept in gray code and crosses into clk_logic through two flip-flops on every bit, so a sample taken while it changes is off by at most one. The value is taken as the difference between the count sampled four cycles after the window closes and the count sampled when it opened, so the counter is never cleared across the domains.

| Event | clk_logic edges after the window closes |
|---|---|
| last possible count (two clk_count periods, 37.6 ns at 3.4 GHz) | within 3 |
| gray value sampled into clk_logic | 4 |
| decoded to binary | 6 |
| difference formed a byte at a time | 7 |
| COUNT updated, result handed to the sequencer | 8 |

The four-cycle sample holds for an oscillator above 2 GHz. A window that is dropped by a restart still waits out its read-out before the next opens. We keep the difference rather than clearing the counter at the start of a window, because a clear in the clk_count domain needs clk_count edges: an oscillator that stops between two windows would leave the old count in place instead of giving zero.

## Reset

rst_n clears a two-flip-flop synchroniser asynchronously, and its output clears every clk_logic flip-flop, so reset takes effect at once and is released on a clock edge. The clk_count domain has its own two-flip-flop synchroniser on rst_n, and stays in reset until clk_count runs, which is harmless because it only counts inside a window. Every flip-flop has a reset value, and band and trim reset to 0. A register write is taken no earlier than the third rising edge of clk_logic after rst_n rises, because the first two release the synchroniser.

## Registers

| Address | Register | Bits |
|---|---|---|
| 0x0 | CTRL (rw) | 0 enable, 1 start (self-clearing, reads 0), 2 manual band and trim, 3 relock on loss, 4 clear loss flag (self-clearing, reads 0) |
| 0x1 | BAND_SET (rw) | 3:0 |
| 0x2 | TRIM_SET (rw) | 3:0 |
| 0x3 | STATUS (ro) | 0 locked, 1 cal_done, 2 cal_fail, 3 lock_lost, 7:4 state code |
| 0x4 | BAND (ro) | 3:0, the band output |
| 0x5 | TRIM (ro) | 3:0, the trim output |
| 0x6, 0x7 | GAIN (ro) | last gain difference in two's complement, low and high byte |
| 0x8, 0x9 | COUNT (ro) | last count, low and high byte |

Other addresses read 0. GAIN holds the kept band's gain after a calibration, and the last measured difference after a FAIL in CHOOSE. cal_done is set from CLOSE through LOCKED.

## Timing constraints for the flow

clk_logic (16 ns) and clk_count (up to 73 MHz, 13.6 ns at 4.7 GHz) are asynchronous. The crossings are the window flip-flop into `counter.enable_chain`, the gray register into `counter.gray_meta`, lk into `monitor.lk_meta`, and rst_n into both synchronisers. The SDC in `flow/` bounds each of them by a maximum delay with no hold check, which keeps the gray bus's skew far below one clk_count period (`doc/flow.md`).

## Verification

| Check | Command | Result |
|---|---|---|
| Verilator 5.046 lint, -Wall | `make rtl-lint` | no warning |
| Yosys synthesis through read_slang | `make rtl-synth` | 1,701 generic cells, 369 flip-flops, no latch |
| Yosys mapped onto sky130_fd_sc_hd, then OpenSTA, by hand, with the earlier trim table | not a make target | 1,604 cells, 17,070 um²; clk_logic setup slack 4.22 ns at ss_100C_1v60, 10.27 ns at tt_025C_1v80, 11.41 ns at ff_n40C_1v95 |
| Icarus 13 reset test | `make reset-test` | reset_unknowns = 0 over 12 checks |
| Icarus 13 testbench | `make logic-tb` | 17 cases, 0 failures, 15 s on one core |
| Trim table against its generator | `make trim-table-check` | matches g = 1.25 |

The reset test starts with every flip-flop unknown and checks all 27 output bits (reg_rdata at all 16 addresses) at power-up without a clock, with clocks, and after release. It then asserts reset off the clock edges in SEARCH, in CHOOSE and in MANUAL, with both clocks running, and checks at once, while held and after release.

The testbench drives clk_count from a behavioural oscillator whose frequency follows band and vctrl (16 bands of 46.7 MHz, Kvco 40 to 115 MHz/V), with vctrl following the presets through a 0.74 us time constant. It is not the model. It checks the band choice against the band nearest the target at VDD/2 (within the 0.5 MHz that one count of the mean resolves), the gain and trim, lock, the end bands 0 and 15, the failure cases, the count of a fixed 3.7 and 4.7 GHz input, a restart in CHOOSE, loss of lock with and without relock, manual mode and the registers. The same testbench also passes when built by Verilator 5.046 with `--binary --timing`. `tb/rtl_unit.sh` runs these checks and is part of `make unit`.

The timing run by hand mapped the netlist with abc at a 16 ns target and timed it in OpenSTA without placement, wires or clock tree, with the two clocks asynchronous, 2 ns of input and output delay on the register port, and the reset fan-out not yet buffered. The clk_count domain had 9.09 ns of slack at ss_100C_1v60 against a 13.6 ns period. The run only shows that no logic path is long, and the flow's figures are the ones that count.
