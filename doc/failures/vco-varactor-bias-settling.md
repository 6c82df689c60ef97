# vco: slow varactor bias

## What failed

The first band table measured the frequency from 8 to 16 ns after the start-up kick. A 200 ns run of band 8 at vtune 0.9 V showed the frequency still rising by 29 MHz (a third of a band step) long after the amplitude had settled. A 0.1 V step on vtune gave only 55 % of the static frequency change in the first 6 ns, and the rest arrived over about 100 ns.

## Cause

The varactor gates are AC-coupled, and their large-signal capacitance rectifies the tank swing, so every change of amplitude or of vtune moves the average gate voltage until the bias resistors restore it. Three time constants were too long:

- the lower slice was biased from a 0.4 vdd divider (45 kOhm Thevenin with 0.8 pF of decoupling), about 100 ns;
- the gate resistors were 20 kOhm against 0.86 pF, about 17 ns;
- the tail-gate filter was 10 kOhm against 2 pF of tail gates, about 20 ns, and the amplitude, and with it the varactor capacitance, followed it.

A corner near 1 to 2 MHz is also inside the loop crossover, so the loop would have seen less gain than calibration counts.

## Fix

- The lower slice is biased from the tail-mirror diode (0.76 V, about 800 Ohm), which tracks the varactor threshold.
- The gate resistors are 10 kOhm, which costs about 1 % of swing.
- The tail-gate filter resistor is 1.3 kOhm.
- The vco benches start their measures at 44 ns. The early window had also read the tail current 10 % high, so the mirror went from 28 to 32 units.

A vtune step of 0.1 V now gives 84 % of the static change within 6 ns and 90 % within 15 ns, with a time constant near 9 ns.
