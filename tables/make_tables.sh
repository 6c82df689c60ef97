#!/usr/bin/env bash
# Builds the gm/ID tables and delay.tsv under build/tables/ from the decks in tables/.
set -u
cd "$(dirname "$0")/.."
out=build/tables
runs=$out/run
corners="tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89"
lengths="0p15 0p18 0p3 0p5 1p0"
status=0

bash bench/hand_header.sh || exit 1
mkdir -p "$out" "$runs"

fail() {
  echo "make_tables: $*" >&2
  status=1
}

# Runs one deck at one corner and leaves its log in $runs/CORNER/DECK.log.
run() {
  local deck=$1 corner=$2
  local name
  name=$(basename "$deck" .sp)
  if ! bash bench/run_deck.sh "$deck" "$corner" "$runs/$corner" > /dev/null; then
    fail "ngspice failed on $deck at $corner"
  fi
  if grep -E '^Error' "$runs/$corner/$name.log" | grep -v 'out of interval' | grep -q .; then
    fail "$deck at $corner reports errors, see $runs/$corner/$name.log"
  fi
}

# Prints the value of a `name = number` line from a log, or nothing.
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { value = $3 } END { if (value != "") print value }' "$2"
}

# GM/ID TABLES
run tables/gmid.sp tt_27C_1v80
log=$runs/tt_27C_1v80/gmid.log
for type in nfet pfet; do
  for len in $lengths; do
    file=$out/gmid_${type}_01v8_L$len.tsv
    awk -v type="$type" -v len="$len" '
      BEGIN { print "vgs\tid_per_w_uA_um\tgm_id_per_V\tft_GHz\tgm_gds" }
      $1 == "gmid_row" && $2 == type && $3 == len {
        vgs = $4; id = $5; gm = $6; gds = $7; cgg = $8
        printf "%.3f\t%.5g\t%.4g\t%.4g\t%.4g\n", vgs, id / 5 * 1e6, gm / id, gm / (2 * 3.141592653589793 * cgg) / 1e9, gm / gds
      }' "$log" > "$file"
    rows=$(($(wc -l < "$file") - 1))
    if [ "$rows" -ne 73 ] || grep -qiE 'nan|inf' "$file"; then
      fail "$file has $rows good rows, expected 73"
    fi
  done
done

# DELAY TABLE
printf 'corner\tfo4_inv_ps\ttspc_dff_ps\ttspc_fmax_ghz\n' > "$out/delay.tsv.part"
for corner in $corners; do
  run tables/delay_inv.sp "$corner"
  run tables/delay_tspc.sp "$corner"
  fo4=$(figure fo4_inv_ps "$runs/$corner/delay_inv.log")
  dff=$(figure tspc_dff_ps "$runs/$corner/delay_tspc.log")
  fmax=$(figure tspc_fmax_ghz "$runs/$corner/delay_tspc.log")
  for pair in "fo4_inv_ps:$fo4" "tspc_dff_ps:$dff" "tspc_fmax_ghz:$fmax"; do
    if [ -z "${pair#*:}" ]; then
      fail "${pair%%:*} missing at $corner"
    fi
  done

  # A stage that fails at 1 GHz, the bottom of the grid, reports 0. The top of the grid is 16 GHz.
  if [ -n "$fmax" ] && awk -v f="$fmax" 'BEGIN { exit !(f <= 0) }'; then
    fail "the TSPC stage does not divide at 1 GHz at $corner"
  fi
  printf '%s\t%.1f\t%.1f\t%.2f\n' "$corner" "${fo4:-0}" "${dff:-0}" "${fmax:-0}" >> "$out/delay.tsv.part"
done

# A stale delay.tsv is removed when a figure is missing, and the partial table is left for inspection.
if [ "$status" -eq 0 ]; then
  mv "$out/delay.tsv.part" "$out/delay.tsv"
  cat "$out/delay.tsv"
else
  rm -f "$out/delay.tsv"
fi
exit $status
