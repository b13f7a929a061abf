# iseslew-tx

iseslew-tx is the transmit slice of a 2.5 Gb/s NRZ port on SKY130, at 1.8 V ±5 % from −40 to 125 °C. A switch ASIC uses it to reach a neighbouring retimer on the same board over 20 cm of stripline. The logic hands it 20-bit words at 125 MHz. A gearbox makes 10-bit words at 250 MHz, a load-and-shift serialiser and a half-rate mux make the 2.5 Gb/s stream, and a two-stage source-coupled pre-driver drives a current-steering output stage. A bring-up sequencer enables the slice, trains the tail DAC against a replica and a clocked comparator, and checks the output common mode before it sets ready.

The output stage is what sets the design apart. Its input-driven switch pair (Gm1) carries 62.5 % of the tail current. A cross-coupled PMOS/NMOS pair (Gm2), whose gates follow the opposite output through R_D and their own capacitance C_D, delivers the remaining 37.5 % one time constant later. The stage has no source termination, and the delayed current is what damps the ringing of pad, package lead and line while the pre-driver sees only the Gm1 gates (A Slew Controlled LVDS Output Driver Circuit in 0.18 µm CMOS Technology, Section III-A). No LVDS compliance is claimed.

```
 20b@125M +--------+ 10b@250M +------------+ even/odd +-----+ 2.5G +------------+   +--------------+   +-----+
 --------->| gearbox|--------->| serialiser |--------->| 2:1 |----->| pre-driver |-->| output stage |-->| pad |--> lead, ball,
           +--------+  ^       | 10:2, load |  1.25G   | mux |      | 2 x SCL    |   | Gm1 + Gm2    |   | ESD |    20 cm stripline,
 PRBS7/31, square8 ----+       +------------+          +-----+      +------------+   +--------------+   +-----+    100 ohm receiver
                      clk_word ^      ^ ck, ckb         ^                 ^             ^    ^   ^
 clk_p/clk_n -----> clock buffer -----+-----------------+                 |  tail DAC --+    |   +--- CMFB <-- vref_cm
 registers, sequencer --> dac[4:0], trim[1:0], tap[1:0], en, cmp_clk  <-- cmp_out, cm_ok, bias_ok    replica + comparator <-- iref
 post-cursor tap: tap retimer (previous bit, inverted) --> tap pre-driver --> tap stage, on txp and txn beside the output stage
```

## Getting started

