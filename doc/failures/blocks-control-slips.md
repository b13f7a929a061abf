# Block testbenches: control-language slips in the rewrite

## What was seen
Three first runs of the rewritten testbenches went wrong at tt. clock_buffer printed every figure as its own name (`ck_duty_ps = ck_duty_ps`) with `&: no such variable`. tail_dac printed every margin_mv figure as failed with `find(FIND) : bad syntax of WHEN`. serialiser printed settle_cycles_101 and settle_cycles_010 as failed although the spare counters had settled.

## Cause
ngspice does not expand `$&$figure`, so a figure named in a `foreach` variable can't be printed in one step. `meas find` takes a vector or one node voltage, not `v(ref_sense, rep_sense)`. `vector(3)` holds 0, 1 and 2, not zeros, so the count of lost samples started non-zero for two of the three counters.

## Fix
The loops copy the figure into `value` first (`let value = $figure`). tail_dac measures a vector `sense_margin = v(ref_sense) - v(rep_sense)`. The lost-sample counts start from `vector(3) * 0`.

## Run
/work/runs/h8/out/clock_buffer/tt, /work/runs/h8/out/tail_dac/tt and /work/runs/h8/out/serialiser/tt (first runs, then reruns after each fix).
