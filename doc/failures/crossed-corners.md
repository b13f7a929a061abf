# Crossed corners

The specification allows 1.71 to 1.89 V, -40 to 125 C, every process corner and both passive corners. The four locked corners cover only part of that space, so `signoff/crossed.toml` reruns short block decks at eleven crossings and holds each figure to the specification's own limit, or to the limit that a locked row of the lane implies where the specification gives a block none. CI runs it whole on every landing. While you work on a block, run one bench at one corner:

```
signoff sim signoff/crossed.toml BENCH --corner NAME --out /work/runs/<you>/BENCH_NAME
```

Run `make merged` once first, because the output stage and the CMFB are simulated from their merged extraction.

## Corners

Passives are both high or both low, as sky130 moves resistors and capacitors together. The skewed corners take typical passives, which signoff gives when res and cap are left out.

| Name | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v71_high | ff | 1.71 | 125 | high |
| ff_hot_1v89_high | ff | 1.89 | 125 | high |
| tt_hot_1v71_high | tt | 1.71 | 125 | high |
| tt_hot_1v89_high | tt | 1.89 | 125 | high |
| ff_hot_1v71_low | ff | 1.71 | 125 | low |
| ss_cold_1v71_low | ss | 1.71 | -40 | low |
| ss_cold_1v89_high | ss | 1.89 | -40 | high |
| ss_hot_1v71_low | ss | 1.71 | 125 | low |
| ff_cold_1v89_high | ff | 1.89 | -40 | high |
| sf_typical | sf | 1.80 | 27 | typical |
| fs_typical | fs | 1.80 | 27 | typical |

## Benches

Each bench can be rerun alone when one of its rows fails.

| Bench | What runs | Rows |
|---|---|---|
| stage | `python3 benches/lane.py blocks output_stage`, the output stage deck with its replica search at the sign-off tap weight | stage_vod, stage_gm1_share, stage_vod_samples, stage_vod_w3_samples |
| calibration | `benches/calibration.sp`, the transistor calibration search | calibration_vod, calibration_vcm |
| blocks | `python3 benches/lane.py blocks cmfb_window,predriver,clock_buffer,serialiser` | cm_window_low, cm_window_high, ck_duty, ckb_duty, serialiser_setup, serialiser_words, predriver_levels |

The calibration bench runs on nominal devices. Signoff takes a row with samples only at two samples or more, and two samples at eleven corners would double the bench's cost, so the mismatch samples stay in the locked vod_mismatch and vcm_mismatch rows at tt.

## Rows

| Row | Figure | Limit | Locked row behind the limit |
|---|---|---|---|
| stage_vod | held far-end VOD at the replica's code | 320 to 380 mV | vod |
| stage_gm1_share | Gm1's share of the main stage's tail | 60 to 65 % | gm1_share |
| stage_vod_samples, stage_vod_w3_samples | held far-end VOD at the replica's code at TAP 2 and TAP 3, ten mismatch samples at ff_hot_1v71_low and ff_hot_1v71_high | 320 to 380 mV | vod |
| calibration_vod | far-end VOD after the search | 320 to 380 mV | vod_mismatch |
| calibration_vcm | far-end common mode after the search | 840 to 960 mV | vcm_mismatch |
| cm_window_low, cm_window_high | cm_ok window edges about vref_cm | -60 to 0 mV, 0 to 60 mV | vcm |
| ck_duty, ckb_duty | t_high - t_low of ck and ckb | -20 to 20 ps | ui_mismatch |
| serialiser_setup | 200 ps less the setup before the load edge | at least 0 ps | flow_setup_slow, flow_setup_fast |
| serialiser_words | words read back wrong, of four | 0 | prbs_errors |
| predriver_levels | off-side Gm1 PMOS current at the held gate levels | at most 300 uA | vod |

The clock limit follows from the mux, which passes the clock's duty error into the even and odd UIs one for one. The serialiser limit comes from the logic's output delay, which leaves the word 200 ps before the load edge, and the deck bisects the setup in four runs about that point, so the margin's sign is exact and its size is read to 25 ps. The pre-driver's levels are judged by the off-side current they leave in the Gm1 PMOS pair, because the replica cannot see that current and the delivered current loses all of it. 30 mV of the 350 mV nominal swing is 300 uA into 100 ohm. The pre-driver deck holds the DAC at mid-scale (code 16).

## Results

Every row held at every corner, and no ngspice run failed.

