# Model: eye height missed on the extracted output stage

## What was seen

With the output stage simulated from its extraction, the model's eye height at trim 0 missed the transistors' by 27.6 % at ff and 23.9 % at ss_cold, against 11.6 % at most on the schematic stage. The model lost about 40 mVppd at every corner while the transistors' eye at ff grew. The model bench at commit bd53d2e read 284.0, 271.1, 253.1 and 250.1 mVppd at tt, ss, ss_cold and ff, against lane eyes of 323, 257, 333 and 346 mVppd on commit 3168681.

## Cause

The pin capacitance was suspected first, because c_out_ff rose from 957 fF on the schematic to 1481 to 1544 fF. It is not the cause. The model's eye at ff moved by less than 2 mV between 957 and 1481 fF, because the 20 cm line, not the pin, sets the edge at the far end. An AC run at ff with both outputs held and one pin driven gave 1438 to 1478 fF at 1 GHz in each data state, within 3 % of the transient figure. Of the extraction's 250 fF of wiring on txp, 45 fF goes to ground, 163 fF to the tail nodes and 33 fF to txn.

The Gm2 timing is the cause. The model delivered Gm2's share through the small-signal pole τ_D/(1 − Gm2·R_T), which is 182 ps at ff (τ_D 41.7 ps, Gm2·R_T 0.77), 171 ps at ss_cold, 131 ps at tt and 119 ps at ss. That pole holds for the pair at balance only. The pair is driven by the full swing and is fully steered within about 170 mV, so in a transistor run its current stays put until the output has crossed and then switches about as fast as Gm1's. Over a PRBS7 run of the pre-driver, stage, CMFB, DAC, pads and channel, Gm2's current lagged Gm1's by 107, 115, 145 and 114 ps at ff, tt, ss and ss_cold (mean of each normalised current). The pole put Gm2 1.7 and 1.5 times too late at ff and ss_cold and 0.8 times at ss, which is the order of the eye errors. The larger τ_D of the drawn stage (42 to 54 ps against 29) is amplified by 1/(1 − Gm2·R_T) in the pole, so it cost the model far more eye than it cost the transistors.

## Fix

Gm2 now delivers its share along the same ramp as Gm1, gm2_lag_ps later. The lag of each trim is measured by a new block deck, `benches/blocks/model_gm2_lag.sp`, with the pre-driver and stage driving the pads and the channel from data held at 1, one edge each way. `benches/characterise.py` normalises each pair's delivered current to its own swing over an edge and takes the lag as the area between the two, averaged over both edges. gm2_rt and tau_d_ps are no longer model parameters, and the model bench still prints τ_D from `model_stage.sp`.

The deck runs each trim's transient after a reset, because a second transient in one run reads the channel's T lines past their delay tables. Without it the second trim read Gm1's current crossing zero before the edge.

## Figures

Model against transistors, eye height at trim 0 (mVppd and error). The transistor figures marked lane come from `make lane`; the others come from a scratch deck of the pre-driver, stage, CMFB, DAC, pads and channel on the lane's first 420 bits, which read the lane's eye within 1.6 % at every corner on commit bd53d2e.

| Project state | Model | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| 3168681, CI | pole | 286 against 323 lane, 11.6 % | 271 against 257 lane, 5.7 % | 253 against 333 lane, 23.9 % | 250 against 346 lane, 27.6 % |
| bd53d2e | lag | 314.1 against 326.7, 3.9 % | 270.9 against 260.9, 3.8 % | 314.8 against 337.2, 6.6 % | 324.8 against 345.8 lane, 6.1 % |
| 11c7404, coupled ladder channel | pole | 202.0 against 202.8, 0.4 % | 195.5 against 153.7, 27.2 % | 172.1 against 208.3, 17.4 % | 168.2 against 232.7, 27.7 % |
| 11c7404, coupled ladder channel | lag | 201.7 against 202.8, 0.6 % | 155.6 against 153.7, 1.2 % | 211.3 against 208.3, 1.4 % | 221.2 against 232.7, 4.9 % |
| e5d9132 | pole | 288.3 against 337.1, 14.5 % | 278.9 against 282.6, 1.3 % | 258.2 against 345.0, 25.1 % | 252.1 against 353.9, 28.8 % |
| e5d9132 | lag | 313.4 against 337.1, 7.0 % | 278.3 against 282.6, 1.5 % | 317.8 against 345.0, 7.9 % | 322.0 against 353.7 lane, 9.0 % |

The pole rows on later states are the previous model's sources run on the same parameter files, with gm2_rt from the model_driver deck on bd53d2e (the stage has not changed since) and τ_D from `model_stage.sp` on the same state. The fix was the first attempt. The model stays below the transistors at tt, ss_cold and ff mostly because the lag is taken after data held for long, where Gm2 is 17 to 29 ps slower than within a PRBS7 run. With the PRBS7 lags the model read within 3.1 % at those three corners on bd53d2e, and 8.4 % high at ss.

## Run

Model bench runs through `make model CORNER=...` in `/work/runs/model/wt`, copied to `/work/runs/model/base_*_run` (pole, bd53d2e), `a1_*_run` (lag, bd53d2e), `a1m_*_run` (11c7404) and `a1f_*_run` (e5d9132). Lanes at ff through `make lane CORNER=ff` on bd53d2e and on e5d9132, both with the lag, in `/work/runs/model/a1_lane_ff_run` and `final_lane_ff_run`; the scratch deck read 353.9 mVppd where the second lane read 353.7. Scratch decks and the pole reruns in `/work/runs/model/scratch` (stage_bench.py, model_eye.py, cap_ac.sp).
