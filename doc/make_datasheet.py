#!/usr/bin/env python3
"""Datasheet from the last whole sign-off run"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "doc/make_datasheet.py"
FORMAT = 1
CONFIGURATIONS = ("lane", "driver", "crossed")
BIT_RATE = 2.5e9
COUNT_UNITS = ("bits", "checks", "runs", "outputs", "violations")

# blocks of tx_slice whose energy per bit the lane bench prints from its supply meters
BLOCK_ENERGIES = [
    ("clock_buffer", "Clock buffer"),
    ("serialiser", "Serialiser and load counter"),
    ("mux", "2:1 mux"),
    ("predriver", "Pre-driver"),
    ("output_stage", "Output stage"),
    ("cmfb", "CMFB"),
    ("tap_retimer", "Tap retimer"),
    ("tap_predriver", "Tap pre-driver"),
    ("tap_stage", "Tap stage"),
    ("tail_dac", "Tail DAC and replica"),
    ("comparator", "Comparator"),
    ("pads", "Pads"),
]
TOTAL_ENERGY = "energy_pj_per_bit"

# benches that simulate no transistor, and where their figures come from
NO_CELL_ORIGINS = {"logic": "model", "flow": "routed"}

# A block deck bench prints each figure as DECK_NAME, and every deck holds its own cells.
BLOCK_BENCH = re.compile(r"python3 benches/lane\.py blocks ([\w,]+)(?: --jobs \S+)?")

ORIGIN_WORDS = {
    "model": "model",
    "schematic": "schematic",
    "extracted": "extracted",
    "routed": "routed logic",
    "none": "no bench yet",
}

# plots that the datasheet shows, and the command that makes each
PLOT_MAKERS = [
    (r"channel_loss\.png", "`python3 benches/channel.py --plot`"),
    (r"eye_(\w+)\.png", "`benches/plot_eye.py` from the lane run at {0}"),
    (r"bathtub\.png", "`make budget`"),
    (r"margin_scan\.png", "`make margin-scan` from the model bench's runs"),
    (r"training_([a-z]+)_(\w+)\.png", "`make train CASE={0} CORNER={1}`"),
    (r"layout_(\w+)\.png", "`make layout-plots`"),
]

DIAGRAM = r"""
 20b@125M +--------+ 10b@250M +------------+ even/odd +-----+ 2.5G +------------+   +--------------+   +-----+
 --------->| gearbox|--------->| serialiser |--------->| 2:1 |----->| pre-driver |-->| output stage |-->| pad |--> lead, ball,
           +--------+  ^       | 10:2, load |  1.25G   | mux |      | 2 x SCL    |   | Gm1 + Gm2    |   | ESD |    20 cm stripline,
 PRBS7/31, square8 ----+       +------------+          +-----+      +------------+   +--------------+   +-----+    100 ohm receiver
                      clk_word ^      ^ ck, ckb         ^                 ^             ^    ^   ^
 clk_p/clk_n -----> clock buffer -----+-----------------+                 |  tail DAC --+    |   +--- CMFB <-- vref_cm
 registers, sequencer --> dac[4:0], trim[1:0], tap[1:0], en, cmp_clk  <-- cmp_out, cm_ok, bias_ok    replica + comparator <-- iref
 post-cursor tap: tap retimer (previous bit, inverted) --> tap pre-driver --> tap stage, on txp and txn beside the output stage
