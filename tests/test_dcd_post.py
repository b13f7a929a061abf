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
STOP = 9.4e-9


def square(even_bit, even_shift=0.0, odd_shift=0.0, stop=STOP, glitch=None):
    """Far-end rx_p and rx_n of a static pattern, each boundary's crossing moved by its parity's shift."""
    time = np.arange(0, stop, STEP)
    start = 0.13e-9
    index = np.floor((time - start) / UI).astype(int)
    bits = np.where(index % 2 == 0, even_bit, 1 - even_bit)
    diff = np.where(bits == 1, 0.25, -0.25)

    # linear edges 60 ps wide, centred on each moved boundary
    for boundary in range(1, int(stop / UI) + 1):
        centre = start + boundary * UI + (even_shift if boundary % 2 == 0 else odd_shift)
        after = 0.25 if (boundary % 2 == 0) == (even_bit == 1) else -0.25
        near = np.abs(time - centre) < 30e-12
        diff[near] = after * (time[near] - centre) / 30e-12
    if glitch is not None:
        diff[np.abs(time - glitch) < 10e-12] *= -1
    return time, 0.9 + diff / 2, 0.9 - diff / 2


def write(path, time, rx_p, rx_n):
    np.savetxt(path, np.column_stack([time, rx_p, time, rx_n]))


def write_pair(folder, shifts_1010, shifts_0101):
    write(folder / "dcd_1010.txt", *square(1, *shifts_1010))
    write(folder / "dcd_0101.txt", *square(0, *shifts_0101))


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "dcd_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.split("\n") if " = " in line)}


def test_known_mismatch(tmp_path):
    print("odd boundaries 3 ps late in 1010, even boundaries 5 ps late in 0101")
    write_pair(tmp_path, (0.0, 3e-12), (5e-12, 0.0))
    found = dcd_post.mismatches(tmp_path)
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
    write_pair(tmp_path, (5e-12, 0.0), (0.0, -3e-12))
    found = dcd_post.mismatches(tmp_path)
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
    write_pair(tmp_path, (0.0, 0.0), (4e-12, 4e-12))
    found = dcd_post.mismatches(tmp_path)
    assert max(np.abs(list(found.values()))) < 0.2e-12


def test_missing_file_fails(tmp_path):
    print("a pattern with no file must fail")
    write(tmp_path / "dcd_1010.txt", *square(1))
    with pytest.raises(measure.MeasureError):
        dcd_post.mismatches(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ui_mismatch_ps" not in done.stdout


def test_garbled_file_fails(tmp_path):
    print("a garbled file must fail")
    write(tmp_path / "dcd_0101.txt", *square(0))
    (tmp_path / "dcd_1010.txt").write_text("time rx_p\n0 nan 0\nnot a number\n")
    assert run_post(tmp_path).returncode != 0


def test_short_run_fails(tmp_path):
    print("a run that ends before the measured bits must fail")
    write(tmp_path / "dcd_1010.txt", *square(1, stop=6e-9))
    write(tmp_path / "dcd_0101.txt", *square(0))
    with pytest.raises(measure.MeasureError):
        dcd_post.mismatches(tmp_path)


def test_extra_crossing_fails(tmp_path):
    print("a glitch through zero inside a measured bit must fail")
    write(tmp_path / "dcd_1010.txt", *square(1, glitch=0.13e-9 + 15.3 * UI))
    write(tmp_path / "dcd_0101.txt", *square(0))
    with pytest.raises(measure.MeasureError):
        dcd_post.mismatches(tmp_path)
