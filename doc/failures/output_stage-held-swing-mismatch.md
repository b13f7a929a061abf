# Output stage: held swing under mismatch at the fast, hot, 1.71 V crossings

## What was seen

On nominal devices the output stage deck held its far-end VOD after the replica search at 324.7 mV at ff, 125 C, 1.71 V with low passives (ff_hot_1v71_low) and at 335.7 mV with high passives (ff_hot_1v71_high). With mismatch, ten fixed seeds at each crossing read as low as 317.4 and 312.2 mV at TAP 2, and 314.1 and 308.6 mV at TAP 3. The sampled rows stage_vod_samples and stage_vod_w3_samples therefore missed at both crossings, with 1 and 4 samples under 320 mV at low passives and 2 and 3 at high passives. The off-side Gm2 PMOS carried 88 to 204 uA at TAP 2 in these samples. No row showed this before, because the crossed calibration bench runs on nominal devices and the locked mismatch rows run at tt.

## Cause

Three terms take the held swing down at these crossings, and the replica search sees none of them.

1. The off-side Gm2 PMOS still conducts when fast and hot, because its gate shift is only about 0.08 V there. It takes 9 to 22 mV off the held VOD, and the amount follows the pair's own mismatch.
2. The replica was one 4.65 um device. Its mismatch against the tail array moved the replica-to-unit current ratio by 1.3 % (one sigma) at ff_hot_1v71_high, which is about 4 mV of VOD.
3. One DAC code is 2.3 to 3.6 % of the tail at the codes used here, so the kept code leaves up to half of that either way.

The other corners sat 20 to 30 mV higher, up to 356 mV on nominal devices and up to 364 mV on mismatch samples at sf_typical and ss_cold_1v89_high. These runs spanned 308.6 to 364.4 mV, which is 56 mV of the 60 mV window, so a shift of the replica ratio alone can't clear both ends.

## Fix

The replica tail in the tail DAC is now four devices of 4.5 um each. The load is four of the reference resistor units in parallel, the switch is four times as wide and the half-LSB offset four times as large, so the replica carries 400 uA at the same 0.35 V drop and the comparator sees the same voltages. Four devices halve the replica's mismatch. The narrower device lowers the replica-to-unit ratio by 3.5 % at ff, 125 C and 3.9 % at ss, -40 C, which raises the calibrated unit current by about one DAC step at every corner. The output stage is unchanged.

The larger replica draws about 0.3 mA more while the slice is enabled, which is about 0.2 pJ/bit at 1.8 V and 2.5 Gb/s. This is a calculation, because the lane was not run.

Two trials were not kept. Each ran the DC part of the output stage deck with only the replica changed, on the netlists and mismatch headers that signoff wrote for the runs below, with the same ten seeds.

| Trial | Lowest sample at ff_hot_1v71_low and ff_hot_1v71_high (mV) | Highest sample at sf_typical and ss_cold_1v89_high (mV) |
|---|---|---|
| One device at 4.5 um | 325.5 | 380.5 (ss_cold_1v89_high, TAP 3) |
| Four devices at 4.55 um | 317.6 (ff_hot_1v71_low, TAP 3) | 369.3 |
| Four devices at 4.5 um (kept) | 325.5 | 377.0 |

## Results

Every figure is from transistors, with the output stage and CMFB simulated from their merged extraction and the other blocks as schematics. The tables of samples come from the output stage deck. Before is commit e497d36 and after is commit 8e9fb42. VOD is the far-end swing with data held at the code that the replica search keeps, which is the same code at every weight.

At ff_hot_1v71_low:

