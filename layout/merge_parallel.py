#!/usr/bin/env python3
"""Parallel-unit merge of an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with Magic's suffixes (k, m, u, n, p, f)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise MergeError(f"not a number: {text}")
    scale = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise MergeError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_mos(fields):
    """Nets, model and parameters of one MOS instance line."""
    nets = fields[1:5]
    model = fields[5]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"unparsed MOS field {item!r} in {' '.join(fields)}")
        key, value = item.split("=", 1)
        params[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"MOS {fields[0]} has no {key}")
    if "m" in params or "mult" in params or params.get("nf", 1) != 1:
        raise MergeError(f"MOS {fields[0]} is already multiplied")
    return nets, model, params


def merge(text):
    """The netlist with parallel MOS units of equal size written as one instance with m= and mult=."""
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise MergeError("expected exactly one .subckt ... .ends")

    groups = OrderedDict()
    others = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            (drain, gate, source, bulk), model, params = parse_mos(fields)

            # a unit whose every terminal is one net carries nothing
            if drain == gate == source == bulk:
                dropped += 1
                continue

            # orient drain and source alike, so both flips of a unit share a group
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
                params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
            key = (model, drain, gate, source, bulk, round(params["w"], 6), round(params["l"], 6))
            groups.setdefault(key, []).append(params)
        else:
            others.append(line)

    body = []
    for index, (key, units) in enumerate(groups.items()):
        model, drain, gate, source, bulk, width, length = key
        count = len(units)
        areas = " ".join(f"{name}={sum(unit.get(name, 0.0) for unit in units) / count:.6g}" for name in AREAS)
        text_line = f"Xm{index} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} {areas}"
        if count > 1:
            # mult carries the array's area into the kit's mismatch, which m alone leaves at one unit's
            text_line += f" m={count} mult={count}"
        body.append(text_line)

    units = sum(len(units) for units in groups.values())
    out = [f"* {header[0].split()[1]}, extracted by Magic, parallel units merged by layout/merge_parallel.py",
           f"* generated: {units} MOS units in {len(groups)} instances, {dropped} shorted dummies dropped"]
    out.append(others[0])
    out.extend(body)
    out.extend(others[1:])
    return "\n".join(out) + "\n", units, len(groups), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        text, units, instances, dropped = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merge_parallel: {args.netlist} -> {args.out}: {units} MOS units in {instances} instances, "
          f"{dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
