#!/usr/bin/env python3
"""Channel step response for the model"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "benches" / "channel.sp"

STEP_MA = 1.0
RISE = 1e-12

# The first part is written at the fine step and carries every reflection.
FINE_STOP = 16e-9
FINE_STEP = 2e-12
COARSE_STEP = 100e-12

# The skin tail creeps for hundreds of ns, so the stop time doubles until it settles.
FIRST_STOP = 200e-9
STOP_TRIES = 4
SETTLED = 0.01


class ChannelError(Exception):
    """ngspice failed or its output can't give the step response."""


def say(text):
    print(f"channel: {text}", flush=True)


def read_c_out_ff(params):
    """c_out_ff from a model parameter file."""
    for line in Path(params).read_text().split("\n"):
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] == "c_out_ff":
            return float(words[1])
    raise ChannelError(f"{params} has no c_out_ff")


def deck(netlist, c_out_ff, stop):
    return f"""* channel step response for the model
.include {netlist}

* 1 mA differential step into the pads, each loaded by the stage and pad
istep pad_n pad_p pwl(0 0 {RISE:.3e} {STEP_MA * 1e-3:.6e})
cout_p pad_p 0 {c_out_ff * 1e-15:.6e}
cout_n pad_n 0 {c_out_ff * 1e-15:.6e}
xch pad_p pad_n rx_p rx_n channel

* the same channel at DC
idc dc_n dc_p dc {STEP_MA * 1e-3:.6e}
xdc dc_p dc_n dc_rx_p dc_rx_n channel

.control
set num_threads=1
op
let dc_level = v(dc_rx_p)-v(dc_rx_n)
echo "dc_level = $&dc_level"
tran {FINE_STEP:.3e} {FINE_STOP:.4e} 0 {FINE_STEP:.3e}
linearize v(rx_p) v(rx_n)
wrdata fine.txt v(rx_p)-v(rx_n)
* A second tran reads the T lines' delay tables out of bounds and starts from the coupled inductors'
* state at the end of the first, so the circuit is reset first.
reset
tran {COARSE_STEP:.3e} {stop:.4e} 0 {COARSE_STEP / 5:.3e}
linearize v(rx_p) v(rx_n)
wrdata coarse.txt v(rx_p)-v(rx_n)
quit
.endc
.end
"""


def check_log(text):
    problems = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)|[Ee]rror:|Timestep too small|simulation\(s\) aborted|singular matrix|failed|not available", line)]
    if problems:
        raise ChannelError("ngspice: " + "; ".join(problems[:3]))
    found = re.search(r"^dc_level\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ChannelError("ngspice printed no dc_level")
    return float(found[1])


def read_wave(path, stop):
    if not path.exists():
        raise ChannelError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path.name} is empty or holds non-finite values")
    if table[-1, 0] < stop * 0.999:
        raise ChannelError(f"{path.name} stops at {table[-1, 0]:.3e} s, not {stop:.3e} s")
    return table[:, 0], table[:, 1]


def run_once(folder, netlist, c_out_ff, stop):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("fine.txt", "coarse.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "channel_step.sp").write_text(deck(netlist, c_out_ff, stop))
    try:
        done = subprocess.run(["ngspice", "-b", "channel_step.sp"], cwd=folder,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise ChannelError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "channel_step.log").write_text(text)
    if done.returncode != 0:
        raise ChannelError(f"ngspice exited with {done.returncode}; see {folder / 'channel_step.log'}")
    dc_level = check_log(text)
    fine = read_wave(folder / "fine.txt", FINE_STOP)
    coarse = read_wave(folder / "coarse.txt", stop)
    return dc_level, fine, coarse


def step_response(c_out_ff, netlist=NETLIST, folder=None):
    """Far-end differential volts for a 1 mA step into the pads, and the DC level.

    The fine part is kept up to FINE_STOP and the coarse run after it. The stop time
    doubles until the last tenth of the response stays within 1 % of the DC level.
    """
    if not Path(netlist).exists():
        raise ChannelError(f"no channel netlist {netlist}")
    if not c_out_ff > 0:
        raise ChannelError(f"c_out_ff must be positive, not {c_out_ff}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        stop = FIRST_STOP
        for _ in range(STOP_TRIES):
            say(f"ngspice step response to {stop * 1e9:.0f} ns, c_out {c_out_ff:g} fF")
            dc_level, (fine_time, fine), (coarse_time, coarse) = run_once(folder, netlist, c_out_ff, stop)
            tail = coarse[coarse_time > 0.9 * stop]
            if dc_level != 0 and np.max(np.abs(tail / dc_level - 1)) < SETTLED:
                break
            stop *= 2
        else:
            raise ChannelError(f"the step response is not within {SETTLED:.0%} of {dc_level:.4g} V by {stop / 2:.3e} s")

    # fine head, then the coarse run beyond it
    keep = coarse_time > FINE_STOP
    time = np.concatenate([fine_time, coarse_time[keep]])
    volts = np.concatenate([fine, coarse[keep]])
    return time, volts, dc_level


def write_step(path, c_out_ff, netlist=NETLIST, folder=None):
    time, volts, dc_level = step_response(c_out_ff, netlist, folder)
    lines = [
        f"# generated by model/channel.py from {Path(netlist).name}: far-end volts for a 1 mA"
        f" differential step into the pads, c_out {c_out_ff:g} fF per pad",
        f"# dc level {dc_level:.6e} V, last value {volts[-1]:.6e} V at {time[-1]:.4e} s",
    ]
    lines += [f"{t:.5e} {v:.6e}" for t, v in zip(time, volts)]
    Path(path).write_text("\n".join(lines) + "\n")
    say(f"wrote {path}: {len(time)} points to {time[-1] * 1e9:.0f} ns, dc {dc_level * 1e3:.3f} mV,"
        f" last {volts[-1] / dc_level:.4f} of dc")
    return time, volts, dc_level


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameter file that gives c_out_ff")
    parser.add_argument("--c-out-ff", type=float, help="capacitance at each pad (fF), instead of --params")
    parser.add_argument("--netlist", default=str(NETLIST), help="channel netlist with subcircuit channel")
    parser.add_argument("--out", required=True, help="step response file to write")
    parser.add_argument("--folder", help="keep ngspice's deck, log and output here")
    args = parser.parse_args()
    try:
        if args.c_out_ff is not None:
            c_out_ff = args.c_out_ff
        elif args.params:
            c_out_ff = read_c_out_ff(args.params)
        else:
            raise ChannelError("give --params or --c-out-ff")
        write_step(args.out, c_out_ff, args.netlist, args.folder)
    except (ChannelError, OSError) as error:
        print(f"channel: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
