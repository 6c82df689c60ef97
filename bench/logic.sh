#!/bin/sh
# The logic around the model's analog part, then the Icarus reset test.
set -u
cd "$(dirname "$0")/.."
make --no-print-directory -s build/bin/logic_bench build/tb/reset_test.vvp >&2 || exit 1

# The bench exits 1 when a case fails and 2 when it can't run.
build/bin/logic_bench
status=$?
[ $status -le 1 ] || exit 1

# RESET TEST
vvp -n build/tb/reset_test.vvp > "${SIGNOFF_DIR:-build/tb}/reset_test.log" || exit 1
grep -E '^reset_(checks|mismatches|unknowns) = [0-9]+$' "${SIGNOFF_DIR:-build/tb}/reset_test.log" || exit 1
