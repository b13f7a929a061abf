# CMFB: window edges of the resistor-ratio flag

## What was seen

The first version of the ratio window put cm_ok's edges at −6.3 and +87.8 mV from vref_cm at tt instead of about ±45 mV.

With that fixed, the 20 mismatch samples at ff spread the lower edge from −51.0 to −42.4 mV and the upper one from +39.7 to +48.1 mV, or 2.5 mV and 2.2 mV rms. Every edge was inside ±60 mV, but the worst one had only 9 mV to spare.

## Cause

Each leg of the window's sense divider was two 20 kohm units, so the divider had a 20 kohm source and not 10 kohm. Into ten units to vss it gave 10/11 of the common mode instead of 20/21, which moved both edges up by about 45 mV.

The spread came from the comparators' input pairs and mirrors, which had 16 um2 a device.

## Fix

Each leg is one unit. The comparators now have 64 um2 input devices (w=8 l=2 m=4) and mirrors of w=8 l=4 m=2, with the second-stage PMOS scaled to the mirror's W/L on a small gate. Over 20 samples at ff the lower edge then lay between −49.1 and −43.5 mV and the upper one between +38.4 and +46.5 mV (1.8 and 2.0 mV rms), and the corners put the edges within 0.7 mV of −46.6 and +42.5 mV.

## Run

`benches/blocks/cmfb_window.sp` at tt for the divider. For the spread, the same testbench ran at ff over seeds 1 to 20, with the corner header changed to `.param MC_MM_SWITCH=1` and `.option seed=N`, before and after the change.
