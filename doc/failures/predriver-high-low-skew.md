# Data edges: high bits longer or shorter than low ones on mismatch samples

## What was seen

The dcd bench reads two figures from a 1010 pattern and its one-bit shift at the far end. The mean of the two signed even-minus-odd figures is the even/odd mismatch, and half their difference is the high/low skew (high bits longer than low ones). With mismatch the high/low skew spread far wider than the even/odd part. The first deck read −31.5 to +31.7 ps over the 20 samples at tt, and six samples missed the 20 ps UI-mismatch row, because that figure was then a mean of absolute values. The CI run on commit dc63ae1 read −28.6 to +39.1 ps with the tap at TAP 2.

The 1e-12 budget takes half of the skew as a deterministic term, so its spread decides the eye width at 1e-12. On the dcd deck of commit 4074381 (schematic blocks with the extracted output stage and CMFB, the CMFB started closed) the 20 samples read as follows.

| Corner | Lowest (ps) | Highest (ps) | Mean (ps) | Sigma (ps) | Mean ± 3 sigma (ps) |
|---|---|---|---|---|---|
| tt | −15.1 | +26.0 | +3.1 | 12.3 | −33.7 to +39.9 |
| ss | −21.2 | +41.2 | +5.3 | 18.8 | −51.2 to +61.8 |

The skew at ss is about 1.5 times that at tt, sample by sample, because the edges are slower there.

## Cause

The skew comes from offsets between the two sides of a differential stage. An offset moves the rising crossings one way and the falling crossings the other, by the offset over the edge's slope, so the slowest edges turn the smallest offsets into the most skew.

Each sample was rerun with the kit's mismatch left on chosen devices only. The kit scales every device's mismatch by 1/sqrt(mult), and ngspice draws the random numbers in netlist order whatever their scale, so every other device was given `mult=1e12`. The chosen devices then keep exactly the draws that they have in the whole sample. The split adds up: on every sample the pre-driver's pairs summed to within 0.5 ps of the pre-driver alone, and the blocks to within 0.7 ps of the whole sample. The table gives each part's spread over the 20 samples at tt, less the 1.0 ps that the bench reads without mismatch.

| Part | Sigma at tt (ps) | Widest sample (ps) |
|---|---|---|
| Whole slice | 12.3 | +26.0 (sample 19) |
| output_stage | 10.0 | +23.8 (sample 14) |
| output_stage, PMOS sources of the Gm2 gate shifts (xupp, xupn) alone | 10.5 | +27.9 (sample 16) |
| predriver | 6.8 | −13.4 (sample 17) |
| predriver, stage 2 loads (xrl2_p, xrl2_n) | 3.3 | −7.3 |
| predriver, stage 1 loads (xrl1_p, xrl1_n) | 2.9 | −6.5 |
| predriver, stage 1 pair (xin1_p, xin1_n) | 2.4 | −5.6 |
| predriver, PMOS gate shift diodes (xds_p, xds_n) | 2.1 | −4.6 |
| predriver, stage 2 pair (xin2_p, xin2_n) | 1.8 | −4.6 |
| predriver, level-shift sinks (xsink_p, xsink_n) | 0.7 | −1.9 |
| mux, tap path, clock buffer, CMFB, tail DAC and pads together | 2.0 | |

The largest single pair is in the output stage. The two 6/0.5 um PMOS sources that feed the Gm2 NMOS gate shifts carry 21 uA each into 22.6 kohm, so a few percent of current mismatch puts tens of mV between the Gm2 gates of the two legs, and the delayed current switches early on one edge and late on the other. On samples 14 and 19 this pair alone read +24.5 and +10.0 ps of the output stage's +23.8 and +17.7 ps, and the NMOS sinks of the same shifts another +1.4 and +5.1 ps. The Gm1 and Gm2 switch pairs, R_D and the delay capacitors each read under 2 ps there.

In the pre-driver the loads lead. A short res_high_po is mostly head, and the head's mismatch is 6.3 % over the square root of its width against 2.1 % over the square root of the body's area, so each 6 um stage 2 load (178 ohm, a third of it head) mismatched by about 0.9 %.

## Fix

The pre-driver's loads were widened at the same resistance. The stage 1 loads went from 2 x 4.16 um to 4 x 9.52 um, which cuts their mismatch 2.4 times for 3.6 fF more on each stage 1 output, and the stage 2 loads from 6 x 2 um to 9 x 3.6 um, 1.7 times less mismatch for 2.8 fF more on each Gm1 gate net. A wider load has less head and so a larger temperature coefficient. The stage 1 loads keep their resistance at tt and are 0.9 % higher at ss and 0.5 % lower at ff. The stage 2 length keeps the resistance at ss (209.7 ohm), where the edges are slowest, and leaves it 0.7 % low at tt and 1.3 % low at ff. The stage 2 loads were first tried at 12 um, 2.5 times less mismatch, but the pre-driver's rising edge at ss slowed from 323.9 to 330.7 ps. The pairs and the level-shift diodes were left as they were. A wider stage 1 pair loads the mux and slows its edge about as much as it cuts the offset, a wider stage 2 pair adds drain capacitance on the Gm1 gates, and a wider diode moves the PMOS gate levels.

