# mux_2to1: enable switch starves the tail bias

## What was seen

In the first operating point at tt the node between the enable switch and the bias resistor sat at 1.62 V. The bias current was about 10 % below its design value, and the swing followed.

## Cause

The PMOS enable switch above the bias resistor was 1 um wide. Its on resistance of about 3 kohm took 0.18 V of the 1 V available across the resistor. Because this drop does not track the resistor corner, it also degrades the swing tracking.

## Fix

The switch was widened to 4 um. It now drops 50 mV at 61 uA.

## Run

/work/runs/mux/tt, operating point printed by the first bench run.
