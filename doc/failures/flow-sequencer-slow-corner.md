# Flow: sequencer and checker miss setup at the slow corner

## What was seen

The flow routes `tx_logic` with no violation and no antenna violation, and every hold slack and the fast corner's setup slack are positive. At the slow corner (ss, 100 C, 1.60 V) the worst setup slack is -1.775 ns, from `sequencer.code[1]` to `sequencer.pulse_step[0]`, and 125 endpoints miss.

| Endpoints | Worst setup slack at slow (ns) |
|---|---|
| sequencer: pulse_step, fault, cmp_clk, pulse_busy, settle | -1.78 to -1.67 |
| sequencer: pulse_clean, dac | -1.43, -1.12 |
| checker: errors, bits_checked | -0.75, -0.56 |
| reg_rdata | -0.74 |
| sequencer: found, code, en, ready | -0.62 to -0.16 |

Timing repair after the tree and again after global routing resized and buffered these paths and gained only about 0.2 ns.

## Cause

At the slow corner a `dfrtp_1` takes 0.82 ns from clock to output and needs 0.27 ns of setup, so with the clock uncertainty and the derate about 2.6 ns of the 4 ns period is left for logic. The worst path runs from `code` through the next-state logic (`code_next`, `dac_next`), the comparison `dac_next != dac` in `restart_settle` and on into the comparator pulse counter. That is ten cells and 4.5 ns after the register, of which one `or4_4` takes 1.2 ns. Registering that comparison alone was tried on a copy of the RTL. The path then ends at the new register, which the synthesised netlist still reaches 5.2 ns after the clock edge, so the next-state logic itself is too deep. The paths into the checker's 32-bit saturating counters take about 3.5 ns.

## Fix

The long paths were cut in the RTL, and the flow keeps ABC off the slowest cells. Every row of the flow is now met at both corners.

In the sequencer (`rtl/tx_sequencer.sv`):
- The decision is registered. `decided` is set in the cycle after the pulse ends, and the sequence acts on it then. No pulse starts in that cycle.
- A move of dac or en is seen a cycle late, from `dac_moved` (set when dac is loaded with a new value) and from a registered copy of en. That cycle still holds off a pulse and spoils the pulse in flight, as the combinational comparison did, so the next-state logic no longer reaches the settle counter or the pulse logic.
- dac is loaded from `code` rather than from `code_next`, so it follows the code a cycle late.
- The settle count is held at zero in every state that takes no decision. Without this, the count that ran on through the bias wait could meet the code set on entering tracking before its move was seen.
- The comparisons of the code with 0 and 31 and of the decision count with its limit are registered flags. They are read only on a decision, which comes a full settling time after the code or the count last changed.
- ready is a decode of the state rather than a flop of its own, with the same value in every cycle.

In the checker (`rtl/prbs_check.sv`), each 32-bit count is four bytes. A byte steps when every byte below it is full, which registered all-ones flags tell without a carry chain, so no torn value is ever read. The bit and error steps are registered, so both counts move a cycle after the bit. A short bench in `tests/test_logic.py` starts the counts just below a carry into the top byte and just below all ones, and checks both.

The register read (`rtl/tx_regs.sv`) is registered. reg_rdata holds the register addressed before the last clk_word edge, one cycle of read latency. The benches follow it: `tb_logic` keeps the address of the last edge beside the status it decodes, reads a register one edge after setting its address, and skips the one status read that still shows the state before a start.

`flow/config.mk` lists or3, or4, xor3, xnor3, o41a, a2111o, a2111oi and mux2 in `DONT_USE_CELLS`. ABC maps with the typical Liberty, where these look cheap, but at the slow corner an or4 takes 1.1 to 1.7 ns through its PMOS stack and a mux2 0.65 to 0.8 ns. On the synthesised netlist with ideal clocks, keeping the OR and three-input XOR cells out raised the worst slack at the slow corner from -0.50 ns to -0.15 ns on an early state of the RTL, and keeping a2111oi and mux2 out raised it from 0.13 ns to 0.34 ns on the final RTL, for the same area. A tighter `ABC_CLOCK_PERIOD_IN_PS` (2500) gave the same cells and the same slack.

The sequence does what it did before, a little later. In the logic bench's bring-up case it reaches ready in 1402 cycles rather than 1371, with the same code and the same nine calibration decisions, and the case without a reference times out after 8839 cycles rather than 8769, with the same 64 decisions. A cmp_clk pulse now comes a cycle or two later after a code change, still at least 128 cycles after it, and in the common-mode check the pulses come every 10 cycles rather than 9. The bias and common-mode time-outs still count 4096 cycles from the state's entry. The fault that stops the decision count is still caught by the logic bench.

## Attempts

Each run starts from synthesis with `OR_SEED = 1`. Runs A to D were made with `flow/run.sh`, two at a time, and read with the bench's own readers. Runs E, F and the final run are `signoff sim signoff/lane.toml flow`, E beside its copy without jemalloc and the other two alone. Wall and CPU times include make and every tool, on a machine shared with other work.

