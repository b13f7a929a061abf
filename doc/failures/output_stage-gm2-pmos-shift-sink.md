# Output stage: PMOS Gm2 gate swing lost in the shift sink

## What was seen

In the first cut the PMOS Gm2 gates were shifted down by about 0.6 V with a sink mirrored straight from vbn (nfet W = 4 um, L = 2 um). At tt the settled outputs were 1.030 V and 0.773 V, but the two PMOS Gm2 gates sat at 0.20 V and 0.35 V, a 0.145 V difference for 0.257 V at the outputs. The PMOS pair steered only 0.85 of its 1.18 mA and the DC VOD was 257 mV.

## Cause

Any NMOS gated from vbn runs at the overdrive of the tail unit, so its Vdsat is 0.2 to 0.25 V. The sink on the low gate went into triode, its current fell and the shift shrank on that side only, which compressed the swing.

## Fix

The sinks now run at an eighth of the unit density from their own diode (nsink), fed by a PMOS copy of pbias, and the down shift was cut to 0.45 V so the low gate stays near 0.3 V. The same current comes from a PMOS source above the NMOS Gm2 gate, so R_D carries no DC current. The DC VOD rose to 348 mV at tt.

## Run

Operating point deck `scratch/op.sp` in /work/runs/output_stage/tt (first print of gp2p and gp2n).
