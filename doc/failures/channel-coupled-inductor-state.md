# Calibration read the swing wrong on the coupled ladder

## Symptom
On the coupled RLGC ladder, the calibration bench's 20 samples at tt (`signoff sim signoff/lane.toml calibration` in a copy of commit 291fdd6) read a held swing of 253 to 264 mV, against 347 to 370 mV on the fitted section it replaced, and four samples lost their search ("the bracket below code 14 failed twice"). An operating point of sample 1 at code 15, alone in a session, read 370 mV.

## Cause
The bench runs one search in one ngspice session: operating points, then up to 64 short transients, then four operating points for the held levels. After a transient, ngspice solved the next operating point and the next transient's start with the coupled inductors' (K) state left from the run before. In a test deck, an operating point after a 2 ns transient put 1.54 V across the pads and -0.43 V across the receiver. With the K elements removed the same sequence read 370 mV both times. Shorting the T lines alone did not change it.

## Fix
`benches/channel_ladder.py` also writes `channel_static`, the same ladder with its lossless delays shorted and its legs uncoupled. At DC it equals the line (`test_static_copy_has_the_same_settled_levels` compares both within 10 uV). The calibration bench reads settled levels only, so it takes this copy once the lane moves to the ladder. The lane and every bench stay on the fitted loss section for now (see `channel-ladder-eye.md`), which has no coupled inductors, and the calibration bench read 347 to 370 mV on it.

## Follow-up
The generator is now `benches/channel.py`, which writes both copies to `benches/channel.sp`, and the calibration bench takes `channel_static` since commit dece5cf. A `reset` between a transient and the next analysis also clears the state: an operating point after a 2 ns transient read 15.2 mV high across the receiver, and 0.0 uV off after a reset (`test_reset_clears_the_ladder_state`). `tests/test_channel.py` fails any deck on the channel that starts an analysis after a `tran` with no `reset` between, which found the model CMFB deck (see "The model CMFB deck read its settled level from a transient's state").
