# Calibration bench: ngspice aborted after printing its figures

## What was seen

In one of 20 mismatch samples at tt (sample 4), ngspice printed every figure of the calibration bench and then stopped with `free(): invalid next size (fast)` and exit code -6, so signoff voided the run. The same deck and netlist, rerun three times outside signoff (twice under `stdbuf -oL` as signoff runs it), finished cleanly with the same figures.

## Cause

Not found. The deck then kept every node of about 45 operating points and transients, linearized each transient and destroyed all plots after reading them, and the fault came while ngspice freed its memory at the end.

## Fix

The deck now saves only the five vectors that its control block reads, and writes each transient on the tran step's grid (`.option interp`) so that no plot is linearized. The figures of sample 4 were unchanged, and the next 20 samples ran cleanly. Because the fault was never reproduced, this does not prove it gone. A voided sample shows as "exit code -6" in the bench's row, and rerunning the sample is the first check.

## Run

`signoff sim signoff/lane.toml calibration --corner tt --samples 20` before and after the change (the failing run's log was overwritten by the next run), and `/work/runs/h7/t/crash` (the failing sample's deck and netlist, and the reruns).
