# Pre-driver: Gm1 gate swing twice what steering needs

## What was seen

With the Gm1 gates swinging 1.0 V (NMOS gates 0.45 to 1.46 V, PMOS gates 0.24 to 1.23 V at tt), tp1 rose 283 mV and tn1 fell 317 mV through each edge, and the Gm1 switch current peaked at 1.48 times its settled value.

## Cause

At the crossing both gates sat 0.5 V from their on level, so each switch needed far more gate drive than with the whole tail on one side. The common-source nodes moved to supply it and then discharged through the switch that turned on, which made the current peak.

## Fix

Stage 2's loads went from 0.35 to 0.18 kohm and its common-mode resistor from 0.10 to 0.11 kohm, which gives the NMOS gates 0.89 to 1.44 V. The PMOS level shift became a wide NMOS diode (see predriver-pmos-shift.md), which puts the PMOS gates at 0.22 to 0.68 V. The bypass capacitor went from 4.0 to 1.25 pF, which took the current peak at tt from 1.29 to 1.25 times settled. At tt tp1 now moves 104 mV, tn1 129 mV and the current peak is 1.24 times settled. The slowest 10-90 % edge of the four gate nets went from 402 to 240 ps at tt and from 452 to 277 ps at ss. The current peak had been acting as an unplanned transition boost, so the far-end PRBS7 eye at tt fell from 396 to 346 mVppd with the new pre-driver alone, and to 327 mVppd with the new pre-driver and the 44-unit stage.

## Run

`benches/blocks/output_stage.sp` and `benches/blocks/predriver.sp` at tt and ss, before and after the change. The eye heights come from /work/runs/h1/eye/{base,newpre,new}-tt/deck.sp, the output stage testbench with 254 bits of PRBS7 in place of its pattern, and the lane at tt agrees with the last within 1 mV.
