# Output stage: lane VOD read on bits 20 to 30 after the tail was resized

## What was seen

After the tail was sized for 350 mV with data held, the lane read 304.6 mV at ss with 43 units and 310.4 mV at ss with 44 units, under the 320 mV limit. The held far-end VOD at the same codes was 329 and 336 mV. At tt the lane read 333.9 mV against 357.9 mV held.

## Cause

The lane bench of that copy took the VOD over bits 20 to 30 of a run, where the line's skin-effect tail has reached only about 92 % of the held level.

## Fix

None in the circuits. The tail stays sized on the held level, which is what the current lane bench reads (76 to 80 ns into held runs). The lane was not rerun with that bench.

## Run

`signoff sim signoff/lane.toml lane --corner ss` and `--corner tt` in a copy of the tree.
