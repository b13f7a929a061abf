# Replica tail read high from width binning

## What was seen
With the replica tail at W = 4.571 um (40/35 of the 4 um unit), the calibrated tail current came out above the target. At equal gate and drain voltages its current was 1.7 % more than 40/35 of a unit at tt and 2.7 % more at ss_cold.

## Cause
The kit's model bins give the 4 um device about 1.6 % less current per um of width than a 4.5 um device.

## Fix
The replica tail is W = 4.5 um, which matches 40/35 of a unit within 1 % at all four corners (`/work/runs/tail_dac/tt/wr.sp`).
