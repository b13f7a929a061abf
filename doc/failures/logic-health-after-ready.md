# Logic: bias_ok and cm_ok lost after ready

## What was seen

In the logic bench's bias_lost and cm_lost cases on the RTL before the fix, bias_ok held low for 100 cycles after ready, or in track, confirm or common mode, changed nothing. cm_ok held low for 5096 cycles after ready left ready high with no fault, and STATUS kept no trace of either loss.

## Cause

The sequencer read bias_ok only in bias and cm_ok only in common mode. In ready it no longer pulsed cmp_clk, and the model's window comparators, like the transistor ones, sample cm_ok on that clock.

## Fix

In ready the sequencer pulses cmp_clk once a settling time from the accepted common-mode check on, and takes cm_ok on each pulse. A reading outside the window sets the sticky STATUS bit 14. A good reading restarts the 4096-cycle time-out, and the time-out raises fault 7 (common mode lost). bias_ok reading low in track, confirm, common mode or ready raises fault 6 (bias lost) at once and sets the sticky STATUS bit 13. Both faults drop ready and en. Bits 13 and 14 survive a start, so firmware that restarts the lane does not hide the loss. They are cleared by a write of CONTROL bit 6 or by reset.

The bias_lost case checks that the fault is read within 5 cycles of the drop (4 in the run) and that bit 13 survives a new bring-up until the clear. The cm_lost case holds cm_ok low for 1000 cycles, with ready held and bit 14 set, and then past the time-out, when fault 7 must come 3948 to 4106 cycles after the drop (4028 in the run). `tests/test_logic.py` shows that the cases fail with the bias loss ignored, with no cm fault and with the flags cleared by a start.

## Run

Before the fix: the run named in the note on the DAC override written during the search (/work/runs/logic/old_rtl.log). After it: `signoff sim signoff/lane.toml logic --out /work/runs/logic/logic_dee8bb9` on commit dee8bb9.
