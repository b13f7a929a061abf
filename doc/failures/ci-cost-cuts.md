# CI cost: the lane, model and crossed blocks benches

## What was seen
A whole `.ci/run` on commit dc63ae1 took 148.5 CPU minutes against the aim of 150, and new benches of about 40 to 50 CPU minutes are planned. One bench at one corner was profiled on commit 008bcf9, which differs from dc63ae1 only in documents and tests.

| Run | CPU (s) | Where the time went |
|---|---|---|
| `signoff sim signoff/lane.toml lane --corner ss -D deck_jobs=1` | 948 | transient about 750, block decks 123, held operating points 40, channel, training and model eye 22, signoff's own start 11 |
| `signoff sim signoff/lane.toml model --corner ss -D deck_jobs=1` | 289 | block decks 155, the 16 model eyes 100, the rest 34 |
| `signoff sim signoff/crossed.toml blocks --corner ss_cold_1v71_low` | 69 | serialiser 41.3, CMFB window 8.4, pre-driver 4.9, clock buffer 0.9, signoff's own start 13 |

## Cause
Every transistor deck ran on ngspice's default sparse solver. A 30 ns profile of the lane's transient at ss spent 48 s factoring and 26 s solving the slice's matrix out of 201 s, and the deck saved every node (950 MB).

The serialiser deck ran 3.4 ns only to find the first rise of clk_word, then ran the words from zero again over 26 ck periods. The spare counters' start-up check needs all 26 periods, and so does the readback of the four words, so the long run itself can't be shorter.

The CMFB window deck swept the common mode in 801 coarse and 402 fine DC points. Points near an edge of the flag take 37 to 124 Newton iterations each, so the sweeps took 59,148 iterations.

The model driver deck's 70 operating points each tried the plain Newton start before the gmin stepping that solves them. The lane bench ran the output stage deck, which gives only gm1_share_pct, and no waveform of the model uses that parameter. The model eye wrote its far end every 2 ps, while the eye is read on 4 ps phases.

## Fix
| Deck or part | Change |
|---|---|
| lane transient | KLU solver, and `.save` of the five waveforms and 14 supply meters that the measures read |
| serialiser | The clk_word pass and the word pass are one run. It stops when clk_word first rises, the word sources are rewritten from that edge and the run resumes. KLU solver |
| cmfb_window | Coarse sweep in 2 mV steps, fine sweeps of ±1.2 mV in 50 µV steps |
| model_driver | `option noopiter` |
| cmfb_loop, model_stage | KLU solver |
| lane block decks | The output stage deck is left out. `model_driver.gm1_share_pct` stands in for gm1_share_pct in the lane's own parameters, and the lane no longer prints gm1_share_pct |
| model eye | The far end every 4 ps, with the first sample on the 2 ps grid through the first bit's peak |
| lane held seeds | `option noopiter` in the seed session of each held operating point |

The eye's phases are counted from the first sample of the far-end file. A 4 ps waveform that started on its own 4 ps grid through the peak would shift those phases by 2 ps at some weights and trims, so the receiver starts every waveform on the 2 ps grid, and a 4 ps waveform then holds every other sample of the 2 ps one. The 16 eyes of the model bench at ss and the eye bench test at TAP 2 read the same heights, widths and phases as at 2 ps.

## Result
Every CPU time below is user and system time. Note that CPU seconds scatter by about 20 % from run to run, and by more while four other simulations load the machine, as they did here. Each before and after pair was therefore run back to back by hand on the rendered decks of one signoff run, with that run's start-up file, and most pairs were repeated.

| Deck or part | Corner | CPU before (s) | CPU after (s) | Largest figure change |
|---|---|---|---|---|
| lane transient | ss | 607 | 360 | ui_mismatch_ps 5.44 to 5.21, eye 0.01 mV |
| lane transient | ff | 943 | 598 | none at four decimals |
| serialiser | ss_cold_1v71_low | 53.0 (five runs) | 40.1 (five runs) | tcq_ps 160.98 to 161.60 (0.4 %) |
| serialiser | ff_hot_1v71_low | 52.1 (two runs) | 36.3 (two runs) | tcq_ps 110.13 to 110.14 |
| cmfb_window | ss_cold_1v71_low | 9.6 (two runs) | 4.3 (two runs) | window_high_mv 41.8754 to 41.875 |
| cmfb_window | ff_hot_1v71_low | 15.5 (two runs) | 6.0 (two runs) | window_low_mv −46.6048 to −46.624 |
| cmfb_window | ss | 26.6 (two runs) | 8.2 (two runs) | none |
| model_driver | ss | 24.0 (two runs) | 20.6 (two runs) | none, 15,275 against 9,497 iterations |
| cmfb_loop | ss | 27.4 (three runs) | 22.0 (three runs) | none |
| model_stage | ss | 15.1 (three runs) | 12.8 (three runs) | none |
| 16 model eyes | ss | 92.7 | 64.3 | none |
| lane's model eye | ss | 9.7 | 5.4 | none |
| held seed, data at one | ss | 9.8 (three runs) | 7.4 (three runs) | node voltages within 4e-14 V |
| output stage deck in the lane | ss | 21.5 | 0 | gm1_share_pct no longer printed by the lane |

