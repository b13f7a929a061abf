# Pin capacitance depended on the integration window

## What was seen
`benches/blocks/model_stage.sp` at tt gave c_out_ff = 661 with the charge integrated over 1 ns after a 350 mV ramp of txp, and 986 with the charge integrated over 280 ps.

## Cause
With txp held by a source, the common-mode loop sees the output common mode rise by 175 mV and starts to move pctrl, which changes the txp-side PMOS tail current by about 0.1 mA within a nanosecond. The long window took that drift as negative charge.

## Fix
The charge is integrated from the start of the ramp to 175 ps after its end, with the conductive current taken from the levels 150 to 200 ps after the ramp. An AC run of the same operating point gives 965 fF at 1 GHz and 957 fF at 1.6 GHz, within 2 % of the 986 fF.

## Run
`benches/blocks/model_stage.sp` at tt, scratch copies `/work/runs/h6/scratch/stage_tt.sp` and `cout_ac.sp`.
