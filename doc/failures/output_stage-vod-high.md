# Output stage: calibrated VOD near the upper limit

## What was seen

With 30 + 18 NMOS tail units and the DAC code from the lane's search on the replica, the lane read a settled far-end VOD of 371 mV at tt, 9 mV under the 380 mV limit, and 350 to 365 mV at ss and ff.

## Cause

The unit count had been raised from 40 to 48 to make up for the tails' lower drain voltage, with the DAC's stand-in diode held at a fixed current. Calibration instead sets the unit current from the replica, which sits in the same stack as the tails, so the allowance counted part of the shortfall twice.

## Fix

The Gm1 NMOS tail went to 29 units, the Gm2 tails to 17 each and the fixed Gm1 PMOS tail to 24, which keeps the 62.5/37.5 split by count and the CMFB's controlled part near the middle of its range. The lane then read 355 mV at tt.

## Run

`make lane CORNER=tt` before and after the change.
