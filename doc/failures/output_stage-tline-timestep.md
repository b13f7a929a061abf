# Output stage bench: time step too small after the reference step

## What was seen

The transient stopped with "Timestep too small" about 4.3 ns after the 20 mV step of vref_cm, at the same time with every tolerance setting tried. The time moved by three times any change of the line delay.

## Cause

The lossless T line of the channel stand-in kept breakpoints from the slow step and its reflections, and the default `rel` setting let them pile up.

## Fix

The line takes `rel=10`, as the team channel model does. The bench now uses `benches/channel.sp` and the pad_esd cell, which already carry that setting.

## Run

Scratch decks e4.sp to e8.sp in /work/runs/output_stage/scratch, run from /work/runs/output_stage/tt.
