# CMFB window: flag count read as a fraction

## Symptom

With the sampled-flag transient of `benches/blocks/cmfb_window.sp` allowed steps of up to 0.5 ns, both window figures printed as failed at tt. The log line of the same run read "flag: 3 moves, 0 away from a rising edge", and all three cm_ok levels were right.

## Cause

The deck counted the flag's moves as the mean of a 0/1 vector times its length and compared the result with 3 by `eq`. With another number of time points the product came back a little under 3, so the exact compare failed although the flag had moved three times.

## Fix

Both counts are rounded to the nearest whole number before they are compared. The transient now steps up to 0.2 ns, which still places every move of the flag well inside the 1.5 ns span after a clock edge.

## Run

The rendered deck run alone in ngspice at tt (`tran 20p 410n 0 0.5n`, from commit e967a8a), and `LANE_BLOCKS=cmfb_window signoff sim signoff/lane.toml model --corner C --out /work/runs/blockdecks/after_cmfb_window_C` at tt, ss, ss_cold and ff after the change.