The pre-driver's own deck keeps its figures and its current.

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| edge_rise_ps | 323.9 | 325.2 | 269.8 | 267.9 |
| edge_fall_ps | 314.9 | 316.2 | 209.7 | 210.8 |
| swing_n_v | 0.485 | 0.486 | 0.570 | 0.563 |
| swing_p_v | 0.480 | 0.481 | 0.558 | 0.552 |
| gate_np_low_v | 0.900 | 0.900 | 0.947 | 0.954 |
| gate_pp_low_v | 0.298 | 0.298 | 0.137 | 0.143 |
| i_gm1_p_off_ua | 30.4 | 30.2 | 3.8 | 4.0 |
| i_predriver_ma | 2.962 | 2.962 | 4.760 | 4.762 |

At ss the model stage deck's output edges moved from 134.8 and 142.3 ps to 136.5 and 144.0 ps.

## Result

| Sample | tt before (ps) | tt after (ps) | ss before (ps) | ss after (ps) |
|---|---|---|---|---|
| 1 | 13.2 | 14.2 | 22.7 | 24.3 |
| 2 | −7.9 | −10.4 | −14.8 | −18.1 |
| 3 | −13.7 | −11.2 | −18.2 | −14.8 |
| 4 | −4.2 | −0.1 | −4.5 | 1.6 |
| 5 | 18.3 | 16.5 | 27.9 | 25.4 |
| 6 | 9.9 | 7.9 | 15.5 | 12.9 |
| 7 | 11.2 | 10.0 | 14.6 | 12.8 |
| 8 | −15.1 | −13.0 | −21.2 | −18.2 |
| 9 | 4.0 | 4.0 | 7.7 | 7.7 |
| 10 | −6.1 | −5.7 | −10.2 | −9.1 |
| 11 | 5.2 | 2.9 | 10.2 | 7.0 |
| 12 | 1.9 | −1.9 | 3.1 | −2.1 |
| 13 | −13.2 | −10.7 | −18.4 | −15.2 |
| 14 | 22.4 | 23.2 | 34.7 | 35.9 |
| 15 | −8.3 | −8.5 | −14.6 | −14.7 |
| 16 | 3.0 | 3.0 | 6.4 | 6.6 |
| 17 | −4.9 | −1.1 | −6.7 | −1.4 |
| 18 | 3.4 | −1.0 | 4.0 | −2.0 |
| 19 | 26.0 | 23.9 | 41.2 | 38.0 |
| 20 | 16.3 | 13.7 | 26.7 | 23.1 |

| Corner | Lowest (ps) | Highest (ps) | Mean (ps) | Sigma (ps) | Mean ± 3 sigma (ps) |
|---|---|---|---|---|---|
| tt after | −13.0 | +23.9 | +2.8 | 11.3 | −31.2 to +36.8 |
| ss after | −18.2 | +38.0 | +5.0 | 17.6 | −47.9 to +57.8 |

The even/odd part is unchanged, −3.4 to +2.3 ps at tt and −4.5 to +4.3 ps at ss.

The spread is not inside ±20 ps at either corner, because the output stage's Gm2 gate-shift sources set most of it and the output stage is outside this change. Their mismatch would shrink with a larger gate area (four times the area halves it) or a degenerated source, which the output stage's own deck would then have to show at every corner. The budget's duty-cycle allowance is 60 ps, which the dcd bench's own row holds at 3 sigma at tt and ss, and it takes the model's 1e-12 width at ss from 0.467 to 0.392 UI (see the note on the 1e-12 width's duty-cycle term).

## Run

- `signoff sim signoff/lane.toml dcd --corner tt --samples 20` and `--corner ss --samples 20` on commit 4074381 (before) and 303c9f6 (after).
- Each sample's rendered deck rerun with ngspice and sign-off's start-up file, with every device outside the chosen block or pair at `mult=1e12`: the blocks on samples 5, 8, 13, 14 and 19, the pre-driver, the output stage and its Gm2 gate-shift sources on all 20 samples, the pre-driver's pairs on all 20 samples and the output stage's pairs on samples 14 and 19, all at tt on commit 4074381.
- `LANE_BLOCKS=predriver,model_stage signoff sim signoff/lane.toml model --corner ss -D deck_jobs=1` and `LANE_BLOCKS=predriver signoff sim signoff/lane.toml model --corner ff -D deck_jobs=1` on commit 4074381 before the pre-driver change, with the loads of commit 303c9f6 after it, and with 12 um stage 2 loads.
