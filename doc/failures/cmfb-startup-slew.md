# CMFB: slow start after en rises

## What was seen

With en rising at 1 ns the far-end common mode sat near 0 V for 20 ns, reached only 0.68 V at 150 ns and needed about 0.4 us to reach 0.9 V at tt. With en high from the start the operating point was correct, so the block benches had first missed it (a first start-up figure of 28 ns was the reference step, not the start).

## Cause

pctrl starts at vdd, so the controlled PMOS tail is off until pctrl falls below about 1.0 V. The error amplifier slewed pctrl with a 21 uA tail into 4.1 pF of C_C, about 5 V/us. pbias also fell slowly, because one tail unit (87.5 uA) discharged about 5 pF of PMOS tail gates.

## Fix

The amplifier tail was doubled to 42 uA and C_C cut to 2.1 pF with R_C raised to 9 kohm, and the PMOS reference now takes two tail units. The common mode now reaches 0.9 V within about 100 ns of en at tt.

## Run

`benches/blocks/output_stage.sp` (cm_settle_ns) and the scratch start-up deck `scratch/startup_long.sp` in /work/runs/output_stage/tt.
