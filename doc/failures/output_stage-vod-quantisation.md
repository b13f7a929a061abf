# Output stage: held VOD over the corners

## What was seen

With 43 tail units (27 + 16) the far-end VOD with data held at the calibrated code was 350 mV at tt, 329 mV at ss, 348 mV at ss_cold and 345 mV at ff. Narrowing the replica tail from 4.5 to 4.43 um to lift the whole set moved the calibrated code up by one at tt, ss_cold and ff (360, 356 and 358 mV) and left ss on code 23 at 329 mV.

## Cause

One DAC code moves the VOD by about 10 mV, so a change of the replica ratio smaller than an LSB moves each corner by a whole code or not at all. The ss corner is low because of Gm2 steering (see output_stage-gm2-ss-steering.md), not because of the unit current.

## Fix

The replica stays at 4.5 um, and the Gm2 tails went from 16 to 17 units each (44 in all), which raises every corner by about 2 %. The held VOD is now 358 mV at tt, 336 mV at ss, 356 mV at ss_cold and 353 mV at ff, with the Gm1 share at about 62.1 % and Gm2 x R_T at ff at 0.77.

## Run

`benches/blocks/output_stage.sp` at all four corners.
