# Tap pre-driver: late p-side edges with both stages scaled alike

## What was seen

The first tap pre-driver scaled both stages by about a third of the main pre-driver (stage 1 at 4 units, stage 2 at 20 units, load resistors raised to keep the swings). In its block testbench at tt the tap's gate levels matched the main pre-driver's within 0.3 %, but tgate_np and tgate_pp crossed 32 ps after gate_np and gate_pp on the edge where they fall, while the other edges lined up within 5 ps. With stage 1 at 6 units the skew fell to 1 ps, but the PMOS gate edges were then 10 % slower than the main ones (217 ps against 197 ps).

## Cause

The stage-1 pair keeps the main size, so that tap_p loads the retimer exactly as mux_p loads the main mux. Its drain capacitance and the 3 fF of wire on s1p and s1n do not shrink with the stage-2 gates, so stage 1's rising output, which is set by its load resistor, was slower than the main one by the ratio of resistance to load. In stage 2 the 10 fF gate wire is a larger part of the tap switches' load than of the Gm1 switches', so 20/66 of the main current is too little.

## Fix

Stage 1 runs at half the main current with resistors of half the width and the same length, and stage 2 at 21 units with the level shift, sink and coupling capacitor scaled to 21/66. The tap's edges are then within 5 % of the main pre-driver's and its gate crossings within 8 ps of them at tt, ss, ss_cold, ff and the six crossed corners.

## Run

You can repeat it with the tap pre-driver block deck at tt (`make blocks BLOCK=tap_predriver CORNER=tt`) with the earlier sizes put back into the tap pre-driver.