The UI mismatch is read from zero crossings of a waveform stepped at up to 20 ps, and the step change from 10 to 20 ps moved it by 0.5 ps, so its 0.23 ps change under KLU is within that figure's resolution. No other lane figure moved by more than 0.004 percentage points (overshoot 0.613 to 0.609 % at ss). Every parameter in the model bench's `params.txt` and all 101 figures that it prints are unchanged at ss. The lane's parameters differ only in gm1_share_pct (61.97 from the output stage deck against 63.81 from the model driver), which the model reads and never uses.

Whole runs before and after, one corner each while the machine was loaded:

| Run | Commit | CPU (s) |
|---|---|---|
| `signoff sim signoff/lane.toml lane --corner ss -D deck_jobs=1` | 008bcf9 | 948 |
| the same | ee2b087 | 655 |
| `signoff sim signoff/lane.toml lane --corner ff -D deck_jobs=1` | 2fbe3cc | 746 |
| `signoff sim signoff/lane.toml model --corner ss -D deck_jobs=1` | 008bcf9 | 289 |
| the same, with every unchanged deck 40 to 80 % slower under load | 2fbe3cc | 306 |
| `signoff sim signoff/crossed.toml blocks --corner ss_cold_1v71_low` | 008bcf9 | 69 |
| `signoff sim signoff/crossed.toml blocks --corner ff_hot_1v71_low` | 050efec | 61 |

Every row of the lane at ss and ff read the same as in the CI run on dc63ae1 except the UI mismatch at ss (5.44 to 5.21 ps). 

For a whole CI run the cuts save about the following, from the pairs above times the number of runs.

| Bench | Runs | Saved per run (CPU s) | Saved per CI run (CPU min) |
|---|---|---|---|
| lane | 4 | about 330 (transient 250 to 345, decks 60, eye, seeds) | about 22 |
| model | 4 | about 62 (CMFB window 18, eyes 28, driver, loop and stage 15) | about 4.1 |
| crossed blocks | 11 | about 22 (serialiser 14, CMFB window 7) | about 4.0 |
| total | | | about 30 |

The KLU solver in the cmfb_loop and model_stage decks (commit b2aef90) and `option noopiter` in the lane's held seed sessions (commit 458af2b) were measured as above but are not in the commit of the CI run that the README's results name, so their share of the savings, about 1.5 CPU minutes a run, is still to come.

## Trials not kept
| Trial | Run | Result |
|---|---|---|
| lane step capped at 30 ps with KLU | lane deck at ss by hand, commit 008bcf9 | 459 CPU s against 360, eye 1.0 mV lower |
| `option bypass=1` in the lane with KLU | the same | overshoot 0.609 to 0.435 %, UI mismatch 5.21 to 5.73 ps, 384 CPU s |
| 50 warm-up bits, the first 30 left out and the lock on the same bits | the same | eye 256.55 to 254.92 mVppd, width 0.74 to 0.73 UI |
| KLU in model_driver, model_gm2_lag and the held seeds | rendered decks at ss, commit 008bcf9 | gmin stepping took 2 to 4 times the iterations (15,275 to 34,216 in model_driver) |
| KLU in predriver, tap_predriver, comparator, tap_retimer and model_tap | the same | no gain, or more CPU time |
| `gminsteps=0`, `gminfactor=100` or `1000` in model_driver | the same | 17,768, 10,114 and 12,151 iterations against 9,497 with `noopiter` alone, and `gminsteps=0` moved i_opposed_ua by 0.36 µA |
| CMFB window fine steps of 100 µV | the same | both edges moved by 0.025 mV |
| model eye at 4 ps from its own grid through the peak | eye bench on the typical parameters, TAP 2, trim 0 | first sample at 4 against 2 ps, width 0.74 to 0.75 UI |
| `option bypass=1` in the serialiser | rendered deck at ss_cold_1v71_low, commit 423b15d | 13 % less CPU, load_delay_ps 0.3 ps later, not used because the same option moved the lane's overshoot |

`.options klu` in the dcd deck was also tried by hand at tt on commit 458af2b, and `option klu` makes the calibration search slower (21 against 53 CPU s at ss_cold_1v71_low), because its time goes into operating points. Note that `option klu` given in a control block lasts only until the next `reset`, so a deck that resets needs `.options klu` among its netlist lines.

## Runs
The profiles are the runs in the first table, with their folders under build/scratch of the run that made them. The pairs were run with the rendered decks of `signoff sim signoff/lane.toml model --corner ss -D deck_jobs=1` and `signoff sim signoff/crossed.toml blocks --corner C` with `SPICE_USERINIT_DIR` pointing at each run's `spice` folder, the old decks taken from commit 008bcf9 and the new ones from the commit that changed them: 423b15d (serialiser), 050efec (cmfb_window), c6bbede (model_driver), de03920 (lane transient), ee2b087 (lane block decks), 2fbe3cc (model eye), b2aef90 (cmfb_loop, model_stage) and 458af2b (held seeds).
