# Logic: the datasheet's port check fails on the tap output

## What was seen

After `tap[1:0]` was added to tx_logic, `python3 -m pytest tests/test_datasheet.py` fails in `test_ports_match_the_sources`. The ports read from `rtl/tx_logic.sv` hold `('output', 2, 'tap')` at index 15, where the generator's table has `en`.

## Cause

The test compares the port list of tx_logic, in order, with `LOGIC_PORTS` in the datasheet generator. That table was not part of the tap change on the logic, which covered the generator's register table alone.

## Fix

Add this row to `LOGIC_PORTS` in `doc/make_datasheet.py`, right after the `trim` row, when the slice's tap pins are wired:

```python
("tap", "output", 2, "post-cursor weight to tx_slice (tap1, tap0), the weight applied from TRIM [5:4]"),
```

The slice's own table (`SLICE_PORTS`) needs `tap1` and `tap0` at the same time, because the same test compares it with `circuits/tx_slice.sp`.

## Run

`python3 -m pytest -q tests/test_datasheet.py tests/test_flow.py tests/test_rtl.py` on the working tree that became commit b206d22: 1 failed, 54 passed.
