#!/usr/bin/env python3
"""Block testbench runner"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def section(path, name):
    """Cards of one section of the kit's model library, with its calls written out."""
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        sys.exit(f"blocks: no section {name} in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """Models, temperature and supply of a locked corner, for a plain ngspice run."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(section(library, corner["process"]))
    passive = corner.get("res")
    if passive:
        # the kit pairs its passive corners with typical devices only, so swap them in
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{corner['cap']}")
    return f"* corner {corner['name']}\n{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: run.py BLOCK CORNER")
    block, name = sys.argv[1:]
    deck = ROOT / "benches/blocks" / f"{block}.sp"
    if not deck.exists():
        sys.exit(f"blocks: no testbench {deck}")
    limits = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        sys.exit(f"blocks: no corner {name}; the corners are {', '.join(corners)}")

    folder = ROOT / "build/blocks" / block / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corners[name]))
    link = folder / "circuits"
    if not link.exists():
        link.symlink_to(ROOT / "circuits")
    print(f"blocks: {block} at {name} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.split("\n"):
        if re.match(r"^\s*[\w.]+\s*=\s*\S", line) and not line.lstrip().startswith(("Doing", "No.")):
            print(line.strip())
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR)|failed!|Timestep too small", line)]
    if done.returncode != 0 or bad:
        sys.exit(f"blocks: {block} failed at {name}: {'; '.join(bad[:3]) or 'ngspice exit ' + str(done.returncode)}")


if __name__ == "__main__":
    main()
