# logic bench: the planted band-search fault read as a crash

## What failed

In the whole CI run of commit ea35a7a the fault that inverts the band search's comparison was not caught. The logic bench found six failed cases in the patched copy, but signoff saw the bench's command exit with 1 and took the run as one that gave no value, and a crash is no catch.

## Cause

bench/logic.sh stopped on any non-zero exit of build/bin/logic_bench, and the bench exits with 1 whenever a case fails. So the bench's own verdict was taken for a failure to run. The fault had been checked by hand through a pipe that hid the exit status.

## Fix

logic_bench exits with 1 when a case fails and with 2, printing no figure, when it can't run. bench/logic.sh passes on 0 and 1 and stops on anything else. On a patched copy the command now exits 0 and prints failures = 6 and cases = 9.
