## Findings

The runs were made on commit fa68b03 by `make crossings`, schematic with estimated wire loads. Every deck ran to the end.

- outbuf gives a full clock at every crossing. At ss, -40 C, 1.71 V, where the earlier buffer stayed at 1.69 to 1.74 V, it now swings 1.69 V at 4.01 GHz with 57 % duty and draws 1.92 mA. Its slicers are lvt, because the regular thresholds of 0.84 and 0.86 V added up to the supply there (doc/failures/outbuf-cold-slow-crossing.md). At ff with res and cap high, -40 C, 1.89 V it draws 2.91 mA, about 0.2 mA more than before.
- The oscillator's small-signal start-up loop gain (bench/vco_startup.sp on the macro's own bias, run without sign-off's ngspice settings) is 1.71 in band 15 at ss, -40 C, 1.71 V, against the 2.5 that the architecture asks at ss, 125 C. The oscillator still starts on the filtered tail gate (bench vcostart, 124 ns at ss, -40 C). The case is listed as `vco_start_gain`.
- Everything else holds: the detector keeps both edges at +-340 deg with an overlap of 227 to 387 ps, the pump's currents match within 2.3 %, div2_cml divides 3.4 to 4.7 GHz from 0.3 V per side, div8_tspc toggles up to 4.4 GHz or more, and the bias starts from enable within 55 ns.
- At ff, 125 C, 1.71 V the disabled pump leaks 0.64 uA onto vctrl. The preset switch holds vctrl against that while the pump is off, so it costs under 1 mV.
