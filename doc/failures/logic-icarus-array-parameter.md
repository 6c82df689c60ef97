# logic: trim table refused by Icarus

## What failed

The trim table was first written as an unpacked array parameter of sixteen 8-bit entries. Verilator and Yosys took it, but Icarus 13 stopped with "sorry: unpacked array parameters are not supported yet", and the packed form `logic [0:15][7:0]` with "packed array parameters are not supported yet". The reset test could not be built.

## Cause

This Icarus does not support array parameters of either kind.

## Fix

The table is a function with one case entry per trim code, which all three tools read. The same Icarus also prints a "sorry" line for every constant bit select inside an always_comb when any warning is enabled, so such selects were moved into continuous assignments and the RTL builds with `-Wall` without a message.
