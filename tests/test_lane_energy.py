"""Energy by block in the lane bench"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402

SLICE = (Path(__file__).resolve().parents[1] / "circuits/tx_slice.sp").read_text()


def test_every_block_gets_its_own_meter():
    print("each instance of tx_slice fed through a 0 V source from vdd, ports unchanged")
    text = lane.metered_slice(SLICE)
    meters = re.findall(r"^vmeter_(\w+) vdd vdd_(\w+) 0$", text, re.M)
    assert sorted(name for name, _ in meters) == sorted(lane.BLOCKS)
    assert all(name == supply for name, supply in meters)
    assert re.search(r"^xout vdd_xout vss en ", text, re.M)
    ports = re.search(r"(?m)^\.subckt tx_slice\s+(.*)$", SLICE.replace("\n+", " "))[1].split()
    assert text.split("\n")[0].split()[2:] == ports


def test_an_unnamed_instance_fails():
    print("an instance that the meters don't name would leave its current out")
    with pytest.raises(ValueError, match="xextra"):
        lane.metered_slice(SLICE.replace(".ends tx_slice", "xextra vdd vss txp pad_esd\n.ends tx_slice"))


def test_an_instance_off_vdd_fails():
    print("an instance whose first node is not vdd can't be metered")
    with pytest.raises(ValueError, match="xcmp"):
        lane.metered_slice(SLICE.replace("xcmp vdd vss", "xcmp vss vdd"))


def test_a_missing_instance_fails():
    print("a block named in the meters but gone from the slice")
    with pytest.raises(ValueError, match="xcmp"):
        lane.metered_slice(re.sub(r"(?m)^xcmp .*$", "", SLICE))


def log(charges):
    return "\n".join(f"charge_{name}           =  {value:.5e} from=  1e-09 to=  2e-08" for name, value in charges.items())


def test_block_energy_from_charge():
    print("2 pC over 100 bits at 1.8 V is 36 fJ a bit; the two pads add up")
    charges = {name: 1e-12 for name in lane.BLOCKS}
    charges["xout"] = 2e-12
    charges["xpadn"] = 3e-12
    energies = lane.block_energies(log(charges), 100, 1.8)
    assert energies["output_stage"] == pytest.approx(36e-15)
    assert energies["pads"] == pytest.approx((1e-12 + 3e-12) * 1.8 / 100)
    assert energies["comparator"] == pytest.approx(18e-15)
    assert len(energies) == len(set(lane.BLOCKS.values()))


def test_missing_or_garbled_charge_fails():
    print("a meter that ngspice did not print, or printed as text, fails")
    charges = {name: 1e-12 for name in lane.BLOCKS}
    del charges["xtaps"]
    with pytest.raises(ValueError, match="charge_xtaps"):
        lane.block_energies(log(charges), 100, 1.8)
    text = log({name: 1e-12 for name in lane.BLOCKS}).replace("charge_xdac           =  1.00000e-12", "charge_xdac = failed")
    with pytest.raises(ValueError):
        lane.block_energies(text, 100, 1.8)



def test_transient_deck_saves_every_vector_it_reads():
    print("each vector that the transient's measures and files read is saved, and KLU solves it")
    words = ["0101010101"] * 4
    clock_word, loads = lane.schedule(len(words))
    text = lane.deck("header.spice", "cells.spice", words, clock_word, loads, 30e-9, (loads[0], loads[2]), 15)
    saved = set(" ".join(re.findall(r"^\.save (.*)$", text, re.M)).split())
    read = set(re.findall(r"\b[vi]\([\w.]+\)", "\n".join(
        line for line in text.split("\n") if line.startswith(("meas ", "linearize ", "wrdata ")))))
    assert len(read) == 6 + len(lane.BLOCKS)
    assert read <= saved
    assert re.search(r"^option klu\n^run$", text, re.M)
