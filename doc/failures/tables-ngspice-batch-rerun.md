# tables: measures evaluated twice in batch mode

## What failed

The first FO4 deck printed fo4_inv_ps twice, once with the right value and then as "failed". A script that took the last line would have reported a missing figure.

## Cause

With `ngspice -b`, a deck that holds both an analysis card and a `.control` block with `run` simulates twice. Even without the card, ngspice evaluates the `.meas` lines again after the `.control` block ends, and a `param=` measure then fails because its line was already rewritten with the first result.

## Fix

Every deck in tables/ and our bench decks start their analyses from `.control` and end it with `quit`. Loop state in `.control` is kept in shell variables (`set`), because each analysis opens a new plot that hides vectors made after the previous one.
