#!/usr/bin/env python3
"""Logic bench around the slice model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in
       ("sync2.sv", "tx_regs.sv", "tx_sequencer.sv", "pattern_gen.sv", "gearbox.sv", "prbs_check.sv", "tx_logic.sv")]
TYPICAL = ROOT / "model" / "typical"
SS_COLD = ROOT / "tests" / "cases" / "logic" / "params_ss_cold.txt"

# Seeds of the model comparator's noise in each noisy-crossing case
NOISY_SEEDS = range(1, 21)

# Run two simulations at a time
WORKERS = 2

RESULT = re.compile(r"^RESULT (\S+)((?: \S+ -?\d+)+)\s*$")
FAULT_LINE = re.compile(r"FATAL|VVP ERROR|RUN LIMIT|Segmentation|^ERROR|error:", re.IGNORECASE)


class BenchError(Exception):
    pass


def progress(message):
    print(f"[logic] {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def model_sources(root):
    sources = sorted((root / "model").glob("*.sv"))
    if not any(path.name == "tx_model.sv" for path in sources):
        raise BenchError(f"no model/tx_model.sv under {root}")
    return sources


def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    progress(f"building {top}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


# Parameter files made for the cases
def edited_params(source, target, edit):
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2:
            replaced = edit(fields[0], float(fields[1]))
            if replaced is not None:
                line = f"{fields[0]} {replaced:g}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def margins(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        match = re.fullmatch(r"margin_mv_c(\d+)", fields[0]) if len(fields) == 2 else None
        if match:
            values[int(match.group(1))] = float(fields[1])
    if sorted(values) != list(range(32)):
        raise BenchError(f"{path} does not give margin_mv_c0 to _c31")
    return values


def negative_params(source, folder):
    """Every margin below zero, so the crossing lies beyond code 31"""
    top = max(margins(source).values())
    shift = top + 5.0
    return edited_params(source, folder / "params_beyond_31.txt",
                         lambda key, value: value - shift if key.startswith("margin_mv_c") else None)


def crossing_params(source, folder, reading_mv):
    """Every margin moved alike, so the lowest code reading 1 reads reading_mv"""
    values = margins(source)
    offset = 0.0
    for line in source.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if len(fields) == 2 and fields[0] == "cmp_offset_mv":
            offset = float(fields[1])
    above = [code for code in sorted(values) if values[code] + offset > 0.0]
    if not above or above[0] in (0, 31):
        raise BenchError(f"{source} puts no crossing inside the DAC")
    shift = reading_mv - (values[above[0]] + offset)
    name = f"params_reading_{reading_mv:g}mv.txt".replace(".", "v", 1)
    return edited_params(source, folder / name,
                         lambda key, value: value + shift if key.startswith("margin_mv_c") else None)


def slow_bias_params(source, folder):
    """bias_ok 1 ms after en, far beyond the 4096-cycle time-out"""
    return edited_params(source, folder / "params_no_bias.txt",
                         lambda key, value: 1.0e6 if key == "bias_ok_ns" else None)


def cases(folder, params, channel):
    """Each case is one simulation, because the model reads its plusargs at time 0"""
    common = [f"+params={params}", f"+channel={channel}"]
    beyond = negative_params(params, folder)
    no_bias = slow_bias_params(params, folder)
    listed = [
        ("bringup", "bringup", common),
        ("prbs", "prbs", common),
        ("nocal", "nocal", common + ["+no_reference=1"]),
        ("chatter", "chatter", common + ["+cmp_chatter=1"]),
        ("dac_end", "dac_end", [f"+params={beyond}", f"+channel={channel}"]),
        ("cm_late", "cm_late", common + ["+cm_late_ns=5000"]),
        ("override", "override", common),
        ("bias_timeout", "bias_timeout", [f"+params={no_bias}", f"+channel={channel}"]),
        ("cm_timeout", "cm_timeout", common + ["+cm_late_ns=100000"]),
        ("tap_ready", "tap_ready", common),
        ("tap_search", "tap_search", common),
        ("tap_fault", "tap_fault", common + ["+no_reference=1"]),
        ("override_states", "override_states", common),
        ("enable_toggle", "enable_toggle", common),
        ("bias_lost", "bias_lost", common),
        ("cm_lost", "cm_lost", common),
        ("latency", "latency", common),
        ("latency_beyond", "latency_beyond", common),
    ]
    for seed in range(1, 5):
        listed.append((f"flips_{seed}", "flips", common + ["+cmp_flip_pct=10", f"+seed={seed}"]))

    # The crossing within the comparator's noise of a code, at 0.2 and 0.5 mV and at ss_cold
    noisy = [("noisy_0v2", crossing_params(params, folder, 0.2)), ("noisy_0v5", crossing_params(params, folder, 0.5)),
             ("noisy_ss_cold", SS_COLD)]
    for label, path in noisy:
        for seed in NOISY_SEEDS:
            listed.append((f"{label}_{seed}", "noisy", [f"+params={path}", f"+channel={channel}", f"+seed={seed}"]))
    return listed


def simulate(folder, image, label, plusargs):
    """Runs one simulation and returns its exit code and output"""
    command = [tool("vvp"), "-n", str(image)] + plusargs
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + output)
    return result.returncode, output


def parse(label, code, output):
    """Returns the figures of one run, or raises if the run did not end cleanly"""
    if code != 0:
        raise BenchError(f"{label}: simulator exited with {code}")
    bad = [line for line in output.splitlines() if FAULT_LINE.search(line)]
    if bad:
        raise BenchError(f"{label}: {bad[0].strip()}")
    found = [RESULT.match(line) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{label}: {len(found)} result lines, expected one")
    words = found[0].group(2).split()
    figures = {words[index]: int(words[index + 1]) for index in range(0, len(words), 2)}
    if "failures" not in figures or "checks" not in figures:
        raise BenchError(f"{label}: result line lacks checks or failures")
    if figures["checks"] == 0:
        raise BenchError(f"{label}: no check ran")
    return figures


def echo(label, output):
    # Keep the simulators' lines from reading as figures.
    for line in output.splitlines():
        if line.startswith("RESULT") or not line.strip():
            continue
        progress(f"  {label} | " + line.replace("=", ":"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=TYPICAL / "params.txt", help="model parameter file")
    parser.add_argument("--channel", type=Path, default=TYPICAL / "channel_step.txt", help="channel step file")
    parser.add_argument("--only", nargs="*", help="run these cases alone (bringup, prbs, nocal, flips, reset, ...)")
    parser.add_argument("--trace", type=Path, help="write every decision of the one case run to this file")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"working in {folder}")
    for path in (arguments.params, arguments.channel):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    logic_image = build(folder, "tb_logic", [ROOT / "tb" / "tb_logic.sv"] + RTL + model_sources(ROOT))
    reset_image = build(folder, "tb_reset", [ROOT / "tb" / "tb_reset.sv"] + RTL)
    mission_image = build(folder, "tb_mission", [ROOT / "tb" / "tb_mission.sv"] + RTL)

    # List the runs
    runs = [(label, logic_image, [f"+case={name}"] + plusargs, name)
            for label, name, plusargs in cases(folder, arguments.params.resolve(), arguments.channel.resolve())]
    runs.append(("reset", reset_image, ["+seed=1"], "reset"))
    runs.append(("mission", mission_image, [], "mission"))
    if arguments.only:
        runs = [run for run in runs if run[0] in arguments.only or run[3] in arguments.only]
        if not runs:
            raise BenchError(f"no case named {' '.join(arguments.only)}")
    for run in runs:
        for plusarg in run[2]:
            if plusarg.startswith("+params=") and not Path(plusarg.split("=", 1)[1]).is_file():
                raise BenchError(f"{run[0]}: missing {plusarg.split('=', 1)[1]}")
    if arguments.trace:
        if len(runs) != 1 or runs[0][0] in ("reset", "mission"):
            raise BenchError("--trace needs exactly one case of tb_logic")
        runs[0][2].append(f"+trace={arguments.trace.resolve()}")

    # Run them two at a time
    totals = {"failures": 0, "nocal_timeouts": 0, "bits_checked": 0, "reset_unknown_outputs": 0, "noisy_misses": 0}
    errors = []
    cpu_before = os.times()

    def launch(run):
        label, image, plusargs, _ = run
        progress(f"running {label}")
        return simulate(folder, image, label, plusargs)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(run[0], pool.submit(launch, run)) for run in runs]
        for label, future in futures:
            try:
                code, output = future.result()
                echo(label, output)
                figures = parse(label, code, output)
            except BenchError as error:
                errors.append(str(error))
                progress(f"ERROR {error}")
                continue
            progress(f"{label}: {figures['checks']} checks, {figures['failures']} failed")
            for key in totals:
                totals[key] += figures.get(key, 0)

    cpu_after = os.times()
    cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system - cpu_before.children_system)
    progress(f"simulation CPU time {cpu:.1f} s")

    if errors:
        for error in errors:
            print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    # Print a figure only where the runs that make it took place
    ran = {run[3] for run in runs}
    printed = ["failures", "nocal_timeouts"]
    if "prbs" in ran:
        printed.append("bits_checked")
    if "reset" in ran:
        printed.append("reset_unknown_outputs")
    if "noisy" in ran:
        printed.append("noisy_misses")
    for key in printed:
        print(f"{key} = {totals[key]}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
