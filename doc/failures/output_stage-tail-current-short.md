# Output stage: VOD short with 40 tail units

## What was seen

With 25 + 15 NMOS units the tails carried 2.97 mA in all at tt instead of 3.5 mA, and the DC VOD was 294 to 309 mV at tt, ss_cold, ff and ss.

## Cause

The DAC stand-in diode sits at Vds = 0.92 V while the tails sit at 0.2 to 0.3 V, so channel-length modulation leaves each tail about 8 % below the unit current. The Gm2 pair also did not steer all its current at the reduced swing.

## Fix

The unit counts were raised to 30 (Gm1) and 18 (Gm2), 48 units in all, which is 62.5 % by count and 61.2 % by measured current at tt. The settled far-end VOD is now 349 mV at tt.

## Run

`benches/blocks/output_stage.sp` in /work/runs/output_stage/tt (vod_dc_mv, vod_mv, gm1_share_pct).