""".strip("\n")

# ports of tx_slice (circuits/tx_slice.sp)
SLICE_PORTS = [
    (("vdd", "vss"), "supply", "1.8 V ±5 %, the only supply"),
    (("clk_p", "clk_n"), "in", "1.25 GHz complementary clock phases{duty} (the benches drive each through 50 Ω with 50 ps edges and 100 fF of pin)"),
    (tuple(f"data{bit}" for bit in range(10)), "in", "10-bit word from tx_logic, launched on clk_word, bit 0 sent first"),
    (("clk_word",), "out", "250 MHz word clock from the load counter, which clocks tx_logic"),
    (("dac4", "dac3", "dac2", "dac1", "dac0"), "in", "tail DAC code from tx_logic"),
    (("trim1", "trim0"), "in", "C_D trim of the delayed path from tx_logic"),
    (("tap1", "tap0"), "in", "post-cursor tap weight from tx_logic: tap0 switches 3 tap units, tap1 switches 5"),
    (("en",), "in", "enables the bias, pre-driver and output stage"),
    (("cmp_clk",), "in", "comparator clock from the sequencer"),
    (("cmp_out",), "out", "1 when the replica current exceeds the reference"),
    (("cm_ok",), "out", "output common mode within its window"),
    (("bias_ok",), "out", "bias branch running"),
    (("iref",), "analog", "100 µA reference current, drawn from the pin (the benches use 1 MΩ and 1 pF in parallel)"),
    (("vref_cm",), "analog", "0.900 V common-mode reference (the benches feed it through 1 kΩ)"),
    (("txp", "txn"), "out", "pads, to the package lead"),
]

# ports of tx_logic (rtl/tx_logic.sv): name, direction, width, description
LOGIC_PORTS = [
    ("clk_word", "input", 1, "word clock from tx_slice, the logic's only clock"),
    ("rst_n", "input", 1, "reset, asserted low asynchronously and released through two flops"),
    ("reg_addr", "input", 3, "register address"),
    ("reg_wdata", "input", 32, "register write data"),
    ("reg_we", "input", 1, "register write strobe, sampled on clk_word"),
    ("reg_rdata", "output", 32, "read data of the addressed register, registered: one cycle after reg_addr"),
    ("bias_ok", "input", 1, "from tx_slice, through a two-flop synchroniser"),
    ("cmp_out", "input", 1, "from tx_slice, through a two-flop synchroniser"),
    ("cm_ok", "input", 1, "from tx_slice, through a two-flop synchroniser"),
    ("check_bit", "input", 1, "received bit for the PRBS checker"),
    ("check_bit_en", "input", 1, "qualifies check_bit"),
    ("tx_word", "input", 20, "your 20-bit word, launched on word_clk, sent when CONTROL bit 5 is set"),
    ("data", "output", 10, "10-bit word to tx_slice"),
    ("dac", "output", 5, "tail DAC code to tx_slice"),
    ("trim", "output", 2, "C_D trim to tx_slice"),
    ("tap", "output", 2, "post-cursor weight to tx_slice (tap1, tap0), the weight applied from TRIM [5:4]"),
    ("en", "output", 1, "slice enable to tx_slice"),
    ("cmp_clk", "output", 1, "comparator clock to tx_slice"),
    ("word_clk", "output", 1, "125 MHz clock for the switch ASIC, rising on the clk_word edge on which the logic takes a 20-bit word"),
]

# registers (rtl/tx_regs.sv): identifier, address, name, bits
REGISTERS = [
    ("ADDR_CONTROL", 0, "CONTROL", "[0] enable, [1] start (write 1, reads 0), [3:2] pattern (0 WORD register, 1 PRBS7, 2 PRBS31, 3 square8), [4] checker on PRBS31, [5] send tx_word in place of the pattern, [6] clear the loss flags (write 1, reads 0)"),
    ("ADDR_DAC", 1, "DAC", "[4:0] code (16 after reset), [8] override, which skips calibration. Both reach dac[4:0] at once when written in idle, ready or fault and at the next start when written during the search"),
    ("ADDR_TRIM", 2, "TRIM", "[1:0] C_D trim (0 after reset), [5:4] TAP post-cursor weight (0, off, after reset), which reaches tap1 and tap0 at once when written in idle, ready or fault and at the next start when written during the search, [9:8] weight on tap1 and tap0 (read)"),
    ("ADDR_WORD", 3, "WORD", "[19:0] word sent with pattern 0"),
    ("ADDR_STATUS", 4, "STATUS (read)", "[2:0] state, [6:4] fault, [7] ready, [12:8] code found, [13] bias lost, [14] common mode lost (both sticky until a write of CONTROL bit 6), [16] checker locked, [28:24] code on dac[4:0]"),
    ("ADDR_BITS", 5, "BITS (read)", "[31:0] bits checked"),
    ("ADDR_ERRORS", 6, "ERRORS (read)", "[31:0] bit errors"),
]

# sequencer (rtl/tx_sequencer.sv)
SEQUENCER = {"BIAS_LIMIT": 4096, "CM_LIMIT": 4096, "SETTLE_CYCLES": 128, "DECISION_LIMIT": 64, "START_CODE": 16}
STATES = [
    ("STATE_IDLE", 0, "idle"),
    ("STATE_BIAS", 1, "bias"),
    ("STATE_TRACK", 2, "track"),
    ("STATE_CONFIRM", 3, "confirm"),
    ("STATE_COMMON_MODE", 4, "common mode"),
    ("STATE_READY", 5, "ready"),
    ("STATE_FAULT", 6, "fault"),
]
FAULTS = [
    ("FAULT_NONE", 0, "none", ""),
    ("FAULT_BIAS", 1, "bias time-out", "no bias_ok within {BIAS_LIMIT} cycles"),
    ("FAULT_CAL_TIMEOUT", 2, "calibration time-out", "{DECISION_LIMIT} decisions with no change of cmp_out"),
    ("FAULT_UNSTABLE", 3, "comparator unstable", "a bracket fails its confirmation twice"),
    ("FAULT_DAC_END", 4, "DAC at end", "the kept code is 0 or 31, the code beyond the bracket lies outside the DAC, or the code is stuck at 31 reading 0"),
    ("FAULT_CM", 5, "common-mode time-out", "no cm_ok within {CM_LIMIT} cycles"),
    ("FAULT_BIAS_LOST", 6, "bias lost", "bias_ok reads low in track, confirm, common mode or ready"),
    ("FAULT_CM_LOST", 7, "common mode lost", "no good cm_ok reading for {CM_LIMIT} cycles in ready"),
]
WORD_CLOCK_HZ = 250e6


class DatasheetError(Exception):
    pass


def say(text):
    print(f"make_datasheet: {text}", flush=True)


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# configurations and limits

def load_config(name):
    """A configuration with its included limits, lists added up."""
    path = ROOT / "signoff" / f"{name}.toml"
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {show(path)}: {error}")
    included = config.pop("include", [])
    for extra in [included] if isinstance(included, str) else included:
        try:
            part = tomllib.loads((ROOT / extra).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"can't read {extra}: {error}")
        for key, value in part.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def limit_rows(config):
    rows = config.get("spec", [])
    if not rows:
        raise DatasheetError(f"the limits of {config.get('name', 'a configuration')} hold no [[spec]] row")
    return rows


def cells_of(config):
    """{cell: its settings}, [library] defaults first."""
    library = config.get("library", {})
    names = list(library.get("cells", [])) + [entry["name"] for entry in config.get("cell", []) if entry["name"] not in library.get("cells", [])]
    found = {}
    for name in names:
        own = next((entry for entry in config.get("cell", []) if entry["name"] == name), {})
        found[name] = {key: value for key, value in library.items() if key != "cells"} | own
    return found


def laid_out(config):
    return [name for name, cell in cells_of(config).items() if cell.get("layout") or cell.get("extracted")]


def deck_cells(config, deck):
    """Cells that a deck instantiates, through the parent subcircuits in circuits/."""
    bodies = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        text = path.read_text()
        for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text):
            bodies[name.lower()] = text

    def plain(text):
        return "\n".join(line.split(";")[0] for line in text.lower().split("\n") if not line.lstrip().startswith("*"))

    text, used = plain(deck), set()
    grown = True
    while grown:
        grown = False
        for name, body in bodies.items():
            if name not in used and re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text):
                used.add(name)
                text += "\n" + plain(body)
                grown = True
    return [cell for cell in cells_of(config) if cell.lower() in used]


def bench_cells(config, bench):
    if "cell" in bench:
        return [bench["cell"]] if isinstance(bench["cell"], str) else list(bench["cell"])
    if "deck" in bench:
        try:
            return deck_cells(config, (ROOT / bench["deck"]).read_text())
        except OSError as error:
            raise DatasheetError(f"can't read the deck of bench {bench['name']}: {error}")
    return []


def deck_figures():
    """{figure: block deck} of the model bench's block runs (benches/blocks)."""
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import characterise
    finally:
        sys.path.pop(0)
    return {figure: deck for deck, figures in characterise.DECKS.items() for figure in figures}


