# Channel: model step run aborted on the second transient

## What was seen
With the first coupled ladder, `model/channel.py` stopped with "ngspice exited with -6", and the log ended in `free(): invalid next size (fast)` after the coarse transient. The fine transient before it had written its file.

## Cause
ngspice 45 reads its T lines' state out of bounds when a second `tran` runs in the same session. Under valgrind the step deck showed an invalid read at the start of the second transient, and nine of them on the five-segment netlist without a reset. The same read shows with the earlier loss section and with a single T line between two resistors, when the deck holds two `tran` commands. Whether it corrupts the heap far enough to abort depends on the netlist, so the earlier channel passed by chance.

## Fix
The step deck resets the circuit before the coarse transient. Valgrind then reports no invalid access on the step deck, and none on the channel test's deck, which has one transient.

Other decks that include the channel and run several transients in one session (the calibration bench's search loop, and `benches/blocks/model_cmfb.sp`) carry the same hazard. `benches/dcd.sp` already resets between its two transients.

## Run
`/work/runs/channel/model_run/channel` (channel_step.sp, noreset.sp and their valgrind logs) and `/work/runs/channel/tra` (one T line, `short.sp` and `short_reset.sp`).

Since commit 47e989e no deck on the channel runs a second `tran` without a reset before it. The calibration bench takes `channel_static`, which has no T lines, and the model CMFB deck resets before each window run. `tests/test_channel.py` checks every deck for it.
