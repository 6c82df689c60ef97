# Reference spur

The reference spur comes from the ripple that the detector and pump leave on vctrl once per reference cycle in lock. We simulate that ripple on transistors, take its 250 MHz component, and turn it into a sideband through the oscillator gain measured at the same corner. For a ripple of amplitude A at fref, narrowband FM gives

    ref_spur_dbc = 20 log10(Kvco x A / (2 x fref))

The specification's limit is -42 dBc at the slow corner, so the row runs at ss_125C_1v71 only.

## Bench

`bench/spur.py` is a command bench. Every ngspice run is started one after the other.

- The oscillator with its loads (divider, output buffer, bias) is settled in the band that calibration picked in the loop bench at this corner, at vctrl = VDD/2. Two short runs from that state at VDD/2 - 0.1 V and VDD/2 + 0.1 V give Kvco, and the lock voltage is where the straight line between them reaches 4.0 GHz. When the lock voltage lies more than 0.1 V from VDD/2, the pair is run again 0.1 V either side of it. When it falls outside 0.55 to 1.25 V, the neighbouring band is tried.
- A third run from the settled state holds vtune at the lock voltage with a 10 mV sine at 250 MHz on it. The admittance at 250 MHz, from a Hann window over four periods of the vtune voltage and current, gives the varactor's capacitance with the tank running. A square kit MIM of that capacitance, sized from the MIM's area and edge coefficients read by an AC run at the same corner, stands in for the varactor on vctrl.
- The lock deck holds refbuf, pfd, lockdet, cp at the corner's trim, lpf, vpreset (every select low), the MIM, and a div4_tspc on each of ref and fb as in the macro. The reference reaches refbuf through 200 ohm, and the feedback comes through 200 ohm into a copy of the output stage of div8_tspc, both with 40 ps edges at 250 MHz.
- Both clocks run at exactly 250 MHz, so lock is a feedback phase at which vctrl does not drift. The bench searches the feedback delay by secant steps on the net pump charge of cycles 3 to 6, until it is within 0.05 fC a cycle (2.4 uV a cycle on the filter). The charge is the mean of the written sense current over whole cycles, because `.meas` integrals of it read low at ff_n40C_1v89.
- The ripple run starts at that phase with vctrl and the filter's inner node at the lock voltage. It runs 20 reference cycles for the start transient, which R x C2 (16 ns) sets, and then 8 cycles whose vctrl is read by `spurmeas tone` with a Hann window. The amplitudes of the two halves of the window must agree within 5 %, or the bench fails.

The DFT and `spurmeas` are described in the note "Spectrum of a waveform column".

| Figure | Meaning |
|---|---|
| ref_spur_dbc | the spur, from Kvco and ripple_uv |
| ripple_uv | amplitude of the 250 MHz component of vctrl |
| kvco_mhz_per_v | oscillator gain over the pair of runs nearest the lock voltage |
| vlock_v | lock voltage |
| vtune_cap_ff | varactor capacitance at 250 MHz with the tank running |
| band, trim | the band used and the pump trim |
| fb_offset_ps | fb edge at the detector pin minus ref edge, at the drift-free phase |

## Results

Schematic with estimated wire loads. The ss_125C_1v71 and tt_27C_1v80 rows come from `signoff sim signoff/mica_lock.toml spur --corner CORNER`. The ff_n40C_1v89 row was run by hand with the same models, cells and ngspice settings, because the oscillator's settled run there logs a failed dynamic gmin step, which ngspice recovers from by true gmin stepping, and the shared oscillator runner stops on any line that mentions a failure. All three rows are on the same netlists, and only the ss_125C_1v71 row is judged.

| Corner | Band, trim | Kvco (MHz/V) | Lock (V) | Varactor (fF) | fb offset (ps) | Ripple (uV) | 500 MHz (uV) | Spur (dBc) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v71 | 3, 4 | 101.9 | 0.870 | 405 | +8.5 | 564 | 557 | -78.8 | 3.7 |
| tt_27C_1v80 | 6, 6 | 94.5 | 0.783 | 430 | +7.1 | 506 | 503 | -80.4 | 4.0 |
| ff_n40C_1v89 | 9, 7 | 80.2 | 0.600 | 491 | +6.7 | 660 | 637 | -79.5 | 4.5 |

The CPU column is the bench's own ngspice time on one core. At every corner the spur is more than 36 dB inside the limit.

The ripple is a spike around the reference edge. At ss_125C_1v71 vctrl rises by 4.6 mV while the up current (93 uA peak) flows and falls back when the down current (139 uA peak) follows about 0.3 ns later, so the fundamental is small against the peak-to-peak swing, and the second harmonic is nearly as large as the fundamental.

Halving the time step limit of the lock decks to 2.5 ps at ss_125C_1v71 moved the drift-free feedback offset from +8.48 to +8.40 ps and the ripple from 564.3 to 563.9 uV (-78.78 to -78.79 dBc).

## Limits of the bench

- The varactor is a MIM of its capacitance at 250 MHz. Its conductance there (10 to 19 uS over the corners, against 640 to 770 uS of susceptance) is left out.
- The feedback comes from a source through the divider's output stage, not from the oscillator, so the loop is open and the runs are noiseless. The figure is the deterministic spur from the detector and pump alone.
- Band and trim come from calibration in the loop bench's settling run (ss_125C_1v71: band 3, trim 4, tt_27C_1v80: band 6, trim 6, ff_n40C_1v89: band 9, trim 7). A corner without that entry fails.