def block_deck(row, bench, quantity):
    """The block deck behind a figure of a bench that runs block decks, or None for another bench."""
    parsed = BLOCK_BENCH.fullmatch(bench.get("command", "").strip())
    if not parsed:
        return None
    named = [deck for deck in parsed[1].split(",") if quantity.startswith(deck + "_")]
    if not named:
        raise DatasheetError(f"row {row['name']}: {quantity} names none of the decks {parsed[1]} of bench {bench['name']}")
    return max(named, key=len)


def deck_origin(config, row, deck):
    cells = bench_cells(config, {"name": deck, "deck": f"benches/blocks/{deck}.sp"})
    if not cells:
        raise DatasheetError(f"row {row['name']}: the block deck {deck} holds no cell of the configuration")
    return "extracted" if set(cells) & set(laid_out(config)) else "schematic"


def origin(config, row, decks):
    """model, schematic, extracted, routed or none, from the configuration's benches and cells."""
    bench_name, _, quantity = row["figure"].rpartition(".")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        return "none"
    if quantity.startswith("model_"):
        return "model"
    layouts = laid_out(config)
    if bench_name == "model":
        deck = decks.get(quantity)
        return "model" if deck is None else deck_origin(config, row, deck)

    # judge a block deck bench by the one deck that printed the figure
    deck = block_deck(row, benches[bench_name], quantity)
    if deck is not None:
        return deck_origin(config, row, deck)
    cells = bench_cells(config, benches[bench_name])
    if not cells:
        if bench_name not in NO_CELL_ORIGINS:
            raise DatasheetError(f"row {row['name']}: bench {bench_name} simulates no cell, and {GENERATOR} knows no origin for it")
        return NO_CELL_ORIGINS[bench_name]
    return "extracted" if set(cells) & set(layouts) else "schematic"


def margin(row, value):
    bars = [value - row["min"]] if row.get("min") is not None else []
    bars += [row["max"] - value] if row.get("max") is not None else []
    return min(bars, default=0.0)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


# pending list

def read_pending(path):
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise DatasheetError(f"{show(path)}:{number}: a row needs its key and its reason")
        rows.append({"key": words[0], "reason": words[1].strip()})
    return rows


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(pending, configuration, row):
    for entry in pending:
        name, check, item = (entry["key"].split(":", 2) + ["", ""])[:3]
        if check == "spec" and matches(name, configuration) and matches(item or "*", row):
            return entry["reason"]
    return None


# reports of the run

def read_report(folder):
    """(report, why not whole): the report, or None with the reason it can't be recorded."""
    path = folder / "report.json"
    if not path.is_file():
        return None, f"{show(path)} is missing"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{show(path)} is garbled: {error}")
    for key, kind in (("verdict", str), ("name", str), ("version", str), ("not_run", list), ("checks", dict), ("figures", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{show(path)} is garbled: it has no {key}")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise DatasheetError(f"{show(path)} is garbled: verdict {report['verdict']!r}")
    if report["verdict"] == "PARTIAL" or report["not_run"] or report.get("early"):
        return None, f"{show(path)} is no whole run (SIGNOFF {report['verdict']}, not run: {', '.join(report['not_run']) or 'an early run'})"
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("items"), list) or not isinstance(check.get("notes"), list) or "status" not in check:
            raise DatasheetError(f"{show(path)} is garbled: check {name} lacks its status, items or notes")
        for item in check["items"]:
            if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
                raise DatasheetError(f"{show(path)} is garbled: an item of check {name} lacks its name, status or text")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{show(path)} has no spec check")
    return report, ""


def read_values(folder):
    """{row: [(value, corner, sample, netlist)]} from spec/values.csv."""
    path = folder / "spec" / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError:
        raise DatasheetError(f"{show(path)} is missing, so the figures at each corner are unknown")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{show(path)} is garbled: its header is {lines[:1]}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{show(path)}:{number} is garbled: {line}")
        name, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{show(path)}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{show(path)}:{number}: {text!r} is not finite")
        # A row with a statistic gives its bounds at the corner, as "tt, 3sigma of 20 samples".
        parsed = re.fullmatch(r"(\w+)(?: sample (\d+)|, (?:mean|sigma|sigma/mean|3sigma) of \d+ samples)?", where)
        if not parsed:
            raise DatasheetError(f"{show(path)}:{number}: the place {where!r} is neither a corner nor a corner's sample")
        found.setdefault(name, []).append((value, parsed[1], int(parsed[2]) if parsed[2] else None, netlist))
    return found


def log_figures(path):
    """{name: value} of the 'name = number' lines of a bench's log."""
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        parsed = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not parsed:
            continue
        name, text = parsed.groups()
        try:
            value = float(text)
        except ValueError:
            if name in [f"{TOTAL_ENERGY}_{block}" for block, _ in BLOCK_ENERGIES] + [TOTAL_ENERGY]:
                raise DatasheetError(f"{show(path)}:{number}: {name} = {text} is not a number")
            continue
        if name in found and found[name] != value:
            raise DatasheetError(f"{show(path)}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def committed_inputs(report):
    """Inputs of the run that differ from the commit, as paths."""
    wanted = {path: digest for path, digest in report["inputs"].items()}
    if not wanted:
        return []
    tracked = set(git("ls-files", "-z", "--", *wanted).split("\0")) - {""}
    changed = []
    for path in sorted(tracked):
        content = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{path}"], capture_output=True).stdout
        if hashlib.sha256(content).hexdigest() != wanted[path]:
            changed.append(path)
    return changed


def git(*words):
    done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words[:2])} failed: {done.stderr.strip()}")
    return done.stdout


