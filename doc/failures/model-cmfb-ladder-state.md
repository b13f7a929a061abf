# The model CMFB deck read its settled level from a transient's state

## Symptom
On the coupled ladder, `benches/blocks/model_cmfb.sp` at tt read a settled far-end common mode of 1.805 V from its operating point, against 0.898 V at the end of its settling run, so it printed `cm_residue_mv = -907.164` and failed `cm_settle_ns` (`LANE_BLOCKS=model_cmfb signoff sim signoff/lane.toml model --corner tt` on commit 9d97048).

## Cause
The deck ran its 24 window transients first, then the DAC code search, the settled operating point and the settling transient. ngspice starts an analysis that follows a transient from the coupled inductors' state at the end of it (see "Calibration read the swing wrong on the coupled ladder"), so the operating point and the settling run started from the last window run's line currents.

## Fix
The code search, the settled operating point and the settling run now come first, and each window run follows a `reset`, which also brings en back high for the window. The same command on commit 47e989e read `cm_residue_mv = 0.0037`, `cm_band_ns = 250.8` and `cm_settle_ns = 55.77`, with the window edges unchanged at -48.56 and +40.21 mV. `tests/test_channel.py` now fails any deck on the channel that starts an analysis after a `tran` with no `reset` between.
