# Output stage: Gm2 NMOS tail in triode with its gate on the high leg

## What was seen

With the NMOS Gm2 gate only 0.12 V above the opposite leg, the Gm2 NMOS tail showed Vds - Vdsat = -0.040 V at tt and -0.029 V at ss_cold (tail drain at 0.194 V and 0.157 V).

## Cause

At ss_cold the nfet_01v8 threshold at L = 0.15 um is near 0.84 V. With the gate at 1.075 V the source of the on device cannot rise much above 0.2 V, and the tail unit needs 0.19 V (0.23 V at tt). Making the pair wide enough to lower its Vgs would push Gm2 x R_T well above 0.75.

## Fix

The NMOS Gm2 gate is now shifted up by about 0.25 V (22 uA through 11 kohm, bypassed by a MIM capacitor). The Gm2 NMOS tail now has +0.13 V of margin at ss_cold and tt.

## Run

Operating point deck `scratch/op.sp` in /work/runs/output_stage/tt and ss_cold, then `benches/blocks/output_stage.sp` (hr_tail_gm2_n).