# record

def record_rows(name, config, report, values, pending, decks):
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    notes = {}
    for note in spec["notes"]:
        parsed = re.fullmatch(r"stretch row ([\w.+-]+), ([^:]+): (.*)", note, re.S)
        if parsed:
            notes[parsed[1]] = {"status": parsed[2], "text": parsed[3]}
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for limits in limit_rows(config):
        row = {key: limits.get(key) for key in ("name", "figure", "about", "unit", "min", "max")}
        row |= {"configuration": name, "stretch": bool(limits.get("stretch")), "samples": limits.get("samples", 0),
                "statistic": limits.get("statistic"),
                "origin": origin(config, limits, decks)}
        item = items.get(row["name"])
        if row["stretch"]:
            if row["name"] not in notes:
                raise DatasheetError(f"the {name} report has no note for the stretch row {row['name']}")
            report_status, text = notes[row["name"]]["status"], notes[row["name"]]["text"]
        elif item is None:
            raise DatasheetError(f"the {name} report has no item for the row {row['name']}")
        else:
            report_status, text = item["status"], item["text"]
        row["report"] = {"status": report_status, "text": text}

        # pick the worst figure at each corner
        found = values.get(row["name"], [])
        unknown = sorted({corner for _, corner, _, _ in found} - set(corners))
        if unknown:
            raise DatasheetError(f"the {name} values of {row['name']} name unknown corners {unknown}")
        row["values"] = {}
        for corner in corners:
            here = [value for value, place, _, _ in found if place == corner]
            if not here:
                continue
            least = worst(row, here)
            entry = {"value": least, "status": "pass" if margin(row, least) >= 0 else "fail"}
            samples = {sample for _, place, sample, _ in found if place == corner and sample is not None}
            if samples:
                entry |= {"samples": len(samples), "least": min(here), "greatest": max(here)}
            elif row["samples"]:
                # a row with a statistic gives only its bounds, so the range is theirs
                entry |= {"samples": row["samples"], "least": min(here), "greatest": max(here)}
            row["values"][corner] = entry

        # judge the row against the report and the pending list
        within = all(entry["status"] == "pass" for entry in row["values"].values())
        if not row["stretch"] and report_status == "pass" and not (row["values"] and within):
            raise DatasheetError(f"the {name} report passes {row['name']}, but its values say otherwise")
        reason = pending_reason(pending, name, row["name"])
        if reason is not None:
            row["status"], row["reason"] = "pending", reason
        elif row["stretch"]:
            row["status"] = "stretch"
        else:
            row["status"] = "pass" if report_status == "pass" else "fail"
        rows.append(row)
    return rows


def record_energy(folder, config):
    """Block and whole-slice energy per bit at each corner, from the lane bench's logs."""
    corners, found = {}, False
    for corner in config["corner"]:
        log = folder / "spec" / "lane" / corner["name"] / "command.log"
        entry = {"vdd": corner["vdd"], "log": show(log)}
        figures = log_figures(log) if log.is_file() else {}
        found |= bool(figures)
        entry["blocks"] = {block: figures[f"{TOTAL_ENERGY}_{block}"] for block, _ in BLOCK_ENERGIES
                           if f"{TOTAL_ENERGY}_{block}" in figures}
        if TOTAL_ENERGY in figures:
            entry["total_pj_per_bit"] = figures[TOTAL_ENERGY]
        if "tap_weight" in figures:
            entry["tap_weight"] = int(figures["tap_weight"])
        corners[corner["name"]] = entry
    return {"bit_rate": BIT_RATE, "corners": corners if found else {}}


def record_checks(report):
    checks = []
    for name, check in report["checks"].items():
        items = check["items"]
        checks.append({"check": name, "status": check["status"], "items": len(items),
                       "passed": sum(item["status"] == "pass" for item in items),
                       "open": sum("pending" in item for item in items)})
    return checks


def record_plots():
    doc, lane = ROOT / "doc", load_config("lane")
    expected = ["channel_loss.png", *(f"eye_{corner['name']}.png" for corner in lane["corner"]), "bathtub.png",
                "margin_scan.png", "training_bringup_tt.png", "training_nocal_tt.png", *(f"layout_{cell}.png" for cell in laid_out(lane))]
    present = sorted(path.name for path in doc.glob("*.png"))
    plots = []
    for name in dict.fromkeys(expected + present):
        for pattern, maker in PLOT_MAKERS:
            parsed = re.fullmatch(pattern, name)
            if parsed:
                plots.append({"path": f"doc/{name}", "present": name in present, "made_by": maker.format(*parsed.groups())})
                break
    return plots


