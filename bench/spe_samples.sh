#!/bin/sh
# Figures of bench spe for each mismatch sample of one corner, and the loop gain's spread over the samples.
# Usage: spe_samples.sh FOLDER CORNER, where FOLDER holds CORNER_sample_N/command.log.
set -eu
folder=$1
corner=$2
runs=$(ls -d "$folder/${corner}_sample_"* 2>/dev/null | sort -V)
[ -n "$runs" ] || { echo "spe_samples: no sample runs of $corner in $folder" >&2; exit 1; }

# EACH SAMPLE
printf '%-7s %8s %8s %8s %8s %7s %7s %7s %7s %7s %7s\n' sample spe_ps off_0v55 off_0v90 off_1v25 g_0v55 g_0v90 g_1v25 iup_0v9 idn_0v9 edge_dq
for run in $runs; do
  log=$run/command.log
  if ! grep -q '^static_phase_error_ps = ' "$log" 2>/dev/null; then
    echo "spe_samples: $run has no static_phase_error_ps" >&2
    exit 1
  fi
  awk -v sample="${run##*_sample_}" '
    / = / { value[$1] = $3 }
    END {
      printf "%-7s %8.1f %8.1f %8.1f %8.1f %7.3f %7.3f %7.3f %7.1f %7.1f %7.2f\n", sample,
        value["static_phase_error_ps"], value["offset_0v55_ps"], value["offset_0v90_ps"], value["offset_1v25_ps"],
        value["pump_gain_ratio_0v55"], value["pump_gain_ratio_0v90"], value["pump_gain_ratio_1v25"],
        value["iup_0v90_ua"], value["idn_0v90_ua"], value["up_edge_charge_0v90_fc"] - value["dn_edge_charge_0v90_fc"]
    }' "$log"
done > "$folder/${corner}_samples.txt"
cat "$folder/${corner}_samples.txt"

# SPREAD OVER THE SAMPLES
# Each control voltage's loop gain against its mean over the samples.
awk '{
    for (k = 0; k < 3; k++) { g = $(6 + k); sum[k] += g; if (n == 0 || g < low[k]) low[k] = g; if (n == 0 || g > high[k]) high[k] = g }
    n++; if ($2 > worst) worst = $2
  }
  END {
    split("0v55 0v90 1v25", tag, " ")
    for (k = 0; k < 3; k++) {
      mean = sum[k] / n
      printf "g_%s over %d samples: mean %.4f, %+.1f %% to %+.1f %%\n", tag[k + 1], n, mean, (low[k] / mean - 1) * 100, (high[k] / mean - 1) * 100
    }
    printf "static_phase_error_ps, worst of %d samples: %.1f\n", n, worst
  }' "$folder/${corner}_samples.txt"