On a fresh machine with the SKY130 kit under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` and the tools below, these two commands are all you need:

```
bash .ci/setup && make lane     # install the Python packages, check the tools, then run the whole slice at tt
make test                       # run the project's own tests
```

`make lane` draws and extracts the output stage and the CMFB, runs the block decks and the model, trains the DAC code with the real sequencer on the model, and then runs the whole slice on transistors through pads, package and channel at the default corner (tt). It prints the bit errors, the bits checked, the eye, the overshoot, the swing, the common mode, the even/odd UI mismatch, the energy per bit by block and the model's agreement, in about 10 minutes. Give `CORNER=ss`, `ss_cold` or `ff` for the other corners.

The integrator's view (ports, registers, bring-up, every row at every corner and the plots) is in the [datasheet](doc/datasheet.md), which `make datasheet` writes from the last whole sign-off run.

## Results

Every figure below comes from one `HOME= CI=true bash .ci/run` on a clean clone of commit 7dae664, with a read-only copy of the lock beside it, unless it names another run. That run exited 0. The drawn blocks (`signoff/driver.toml`) and the crossed corners (`signoff/crossed.toml`, 23 rows at 11 crossings) ended SIGNOFF PASS, and the lane (`signoff/lane.toml`) ended SIGNOFF OPEN: 36 of its 37 gating rows were met, and the one missed, the model's eye width at 1e-12, stands in `signoff/pending` (see below). Every bench ran on the coupled RLGC ladder that the specification names (see Channel), with the post-cursor tap at its sign-off weight, TAP 2 (see Post-cursor tap). The lane figures are the whole slice on transistors, carrying the RTL's PRBS7 through pads, package and channel in ngspice, with trim 0 and the DAC code that the real sequencer trained on the model at the same corner. The output stage and its CMFB are simulated from the extraction of their layout, and the other blocks are schematic, with junction areas and estimated wire loads. A count of bits simulated proves no low error rate, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Bit errors / bits checked (PRBS7) | 0 / at least 254 | 0 / 340 | 0 / 340 | 0 / 340 | 0 / 340 |
| Inner eye height, extracted (mVppd) | at least 200 (design margin 230 at ss) | 318.3 | 263.8 | 322.9 | 346.8 |
| Eye width, extracted (UI) | at least 0.65 (design margin 0.70 at ss) | 0.79 | 0.73 | 0.79 | 0.82 |
| Overshoot after eight equal bits, extracted (%) | at most 10 (stretch: 5) | 0.67 | 0.20 | 1.47 | 0.90 |
| Settled VOD, data held (mV) | 320 to 380 | 366.5 | 357.7 | 365.4 | 360.7 |
| Output common mode (mV) | 840 to 960 | 900.3 | 901.0 | 899.5 | 899.7 |
| Even/odd UI mismatch, extracted (ps) | at most 20 | 5.2 | 5.5 | 5.2 | 4.6 |
| Energy (pJ/bit) | at most 10 (stretch, tt) | 10.04 | 8.58 | 8.50 | 11.81 |
| Pad overshoot, not a row (%) | | 25.3 | 24.5 | 26.2 | 25.6 |
| DAC code trained on the model (DC cross-check) | | 15 (15) | 23 (23) | 23 (23) | 8 (8) |

The held swing sits about 11 mV higher than before at every corner, because the replica was drawn as four devices at 4.5 um to give the fast, hot crossings their margin under mismatch (see Crossed corners). Energy at tt rose from 8.98 to 10.04 pJ/bit, just over the 10 pJ/bit stretch bar, which gates nothing: the dumped current of the drain-steered segments adds 0.46 pJ/bit in the output stage and 0.37 in the tap stage at TAP 2, and the larger replica 0.23. The pads overshoot their held swing by about a quarter after eight equal bits, mostly the 4 nH lead against the 1 pF ball and the line's rising impedance. The settled VOD and common mode come from operating points of the whole slice with data held (see How the lane bench works).

The TAP-write bench wrote the weight 0, 1, 2, 3, 0, 3 and 0 in ready with PRBS7 running, on the extracted output stage and CMFB (see TAP writes in ready).

| Figure (TAP-write bench) | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Far-end common mode through the writes (mV) | 840 to 960 | 874.0 to 920.5 | 860.9 to 920.2 | 867.3 to 916.2 | 875.0 to 921.0 |
| Bit errors / bits checked | 0 / at least 254 | 0 / 296 | 0 / 296 | 0 / 296 | 0 / 296 |
| cm_ok samples read low | 0 | 0 of 16 | 0 of 16 | 0 of 16 | 0 of 16 |
| Largest common-mode excursion (mV), writes 1 to 6 | at most 20 (stretch) | 25 / 17 / 18 / 24 / 38 / 23 | 23 / 22 / 17 / 25 / 53 / 29 | 25 / 18 / 14 / 25 / 45 / 25 | 27 / 14 / 15 / 23 / 36 / 23 |
| Largest pbias / vbn move (mV) | | 2.9 / 7.1 | 2.8 / 5.5 | 2.5 / 5.9 | 3.2 / 7.9 |

The model bench runs the block decks at each corner, hands their figures to the real-number model, trains the code and takes the model's eye on the lane's own words. Its figures come from the model and are estimates.

| Figure (model) | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Model eye height, TAP 2, trim 0 (mVppd) | | 266.2 | 237.1 | 278.8 | 284.6 |
| Model against transistors, eye height (%) | at most 20 | 16.4 | 10.1 | 13.7 | 17.9 |
| Model against transistors, eye width (%) | at most 20 | 6.3 | 0.0 | 6.3 | 8.5 |
| Eye width at 1e-12, 3 ps rms clock jitter, 5 mV rms far-end noise, 20 ps even/odd and 80 ps high/low allowance (UI) | at least 0.45 | 0.378 | 0.358 | 0.394 | 0.398 |
| The same without the high/low term, not a row (UI) | | 0.478 | 0.458 | 0.494 | 0.498 |
| Gm1 share of the main stage's tail current (%), extracted block run | 60 to 65 | 62.0 | 61.9 | 61.8 | 62.1 |
| Gm1 share of all output current at TAP 2, not a row (%) | | 57.3 | 57.6 | 57.6 | 57.2 |
| Model eye height, TAP 2, trims 1 / 2 / 3 (mVppd) | | 239 / 198 / 159 | 198 / 143 / 95 | 252 / 209 / 166 | 267 / 239 / 213 |

The 1e-12 width now takes half of the high/low skew of the data edges as a deterministic term beside half of the even/odd term (design review RV18). The allowance is 80 ps, 3 sigma about the mean of the dcd bench's 20 samples at ss, and it takes 0.1 UI off the width, so the row misses at every corner. The skew comes mostly from the two PMOS sources of the output stage's Gm2 gate shifts, and the next step is to shrink it there (doc/failures/model-eye-width-duty-cycle.md, doc/failures/predriver-high-low-skew.md). About 14 ps of allowance would hold 0.45 UI at ss.

The mismatch benches run 20 fixed-seed samples on transistors, with the tap at TAP 2.

| Bench | Figure | Limit | 20 samples at tt | 20 samples at ss |
|---|---|---|---|---|
| calibration | Settled VOD at DC after the sequencer's search on the transistor comparator (mV) | 320 to 380 | 359.9 to 372.1 | |
| calibration | Output common mode (mV) | 840 to 960 | 891.0 to 907.7 | |
| calibration | Code kept against the ideal code | | equal in all 20, codes 13 to 17 | |
| dcd | Even/odd UI mismatch, mean of a 1010 pattern and its shift, extracted (ps) | at most 20 | 0.07 to 3.43 | 0.13 to 5.00 |
| dcd | High bits longer than low ones (ps) | 3 sigma about the mean within ±80 | −23.8 to +27.9 (48.4 at 3 sigma) | −36.2 to +41.5 (76.3 at 3 sigma) |

The drawn blocks alone (`signoff/driver.toml`) passed DRC in the kit's KLayout deck and Magic's full rules, and LVS, and their output common mode into 100 Ω differential with 1 pF per leg read 900.5, 901.3, 899.8 and 899.8 mV at tt, ss, ss_cold and ff, with the tap off. The crossed corners met all their gating rows at all eleven crossings (see Crossed corners).

The logic bench, closed around the model with the typical parameters, checked 200000 PRBS7 and PRBS31 bits with no failed self-check, raised the calibration time-out in the case where calibration can't succeed, left no output unknown after reset, and passed its TAP write cases and its mode-change, lost-health and latency cases (see Bring-up and registers). All 60 bring-ups of its noisy cases reached ready with a code beside the threshold (see Calibration near a code). The stock OpenROAD flow routed the logic with 0 route and 0 antenna violations and a 5 % derate. The worst setup slack was +0.103 ns at the slow corner and +1.946 ns at the fast one, and the worst hold slack +0.305 and +0.115 ns.

The faults check planted four slips, each in a copy, and caught all four. The tail-ratio slip (a Gm2 NMOS tail drawn and written with the Gm1 tail's unit count) took the model bench's Gm1 share to 51.61 to 51.92 % at all four corners, which shows that the model takes its parameters from the transistor decks (design review RV19). The replica slip (a replica tail at the unit width) put the held VOD after the replica search at 386.3 to 425.5 mV at all eleven crossings, the counter slip (a sequencer decision counter that never advances) raised no time-out in the logic bench, and the cut strap in the output stage's NMOS tail array failed LVS.

The run took 23 min 20 s and 129.1 CPU minutes on 8 cores (user and system time of `.ci/run` and its children, from `times`), inside the 30-minute and 150-CPU-minute aims. Nothing else ran on the machine, whose load average stood at 0.4 when the run started. The run on commit 59f51c7 took 60 min 41 s and 283.8 CPU minutes beside two other simulation jobs, at a load average of 8 to 11. See CI cost.

`signoff run --release` was not run on this commit, because the lane has a row open. The releases of the lane on commit 1b42d90 and of the crossed corners and the drawn blocks on commit 5489a27 ended SIGNOFF PASS before the changes described here.

One locked row of the specification is missed: the model's eye width at 1e-12, once the high/low term is counted. The parts not built yet and the open design items are listed with their reasons in `signoff/pending`, which CI prints: the 1e-12 row, Gm2·R_T outside the plan's 0.6 to 0.75 at ss_cold and ff, the pre-driver's edges against the plan's time constant, the drawn output stage's parasitics, the blocks' currents against the plan's budget, the high/low skew, the TAP-write excursion against its 20 mV aim, and the four-lane version, which the specification leaves for later.

Two behaviours are known and meet every figure, so they are not open items. The mux output crosses 40 to 60 mV above the midpoint of its swing, because the idle pair's source floats up between selects, and the pre-driver's pair rejects it as common mode (doc/failures/mux_2to1-clock-crossing-collapse.md). The mux passes the clock's t_high - t_low into the even and odd UIs one for one, so the clock's share of the 20 ps UI-mismatch budget is its duty error itself, which the crossed corners hold within ±20 ps and reads −1.7 to +4.6 ps there.

![Far-end eye at tt](doc/eye_tt.png)

`doc/eye_tt.png` and the eyes at the other corners (`doc/eye_ss.png`, `doc/eye_ss_cold.png`, `doc/eye_ff.png`, shown in the datasheet) are made by `benches/plot_eye.py` from the lane runs of that CI run, `doc/margin_scan.png` by `make margin-scan` from its model bench runs, `doc/training_bringup_tt.png` is its model bench's training trace at tt, and `doc/datasheet.md` is made by `make datasheet` from its reports. `doc/bathtub.png` is made by `make budget` on commit 59f51c7 with the 80 ps high/low term, from the typical parameters in `model/typical/`, which were copied, as `make typical` does, from the model bench at tt of the CI run on commit b7020c7 (0.389 UI at 1e-12); the logic bench reads the same file. `doc/training_nocal_tt.png` is from commit 1de5e99 on the schematic stage. `doc/channel_loss.png` is made by `benches/channel.py --plot`, and the layout pictures by `make layout-plots` (see Layout).

## CI cost

A whole `.ci/run` must finish well inside CI's 120 minutes on 8 cores, and aims at 30 minutes and 150 CPU minutes, so that a 2-core machine still finishes it. The table gives each bench's runs and the sum of their wall times in the CI run named under Results, from each run's first file to its last, read from the run folders (`build/signoff/*/spec` and `faults`), against the runs on commits dc63ae1 and 59f51c7. The run on 59f51c7 shared the machine with two other simulation jobs, so its sums are high by an amount that was not measured. In every run the signoff jobs ran side by side on every core, so each sum is above the CPU time of its runs.

| Configuration | Bench | Runs | Commit dc63ae1 (min) | Commit 59f51c7 (min) | Commit 7dae664 (min) | What changed last |
|---|---|---|---|---|---|---|
| lane | lane | 4 | 51.7 | 66.7 | 30.5 | |
| lane | model | 4 | 19.2 | 31.0 | 10.9 | the output stage deck's operating point at the other code beside the threshold, where one lies within the noise band |
| lane | tapwrite | 4 | | 16.4 | 3.1 | |
| lane | calibration | 20 | 5.3 | 10.2 | 4.2 | two decisions with the noise band, and the held swing at the other code where one lies within it |
| lane | dcd | 20 + 20 | 20.2 | 28.7 | 12.5 | |
| lane | flow | 1 | 8.4 | 14.1 | 7.5 | |
| lane | logic | 1 | 0.9 | 1.4 | 1.4 | 60 noisy bring-ups added |
| lane | fault output_stage_tail_ratio (model) | 1 | | 6.7 | 3.6 | |
| lane | fault sequencer_timeout_count (logic) | 1 | 1.1 | 1.6 | 1.6 | |
| crossed | stage | 11 + 20 | 4.9 | 41.7 | 10.0 | as the model bench |
| crossed | tapwrite | 11 | | 40.0 | 12.8 | |
| crossed | calibration | 11 | 3.4 | 9.4 | 2.6 | as in the lane |
| crossed | blocks | 11 | 15.2 | 22.4 | 7.8 | |
| crossed | fault tail_dac_replica_width (stage) | 1 | 3.6 | 2.1 | 0.8 | |
| driver | driver | 4 | 1.4 | 5.5 | 1.1 | |
| (none) | own tests (`make test`) | 1 | 4.7 | 11.7 | 6.3 | noisy-case, stand-in and datasheet tests added, run beside the sign-off |

On a quiet machine the whole run took 129.1 CPU minutes, 21 under the aim, so the TAP-write bench, the held-VOD and dcd samples and the noisy cases fit. On 2 cores it would need at least 65 minutes, inside CI's 120. The largest sums are the lane (30.5 minutes), the crossed TAP-write bench (12.8), the dcd samples (12.5), the model bench (10.9) and the crossed stage deck with its samples (10.0). The cuts made so far moved no figure by more than 1 % and dropped no row, corner or sample (doc/failures/ci-cost-cuts.md).

## Using the slice

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | Runs the block decks and the model, trains the code on the model, then runs the whole slice on transistors at one corner (tt, ss, ss_cold or ff) and prints bit errors, bits checked, eye, overshoot, VOD, common mode, UI mismatch, energy and the model's agreement. It takes about 10 minutes at each corner on the merged extraction (569 s at ss with four decks at once and the 20 ps step, on commit 4102066). |
| `make model CORNER=ss` | Runs the block decks, the model's parameters, training, the model's eye for every weight and trim and the 1e-12 estimate at one corner at the sign-off weight. It takes about 3.5 CPU minutes at each corner (`signoff sim signoff/lane.toml model --corner ss` on commit 6a74a13, 203 CPU s). |
| `make blocks BLOCK=predriver CORNER=ss_cold` | Runs one block deck from `benches/blocks` at one corner through the model bench, with sign-off's header. |
| `make tapwrite CORNER=ss` | Runs the TAP-write bench at one corner: the weight written 0, 1, 2, 3, 0, 3 and 0 in ready with PRBS7 running, and prints the far-end common mode, its excursion at each write, the bit errors and the low cm_ok samples (see TAP writes in ready). About 2 CPU minutes. |
| `make train CORNER=tt` | Runs the real sequencer against the model at that corner, prints each decision and the code kept, and writes `doc/training_bringup_tt.png`. `make train CASE=nocal` shows the calibration time-out and its fault code. |
| `make budget` | Prints the jitter and timing budget at 1e-12 from the typical model at the sign-off weight, term by term (ISI and noise, random jitter, the even/odd term and the duty-cycle term), and writes `doc/bathtub.png`. |
| `make margin-scan` | Plots the model's eye height and width against the tap weight, one line per trim, from the model bench's runs at the four corners, into `doc/margin_scan.png`. Give `MODEL_RUNS=` a folder holding the four corners' runs. |
| `make typical` | Regenerates `model/typical/`, the parameters that the logic bench and the budget read, from the model bench at tt. |
| `make test` | Runs the project's own tests (measurements, both channels, model, budget, block runner, merge, logic, flow reports, datasheet, device rules). |
| `make layout CORNER=tt` | Draws the output stage and the CMFB from their Magic scripts into `build/gds/`, runs DRC, LVS and extraction through `signoff run signoff/driver.toml --only drc,lvs,pex`, then runs the lane at one corner on the extracted blocks. |
| `make gds` | Draws both blocks only. |
| `make merged` | Draws both blocks, extracts them through `signoff extract` and merges their parallel units into `build/merged/`. Every bench target makes these first, because the lane and the model simulate them. |
| `make flow` | Runs the logic through the stock OpenROAD flow in `build/flow` (about 10 minutes). |
| `make layout-plots` | Writes `doc/layout_output_stage.png` and `doc/layout_cmfb.png` from the built GDS with KLayout's Python module (`doc/layout_plot.py`, run by `$PYTHON_EXE`). |
| `make crossed` | Runs `signoff run signoff/crossed.toml`: the output stage deck, the calibration bench and the CMFB window, pre-driver, clock buffer and serialiser decks at the eleven crossed corners, held to the specification's limits, and the two faults that rerun the output stage deck there (see Crossed corners). |
| `make check` | Draws both blocks, then runs `signoff run` on `signoff/driver.toml`, `signoff/crossed.toml` and `signoff/lane.toml` with the project's own tests beside them, and prints the tests' log at the end. Each runs even when one before it fails, and any failing fails the target. This is the test command that CI calls. |
| `make datasheet` | Writes `doc/signoff-record.json` from the reports of the last whole `signoff run` in `build/signoff`, when both configurations have one, and renders `doc/datasheet.md` from that record. On a clean clone it renders the committed record, which gives the committed datasheet. |

### Tools

You need ngspice 45, Icarus Verilog 13, Yosys with read_slang, Magic 8.3, Netgen 1.5, OpenROAD with the stock OpenROAD flow scripts (`$FLOW_HOME`), Python 3 with numpy, pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. The layout plots also need a Python with KLayout's module, named by `$PYTHON_EXE`. `signoff run` runs the project's benches at the locked corners and holds every figure to the locked limits in `signoff/lane.limits.toml` and `signoff/driver.limits.toml`. For the drawn blocks it also runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

`.ci/setup` installs the Python packages and checks the tools, the kit and the flow. `.ci/run` calls it and then runs `make check`, the test command, from a clean clone.

## Bring-up and registers

The logic (`rtl/tx_logic.sv`) runs on clk_word in one clock domain. Your 20-bit words enter on tx_word, launched on word_clk, and are sent when CONTROL bit 5 is set. reg_rdata is registered, so it shows the register addressed one cycle before. Its reset is asserted asynchronously and released through two flops, and cmp_out, cm_ok and bias_ok pass through two-flop synchronisers. Write TRIM with TAP 2 and trim 0 (0x20) before the start, because TAP is 0 after reset and that weight misses the eye height row at ss (see Post-cursor tap). After start, the sequencer asserts en and waits for bias_ok. It then tracks the DAC code from 16, one code a decision with 128 cycles of settling before each cmp_clk pulse, until cmp_out changes. It reads each of the two codes beside the change three times, and nine times where the three disagree, and keeps the lowest code whose majority reads 1. The replica reads half an LSB high, so that code is the nearer one. Last it keeps pulsing cmp_clk and accepts only a cm_ok sampled at least 128 cycles after the last code change. A fault leaves en low, ready low and its code in the status register.

Between the kept code and the one below it the replica's margin steps by 8.9 to 11.9 mV (the model bench's tail DAC deck, schematic, at the four corners, and the output stage deck on the extracted stage at the eleven crossings and over the 20 samples at the fast, hot ones, in the CI run named under Results), so comparator noise can make the readings split, or all turn, only at the one code within it of the threshold, and every other code reads the same three times. Where both codes beside the change read alike, the sequencer therefore reads the code beyond the one that disagrees, which must read the other way three times, and keeps the code next to it. Two codes that split, majorities the wrong way round, or a code beyond the bracket that does not read settled fail the bracket, and a second failed bracket raises "comparator unstable". A code at the threshold can be kept or passed over, and the code beside it then holds the swing as well (see Calibration near a code). The code is trained once, at the start, and held in ready. The DAC's unit current follows vdd, so the held swing follows the supply, and a start written in ready trains the code again with en held high after the supply has moved.

In ready the sequencer keeps watching the slice. It pulses cmp_clk once a settling time (about 140 cycles) to sample cm_ok, and reads bias_ok on every cycle. A cm_ok reading outside the window sets the sticky STATUS bit 14, and ready stays high while good readings return. If no good reading comes for 4096 cycles, the sequencer raises fault 7. bias_ok reading low in track, confirm, common mode or ready raises fault 6 at once and sets the sticky STATUS bit 13, because the swing and the replica are lost with the bias. Either fault drops ready and en, so your link partner sees the lane stop. Bits 13 and 14 stay set through a start. You clear them by writing CONTROL with bit 6 set (keep enable set in the same write), or by reset.

The bias wait never passes on a bias_ok from before en fell, which can still sit in the synchroniser for two cycles. In bias, en is raised only once the synchronised bias_ok reads low, and the wait takes bias_ok only while en is high. After a fault or a cleared enable, en therefore rises up to three cycles after the start. A bias_ok that never falls ends in the bias time-out. A start in ready keeps en high, and the wait passes at once on the running bias.

The TAP field sets the post-cursor weight on tap1 and tap0 and is 0 (off) after reset. A weight written in idle, ready or fault reaches the pins on the edge that takes the write. Each weight is made of whole tail units steered at their drains, so a write in ready leaves ready, the code and every settled figure as they were, and it costs no bit (see TAP writes in ready). A weight written during bias, track, confirm or common mode is kept in the register and reaches the pins at the next start, to avoid a search that runs on two weights. TRIM bits [9:8] show the weight on the pins, and they differ from bits [5:4] while a write waits. Every TRIM write also sets the trim, so write the trim bits you want to keep.

A DAC write (code and override bit) follows the same rule as the weight. The table gives the effect of each write in each state.

| State | DAC write | enable cleared | enable with start |
|---|---|---|---|
| idle | reaches dac[4:0] at once, en stays low | no effect | starts the bias wait |
| bias, track, confirm, common mode | kept in the register and taken at the next start, the search and the pins carry on | idle, en low on the next edge | start ignored, the search carries on |
| ready | reaches dac[4:0] at once, ready and the code found stay, clearing the override returns the pins to the code found | idle, en low on the next edge | new bring-up from bias, en stays high |
| fault | reaches dac[4:0] at once, en stays low, the fault stays | idle | new bring-up from bias, fault and code found cleared |

A bring-up with the override taken at start skips calibration and keeps the override code as its code found. STATUS bits [28:24] read the code that drives dac[4:0] in the same cycle, in every state. Bits [12:8] keep the code found, which differs from the pins while an override written after the start is applied.

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | [0] enable, [1] start (write 1), [3:2] pattern (0 word, 1 PRBS7, 2 PRBS31, 3 square8), [4] checker on PRBS31, [5] send tx_word in place of the pattern, [6] clear the loss flags (write 1) |
| 1 | DAC | [4:0] code (16 after reset), [8] override, which skips calibration |
| 2 | TRIM | [1:0] C_D trim, [5:4] TAP post-cursor weight (0 off, 1 to 3 on), [9:8] weight on tap1 and tap0 (read) |
| 3 | WORD | [19:0] word for the word pattern |
| 4 | STATUS (read) | [2:0] state, [6:4] fault, [7] ready, [12:8] code found, [13] bias lost, [14] common mode lost, [16] checker locked, [28:24] code on dac[4:0] |
| 5, 6 | checker (read) | bits checked, bit errors |

| State | Code | | Fault | Code | Raised when |
|---|---|---|---|---|---|
| idle | 0 | | none | 0 | |
| bias | 1 | | bias time-out | 1 | no bias_ok within 4096 cycles |
| track | 2 | | calibration time-out | 2 | 64 decisions with no change of cmp_out |
| confirm | 3 | | comparator unstable | 3 | a bracket fails its confirmation twice |
| common mode | 4 | | DAC at end | 4 | the kept code is 0 or 31, the code beyond the bracket lies outside the DAC, or the code is stuck at 31 reading 0 |
| ready | 5 | | common-mode time-out | 5 | no good cm_ok within 4096 cycles |
| fault | 6 | | bias lost | 6 | bias_ok reads low in track, confirm, common mode or ready |
| | | | common mode lost | 7 | no good cm_ok reading for 4096 cycles in ready |

### Comparator latency

cmp_out must be valid within 4.5 ns of the rising edge of cmp_clk at the slice pins. The first synchroniser flop samples cmp_out on the second clk_word edge after the edge that raises cmp_clk, 8 ns later. Under its output budget cmp_clk may reach the pin 3.0 ns after that edge, and 0.5 ns is kept for the flop's setup and the wire. A later decision is read as the previous pulse's result, which fails the brackets, and in the logic bench's latency_beyond case calibration ends in "comparator unstable". cm_ok is sampled at the same point and must meet the same limit.

The logic bench holds the model to this limit. Every case measures the model comparator's delay from cmp_clk to cmp_out and fails above 4.5 ns. The latency case trains with cmp_clk 3.0 ns late at the slice and the decision 4.4 ns after it, and it must reach ready with the expected code. The latency_beyond case moves the decision past the sampling edge and must end in "comparator unstable".

### Calibration near a code

The logic bench's noisy cases run the real sequencer against the model. They put the threshold within the model comparator's noise (0.5 mV rms) of a code and run 20 fixed seeds each: with every margin moved so that the lowest code reading 1 reads 0.2 mV and 0.5 mV, and with the ss_cold parameters (`tests/cases/logic/params_ss_cold.txt`, written by `make noisy-params`), where code 23 reads 0.53 mV and code 22 −8.69 mV. Every seed must end in ready with a code beside the threshold whose held VOD lies inside 320 to 380 mV, and the project's row `logic_noisy_crossing` counts the seeds that do not. All 60 reached ready, with code 14 or 15 at 0.2 mV, code 14 at 0.5 mV and code 23 at ss_cold (`tb/run_logic.py` on commit 94cea45, and the CI run named under Results). The sequencer before them ended in "comparator unstable" on 15, 7 and 2 of the 20 (doc/failures/logic-noisy-crossing-confirm.md).

The held VOD is also read on transistors, with the output stage and CMFB extracted, at the other code beside the threshold wherever noise can pick it: in the calibration bench where the comparator's decision at the code below the kept one, or at the kept one, turns when 2.5 mV is added to or taken off its input, and in the output stage deck where that code's margin lies within 2.5 mV. The band is five times the model's comparator noise. The rows `vod_other_mismatch` (20 samples at tt), `stage_vod_other` (the model bench's four corners) and, at the crossings, `calibration_vod_other`, `stage_vod_other` and its samples at TAP 2 and TAP 3 hold that VOD inside 320 to 380 mV. In the CI run named under Results it read 343.9 to 375.1 mV at the crossings on nominal devices, 325.3 to 358.4 mV over the ten samples at each fast, hot crossing, 355.6 to 378.0 mV over the 20 samples at tt, and 366.5, 357.8, 374.1 and 374.9 mV at tt, ss, ss_cold and ff. Six of the eleven crossings have another code within the band on nominal devices. One is ff, 125 °C, 1.71 V with low passives, where code 13 is kept at a margin of 0.27 mV and code 14 reads 345.8 mV, and the highest is ss, −40 °C, 1.89 V with high passives, where code 17 reads 375.1 mV above a kept code 16. The highest of all, 378.0 mV, is sample 17 at tt, where code 15 sits above a kept code 14. At the locked corners on nominal devices the other code is code 24 at ss_cold and code 9 at ff, each above the kept one, and there is none at tt or ss. Ten mismatch samples of the calibration bench at each of ss, ss_cold and ff read 348.7 to 377.1 mV at the other code (`signoff sim signoff/lane.toml calibration --corner ss,ss_cold,ff --samples 10` on commit 4cfd97b), which CI does not run.

### Mode-change cases

Each case of the logic bench also compares STATUS bits [28:24] with dac[4:0] on every cycle that reads STATUS.

| Case | What it does | What must follow |
|---|---|---|
| override_states | writes the override in idle, bias, track, confirm, common mode, ready and fault | the pins take it at once outside the search, never during it, and the next start takes it |
| enable_toggle | clears enable and writes enable with start 1, 2 and 3 cycles later, in each of the seven states | every bias wait ends on a bias_ok that rose after en, and training reaches ready |
| bias_lost | holds bias_ok low for 100 cycles in ready, then in track, confirm and common mode | fault 6 within 5 cycles, bit 13 set through a start until cleared |
| cm_lost | holds cm_ok low for 1000 cycles in ready, then for longer than 4096 cycles | ready stays and bit 14 is set, then fault 7 within 4096 cycles of the last good reading |
| latency, latency_beyond | see above | ready with the expected code, then "comparator unstable" |
| noisy | see Calibration near a code | ready at every seed with a code beside the threshold whose held VOD lies inside 320 to 380 mV |

## How the lane bench works

`benches/lane.py` serves two command benches of `signoff/lane.toml`. As `model` it runs the block decks of `benches/blocks` through sign-off's header and netlist (`benches/characterise.py`), writes the model's parameters, makes the channel's step response from `benches/channel.sp` (`model/channel.py`), trains the code with the real sequencer against the model (`tb/run_logic.py`), takes the model's eye on the lane's words for every tap weight and trim (`tb/tb_model_eye.sv`) and estimates the 1e-12 eye width at the sign-off weight (`model/budget.py`). The run fails if the trained code and the DC search of the replica differ by more than one code. As `lane` it runs only what its own rows read: the decks behind the model's parameters except the output stage deck, whose Gm1 share no waveform of the model uses (the model driver's share stands in, and the lane prints none), training, and the model's eye at trim 0 for the comparison, and then the whole slice on transistors with the trained code and the sign-off weight of `benches/tap.sp` on the tap pins. Under `signoff run` every job runs its block decks and model eyes one at a time (`deck_jobs` in the configurations' [vars]), because signoff already runs the corners side by side on every core, and the one-corner make targets pass `-D deck_jobs=4`.

The lane's words come from the real pattern generator and gearbox (`rtl/`) in Icarus: 80 bits of PRBS7 warm-up, 340 checked PRBS7 bits, square8 bursts and one word of zeros, which give five edges that follow eight equal bits. The words are launched 1 ns after each rising edge of the slice's own clk_word through the kit's buf_2 cells, so the load counter is started in a known state to fix clk_word's phase, and the bench fails if clk_word does not rise where the words assumed. Clocks reach clk_p and clk_n through 50 Ω with 50 ps edges and 100 fF of pin.

The far-end waveform is locked to the sent stream on 40 warm-up bits. The figures are defined as follows.

| Figure | Definition |
|---|---|
| bit_errors, bits_checked | Far-end signs at the best eye phase against the 340 sent PRBS7 bits |
| eye_height_mv | Lowest one minus highest zero at the best phase, over the 340 bits |
| eye_width_ui | The span of phases through the best one at which every one is above 0 V and every zero below |
| vod_mv | Half the difference of the far-end differential voltage between two operating points of the whole slice, with the clock stopped, every data pin held at one and then at zero, and the trained code. The line's skin-effect tail creeps toward this DC level for tens of ns |
| vcm_mv | Mean of (rx_p + rx_n)/2 over the same two operating points |
| overshoot_pct | Worst peak in the eight bits after each edge that follows eight equal bits, above the settled VOD, as a share of it (0 where the peak stays below) |
| near_overshoot_pct | The same at the pads, against the pads' own held swing from the same operating points |
| ui_mismatch_ps | Twice the difference of the mean zero-crossing offsets at odd and even bit boundaries |
| energy_pj_per_bit | Charge drawn from the slice's supply over the PRBS7 stretch, times vdd, per bit. It counts every block of the slice, clock buffer included, and none of the bench's sources |
| energy_pj_per_bit_BLOCK | The same for each block of tx_slice, which the bench feeds from vdd through its own 0 V source. The blocks must add up to the whole within 1 % |
| model_eye_height_error_pct, model_eye_width_error_pct | abs(model - transistors) / transistors x 100, for the model's eye on the same words at the same corner and trim |

The serialiser's latches hold either state when the clock stops, so each held operating point is solved twice in sessions of its own: a first one holds the latch nodes with `.ic` through a 2 ps transient and writes every node, and a second solves a free operating point from a `.nodeset` on all of them. The bench fails unless the two polarities give far-end swings of opposite sign within 2 % of each other. Both sessions take the channel's static copy (see Channel).

The calibration bench (`benches/calibration.sp`) makes the sequencer's search in its control block with clocked decisions of the transistor comparator, in one mismatch sample, then reads VOD and VCM from operating points with data held in each polarity, at the kept code and at the other code beside the threshold where noise can pick it (see Calibration near a code). The dcd bench (`benches/dcd.sp`, `benches/dcd_post.py`) runs the clock buffer, mux, pre-driver, tap path and output stage, with the serialiser's clock load but not the serialiser, on a 1010 pattern, a double bit and the 1010 pattern's one-bit shift in one transient, with 20 samples at tt and at ss. It starts the CMFB from its own closed-loop operating point, because a loop held open by the bench's start let the common mode ramp through the measured bits on mismatch samples (doc/failures/dcd-bench-cmfb-start.md). The even UIs are high in one and low in the other, so the mean of the two signed even-minus-odd figures is the even/odd mismatch, and half their difference is the high/low skew.

## Post-cursor tap

On the coupled ladder the unterminated stage turned the line's impedance rise below 1 GHz into post-cursors, and the inner eye at ss closed to 162.1 mVppd on transistors with the extracted stage (CI run on a clean clone of commit 9639336, before the tap). A two-tap transmit de-emphasis opens it again. A third current-steering pair on txp and txn (`circuits/tap_stage.sp`) carries the bit before, inverted, beside Gm1 and Gm2, so the slew-controlled main stage is unchanged. The tap retimer (`circuits/tap_retimer.sp`) latches the serialiser's even output while ck is high and holds its odd output from one ck rise to the next, and a CML mux like the main one gives the bit before on the same ck edges as the main mux. The tap pre-driver (`circuits/tap_predriver.sp`) is the pre-driver scaled to the tap's switches. The retimer and tap pre-driver run whenever en is high, at TAP 0 too, so that a write from TAP 0 finds the tap's gate levels settled. At TAP 0 series switches open both sides of the tap pair.

Each weight is made of whole tail units, in the tap and in the main stage together. Every unit keeps its gate on pbias or vbn, and a steering pair at its drain sends its current into its tail node or, while its segment is off, into a dump (PMOS units into vss, NMOS units from vdd):

| TAP | Tap units | Added main units (Gm1 + Gm2) | De-emphasis | Tap share of the main current |
|---|---|---|---|---|
| 0 | 0 | 0 | off | 0 |
| 1 | 3 | 3 (2 + 1) | 1.1 dB | 6.4 % |
| 2 | 5 | 5 (3 + 2) | 1.8 dB | 10.2 % |
| 3 | 8 | 8 (5 + 3) | 2.9 dB | 15.4 % |

With data held the main stage steers 44 + n units one way and the tap n units the other, so the held current stays 44 units at every weight. The calibrated unit current, the replica's target and the DAC code are therefore the same at every weight, and a TAP write in ready moves no settled figure. The Gm2 pair is sized for its 20 units at TAP 3 (doc/failures/output_stage-tap-gm2-leak.md).

### TAP writes in ready

A segment used to be switched at its tail gates, which parked an off segment's gates at the rails. A write in ready then shared their charge with pbias and vbn (pbias rose by up to 184 mV), and the far-end common mode left 0.90 V ±60 mV for 5 to 16 ns after each write (design review RV16, doc/failures/output_stage-tap-write-bias-charge.md). The units are now steered at their drains instead. Cross-coupled NAND and NOR drivers make each steering pair close one switch before the other opens, so no unit's drain is left open during a write. An off unit keeps running into its dump, which costs 0.99 mA at TAP 2 and 2.63 mA at TAP 0 at tt, and the tap path, which now runs at every weight, adds 1.97 mA at TAP 0 only. Dummy switches on the tap's tail return the charge of its steering switches.

The TAP-write bench (`benches/blocks/tap_write.sp`, bench `tapwrite` of both `signoff/lane.toml` and `signoff/crossed.toml`) runs the extracted output stage and CMFB with the pre-driver, tap pre-driver, tap stage, tail DAC, pads and channel. PRBS7 from the RTL's sequence runs the whole time. The register's two TAP bits change on one clk_word edge through the kit's buffers, tap1 40 ps after tap0, and the weight goes 0, 1, 2, 3, 0, 3 and 0, one write every 20 ns. cmp_clk pulses every 8 ns, so the CMFB's window flag is sampled throughout. `benches/tap_write.py` reads the far-end common mode at each bit centre, its largest excursion from the level before each write, the bit errors at the best phase found before the first write, and the low cm_ok samples. Its rows hold the common mode within 840 to 960 mV, no bit error in at least 254 bits and no low cm_ok sample at every locked corner and crossing. An excursion under 20 mV is a stretch aim that the 0 to 3 write still misses, because the output stage's own PMOS steering switches inject their gate charge into tp1 and tp2 (`signoff/pending`, tap-write-excursion).

The sign-off weight is TAP 2 (`benches/tap.sp`), the smallest that leaves the design margin of 230 mVppd and 0.70 UI at ss on transistors. TAP 1 read 224.3 mVppd and 0.71 UI there (`make lane CORNER=ss` on commit 3a2d3f2 with the weight set to 1). The model bench prints its eye for every weight and trim at every corner, and `make margin-scan` plots them (`doc/margin_scan.png`). At trim 0 the model reads these eye heights (mVppd) and widths (UI) in the CI run named under Results:

| TAP | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| 0 | 186.7, 0.66 | 162.3, 0.65 | 196.8, 0.67 | 203.1, 0.68 |
| 1 | 228.1, 0.70 | 201.3, 0.69 | 242.1, 0.71 | 245.3, 0.72 |
| 2 | 266.2, 0.74 | 237.1, 0.73 | 278.8, 0.74 | 284.6, 0.75 |
| 3 | 323.4, 0.78 | 291.2, 0.77 | 334.3, 0.79 | 342.6, 0.79 |

![Model eye against the tap weight](doc/margin_scan.png)

Two shares of Gm1 are printed. `model.gm1_share_pct`, the locked row, is the share of the main stage's tail carried by Gm1, as the specification states it, and the tap does not enter it (61.9 to 62.2 % in that run). The model bench also prints `gm1_output_share_pct`, Gm1's share of all the current delivered with data held at the sign-off weight, Gm2 and the tap included (57.2 to 57.8 %). The tap is a separate equaliser beside the slew-controlled stage, so the second figure is for information only.

The lane meters each block of tx_slice through its own 0 V source and prints its energy per bit over the PRBS7 stretch. At tt in that run the slice took 8.98 pJ/bit against the 10 pJ/bit stretch bar:

| Block | pJ/bit at tt | Block | pJ/bit at tt |
|---|---|---|---|
| Output stage | 3.06 | Tap pre-driver | 0.96 |
| Pre-driver | 2.69 | Tap retimer | 0.46 |
| Clock buffer | 0.68 | Tap stage | 0.29 |
| 2:1 mux | 0.45 | Tail DAC and replica | 0.21 |
| Serialiser and load counter | 0.12 | CMFB | 0.06 |
| Comparator | 0.01 | Pads | 0.00 |

The tap's own blocks take 1.71 pJ/bit at tt (about 2.4 mA), and its five added main units about 0.4 mA more in the output stage. The plan allowed about 1.2 mA for the retimer and pre-driver, which draw 0.63 and 1.34 mA (`make blocks BLOCK=tap_retimer,tap_predriver` on commit 5c72bab).

## Layout

The output stage and its CMFB are drawn by one Magic Tcl script each (`layout/output_stage.tcl`, `layout/cmfb.tcl`), which places the kit's device generators and draws every wire, via and label. The GDS goes to `build/gds/` and is never committed. The lane, the model's block runs, the calibration and dcd benches all simulate the extraction of both blocks (capacitance only) at every corner, and every other block stays schematic, with junction areas and estimated wire loads. They simulate it with its parallel units merged: `make merged` takes Magic's netlist from `signoff extract` and `layout/merge_parallel.py` writes each array of equal units as one instance with `m` and `mult`, so the kit's mismatch sees the array's whole area. The output stage falls from 475 MOS units to 103 instances. On an earlier drawing its block deck gave the same DC figures and transient figures within 0.3 % on both netlists and ran three times faster. `signoff/lane.toml` names these netlists under `extracted`, and sign-off matches them against the schematics. `signoff/driver.toml` still simulates Magic's netlist unit by unit.

| Block (CI run named under Results) | Area (um²) | Wiring capacitance (fF) | Drawn as |
|---|---|---|---|
| output_stage | 133759 | 5119 | Switch rows against the output edge, txp and txn leaving on met3. The tap's added tail units sit in the tail arrays, each segment's drains on a track of their own. Their PMOS steering switches extend the Gm1 and Gm2 PMOS switch rows in the tail nodes' wells, right on the tail tracks, and their dumps, NMOS steering switches and cross-coupled drivers sit at the ends of the tail and logic rows. The TAP pin spines stand away from pbias, which they coupled to by 33 fF before. The block is 210.3 by 636.2 um, 7.7 % larger than before the steering (doc/failures/output_stage-layout-steering-area.md). The Gm2 PMOS gate diodes sit beside the Gm2 NMOS pair in single 4 um fingers, so only the PMOS gate spines reach down to them. The PMOS and NMOS tail arrays are two rows each of unit devices in one orientation, Gm1 and Gm2 units interleaved with the two reference units at the centre and dummies at the ends. Each n-well has its own ring on its own net (tp1, tp2 or vdd), and only vss taps the substrate. |
| cmfb | 30400 | 1207 | One row of NMOS and one of PMOS with a routing channel between them, the compensation capacitor as six MIM units, the window divider and reference ladder as one array of equal res_high_po units with dummies at its ends, and the flag logic in a section of its own. |

Every strap that carries tail or output current is held to about 1 mA/um, which leaves margin at 125 °C under the kit's 2.8 mA/um for met1 and met2 and 6.8 mA/um for met3 at 90 °C. The width and density of each are written beside it in the script. `signoff/driver.toml` judges both blocks alone: DRC, LVS, extraction and the output common mode into 100 Ω differential with 1 pF per leg (`benches/driver.sp`). The output stage's script carries a planted fault, a cut strap in the NMOS tail array (`tests/faults/output_stage_cut_strap.patch`), which LVS must catch.

![Output stage layout](doc/layout_output_stage.png)

![CMFB layout](doc/layout_cmfb.png)

The output stage picture was made by `make layout-plots` on commit 59f51c7, and the CMFB picture on commit b7020c7, as the CMFB has not changed since.

## Crossed corners

The locked corners leave out crossings of the specification's ranges that are the worst case for some blocks. Fast PMOS at 125 °C with high resistors is the worst for PMOS steering, because a level shift set by a current through res_high_po grows there while the threshold falls, and slow transistors cold at low supply are the worst for the serialiser's setup. `signoff/crossed.toml` runs the short block decks at eleven crossings, on the extracted output stage and CMFB, with the tap at the sign-off weight. Its limits are the project's own (`signoff/crossed.limits.toml`), copies of the specification's or, where the specification gives a block no limit, the limit that a locked row of the lane implies, as each row's text says. CI runs it with the other two configurations, and each bench can be rerun alone (`signoff sim signoff/crossed.toml BENCH --corner NAME`).

| Bench | What runs | Rows |
|---|---|---|
| stage | the output stage deck, with its replica search at the sign-off weight and data held at the code it keeps, and ten fixed-seed mismatch samples at ff_hot_1v71_low and ff_hot_1v71_high | held far-end VOD 320 to 380 mV, Gm1 share of the tail 60 to 65 %, and the held VOD of every sample at TAP 2 and TAP 3 inside 320 to 380 mV |
| calibration | the transistor calibration search (`benches/calibration.sp`), on nominal devices because signoff takes a sampled row at two samples or more | far-end VOD 320 to 380 mV and common mode 840 to 960 mV after the search |
| tapwrite | the TAP-write bench (see TAP writes in ready) | far-end common mode 840 to 960 mV through every write, no bit error in at least 254 bits, no low cm_ok sample, and the 20 mV excursion aim as a stretch row |
| blocks | the CMFB window, pre-driver, clock buffer and serialiser decks | cm_ok window edges within ±60 mV of vref_cm, ck and ckb t_high − t_low within ±20 ps, serialiser setup inside the 200 ps that the logic's output delay leaves and no wrong word, off-side Gm1 PMOS current at most 300 µA |

| Crossing | Held VOD (mV) | Gm1 share (%) | Calibrated VOD / VCM (mV) | cm_ok window (mV) | ck duty (ps) | Setup margin (ps) | Off-side Gm1 PMOS (µA) | TAP-write common mode (mV) | TAP-write excursion (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_1v71_high | 343.9 | 61.64 | 343.9 / 901.0 | -46.1 / +42.7 | +3.2 | 100 | 44 | 857.5 to 918.9 | 54.8 |
| ff_hot_1v89_high | 351.4 | 61.84 | 351.4 / 901.1 | -46.1 / +42.8 | +2.9 | 100 | 26 | 864.0 to 919.9 | 48.2 |
| tt_hot_1v71_high | 355.0 | 61.72 | 355.0 / 901.0 | -46.2 / +42.7 | +4.6 | 75 | 34 | 865.6 to 920.0 | 46.9 |
| tt_hot_1v89_high | 361.8 | 61.92 | 361.8 / 901.1 | -46.2 / +42.8 | +4.6 | 75 | 17 | 866.8 to 924.4 | 46.4 |
| ff_hot_1v71_low | 335.1 | 62.03 | 335.1 / 901.9 | -46.6 / +42.2 | +3.2 | 100 | 136 | 861.3 to 919.6 | 53.8 |
| ss_cold_1v71_low | 370.7 | 62.23 | 370.7 / 899.8 | -47.1 / +41.9 | -1.7 | 25 | 13 | 869.9 to 919.9 | 45.1 |
| ss_cold_1v89_high | 364.2 | 62.08 | 364.2 / 899.5 | -46.5 / +42.7 | +1.0 | 75 | 1 | 875.9 to 920.1 | 32.2 |
| ss_hot_1v71_low | 347.5 | 62.54 | 347.5 / 901.7 | -46.8 / +42.1 | +4.2 | 25 | 84 | 866.6 to 922.2 | 50.7 |
| ff_cold_1v89_high | 371.5 | 61.81 | 371.5 / 899.6 | -46.3 / +42.7 | +0.2 | 125 | 1 | 872.0 to 920.0 | 37.5 |
| sf_typical | 367.5 | 61.90 | 367.5 / 901.1 | -46.6 / +42.5 | +0.4 | 75 | 12 | 877.7 to 920.5 | 36.0 |
| fs_typical | 363.2 | 62.13 | 363.2 / 900.0 | -46.5 / +42.4 | +3.5 | 75 | 10 | 870.9 to 920.8 | 40.6 |

Every gating row held at every crossing (CI run named under Results). The calibration search keeps the same code as the stage deck's replica search everywhere, so the two VODs agree to 0.1 mV. Over ten mismatch samples the held VOD read 328.4 to 353.3 mV at TAP 2 and 325.3 to 351.3 mV at TAP 3 at ff_hot_1v71_low, and 331.7 to 358.4 and 326.9 to 357.1 mV at ff_hot_1v71_high, with the replica drawn as four devices at 4.5 um (design review RV17, doc/failures/output_stage-held-swing-mismatch.md). The highest held VOD is now 371.5 mV at ff, −40 °C, 1.89 V with high passives. The tightest figures are the TAP 3 sample at 325.3 mV and the serialiser's setup at ss, 1.71 V with low passives, 25 ps inside its budget at both temperatures. Through the TAP writes the far-end common mode stayed within 857.5 to 924.4 mV, with no bit error and no low cm_ok sample, and its largest excursion, 32.2 to 54.8 mV, misses the 20 mV stretch aim at every crossing. The first runs of the decks at these crossings found the held VOD at ff, 125 °C, 1.71 V at 291 mV, which the PMOS-diode level shifts of design review RV10 mended (doc/failures/crossed-corners.md).

## Model

The real-number model (`model/`) is described in `model/README.md`. Its blocks read like their equations, and every number it uses comes from the block decks at the corner or from the channel's step response. Gm2's share is delivered along the same ramp as Gm1's, a measured lag later (`benches/blocks/model_gm2_lag.sp`), because on a full swing the cross-coupled pair switches after the output crosses rather than along the small-signal pole (1 − Gm2·R_T)/τ_D of the paper's equations 6 and 7. The far end is the superposition of the step response for each change of the stage's current. The logic bench (`tb/tb_logic.sv`, run by `tb/run_logic.py`) closes the sequencer's loops around it with the typical parameters in `model/typical/`, which `make typical` writes.

## Channel

The channel is the project's own model, the one that the specification names. Each pad sees a 4 nH lead and 1 pF at the ball, then 20 cm of coupled stripline with odd and even modes of 50 and 60 Ω (6.65 ps/mm), and the receiver is 100 Ω across with 1 pF per leg. The stripline is a coupled RLGC ladder of both legs with skin-effect and dielectric branches, five segments of a two-section ladder each followed by a coupled lossless T line (rel=10) that holds the rest of the segment's delay. It loses 5.0 dB differentially at 1.25 GHz. `benches/channel.py` writes it into `benches/channel.sp`, which the lane, the model, the calibration and dcd benches and every block deck include, and `tests/test_channel.py` checks its pulse against an FFT of its own S21, its loss and its mode impedances.

![Channel loss](doc/channel_loss.png)

A real line's impedance rises as the frequency falls (58 Ω at 100 MHz, 78 Ω at 10 MHz), and the unterminated stage turns that rise into post-cursors, so the far-end eye is smallest at ss (`doc/failures/channel-ladder-eye.md`). At DC the line has no shunt path, so the far end takes all of the stage's current (100 mV per mA).

Note that ngspice carries the coupled inductors' state from a transient into the next analysis. `benches/channel.sp` therefore also holds `channel_static`, the same line with its delays shorted and its legs uncoupled, which equals it at DC. Every reading at DC that follows a transient in one session takes it, or follows a `reset`, and `tests/test_channel.py` fails any deck on the channel that starts an analysis after a transient without one. A bench that drives the channel must also step below its shortest T line (127 ps), which the same test checks.

## Logic through the OpenROAD flow

`flow/run.sh` (`make flow`) takes tx_logic through the stock OpenROAD flow scripts on sky130hd, in `build/flow`, with the slow and fast corners (ss at 100 °C and 1.60 V, ff at −40 °C and 1.95 V), a 5 % derate early and late, clk_word at 4 ns, the output delay on data[9:0] from the serialiser's load, which takes the word 3.2 ns after the clk_word edge that launched it, and bias_ok, cmp_out and cm_ok false-pathed to their synchronisers' first flops. The command bench `flow` (`benches/flow.py`) reads the route and antenna violations, the derate that the flow wrote back and the worst setup and hold slack of each corner from the flow's own final session, and fails on any missing or unparsed report.

## Folders

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block, hand-written SPICE. `tx_slice.sp` and `serialiser.sp` are parents. |
| `layout/` | The Magic scripts that draw the output stage and the CMFB, and the merge of their extraction's parallel units. |
| `benches/` | The lane and model bench, the block runner, the calibration and dcd decks, the measurements, the channel, and the block decks in `benches/blocks/`. |
| `rtl/`, `tb/` | Sequencer, registers, synchronisers, pattern generator, gearbox and PRBS checker, and their Icarus benches. |
| `flow/` | The logic's run through the stock OpenROAD flow: script, configuration and constraints. |
| `model/` | The real-number model, its channel response and the jitter budget. |
| `signoff/` | The two sign-off configurations (the lane, and the drawn blocks alone), the locked limits and the pending list. |
| `tests/` | The project's own tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/`. |
| `doc/` | Datasheet and its generator, design review, failure notes in `doc/failures/`, plots and the layout plot script. |
