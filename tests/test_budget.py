"""Jitter budget on pulses with known answers"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

UI_POINTS = int(round(budget.UI / budget.STEP))
Q_1E12 = 7.034
Q_2E12 = 6.934


def progress(message):
    print(f"[test_budget] {message}", flush=True)


def ideal_pulse(amplitude=0.1):
    """One UI at full height with no edges, so no ISI."""
    pulse = np.zeros(20 * UI_POINTS)
    pulse[5 * UI_POINTS:6 * UI_POINTS] = amplitude
    return pulse, 5 * UI_POINTS + UI_POINTS // 2


def triangle_pulse(amplitude=0.1):
    """Two UI wide, so one neighbour adds amplitude |x| at a phase x (UI) from the peak."""
    time = np.arange(20 * UI_POINTS) - 6 * UI_POINTS
    return amplitude * np.clip(1 - np.abs(time) / UI_POINTS, 0, None), 6 * UI_POINTS


def test_q_inverse():
    progress("Q inverse at 1e-12 and 1e-3")
    assert budget.q_inverse(1e-12) == pytest.approx(Q_1E12, abs=0.002)
    assert budget.q_inverse(1e-3) == pytest.approx(3.090, abs=0.002)


@pytest.mark.parametrize("jitter_ps", [3.0, 6.0])
def test_ideal_pulse_jitter_alone(jitter_ps):
    progress(f"ideal pulse, {jitter_ps} ps rms jitter, no noise, no mismatch")
    pulse, peak = ideal_pulse()
    figures = budget.budget(pulse, peak, jitter=jitter_ps * 1e-12, noise=0.0, mismatch=0.0)
    expected = 1 - 2 * Q_1E12 * jitter_ps * 1e-12 / budget.UI
    progress(f"  width {figures['eye_width_1e12_ui']:.4f} UI, expected {expected:.4f}")
    assert figures["eye_width_1e12_ui"] == pytest.approx(expected, abs=0.002)
    assert figures["isi_ui"] == pytest.approx(0.0, abs=0.002)
    assert figures["noise_ui"] == pytest.approx(0.0, abs=0.002)


def test_doubling_jitter_doubles_its_closure():
    pulse, peak = ideal_pulse()
    single = budget.budget(pulse, peak, jitter=3e-12, noise=0.0)
    double = budget.budget(pulse, peak, jitter=6e-12, noise=0.0)
    progress(f"closure {1 - single['eye_width_1e12_ui']:.4f} and {1 - double['eye_width_1e12_ui']:.4f} UI")
    assert 1 - double["eye_width_1e12_ui"] == pytest.approx(2 * (1 - single["eye_width_1e12_ui"]), rel=0.01)


def test_mismatch_takes_half():
    pulse, peak = ideal_pulse()
    plain = budget.budget(pulse, peak, jitter=3e-12, noise=0.0, mismatch=0.0)
    skewed = budget.budget(pulse, peak, jitter=3e-12, noise=0.0, mismatch=20e-12)
    progress(f"20 ps of even/odd mismatch takes {plain['eye_width_1e12_ui'] - skewed['eye_width_1e12_ui']:.4f} UI")
    assert plain["eye_width_1e12_ui"] - skewed["eye_width_1e12_ui"] == pytest.approx(0.025, abs=1e-6)


@pytest.mark.parametrize("noise_mv", [5.0, 10.0])
def test_triangle_with_noise(noise_mv):
    # The eye closes where 0.5 Q(A (1 - 2|x|) / sigma) = 1e-12, so the width is 1 - Q(2e-12) sigma / A.
    progress(f"triangle pulse of 100 mV with {noise_mv} mV rms noise, no jitter")
    pulse, peak = triangle_pulse(0.1)
    figures = budget.budget(pulse, peak, jitter=0.0, noise=noise_mv * 1e-3, mismatch=0.0)
    expected = 1 - Q_2E12 * noise_mv / 100
    progress(f"  width {figures['eye_width_1e12_ui']:.4f} UI, expected {expected:.4f}")
    assert figures["eye_width_1e12_ui"] == pytest.approx(expected, abs=0.01)
    assert figures["isi_ui"] == pytest.approx(0.0, abs=0.01)


def test_noise_closes_a_small_eye():
    # Q(5) is about 3e-7, far above 1e-12, so every phase fails
    pulse, peak = ideal_pulse(0.1)
    figures = budget.budget(pulse, peak, jitter=3e-12, noise=20e-3)
    progress(f"100 mV pulse in 20 mV rms noise: {figures['eye_width_1e12_ui']:.3f} UI")
    assert figures["eye_width_1e12_ui"] == 0.0


def test_open_width_in_both_orders():
    phases = np.linspace(-0.5, 0.5, 101)
    errors = np.where((phases > -0.3) & (phases < 0.1), 1e-20, 1e-3)
    width, left, right = budget.open_width(phases, errors)
    mirrored, left_mirrored, right_mirrored = budget.open_width(-phases[::-1], errors[::-1])
    progress(f"edges {left:.3f} to {right:.3f}, mirrored {left_mirrored:.3f} to {right_mirrored:.3f}")
    assert width == pytest.approx(0.4, abs=0.011)
    assert mirrored == pytest.approx(width)
    assert left == pytest.approx(-right_mirrored) and right == pytest.approx(-left_mirrored)
    assert left < right


def test_negative_inputs_fail():
    pulse, peak = ideal_pulse()
    with pytest.raises(budget.BudgetError):
        budget.budget(pulse, peak, jitter=-1e-12)


def test_garbled_params_fail(tmp_path):
    good = (ROOT / "model" / "typical" / "params.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(re.sub(r"^edge_ps \S+", "edge_ps 12O", good, flags=re.M))
    assert "edge_ps 12O" in garbled.read_text()
    with pytest.raises(budget.BudgetError):
        budget.read_params(garbled)
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line for line in good.split("\n") if not line.startswith("vod_mv_c7 ")))
    with pytest.raises(budget.BudgetError):
        budget.read_params(missing)
    with pytest.raises(budget.BudgetError):
        budget.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("lag_ps", [150.0, 300.0])
def test_delivered_current_is_gm1_then_gm2_the_lag_later(lag_ps):
    # ramp 120 ps, Gm1 62.5 %: Gm1's ramp alone until the lag, then Gm2's the same way
    shape = budget.delivered_current(120e-12, 0.625, lag_ps * 1e-12, 600e-12)
    at = lambda ps: shape[int(round(ps * 1e-12 / budget.STEP))]
    progress(f"lag {lag_ps:g} ps: {at(60):.4f} at 60 ps, {at(lag_ps):.4f} at the lag, "
             f"{at(lag_ps + 60):.4f} 60 ps later, {at(lag_ps + 120):.4f} at its end")
    assert at(60) == pytest.approx(0.3125)
    assert at(lag_ps) == pytest.approx(0.625)
    assert at(lag_ps + 60) == pytest.approx(0.8125)
    assert at(lag_ps + 120) == pytest.approx(1.0)


def test_negative_lag_fails(tmp_path):
    params = tmp_path / "params.txt"
    good = (ROOT / "model" / "typical" / "params.txt").read_text()
    params.write_text(re.sub(r"^gm2_lag_ps_t2 \S+", "gm2_lag_ps_t2 -40", good, flags=re.M))
    assert "gm2_lag_ps_t2 -40" in params.read_text()
    with pytest.raises(budget.BudgetError, match="gm2_lag_ps"):
        budget.read_params(params)


def test_garbled_step_fails(tmp_path):
    step = tmp_path / "step.txt"
    step.write_text("\n".join(f"{k * 1e-11:.3e} {min(k, 50) * 1e-3:.3e}" for k in range(200)) + "\n0 x\n")
    with pytest.raises(budget.BudgetError):
        budget.read_step(step)
    step.write_text("\n".join(f"{(200 - k) * 1e-11:.3e} 0.1" for k in range(200)) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_step(step)


def test_command(tmp_path):
    progress("budget command on the typical files")
    png = tmp_path / "bathtub.png"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                           "--params", str(ROOT / "model" / "typical" / "params.txt"),
                           "--channel", str(ROOT / "model" / "typical" / "channel_step.txt"),
                           "--png", str(png)], capture_output=True, text=True, timeout=300)
    for line in (done.stdout + done.stderr).splitlines():
        progress("  " + line)
    assert done.returncode == 0
    width = float(done.stdout.split("eye_width_1e12_ui = ")[1].split()[0])
    assert 0.3 < width < 0.9
    assert png.exists() and png.stat().st_size < 100 * 1024


def test_command_fails_on_garbled_params(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("edge_ps 120 3\n")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--params", str(params),
                           "--channel", str(ROOT / "model" / "typical" / "channel_step.txt")],
                          capture_output=True, text=True, timeout=60)
    progress("garbled params: " + done.stderr.strip())
    assert done.returncode != 0
    assert "eye_width_1e12_ui" not in done.stdout
