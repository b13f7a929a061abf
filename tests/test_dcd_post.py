"""UI mismatch of the dcd bench on far-end files with known crossings"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import dcd_post  # noqa: E402
import measure  # noqa: E402

UI = 400e-12
STEP = 2e-12
STOP = 17.8e-9
START = 0.13e-9


def far_end(shifts_1010=(0.0, 0.0), shifts_0101=(0.0, 0.0), switch=22, stop=STOP, glitch=None):
    """Far-end rx_p and rx_n of 1010 then 0101 from bit switch, each crossing moved by its pattern's
    shift for its boundary's parity (even, odd)."""
    time = np.arange(0, stop, STEP)
    count = int(stop / UI) + 2
    sent = dcd_post.stream(count, switch)
    index = np.clip(np.floor((time - START) / UI).astype(int), 0, None)
    diff = np.where(sent[index] == 1, 0.25, -0.25)

    # linear edges 60 ps wide, centred on each moved boundary
    for boundary in range(1, count):
        if sent[boundary] == sent[boundary - 1]:
            continue
        shifts = shifts_1010 if boundary < switch else shifts_0101
        centre = START + boundary * UI + shifts[boundary % 2]
        after = 0.25 if sent[boundary] == 1 else -0.25
        near = np.abs(time - centre) < 30e-12
        diff[near] = after * (time[near] - centre) / 30e-12
    if glitch is not None:
        diff[np.abs(time - glitch) < 10e-12] *= -1
    return time, 0.9 + diff / 2, 0.9 - diff / 2


def write(folder, time, rx_p, rx_n):
    np.savetxt(folder / dcd_post.FILE, np.column_stack([time, rx_p, time, rx_n]))


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "dcd_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.split("\n") if " = " in line)}


def test_known_mismatch(tmp_path):
    print("odd boundaries 3 ps late in 1010, even boundaries 5 ps late in 0101")
    write(tmp_path, *far_end((0.0, 3e-12), (5e-12, 0.0)))
    found, switch = dcd_post.mismatches(tmp_path / dcd_post.FILE)
    assert switch == 22
    assert found["1010"] == pytest.approx(6e-12, abs=0.3e-12)
    assert found["0101"] == pytest.approx(-10e-12, abs=0.3e-12)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    output = figures(done.stdout)
    assert output["ui_mismatch_ps"] == pytest.approx(2.0, abs=0.3)
    assert output["ui_even_odd_ps"] == pytest.approx(-2.0, abs=0.3)
    assert output["ui_high_low_ps"] == pytest.approx(8.0, abs=0.3)


def test_both_orders(tmp_path):
    print("unequal mismatches in the two patterns, and early as well as late boundaries")
    write(tmp_path, *far_end((5e-12, 0.0), (0.0, -3e-12)))
    found, _ = dcd_post.mismatches(tmp_path / dcd_post.FILE)
    assert found["1010"] == pytest.approx(-10e-12, abs=0.3e-12)
    assert found["0101"] == pytest.approx(-6e-12, abs=0.3e-12)
    output = figures(run_post(tmp_path).stdout)
    assert output["ui_mismatch_1010_ps"] == pytest.approx(10.0, abs=0.3)
    assert output["ui_mismatch_0101_ps"] == pytest.approx(6.0, abs=0.3)
    assert output["ui_mismatch_ps"] == pytest.approx(8.0, abs=0.3)
    assert output["ui_even_odd_ps"] == pytest.approx(-8.0, abs=0.3)
    assert output["ui_high_low_ps"] == pytest.approx(-2.0, abs=0.3)


def test_equal_uis_read_zero(tmp_path):
    print("a square wave with equal UIs reads no mismatch")
    write(tmp_path, *far_end((0.0, 0.0), (4e-12, 4e-12)))
    found, _ = dcd_post.mismatches(tmp_path / dcd_post.FILE)
    assert max(np.abs(list(found.values()))) < 0.2e-12


def test_later_switch_moves_the_second_window(tmp_path):
    print("a double bit at bit 24 puts the 0101 window at bits 34 to 43")
    shifts = ((0.0, 2e-12), (0.0, -2e-12))
    write(tmp_path, *far_end(*shifts, switch=24, stop=STOP + 2 * UI))
    found, switch = dcd_post.mismatches(tmp_path / dcd_post.FILE)
    assert switch == 24
    assert found["1010"] == pytest.approx(4e-12, abs=0.3e-12)
    assert found["0101"] == pytest.approx(-4e-12, abs=0.3e-12)


def test_missing_file_fails(tmp_path):
    print("a run with no far-end file must fail")
    with pytest.raises(measure.MeasureError):
        dcd_post.mismatches(tmp_path / dcd_post.FILE)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ui_mismatch_ps" not in done.stdout


def test_garbled_file_fails(tmp_path):
    print("a garbled file must fail")
    (tmp_path / dcd_post.FILE).write_text("time rx_p\n0 nan 0\nnot a number\n")
    assert run_post(tmp_path).returncode != 0


def test_short_run_fails(tmp_path):
    print("a run that ends before the 0101 window must fail")
    write(tmp_path, *far_end(stop=16e-9))
    with pytest.raises(measure.MeasureError, match="before the 0101 window"):
        dcd_post.mismatches(tmp_path / dcd_post.FILE)


def test_no_double_bit_fails(tmp_path):
    print("a 1010 pattern that never shifts must fail")
    write(tmp_path, *far_end(switch=100))
    with pytest.raises(measure.MeasureError, match="no double bit"):
        dcd_post.mismatches(tmp_path / dcd_post.FILE)


def test_double_one_fails(tmp_path):
    print("a double bit of ones on an odd bit must fail")
    write(tmp_path, *far_end(switch=23))
    with pytest.raises(measure.MeasureError, match="not on a low even bit"):
        dcd_post.mismatches(tmp_path / dcd_post.FILE)


@pytest.mark.parametrize("bit", [15.3, 35.3])
def test_extra_crossing_fails(tmp_path, bit):
    print(f"a glitch through zero inside measured bit {int(bit)} must fail")
    write(tmp_path, *far_end(glitch=START + bit * UI))
    with pytest.raises(measure.MeasureError):
        dcd_post.mismatches(tmp_path / dcd_post.FILE)
