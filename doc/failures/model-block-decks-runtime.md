# Model block decks: transients at a 1 ps cap and slow operating points

## What was seen
The model stage, tap, tail DAC and Gm2 lag decks took 10 to 29 CPU seconds a corner through sign-off's header, and the model bench runs them at every corner. The model stage deck ran its four 1.2 ns trim transients and its 2.6 ns edge transient with no step cap given, so ngspice capped the step at the 1 ps print step. The tail DAC deck ran its replica step for 60 ns and its bias_ok start for 1 us, where the figures fall within 8 ns and 90 ns of the step. The tap deck reset the circuit before each of its four held operating points. Every operating point of every deck fell back to gmin stepping after a failed direct Newton start.

## Fix
Each deck skips the direct Newton start (`option noopiter`), which gives the same operating points in fewer iterations. The changes by deck are:

| Deck | Change |
|---|---|
| model_stage | Edge run ends at 2 ns with a 5 ps cap, trim runs at a 3 ps cap, pin capacitance run at a 2 ps cap |
| model_tap | Held points set the weight by `alter` without a reset, tap transients at a 10 ps cap, the blocks on vbn unpowered during the code search |
| model_gm2_lag | Trim transients at a 20 ps cap, the blocks on vbn unpowered during the code search |
| model_tail_dac | Replica step at 1 ns in a 26 ns run at a 0.2 ns cap, bias_ok run cut to 300 ns, the blocks on vdd_drv unpowered during the 32 margin points |

The blocks that are switched off load vbn only through gates, so the margins agree within 0.1 uV with them powered, and they are powered again before any figure that needs them.

Some steps were tried and not kept, because they moved a figure by more than 1 % and 1 ps. A Gm2 lag record cut from 3.4 to 2.8 ns moved the lag by 4 to 9 %, because Gm2's current still moves at 2.8 ns and the last edge's level is read at the record's end. A 20 ps cap in the tap runs moved tap_delay_ps_w1 by 1.7 ps and tap_edge_ps_w3 by 1.8 ps at ff. A 5 ns cap in the bias_ok run moved bias_ok_ns by 2.1 ns at ff. Breakpoints every 10 ps around the tap edges under a 30 ps cap gave more time points than the plain 10 ps cap, because ngspice shortens the step after each breakpoint.

## Result
Every code is unchanged. The model stage's Gm2 delays move the most, by up to 0.92 ps (tau_d_ps_t3 at ss_cold, 84.46 to 85.38 ps), because the 63.2 % crossing follows the step size. Shorter caps do not bring them closer (a 2 ps cap moved the same delay by 1.07 ps).

The CPU seconds were read while other runs loaded the machine, so they scatter by about 20 % from run to run. The same rendered decks at ss, run by hand with sign-off's start-up file, took 8.8 against 4.1 s (model_tail_dac), 13.6 against 7.7 s (model_tap) and 24.2 against 6.9 s (model_stage).

| Deck | Corner | CPU before (s) | CPU after (s) | Largest change |
|---|---|---|---|---|
| model_stage | ss | 27.5 | 6.8 | tau_d_ps_t2 0.57 ps |
| model_stage | tt | 29.2 | 7.9 | tau_d_ps_t0 0.47 ps |
| model_stage | ss_cold | 25.3 | 7.5 | tau_d_ps_t3 0.92 ps |
| model_stage | ff | 22.3 | 8.8 | tau_d_ps_t2 0.46 ps |
| model_tap | ss | 22.2 | 7.4 | tap_delay_ps_w1 0.14 ps |
| model_tap | tt | 14.7 | 8.1 | tap_delay_ps_w1 0.21 ps |
| model_tap | ss_cold | 18.4 | 8.7 | tap_edge_ps_w2 0.30 ps |
| model_tap | ff | 21.1 | 10.4 | tap_edge_ps_w3 0.48 ps |
| model_tail_dac | ss | 11.5 | 4.1 | rep_settle_ns 0.01 % |
| model_tail_dac | tt | 12.4 | 4.1 | bias_ok_ns 0.06 % |
| model_tail_dac | ss_cold | 11.6 | 4.7 | bias_ok_ns 0.28 % |
| model_tail_dac | ff | 12.3 | 6.5 | rep_settle_ns 0.02 % |
| model_gm2_lag | ss | 17.0 | 4.3 | gm2_lag_ps_t0 0.63 ps |
| model_gm2_lag | tt | 10.4 | 5.4 | gm2_lag_ps_t0 0.66 ps |
| model_gm2_lag | ss_cold | 11.5 | 5.3 | gm2_lag_ps_t0 0.58 ps |
| model_gm2_lag | ff | 10.7 | 5.7 | gm2_lag_ps_t0 0.63 ps |

## Run
`LANE_BLOCKS=DECK signoff sim signoff/lane.toml model --corner C --out /work/runs/stagedeck/before_DECK_C` on commit e967a8a, and the same command with `after_DECK_C` on commit 77fab69 (model_stage), `after2_DECK_C` on commit 5ef6417 (model_tap, model_tail_dac) and `after3_DECK_C` on commit 2764fc8 (model_gm2_lag), one corner at a time on a shared machine. The trials are in /work/runs/stagedeck/try.