| Run | RTL | Flow settings | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| before | as found | utilisation 40 % | -1.775 | 0.321 | 1.004 | 0.113 | 890 | 1396 |
| A | sequencer, checker, read register | cells kept from ABC, utilisation 40 % | 0.037 | 0.358 | 1.943 | 0.128 | 498 | 764 |
| B | as A | as A, utilisation 55 %, jemalloc | 0.155 | 0.258 | 1.961 | 0.087 | 411 | 596 |
| C | as A | as B, `SETUP_SLACK_MARGIN = 0.3` | 0.051 | 0.283 | 2.046 | 0.097 | 711 | 866 |
| D | as A | as C, utilisation 65 %, `PLACE_DENSITY = 0.70` | 0.128 | 0.272 | 2.000 | 0.086 | 740 | 933 |
| E | as A, with tx_word and the state decodes | as B | 0.149 | 0.342 | 1.944 | 0.120 | 643 | 695 |
| F | as E, with the counters written into the checker | as B | 0.026 | 0.310 | 1.953 | 0.111 | 1107 | 1856 |
| final | as F | as B, a2111oi and mux2 kept from ABC | 0.164 | 0.320 | 1.971 | 0.112 | 619 | 930 |

Every run routed with no violation and no antenna violation, with the 5 % derate. Small changes of the netlist move the final slack by about 0.1 ns and the routing time by a factor of two (runs E and F differ only in how the counters are written, and detailed routing in F took 12 minutes to clear its last violations). A larger setup margin for the repair (run C) did not raise the final slack. The repair could not bring about 100 endpoints of the sequencer and the register writes to 0.3 ns, and detailed routing moves the slack by about 0.1 ns after the last repair, so `SETUP_SLACK_MARGIN` stays at 0.05 ns. At 65 % (run D) detailed routing needed more violations cleared and took longer. In the final run the worst setup paths at the slow corner end at the sequencer's found (0.164 ns) and code (0.177 ns) and at the generator's word register (0.165 ns), and the tx_word inputs have 0.433 ns. The worst hold at the fast corner is the removal check of core_rst_n at the read data register (0.112 ns).

## Flow run time

Most of the time went to pin access, which runs once in global routing and again in detailed routing, and to timing repair while the design missed by 1.8 ns. With the design closing, repair after global routing takes under a minute. Pin access spends most of its time in malloc and free. On the same placed design with two threads it took 93 to 131 s on the C library's allocator and 64 to 65 s on jemalloc, so `flow/run.sh` preloads jemalloc where it is installed. A copy of run E without jemalloc, made at the same time, gave the same routed, filled and final odb (the same sha1 at every stage from synthesis to the final report, except the global-route odb), in 746 s wall and 884 CPU s against 643 s and 695 s. The core at 55 % is 28,090 um² against 35,910 um² at 40 %. In the final run pin access still takes about 80 s of wall time in each routing stage, and detailed routing about four minutes.

## Words from the switch ASIC

tx_logic takes the ASIC's 20-bit words on `tx_word[19:0]`. CONTROL bit 5 (`use_tx_word`) sends them in place of the selected pattern, through the generator's word mode, so they are sampled with the enable of the WORD register. The ASIC launches a word on the rising word_clk, which leaves on the clk_word edge that samples a word, and the generator samples it two edges later. `flow/constraint.sdc` gives tx_word an input delay of 5.0 ns (maximum) and 0.3 ns (minimum) from the mean clock arrival, with a multicycle path of two edges for setup and the hold check kept on the launching edge. `tb/tb_mission.sv` sends 200 known words at launch delays of 0.3 ns, 5 ns and 7.7 ns after word_clk rises, and checks that every word reaches data low half first, in order and three edges after its word_clk edge, and that the WORD register takes over again when the bit is cleared. It is one of the logic bench's runs, and `tests/test_logic.py` shows that it fails with the halves swapped, with the select ignored and with the word taken a cycle early.

## Run

Synthesis timed by OpenSTA at the slow corner with ideal clocks (/work/runs/rtl/sta/try_synth.sh, /work/runs/rtl/synthwork), runs A to D (/work/runs/rtl/flowA.log to flowD.log with their .time files, C in /work/runs/rtl/wt2/build/flow, D in /work/runs/rtl/wt4/build/flow), runs E and F (/work/runs/rtl/sim_final1.log, /work/runs/rtl/sim_final2.log, /work/runs/rtl/sta/final1.txt and final2.txt), the copy of E without jemalloc (/work/runs/rtl/wt5/build/signoff/lane.sim.flow), the final run (/work/runs/rtl/final_flow, endpoints in /work/runs/rtl/final_flow/endpoints.txt), pin access alone (/work/runs/rtl/pa), and the logic bench through `signoff sim signoff/lane.toml logic` (/work/runs/rtl/sim_logic).
