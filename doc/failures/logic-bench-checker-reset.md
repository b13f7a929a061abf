# Logic bench: receiver checker never reset

## What was seen

The first run of the prbs case of `tb/tb_logic.sv` (stand-in model, run folder /work/runs/h4) reported "PRBS7: 0 bits received, x checked, x errors" and three failures, while the PRBS31 run that followed it checked 100000 bits with the one placed error.

## Cause

The reset of the bench's own `prbs_check` started at 0 in its declaration, so no falling edge ever reached the checker's asynchronous reset. Its counters stayed unknown, and the receive loop, which runs while `bits_checked` is below the target, never started. The PRBS31 run worked because its reset pulse followed a high level.

## Fix

The reset starts high and each run pulses it low. The same mistake at power-up is avoided for the logic itself: its reset starts high and falls at time 0, so every flop is cleared before the model first reads dac and trim.

## Run

`vvp tb.vvp +case=prbs` in /work/runs/h4 (stand-in model, no corner), then the same case with the fix.
