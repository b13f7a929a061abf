#!/usr/bin/env python3
"""Even and odd UI mismatch from the dcd bench's far end"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

UI = 400e-12
STEP = 1e-12

# Measure ten UIs from about 4.9 ns, once the far end has settled from the clock start.
# On samples 1 and 3, 24 ns runs read within 0.4 ps of this window's figure in every later
# window that starts on an even bit, and a window from 4.1 ns read 0.25 ps low on sample 3.
FIRST_BIT = 12
BIT_COUNT = 10

# file of each pattern, and the value of its even bits
PATTERNS = {"1010": 1, "0101": 0}


def say(text):
    print(f"dcd_post: {text}", file=sys.stderr, flush=True)


def pattern_mismatch(path, even_bit):
    """Even UI - odd UI (s) of a static pattern whose even bits are all even_bit, with its sign."""
    table = measure.load_table(path, ["rx_p", "rx_n"])
    time, diff = measure.resample(table["time"], table["rx_p"] - table["rx_n"], STEP)
    count = int(time[-1] / UI) + 2
    sent = np.where(np.arange(count) % 2 == 0, even_bit, 1 - even_bit)
    lane = measure.Lane(time, diff, UI, sent)
    lane.lock(FIRST_BIT, BIT_COUNT, time[0], time[0] + 2 * UI)

    # check that every boundary crosses zero exactly once
    crossings = lane.crossings(FIRST_BIT, BIT_COUNT)
    boundaries = np.rint((crossings - lane.start) / UI).astype(int)
    if len(crossings) < BIT_COUNT - 1 or len(set(boundaries)) != len(boundaries):
        raise measure.MeasureError(f"{path}: {len(crossings)} zero crossings at {len(set(boundaries))} boundaries, "
                                   f"not one at each of the {BIT_COUNT} bits")

    # sign the figure that measure gives, from the same boundaries
    offset = crossings - (lane.start + boundaries * UI)
    later = np.mean(offset[boundaries % 2 == 1]) - np.mean(offset[boundaries % 2 == 0])
    return np.copysign(lane.ui_mismatch(FIRST_BIT, BIT_COUNT), later)


def mismatches(folder):
    """Signed mismatch (s) of each pattern, read from the files that the deck wrote in folder."""
    return {name: pattern_mismatch(Path(folder) / f"dcd_{name}.txt", even_bit) for name, even_bit in PATTERNS.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    say(f"reading the far end of each pattern in {folder}")
    try:
        found = mismatches(folder)
    except measure.MeasureError as error:
        say(f"FAILED: {error}")
        sys.exit(1)
    for name, value in found.items():
        print(f"ui_mismatch_{name}_ps = {abs(value) * 1e12:.3f}")

    # Split the two into the part that follows the registers (clock and mux) and the part
    # that follows the level (the high bits longer than the low ones). The even bits are
    # high in one pattern and low in the other, so the mean of the two signed figures
    # keeps the even/odd part alone, and that is the mismatch.
    even_odd = (found["1010"] + found["0101"]) / 2
    print(f"ui_mismatch_ps = {abs(even_odd) * 1e12:.3f}")
    print(f"ui_even_odd_ps = {even_odd * 1e12:.3f}")
    print(f"ui_high_low_ps = {(found['1010'] - found['0101']) / 2 * 1e12:.3f}")

if __name__ == "__main__":
    main()
