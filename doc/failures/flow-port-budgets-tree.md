# Flow: register port budgets counted from the clock port

## What was seen

In the first complete run, `reg_rdata[4]` missed setup at the slow corner by 1.32 ns. The path started at a register whose clock arrived 1.30 ns after the clk_word port, through the tree's three levels of `clkbuf_16`, while the output delay of 1.0 ns was counted from the port.

## Cause

The register port, the checker's inputs and the control outputs meet registers outside this block that sit on a tree of their own. Counting their budgets from the clk_word port charges the whole tree latency to this block at one end and gives it away at the other.

## Fix

These ports now take their delays from `at_mean_arrival clk_word` in `flow/constraint.sdc`, which refers them to a register near the mean clock arrival once the tree is built. The flow repairs timing after the tree from `flow/post_cts.tcl` (`SKIP_CTS_REPAIR_TIMING = 1`), which reads the SDC again by its own variable `TX_LOGIC_SDC`, because the flow has unset `SDC_FILE` by then. The word `data[9:0]` still counts from the port, because the serialiser's load is timed from the clk_word edge that the load counter sends, so the tree is part of the word's 3.0 ns.

With this change the same path misses by 0.74 ns. What remains is the read path from `reg_addr` through `mux4_2` (1.2 ns at the slow corner) to `reg_rdata`, which has 1.9 ns between the two port budgets. reg_rdata is now registered, with one cycle of read latency, so this path ends at a flop inside the block (see the note on the sequencer's slow corner).

## Run

`flow/run.sh`, first without and then with the reference pin (/work/runs/flow/run1.log, /work/runs/flow/run2.log), paths from /work/runs/flow/sta_final.tcl (/work/runs/flow/final1.txt, /work/runs/flow/final2.txt).
