# Output stage: Gm2 PMOS leak with the tap's added units

## What was seen

With the tap's added units switched in and the Gm2 pair at its old size (PMOS 160 um, NMOS 40 um), the output stage block deck read a held far-end VOD of 319.9 mV at TAP 2 on the extracted stage at ff, 125 C, 1.71 V with low passives, under the 320 mV bar. The same crossing read 326.1 mV at TAP 0 and 316.3 mV at TAP 3. The off-side Gm2 PMOS current rose from 131 to 162 and 179 uA over those weights. At ss the Gm2 NMOS tail headroom fell from 67 to 54 and 48 mV.

## Cause

Segments A and B add one and two units to each Gm2 tail, so at TAP 3 the pair carries 20 units in a width sized for 17. The on-side overdrive rises with the current and the off side, whose gate sits a fixed swing higher, conducts more. The replica sees only the tail, so the search keeps the same code at every weight and the lost current comes off the held swing. The NMOS tail loses headroom to the larger Vgs of its pair.

## Fix

The Gm2 pair is sized for the 20 units of TAP 3 at the current density that 17 units had before: PMOS w=190 um (19 fingers) and NMOS w=50 um (5 fingers). The held VOD at the crossing came back to 324.5 mV at TAP 2 on the schematic, and the off-side current at the locked corners is within 8 % of the TAP 0 figure of the old pair. Gm2·R_T rises with the wider pair, to 0.79 at ss_cold and 0.83 at ff at TAP 2, which is above the planned 0.75 but below 1. Holding both the leak and Gm2·R_T is not possible with the width alone, because a smaller overdrive is what cuts the leak and it also raises the transconductance.

The tail, output and supply straps were widened in the layout for the TAP 3 currents, to keep every strap at or under 1 mA/um at 125 C.

## Runs

`signoff sim signoff/crossed.toml stage --corner ff_hot_1v71_low` on 8162b5b (old pair, extracted and `--schematic`) and on a scratch copy with the new pair (`--schematic`).

## Results

Output stage block deck on the merged extraction of 9d6d8b6, with the tap stage from its schematic and the main pre-driver standing in for the tap pre-driver. The locked corners come from `LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner CORNER` and the crossings from `signoff sim signoff/crossed.toml stage --corner CORNER`. VOD is the far-end swing with data held at the code that the replica search keeps, which is the same at every weight. Headrooms are Vds less Vdsat of each tail at TAP 2, and the last column is the lowest tail headroom at any weight.

| Corner | Code | VOD at TAP 0 / 1 / 2 / 3 (mV) | Gm2·R_T at TAP 0 / 2 / 3 | Off-side Gm2 PMOS at TAP 0 / 2 (uA) | tp1 / tn1 / tp2 / tn2 / tap P / tap N (mV) | Lowest headroom (mV) |
|---|---|---|---|---|---|---|
| tt | 14 | 355.7 / 355.4 / 354.9 / 354.8 | 0.64 / 0.69 / 0.71 | 31 / 38 | 351 / 311 / 294 / 140 / 496 / 379 | 135 |
| ss | 21 | 342.7 / 341.3 / 339.8 / 338.2 | 0.55 / 0.59 / 0.61 | 67 / 81 | 223 / 187 / 114 / 77 / 383 / 252 | 72 |
| ss_cold | 22 | 354.8 / 355.6 / 356.1 / 357.2 | 0.74 / 0.79 / 0.82 | 10 / 12 | 278 / 264 / 252 / 145 / 399 / 317 | 141 |
| ff | 7 | 346.6 / 346.8 / 346.8 / 347.2 | 0.77 / 0.83 / 0.86 | 19 / 23 | 466 / 434 / 444 / 197 / 594 / 503 | 193 |
| ff_hot_1v71_high | 22 | 340.1 / 337.9 / 335.6 / 332.9 | 0.47 / 0.51 / 0.52 | 117 / 143 | 226 / 230 / 106 / 143 / 401 / 315 | 100 |
| ff_hot_1v89_high | 16 | 346.0 / 343.5 / 341.0 / 338.2 | 0.49 / 0.53 / 0.54 | 113 / 139 | 391 / 308 / 274 / 157 / 557 / 409 | 151 |
| tt_hot_1v71_high | 21 | 340.4 / 338.9 / 337.2 / 335.5 | 0.52 / 0.55 / 0.57 | 83 / 100 | 231 / 216 / 112 / 117 / 400 / 289 | 106 |
| tt_hot_1v89_high | 15 | 344.3 / 342.4 / 340.5 / 338.4 | 0.53 / 0.57 / 0.59 | 80 / 98 | 404 / 299 / 282 / 130 / 564 / 388 | 124 |
| ff_hot_1v71_low | 12 | 329.6 / 327.1 / 324.6 / 321.7 | 0.48 / 0.52 / 0.53 | 118 / 144 | 212 / 242 / 161 / 98 / 368 / 326 | 92 |
| ss_cold_1v71_low | 12 | 346.2 / 346.8 / 347.0 / 347.9 | 0.73 / 0.79 / 0.81 | 14 / 18 | 269 / 279 / 290 / 100 / 382 / 332 | 96 |

The held VOD still falls with the weight at the hot corners, by about 1 mV for each added unit, because the off-side leak grows with the Gm2 tail. At TAP 3 the ff, 125 C, 1.71 V crossing with low passives keeps 1.7 mV of margin.