def extraction_seen(folder, cells):
    """Check that the lane bench's own cell files hold the extraction of every laid-out cell.

    signoff's values.csv names every netlist of kind models 'schematic', so the run folder's
    cells.spice is what shows which netlist was simulated.
    """
    files = sorted((Path(folder) / "spec" / "lane").glob("*/cells.spice"))
    if not files:
        raise DatasheetError(f"no cells.spice under {show(Path(folder) / 'spec' / 'lane')}")
    for path in files:
        text = path.read_text(errors="replace")
        missing = [cell for cell in cells if f"* {cell}, extracted by" not in text]
        if missing:
            raise DatasheetError(f"{show(path)} simulated {', '.join(missing)} from the schematic, though they have layouts")


def make_record(build, pending_path=ROOT / "signoff" / "pending"):
    """The record of the run in build, or None with the reason it is left alone."""
    reports, folders = {}, {}
    for name in CONFIGURATIONS:
        folders[name] = build / name
        report, why = read_report(folders[name])
        if report is None:
            return None, why
        if report["name"] != name:
            raise DatasheetError(f"{show(folders[name] / 'report.json')} is the report of {report['name']}, not {name}")
        reports[name] = report

    # name the commit, and refuse a run whose inputs differ from it
    commit = git("rev-parse", "HEAD").strip()
    for name, report in reports.items():
        changed = committed_inputs(report)
        if changed:
            raise DatasheetError(f"the {name} run read {len(changed)} files that differ from commit {commit[:7]} "
                                 f"({', '.join(changed[:5])}); commit them and run again")

    pending = read_pending(pending_path)
    decks = deck_figures()
    record = {
        "generated": f"by {GENERATOR} from the reports of the last whole signoff run in {show(build)}; do not edit",
        "format": FORMAT,
        "commit": commit,
        "date": "",
        "configurations": [],
        "extracted_cells": laid_out(load_config("lane")),
        "rows": [],
        "energy": {},
        "blocks": [],
        "plots": record_plots(),
        "pending": pending,
    }
    for name, report in reports.items():
        config = load_config(name)
        when = datetime.datetime.fromtimestamp((folders[name] / "report.json").stat().st_mtime, datetime.timezone.utc)
        record["configurations"].append({
            "name": name, "command": f"signoff run signoff/{name}.toml", "folder": show(folders[name]),
            "verdict": report["verdict"], "signoff_version": report["version"], "date": when.strftime("%Y-%m-%d %H:%M UTC"),
            "corners": [{key: corner.get(key) for key in ("name", "process", "vdd", "temp")}
                        | {key: corner[key] for key in ("res", "cap") if key in corner} for corner in config["corner"]],
            "checks": record_checks(report),
        })
        record["rows"] += record_rows(name, config, report, read_values(folders[name]), pending, decks)
        if name == "lane":
            extraction_seen(folders[name], record["extracted_cells"])
            record["energy"] = record_energy(folders[name], config)
        if name == "driver":
            record["blocks"] = [{"cell": cell, "area_um2": report["figures"].get(f"{cell}.area_um2"),
                                 "wiring_ff": report["figures"].get(f"{cell}.wiring_fF")} for cell in laid_out(config)]
    record["date"] = max(entry["date"] for entry in record["configurations"])
    return record, ""


# datasheet

def number(value, unit=""):
    if value is None:
        return ""
    if unit in COUNT_UNITS and float(value).is_integer():
        return f"{int(value)}"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        return f"{number(low, unit)} to {number(high, unit)}"
    if low is not None:
        return f"at least {number(low, unit)}"
    return f"at most {number(high, unit)}"


def title(row):
    about = row.get("about") or row["name"]
    return about[0].upper() + about[1:] + (f" ({row['unit']})" if row.get("unit") else "")


def result_text(row):
    measured = bool(row["values"])
    missed = any(entry["status"] == "fail" for entry in row["values"].values())
    if row["status"] == "pending":
        return "open"
    if row["status"] == "stretch":
        return "stretch, " + ("not measured" if not measured else "missed" if missed else "met")
    if row["status"] == "pass":
        return "met"
    return "missed" if measured else "not measured"


def check_record(record):
    """The record must hold every row of each configuration's limits."""
    if not isinstance(record, dict) or record.get("format") != FORMAT or "generated" not in record:
        raise DatasheetError(f"the record is not one that {GENERATOR} wrote (format {FORMAT})")
    for key in ("commit", "date", "configurations", "rows", "energy", "blocks", "plots", "pending", "extracted_cells"):
        if key not in record:
            raise DatasheetError(f"the record has no {key}")
    runs = sorted(str(entry.get("name")) for entry in record["configurations"])
    if runs != sorted(CONFIGURATIONS):
        raise DatasheetError(f"the record holds the runs of {', '.join(runs)}, and needs those of {', '.join(CONFIGURATIONS)}")
    held = {(row.get("configuration"), row.get("name")) for row in record["rows"]}
    for name in CONFIGURATIONS:
        for row in limit_rows(load_config(name)):
            if (name, row["name"]) not in held:
                raise DatasheetError(f"the record lacks the row {row['name']} of signoff/{name}.limits.toml")


def fault_lines():
    lines = []
    for _, code, name, when in FAULTS:
        text = when.format(**SEQUENCER)
        for key in ("BIAS_LIMIT", "CM_LIMIT"):
            if "{" + key + "}" in when:
                text += f" ({SEQUENCER[key] / WORD_CLOCK_HZ * 1e6:.1f} µs at 250 MHz)"
        lines.append([name, code, text])
    return lines


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |" for line in lines]
    return out


