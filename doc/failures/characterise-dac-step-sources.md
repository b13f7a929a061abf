# Tail DAC margins equal at every code

## What was seen
The first run of `benches/blocks/model_tail_dac.sp` at tt printed margin_mv = -151.89 for all 32 codes and then rep_settle_ns = failed.

## Cause
The code bits were PWL sources whose values the control block changed with `alter @vdacN[pwl]`. An operating point takes a PWL source's DC value, which the alter does not touch, so every code was simulated as code 0 and the code step of the transient never happened.

## Fix
Each control is now a DC source, changed by `alter vdacN dc` for the operating points, in series with a PWL step source for the transients. The margins then rise from -151.9 mV at code 0 to +170.8 mV at code 31, crossing zero between codes 14 and 15 as in `model_driver.sp`.

## Run
`benches/blocks/model_tail_dac.sp` at tt, scratch copy `/work/runs/h6/scratch/dac_tt.sp`.
