# tail_dac: bench too slow with a 20 ps step cap

## What was seen
Run through the sign-off headers, the tail_dac testbench took 175 CPU seconds at tt and 194 at ss_cold. Its 2.55 us transient was capped at 20 ps from start to end, so it needed at least 127,000 time points.

## Cause
The cap is needed only while the comparators decide, which takes less than 1 ns after each rising edge of cmp_clk (see the note on the coarse time step). The rest of each 64 ns code period holds only the sense filters and the DAC settling, which move in nanoseconds.

## Fix
A bench source (vguide) now places a breakpoint every 20 ps from 0.1 ns before to 1.5 ns after each comparator clock edge, repeated with each code, and the step elsewhere is capped at 1 ns. The control block stops with an error if tcode or tfire no longer match the guide. Against the 20 ps run at ss_cold, the guided run gives the same cal_code (23), cal_order_errors (0) and cmp_resolution_mv (0.1), sense margins within 0.23 mV and bias_settle_ns within 0.3 ns. At ff it gives cal_code 8, the code that the lane's DC search finds there. The bench now takes about 26 CPU seconds at tt and ss_cold and 21 at ff.

## Run
/work/runs/h8/out/tail_dac_ref20p/ss_cold (20 ps everywhere), /work/runs/h8/out/tail_dac/{tt,ss_cold,ff} (guided). The 20 ps run at tt is summarised in /work/runs/h8/dac_old_tt.txt.
