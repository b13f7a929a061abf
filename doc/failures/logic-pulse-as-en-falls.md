# Logic: cmp_clk rising on the edge that drops en

## What was seen

With the confirmation taking its majority over one more cycle, the logic bench's cm_timeout case failed one check, "cmp_clk pulsed with en low" at 22053.9 ns. The common-mode time-out fell on the cycle in which a watch pulse was due, so cmp_clk rose on the same edge as en fell (`tb/run_logic.py` on the sequencer between commits b467e11 and 94cea45).

## Cause

A pulse started whenever the state took decisions, the settling count had run out and no decision was pending. Nothing stopped it on a cycle whose next state drops en: the common-mode time-out in the check or in ready, a lost bias_ok after the bias wait, or a cleared enable. Which of them meets a pulse depends only on where the event falls in the pulse period, so the earlier sequencer could do the same, and no case had hit it.

## Fix

No pulse starts on a cycle with enable cleared, bias_ok low, or the common-mode timer at its last count (`en_falls` in `rtl/tx_sequencer.sv`). These come from registers and the synchroniser, so the next-state logic stays off the pulse path. A pulse that was due starts a settling time later. `tests/test_logic.py` drops bias_ok at each of 150 cycles into ready on a stand-in comparator and counts the pulses that rise as en falls. It finds none, and finds some on a copy without the rule.
