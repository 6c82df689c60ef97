# MICA-Lock

MICA-Lock is a 4.0 GHz integer-N charge-pump PLL hard macro in SKY130 (sky130A, 1.8 V devices). A 250 MHz reference is compared with the oscillator divided by 16 in a prediction-based edge-blocking phase-frequency detector, whose input transmission gates are opened by the predicted reset so that no reference or feedback edge is lost during reset. A current-steering pump with a 4-bit trim drives a passive second-order filter, which tunes an NMOS-PMOS cross-coupled LC oscillator with a 4-bit MIM bank and MOS varactors. The macro runs from 1.8 V (5 % either way) over -40 to 125 C. Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID and delay tables made in ngspice.

```
          +--------+ ref +-----+ up,dn +----+ vctrl +--------------+ outp,outn +--------+
refclk -->| refbuf |--+->| pfd |--+--->| cp |--+--->| vco          |--+------->| outbuf |--> clkout 4.0 GHz
          +--------+  |  +-----+  |    +----+  |    | (coil: pi,   |  |        +--------+
                      |     ^ fb  |      ^     |    |  outside)    |  |
                      |     |     v      |trim +--> lpf, vpreset   +--+  band[3:0]
                      |     |  lockdet   |                            |
                      |     |     | lk   |                            v
                      |     +-- div8_tspc <-- cml2cmos <-- div2_cml <-+
                      |     |
                      v     +--> div4_tspc --> clk_count (fvco/64)
                  div4_tspc --> clk_logic 62.5 MHz
bias (constant gm) --> vco tail, div2_cml, outbuf
```

## Blocks

One subcircuit a file in `netlist/`, instantiated by the top level `netlist/mica_lock_core.spice`.

| Block | Ports | What it is |
|---|---|---|
| refbuf | refin ref vdd vss | reference input buffer |
| pfd | ref fb en up upb dn dnb vdd vss | edge-blocking detector; en (en_cp) low clears both flip-flops and releases the held clocks (`doc/detector.md`) |
| cp | up upb dn dnb trim3 trim2 trim1 trim0 en vctrl vdd vss | current-steering pump, Icp = 8 uA x (12 + trim), with its dummy follower (`doc/pump.md`) |
| lpf | vctrl vss | R = 15 kOhm, C1 = 20 pF, C2 = 0.76 pF |
| vpreset | vctrl sel_lo sel_mid sel_hi vdd vss | VDD/3, VDD/2 and 2·VDD/3 presets for calibration |
| vco | outp outn vtune band3 band2 band1 band0 en ibias vdd vss | NMOS-PMOS LC core with the 4-bit MIM bank and sliced varactors |
| coil | a b vss | pi model of the coil, outside every drawn cell |
| div2_cml | inp inn outp outn ibias en vdd vss | CML divide-by-2, tail off while en_vco is low |
| cml2cmos | inp inn out vdd vss | CML to CMOS converter |
| div8_tspc, div4_tspc | clk out vdd vss | TSPC dividers (feedback, logic clock, count clock) |
| outbuf | inp inn en ibias clkout vdd vss | CML-to-CMOS output buffer |
| bias | en ibias_vco ibias_div ibias_c2c ibias_out vdd vss | constant-gm bias with start-up |
| lockdet | up dn lk vdd vss | lock detector, a flip-flop that samples up·dn at (up + dn) delayed by about 120 ps |

## Logic block

The calibration logic is placed and routed by the stock ORFS flow on sky130hd (`flow/`, described in `doc/flow.md`), with no routing violation and no negative slack at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 under a 5 % derate.

| Cells | Cell area | Die |
|---|---|---|
| 1,961 | 20,656 um² | 219.92 x 219.92 um |

The cells and their area leave out the tap and fill cells. The figures come from bench flow in the whole CI run of 2fa4b9d (extracted layout of the logic), where the worst setup slack was 2.731 ns (slow, -40 C) and the worst hold slack 0.093 ns (fast). Bench flow does not print the tap cells; the flow note gives 607 for the run of af25c45.

## Results

