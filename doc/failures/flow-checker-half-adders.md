# Flow: checker counters too slow through the kit's half adders

## What was seen

The first synthesis of `tx_logic` through the stock flow mapped the 32-bit error and bit counters of the PRBS checker onto chains of `sky130_fd_sc_hd__ha_1`. Timed at the slow corner (ss, 100 C, 1.60 V) with ideal clocks and no wires, the path from `line_checker.errors[0]` to `line_checker.errors[10]` ran through 20 half adders in series and arrived at 10.9 ns, a slack of -7.3 ns against the 4 ns clk_word.

## Cause

The flow's adder map for sky130hd turns every adder into the kit's full and half adder cells before ABC runs, and ABC then leaves them in place as a ripple chain. Each half adder takes about 0.39 ns at the slow corner.

## Fix

`ADDER_MAP_FILE` is left empty in `flow/config.mk`, so the counters reach ABC as plain logic and are mapped for speed. The same synthesised path then reads -1.34 ns with ideal clocks, and -0.75 ns after placement, the tree and routing. The counters still missed at the slow corner, together with the sequencer. They now count in bytes with registered carries and a registered step, and close (see the note on the sequencer's slow corner).

## Run

`make synth` of the stock flow with and without the adder map, timed by OpenSTA at the slow corner (/work/runs/flow/synth1.log, /work/runs/flow/synth_noadder.log, script /work/runs/flow/sta_synth.tcl), then `flow/run.sh` (/work/runs/flow/run2.log).
