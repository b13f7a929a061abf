#!/usr/bin/env python3
"""Far-end eye plot of a lane run"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

UI = 400e-12


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_eye.py RUN_FOLDER CORNER OUT.png")
    folder, corner, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    print(f"plot_eye: reading {folder}")
    start, first, count, code, trim = (float(word) for word in (folder / "lock.txt").read_text().split())
    first, count = int(first), int(count)
    weights = re.findall(r"^tap_weight = (\d)$", (folder / "command.log").read_text(), re.M)
    if len(weights) != 1:
        sys.exit(f"plot_eye: expected one tap_weight in {folder / 'command.log'}, found {len(weights)}")
    table = measure.load_table(folder / "far.txt", ["rx_p", "rx_n", "clk_word"])
    time, diff = measure.resample(table["time"], table["rx_p"] - table["rx_n"], 2e-12)

    # fold two UIs of the checked PRBS7 stretch, centred on the eye
    begin, end = start + first * UI, start + (first + count) * UI
    mask = (time >= begin) & (time < end)
    phase = ((time[mask] - start + 0.5 * UI) % (2 * UI)) - 0.5 * UI
    order = np.argsort(time[mask])
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    axes.plot(phase[order] * 1e12, diff[mask][order] * 1e3, ",", color="tab:blue", alpha=0.6)
    axes.set_xlim(-0.5 * UI * 1e12, 1.5 * UI * 1e12)
    axes.set_xlabel("time in the UI (ps)")
    axes.set_ylabel("rx_p - rx_n (mV)")
    axes.set_title(f"Far-end eye, {corner}, extracted stage and CMFB, PRBS7 {count} bits, code {int(code)}, trim {int(trim)}, TAP {weights[0]}", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_eye: wrote {out}")


if __name__ == "__main__":
    main()