| Corner | stage_vod (mV) | stage_gm1_share (%) | calibration_vod (mV) | calibration_vcm (mV) | code kept | cm window (mV) | ck_duty (ps) | serialiser_setup (ps) | predriver_levels (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_1v71_high | 335.7 | 61.67 | 335.7 | 901.0 | 22 | -46.1 / 42.7 | 3.2 | 100 | 44 |
| ff_hot_1v89_high | 341.1 | 61.87 | 341.1 | 901.1 | 16 | -46.1 / 42.8 | 2.9 | 100 | 26 |
| tt_hot_1v71_high | 337.5 | 61.78 | 337.5 | 901.1 | 21 | -46.2 / 42.7 | 4.6 | 75 | 34 |
| tt_hot_1v89_high | 340.6 | 62.00 | 340.6 | 901.2 | 15 | -46.2 / 42.8 | 4.6 | 75 | 17 |
| ff_hot_1v71_low | 324.7 | 62.06 | 324.7 | 901.9 | 12 | -46.6 / 42.2 | 3.2 | 100 | 134 |
| ss_cold_1v71_low | 347.2 | 62.33 | 347.2 | 900.0 | 12 | -47.1 / 41.9 | -1.7 | 25 | 12 |
| ss_cold_1v89_high | 354.1 | 62.12 | 354.1 | 899.5 | 15 | -46.5 / 42.7 | 1.0 | 75 | 1 |
| ss_hot_1v71_low | 336.2 | 62.57 | 336.3 | 901.8 | 12 | -46.8 / 42.1 | 4.2 | 25 | 84 |
| ff_cold_1v89_high | 350.4 | 61.88 | 350.4 | 899.7 | 15 | -46.3 / 42.7 | 0.2 | 100 | 1 |
| sf_typical | 355.8 | 61.94 | 355.8 | 901.1 | 13 | -46.6 / 42.5 | 0.4 | 75 | 12 |
| fs_typical | 353.0 | 62.17 | 353.0 | 900.0 | 15 | -46.5 / 42.4 | 3.5 | 75 | 10 |

ckb_duty equals ck_duty at every corner, and serialiser_words is 0 at every corner. The calibration bench keeps the same code as the output stage deck's replica search, and its VOD agrees with the deck's to 0.1 mV.

The tightest rows are the held swing at ff_hot_1v71_low (4.7 mV above 320 mV) and the serialiser setup at ss_cold_1v71_low and ss_hot_1v71_low, where the word must arrive 150 to 175 ps before the load edge. At ff_hot_1v71_low the off-side PMOS switches still conduct (134 uA in the Gm1 pair with the DAC at mid-scale), which is the loss that the note "Pre-driver: PMOS gate level that follows the PMOS threshold" cut from 336 uA. The Gm2 pair's share of that loss stays open under gm2-rt in the pending list.

## What failed before

The first runs of every block deck at six crossings, on the extraction of commit bd53d2e, found one failure. At ff, 125 C, 1.71 V with low passives the output stage held 291 mV at the far end at the code that the replica search kept, under the 320 mV bar, because both PMOS switch pairs kept their off side conducting while the replica saw only the tail. A second run with high passives found 305.2 mV at ff, 125 C, 1.71 V. The pre-driver's PMOS gates and the Gm2 PMOS shift were then made to follow the PMOS threshold through PMOS diodes (design review RV10, doc/failures/output_stage-gm2-pmos-threshold-shift.md and doc/failures/predriver-pmos-gate-level.md), and every crossing has held its rows since.

## CPU time

The decks were made cheaper after these runs (doc/failures/output_stage-bench-runtime.md, doc/failures/model-block-decks-runtime.md), so the table below is the cost before those cuts. The README gives the cost of the whole configuration in the last CI run.


CPU time is user plus system time of one `signoff sim` at one corner, with the extraction check of the drawn cells included, measured with two benches running at once on a loaded 8-core machine.

| Corner | stage (s) | calibration (s) | blocks (s) | output_stage | cmfb_window | predriver | clock_buffer | serialiser |
|---|---|---|---|---|---|---|---|---|
| ff_hot_1v71_high | 105 | 88 | 99 | 95.3 | 24.4 | 10.1 | 0.7 | 53.9 |
| ff_hot_1v89_high | 102 | 68 | 107 | 91.5 | 41.0 | 7.5 | 0.8 | 48.1 |
| tt_hot_1v71_high | 110 | 75 | 87 | 98.2 | 21.0 | 7.8 | 0.7 | 48.6 |
| tt_hot_1v89_high | 115 | 66 | 100 | 104.8 | 25.2 | 7.5 | 0.6 | 57.5 |
| ff_hot_1v71_low | 85 | 63 | 91 | 75.5 | 19.5 | 9.4 | 0.6 | 51.7 |
| ss_cold_1v71_low | 106 | 82 | 105 | 96.0 | 17.9 | 11.4 | 0.7 | 66.0 |
| ss_cold_1v89_high | 113 | 69 | 100 | 104.4 | 20.4 | 7.8 | 0.7 | 61.4 |
| ss_hot_1v71_low | 90 | 65 | 89 | 79.9 | 19.8 | 6.8 | 0.7 | 51.6 |
| ff_cold_1v89_high | 117 | 55 | 124 | 104.3 | 48.5 | 7.2 | 0.6 | 58.2 |
| sf_typical | 85 | 66 | 79 | 75.8 | 14.1 | 7.2 | 0.6 | 47.5 |
| fs_typical | 109 | 64 | 81 | 99.8 | 14.4 | 6.9 | 0.7 | 49.7 |

The deck columns are each deck's own CPU time as the block runner reports it. The 33 runs took 49.3 CPU minutes in all (18.9 for stage, 12.7 for calibration and 17.7 for blocks), most of it in the output stage deck and the serialiser deck. At the locked corner ss, the serialiser deck with its former seven-run bisection read a setup of 153.0 ps in 124 CPU s (`make blocks BLOCK=clock_buffer,serialiser CORNER=ss` on commit 0939ff0). With four runs it reads 174.9 ps, the earliest passing arrival on its 25 ps grid, in 46 CPU s (`make blocks BLOCK=serialiser CORNER=ss` on commit 0cc6217).

## Runs

Every figure above comes from `signoff sim signoff/crossed.toml BENCH --corner NAME --out /work/runs/crossed16/BENCH_NAME`, one bench at one corner, two at once. The stage bench ran on commit 0939ff0 at ff_hot_1v71_high, ff_hot_1v89_high and tt_hot_1v71_high, and the calibration bench on the same commit at those three and tt_hot_1v89_high. Every other run was on commit 0cc6217. The two commits differ only in the serialiser deck, the figure lists of the decks outside the model and the block rows, none of which the stage and calibration benches use. `signoff validate signoff/crossed.toml` passed on commit 0cc6217.
