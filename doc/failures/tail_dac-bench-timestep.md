# Wrong comparator decisions from a coarse time step

## What was seen
With `.tran 100p`, the bench at ff reported cal_order_errors = 1 and a calibration code one step low, and the resolution check failed at ss_cold. At ff a +4.2 mV input was decided as 0. The same comparator with ideal inputs and a 10 ps step decided correctly.

## Cause
The simulator took 100 ps steps through a decision that lasts about 0.3 ns, so the regeneration was not resolved. Unequal filters on rep_sense and ref_sense were suspected first, and both sense nodes were given the same 10 kohm and 0.5 pF. That change alone left the ff result unchanged. A later run at 20 ps with the old unequal network (`/work/runs/tail_dac/asym/ff`) also calibrated correctly.

## Fix
The bench caps the step at 20 ps. All four corners then give cal_order_errors = 0 and cmp_resolution_mv = 0.1 (`/work/runs/tail_dac/{tt,ss,ss_cold,ff}/run.log`). The equal sense filters were kept. Any deck that simulates this comparator needs a step of 20 ps or less around its clock edges.
