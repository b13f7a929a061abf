# Logic: bias wait passed on a stale bias_ok

## What was seen

Clearing enable and writing enable with start on the next cycle let the bias wait end at once. In the logic bench's enable_toggle case on the RTL before the fix, the wait ended 6 ns after en rose, on a bias_ok that had risen during the bring-up before (for example 122359.5 ns against a rise at 110128.7 ns). The model's bias_ok takes 70.8 ns after en. This happened with the writes one cycle apart in bias, track, confirm, common mode and ready.

## Cause

en fell on the edge after enable was cleared and rose again two edges later. The two-flop synchroniser still held the high bias_ok sampled before en fell, and the wait took it on its first cycle.

## Fix

In bias, en is raised only once the synchronised bias_ok reads low, and the wait takes bias_ok only while en is high. A low reading with en low means that every later high reading was sampled after en rose. After a cleared enable or a fault, en therefore rises up to three cycles after the start. A start in ready keeps en high and passes the wait on the running bias, as before. A bias_ok that never falls ends in the bias time-out.

The enable_toggle case checks every exit from the bias wait against the model's own bias_ok: it must have risen after en last rose. It clears enable and writes enable with start 1, 2 and 3 cycles later in each of the seven states, and each bring-up must reach ready with the expected code. `tests/test_logic.py` shows that it fails when en is raised without the low reading.

## Run

Before the fix: the run named in the note on the DAC override written during the search (/work/runs/logic/old_rtl.log). After it: `signoff sim signoff/lane.toml logic --out /work/runs/logic/logic_dee8bb9` on commit dee8bb9.
