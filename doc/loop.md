# Loop bench

The loop bench (`bench/loop.py`, bench `loop` in the signoff configuration) shows that the loop locks at each corner. It measures the oscillator at that corner, fits the behavioural oscillator and divider of the settling run to it, runs the settling run, and then runs ten reference cycles with every analog block on transistors. Each stage prints a `stage:` line when it starts.

| Stage | Circuit | Figures |
|---|---|---|
| band search | oscillator with its coil and loads | band, fmid_ghz |
| fit | the same, five vctrl points in the chosen band | kvco_mhz_per_v, trim, div_delay_ps, vtune_cap_ff |
| settling run | detector, pump, filter, presets and bias on transistors, behavioural oscillator and divider | settled, settle_us, final_error_ps, fb_ppm, vlock_v |
| ten cycles | the whole macro | start_ppm, correction_runs, first_error_ps, count_errors, wrong_sign, corrections, power_mw |

## Oscillator runs

The oscillator runs use `bench/oscillator.py`: the oscillator with its coil, div2_cml, cml2cmos, div8_tspc, the counter divider and outbuf. One settled run of 120 ns at band 8 and VDD/2 is made at each corner, and every band-search and fit run starts from its state and counts over 10 ns. The band search probes three bands a round at VDD/2 and keeps the band nearest 4.0 GHz. The fit measures that band at five control voltages from 0.4 to 1.3 V. Kvco is the slope between the second and fourth points, and the divider delay is taken in the VDD/2 run from a tank crossing to the fb edge through div2_cml, cml2cmos and div8_tspc.

## Start in lock

The ten-cycle runs must start in lock, with a settled tank and the feedback period on 4 ns. We start them as follows:

- The oscillator with its loads is settled at the lock band and the settling run's lock voltage. Its state (tank, varactor gates, tail, dividers) is taken at the peak of the coil current that puts the next fb edge about 1.3 ns after the start, and becomes the initial condition of the whole macro. The coil's inner node gets none (see the loop note on the coil's initial condition).
- The detector starts cleared, with the node x of both flip-flops at VDD.
- vctrl is corrected on the whole macro with the pump off. Each correction run lasts 14 ns, and its feedback period is taken as 16 tank periods averaged from the first fb edge to the end, because a single fb edge carries a few tenths of a picosecond of interpolation noise. A Newton step with the fitted Kvco follows until the period is within 20 ppm of 4 ns (start_ppm). The number of runs is printed as correction_runs.
- The reference edges are placed 30 ps before (late run) or after (early run) the fb edges of the last correction run, from the first fb edge on, because an fb edge without its reference edge would pump down for a whole period. The second reference edge is the first judged one, and its measured error is printed as first_error_ps.

The two runs are independent and run in parallel.

## Judgement

Each of the ten judged cycles is read by `pllmeas cycles` (see Loop measurements, Definitions). Its count is the number of oscillator cycles from its fb edge to the next fb edge, which is the divider's count. The number of oscillator crossings between its reference edges is printed beside it and not judged. A cycle is judged when its error is at least 5 ps, and its net pump charge over one reference period centred on the reference edge must have the sign of the error. count_errors, wrong_sign and corrections are summed over both runs, and power_mw is the larger of the two runs' supply power over their last eight cycles. The detail of every cycle and each wrong-sign cycle, with its error and charge, is printed as notes.

## Results

Figures from `signoff sim signoff/mica_lock.toml loop` at one corner at a time, schematic with estimated wire loads, two ngspice processes at once (`LOOP_WORKERS=2`).

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band | 6 | 3 | 10 |
| trim | 6 | 4 | 8 |
| kvco_mhz_per_v | 93.96 | 102.46 | 85.98 |
| div_delay_ps | 678.6 | 898.4 | 515.8 |
| settled | 1 | 1 | 1 |
| settle_us | 0.917 | 2.309 | 1.145 |
| final_error_ps | 60.70 | 37.65 | 17.66 |
| vlock_v | 0.7794 | 0.8643 | 1.0100 |
| start_ppm | -12.6 | +1.4 | -1.4 |
| correction_runs | 2 | 2 | 3 |
| start_vctrl_v | 0.7435 | 0.8378 | 0.9582 |
| first_error_ps, late and early | 28.84, -30.68 | 28.86, -30.88 | 28.90, -30.52 |
| count_errors | 0 | 0 | 0 |
| wrong_sign | 0 | 0 | 0 |
| corrections | 20 | 20 | 20 |
| power_mw | 15.94 | 14.44 | 18.13 |
| cpu_total_min | 13.3 | 10.4 | 18.7 |

The pump netlist was being changed while these runs were made, so the three corners do not come from one pump. The tt column is from `make lock`. The ss column was run with an earlier revision of the oscillator runs, which counted 3 ns after the initial conditions instead of 10 ns and did not first move the varactor gates onto their bias. The sign margin is smallest in the late run at ff_n40C_1v89. There a +29 ps error gave only about +2 fC a cycle against -9.5 fC at -30 ps, so the detector and pump leave roughly -3.7 fC a cycle at zero error.

## Step limit

The whole-macro runs use a 4 ps step limit. We checked the late run at ff_n40C_1v89 by hand at 2 ps, on the pump netlist of the time, with the start corrected at each step limit:

| Step limit | Start vctrl | First judged cycle | Mean over ten cycles |
|---|---|---|---|
| 4 ps | 0.9447 V | 28.90 ps, 2.57 fC | 28.6 ps, 2.55 fC |
| 2 ps | 0.9170 V | 28.91 ps, 2.83 fC | 28.1 ps, 2.72 fC |

Halving the step moved the charge at the same error by about 0.26 fC (10 %) and changed no sign. It also moved the tank frequency by about 600 ppm, so the start must be corrected at the step limit of the judged runs. A 2 ps run started from the 4 ps correction ran that much fast, its error fell from 25.6 to 6.0 ps over the ten cycles, and the six cycles below 15.2 ps had the wrong sign. The net charge there changes sign near +16 ps of error, which is the detector and pump's static offset at this corner. The ±30 ps runs show the right sign only because their errors stay above it.

The bench's CPU time by stage is printed as `cpu_*_min` figures. At tt_27C_1v80 it was:

| Stage | CPU minutes |
|---|---|
| band search (settled oscillator 0.79, six band runs) | 2.16 |
| fit (four runs and the vtune capacitance) | 0.79 |
| settling run | 5.16 |
| ten cycles (settled tank 0.77, two correction runs 1.26, the two ten-cycle runs in parallel) | 5.17 |
| total | 13.28 |

The whole run took 11.2 minutes with two ngspice processes.

## Running it

`make lock` runs the bench at tt_27C_1v80 through `signoff sim`, shows the bench's log while it runs, and then prints what `signoff sim` printed. It passes when every lock row is met. `signoff sim` itself exits 1 until the loop model prints model_error_pct. `LOOP_WORKERS` sets the number of parallel ngspice runs (4 by default).
