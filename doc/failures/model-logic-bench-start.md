# Model: logic bench stopped at its start and at en low

## What was seen
The first run of the logic bench (`tb/run_logic.py`, typical parameters) stopped every case at time 0 with `bad stage shape (ramp 150 ps, Gm1 fraction 0.62507, pole 0 ps)`. Once that was fixed, the nocal, chatter, dac_end, cm_timeout and three flips cases stopped with `-1.94352 mA of swing with en low` at the moment the sequencer cleared en.

## Cause
The logic drives trim only after its reset, so trim was unknown when the parameters were read and τ_D stayed at 0, which the channel rejected when it built the stage's shape. The second stop was a race inside one time step: the check saw en fall before the pre-driver and the stage had followed it.

## Fix
An unknown code now reads as code 0 and an unknown trim as trim 0 until the logic drives them, and the DAC and the stage stop the run if either is still unknown while en is high. The swing check looks 1 ps after en or the current changes. All 14 cases then passed, with 200000 PRBS bits checked in 38 CPU s of simulation.

## Run
`/work/runs/h5/logic/tree`, `python3 tb/run_logic.py` with `model/typical/params.txt` (tt).
