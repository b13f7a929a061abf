# Real-number model

The model stands in for tx_slice, its pads, the package, the channel and the 100 Ω receiver in Icarus (`iverilog -g2012`). Its top, `tx_model`, has the digital ports of tx_slice and gives the far-end differential and common-mode voltages as reals. Every block reads like its equation, and every number it uses comes from the parameter file (`+params=FILE`), which block runs through the corner's header write, or from the channel's step response (`+channel=FILE`), which `model/channel.py` makes with ngspice from `benches/channel.sp`.

## Blocks

| File | Module | What it does |
|---|---|---|
| `params.sv` | model_params | Reads every key of the parameter file and stops on a missing, unknown or garbled one. Gives the margin and VOD of the present code, the Gm2 lag of the present trim and the tap terms of the present weight |
| `bias_monitor.sv` | model_bias_monitor | bias_ok rises bias_ok_ns after en and falls with it |
| `tail_dac.sv` | model_tail_dac | Replica margin m(t) = m_code + (m_start − m_code) exp(−t/rep_settle_ns) after each code change, held at each rising cmp_clk |
| `comparator.sv` | model_comparator | cmp_out = (margin + cmp_offset_mv + noise > 0) 300 ps after the rising cmp_clk, noise Gaussian with cmp_noise_mv rms |
| `serialiser.sv` | model_serialiser | clk_word at 250 MHz (high two ck periods in five), load on the fourth ck edge after it rises, bit 0 first from the mux one ck period after the load, and the bit before it for the tap on the same edge |
| `predriver.sv` | model_predriver | Drives the Gm1 gates with a linear ramp whose 10–90 % time is edge_ps, and the tap's gates from the bit before with its own ramp |
| `output_stage.sv` | model_output_stage | Delivered differential current, Gm1 share i_gm1/(i_gm1 + i_gm2) with the ramp and the rest along the same ramp gm2_lag_ps later, scaled so that the held far-end VOD is vod_mv of the code. With a weight the main pairs carry tap_main_ratio of it and the tap takes tap_ratio of it the other way |
| `cmfb.sv` | model_cmfb | Common mode settling to vcm_mv with cm_settle_ns after the stage starts and after each code change; cm_ok is the window sampled on the rising cmp_clk |
| `channel.sv` | model_channel | Far end by superposition of the step response, see below |
| `receiver.sv` | model_receiver | Takes the far end once a UI at the pulse peak, or every N ps |
| `tx_model.sv` | tx_model | The top, with the digital ports of tx_slice including tap[1:0] |
| `margin_scan.py` | | Plots the model bench's eye against the weight, one line per trim, for one corner or several |

The Gm2 pair's gates follow the opposite output through R_D and C_D, so its current starts only once the output has crossed (A Slew Controlled LVDS Output Driver Circuit in 0.18 µm CMOS Technology, Section III-A). Driven by the full swing, the pair then switches about as fast as Gm1, so the model delivers Gm2's share along the same ramp as Gm1, gm2_lag_ps later. The lag is measured for each trim in `benches/blocks/model_gm2_lag.sp`, with the stage driving its pads and the channel: each pair's delivered current is normalised to its own swing over an edge, and the lag is the area between the two, averaged over one edge each way. The small-signal pole (1 − Gm2·R_T)/τ_D of the paper's equation 7 describes the pair at balance only, and it read Gm2 up to 1.7 times too slow on the drawn stage, where Gm2·R_T reached 0.77 at ff before the Gm2 PMOS gate diodes (0.72 since). A far end with data held for long settles at vod_mv of the code, because the current is vod_mv divided by the step response's last value.

## Tap

