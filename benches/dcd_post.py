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
FILE = "dcd.txt"

# Measure ten UIs of the 1010 pattern from bit 12, once the far end has settled from the clock
# start, and ten UIs of the 0101 pattern from ten bits after the double bit that starts it. The
# line's echo of the double bit returns 6.6 UI later, and on sample 1 at tt the window ten bits on
# read 0.3 ps from the same pattern measured from a start of its own.
FIRST_BIT = 12
BIT_COUNT = 10
SETTLE_BITS = 10

# value of the even bits in each pattern
PATTERNS = {"1010": 1, "0101": 0}


def say(text):
    print(f"dcd_post: {text}", file=sys.stderr, flush=True)


def stream(count, switch):
    """Bits sent: 1010 up to bit switch, then 0101, so that bits switch - 1 and switch are both 0."""
    index = np.arange(count)
    even_bits = np.where(index < switch, PATTERNS["1010"], PATTERNS["0101"])
    return np.where(index % 2 == 0, even_bits, 1 - even_bits)


def window_mismatch(lane, first):
    """Even UI - odd UI (s) over BIT_COUNT bits from first, after checking one crossing at each boundary."""
    crossings = lane.crossings(first, BIT_COUNT)
    boundaries = np.rint((crossings - lane.start) / UI).astype(int)
    if len(crossings) < BIT_COUNT - 1 or len(set(boundaries)) != len(boundaries):
        raise measure.MeasureError(f"{len(crossings)} zero crossings at {len(set(boundaries))} boundaries from bit "
                                   f"{first}, not one at each of the {BIT_COUNT} boundaries")
    errors, _ = lane.compare(first, BIT_COUNT)
    if errors:
        raise measure.MeasureError(f"{errors} of bits {first} to {first + BIT_COUNT - 1} are not the pattern")

    # An even bit runs from an even boundary to the next, so its length less the odd bit's is
    # twice the odd boundaries' mean offset less the even ones'.
    offset = crossings - (lane.start + boundaries * UI)
    return 2 * (np.mean(offset[boundaries % 2 == 1]) - np.mean(offset[boundaries % 2 == 0]))


def find_switch(lane):
    """First bit after the 1010 window that repeats the bit before it, which must be a low even bit."""
    last = int((lane.time[-1] - lane.start) / UI - 0.5)
    bits = np.arange(FIRST_BIT + BIT_COUNT, last + 1)
    levels = lane.value_at(lane.start + (bits + 0.5) * UI) > 0
    previous = lane.value_at(lane.start + (bits - 0.5) * UI) > 0
    repeats = np.flatnonzero(levels == previous)
    if len(repeats) == 0:
        raise measure.MeasureError(f"no double bit after bit {FIRST_BIT + BIT_COUNT - 1}")
    switch = int(bits[repeats[0]])
    if switch % 2 or levels[repeats[0]]:
        raise measure.MeasureError(f"the double bit ends on bit {switch}, not on a low even bit")
    return switch


def mismatches(path):
    """Signed even UI - odd UI (s) of each pattern in the far-end file, and the bit that starts 0101."""
    table = measure.load_table(path, ["rx_p", "rx_n"])
    time, diff = measure.resample(table["time"], table["rx_p"] - table["rx_n"], STEP)
    count = int(time[-1] / UI) + 2

    # lock on the 1010 window and find the double bit
    lane = measure.Lane(time, diff, UI, stream(count, count))
    lane.lock(FIRST_BIT, BIT_COUNT, time[0], time[0] + 2 * UI)
    switch = find_switch(lane)

    # lock again on the whole stream, then read both windows
    lane = measure.Lane(time, diff, UI, stream(count, switch))
    lane.lock(FIRST_BIT, BIT_COUNT, time[0], time[0] + 2 * UI)
    second = switch + SETTLE_BITS
    if lane.start + (second + BIT_COUNT) * UI > time[-1]:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the 0101 window "
                                   f"(bits {second} to {second + BIT_COUNT - 1}) does")
    found = {"1010": window_mismatch(lane, FIRST_BIT), "0101": window_mismatch(lane, second)}
    return found, switch


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE
    say(f"reading the far end in {path}")
    try:
        found, switch = mismatches(path)
    except measure.MeasureError as error:
        say(f"FAILED: {error}")
        sys.exit(1)
    say(f"1010 from bit {FIRST_BIT}, double bit at bit {switch}, 0101 from bit {switch + SETTLE_BITS}")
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