| Sample | Code before | TAP 2 before (mV) | TAP 3 before (mV) | Code after | TAP 2 after (mV) | TAP 3 after (mV) | Off-side Gm2 PMOS after, TAP 2 / TAP 3 (uA) |
|---|---|---|---|---|---|---|---|
| nominal | 12 | 324.7 | 321.9 | 13 | 335.4 | 332.6 | 141 / 155 |
| 1 | 12 | 320.1 | 317.2 | 13 | 330.5 | 327.5 | 150 / 165 |
| 2 | 11 | 331.1 | 328.9 | 12 | 342.5 | 340.2 | 132 / 145 |
| 3 | 14 | 321.1 | 317.6 | 15 | 331.7 | 328.1 | 182 / 201 |
| 4 | 10 | 328.3 | 325.1 | 11 | 339.7 | 336.5 | 152 / 167 |
| 5 | 16 | 340.3 | 337.7 | 17 | 349.7 | 347.1 | 106 / 117 |
| 6 | 10 | 317.4 | 314.1 | 11 | 328.9 | 325.5 | 143 / 158 |
| 7 | 12 | 321.4 | 317.7 | 13 | 331.6 | 327.9 | 175 / 192 |
| 8 | 15 | 334.8 | 332.5 | 16 | 340.7 | 338.5 | 112 / 124 |
| 9 | 14 | 338.0 | 336.5 | 15 | 347.9 | 346.3 | 96 / 105 |
| 10 | 10 | 325.0 | 322.2 | 11 | 336.7 | 333.8 | 178 / 195 |

At ff_hot_1v71_high:

| Sample | Code before | TAP 2 before (mV) | TAP 3 before (mV) | Code after | TAP 2 after (mV) | TAP 3 after (mV) | Off-side Gm2 PMOS after, TAP 2 / TAP 3 (uA) |
|---|---|---|---|---|---|---|---|
| nominal | 22 | 335.7 | 333.2 | 23 | 344.0 | 341.5 | 141 / 155 |
| 1 | 21 | 321.6 | 319.0 | 23 | 338.5 | 335.8 | 153 / 168 |
| 2 | 20 | 337.0 | 335.2 | 21 | 345.4 | 343.6 | 132 / 144 |
| 3 | 23 | 314.1 | 310.7 | 25 | 330.7 | 327.2 | 200 / 219 |
| 4 | 18 | 329.6 | 326.8 | 19 | 338.7 | 335.8 | 155 / 170 |
| 5 | 26 | 342.0 | 339.9 | 27 | 349.3 | 347.2 | 103 / 114 |
| 6 | 19 | 324.8 | 321.9 | 20 | 334.5 | 331.6 | 146 / 161 |
| 7 | 20 | 312.2 | 308.6 | 22 | 329.6 | 326.0 | 191 / 210 |
| 8 | 25 | 334.2 | 332.3 | 27 | 350.3 | 348.3 | 107 / 118 |
| 9 | 24 | 343.5 | 342.5 | 25 | 351.1 | 350.2 | 87 / 95 |
| 10 | 19 | 333.5 | 331.0 | 20 | 343.8 | 341.2 | 186 / 203 |

Every other corner stays under 380 mV. The locked corners, the crossings and the calibration bench read as follows after the fix.

| Run | Before | After |
|---|---|---|
| Output stage deck at tt, ss, ss_cold and ff, TAP 2 (mV, code) | 355.1 (14), 340.1 (21), 356.3 (22), 346.9 (7) | 366.5 (15), 357.8 (23), 365.4 (23), 360.7 (8) |
| Output stage deck at the same corners, TAP 3 (mV) | 355.1, 338.8, 357.6, 347.5 | 366.6, 356.5, 366.7, 361.4 |
| Output stage deck at the eleven crossings, nominal, TAP 2 (mV) | 324.7 to 355.8 | 335.4 to 371.4 |
| The same, TAP 3 (mV) | | 332.6 to 372.1 |
| Output stage deck at sf_typical, ss_cold_1v89_high and fs_typical, TAP 2 (mV) | 355.8, 354.1, 353.0 | 367.5, 364.1, 363.2 |
| Output stage deck at ss_cold_1v71_low and ff_cold_1v89_high, TAP 2 (mV) | 347.2, 350.4 | 370.7, 371.4 |
| Ten samples at ss_cold_1v71_low, ff_cold_1v89_high, ss_cold_1v89_high and sf_typical, TAP 2 / TAP 3 (mV) | | 354.5 to 375.5 / 355.5 to 377.0 |
| Calibration bench, 20 samples at tt (mV) | 339.7 to 360.6, codes 12 to 16 | 360.1 to 370.8, codes 13 to 17, the ideal code in all 20 |
| Calibration bench at the eleven crossings, nominal (mV) | 324.7 to 355.8 | 335.4 to 371.4, the same code as the output stage deck at every crossing |
| Replica fault, output stage deck at ff_hot_1v71_low, ff_hot_1v71_high and tt_hot_1v71_high (mV) | 386.6 to 425.4 at all eleven crossings | 386.6, 392.3, 397.3 |

