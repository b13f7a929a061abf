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

Every figure below comes from one `HOME= CI=true bash .ci/run` on a clean clone of commit dc63ae1, with a read-only copy of the lock beside it, unless it names another run. That run exited 0 and ended SIGNOFF PASS for all three configurations: the drawn blocks (`signoff/driver.toml`), the crossed corners (`signoff/crossed.toml`, all 11 rows met at 11 crossings) and the lane (`signoff/lane.toml`, all 28 rows met). Every bench ran on the coupled RLGC ladder that the specification names (see Channel), with the post-cursor tap at its sign-off weight, TAP 2 (see Post-cursor tap). The lane figures are the whole slice on transistors, carrying the RTL's PRBS7 through pads, package and channel in ngspice, with trim 0 and the DAC code that the real sequencer trained on the model at the same corner. The output stage and its CMFB are simulated from the extraction of their layout, and the other blocks are schematic, with junction areas and estimated wire loads. A count of bits simulated proves no low error rate, and ngspice's devices are silent in transient.

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Bit errors / bits checked (PRBS7) | 0 / at least 254 | 0 / 340 | 0 / 340 | 0 / 340 | 0 / 340 |
| Inner eye height, extracted (mVppd) | at least 200 (design margin 230 at ss) | 313.5 | 256.6 | 318.2 | 338.8 |
| Eye width, extracted (UI) | at least 0.65 (design margin 0.70 at ss) | 0.79 | 0.74 | 0.79 | 0.82 |
| Overshoot after eight equal bits, extracted (%) | at most 10 (stretch: 5) | 0.97 | 0.61 | 1.61 | 1.19 |
| Settled VOD, data held (mV) | 320 to 380 | 355.1 | 340.0 | 356.3 | 346.9 |
| Output common mode (mV) | 840 to 960 | 900.4 | 901.1 | 899.6 | 899.7 |
| Even/odd UI mismatch, extracted (ps) | at most 20 | 5.2 | 5.4 | 5.3 | 4.6 |
| Energy (pJ/bit) | at most 10 (stretch, tt) | 8.98 | 7.51 | 7.55 | 10.69 |
| Pad overshoot, not a row (%) | | 25.7 | 25.0 | 26.3 | 26.0 |
| DAC code trained on the model (DC cross-check) | | 14 (14) | 21 (21) | 22 (22) | 7 (7) |

The tap took the inner eye at ss from 162.1 to 256.6 mVppd and its width from 0.65 to 0.74 UI, past the design margin of 230 mVppd and 0.70 UI, and overshoot stays under 2 % at every corner. The pads overshoot their held swing by about a quarter after eight equal bits, mostly the 4 nH lead against the 1 pF ball and the line's rising impedance. The settled VOD and common mode come from operating points of the whole slice with data held (see How the lane bench works). Energy is a row at tt only, and ff draws 10.69 pJ/bit. The lane's transient steps at up to 20 ps: against 10 ps it read the eye 1.0 mV lower and the UI mismatch 0.5 ps lower at ss and changed no other figure by more than 0.3 mV or 0.02 ps (ss and ff, `signoff sim signoff/lane.toml lane` with the 20 ps step on commit 4102066, against the release run on commit 1b42d90 below), for a quarter less CPU time.

The model bench runs the block decks at each corner, hands their figures to the real-number model, trains the code and takes the model's eye on the lane's own words. Its figures come from the model and are estimates.

| Figure (model) | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| Model eye height, TAP 2, trim 0 (mVppd) | | 271.0 | 237.3 | 282.5 | 287.3 |
| Model against transistors, eye height (%) | at most 20 | 13.6 | 7.5 | 11.2 | 15.2 |
| Model against transistors, eye width (%) | at most 20 | 6.3 | 0.0 | 5.1 | 7.3 |
| Eye width at 1e-12, 3 ps rms clock jitter and 5 mV rms far-end noise (UI) | at least 0.45 | 0.490 | 0.468 | 0.506 | 0.511 |
| Gm1 share of the main stage's tail current (%), extracted block run | 60 to 65 | 62.0 | 62.0 | 61.9 | 62.2 |
| Gm1 share of all output current at TAP 2, not a row (%) | | 57.3 | 57.8 | 57.7 | 57.2 |
| Model eye height, TAP 2, trims 1 / 2 / 3 (mVppd) | | 245 / 206 / 168 | 201 / 148 / 101 | 257 / 214 / 171 | 271 / 244 / 218 |
| Gm2 lag behind Gm1 at trim 0, block run (ps) | | 191 | 202 | 176 | 179 |

