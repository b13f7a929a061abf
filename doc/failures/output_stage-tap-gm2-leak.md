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

Output stage block deck on the merged extraction of 8d73c06, with the tap stage driven by the tap pre-driver. The locked corners come from `LANE_BLOCKS=output_stage signoff sim signoff/lane.toml model --corner CORNER` and the crossings from `signoff sim signoff/crossed.toml stage --corner CORNER`. VOD is the far-end swing with data held at the code that the replica search keeps, which is the same at every weight. Headrooms are Vds less Vdsat of each tail at TAP 2, and the last column is the lowest tail headroom at any weight.

| Corner | Code | VOD at TAP 0 / 1 / 2 / 3 (mV) | Gm2·R_T at TAP 0 / 2 / 3 | Off-side Gm2 PMOS at TAP 0 / 2 (uA) | tp1 / tn1 / tp2 / tn2 / tap P / tap N (mV) | Lowest headroom (mV) |
|---|---|---|---|---|---|---|
| tt | 14 | 355.8 / 355.5 / 355.1 / 355.1 | 0.64 / 0.69 / 0.71 | 31 / 38 | 351 / 311 / 294 / 140 / 465 / 372 | 136 |
| ss | 21 | 343.4 / 341.4 / 340.1 / 338.8 | 0.55 / 0.59 / 0.61 | 66 / 81 | 223 / 187 / 114 / 78 / 347 / 240 | 72 |
| ss_cold | 22 | 354.8 / 355.7 / 356.3 / 357.6 | 0.74 / 0.79 / 0.82 | 10 / 12 | 278 / 264 / 252 / 145 / 355 / 312 | 141 |
| ff | 7 | 346.6 / 346.8 / 346.9 / 347.5 | 0.77 / 0.83 / 0.86 | 19 / 23 | 466 / 434 / 444 / 197 / 569 / 498 | 193 |
| ff_hot_1v71_high | 22 | 341.0 / 337.9 / 335.7 / 333.2 | 0.47 / 0.51 / 0.52 | 117 / 143 | 225 / 230 / 106 / 144 / 386 / 303 | 100 |
| ff_hot_1v89_high | 16 | 346.4 / 343.5 / 341.1 / 338.4 | 0.49 / 0.53 / 0.54 | 112 / 139 | 391 / 308 / 274 / 157 / 546 / 400 | 152 |
| tt_hot_1v71_high | 21 | 341.2 / 339.0 / 337.5 / 335.9 | 0.52 / 0.55 / 0.57 | 82 / 100 | 231 / 216 / 112 / 117 / 373 / 278 | 106 |
| tt_hot_1v89_high | 15 | 344.7 / 342.4 / 340.6 / 338.7 | 0.53 / 0.57 / 0.59 | 80 / 98 | 404 / 299 / 282 / 130 / 543 / 377 | 124 |
| ff_hot_1v71_low | 12 | 330.4 / 327.1 / 324.7 / 321.9 | 0.48 / 0.52 / 0.53 | 117 / 144 | 212 / 242 / 161 / 98 / 356 / 319 | 92 |
| ss_cold_1v71_low | 12 | 346.2 / 346.9 / 347.2 / 348.3 | 0.73 / 0.79 / 0.81 | 14 / 18 | 269 / 279 / 290 / 100 / 340 / 329 | 96 |

The held VOD still falls with the weight at the hot corners, by about 1 mV for each added unit, because the off-side leak grows with the Gm2 tail. At TAP 3 the ff, 125 C, 1.71 V crossing with low passives keeps 1.9 mV of margin.

The wider pair costs pin capacitance and delay. The model_stage deck at tt on 9d6d8b6 (`LANE_BLOCKS=model_stage,model_driver signoff sim signoff/lane.toml model --corner tt`) read c_out_ff 1638 fF and tau_d_ps_t0 45.6 ps, against 1530 fF and 42.4 ps before the tap.