Most corners moved up one code. The ss corner and the tt_hot_1v71_high, tt_hot_1v89_high, ss_cold_1v71_low and ff_cold_1v89_high crossings moved up two, because the shift of about 1.2 codes crossed two code edges there. The highest code is 23 on nominal devices (ss and ss_cold) and 27 on the samples above, against 31 for "DAC at end". The DC part of the deck read codes up to 29 on ten samples at ss_cold (the trial harness above).

## Runs

You can rerun each of these from the worktree's root after `make merged`. The before figures at the four locked corners come from a clean copy of commit e497d36, and the replica fault from a copy of commit 8e9fb42 with `patch -p1 < tests/faults/tail_dac_replica_width.patch`.

| Figures | Command |
|---|---|
| Samples at the fast, hot, 1.71 V crossings | `signoff sim signoff/crossed.toml stage --corner ff_hot_1v71_low --samples 10` and the same at ff_hot_1v71_high |
| Crossings on nominal devices | `signoff sim signoff/crossed.toml stage --samples 0` |
| Samples at the top crossings | `signoff sim signoff/crossed.toml stage --corner ss_cold_1v71_low,ff_cold_1v89_high,ss_cold_1v89_high,sf_typical --samples 10` |
| Locked corners | `LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner tt,ss,ss_cold,ff` |
| Calibration samples at tt | `signoff sim signoff/lane.toml calibration --corner tt --samples 20` |
| Calibration at the crossings | `signoff sim signoff/crossed.toml calibration --samples 0` |
| Replica fault | `signoff sim signoff/crossed.toml stage --corner X --samples 0` at ff_hot_1v71_low, ff_hot_1v71_high and tt_hot_1v71_high |

The before figures for the calibration bench, for the crossings that were not rerun and for the replica fault come from the CI run on commit dc63ae1. One sample run of the output stage deck took 16.2 to 30.4 CPU s of ngspice (mean 20.7 s over the 20 sample runs at the two crossings, two runs at a time on a shared machine), so the two sampled rows add about 7 CPU minutes to the crossed configuration.

## What is still open

The margin is thin at both ends. The lowest sample is 325.5 mV and the highest is 377.0 mV (ss_cold_1v89_high at TAP 3, a crossing that has no sampled row), because the corners still span about 37 mV on nominal devices and one code is 2 to 4 % of the tail. Most of the spread is the off-side Gm2 PMOS current at ff, 125 C. More gate shift on the Gm2 PMOS when fast and hot would remove that loss, and the replica could then return toward 4.65 um, but that change belongs to the output stage and is not made here.

At ss_cold the model bench kept code 23 at a replica margin of 0.53 mV, against the model comparator's assumed 0.5 mV rms noise, and training passed after one failed confirmation (`signoff sim signoff/lane.toml model --corner ss_cold -D deck_jobs=2` on commit 8e9fb42). Any corner can land this close to a code edge, so this is not a fault of the change, but the seed decides whether a second confirmation fails.
