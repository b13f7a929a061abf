"""Parallel-unit merge of the extracted blocks"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402
from merge_parallel import MergeError  # noqa: E402

KIT_FILES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "rescap/res_typical__cap_typical.spice")


def merged_case():
    text, units, instances, dropped = merge_parallel.merge((CASES / "units.spice").read_text())
    return text, units, instances, dropped


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def header(folder, mismatch):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
    assert kit.is_dir(), f"no kit models in {kit}"
    path = folder / "tt.spice"
    path.write_text(f"* tt\n.param mc_mm_switch={mismatch} mc_pr_switch=0 corner_factor=1 process_mc_factor=1 "
                    "mismatch_factor=1\n" + "".join(f".include {kit}/{name}\n" for name in KIT_FILES))
    return path


def ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    print(f"running ngspice on {path}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures, result.stdout[-2000:]
    return figures


# netlist

def test_both_flips_merge_into_one_array():
    text, units, instances, dropped = merged_case()
    lines = instance_lines(text)
    tail = [line for line in lines if " w=4 " in line]
    assert len(tail) == 1
    assert tail[0].split()[1:5] == ["tn1", "vbn", "vss", "vss"]
    assert "m=3 mult=3" in tail[0]
    assert "ad=1.16 as=0.58 pd=8.58 ps=4.29" in tail[0]
    assert (units, dropped) == (4, 1)


def test_other_sizes_and_elements_stay_apart():
    text, _, instances, _ = merged_case()
    lines = instance_lines(text)
    single = [line for line in lines if " w=2 " in line]
    assert len(single) == 1 and " m=" not in single[0]
    assert any("cap_mim_m3_1" in line for line in lines)
    assert "C0 tn1 vss 1.2f" in text
    assert instances == 2


def test_shorted_dummy_is_dropped():
    text, _, _, _ = merged_case()
    assert "104.5" not in text


def test_unequal_junctions_are_averaged_over_the_array():
    text, _, _, _ = merge_parallel.merge(
        ".subckt s a g b\nX0 a g b b sky130_fd_pr__nfet_01v8 ad=1 as=3 pd=2 ps=6 w=4 l=0.5\n"
        "X1 a g b b sky130_fd_pr__nfet_01v8 ad=3 as=1 pd=6 ps=2 w=4 l=0.5\n.ends\n")
    assert "ad=2 as=2 pd=4 ps=4 m=2 mult=2" in text


@pytest.mark.parametrize("body, message", [
    ("X0 a g b b sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2\n", "already multiplied"),
    ("X0 a g b b sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2\n", "already multiplied"),
    ("X0 a g b b sky130_fd_pr__nfet_01v8 l=0.5\n", "has no w"),
    ("X0 a g b b sky130_fd_pr__nfet_01v8 w=4 l=0.5 junk\n", "unparsed MOS field"),
    ("X0 a g b b sky130_fd_pr__nfet_01v8 w=4x l=0.5\n", "unknown suffix"),
])
def test_garbled_unit_fails(body, message):
    with pytest.raises(MergeError, match=message):
        merge_parallel.merge(".subckt s a g b\n" + body + ".ends\n")


def test_netlist_without_ends_fails():
    with pytest.raises(MergeError, match="exactly one"):
        merge_parallel.merge(".subckt s a g b\nX0 a g b b sky130_fd_pr__nfet_01v8 w=4 l=0.5\n")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "merge_parallel:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# simulation with the kit's models

def test_merged_tail_carries_the_units_current(tmp_path):
    text, _, _, _ = merged_case()
    merged = tmp_path / "merged.spice"
    merged.write_text(text.replace(".subckt tail ", ".subckt tail_merged ").replace(".ends tail", ".ends tail_merged"))
    deck = ((CASES / "deck.sp").read_text().replace("{HEADER}", str(header(tmp_path, 0)))
            .replace("{UNITS}", str(CASES / "units.spice")).replace("{MERGED}", str(merged)))
    figures = ngspice(deck, tmp_path)
    assert figures["units"] > 100e-6
    assert figures["merged"] == pytest.approx(figures["units"], rel=1e-4)


def test_mult_scales_the_mismatch_of_an_array(tmp_path):
    """An array of four must spread half as wide as one unit, as four independent units would."""
    count = 40
    instances = "\n".join(f"vone{k} vd one{k} 0\nxone{k} one{k} vbn 0 one\nvfour{k} vd four{k} 0\n"
                          f"xfour{k} four{k} vbn 0 four" for k in range(count))
    prints = "\n".join(f"let one{k}_i = i(vone{k})\necho one{k} = $&one{k}_i\n"
                       f"let four{k}_i = i(vfour{k})/4\necho four{k} = $&four{k}_i" for k in range(count))
    deck = ((CASES / "mismatch.sp").read_text().replace("{HEADER}", str(header(tmp_path, 1)))
            .replace("{INSTANCES}", instances).replace("{PRINTS}", prints))
    figures = ngspice(deck, tmp_path)
    one = np.array([figures[f"one{k}"] for k in range(count)])
    four = np.array([figures[f"four{k}"] for k in range(count)])
    ratio = (np.std(four) / np.mean(four)) / (np.std(one) / np.mean(one))
    print(f"spread of an array of four against one unit: {ratio:.2f}")
    assert np.std(one) > 0
    assert 0.35 < ratio < 0.7
