#!/usr/bin/env bash
# Writes build/hand/CORNER.spice, the same models, temperature and parameters that signoff hands a bench.
set -eu
out=build/hand
mkdir -p "$out"
lib=$PDK_ROOT/sky130A/libs.tech/combined

write() {
  local name=$1 process=$2 rescap=$3 temp=$4 vdd=$5 coil=$6 fetp=$7 resp=$8 capp=$9
  {
    echo "* $name"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    for f in parameters_fet_$fetp parameters_res_$resp parameters_cap_$capp models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
      echo ".include $lib/continuous/$f.spice"
    done
    echo ".include $lib/corners/$process.spice"
    echo ".include $lib/corners/$process/specialized_cells.spice"
    echo ".include $lib/rescap/$rescap.spice"
    echo ".include $lib/rescap/${rescap}__lin.spice"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param coil_scale=$coil"
  } > "$out/$name.spice"
}

write tt_27C_1v80  tt res_typical__cap_typical 27  1.80 1.00 tt nom nom
write ss_125C_1v71 ss res_high__cap_high       125 1.71 1.02 ss high high
write ff_n40C_1v89 ff res_low__cap_low         -40 1.89 0.98 ff low low

# CROSSINGS
# Ranges the specification allows but the three corners leave out; coil_scale follows the passives.
write ss_n40C_1v71 ss res_high__cap_high       -40 1.71 1.02 ss high high
write ff_125C_1v71 ff res_low__cap_low         125 1.71 0.98 ff low low
write ss_rclow_125C_1v71 ss res_low__cap_low   125 1.71 0.98 ss low low
write ff_rchigh_n40C_1v89 ff res_high__cap_high -40 1.89 1.02 ff high high

# START-UP FILE
# The same settings that signoff gives ngspice; without hsa the kit's models read slightly differently.
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" > "$out/.spiceinit"
