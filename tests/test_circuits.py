"""Device rules of the slice's circuits"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))
DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def cards(path):
    """Netlist cards with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text().split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits():
    names = set()
    for path in CIRCUITS:
        names |= {card.split()[1].lower() for card in cards(path) if card.lower().startswith(".subckt")}
    return names


def check(path, known):
    """Faults of one circuit file: unknown devices, ideal elements, MOS without junction areas."""
    faults = []
    for card in cards(path):
        words = card.split()
        kind = words[0][0].lower()
        if words[0].startswith("."):
            if words[0].lower() not in {".subckt", ".ends", ".param"}:
                faults.append(f"control card {words[0]}")
            continue
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            if model.lower() in known:
                continue
            if model not in DEVICES:
                faults.append(f"{words[0]} uses {model}")
            elif model in MOS and not {"ad", "as", "pd", "ps"} <= {word.split("=")[0].lower() for word in words if "=" in word}:
                faults.append(f"{words[0]} has no junction areas")
        elif kind == "c" and words[0].lower().startswith("cw"):
            continue
        else:
            faults.append(f"{words[0]} is an ideal element")
    return faults


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.stem for path in CIRCUITS])
def test_only_kit_devices(path):
    print(f"checking {path.name}")
    assert check(path, subcircuits()) == []


def test_checker_catches_ideal_parts(tmp_path):
    print("an ideal resistor, a diode model, a source and a MOS without areas must be caught")
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.subckt bad a b\nr1 a b 1k\nx1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   "x2 a b sky130_fd_pr__diode_pw2nd_05v5 area=1\nv1 a b 1\ncw1 a b 1f\n.ends bad\n")
    assert check(bad, set()) == ["r1 is an ideal element", "x1 has no junction areas",
                                 "x2 uses sky130_fd_pr__diode_pw2nd_05v5", "v1 is an ideal element"]


def test_there_are_circuits():
    print("the circuits folder holds the slice")
    assert {path.stem for path in CIRCUITS} >= {"tx_slice", "output_stage", "predriver", "pad_esd"}
