# vco_start_gain: start-up loop gain of 2.5 at ss, 125 C

The architecture asks the oscillator for a small-signal loop gain of at least 2.5 at start-up at the slow corner at 125 °C, and for a swing of at least 0.65 V per side at typical. The core (nfet 120 µm, pfet 200 µm, both L 0.15, tail of 32 mirror units) gives 2.16 in band 15 at ss_125C_1v71 (`bench/vco_startup.sp` by hand through `bench/run_deck.sh` with signoff's start-up settings, schematic). Band 15 gives 1.62 at ss, -40 °C, 1.71 V. Without those settings, the same runs gave 2.13 and 1.71. With the tail gate filter in place the vco bench gives 0.658 V at tt_27C_1v80.

Every figure below is from the schematic. Start-up gains are band 15 at ss_125C_1v71 from `bench/vco_startup.sp` run by hand. Swings and ranges are from `signoff sim signoff/mica_lock.toml vco`. In each attempt the fixed MIM pair was cut to keep band 0's start-up frequency at ss near 4.10 GHz.

## Attempt 1: nfet 200 µm, pfet 400 µm

Fixed MIM 3.85 µm square (about 30 fF each, from 152 fF).

- Start-up gain 2.66 at 3.42 GHz, and 2.43 at ss, -40 °C, 1.71 V (fixed MIM 4.3 µm).
- vco at ss_125C_1v71: 3.4946 to 4.2155 GHz, overlap 45.3 %, swing 0.479 V, so every row is met with more margin than before.
- vco at tt_27C_1v80: 3.6204 to 4.2612 GHz, overlap 49.2 %, swing 0.633 V in band 15 (0.709 V in band 0, against 0.758 V before).
- vco at ff_n40C_1v89 (fixed MIM 4 µm): 3.6927 to 4.2532 GHz, overlap 50.3 %, swing 0.762 V.

The typical swing falls below 0.65 V.

## Attempt 2: nfet 160 µm, pfet 400 µm

Fixed MIM 4.85 µm. This tests whether the swing was lost to the nfet source capacitance on the tail node at 2f.

- Start-up gain 2.60 at 3.44 GHz (fixed MIM 4.6 µm).
- vco at tt_27C_1v80: swing 0.635 V, 3.6355 to 4.2907 GHz.

The narrower nfet recovers only 2 mV, so the tail node is not the cause.

## Attempt 3: nfet 280 µm, pfet 240 µm

Fixed MIM 5 µm. The width goes mostly into the nfet, whose gm/ID is higher.

- Start-up gain 2.56 at 3.40 GHz.
- vco at tt_27C_1v80: swing 0.628 V, 3.6022 to 4.2402 GHz.

We also widened the tail unit (diode and all 32 legs, so the ratio stays the same) to 32 µm and 48 µm at L 0.5, with the original core. The start-up gain went to 2.24 and 2.28 only.

## Why the row is out of reach

At the start-up operating point at ss, 125 °C, the 1.71 V supply holds the tail's VDS plus the core's VGS and VSG. The tail sits at 0.17 V against a VDSAT of 0.18 V and carries 2.69 mA. The pairs run at gm/ID 11.5 (nfet) and 7.7 (pfet). The loss comes from the coil, whose Q is about 7 at 125 °C and which is lowest in parallel resistance in band 15 at 3.40 GHz. A gain of 2.5 therefore needs about 17 % more mean gm from the pairs.

- More current. The mirror can give at most 32 × 100 µA. A tail three times as wide moved the tail current and the gain by only 7 %. A larger mirror ratio would raise the typical current, which is already 3.15 mA in oscillation against the oscillator's 3.0 mA budget.
- Higher gm/ID. This needs about 1.7 times the core width (attempts 1 to 3). The added device capacitance and loss cost the typical swing 3.5 to 4.5 % (0.658 V to 0.628 to 0.635 V), which the 3.0 mA budget can't buy back.

With this core and coil, both targets can't be met at once. Every attempt that reached 2.5 at ss, 125 °C missed 0.65 V at typical, so we keep the original core and leave the row unmet at 2.16. We did not try a pfet_01v8_lvt core, because the kit has no lvt pfet bin below L 0.35 (see the failure note on lvt device limits). Attempt 1 is the better choice if the typical swing target is eased in the architecture.