The macro is not signed off. The results table below comes from the whole clean-clone CI run of 2fa4b9d, in which the pump drawn around its compact switching core, the detector with its shielded halves and the route between them in the core netlist run in every bench of `signoff/mica_lock.toml` as their capacitance-only extractions. Every locked row is met at every corner on both extractions, and what stays on `signoff/pending` is the detector's start states without the clear, the slope agreement between the ten-cycle runs and the model (23.2 % at tt), the spread of g, the trim codes at the fast-Kvco points, sup's wiring, the read cycle of bench spe, the oscillator's start-up gain, the slip on transistors, the span of the ten-cycle check, the macro's area for the datasheet and the CI budget. The From column says which cells were simulated as extractions. The datasheet's notes beside its results say under which conditions the static phase error (vctrl held), lock time (the pump's bias start left out) and bandwidth (g from the held-vctrl curve) are read.

<!-- results:begin -->
Figures from `signoff run signoff/mica_lock.toml` on commit 2fa4b9d. 

| Row | Limit | Figure | Worst value, corner | From | Status |
|---|---|---|---|---|---|
| range_low | <= 3.9 GHz | vco.cover_low_ghz | 3.7873 at ff_n40C_1v89 | schematic | met |
| range_high | >= 4.1 GHz | vco.cover_high_ghz | 4.20697 at ss_125C_1v71 | schematic | met |
| band_overlap | >= 30 % | vco.band_overlap_pct | 43.918 at ss_125C_1v71 | schematic | met |
| phase_sign | <= 0 | pfdcp.phase_sign_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| phase_points | >= 140 | pfdcp.phase_points | 140 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| frequency_sign | <= 0 | pfdcp.freq_sign_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| frequency_points | >= 15 | pfdcp.freq_points | 15 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| reference_spur | <= -42 dBc | spur.ref_spur_dbc | -78.56 at ss_125C_1v71 | schematic, pfd and cp extracted | met |
| static_phase_error_mismatch | <= 50 ps | spe.static_phase_error_ps | 41.181 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| static_phase_error | <= 50 ps | spe.static_phase_error_ps | 14.8712 at ff_n40C_1v89 | schematic, pfd and cp extracted | met |
| bandwidth | 2.5 to 3.5 MHz | model.bandwidth_mhz | 2.76465 at ff_n40C_1v89 | model on blocks measured with pfd and cp extracted | met |
| phase_margin | >= 55 deg | model.phase_margin_deg | 58.5222 at ff_n40C_1v89 | model on blocks measured with pfd and cp extracted | met |
| lock_time | <= 2.0 us | model.lock_time_us | 1.716 at ss_125C_1v71 | model on blocks measured with pfd and cp extracted | met |
| lock_time_stretch | <= 1.0 us | model.lock_time_us | 1.716 at ss_125C_1v71 | model on blocks measured with pfd and cp extracted | stretch (gates nothing), missed |
| jitter | <= 1.5 ps | model.rj_estimate_ps | 0.705354 at tt_27C_1v80 | model on blocks measured with pfd and cp extracted | met |
| jitter_stretch | <= 1.1 ps | model.rj_estimate_ps | 0.705354 at tt_27C_1v80 | model on blocks measured with pfd and cp extracted | stretch (gates nothing), met |
| lock_settled_typical | >= 1 | loop.settled | 1 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_count_typical | <= 0 | loop.count_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_sign_typical | <= 0 | loop.wrong_sign | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_corrections_typical | >= 8 | loop.corrections | 20 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_settled | >= 1 | loop.settled | 1 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_count | <= 0 | loop.count_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_sign | <= 0 | loop.wrong_sign | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| lock_corrections | >= 8 | loop.corrections | 18 at ss_125C_1v71 | schematic, pfd and cp extracted | met |
| model_agreement | <= 20 % | loop.model_error_pct | 5.95507 at ff_n40C_1v89 | schematic, pfd and cp extracted | met |
| power | <= 35 mW | loop.power_mw | 16.1897 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| logic_bench | <= 0 | logic.failures | 0 at tt_27C_1v80 | logic with the model | met |
| logic_cases | >= 6 | logic.cases | 12 at tt_27C_1v80 | logic with the model | met |
| logic_reset | <= 0 | logic.reset_unknowns | 0 at tt_27C_1v80 | logic with the model | met |
| flow_routing | <= 0 | flow.route_violations | 0 at tt_27C_1v80 | routed logic, extracted | met |
| flow_setup | >= 0 ns | flow.setup_slack_ns | 2.7314 at tt_27C_1v80 | routed logic, extracted | met |
| flow_hold | >= 0 ns | flow.hold_slack_ns | 0.0928 at tt_27C_1v80 | routed logic, extracted | met |
| loop_slope_agreement | <= 10 % | loop.slope_error_pct | 23.2087 at tt_27C_1v80 | schematic, pfd and cp extracted | pending: the ten-cycle runs' charge slope on both extractions is 0.1117 fC/ps against the model's secant of 0.1382 fC/ps over the same phases at tt_27C_1v80, 23.7 % against 10 %, and 10.9 % at ss_125C_1v71 (0.0963 against 0.1067 fC/ps), while ff_n40C_1v89 meets it with 2.6 % (loop bench, hand runs on commit 50f4104, every other loop row met at the three corners); with the pump's schematic the same bench gave 8.84 % at tt and 4.65 % at ss (doc/loop.md); the model's curve is measured with vctrl held, while vctrl moves by each cycle's charge in the ten cycles, and the pump's extraction widened the difference; the cause is not traced yet, and the model's bandwidth rests on the steeper curve |
| bias_start_from_enable | <= 4100 ns | biasstart.bias_start_ns | 37.0993 at ss_125C_1v71 temp=125 | schematic | met |
| vco_start_from_enable | <= 1024 ns | vcostart.vco_start_ns | 124.443 at ss_125C_1v71 temp=-40 | schematic | met |
| vco_swing_slow | >= 0.45 V | vco.swing_v | 0.467369 at ss_125C_1v71 | schematic | met |
| phase_margin_typical | >= 55 deg | model.phase_margin_deg | 60.6812 at tt_27C_1v80 | model on blocks measured with pfd and cp extracted | met |
| edge_region_sign | <= 0 | pfdedge.sign_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| edge_region_points | >= 24 | pfdedge.points | 24 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| edge_region_reset | <= 0 | pfdedge.stuck_points | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| edge_region_reset_typical | <= 0 | pfdedge.stuck_points | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| pfd_start_reset | <= 0 | pfdstates.late_resets | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| pfd_start_states | <= 0 | pfdstates.wrong_sign | 16 at tt_27C_1v80 | schematic, pfd and cp extracted | pending: 16 of 32 runs at every corner without the clear (bench pfdstates, before the pump's extraction went into the loop): from the 8 starts with one flip-flop set, the edge blocking holds and replays the other edge through each reset, so the detector keeps a whole-cycle error and pumps 177 to 480 fC a cycle the way of the set flip-flop; the detector is now cleared while en_cp is low and every start closes right (pfd_close_states and pfd_release_edge met at every corner), but a glitch on ref in lock can still leave such a state, which the loop works off by a cycle slip (doc/failures/pfd-start-whole-cycle.md) |
| pfd_close_states | <= 0 | pfdstates.close_wrong_sign | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
| pfd_release_edge | <= 0 | pfdstates.release_errors | 0 at tt_27C_1v80 | schematic, pfd and cp extracted | met |
<!-- results:end -->

The table is written by `doc/results_table.py` from the report.json of a whole run.

## Logic and model

The calibration logic is SystemVerilog in `rtl/` (start-up sequencer, binary band search with a two-candidate choice, trim table, lock monitor, registers), described in `doc/logic.md`. The trim table holds g·Icp·Kvco at 13,500 uA·MHz/V, where g is the detector-pump gain at the typical lock point, and `rtl/trim_table.py` writes it from that one figure (g = 1.25, the centre of the model bench's nine lock-point slopes with both drawn cells extracted). The loop model in `model/` is an event-driven C++ loop around the Verilated logic, described in `doc/model.md`, with its parameter format in `model/README.md`. The model bench (`bench/model.py`, `doc/model-bench.md`) measures every block on transistors at its corner and runs the model on those figures. The logic bench runs the Verilated logic around the model's analog part on the corner sets in `tests/cases/`, which `make corner-sets` copies from the parameter files of model bench runs (`tests/cases/make_params.py`, each set naming its run). The model's lock transient from vctrl 0 V and its phase noise by source at 4.00 GHz, both model estimates at tt_27C_1v80, are plotted in `doc/model.md`.

## Layout

The detector and the pump are drawn by `layout/pfd_cp.py`, a gdstk script that places the kit's devices by hand in rows with hand-drawn straps, and `make` writes `build/gds/pfd.gds`, `build/gds/cp.gds` and the LVS copies of their schematics. The detector has one row of pfets over one row of nfets, with the two input halves as mirror images on either side of the reset gate. The pump has interleaved rows of up and down units with dummies at the row ends, a compact switching core of four short rows at the edge that faces the detector (the four switches, their buffers and the en gating, with a grounded shield track between every two edge nets), a resistor band and a column of MIMs (`doc/layout.md`). Grounded rails and shields keep the detector's halves apart, and in the macro's floorplan the detector abuts the pump's core. Each block has its own configuration, `signoff/pfd.toml` and `signoff/cp.toml`, with one row on the drawn block alone at the three corners: the detector's reset overlap (`bench/pfd_overlap.sp`) and the pump's up and down current match at trim 7 (`bench/cp_match.sp`, loaded with the filter and the varactor's capacitance as kit devices and driven by copies of the detector's output stages). A via left out of the pump is the planted fault of `signoff/cp.toml`, and LVS catches it.

| Block | Size | Area | DRC (Magic, KLayout) | LVS | Wiring on the extraction |
|---|---|---|---|---|---|
| pfd | 56.6 x 6.95 um | 389.1 um2 | 0, 0 errors | match, 88 devices | 142.1 fF |
| cp | 156.4 x 111.9 um | 17,505 um2 | 0, 0 errors | match, 284 devices | 2.40 pF |

Every bench of `signoff/mica_lock.toml` simulates both cells' capacitance-only extractions, the pump's with its fingers joined back into the schematic's devices (`layout/cp_devices.py`, built by `make`). Each extraction ends at its cell's pins, so the route between them (up, upb, dn and dnb, at most 10 um of met2 between grounded rails, with the lock detector's taps) is the subcircuit `pfd_cp_route` of `netlist/mica_lock_core.spice`, with its estimated loads written beside it, and every bench deck that joins the two cells instantiates it. The figures of the two cells are in `doc/layout.md` (schematic against extraction). The pictures are rendered by `make layout-plot` (`layout/render.py`, KLayout's Python module).

![pfd layout](doc/plots/pfd_layout.png)

![cp layout](doc/plots/cp_layout.png)

## CI

<!-- ci:begin -->
Whole CI on a clean clone of commit 3a52edd with HOME empty, 8 cores: 38.9 min wall, 281.2 CPU-min (user plus system of `time bash .ci/run`). The minutes of each bench are the CPU time of its ngspice runs where a bench script started them (of the OpenROAD flow for bench flow), and the wall time of each run where signoff ran a plain deck itself (biasstart, vcostart). Written by `doc/ci_table.py`.

| Bench | Corners | Runs | Minutes | Measured as |
|---|---|---|---|---|
| loop | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 165 | 76.9 | CPU |
| model | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 221 | 43.6 | CPU |
| spe | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80, tt_27C_1v80 samples | 186 | 38.2 | CPU |
| pfdcp | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 18 | 25.1 | CPU |
| vcostart | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 6 | 25.0 | wall |
| vco | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 291 | 21.5 | CPU |
| pfdstates | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 63 | 16.0 | CPU |
| pfdedge | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 15 | 12.6 | CPU |
| flow | none | 1 | 7.9 | CPU |
| spur | ss_125C_1v71 | 13 | 5.9 | CPU |
| fault detector_prediction_swap | none | 5 | 5.0 | CPU |
| biasstart | ff_n40C_1v89, ss_125C_1v71, tt_27C_1v80 | 6 | 2.3 | wall |
| fault filter_resistor_1k5 | none | 81 | 0.7 | CPU |
<!-- ci:end -->

That run finished in 38.9 minutes, and its 281.2 CPU-min are still over the aim of 200 (design review, finding DR-31), so the budget stays on `signoff/pending` as ci_cpu_budget. On 2 cores it would take about half its total plus its longest job (the loop bench at ff_n40C_1v89, 30.4 CPU-min), about 171 minutes. The rows are bound by the machine's throughput, and the machine's speed sets the total: the run of 2fa4b9d, whose code gave every figure of the results table as this run, took 784.0 CPU-min and 104.8 minutes, CI's own run of 28ef242 passed in 118.2 minutes, and its run of 286bf92 was stopped at 120 minutes (failure note "CI: over the 40 minute budget"). On the machine of this run, one charge deck of the loop bench took 15.5 CPU-s alone and 16 to 25 CPU-s each with eight copies at once (hand runs just before it). `make test` runs the three configurations side by side and gives signoff eight jobs a core, so every run starts at once. The bench scripts share one simulation slot per core through lock files in `build/slots` (`bench/machine.py`). The loop bench's band search, fit and settling run start at once, and while they run the slotted runs take that many fewer slots. The slotted runs take free slots in the order they asked, the loop bench's runs first, because the loop's runs follow one another: in the run of 2fa4b9d its slowest corner ended 67.5 minutes into the rows, against 97.9 in the run of 28718c4, and the model and oscillator benches ended the rows at 100 minutes. A deck that two benches run alike, such as the settled oscillator and the band runs of the oscillator, loop and model benches, is simulated once and its output kept in `build/decks`, keyed by the deck's text with the subcircuits that it reaches, so that a fault's rerun of a bench takes every run that does not reach the faulted cell (the filter fault took 1.2 CPU-min against 42.4 in the run of 867ee04). Bench pfdedge judges periods 3 to 5, because periods 2 and 3 missed a lost edge in a duty search (failure note "CI: over the 40 minute budget", section "Bench pfdedge's judged periods"). `patience = 5` in `signoff/mica_lock.toml` covers the benches' wait for slots. The long single decks (bench pfdcp's phase points, bench pfdedge's sweep, bench pfdstates' start states, the model bench's pump curves) run as several decks side by side, and each circuit fault is judged on a row of its own at the typical corner, so that it reruns its bench once. Bench spe runs the offset search alone in CI, and `make spe-mismatch-ss` adds the pump's held currents and the gain over them. The sweeps that do not fit stay in make targets (`make crossings`, `make tuning`, `make corner-sets`, `make model-plots`, `make spe-mismatch-ss`, `make detector-comparison`, `make power-split`), with their results in `doc/`.

## Commands

On a fresh clone with the kit under `$PDK_ROOT`, two commands cover the main job and the tests:

```
make lock    # the closed loop on transistors at the typical corner, about 8 min
make test    # what CI runs: the known-answer tests, then signoff on every configuration
```

Each target builds what it needs first, `build/venv` with gdstk and matplotlib from PyPI included. `make unit` runs the known-answer tests alone in about a minute.

| Command | What it does |
|---|---|
| `make` | Builds the measurement tools, the loop model and logic bench (with Verilator) and the Icarus testbenches under `build/`. |
| `make test` | Everything that CI runs: the known-answer tests and the logic's own checks (`make unit`), then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. |
| `make lock` | Runs the loop bench at the typical corner through `signoff sim`, shows each stage (band search, fit, settling run, ten cycles) as it starts, and exits 0 when every lock row is met. From a clean clone with an empty HOME it took 7.7 minutes on 8 cores, the build included (commit 4060967). |
| `make reset-test`, `make logic-tb` | The Icarus reset test and the logic's own testbench. |
| `make rtl-lint`, `make rtl-synth` | Verilator lint and a Yosys synthesis of the logic. |
| `make trim-table`, `make trim-table-check` | Writes the sequencer's trim table, and the same g into both logic testbenches, from the detector-pump gain in `rtl/trim_table.py`, or checks that the committed files match it. |
| `make spe-mismatch-ss` | Bench spe's 16 mismatch samples at ss_125C_1v71, with each sample's figures and the spread of g over the samples (`bench/spe_samples.sh`). |
| `make corner-sets MODEL_RUNS="FOLDER ..."` | Copies the parameter files of model bench runs (`signoff sim ... model --out FOLDER`) into the corner sets of `tests/cases/`. |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, summed up in `doc/crossings.md`. |
| `make tuning` | The vco bench at the three corners and the tuning-curve plot `doc/plots/tuning.png` (needs matplotlib in `build/venv`, which the target installs from PyPI). |
| `make model-plots` | Runs the model's `--plots` mode on `tests/cases/model_tt.par` (a copy of a model bench run's parameter file) and renders `doc/plots/lock_transient.png` and `doc/plots/phase_noise.png` (needs matplotlib in `build/venv`, which the target installs from PyPI). |
| `make layout-plot` | Renders `doc/plots/pfd_layout.png` and `doc/plots/cp_layout.png` from the drawn blocks with KLayout's Python module (`$PYTHON_EXE`). |
| `make build/extracted/cp_devices.spice` | The pump's extraction with its fingers joined into the schematic's devices, which the models configuration simulates (part of `make`). |
| `make tables` | The gm/ID and delay tables under `build/tables/`, which the netlists' size comments cite. |
| `make flow` | Runs the logic through the stock ORFS flow into `build/flow/` on two OpenROAD threads and prints bench flow's figures (`bench/flow.py`, log in `build/flow.log`), in about 3.7 minutes. |

## Tools

The project needs ngspice (45), g++, GNU make, Python 3 (standard library only for the benches, at `/usr/bin/python3`), gdstk 1.0.2 from PyPI in `build/venv` for the layout script (and matplotlib there for the plots), Verilator (5.046), Icarus Verilog (13), Yosys with read_slang, Magic, Netgen and KLayout (which `signoff` runs for DRC, LVS and extraction), OpenROAD-flow-scripts at `$FLOW_HOME` with its OpenROAD for the logic flow, patch, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff` judges every figure against the specification's limits and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, and the work is not signed off. `.ci/run` stops with a message when `PDK_ROOT` is unset or holds no sky130A, installs the Debian packages of the tools that are missing from PATH, and then runs `make all` and `make test`, which make `build/venv` with gdstk themselves.

## Datasheet and porting note

- `doc/datasheet.md` gives the macro as its user reads it: pins, registers, operating conditions, calibration, results by corner, power by block, area and plots. Its results table is written by `doc/datasheet_table.py` from the values.csv of the whole CI run of 2fa4b9d, and its power by block comes from `bench/power_split.py` (`make power-split`) run on that run's deck.
- `doc/porting.md` records what changed from the 0.18 um original of the detector's reference paper, and why.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | One block a file, and the top level `mica_lock_core.spice` that the decks include |
| `bench/` | Bench decks and scripts; `bench/behav/` holds behavioural stand-ins that only benches use |
| `measure/` | C++ measurements that `.meas` can't make, with their known-answer tests |
| `rtl/`, `tb/` | The calibration logic and its Icarus testbenches |
| `flow/` | The logic's ORFS configuration, SDC and run script |
| `model/` | The loop model around the Verilated logic, the logic bench and their known-answer tests |
| `tables/` | The decks and script that make the gm/ID and delay tables |
| `layout/` | The layout script of the drawn blocks, the script that joins the fingers of the pump's extraction into its devices, and the script that renders their pictures |
| `signoff/` | The configurations, the locked limits and the pending list |
| `tests/` | Corner sets for the logic bench and report excerpts for the flow's reader (`cases/`), the planted faults (`faults/`) and the reader's test |
| `doc/` | Datasheet, porting note, design review, block notes, failure notes, crossing runs, plots |
