# Clock buffer: slow edges with the first sizing

## What was seen

The first clock buffer used 2/4 um input inverters, 6/12 um output inverters and small cross-coupled pairs on both the middle and the output nodes. At tt it gave a 107 ps rise and a 73 ps fall on ck (20-80 %) with 150 fF of load, a 148 ps delay from clk_p and a ck duty figure of -9.4 ps.

## Cause

The output PMOS was too narrow for 150 fF, and the 2/4 um input stage gave slow edges on the middle nodes. A P/N ratio of 2 left every rise slower than the matching fall, so the high time of ck was short.

## Fix

The chain was widened to 6/19 um at the input and 11/31 um at the output. Note that the input gates are charged by the clock source and not from vdd, so a wide input stage costs no supply current. The tt rise is now 43 ps and the duty figure 2.6 ps.

## Run

You can see it in the first tt run in /work/runs/clock_buffer/explore (the `wn1=2` variant of sweep.py).
