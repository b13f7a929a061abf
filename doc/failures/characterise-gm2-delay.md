# Gm2 delay read twice too long

## What was seen
`benches/blocks/model_stage.sp` at tt first read tau_d_ps_t0 to t3 as 44, 67, 92 and 113 ps from the 63 % time of the differential port current after both outputs were stepped 10 mV apart. The Gm2 gate nodes (dlyp, gp2p, gn2p) reached 63 % after 21, 32, 46 and 58 ps in the same run.

## Cause
Stepping txp also charges its own delay network through R_D and the Gm1 tail node behind the conducting switch. Those currents flow at the same port, opposite to the Gm2 current, and decay over 100 to 300 ps, so the differential current reached 63 % late.

## Fix
Only txp is stepped, by 20 mV, and the delay is read from the txn port current. The txn-leg Gm2 gates follow txp, while txn itself stays still, so its own networks and the common-mode loop (which moves only the txp-side PMOS tail with data 1) carry no current. The figures are now 29, 42, 57 and 70 ps at tt. They stay above the gate-node figures because the gates' overlap capacitance feeds the opposite current into txn at first.

## Run
`benches/blocks/model_stage.sp` at tt, scratch copies `/work/runs/h6/scratch/check_tau_trims.sp` and `check_cross.sp`.
