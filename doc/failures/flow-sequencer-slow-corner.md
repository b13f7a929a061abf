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

Not made yet, because it is a change to the RTL. The sequencer decides at most once every 128 cycles, so its decision logic can run on an enable every second cycle with a matching multicycle path, and the checker's counters can be split into registered halves. The slow corner stays as it is, because the kit has no ss library at 1.71 V and 125 C, and ss at 100 C and 1.60 V is the nearest one, 110 mV under the slice's lowest supply. The multicycle path would then go into the flow's SDC with its reason, and the bench needs no change.

## Run

`python3 benches/flow.py` through `signoff sim signoff/lane.toml flow` (build/signoff/lane.sim.flow/spec/flow/tt, copied to /work/runs/flow/sim1_copy), endpoints from /work/runs/flow/sta_final.tcl (/work/runs/flow/final2.txt), and the trial on a copy of the RTL in /work/runs/flow/rtl_try (/work/runs/flow/synth_rtltry.log).
