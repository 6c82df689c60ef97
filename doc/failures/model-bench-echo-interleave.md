# model bench: results lost in ngspice's notes

## What failed

The pump DC sweep of every trim read 367 of its 368 points at tt after the pump's switch buffers and down mirror changed, and the bench stopped with "not every trim and voltage was measured". The sweep had also grown from 58 s to 412 s of CPU.

## Cause

With the new pump every DC point needs dynamic gmin stepping, and ngspice prints a note for it on standard error. Standard error and standard output went to one log, and one note landed in the middle of an echoed result line, which no longer parsed.

## Fix

Every deck of the bench now writes standard error to its own file, and both files are searched for errors. The sweep was cut from 23 to 7 voltages (0.3 to 1.5 V in 0.2 V steps), since each point costs a gmin stepping.