The mismatch benches run 20 fixed-seed samples at tt on transistors, with the tap at TAP 2.

| Bench | Figure | Limit | 20 samples |
|---|---|---|---|
| calibration | Settled VOD at DC after the sequencer's search on the transistor comparator (mV) | 320 to 380 | 339.7 to 360.6 |
| calibration | Output common mode (mV) | 840 to 960 | 893.2 to 905.5 |
| calibration | Code kept against the ideal code | | equal in all 20, codes 12 to 16 |
| dcd | Even/odd UI mismatch, mean of a 1010 pattern and its shift, extracted (ps) | at most 20 | 0.14 to 2.89 |
| dcd | High bits longer than low ones, not a row (ps) | | −28.6 to +39.1 |

The drawn blocks alone (`signoff/driver.toml`) passed DRC in the kit's KLayout deck and Magic's full rules, and LVS, and their output common mode into 100 Ω differential with 1 pF per leg read 900.5, 901.3, 899.8 and 899.8 mV at tt, ss, ss_cold and ff, with the tap off. The crossed corners met all eleven of their rows at all eleven crossings (see Crossed corners).

The logic bench, closed around the model with the typical parameters, checked 200000 PRBS7 and PRBS31 bits with no failed self-check, raised the calibration time-out in the case where calibration can't succeed, left no output unknown after reset, and passed its TAP write cases and its mode-change, lost-health and latency cases (see Bring-up and registers). The stock OpenROAD flow routed the logic with 0 route and 0 antenna violations and a 5 % derate. The worst setup slack was +0.065 ns at the slow corner and +1.946 ns at the fast one, and the worst hold slack +0.339 and +0.124 ns.

