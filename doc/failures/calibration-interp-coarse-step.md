# Calibration bench: interpolated transients lost their later points

## What was seen

With the decision transients at a 20 ps step and a 200 ps maximum step (`tran 20p 71n 0 200p`) under `.option interp`, a 71 ns confirmation run of sample 1 at tt wrote 414 points. They sat on the 20 ps grid up to 8.24 ns, and the next point was the last one at 71 ns. The control block reads each decision by its index on the grid, so the second and third decisions of a confirmation would have been read past the end of the vector. The same run without `.option interp` wrote 421 points at no more than 200 ps apart.

## Cause

ngspice 45 drops the interpolated points after the first accepted step that is longer than the tran step. With the step equal to the maximum step (20 ps before), no step is longer than the grid, so the fault never showed.

## Fix

The bench now runs its transients with the tran step equal to the maximum step, 500 ps, and keeps `.option interp`, because a plot is still never linearized (see "Calibration bench: ngspice aborted after printing its figures"). Every read time (6, 38 and 70 ns) lies on that grid. Runs at 100, 200 and 400 ps with equal step and maximum step wrote every grid point.

## Run

`/work/runs/samples/lab/cal1` (`wave.sp`, `steps.sp` and `interp.sp`, on the deck of sample 1 from `signoff sim signoff/lane.toml calibration --corner tt --samples 3` on commit e967a8a).
