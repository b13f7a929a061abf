# Logic bench: late common mode seen on the first sample

## What was seen

After the sequencer was changed to wait 128 cycles before every calibration decision, the cm_late case of `tb/run_logic.py` (typical model parameters, `+cm_late_ns=2000`, no corner) failed its check of at least two common-mode decisions. The sequencer reached ready with the expected code 15 on its first common-mode decision.

## Cause

The three confirming decisions at the upper code and the settling before the first common-mode pulse now take about 2150 ns after the last code change. The model's common mode had already reached its window 2000 ns after that change, so the case no longer tested a late common mode.

## Fix

The case runs with `+cm_late_ns=5000`. The sequencer then pulses cmp_clk 82 times in the common-mode check before cm_ok is accepted, and ready comes more than 5000 ns after the last code change.

## Run

`python3 tb/run_logic.py --only cm_late` in /work/runs/h4 (folders run2 and the pytest run that first failed).
