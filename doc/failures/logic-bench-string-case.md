# Logic bench: case statement on a string

## What was seen

Every run of `tb/tb_logic.sv` in Icarus 13 printed `VVP ERROR: %cmp/u operand width mismatch` before it started, although the case it was asked for ran and passed.

## Cause

Icarus 13 compiles a `case` whose selector is a `string` into vector compares of zero width, which fail at run time. The selected branch happened to run, so the bench cannot rely on such a case to reject a misspelt name.

## Fix

The case is picked by an `if` and `else if` chain of string equalities, and an unknown name ends the run with `$fatal`. The run is now silent apart from its own messages.

## Run

`vvp tb.vvp +case=bringup` in /work/runs/h4 (stand-in model, no corner).
