# Output stage: Gm2 PMOS gate shift that did not follow the threshold

## What was seen

With data held at the code that the replica search keeps, the output stage block deck on the merged extraction of 9d97048 read a far-end VOD of 305.2 mV at ff, 125 C, 1.71 V with high passives (code 23) and 305.8 mV at 1.89 V, under the 320 mV bar. The off-side Gm2 PMOS carried 541 and 592 uA of its tail. At ss, 1.71 V, -40 C with low passives the Gm2 PMOS tail sat 4.9 mV under its Vdsat. The second review of the landed slice (RV10) quotes 298.5 mV for the first crossing, where the deck on 9d97048 reads 305.2 mV. The two differ by the channel alone. The same deck on the same circuits read 298.5 mV with the fitted loss section of commit 514d862, whose arms shunt about 2 % of the current at DC, and 305.2 mV with the coupled ladder. The same holds for the two figures that were quoted for ff, 125 C, 1.71 V with low passives. `signoff sim signoff/crossed.toml stage --corner ff_hot_1v71_low` read 324.7 mV at code 13 on commit 39ad7ba, where `benches/channel.sp` was the ladder (the figure in the pre-driver's note and the old pending list), and 317.3 mV at code 13 on commit 514d862, where it was the fitted section (the figure in RV10). Both runs took the configuration of 9d97048 with the deck named through LANE_BLOCKS, and the output stage, pre-driver, CMFB and DAC are the same at both commits.

## Cause

The Gm2 PMOS gates sat a fixed current times a res_high_po (22 uA through 17.9 kohm) below the delay node. The off side stays off only while that shift plus the on-side switch's Vsd stays about 0.1 V under the PMOS threshold. The shift grows with the resistor corner while the threshold falls from about 0.95 V at ss_cold to about 0.43 V at ff and 125 C, so at hot corners with high passives the off side conducted and the replica, which sees only the tail, could not see the loss. At ss_cold with low passives the same shift was too small for the tail's headroom.

## Fix

Each PMOS gate now hangs a PMOS diode's Vsg below its NMOS gate. The diode (w=40 um in ten 4 um fingers, l=0.15 um, in its own well on its source) has the switch's length, so the shift below the delay node is that Vsg less the NMOS gate shift and follows the switch threshold. It runs from about 0.08 V at ff, 125 C to 0.63 V at ss_cold. One PMOS source of the unit's finger shape (21 uA) feeds both shifts of a leg, and two single-finger NMOS sinks take 11 uA each back, one through the diode and one through the 17.9 kohm resistor, which now only keeps its sink's drain off the delay node. The NMOS gate shift resistor was doubled to 22.6 kohm for its 11 uA, so the NMOS gate levels stay within about 15 mV of where they were. R_D carries only the mismatch of these mirrors, under 2.4 uA at every corner on the schematic (see Output stage: gate diode current from a source of its own). R_D went from 79 to 68 ohm to keep the Gm2 lag as it was (see Output stage layout: Gm2 lag lengthened by the gate diodes).

The window is narrow at both ends. At 1.71 V and 125 C a smaller shift takes the Gm2 PMOS tail out of saturation (99 mV left at ff with high passives). At ss_cold with low passives a larger one puts the diode's sink in triode (its drain sits at its Vdsat).

The held swing was then recentred for 350 mV at DC on the coupled ladder (design review RV15). The replica tail went from 4.5 to 4.65 um, which lowers the calibrated unit current by about 3 % and moves the code at tt from 15 (367.0 mV) to 14 (354.2 mV). Code 13 gives about 343 mV, so 354.2 mV is the nearest step. The replica was changed rather than the tail unit count because it sits in the undrawn DAC and moves the unit current in fine steps, while a unit less in a tail array would move the Gm1 share and redraw both arrays.

## Results

Output stage block deck, far-end VOD with data held after the replica search and the tail headrooms (Vds - Vdsat), before (9d97048) and after (784ddb8). Every tail headroom stays positive, and the lowest is the Gm2 NMOS tail at ss, 125 C with low passives, down from 33 to 22 mV because the sink mirror mismatch now flows through the doubled NMOS shift resistor.

| Corner | Code | VOD (mV) | Off-side Gm2 PMOS (uA) | tp1 (mV) | tn1 (mV) | tp2 (mV) | tn2 (mV) | Gm1 share (%) | Gm2 x R_T |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 / 14 | 367.0 / 354.2 | 26 / 36 | 354 / 363 | 312 / 318 | 277 / 288 | 144 / 130 | 62.2 / 62.3 | 0.64 / 0.60 |
| ss | 23 / 21 | 352.0 / 340.5 | 148 / 75 | 224 / 236 | 184 / 195 | 258 / 107 | 82 / 66 | 62.0 / 62.3 | 0.55 / 0.51 |
| ss_cold | 23 / 22 | 363.8 / 353.7 | 5 / 12 | 282 / 290 | 267 / 271 | 70 / 246 | 144 / 134 | 62.0 / 62.1 | 0.73 / 0.69 |
| ff | 8 / 7 | 360.4 / 345.7 | 13 / 22 | 467 / 477 | 433 / 439 | 289 / 439 | 200 / 188 | 62.3 / 62.4 | 0.77 / 0.72 |
| ff_hot_1v71_high | 23 / 22 | 305.2 / 337.5 | 541 / 130 | 243 / 238 | 236 / 239 | 347 / 99 | 146 / 132 | 61.8 / 61.9 | 0.37 / 0.44 |
| ff_hot_1v89_high | 17 / 16 | 305.8 / 342.9 | 592 / 127 | 408 / 403 | 317 / 315 | 527 / 267 | 157 / 146 | 62.0 / 62.1 | 0.36 / 0.46 |
| tt_hot_1v71_high | 23 / 21 | 337.3 / 338.3 | 288 / 92 | 235 / 243 | 214 / 225 | 299 / 105 | 121 / 106 | 61.9 / 62.0 | 0.50 / 0.48 |
| tt_hot_1v89_high | 17 / 15 | 339.8 / 341.8 | 321 / 90 | 406 / 416 | 296 / 307 | 478 / 275 | 133 / 119 | 62.1 / 62.2 | 0.50 / 0.50 |
| ff_hot_1v71_low | 13 / 12 | 324.7 / 326.8 | 272 / 131 | 220 / 225 | 244 / 251 | 295 / 154 | 98 / 87 | 62.2 / 62.3 | 0.47 / 0.45 |
| ss_cold_1v71_low | 14 / 12 | 369.5 / 344.7 | 4 / 17 | 260 / 281 | 276 / 286 | -5 / 284 | 99 / 90 | 62.5 / 62.6 | 0.68 / 0.68 |
| ss_hot_1v71_low | 13 / 12 | 349.1 / 336.7 | 78 / 77 | 200 / 210 | 201 / 209 | 201 / 156 | 33 / 22 | 62.7 / 62.9 | 0.55 / 0.52 |

Gm2 lag and tau_D at trim 0 and pad overshoot, before and after. The lag and tau_D are no longer than before at every trim at the four locked corners. The overshoot rose at ss and at the hot crossings (26 to 31 % before, 30 to 37 % after) because the off side no longer takes the Gm2 current that arrives after the edge. It now matches tt.

| Corner | Gm2 lag (ps) | tau_D (ps) | Pad overshoot (%) |
|---|---|---|---|
| tt | 189.0 / 184.3 | 46.1 / 42.4 | 36.4 / 36.6 |
| ss | 208.1 / 195.8 | 53.7 / 47.9 | 32.3 / 36.1 |
| ss_cold | 172.0 / 171.4 | 45.9 / 43.6 | 38.4 / 38.2 |
| ff | 175.6 / 170.8 | 41.1 / 38.2 | 37.4 / 36.8 |

## Run

Locked corners: `LANE_BLOCKS=output_stage,model_stage,model_gm2_lag signoff sim signoff/lane.toml model --corner CORNER` after `make merged`. Crossings: `signoff sim signoff/crossed.toml stage --corner CORNER`. The ss, 1.71 V, 125 C, low passives row came from the same command on a copy of signoff/crossed.toml whose limits hold that one corner. Before: 9d97048, run folders base_CORNER, x_CORNER and base_x_ss_hot_1v71_low in /work/runs/gm2. After: 784ddb8, run folders f1_CORNER and f1_x_CORNER. The schematic alone, with `--schematic` on aa640d2 (run folders s2_*), gave the same codes and held VOD within 1 mV. `signoff run signoff/driver.toml --only drc,lvs,pex` passed for both cells on 784ddb8.
