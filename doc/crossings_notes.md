## Findings

The runs were made on commit a9d0e27 (and the two oscillator decks as they now stand, with the macro's own bias) by `make crossings`, schematic with estimated wire loads. Every deck ran to the end.

- outbuf stops working at ss, -40 C, 1.71 V. The tank swings from 0.27 to 1.67 V, but clkout stays between 1.69 and 1.74 V, and the buffer draws 1.05 mA against 3.0 mA at typical. The bias gives 66 uA there against 100 uA at typical, so the CML stage swings less and the self-biased slicers no longer resolve it. A 120 ns run gave the same result, so it is not a slow start. The case is listed as `crossing_outbuf_cold` in `signoff/pending` until the buffer is mended.
- The oscillator's small-signal start-up loop gain (bench/vco_startup.sp, now on the macro's own bias) falls to 1.71 in band 15 at ss, -40 C, 1.71 V, and is 2.13 at the slow corner itself, against the 2.5 that the architecture asks at ss, 125 C. The oscillator still starts: bench/bias_vco_start.sp started it in 63.6 ns at ss, -40 C, in band 8. The case is listed as `vco_start_gain`.
- Everything else holds: the detector keeps both edges at +-340 deg with an overlap of 212 to 380 ps, the pump's currents match within 2.3 %, div2_cml divides 3.4 to 4.7 GHz from 0.3 V per side, div8_tspc toggles up to 4.4 GHz or more, and the bias starts from enable within 55 ns.
- At ff, 125 C, 1.71 V the disabled pump leaks 0.64 uA onto vctrl and draws 5.8 uA. The preset switch holds vctrl against that while the pump is off, so it costs under 1 mV.
