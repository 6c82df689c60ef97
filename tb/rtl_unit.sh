#!/bin/sh
# Trim table, lint, synthesis without latches, reset test and logic testbench of the logic.
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/tb
make -s trim-table-check rtl-lint rtl-synth reset-test logic-tb > build/tb/rtl_unit.log 2>&1
status=$?
grep -E '^(reset_unknowns|logic_tb_failures|logic_tb_cases) = |^trim table|cells$|Error|error' build/tb/rtl_unit.log
if [ $status -ne 0 ]; then
  echo "rtl_unit: FAILED (log in build/tb/rtl_unit.log)"
  exit 1
fi
grep -q '^reset_unknowns = 0$' build/tb/rtl_unit.log || { echo "rtl_unit: unknown outputs after reset"; exit 1; }
echo "rtl_unit: passed"
