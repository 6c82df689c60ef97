# Spectrum of a waveform column

`spectrum.cpp` takes single Fourier components of a column of a `wrdata` table. The spur bench uses it for the ripple on vctrl at the reference frequency and for the varactor's current at the same frequency. It shares the table reader of `waveform.cpp`, so a table must be written with `wr_singlescale` and `wr_vecnames` as for `pllmeas`.

## Definition

For a window from t1 to t2 and a frequency f, the component is

    c = 2 / (g T) * integral of w(t) x(t) exp(-j 2 pi f t) dt,    T = t2 - t1

with g the mean of the weight w. At f = 0 the factor 2 is dropped, so c is the mean. A column x(t) = a cos(2 pi f t + phi) gives c = a exp(j phi), with t the simulator's own time, so the phases of two columns of one run can be compared directly.

- The signal is taken as linear between samples, and each segment is integrated in closed form (a series for short segments). The uneven time points of a transient need no resampling, and the only error is that of linear interpolation between the simulator's points.
- The window must hold a whole number of periods of f (to 1e-6 of a period) and lie inside the record. `last_periods` builds such a window from a period and a count, ending at the record's end or at a given time.
- The rectangular weight (w = 1) is exact for every harmonic of 1/T.
- The Hann weight (w = 0.5 - 0.5 cos(2 pi (t - t1) / T), g = 0.5) is computed from three rectangular transforms at f and f +- 1/T. It removes the leakage of a drift or a decaying start transient, which a rectangular window passes at about slope x period / pi. It needs at least two periods of f, because with one period the bin below f is the mean.

A record shorter than one period (two with the Hann weight), a window that is not a whole number of periods, and a negative or non-finite frequency are errors. A missing column or a garbled table fails in the reader.

`crossing_frequency` gives the mean frequency of the rising zero crossings inside a window, (crossings - 1) / (last - first), and needs at least two crossings.

## spurmeas

`build/bin/spurmeas` is the command-line front end. It is built by `bench/bench.mk`, because every other source in `measure/` goes into `pllmeas`.

| Command | Options | Figures |
|---|---|---|
| `spurmeas tone FILE` | `--col COL --freq HZ --periods N [--to S] [--taper hann\|rectangular]` | amplitude, phase_deg, real, imag, mean, early_amplitude, late_amplitude, drift_per_period, from |
| `spurmeas freq FILE` | `--col COL [--col2 COL] --from S [--to S]` | freq_hz |

`tone` uses the last N periods of 1/HZ that end at `--to` (default: the record's end), with N at least 2. early_amplitude and late_amplitude are the amplitudes over the first and last N/2 periods, so that a start transient that has not died shows as a difference. drift_per_period is the change of the mean between the two halves, divided by the periods between their centres. The taper defaults to rectangular. `freq` crosses COL (or COL - COL2) through zero.

On any error `spurmeas` prints one line to standard error, no figure, and exits with status 2.

## Tests

`build/bin/spectrum_test` runs in `make unit`. Its signals are sampled at steps drawn between 1/400 and 1/40 of a 4 ns period from fixed seeds.

| Test | Signal | Must hold |
|---|---|---|
| uneven_sine | 3 mV at 250 MHz, phase 0.7 rad, on 0.85 V | amplitude within 1 %, phase within 0.01 rad, mean within 1 uV |
| factor_of_two | 1 mV and 2 mV over one period | each within 1 %, mean not doubled |
| two_tones_both_orders | 5 mV at 250 MHz with 2 mV at 500 MHz, then the sizes swapped | each within 1 % under both weights, nothing at 750 MHz |
| drift_under_taper | 1 mV with a drift of 0.1 mV a period | Hann within 2 uV, rectangular visibly off |
| short_windows | 3 ns record, 1.5 periods, one period under Hann, window past the record, negative frequency | each fails |
| oscillator_frequency | 3.987 GHz on 1 to 6 ps steps | within 100 kHz; one crossing fails |
| missing_and_garbled | tables on disk | missing column, garbled row, header only and missing file fail |
| cli_tone, cli_errors | `spurmeas` beside the test binary | figures as above; bad input exits 2 with no figure |
