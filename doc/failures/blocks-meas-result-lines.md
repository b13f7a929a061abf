# Block testbenches: measure results read as figures

## What was seen
Once the block testbenches were run as templates, whose runner takes every printed line of the form `name = number` as a figure, the logs held far more such lines than figures. clock_buffer printed 16 measure results (t_ck_r and so on), mux_2to1 printed `sample`, `x_j`, `c_j` and `vx_j` once for every bit and boundary, and tail_dac printed `m_it`, `m_ip` and `m_out` 32 times each. A measure that failed kept the value that its vector held before.

## Cause
In a control block, ngspice's `meas` prints its own result line, and that line has the same form as a figure. Repeated names would have been collected with whatever value came last.

## Fix
Every measure in the five decks writes to /dev/null (`meas ... > /dev/null`), and only figures are printed, with `echo`. Each measure starts from a value it cannot return (-1, +1 for a supply current, -999 in tail_dac), and a figure that rests on a measure left there prints as `name = failed`. The `meas ... failed!` line of ngspice still appears in the log. The counters meas_failures and failed were dropped, because a failed figure now says so itself.

## Run
/work/runs/h8/out/{clock_buffer,mux_2to1,pad_esd,serialiser,tail_dac}/tt before and after the change, and /work/runs/h8/out/clock_buffer_short/tt and /work/runs/h8/out/mux_2to1_short/tt with shortened transients, which print the figures that lost their measures as failed.
