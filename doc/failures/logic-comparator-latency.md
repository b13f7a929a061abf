# Logic: comparator latency limit

## What was seen

A comparator decision that reaches the logic more than 8 ns after the clk_word edge that raised cmp_clk is read as the previous pulse's result. In the logic bench's latency_beyond case, with cmp_clk 3.0 ns late at the slice and the model's decision delayed to 5.5 ns after it, calibration ended in "comparator unstable" after 14 decisions. No document stated how fast the comparator must be.

## Cause

The sequencer takes the reading as cmp_clk falls, four cycles after it rose, from the second flop of the synchroniser. The first flop therefore samples cmp_out on the second edge after the one that raised cmp_clk.

## Fix

The limit is stated under Bring-up and registers in the README: cmp_out and cm_ok must be valid within 4.5 ns of the rising edge of cmp_clk at the slice pins. It keeps 3.0 ns for cmp_clk's own output budget and 0.5 ns for the synchroniser's setup and wire out of the 8 ns. Every case of the logic bench measures the model comparator's delay (300 ps) and fails above the limit. The latency case trains with cmp_clk 3.0 ns late and the decision 4.4 ns after it and must reach ready with the expected code. `tests/test_logic.py` shows that it fails when the reading is taken a cycle earlier.

## Run

`signoff sim signoff/lane.toml logic --out /work/runs/logic/logic_dee8bb9` on commit dee8bb9.
