#!/usr/bin/env bash
# Each block's shortest bench at the crossings, written to build/crossings/ and summed up in doc/crossings.md.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 2
bash bench/hand_header.sh
jobs=${CROSSING_JOBS:-4}
out=build/crossings
mkdir -p "$out"

crossings="ss_n40C_1v71 ff_125C_1v71 ss_rclow_125C_1v71 ff_rchigh_n40C_1v89"

# BLOCK BENCHES
# deck and the cells it instantiates
benches=(
  "refbuf_edges refbuf pfd div4_tspc"
  "pfd_timing refbuf pfd cp lockdet div4_tspc core"
  "cp_dc cp"
  "lpf_ac lpf"
  "vpreset_dc vpreset lpf"
  "vco_startup vco coil div2_cml cml2cmos outbuf bias"
  "div2_cml div2_cml cml2cmos div8_tspc"
  "div8_fmax div8_tspc div4_tspc"
  "outbuf vco coil div2_cml cml2cmos outbuf bias"
  "bias_start bias"
  "lockdet_window refbuf pfd lockdet div4_tspc core"
)

list=$out/jobs.txt
: > "$list"
for crossing in $crossings; do
  for bench in "${benches[@]}"; do
    echo "$crossing $bench" >> "$list"
  done
done

run_one() {
  crossing=$1 deck=$2
  shift 2
  work=build/crossings/$crossing/$deck
  bash bench/run_deck.sh "bench/$deck.sp" "$crossing" "$work" "$@" > "$work.out" 2>&1
  echo "exit = $?" >> "$work.out"
}
export -f run_one
while read -r crossing deck cells; do
  mkdir -p "$out/$crossing"
  echo "$crossing $deck $cells"
done < "$list" | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _

/usr/bin/python3 bench/crossings_table.py "$out" $crossings > doc/crossings.md
