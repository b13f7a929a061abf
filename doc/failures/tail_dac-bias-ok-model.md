# bias_ok load aborted the ss run

## What was seen
The ss and ss_cold runs stopped at the start with `Fatal: Pclm = -0.00102272 is not positive` for xdac.xok_load, and every measurement came back failed.

## Cause
The weak PMOS load of the bias monitor was a pfet with w = 0.42 and l = 20. In the ss corner the model bin for that size gives a negative Pclm, which BSIM4 rejects.

## Fix
The load is now w = 0.42, l = 15. It carries 0.5 to 1.1 uA over the corners, so the sink was raised to the full seven-finger copy of the bias diode (2.65 uA at tt) to keep a margin of more than two. bias_ok reads 0 V with en low and vdd with en high at all four corners.
