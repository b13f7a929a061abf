# CMFB start-up rang on the coupled ladder

## Symptom
On the coupled RLGC ladder, the CMFB loop deck failed cm_settle_ns at every corner (`signoff sim signoff/lane.toml lane --corner C --out ...` at the four corners in a copy of commit 4744d99): the far-end common mode overshot by 19 mV and then swung ±19 mV with a period of about 350 ns, to the end of the 1.5 us run. The loop's AC figures at tt were sound (70 degrees of phase margin at 13 MHz).

## Cause
The start-up transient allowed steps of up to 0.5 ns, longer than every one of the channel's T lines (127 to 296 ps). With such steps ngspice's lossless line interpolates its own history and pumps energy into the common mode. The same deck at tt, rerun alone in ngspice with steps bounded to 0.1 ns, settled with 0.01 mV of overshoot, and ran in 28 s of CPU, fewer steps than the ringing run took.

## Fix
The start-up transients of `cmfb_loop.sp` and `model_cmfb.sp` step at most 0.1 ns. `tests/test_channel.py` now requires every transient of a bench that drives the channel to bound its step below the line's shortest delay.
