# Output stage: Gm2 PMOS steering at ss

## What was seen

With data held at ss, the off-side Gm2 PMOS kept 229 uA and the delivered Gm2 current was 1078 uA against 1270 uA at tt, so the far-end VOD at the calibrated code was 322 mV against 345 to 350 mV at the other corners. Widening the Gm2 PMOS switches from 160 to 240 um left the off current at 237 uA and raised Gm2 x R_T at ff from 0.74 to 0.78, so it was undone.

## Cause

At 125 C the Gm2 PMOS threshold is about 0.61 V against 0.93 V at ss_cold, and the output swing of about 0.3 V leaves the off-side gate within a few tens of mV of it. The level shift (the calibrated sink current through a res_high_po) is about 0.44 V at ss and 0.37 V at ss_cold, so it does not follow the threshold.

## Fix

The shift resistors went from 19.5 to 17 um (20.4 to 17.9 kohm). The off current at ss fell to 152 uA and the VOD rose to 329 mV (43 tail units). At ss_cold the Gm2 PMOS tail keeps about 60 mV above its Vdsat, which is what limits a smaller shift. A shift that follows the PMOS threshold would be needed to go further.

## Run

`benches/blocks/output_stage.sp` at ss and ss_cold.
