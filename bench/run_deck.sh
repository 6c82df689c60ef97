#!/usr/bin/env bash
# Runs a plain bench deck by hand as signoff does: models, parameters and the named cells ahead of the deck's body.
# usage: bench/run_deck.sh DECK CORNER WORKDIR CELL...   (CELL "core" stands for netlist/mica_lock_core.spice)
set -u
deck=$1 corner=$2 work=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$root/build/hand/$corner.spice" ] && [ -f "$root/build/hand/.spiceinit" ] || (cd "$root" && bash bench/hand_header.sh)
mkdir -p "$work"
name=$(basename "$deck" .sp)
{
  head -n 1 "$deck"
  echo ".include $root/build/hand/$corner.spice"
  for cell in "$@"; do
    case $cell in
      core) echo ".include $root/netlist/mica_lock_core.spice" ;;
      */*) echo ".include $root/$cell" ;;
      *) echo ".include $root/netlist/$cell.spice" ;;
    esac
  done
  tail -n +2 "$deck"
} > "$work/$name.sp"
cd "$work" || exit 2
SPICE_USERINIT_DIR=$root/build/hand ngspice -b "$name.sp" > "$name.log" 2>&1
status=$?
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' "$name.log"
grep -iE 'error|fail' "$name.log" | head -5
exit $status