The post-cursor tap is a third pair driven by the bit before, so the far end sees the main pairs' current on each bit and the tap's current, with the opposite sign, one UI later. At weight n (TAP 1, 2 and 3 switch 3, 5 and 8 units) the main pairs steer 44 + n units and the tap n units, so with data held the two nearly cancel and the far end stays near the code's VOD. The model keeps the Gm1/Gm2 split and lag of the main pairs and scales their current by tap_main_ratio, while the tap delivers tap_ratio of the held current along a ramp of its own. Both ratios are the held currents of `benches/blocks/model_tap.sp` over the main current of `model_driver.sp` at the search code, which also gives the VOD table. Their ideal values are (44 + n)/44 and n/44.

| Key (weight N = 1, 2, 3) | Meaning | Deck |
|---|---|---|
| tap_main_ratio_wN | Held current of the main pairs at the weight, over the main current without the tap stage | model_tap, model_driver |
| tap_ratio_wN | Held current of the tap at the weight, over the same current | model_tap, model_driver |
| tap_edge_ps_wN | 10 to 90 % time of the tap's delivered current, both inputs switching together | model_tap |
| tap_delay_ps_wN | Delay of the middle of the tap's current edge behind the middle of Gm1's (negative when the tap leads) | model_tap |

The tap deck drives the predriver and the tap pre-driver with mux-like levels through 820 Ω, steps both inputs the same way at the same instant, as a 1010 pattern does, and takes the delivered currents of Gm1 and of the tap pair from their devices. The delay is the area between the two currents, each normalised to its own swing over one edge, averaged over an edge each way. The model places the tap's ramp so that its middle falls tap_delay_ps behind the middle of Gm1's ramp. A tap that leads would then start before the bit edge, so the main ramp starts late by as much instead.

The model takes the tap as off at TAP 0. The model bench reads the tap's held current at TAP 0 too, prints it as tap_off_share_pct of the main current, and fails after all its other figures when it exceeds 2 %.

## Weight scan

The model bench reads the sign-off weight from `benches/tap.sp` and runs its own eyes (model_eye_height_mv_tN, model_eye_width_ui_tN), the comparison with the transistor lane and the 1e-12 width at that weight. It also prints the eye at every weight and trim (model_eye_height_mv_wW_tN, model_eye_width_ui_wW_tN) and draws them in `margin_scan.png` in its run folder. The other weights run on the first 21 words (130 PRBS7 bits after the warm-up) to save CPU time, and read within 0.1 mV of the whole word set at ss. The scan's column at the sign-off weight is the bench's own eyes. Beside gm1_share_pct, the share of the main stage's tail that the locked row holds, the bench prints gm1_output_share_pct, Gm1's share of all the current that the main pairs and the tap deliver with data held at the sign-off weight.

| Figure at TAP 2, trim 0 (model bench) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Model eye height (mVppd) | 271.0 | 237.3 | 282.5 | 287.3 |
| Model eye width (UI) | 0.74 | 0.74 | 0.75 | 0.76 |
| Eye width at 1e-12 (UI) | 0.490 | 0.468 | 0.506 | 0.511 |
| Gm1 share of the main tail, locked row (%) | 62.04 | 61.97 | 61.87 | 62.16 |
| Gm1 share of all output current (%) | 57.33 | 57.76 | 57.65 | 57.21 |
| Tap current at TAP 0 over the main current (%) | 0.00 | 0.00 | 0.00 | 0.00 |

The figures come from the model bench of the CI run on a clean clone of commit dc63ae1, and `doc/margin_scan.png` from its four runs by `make margin-scan MODEL_RUNS=build/signoff/lane/spec/model` in that clone. `model/typical/` was copied, as `make typical` does, from the model bench at tt of the CI run on commit b7020c7, before the block decks were made cheaper.

![Model eye against the tap weight](../doc/margin_scan.png)

## Channel

A change ΔI of the stage's current at t_k adds ΔI·f(t − t_k) at the far end, where f is the step response convolved with the delivered current's shape. The channel builds f once for each shape (each trim) on a 1 ps table over the first 8 ns. Changes older than that go into four decaying exponentials fitted to the rest of the step file, because the skin-effect tail still creeps toward DC for tens of ns. The fit and its worst error are printed at the start, and the run stops if the error exceeds 1 % of the final value.