The faults check planted four slips, each in a copy, and caught all four: the tail-ratio slip took the Gm1 share to 51.54 to 52.78 % at all eleven crossings, the replica slip put the held VOD after the replica search at 386.6 to 425.4 mV at all eleven, the counter slip raised no time-out, and the cut strap failed LVS. The slips were a Gm2 NMOS tail drawn and written with the Gm1 tail's unit count (caught by the Gm1 share of the output stage deck), a replica tail at the unit width (caught by the same deck's held VOD), a sequencer decision counter that never advances (caught by the logic bench's time-out count) and a cut strap in the output stage's NMOS tail array (caught by LVS).

The run took 28 min 23 s on 8 cores and 148.5 CPU minutes (user and system time of `.ci/run` and its children, from `times`), inside the 30-minute and 150-CPU-minute aims but with only 1.5 CPU minutes to spare, against 51 min 43 s and 280.9 CPU minutes on commit b7020c7. The run before it, on commit 6ab1f13 with the tests still ahead of the sign-off, took 30 min 36 s and 142.4 CPU minutes, so a run's CPU time varies by some minutes with the machine's load. See CI cost for what each bench costs and what was cut.

`signoff run --release` ended SIGNOFF PASS on each configuration: the lane on commit 1b42d90 (before the lane's 20 ps step and the deck jobs, 20 min 55 s and 114 CPU minutes), and the crossed corners and the drawn blocks on commit 5489a27, each on a clean clone with a read-only copy of the lock beside it.

No locked row of the specification is missed. The parts not built yet and the open design items are listed with their reasons in `signoff/pending`, which CI prints: Gm2·R_T outside the plan's 0.6 to 0.75 at ss, ss_cold and ff, the pre-driver's edges against the plan's time constant, the drawn output stage's parasitics (τ_D of 45 ps at trim 0 at tt), the blocks' currents against the plan's budget, the dcd bench's high/low spread, and the four-lane version, which the specification leaves for later. None of them has yet had the three recorded attempts that would show it out of reach.

Two behaviours are known and meet every figure, so they are not open items. The mux output crosses 40 to 60 mV above the midpoint of its swing, because the idle pair's source floats up between selects, and the pre-driver's pair rejects it as common mode (doc/failures/mux_2to1-clock-crossing-collapse.md). The mux passes the clock's t_high - t_low into the even and odd UIs one for one, so the clock's share of the 20 ps UI-mismatch budget is its duty error itself, which the crossed corners hold within ±20 ps and reads −1.7 to +4.6 ps there.

![Far-end eye at tt](doc/eye_tt.png)

`doc/eye_tt.png` and the eyes at the other corners (`doc/eye_ss.png`, `doc/eye_ss_cold.png`, `doc/eye_ff.png`, shown in the datasheet) are made by `benches/plot_eye.py` from the lane runs of that CI run, `doc/margin_scan.png` by `make margin-scan` from its model bench runs, `doc/training_bringup_tt.png` is its model bench's training trace at tt, and `doc/datasheet.md` is made by `make datasheet` from its reports. `doc/bathtub.png` is made by `make budget` from the typical parameters in `model/typical/`, which were copied, as `make typical` does, from the model bench at tt of the CI run on commit b7020c7, before the block decks were made cheaper; the logic bench reads the same file. `doc/training_nocal_tt.png` is from commit 1de5e99 on the schematic stage. `doc/channel_loss.png` is made by `benches/channel.py --plot`, and the layout pictures by `make layout-plots` on commit b7020c7.

## CI cost

A whole `.ci/run` must finish well inside CI's 120 minutes on 8 cores, and aims at 30 minutes and 150 CPU minutes, so that a 2-core machine still finishes it. The table gives what each bench cost in the CI run named under Results and in the run on commit b7020c7 before the cuts. Each figure is the sum of the wall times of a bench's runs, from each run's command to its last file, read from the run folders. Before the cuts the model and lane benches ran four block decks at once in each run, so their sums were below their CPU time.

| Configuration | Bench | Runs | Before, commit b7020c7 (min) | After (min) | What was cut |
|---|---|---|---|---|---|
| lane | lane | 4 | 106.5 | 51.7 | own model part only, 20 ps step, decks cheaper |
| lane | model | 4 | 43.8 | 19.2 | block decks cheaper |
| lane | calibration | 20 | 28.6 | 5.3 | bisection for the ideal code, 500 ps decision steps |
| lane | dcd | 20 | 29.2 | 20.2 | 9.4 ns transients, far end saved alone |
| lane | flow | 1 | 10.7 | 8.4 |  |
| lane | logic | 1 | 0.8 | 0.9 | more cases |
| lane | fault sequencer_timeout_count (logic) | 1 | 0.8 | 1.1 |  |
| lane | fault output_stage_tail_ratio |  | 10.8 (model, 4 corners) |  | moved to the output stage deck at the crossings |
| lane | fault tail_dac_replica_width |  | 20.5 (calibration, 20 samples) |  | moved to the output stage deck at the crossings |
| crossed | stage | 11 | 7.9 (6 crossings) | 4.9 | output stage deck cheaper |
| crossed | calibration | 11 |  | 3.4 | new |
| crossed | blocks | 11 |  | 15.2 | new |
| crossed | fault output_stage_tail_ratio (stage) | 11 |  | 3.7 | moved here |
| crossed | fault tail_dac_replica_width (stage) | 11 |  | 3.6 | moved here |
| driver | driver | 4 | 1.6 | 1.4 |  |
| (none) | own tests (`make test`) | 1 | 2.2 | 4.7 | more logic cases; run beside the sign-off |

The model bench's block decks cost 484 CPU s at tt before and 156 to 229 s a corner after: searches that bisect from the expected code, operating points without the plain Newton start that never converged, and shorter or coarser transients where every figure stayed within 1 % (doc/failures/output_stage-bench-runtime.md, doc/failures/model-block-decks-runtime.md). The lane bench runs only the decks behind the model's parameters and the model's eye at trim 0, and its transient steps at up to 20 ps. The calibration bench bisects for the ideal code and steps its decisions at 500 ps. The tail-ratio and replica faults rerun the output stage deck at the crossings instead of the model bench at four corners and the calibration bench's 20 samples. Every job runs its decks one at a time, because a machine with every core loaded gave each deck 1.6 times the CPU time of a lightly loaded one (output stage, model driver and CMFB window decks at tt in the release run on commit 1b42d90, against the same decks on commit 4102066 with nothing else running), and `make check` runs the project's own tests beside the sign-off. No row, corner or sample was dropped. The dcd bench is the largest after the lane, because most of its time points are forced by the clock edges.

## Using the slice

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | Runs the block decks and the model, trains the code on the model, then runs the whole slice on transistors at one corner (tt, ss, ss_cold or ff) and prints bit errors, bits checked, eye, overshoot, VOD, common mode, UI mismatch, energy and the model's agreement. It takes about 10 minutes at each corner on the merged extraction (569 s at ss with four decks at once and the 20 ps step, on commit 4102066). |
| `make model CORNER=ss` | Runs the block decks, the model's parameters, training, the model's eye for every weight and trim and the 1e-12 estimate at one corner at the sign-off weight. It takes about 3.5 CPU minutes at each corner (`signoff sim signoff/lane.toml model --corner ss` on commit 6a74a13, 203 CPU s). |
| `make blocks BLOCK=predriver CORNER=ss_cold` | Runs one block deck from `benches/blocks` at one corner through the model bench, with sign-off's header. |
| `make train CORNER=tt` | Runs the real sequencer against the model at that corner, prints each decision and the code kept, and writes `doc/training_bringup_tt.png`. `make train CASE=nocal` shows the calibration time-out and its fault code. |
| `make budget` | Prints the jitter and timing budget at 1e-12 from the typical model at the sign-off weight and writes `doc/bathtub.png`. |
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

The logic (`rtl/tx_logic.sv`) runs on clk_word in one clock domain. Your 20-bit words enter on tx_word, launched on word_clk, and are sent when CONTROL bit 5 is set. reg_rdata is registered, so it shows the register addressed one cycle before. Its reset is asserted asynchronously and released through two flops, and cmp_out, cm_ok and bias_ok pass through two-flop synchronisers. After start, the sequencer asserts en and waits for bias_ok. It then tracks the DAC code from 16, one code a decision with 128 cycles of settling before each cmp_clk pulse, until cmp_out changes. It confirms the bracket with three agreeing decisions at each of its two codes and keeps the lowest code at which cmp_out reads 1, because the replica reads half an LSB high. Last it keeps pulsing cmp_clk and accepts only a cm_ok sampled at least 128 cycles after the last code change. A fault leaves en low, ready low and its code in the status register.

In ready the sequencer keeps watching the slice. It pulses cmp_clk once a settling time (about 140 cycles) to sample cm_ok, and reads bias_ok on every cycle. A cm_ok reading outside the window sets the sticky STATUS bit 14, and ready stays high while good readings return. If no good reading comes for 4096 cycles, the sequencer raises fault 7. bias_ok reading low in track, confirm, common mode or ready raises fault 6 at once and sets the sticky STATUS bit 13, because the swing and the replica are lost with the bias. Either fault drops ready and en, so your link partner sees the lane stop. Bits 13 and 14 stay set through a start. You clear them by writing CONTROL with bit 6 set (keep enable set in the same write), or by reset.

The bias wait never passes on a bias_ok from before en fell, which can still sit in the synchroniser for two cycles. In bias, en is raised only once the synchronised bias_ok reads low, and the wait takes bias_ok only while en is high. After a fault or a cleared enable, en therefore rises up to three cycles after the start. A bias_ok that never falls ends in the bias time-out. A start in ready keeps en high, and the wait passes at once on the running bias.

The TAP field sets the post-cursor weight on tap1 and tap0 and is 0 (off) after reset. A weight written in idle, ready or fault reaches the pins on the edge that takes the write. Each weight is made of whole tail units, so a write in ready leaves ready, the code and every settled figure as they were. A weight written during bias, track, confirm or common mode is kept in the register and reaches the pins at the next start, to avoid a search that runs on two weights. TRIM bits [9:8] show the weight on the pins, and they differ from bits [5:4] while a write waits. Every TRIM write also sets the trim, so write the trim bits you want to keep.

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
| common mode | 4 | | DAC at end | 4 | the kept code is 31, or the code is stuck at 31 reading 0 |
| ready | 5 | | common-mode time-out | 5 | no good cm_ok within 4096 cycles |
| fault | 6 | | bias lost | 6 | bias_ok reads low in track, confirm, common mode or ready |
| | | | common mode lost | 7 | no good cm_ok reading for 4096 cycles in ready |

### Comparator latency

cmp_out must be valid within 4.5 ns of the rising edge of cmp_clk at the slice pins. The first synchroniser flop samples cmp_out on the second clk_word edge after the edge that raises cmp_clk, 8 ns later. Under its output budget cmp_clk may reach the pin 3.0 ns after that edge, and 0.5 ns is kept for the flop's setup and the wire. A later decision is read as the previous pulse's result, and calibration ends in "comparator unstable". cm_ok is sampled at the same point and must meet the same limit.

The logic bench holds the model to this limit. Every case measures the model comparator's delay from cmp_clk to cmp_out and fails above 4.5 ns. The latency case trains with cmp_clk 3.0 ns late at the slice and the decision 4.4 ns after it, and it must reach ready with the expected code. The latency_beyond case moves the decision past the sampling edge and must end in "comparator unstable".

### Mode-change cases

Each case of the logic bench also compares STATUS bits [28:24] with dac[4:0] on every cycle that reads STATUS.

| Case | What it does | What must follow |
|---|---|---|
| override_states | writes the override in idle, bias, track, confirm, common mode, ready and fault | the pins take it at once outside the search, never during it, and the next start takes it |
| enable_toggle | clears enable and writes enable with start 1, 2 and 3 cycles later, in each of the seven states | every bias wait ends on a bias_ok that rose after en, and training reaches ready |
| bias_lost | holds bias_ok low for 100 cycles in ready, then in track, confirm and common mode | fault 6 within 5 cycles, bit 13 set through a start until cleared |
| cm_lost | holds cm_ok low for 1000 cycles in ready, then for longer than 4096 cycles | ready stays and bit 14 is set, then fault 7 within 4096 cycles of the last good reading |
| latency, latency_beyond | see above | ready with the expected code, then "comparator unstable" |

## How the lane bench works

`benches/lane.py` serves two command benches of `signoff/lane.toml`. As `model` it runs the block decks of `benches/blocks` through sign-off's header and netlist (`benches/characterise.py`), writes the model's parameters, makes the channel's step response from `benches/channel.sp` (`model/channel.py`), trains the code with the real sequencer against the model (`tb/run_logic.py`), takes the model's eye on the lane's words for every tap weight and trim (`tb/tb_model_eye.sv`) and estimates the 1e-12 eye width at the sign-off weight (`model/budget.py`). The run fails if the trained code and the DC search of the replica differ by more than one code. As `lane` it runs only what its own rows read: the decks behind the model's parameters, training, and the model's eye at trim 0 for the comparison, and then the whole slice on transistors with the trained code and the sign-off weight of `benches/tap.sp` on the tap pins. Under `signoff run` every job runs its block decks and model eyes one at a time (`deck_jobs` in the configurations' [vars]), because signoff already runs the corners side by side on every core, and the one-corner make targets pass `-D deck_jobs=4`.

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

The calibration bench (`benches/calibration.sp`) makes the sequencer's search in its control block with clocked decisions of the transistor comparator, in one mismatch sample, then reads VOD and VCM from operating points with data held in each polarity. The dcd bench (`benches/dcd.sp`, `benches/dcd_post.py`) runs the whole data path on a 1010 pattern and then on its one-bit shift. The even UIs are high in one and low in the other, so the mean of the two signed even-minus-odd figures is the even/odd mismatch, and half their difference is the high/low skew.

## Post-cursor tap

On the coupled ladder the unterminated stage turned the line's impedance rise below 1 GHz into post-cursors, and the inner eye at ss closed to 162.1 mVppd on transistors with the extracted stage (CI run on a clean clone of commit 9639336, before the tap). A two-tap transmit de-emphasis opens it again. A third current-steering pair on txp and txn (`circuits/tap_stage.sp`) carries the bit before, inverted, beside Gm1 and Gm2, so the slew-controlled main stage is unchanged. The tap retimer (`circuits/tap_retimer.sp`) latches the serialiser's even output while ck is high and holds its odd output from one ck rise to the next, and a CML mux like the main one gives the bit before on the same ck edges as the main mux. The tap pre-driver (`circuits/tap_predriver.sp`) is the pre-driver scaled to the tap's switches. With the tap off (TAP 0) the retimer and tap pre-driver draw no current, and series switches open both sides of the tap pair.

Each weight is made of whole tail units switched at their gates, in the tap and in the main stage together:

| TAP | Tap units | Added main units (Gm1 + Gm2) | De-emphasis | Tap share of the main current |
|---|---|---|---|---|
| 0 | 0 | 0 | off | 0 |
| 1 | 3 | 3 (2 + 1) | 1.1 dB | 6.4 % |
| 2 | 5 | 5 (3 + 2) | 1.8 dB | 10.2 % |
| 3 | 8 | 8 (5 + 3) | 2.9 dB | 15.4 % |

With data held the main stage steers 44 + n units one way and the tap n units the other, so the held current stays 44 units at every weight. The calibrated unit current, the replica's target and the DAC code are therefore the same at every weight, and a TAP write in ready moves no settled figure. The Gm2 pair is sized for its 20 units at TAP 3 (doc/failures/output_stage-tap-gm2-leak.md).

The sign-off weight is TAP 2 (`benches/tap.sp`), the smallest that leaves the design margin of 230 mVppd and 0.70 UI at ss on transistors. TAP 1 read 224.3 mVppd and 0.71 UI there (`make lane CORNER=ss` on commit 3a2d3f2 with the weight set to 1). The model bench prints its eye for every weight and trim at every corner, and `make margin-scan` plots them (`doc/margin_scan.png`). At trim 0 the model reads these eye heights (mVppd) and widths (UI) in the CI run named under Results:

| TAP | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| 0 | 185.3, 0.67 | 157.7, 0.64 | 196.8, 0.68 | 200.5, 0.68 |
| 1 | 232.6, 0.71 | 201.8, 0.70 | 245.7, 0.72 | 248.3, 0.73 |
| 2 | 269.8, 0.74 | 236.1, 0.74 | 282.8, 0.75 | 286.4, 0.76 |
| 3 | 326.0, 0.79 | 287.6, 0.78 | 338.3, 0.80 | 343.4, 0.80 |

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

The output stage and its CMFB are drawn by one Magic Tcl script each (`layout/output_stage.tcl`, `layout/cmfb.tcl`), which places the kit's device generators and draws every wire, via and label. The GDS goes to `build/gds/` and is never committed. The lane, the model's block runs, the calibration and dcd benches all simulate the extraction of both blocks (capacitance only) at every corner, and every other block stays schematic, with junction areas and estimated wire loads. They simulate it with its parallel units merged: `make merged` takes Magic's netlist from `signoff extract` and `layout/merge_parallel.py` writes each array of equal units as one instance with `m` and `mult`, so the kit's mismatch sees the array's whole area. The output stage falls from 311 MOS units to 35 instances. On an earlier drawing its block deck gave the same DC figures and transient figures within 0.3 % on both netlists and ran three times faster. `signoff/lane.toml` names these netlists under `extracted`, and sign-off matches them against the schematics. `signoff/driver.toml` still simulates Magic's netlist unit by unit.

| Block (CI run named under Results) | Area (um²) | Wiring capacitance (fF) | Drawn as |
|---|---|---|---|
| output_stage | 124225 | 3974 | Switch rows against the output edge, txp and txn leaving on met3. The tap's added tail units sit in the tail arrays with their gate switches beside them. The Gm2 PMOS gate diodes sit beside the Gm2 NMOS pair in single 4 um fingers, so only the PMOS gate spines reach down to them. The PMOS and NMOS tail arrays are two rows each of unit devices in one orientation, Gm1 and Gm2 units interleaved with the two reference units at the centre and dummies at the ends. Each n-well has its own ring on its own net (tp1, tp2 or vdd), and only vss taps the substrate. |
| cmfb | 30400 | 1207 | One row of NMOS and one of PMOS with a routing channel between them, the compensation capacitor as six MIM units, the window divider and reference ladder as one array of equal res_high_po units with dummies at its ends, and the flag logic in a section of its own. |

Every strap that carries tail or output current is held to about 1 mA/um, which leaves margin at 125 °C under the kit's 2.8 mA/um for met1 and met2 and 6.8 mA/um for met3 at 90 °C. The width and density of each are written beside it in the script. `signoff/driver.toml` judges both blocks alone: DRC, LVS, extraction and the output common mode into 100 Ω differential with 1 pF per leg (`benches/driver.sp`). The output stage's script carries a planted fault, a cut strap in the NMOS tail array (`tests/faults/output_stage_cut_strap.patch`), which LVS must catch.

![Output stage layout](doc/layout_output_stage.png)

![CMFB layout](doc/layout_cmfb.png)

Both pictures were made by `make layout-plots` on commit b7020c7.

## Crossed corners

The locked corners leave out crossings of the specification's ranges that are the worst case for some blocks. Fast PMOS at 125 °C with high resistors is the worst for PMOS steering, because a level shift set by a current through res_high_po grows there while the threshold falls, and slow transistors cold at low supply are the worst for the serialiser's setup. `signoff/crossed.toml` runs the short block decks at eleven crossings, on the extracted output stage and CMFB, with the tap at the sign-off weight. Its limits are the project's own (`signoff/crossed.limits.toml`), copies of the specification's or, where the specification gives a block no limit, the limit that a locked row of the lane implies, as each row's text says. CI runs it with the other two configurations, and each bench can be rerun alone (`signoff sim signoff/crossed.toml BENCH --corner NAME`).

| Bench | What runs | Rows |
|---|---|---|
| stage | the output stage deck, with its replica search at the sign-off weight and data held at the code it keeps | held far-end VOD 320 to 380 mV, Gm1 share of the tail 60 to 65 % |
| calibration | the transistor calibration search (`benches/calibration.sp`), on nominal devices because signoff takes a sampled row at two samples or more | far-end VOD 320 to 380 mV and common mode 840 to 960 mV after the search |
| blocks | the CMFB window, pre-driver, clock buffer and serialiser decks | cm_ok window edges within ±60 mV of vref_cm, ck and ckb t_high − t_low within ±20 ps, serialiser setup inside the 200 ps that the logic's output delay leaves and no wrong word, off-side Gm1 PMOS current at most 300 µA |

| Crossing | Transistors | Supply (V) | Temperature (°C) | Passives | Held VOD (mV) | Gm1 share (%) | Calibrated VOD / VCM (mV) | cm_ok window (mV) | ck duty (ps) | Setup margin (ps) | Off-side Gm1 PMOS (µA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_1v71_high | ff | 1.71 | 125 | high | 335.7 | 61.67 | 335.7 / 901.0 | −46.1 / +42.7 | +3.2 | 100 | 44 |
| ff_hot_1v89_high | ff | 1.89 | 125 | high | 341.1 | 61.87 | 341.1 / 901.1 | −46.1 / +42.8 | +2.9 | 100 | 26 |
| tt_hot_1v71_high | tt | 1.71 | 125 | high | 337.5 | 61.78 | 337.5 / 901.1 | −46.2 / +42.7 | +4.6 | 75 | 34 |
| tt_hot_1v89_high | tt | 1.89 | 125 | high | 340.6 | 62.00 | 340.6 / 901.2 | −46.2 / +42.8 | +4.6 | 75 | 17 |
| ff_hot_1v71_low | ff | 1.71 | 125 | low | 324.7 | 62.06 | 324.7 / 901.9 | −46.6 / +42.2 | +3.2 | 100 | 134 |
| ss_cold_1v71_low | ss | 1.71 | −40 | low | 347.2 | 62.33 | 347.2 / 900.0 | −47.1 / +41.9 | −1.7 | 25 | 12 |
| ss_cold_1v89_high | ss | 1.89 | −40 | high | 354.1 | 62.12 | 354.1 / 899.5 | −46.5 / +42.7 | +1.0 | 75 | 1 |
| ss_hot_1v71_low | ss | 1.71 | 125 | low | 336.2 | 62.57 | 336.3 / 901.8 | −46.8 / +42.1 | +4.2 | 25 | 84 |
| ff_cold_1v89_high | ff | 1.89 | −40 | high | 350.4 | 61.88 | 350.4 / 899.7 | −46.3 / +42.7 | +0.2 | 125 | 1 |
| sf_typical | sf | 1.80 | 27 | typical | 355.8 | 61.94 | 355.8 / 901.1 | −46.6 / +42.5 | +0.4 | 75 | 12 |
| fs_typical | fs | 1.80 | 27 | typical | 353.0 | 62.17 | 353.0 / 900.0 | −46.5 / +42.4 | +3.5 | 75 | 10 |

Every row held at every crossing. The calibration search keeps the same code as the stage deck's replica search everywhere, so the two VODs agree to 0.1 mV. The tightest figures are the held VOD at ff, 125 °C, 1.71 V with low passives, 4.7 mV above 320 mV, where the off-side PMOS switches still conduct, and the serialiser's setup at ss, 1.71 V with low passives, 25 ps inside its budget at both temperatures. The first runs of the decks at these crossings found the held VOD at ff, 125 °C, 1.71 V at 291 mV, which the PMOS-diode level shifts of design review RV10 mended (doc/failures/crossed-corners.md).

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
