# loop: make lock silent and failing

## What failed

`make lock` on a clean clone printed nothing for about ten minutes and then ended in a make error, although the loop had locked.

## Cause

`signoff sim` prints a bench's output only when the bench ends, and it exits 1 when any row that the bench feeds is not measured. Its output said so for model_agreement: "no line 'model_error_pct = number' was printed". The loop model does not exist yet, so nothing can measure that row.

## Fix

The target shows the bench's log while it grows, so each stage is seen as it starts, and then prints what `signoff sim` printed. It passes when every lock row is met and fails when any lock row is missed or not measured. The bench prints no model figure until the model measures one.
