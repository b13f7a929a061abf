# Model: channel step run gave no DC level

## What was seen
The first run of `model/channel.py` stopped with `ngspice printed no dc_level`, although ngspice had written both transient files.

## Cause
The deck printed the level with `print dc_level = v(dc_rx_p)-v(dc_rx_n)`, which ngspice reads as a vector named `dc_level` and answers only with a warning that no such vector exists.

## Fix
The level is now computed with `let` and printed with `echo`. The script also fails on ngspice's `is not available` warning, so a misnamed vector can't pass silently. The run then read 98.04 mV for 1 mA, with the response at 0.9972 of it at 200 ns.

## Run
`/work/runs/h5/ch/channel_step.sp` (c_out 350 fF, tt passives, as the channel netlist has no corner).
