# Logic flow

The calibration logic (`mica_lock_logic`, the four files of `rtl/`) goes through the stock OpenROAD-flow-scripts flow at `$FLOW_HOME` on sky130hd, from synthesis to a routed and filled GDS. `flow/run.sh` runs it into `build/flow/` with two OpenROAD threads, always from an empty folder, because ORFS remakes no step when `flow/config.mk` changes. Yosys reads the SystemVerilog through its built-in read_slang (`SYNTH_HDL_FRONTEND = slang`). The flow's own `make lvs` is not used.

## Setup

| Item | Setting | Why |
|---|---|---|
| Floorplan | CORE_UTILIZATION 40, the platform's placement density of 0.60 | the router ends with no violation |
| Adders | ADDER_MAP_FILE cleared | the kit's ripple full adders missed setup cold (`doc/failures/flow-ripple-adder.md`) |
| Corners | slow ss_100C_1v60, slow_cold ss_n40C_1v60, fast ff_n40C_1v95 | at 1.60 V the cells are slower cold than hot; both supplies lie beyond the macro's 1.71 to 1.89 V |
| Hold repair | HOLD_SLACK_MARGIN 0.1 ns at every corner | keeps some margin after routing |
| Derate | 5 % early and late, cells and nets, every corner | set in the SDC |
| Corner report | `flow/corner_slack.tcl` after the final report | the stock report gives only the worst over all corners |

Synthesis runs on the platform's typical Liberty, and every later step times and repairs the three corners together. The final report extracts the routed block with OpenRCX and times it from that SPEF.

## Constraints

`flow/constraint.sdc` holds the two clocks, the ports and the crossings.

| Clock or port | Constraint | Reason |
|---|---|---|
| clk_logic | 16 ns | the reference divided by 4 in div4_tspc |
| clk_count | 13.6 ns | the oscillator divided by 64, at the divider chain's highest input of 4.7 GHz |
| both clocks | 0.2 ns setup and 0.05 ns hold uncertainty | |
| reg_addr, reg_wdata, reg_we | 4.0 ns late, 0.5 ns early, against clk_logic | a quarter of the period for the host |
| every output | 4.0 ns late, 0 early, against clk_logic, 20 fF load | a quarter of the period for the analog blocks, whose inputs are minimum kit gates |
| every input | driven by sky130_fd_sc_hd__buf_4 | |

The asynchronous paths keep a 4 ns bound and lose their hold check:

- rst_n is asserted asynchronously and released through the two-stage synchroniser of each domain (`reset_chain`, `counter.count_reset_chain`).
- lk comes from the lock detector's own flip-flop into `monitor.lk_meta`.
- The window enable crosses into clk_count through `counter.enable_chain`, and the Gray count crosses back into `counter.gray_meta`. These two carry `-ignore_clock_latency`, so the bound is on the data path alone.

The recovery and removal checks on the synchronised resets stay in their own clocks. The port budgets count from the clock edge at the port and not from the mean arrival at the registers, so they leave out the clock tree's latency of up to 1.36 ns on clk_logic.

## Results

The figures come from `signoff sim signoff/mica_lock.toml flow -j 2` on commit af25c45 (bench flow, tt_27C_1v80 in name only, extracted layout of the logic). A hand run of `make flow` just before that commit, and one in a fresh clone of commit 9ac47df with an empty HOME, gave the same figures to the last digit.

| Figure | Value |
|---|---|
| route_violations (router and antenna check) | 0 |
| setup_slack_ns, worst of the three corners | 2.728 ns (slow_cold) |
| setup slack at slow, fast | 2.818 ns, 3.649 ns |
| hold_slack_ns, worst of the three corners | 0.102 ns (fast) |
| hold slack at slow, slow_cold | 0.288 ns, 0.139 ns |
| cells without taps and fill | 2,008 |
| their area | 20,635 um2 |
| die | 219.92 x 219.92 um, with 607 tap cells |

In the whole CI run of 2fa4b9d, after the trim table changed, bench flow gave 0 route violations, setup slack 2.823, 2.731 and 3.651 ns at slow, slow_cold and fast, hold slack 0.283, 0.132 and 0.093 ns, and 1,961 cells in 20,656 um2 (18.4 CPU-minutes on two threads).

The worst setup path is the Gray crossing against its own 4 ns bound at slow_cold. The worst clk_logic path is the register read from reg_addr to reg_rdata at slow_cold, with 3.00 ns of slack in the flow's final report. The run took 3.7 minutes of wall time and 6.0 CPU-minutes on two threads, most of it in global and detailed routing.

## Not covered

- The routing figure is the detailed router's own count and the flow's antenna check. Neither Magic nor KLayout DRC has been run on the logic's GDS, and no LVS.
- The netlist holds a conb_1 tie cell, which can break the kit's npc.2 rule beside some cells unless it is padded before each legalisation. No placement padding is set, so a DRC deck may find it.
- The logic is not a configuration of kind block, so signoff does not time it, check its equivalence or read its SDC. The crossings above are taken from the RTL.
