# Clock buffer: output cross-couple spreads the duty across corners

## What was seen

With a cross-coupled inverter pair between ck and ckb, the ck duty figure moved negative at ss_cold while it stayed positive at ss. With a 2/4 um pair it read 3.2 ps at ss and -4.7 ps at ss_cold, a spread of 8.0 ps over the four corners. The same chain without the pair spread by only 1.3 ps.

## Cause

The pair fights the output drivers on every edge, and its trip point moves with temperature. The rising edge of ck is slowed by a different amount at -40 C and at 125 C, so the skew cancellation between the two chain stages no longer holds.

## Fix

The output pair was removed. A 2/6 um pair is placed at the middle nodes instead, where the capacitance is small. There it still halves a 20 ps skew between clk_p and clk_n (11.6 ps at ck at tt) and the duty spread over the corners stays at 5.0 ps.

## Run

You can compare the variants in /work/runs/clock_buffer/explore (xc_0.txt and mx_0.txt, written by sweep.py).
