#!/usr/bin/env python3
"""Model eye against the tap weight"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "lane.sim.model" / "spec" / "model"
CORNERS = ("tt", "ss", "ss_cold", "ff")
WEIGHTS = range(4)
TRIMS = range(4)

# eye rows of the specification, drawn for reference
HEIGHT_LIMIT_MV = 200.0
WIDTH_LIMIT_UI = 0.65


class ScanError(Exception):
    """A run that can't give the scan."""


def say(text):
    print(f"margin_scan: {text}", flush=True)


def read_scan(log):
    """Eye height (mV) and width (UI) for every weight and trim, and the sign-off weight, from a model bench log."""
    log = Path(log)
    if not log.is_file():
        raise ScanError(f"no model bench log {log}")
    text = log.read_text(errors="replace")

    def figure(name):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ScanError(f"{log} holds {len(found)} lines of {name}, not one")
        try:
            return float(found[0])
        except ValueError:
            raise ScanError(f"{log}: {name} = {found[0]} is not a number") from None

    scan = {(weight, trim): (figure(f"model_eye_height_mv_w{weight}_t{trim}"),
                             figure(f"model_eye_width_ui_w{weight}_t{trim}"))
            for weight in WEIGHTS for trim in TRIMS}
    weight = figure("tap_weight")
    if weight not in WEIGHTS:
        raise ScanError(f"{log}: tap_weight {weight:g} is not a weight")
    return scan, int(weight)


def plot(scans, path, weight):
    """Eye height and width against the weight, one line per trim, a column for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(scans), figsize=(2.4 * len(scans) + 0.6, 4.2), dpi=80,
                                sharex=True, sharey="row", squeeze=False)
    for column, (corner, scan) in enumerate(scans.items()):
        for row, (limit, label) in enumerate(((HEIGHT_LIMIT_MV, "eye height (mVppd)"),
                                              (WIDTH_LIMIT_UI, "eye width (UI)"))):
            ax = axes[row][column]
            for trim in TRIMS:
                ax.plot(list(WEIGHTS), [scan[(scan_weight, trim)][row] for scan_weight in WEIGHTS], "o-",
                        markersize=3, label=f"trim {trim}")
            ax.axhline(limit, color="gray", linewidth=0.6, linestyle="--")
            ax.axvline(weight, color="tab:red", linewidth=0.6)
            ax.grid(alpha=0.3)
            if column == 0:
                ax.set_ylabel(label, fontsize=8)
            if row == 0:
                ax.set_title(f"model, {corner}", fontsize=9)
            else:
                ax.set_xlabel("TAP weight", fontsize=8)
            ax.set_xticks(list(WEIGHTS))
            ax.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the model bench's eye against the tap weight at several corners.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the model bench's corner runs")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--png", type=Path, required=True)
    args = parser.parse_args()
    try:
        scans, weights = {}, set()
        for corner in args.corners:
            say(f"reading {args.runs / corner / 'command.log'}")
            scans[corner], weight = read_scan(args.runs / corner / "command.log")
            weights.add(weight)
        if len(weights) != 1:
            raise ScanError(f"the corner runs were made at different sign-off weights {sorted(weights)}")
        plot(scans, args.png, weights.pop())
    except ScanError as error:
        print(f"margin_scan: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
