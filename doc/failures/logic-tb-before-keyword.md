# Logic bench: a variable named before does not compile

## What was seen

`python3 tb/run_logic.py` stopped in the build of tb_logic with `syntax error` and `Syntax error in variable list` at the declaration `logic [1:0] before;` in a task of `tb/tb_logic.sv`, followed by errors on every line that used it.

## Cause

`before` is a keyword of SystemVerilog (it orders random variables in a `solve ... before ...` constraint), and Icarus reserves it under `-g2012`.

## Fix

The variable was renamed `previous`. Other plain words reserved in SystemVerilog that can catch a bench the same way include `final`, `unique`, `priority`, `context`, `bind` and `dist`.

## Run

`SIGNOFF_DIR=/work/runs/taplogic/logic_tap python3 tb/run_logic.py --only tap_ready tap_search tap_fault bringup reset` on the working tree before commit b206d22.