def passives(corner):
    """high, low or typical, from the corner's res and cap."""
    res, cap = corner.get("res"), corner.get("cap")
    if res == cap:
        return res or "typical"
    return f"res {res or 'typical'}, cap {cap or 'typical'}"


def corner_table(corners):
    return table(["Corner", "Process", "vdd (V)", "Temperature (°C)", "Passives"],
                 [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]), passives(corner)] for corner in corners])


def signoff_weight(record):
    """The tap weight that the lane ran at, from the lane logs that the record read, or None."""
    weights = {entry.get("tap_weight") for entry in record["energy"].get("corners", {}).values()}
    if len(weights) != 1 or None in weights:
        return None
    return weights.pop()


def clock_duty_bound(record):
    """The clock's t_high - t_low that the even/odd UI mismatch rows leave, in whole ps.

    The mux passes the clock's duty error into the even and odd UIs one for one, so the
    bound is the rows' limit less the worst mismatch that they read with an exact clock."""
    rows = [row for row in record["rows"]
            if row.get("configuration") == "lane" and row.get("figure") in ("lane.ui_mismatch_ps", "dcd.ui_mismatch_ps")]
    if sorted(row["figure"] for row in rows) != ["dcd.ui_mismatch_ps", "lane.ui_mismatch_ps"]:
        raise DatasheetError("the record needs the lane's even/odd UI mismatch rows, lane.ui_mismatch_ps and dcd.ui_mismatch_ps, for the clock's duty bound")
    values = []
    for row in rows:
        if not isinstance(row.get("max"), (int, float)):
            raise DatasheetError(f"row {row['name']} gives no upper limit for the clock's duty bound")
        found = [entry.get("value") for entry in row.get("values", {}).values()]
        if not found or not all(isinstance(value, (int, float)) for value in found):
            raise DatasheetError(f"row {row['name']} holds no measured value for the clock's duty bound")
        values += [abs(value) for value in found]
    limit = min(row["max"] for row in rows)
    worst = max(values)
    if worst >= limit:
        raise DatasheetError(f"the even/odd UI mismatch reads {worst:g} ps against {limit:g} ps, which leaves the clock no duty error")
    return math.floor(limit - worst), worst, limit


def clock_duty_text(record):
    bound, worst, limit = clock_duty_bound(record)
    return (f", with t_high − t_low of clk_p − clk_n at most {bound} ps, because the mux passes it into the even/odd UI mismatch "
            f"one for one, which reads up to {number(worst)} ps with an exact 50 % clock against {number(limit)} ps")


def signoff_settings(record):
    """The trim and tap weight that the lane ran at, from the lane logs that the record read."""
    weight = signoff_weight(record)
    if weight is None:
        return "Sign-off runs with trim 0, and the lane logs name no single TAP weight."
    return f"Sign-off runs with trim 0 and TAP {weight}."


def tap_step(record):
    """The TRIM write that bring-up needs before the start."""
    weight = signoff_weight(record)
    write = "Write TRIM with trim 0 and the sign-off TAP weight" if weight is None else \
        f"Write TRIM with trim 0 and TAP {weight} (0x{weight << 4:02x})"
    return (f"{write} before the start. TAP is 0 after reset, and at that weight the eye at ss misses the eye height row: "
            "the model read 162.3 mVppd there against 200 mVppd, and 0.65 UI, on the width row's limit (model bench of the CI run on commit 7dae664). ")


