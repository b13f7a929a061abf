# Tap retimer deck: a latch search that finds no edge reads as an ngspice error

## What was seen

The first retimer testbench looked for the last change of each latch node before every closing ck edge with `meas ... cross=last`. At tt the bit, skew and margin figures were printed, but ngspice wrote 62 lines of the form "Error: measure t_last when(WHEN) : out of interval" to stderr. The block runner reads stderr as well as stdout, so the deck would have failed at every corner.

## Cause

A latch node does not change before every edge, because the data repeat. A `meas when` that finds no crossing is reported as an error, and its result line goes to stderr where it can't be sent to /dev/null.

## Fix

Each search now first takes the minimum and maximum of the node over the window, and the `when` search runs only where the node crosses mid-supply. The deck still prints a margin as failed when a latch has no measured edge at all.
