# loop: ten-cycle start drifting under an averaged period

## What failed

The ten-cycle runs were started from a tank settled at the fit's vctrl, with vctrl then corrected on the macro until the feedback period, averaged over each 14 ns correction run, was within 20 ppm. In the whole CI run that the design review's finding DR-16 reads, the averages read -11.8, +1.1 and -1.2 ppm at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89, but over each feedback period of the late run the tank went from -120 to -80 ppm at tt, -67 to -17 ppm at ss and -112 to +121 ppm at ff. At ff the late run's error grew from 28.9 to 32.1 ps while the pump pushed the right way.

We measured the same start again at tt_27C_1v80 (bench loop, schematic, commit 5fb4d85), this time period by period from the tank's own crossings (16 tank periods from the crossing ahead of each feedback edge):

| Run | vctrl | Feedback periods |
|---|---|---|
| correction 1 | 0.80585 V | +201.3, +253.1, +293.5 ppm |
| correction 2 | 0.81676 V | -66.6, -14.1, +27.7 ppm (mean -11.8) |
| ten cycles, late | 0.81676 V | -112.1 to -80.6 ppm |
| ten cycles, early | 0.81676 V | +17.0 to +539.1 ppm |

With the pump off, every run lengthened its period by about 45 ppm per feedback cycle.

## Cause

vctrl itself moved. A hand run of the second correction deck that saved vctrl and the filter's internal node showed vctrl's cycle mean at 0.8293 V in the first tank cycle against its initial condition of 0.8168 V, while the zero node (between R and C1) stayed at 0.8168 V. The mean then fell back through R with a time constant near 19 ns (R = 15 kOhm against C2 and the capacitance on vctrl).

The jump comes from the varactors. The tank's state is taken at a peak of the coil current, where the two tank nodes are nearly equal and the varactor charge on vtune is at an extreme of its ripple at twice the tank frequency. The operating point holds vctrl at its initial condition at that instant, so the ripple's mean lands higher, by 12.5 mV in that run and by 13.9 mV from the tank state of the fix below (tt, 0.806 V). In the oscillator bench vtune is a source, and the effect does not show.

The tank had also been settled at the fit's vctrl, 11 mV from where the runs were made. An average over the run hid both.

## Fix

- The filter's zero node gets vctrl as its initial condition, and vctrl gets it less the jump, which a 0.6 ns run of the macro measures. vctrl's cycle mean then starts at its target, and the filter carries no settling current.
- The tank is settled from the band search's state with its gates moved onto their bias, and settled again at every new vctrl from its last state. A probe of the macro, read after its gates have settled, gives the macro's frequency offset from the oscillator bench, and the settled tank runs find the vctrl that the offset puts at 4 ns.
- Even with the jump taken out, the macro started from the oscillator's state is not settled. The jump is 26 mV at ff_n40C_1v89, and a check started straight from the oscillator's state drifted 27 ppm over three feedback cycles while its gates settled to the new vctrl. The check therefore runs the macro with the pump off for 24 ns first, and the ten cycles start from the macro's own state at the end of that time.
- The same pump-off run goes on for four feedback cycles, which are the check. Both the first and the last feedback period must lie within 20 ppm of 4 ns. The bench prints start_ppm from the first and drift_ppm as the last less the first, and fails if three checks do not get there.

A first version checked over all eleven feedback cycles of a ten-cycle run, started from the oscillator's state. At tt_27C_1v80 it read +9.9 ppm in its first feedback period and +16.2 ppm in its last, at vctrl 0.77552 V (bench loop on the schematic, commit dfb07b4), and the ten cycles' errors followed their charges within 2.2 ps. There the remaining drift was vctrl settling about 0.2 mV below the zero node, as a current of about 13 nA out of vctrl through R would give with the pump off. We have not traced that current. At ss_125C_1v71 that check could not pass, because the tank itself drifts (next section), and at ff_n40C_1v89 the gates' settling above made three checks miss. The figures of the bench after the fix are in the loop note.

## Drift of the tank at the slow corner

At ss_125C_1v71 the oscillator with its loads does not settle within any run that the bench can afford. Five 120 ns runs at band 3 and 0.874 V, from a kick and then each from the last one's state, read 3.99304, 3.99236, 3.99167, 3.99099 and 3.99030 GHz at their ends, a steady -1.4 ppm/ns. The tail gate rose 0.38 mV and the tail fell 1.3 mV over one of those runs. The tail gate sits behind a filter of microseconds (about 1 MOhm against 5.8 pF), and something charges it by about 3 mV/us at that corner. Started from the band search's state with its gates corrected, it rose 2.8 mV/us. A hand run of the start at tt_27C_1v80 moved the tank about 275 ppm for 0.57 mV on the tail gate. Stepping the tail gate up 16 mV at ss left its rate unchanged over the 40 ns run that followed (a hand run of the start), so its resting point, and with it the tank's frequency after calibration, is not known. This belongs to the oscillator's own note and benches, and it is recorded here because it limits what the ten-cycle start can show.