def render(record):
    check_record(record)
    runs = {entry["name"]: entry for entry in record["configurations"]}
    lane, driver, crossed = runs["lane"], runs["driver"], runs["crossed"]
    corners = [corner["name"] for corner in lane["corners"]]
    extracted = " and ".join(record["extracted_cells"]) or "no block"
    out = [
        f"<!-- Generated by {GENERATOR} from doc/signoff-record.json. Do not edit by hand; run make datasheet. -->",
        "",
        "# iseslew-tx datasheet",
        "",
        f"This datasheet is generated by `{GENERATOR}` from `doc/signoff-record.json`, the record of the last whole sign-off run, and must not be edited by hand.",
        "",
        "iseslew-tx is the transmit slice of a 2.5 Gb/s NRZ port on SKY130, at 1.8 V ±5 % from −40 to 125 °C. "
        "The logic's words are 20 bits wide at 125 MHz, and a gearbox makes 10-bit words at 250 MHz. "
        "A load-and-shift serialiser and a half-rate mux, both clocked at 1.25 GHz, make the 2.5 Gb/s stream, "
        "and a two-stage source-coupled pre-driver drives a current-steering output stage with common-mode feedback. "
        "The stage's input-driven switch pair (Gm1) carries 62.5 % of the tail current, and a cross-coupled, RC-delayed PMOS/NMOS pair (Gm2) "
        "delivers the other 37.5 % one time constant later, which damps the ringing of pad, package lead and line. "
        "The stage has no source termination, and no LVDS compliance is claimed.",
        "",
        "A 5-bit tail DAC sets the swing, nominally 350 mV peak differential (700 mVppd) at the far-end termination. "
        "At bring-up the sequencer trains the DAC code against a replica and a clocked comparator, then checks the output common mode.",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## Ports",
        "",
        "You connect tx_logic (`rtl/tx_logic.sv`) to tx_slice (`circuits/tx_slice.sp`) pin for pin: data, dac, trim, tap, en and cmp_clk go to the slice, "
        "and clk_word, cmp_out, cm_ok and bias_ok come back. With CONTROL bit 5 set the logic sends your words from tx_word, and otherwise one of its own patterns.",
        "",
        *table(["tx_slice port", "Direction", "Description"],
               [[", ".join(names) if len(names) < 4 else f"{names[0]} to {names[-1]}", direction,
                 text.format(duty=clock_duty_text(record) if "clk_p" in names else "")] for names, direction, text in SLICE_PORTS]),
        "",
        *table(["tx_logic port", "Direction", "Width", "Description"],
               [[name, direction, width, text] for name, direction, width, text in LOGIC_PORTS]),
        "",
        "## Registers",
        "",
        "Every register is written on clk_word while reg_we is high, and reg_rdata shows the addressed one.",
        "",
        *table(["Address", "Register", "Bits"], [[address, name, bits] for _, address, name, bits in REGISTERS]),
        "",
        "## Bring-up",
        "",
        f"Hold rst_n low until clk_p and clk_n run, iref and vref_cm are applied, and clk_word toggles. " + tap_step(record) +
        f"Then write CONTROL with enable and start set and the pattern you want. "
        f"The sequencer asserts en once the synchronised bias_ok reads low, so that no bias_ok from before is taken, and waits for bias_ok. It then tracks the DAC code from {SEQUENCER['START_CODE']}, one code a decision, "
        f"with {SEQUENCER['SETTLE_CYCLES']} cycles of settling before each cmp_clk pulse, until cmp_out changes. "
        "It reads each of the two codes beside the change three times, and nine times where the three disagree, and keeps the lowest code whose majority reads 1. "
        "Where both codes read alike, it also reads the code beyond the one that disagrees, which must read the other way three times. "
        "A code within the comparator's noise of its threshold can read either way, so the sequencer keeps it or the code beside it, and either holds the swing. "
        f"Last it accepts only a cm_ok sampled at least {SEQUENCER['SETTLE_CYCLES']} cycles after the last code change, and sets ready.",
        "",
        "The code is trained once, at the start, and held in ready. The DAC's unit current follows vdd, so the held swing follows the supply from the level at which the code was trained. "
        "A start written in ready trains the code again with en held high, so write one after the supply has moved. "
        "Ready is low and the swing follows the code until the new search ends.",
        "",
        "Poll STATUS until ready is set or the state reads fault. A fault leaves en low, ready low and its code in STATUS, and a new start clears it. "
        "To skip calibration, write DAC with the override bit and your code before start. "
        "A DAC write during bias, track, confirm or common mode waits for the next start, and one in idle, ready or fault reaches dac[4:0] at once. "
        "STATUS bits [28:24] always read the code on dac[4:0]. "
        "Clearing enable returns the sequencer to idle at once, and a start during the search is ignored.",
        "",
        f"In ready the sequencer samples cm_ok once a settling time and reads bias_ok on every cycle. "
        f"A cm_ok outside its window sets STATUS bit 14, and {SEQUENCER['CM_LIMIT']} cycles with no good reading raise the common-mode-lost fault. "
        "A low bias_ok after the bias wait raises the bias-lost fault at once and sets STATUS bit 13. Both faults drop ready and en. "
        "Bits 13 and 14 stay set through a start until you write CONTROL with bit 6 set. "
        "cmp_out and cm_ok must be valid within 4.5 ns of the rising edge of cmp_clk at the slice pins. " + signoff_settings(record),
        "",
        *table(["State", "Code"], [[name, code] for _, code, name in STATES]),
        "",
        *table(["Fault", "Code", "Raised when"], fault_lines()),
        "",
    ]

    # describe the run
    verdicts = (f"SIGNOFF {lane['verdict']} for the lane (`{lane['command']}`), SIGNOFF {driver['verdict']} for the drawn blocks alone "
                f"(`{driver['command']}`) and SIGNOFF {crossed['verdict']} at the crossed corners (`{crossed['command']}`)")
    versions = " and ".join(dict.fromkeys(runs[name]["signoff_version"] for name in CONFIGURATIONS))
    out += [
        "## Sign-off",
        "",
        f"Every figure below comes from the last whole sign-off run on commit {record['commit'][:7]}, which ended {verdicts}. "
        f"The lane ran on {lane['date']}, the drawn blocks on {driver['date']} and the crossed corners on {crossed['date']}, with signoff {versions}, "
        f"and their logs are in `{lane['folder']}`, `{driver['folder']}` and `{crossed['folder']}`. "
        "Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is in `signoff/pending`.",
        "",
        "The column From says where each figure comes from. "
        "Model figures come from the real-number model, or compare it with the transistors. "
        f"Extracted figures are transistor runs in which {extracted} are simulated from the extraction of their layout and every other block from its schematic, "
        "with junction areas and estimated wire loads. Schematic figures are transistor runs on schematics alone. "
        "A count of bits simulated proves no low error rate, and ngspice's devices are silent in transient.",
        "",
        *corner_table(lane["corners"]),
        "",
    ]

    # tabulate the rows of each configuration
    headings = {"lane": "Results of the lane", "driver": "Results of the drawn blocks alone", "crossed": "Results at the crossed corners"}
    for name in CONFIGURATIONS:
        rows = [row for row in record["rows"] if row["configuration"] == name]
        names = [corner["name"] for corner in runs[name]["corners"]]
        plain = [row for row in rows if not row["samples"]]
        sampled = [row for row in rows if row["samples"]]
        out += [f"## {headings[name]}", ""]
        if name == "lane":
            out += ["Each value is the worst at its corner. A row held at fewer corners is blank at the others, and \"(missed)\" marks a value outside the limit.", ""]
        if name == "crossed":
            out += [
                f"The {len(names)} crossed corners (`signoff/crossed.toml`) are crossings of the specification's supply, temperature, process and passive ranges "
                "that the four locked corners leave out. Their limits are the project's own, each copied from the specification or derived from a locked row, "
                "as the row's text says.",
                "",
                *corner_table(runs[name]["corners"]),
                "",
            ]
        lines = []
        for row in plain:
            cells = []
            for corner in names:
                entry = row["values"].get(corner)
                cells.append("" if entry is None else number(entry["value"], row["unit"]) + " (missed)" * (entry["status"] == "fail"))
            lines.append([title(row), limit_text(row), ORIGIN_WORDS[row["origin"]], *cells, result_text(row)])
        out += table(["Row", "Limit", "From", *names, "Result"], lines) + [""]
        if sampled:
            out += ["The mismatch rows run fixed-seed samples, and every sample must hold."]
            for row in sampled:
                if row.get("statistic"):
                    out[-1] += f" The row {row['name']} holds {row['statistic']} about the mean of its samples instead, and its range gives those bounds."
            out += [""]
            lines = []
            for row in sampled:
                for corner, entry in row["values"].items():
                    lines.append([title(row), limit_text(row), ORIGIN_WORDS[row["origin"]], corner, entry["samples"],
                                  f"{number(entry['least'], row['unit'])} to {number(entry['greatest'], row['unit'])}", result_text(row)])
                if not row["values"]:
                    lines.append([title(row), limit_text(row), ORIGIN_WORDS[row["origin"]], "", 0, "", result_text(row)])
            out += table(["Row", "Limit", "From", "Corner", "Samples", "Range", "Result"], lines) + [""]

        # list the rows not met, with the reason from the pending list or the report
        unmet = [row for row in rows if row["status"] in ("pending", "fail")]
        if unmet:
            out += table(["Row not met", "Result", "Reason"],
                         [[row["name"], result_text(row), row["reason"] if row["status"] == "pending" else row["report"]["text"]] for row in unmet]) + [""]
        if name == "driver" and record["blocks"]:
            out += table(["Drawn block", "Area (µm²)", "Wiring capacitance (fF)"],
                         [[block["cell"], number(block["area_um2"]), number(block["wiring_ff"])] for block in record["blocks"]]) + [""]

    # split the energy per bit by block
    energy = record["energy"].get("corners", {})
    out += ["## Energy per bit", ""]
    if not energy:
        out += ["The lane run printed no energy figures.", ""]
    else:
        out += [
            f"The whole slice's figure is the lane bench's `{TOTAL_ENERGY}`, the charge drawn from vdd over the PRBS7 stretch times vdd, per bit, clock buffer included. "
            "The lane feeds each block of tx_slice through its own 0 V source and integrates each over the same stretch, "
            f"so the block rows are `{TOTAL_ENERGY}_BLOCK` and add up to the whole within 1 %, which the bench checks.",
            "",
        ]
        lines = []
        for block, label in BLOCK_ENERGIES:
            cells = []
            for corner in corners:
                value = energy.get(corner, {}).get("blocks", {}).get(block)
                cells.append("not printed" if value is None else f"{value:.2f}")
            lines.append([label, *cells])
        total = []
        for corner in corners:
            whole = energy.get(corner, {}).get("total_pj_per_bit")
            total.append("not printed" if whole is None else f"{whole:.2f}")
        lines.append([f"Whole slice (`{TOTAL_ENERGY}`)", *total])
        out += table(["pJ/bit", *corners], lines) + [""]

    # summarise the other checks
    out += ["## Sign-off checks", "", "Besides the rows above, each run holds its other checks, including the planted faults that must be caught.", ""]
    lines = []
    for name in CONFIGURATIONS:
        for check in runs[name]["checks"]:
            if check["status"] == "n/a":
                lines.append([name, check["check"], "not applicable", ""])
                continue
            lines.append([name, check["check"], check["status"], f"{check['passed']} of {check['items']}" + (f", {check['open']} open" if check["open"] else "")])
    out += table(["Configuration", "Check", "Result", "Items passed"], lines) + [""]

    # show the plots, and name the missing ones
    out += ["## Plots", "", "The plots are made by their own commands, not by the sign-off run, so a plot can be older than the figures above.", ""]
    for plot in record["plots"]:
        if plot["present"]:
            label = Path(plot["path"]).stem.replace("_", " ")
            out += [f"![{label}]({Path(plot['path']).name})", "", f"`{plot['path']}`, made by {plot['made_by']}.", ""]
    missing = [plot for plot in record["plots"] if not plot["present"]]
    if missing:
        out += table(["Missing plot", "Made by"], [[f"`{plot['path']}`", plot["made_by"]] for plot in missing]) + [""]

    # list the open items that are no row
    others = [entry for entry in record["pending"] if ":spec:" not in entry["key"]]
    out += ["## Open items", "", "Besides the open rows above, `signoff/pending` listed these items when the record was made.", ""]
    out += table(["Item", "Reason"], [[f"`{entry['key']}`", entry["reason"]] for entry in others])
    return "\n".join(out) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff", help="folder of the sign-off runs")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "signoff-record.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending", help="pending list of the run")
    args = parser.parse_args(argv)
    try:
        # record the run, if it is whole
        record, why = make_record(args.build, args.pending)
        if record is None:
            say(f"{why}; {show(args.record)} is left as it is")
        else:
            write(args.record, json.dumps(record, indent=1, ensure_ascii=False) + "\n")
            say(f"wrote {show(args.record)} from {show(args.build)}")

        # render from the record alone
        if not args.record.is_file():
            raise DatasheetError(f"there is no {show(args.record)} to render; a whole signoff run of every configuration makes it")
        try:
            record = json.loads(args.record.read_text())
        except ValueError as error:
            raise DatasheetError(f"{show(args.record)} is garbled: {error}")
        write(args.out, render(record))
        say(f"wrote {show(args.out)} from {show(args.record)}")
    except DatasheetError as error:
        print(f"make_datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
