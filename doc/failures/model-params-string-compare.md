# Model: parameter file not read in Icarus

## What was seen
The first run of the model on `model/typical/params.txt` stopped at time 0 with `line 4 is not a key and a number: ma`, followed by a stream of `VVP ERROR: %cmp/u operand width mismatch` lines.

## Cause
Icarus 13 compiles a comparison of a string character with a string literal such as `"\n"` into a wrong width, so the comment stripper cut the line after two characters. The same fault broke the `case` on the key string, which Icarus can't evaluate on strings at all.

## Fix
Characters are now compared with byte values (`8'h23`, `8'h0a`, `8'h0d`), and the scalar keys are matched one by one with `==`. The model reads every key of the file and stops on a missing, unknown or garbled one.

## Run
`/work/runs/h5/smoke/smoke.sv` with the typical parameters (tt).
