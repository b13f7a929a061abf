# Tail DAC: calibrated VOD above the limit on mismatch samples

## What was seen

The calibration bench read a settled far-end VOD of 362.3 to 386.4 mV over the 20 mismatch samples at tt, and 4 samples were above 380 mV (samples 4, 7, 14 and 17). The code kept by the search was the ideal code (the lowest code with a positive DC margin) in every sample, and VCM stayed within 895.9 to 904.5 mV. Without mismatch the bench read 377.3 mV at code 15.

With the comparator as it was before its preamplifier, the same bench kept a code one away from the ideal one in 8 samples and two away in 1, and 7 samples were above 380 mV (up to 394.8 mV). On sample 14 that comparator read 0 at a DC margin of +5.7 mV and 1 at +12.7 mV. On sample 5 the MSB step from code 15 to 16 moved the margin by only 0.8 mV, so both codes read 0 and the search kept 17.

## Cause

The bench reads VOD with data held, from operating points, which is the settled swing. The lane reads bits 20 to 30 of a run, where the line's skin-effect tail leaves about 94 % of it, so the 46 tail units that centre the lane's reading near 355 mV put the settled swing near 377 mV. One code moves the VOD by about 10 mV, and the spread at the kept code is 6.0 mV (sigma, rounding to a code included), so there is no room under 380 mV.

## Fix

None in the bench. The settled VOD needs to be centred near 350 mV (about 43 tail units rather than 46, or a replica ratio about 7 % higher), and the lane's VOD figure and this bench should read the same settled swing.

## Run

`signoff sim signoff/lane.toml calibration --corner tt --samples 20` with the comparator before and after its preamplifier (`/work/runs/h7/cal_samples_run2` and `/work/runs/h7/cal_samples_final`), and `/work/runs/h7/t/diag_run_s{5,14}.sp` (one decision at each code from 13 to 19 on those samples' netlists, before the preamplifier).
