# Logic: DAC override written during the search

## What was seen

With the override written while the sequencer searched, the DAC pins moved to the override code at once and the search ran on against a DAC that no longer followed it. In the logic bench's override_states case on the RTL before the fix, an override to code 29 written in bias, track or confirm ended in a calibration time-out after 64 to 69 decisions with code 0 found and dac at 29. Written in common mode, it reached ready with code 14 found and dac at 29, so STATUS and the pins disagreed.

## Cause

dac was loaded from the DAC register's override bit and code on every edge, while the sequencer read the override only at the end of the bias wait. Nothing held a write back during the search, and STATUS showed the code found rather than the code on the pins.

## Fix

The DAC register keeps what you write, and `rtl/tx_regs.sv` applies it by the rule of the TAP field. A write in idle, ready or fault reaches the sequencer, and so dac[4:0], at once. A write during bias, track, confirm or common mode waits for the edge that takes the next start. A bring-up that starts with the override also loads its code into the search register, so clearing the override in ready leaves the pins where they are. STATUS bits [28:24] read the value that dac[4:0] takes on the same edge, and the logic bench compares them with the pins on every cycle that reads STATUS. `tests/test_logic.py` shows that override_states fails when the write is applied during the search and when STATUS reads the code found in place of the pins.

## Run

Before the fix: the RTL of commit e967a8a with the bench of commit dee8bb9, STATUS comparison turned off because that RTL has no such field, `python3 tb/run_logic.py --only override_states enable_toggle bias_lost cm_lost latency latency_beyond` (log /work/runs/logic/old_rtl.log). After it: `signoff sim signoff/lane.toml logic --out /work/runs/logic/logic_dee8bb9` on commit dee8bb9.
