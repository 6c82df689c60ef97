# Loop measurements

`pllmeas` makes the loop measurements that ngspice's `.meas` can't make. It reads a waveform table written by `wrdata`, finds the rising crossings of the clocks and of the differential oscillator, and prints its figures on standard output as `name = number`, one per line. Per-cycle detail goes to standard error as plain lines.

The deck must `set wr_singlescale` and `set wr_vecnames` before `wrdata`, so that the table has one header line of column names starting with `time`, followed by one row of numbers per time point.

## Commands

| Command | Columns | Figures |
|---|---|---|
| `pllmeas settle FILE` | `--ref COL --fb COL` | settled, settle_us, final_error_ps, fb_ppm, window_worst_ps, cycles |
| `pllmeas cycles FILE` | `--ref COL --fb COL --oscp COL --oscn COL --icp COL` | count_errors, wrong_sign, corrections, cycles |
| `pllmeas freq FILE` | `--col COL [--col2 COL]` | freq_hz, periods |
| `pllmeas edges FILE` | `--col COL` | edges (crossing times in seconds on standard error) |

| Option | Default | Used by |
|---|---|---|
| `--vth V` | half of each column's maximum (0 for `--col2`) | all |
| `--fref HZ` | 250e6 | settle |
| `--window S` | 0.5e-6 | settle |
| `--tol S` | 10e-12 | settle |
| `--ppm X` | 10 | settle |
| `--ratio N` | 16 | cycles |
| `--from S` | start of the record | cycles, freq |
| `--min-error S` | 5e-12 | cycles |
| `--sign +1\|-1` | +1 | cycles |

Values are plain numbers in SI units (`2e-9`, not `2n`). Column names are given as they appear in the header, for example `v(xdut.ref)` or `i(vsense)`.

## Definitions

- A rising crossing is interpolated linearly between the two samples around it. It is counted only after the signal has been strictly below the threshold, so a sample lying exactly on the threshold gives one crossing. The oscillator is crossed as `oscp - oscn` through zero.
- The phase error of a reference edge is t_fb - t_ref to the nearest feedback edge. It is positive when the feedback is late, which calls for up current into vctrl.
- Reference edges within half a reference period of either end of the record are not measured, because their feedback edge may fall outside the record.
- In the settling run, the final error is the error of the last measured edge. The run is settled (1) when every error in the last `--window` of the record stays within `--tol` of the final error and the mean feedback frequency over the same window, (edges - 1) / (last - first), lies within `--ppm` of `--fref`. settle_us is the time from the start of the record to the first edge from which every later error stays within `--tol` of the final error. It is printed whether the run settled or not. window_worst_ps is the largest deviation from the final error inside the window, and cycles counts the measured reference edges.
- In the ten-cycle run, each reference cycle after `--from` runs from one measured reference edge to the next, and its feedback period runs from the feedback edge paired with its reference edge to the next feedback edge. Its count is the number of oscillator crossings in the feedback period, which is what the divider counted, and a count other than `--ratio` is a count error. The number of crossings between the two reference edges is printed beside it but not judged, because it reads 15 or 17 with a correct divider whenever a crossing drifts past a reference edge. Its charge is the integral of the `--icp` column, times `--sign`, over one reference period centred on the cycle's first edge. A cycle is judged when its phase error is at least `--min-error` in magnitude, and it has the wrong sign unless charge and error have the same sign. A judged cycle with exactly zero charge is therefore counted as wrong.

Note that ngspice reports the current of a voltage source as flowing into its positive node. If the sense source is placed so that charge into vctrl reads negative, `--sign -1` must be given.

## Errors

The command exits with status 2 and prints no figure when the input or the command line is wrong, or when there are too few edges to measure:

- The file is missing or empty, or has no data rows.
- The header has fewer than two names, does not start with `time`, or names a column twice. A repeated `time` means that `wr_singlescale` was not set.
- A row has the wrong number of fields, a field is not a finite number, or time does not strictly rise.
- A column named on the command line is not in the header.
- An option is unknown, given twice or lacks its value.
- The settling window holds fewer than two reference or feedback edges.
- Fewer than two reference edges follow `--from`, or there is no feedback edge at all.
- A reference cycle contains no oscillator crossing, or its feedback edge has no later feedback edge in the record.

## Build and test

```
g++ -std=c++17 -O2 -Wall -Wextra -Imeasure measure/waveform.cpp measure/loopmeas.cpp measure/pllmeas.cpp -o build/bin/pllmeas
g++ -std=c++17 -O2 -Wall -Wextra -Imeasure measure/waveform.cpp measure/loopmeas.cpp measure/pllmeas_test.cpp -o build/bin/pllmeas_test
build/bin/pllmeas_test
```

The test binary writes its waveform tables into a new folder under `$TMPDIR` (or `/tmp`) and removes it at the end. Its command-line tests run the `pllmeas` binary in the same folder as the test binary, so both must be built first. It prints `pass NAME` or `FAIL NAME: reason` per test and a closing count, and exits non-zero when a test fails.
