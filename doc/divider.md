# Divider

The feedback divider takes the tank to the detector in three cells. div2_cml is a CML master-slave divide-by-2 with lvt clock pairs and tail mirror, driven straight from the tank. cml2cmos squares its differential output with two AC-coupled, self-biased lvt inverter stages and two regular buffer stages. div8_tspc then divides by 8 in three TSPC stages and drives fb.

| Cell | Ports | Bench |
|---|---|---|
| div2_cml | inp inn outp outn ibias en vdd vss | bench/div2_cml.sp, bench/div_chain.sp |
| cml2cmos | inp inn out vdd vss | bench/div2_cml.sp |
| div8_tspc | clk out vdd vss | bench/div8_fmax.sp |

The tail of div2_cml follows en_vco. With en_vco low the mirror gate is pulled to vss and the latches carry no current.

## Free-running with a stopped tank

A CML divider is a ring of two latches with inverting feedback. With its clock pairs held balanced it oscillates by itself, so a tank that has stopped, or never started, with en_vco high still leaves edges on fb and on the counter clock. The logic is expected to send such a divider to FAIL through its gain floor, because the count does not move with the band (logic bench case `free_running_divider`, run on the model).

bench/div2_free_run.sp checks that premise on transistors. It runs the bias, the oscillator core and the coil with en high, band 8 and vctrl at VDD/2, and shorts outp to outn, so the divider sees its inputs at the common mode that the core sets and no clock. The 1 fC kick of the div2_cml bench breaks the symmetric state. div2_cml, cml2cmos and div8_tspc (with 10 fF on fb) are the macro's cells. Edges are counted from 20 to 60 ns.

Results from the schematic with estimated wire loads, deck run by hand with `bench/run_deck.sh bench/div2_free_run.sp CORNER WORKDIR bias vco coil div2_cml cml2cmos div8_tspc`:

| Figure | tt, 27 C, 1.80 V | ss, 125 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| Held tank common mode (V) | 0.99 | 1.01 | 1.03 |
| div2_cml swing, outp peak to peak (V) | 0.23 | 0.28 | 0.23 |
| div2_cml free-running frequency (GHz) | 3.79 | 3.20 | 4.65 |
| cml2cmos output frequency (GHz) | 3.79 | 3.20 | 4.65 |
| cml2cmos output low and high (V) | -0.04, 1.90 | -0.03, 1.62 | -0.04, 2.00 |
| fb frequency (MHz) | 474 | 400 | 582 |
| Tank frequency that gives the same fb (GHz) | 7.58 | 6.40 | 9.31 |
| Supply current of the deck (mA) | 5.2 | 5.0 | 5.8 |

The divider free-runs at every corner, and cml2cmos passes every edge at full swing, so div8_tspc counts them (fb is exactly an eighth of the converter's output). The premise of the logic case therefore holds in kind: with the tank stopped and en_vco high, the counter sees a steady clock that no band or preset changes.

The rate differs from the case, though. The 3.7 GHz of the divider's enable comment is the rate at the latch outputs, where the divider would otherwise deliver half the tank frequency. The counter and fb then run as from a tank at 6.4 to 9.3 GHz, well above band 0, not as from a 3.7 GHz tank inside the range. The logic case free_running_divider on the model uses 3.7 GHz as the tank frequency, so the logic bench also runs free_running_divider_CORNER at the rate measured here for each corner. All three reach FAIL with the oscillator off (logic bench, 185.6 us after enable at ff). The crossings were not run with this deck.

The deck needs about 13 s of CPU at each corner.
