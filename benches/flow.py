#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
VARIANT = Path("sky130hd") / "tx_logic" / "base"
CORNERS = ("slow", "fast")

STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.MULTILINE)
SECTION = re.compile(r"^corner (\S+) (setup|hold)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")


class BenchError(Exception):
    pass


def progress(message):
    # Keep progress from reading as a figure.
    print(f"[flow] {message.replace('=', ':')}", flush=True)


def read(path, started=None):
    """Returns a report's text, refusing one that is missing or older than this run"""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    if started is not None and path.stat().st_mtime < started:
        raise BenchError(f"{path} is older than this run")
    return path.read_text(errors="replace")


# Parsers of the flow's own reports
def route_violations(log_text, drc_text):
    """Violations left by the last detailed route, checked against its DRC report"""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise BenchError("the route log gives no violation count")
    last = int(counts[-1])
    listed = len(ROUTE_ENTRY.findall(drc_text))
    if listed != last:
        raise BenchError(f"the route log counts {last} violations and the DRC report lists {listed}")
    return last


def antenna_violations(log_text):
    """Nets that break the antenna rule at the last check"""
    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if not nets or not pins:
        raise BenchError("the route log gives no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise BenchError(f"the last antenna check gives {nets[-1]} nets and {pins[-1]} pins")
    return int(nets[-1])


def derate_pct(sdc_text):
    """The smallest derate in percent, over early and late, cells and nets, clock and data paths"""
    factors = {}
    for match in DERATE.finditer(sdc_text):
        words = match.group(1).replace("\\", " ").split()
        if "-cell_check" in words:
            continue
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        kinds = [word[1:-6] for word in words if word in ("-cell_delay", "-net_delay")] or ["cell", "net"]
        paths = [word[1:] for word in words if word in ("-clock", "-data")] or ["clock", "data"]
        numbers = [word for word in words if re.fullmatch(r"\d+(?:\.\d+)?", word)]
        if len(sides) != 1 or len(numbers) != 1 or any(word.startswith("[") for word in words):
            raise BenchError(f"can't read set_timing_derate{match.group(1)}")
        side, factor = sides[0], float(numbers[0])
        margin = factor - 1 if side == "late" else 1 - factor
        for kind in kinds:
            for path in paths:
                factors[(kind, side, path)] = margin
    needed = [(kind, side, path) for kind in ("cell", "net") for side in ("early", "late") for path in ("clock", "data")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise BenchError(f"the SDC sets no derate for {', '.join(missing)}")
    return min(factors[key] for key in needed) * 100


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's report, over every path group"""
    worst = {}
    section = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            if heading.group(1) != corner:
                raise BenchError(f"a {heading.group(1)} section in the {corner} report")
            section = heading.group(2)
            worst.setdefault(section, [])
            continue
        named = PATH_CORNER.match(line)
        if named and named.group(1) != corner:
            raise BenchError(f"a path at {named.group(1)} in the {corner} report")
        found = SLACK.match(line)
        if found:
            if section is None:
                raise BenchError(f"a slack before any section in the {corner} report")
            slack = float(found.group(1))
            if (slack < 0) != (found.group(2) == "VIOLATED"):
                raise BenchError(f"slack {slack} marked {found.group(2)} in the {corner} report")
            worst[section].append(slack)
        elif "slack" in line.lower():
            raise BenchError(f"can't read '{line.strip()}' in the {corner} report")
    for section in ("setup", "hold"):
        if not worst.get(section):
            raise BenchError(f"no {section} path in the {corner} report")
    return min(worst["setup"]), min(worst["hold"])


# Flow run
def run_flow(log_path):
    progress(f"running {SCRIPT.relative_to(ROOT)}, log in {log_path}")
    before = os.times()
    started = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                progress(f"stage {stage.group(2)} ({time.time() - started:.0f} s)")
        code = process.wait()
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    progress(f"flow wall time {time.time() - started:.0f} s, CPU time {cpu:.0f} s")
    if code != 0:
        raise BenchError(f"the flow exited with {code}; see {log_path}")
    return started


def collect(work, started=None):
    """Reads the seven figures from a finished flow's reports under work"""
    logs = work / "logs" / VARIANT
    reports = work / "reports" / VARIANT
    results = work / "results" / VARIANT
    read(results / "6_final.odb", started)
    read(reports / "drt_antennas.log", started)

    route_log = read(logs / "5_2_route.log", started)
    figures = {
        "route_violations": route_violations(route_log, read(reports / "5_route_drc.rpt", started)),
        "antenna_violations": antenna_violations(route_log),
        "derate_pct": derate_pct(read(results / "6_final.sdc", started)),
    }
    for corner in CORNERS:
        setup, hold = corner_slacks(read(reports / f"6_final_{corner}.rpt", started), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def printed(figures):
    """The figures' lines, in the bench's order"""
    lines = [f"route_violations = {figures['route_violations']}",
             f"antenna_violations = {figures['antenna_violations']}",
             f"derate_pct = {figures['derate_pct']:.3f}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.3f}")
        lines.append(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.3f}")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    folder.mkdir(parents=True, exist_ok=True)
    started = run_flow(folder / "flow.log")

    progress("reading the flow's reports")
    figures = collect(WORK, started)
    for corner in CORNERS:
        progress(f"{corner}: worst setup {figures[f'setup_slack_{corner}_ns']:.3f} ns, "
                 f"worst hold {figures[f'hold_slack_{corner}_ns']:.3f} ns")
    for line in printed(figures):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        sys.exit(1)
