# mux_2to1: bench data arrived early, and the off current was read too soon

## What was seen

The data sources were placed 120 ps after the clock source edges, but data_delay_ps (ck/ckb crossing to the d_even crossing at the pins) read 69 ps. Separately, idd_off_ua read 40 uA at tt when en was dropped near the end of the transient.

## Cause

The bench clock inverter into 100 fF adds about 70 ps to the clock, while the data inverter adds about 20 ps. After en falls, vbias and the large tail node discharge and recharge over several nanoseconds, so the transient window still held that current.

## Fix

The data edges were moved to 171 ps after the clock source edges, which gives 120 ps at the pins at tt. The off current is now read from an operating point with en low after the transient, which gives about 1 nA at tt.

## Run

/work/runs/mux/try_tt and /work/runs/mux/tt.