## Plusargs and parameters

| Plusarg or parameter | Meaning |
|---|---|
| `+params=FILE`, `+channel=FILE` | Parameter file and channel step response, both required |
| `+tap=N` (eye bench) | TAP weight 0 to 3, 0 if not given |
| `+rx_step_ps=N`, parameter RX_STEP_PS | Take the far end every N ps instead of once a UI, from the 2 ps grid through the first bit's peak |
| parameter DC_START | Start from the enabled DC operating point, as ngspice does before a transient |
| `+cmp_offset_mv=X` | Overrides the comparator offset |
| `+cmp_chatter=1`, `+cmp_flip_pct=N`, `+seed=N` | Comparator decisions toggle, or flip at random with a seeded rate |
| `+no_reference=1` | iref absent, so every code reads above the reference |
| `+cm_late_ns=X` | The common mode reaches its window only X ns after each code change |

With the default step, rx_diff changes once a UI and holds the bit's value at its pulse peak, so you can sample it anywhere inside the UI. The logic bench's 200000 PRBS7 and PRBS31 bits took 50 CPU s of simulation in all its cases together in the CI run on commit af11451 (`tb/run_logic.py`).

## Commands

    python3 model/channel.py --params params.txt --out channel_step.txt
    iverilog -g2012 -o eye.vvp tb/tb_model_eye.sv model/*.sv
    vvp -n eye.vvp +words=words.txt +out=far.txt +params=params.txt +channel=channel_step.txt +trim=0 +code=15 +tap=2
    python3 model/budget.py --params params.txt --channel channel_step.txt --tap 2 --png doc/bathtub.png
    python3 model/margin_scan.py --png doc/margin_scan.png

The eye bench writes time and rx_diff, then time and rx_common, at a 4 ps step, the step of the eye's phases, which `benches/measure.py` reads with `load_table`. The budget builds the same pulse as the model, with the tap's pulse subtracted one UI later at a weight (`--tap`), so the 1e-12 width sees the tap. The budget prints the random jitter, noise, ISI, even/odd mismatch, duty-cycle term and margin, and `eye_width_1e12_ui`. That width is an estimate from the model, assuming 3 ps rms clock jitter, 5 mV rms far-end noise, the specification's 20 ps even/odd mismatch and an 80 ps high/low skew of the data edges (`--duty-cycle-ps`), because the model has neither path of its own. Half of each of the last two is taken off the width as a deterministic term. The high/low allowance is 3 sigma of the dcd bench's 20 mismatch samples at ss, which the row dcd_high_low of `signoff/lane.toml` holds at tt and ss. Random jitter is taken off as 2 × 7.03 σ on every bit boundary, as in the dual-Dirac model.

`model/typical/` holds the files that the logic bench and `make budget` read. `make typical` writes them from the model bench at tt.

## Approximations

- The Gm1 edge is a linear ramp, and Gm2 the same ramp delayed by its lag. The lag is taken after data held for long, so its change with the pattern and the slower settling of Gm2 at ss are not modelled.
- The far end has no differential offset, and its common mode follows the near end without the line's delay. A code change moves the common mode by half the change of VOD, which assumes that the controlled PMOS tail lags the whole change.
- A code change reaches the far end with the same shape as a data edge.
- The serialiser's latency (one ck period), the comparator's decision time (300 ps) and the 350 mV drop of iref on its load are fixed in the model, not read from block runs.
- Changes of current and samples fall on a 1 ps grid.
- The main pairs keep the edge and the Gm2 lag measured without the tap stage at every weight, and the channel's pin capacitance (c_out_ff) is also read without it, so the tap pair's drains are not on the pins.
- The training of the model bench runs the logic bench's bring-up, which leaves TAP at its reset value of 0. The replica and comparator do not see the weight, so the code is the same at every weight.
