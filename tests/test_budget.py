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


def test_duty_cycle_takes_half():
    pulse, peak = ideal_pulse()
    plain = budget.budget(pulse, peak, jitter=3e-12, noise=0.0)
    skewed = budget.budget(pulse, peak, jitter=3e-12, noise=0.0, duty_cycle=14e-12)
    closure = plain["eye_width_1e12_ui"] - skewed["eye_width_1e12_ui"]
    progress(f"14 ps of high/low skew takes {closure:.4f} UI, printed as {skewed['duty_cycle_ui']:.4f} UI")
    assert closure == pytest.approx(0.0175, abs=1e-6)
    assert skewed["duty_cycle_ui"] == pytest.approx(0.0175, abs=1e-6)


def test_duty_cycle_adds_to_the_mismatch():
    pulse, peak = ideal_pulse()
    plain = budget.budget(pulse, peak, jitter=3e-12, noise=0.0)
    both = budget.budget(pulse, peak, jitter=3e-12, noise=0.0, mismatch=20e-12, duty_cycle=14e-12)
    only_skew = budget.budget(pulse, peak, jitter=3e-12, noise=0.0, duty_cycle=34e-12)
    progress(f"20 ps even/odd and 14 ps high/low take {plain['eye_width_1e12_ui'] - both['eye_width_1e12_ui']:.4f} UI")
    assert plain["eye_width_1e12_ui"] - both["eye_width_1e12_ui"] == pytest.approx(0.0425, abs=1e-6)
    assert only_skew["eye_width_1e12_ui"] == pytest.approx(both["eye_width_1e12_ui"], abs=1e-9)
    left, right = both["edges"]
    plain_left, plain_right = plain["edges"]
    assert left - plain_left == pytest.approx(0.0425 / 2, abs=1e-6)
    assert plain_right - right == pytest.approx(0.0425 / 2, abs=1e-6)


@pytest.mark.parametrize("value", [-14e-12, None, float("nan")])
def test_bad_duty_cycle_fails(value):
    progress(f"high/low skew of {value} must fail")
    pulse, peak = ideal_pulse()
    with pytest.raises(budget.BudgetError, match="duty cycle"):
        budget.budget(pulse, peak, duty_cycle=value)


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


def flat_params(weight_delay_ps=0.0, tap_edge_ps=80.0):
    """Gm1 alone on a 100 ps ramp into 1 mA of held current, the tap at 0.07, 0.11 and 0.18 of it."""
    params = {"i_gm1_ua": 1000.0, "i_gm2_ua": 0.0, "edge_ps": 80.0, "dc_code": 0.0, "vod_mv_c0": 100.0}
    params.update({f"gm2_lag_ps_t{trim}": 50.0 for trim in range(4)})
    for weight, (main, tap) in enumerate(((1.07, 0.07), (1.11, 0.11), (1.18, 0.18)), 1):
        params.update({f"tap_main_ratio_w{weight}": main, f"tap_ratio_w{weight}": tap,
                       f"tap_edge_ps_w{weight}": tap_edge_ps, f"tap_delay_ps_w{weight}": weight_delay_ps})
    return params


def flat_step():
    """A channel that passes 0.1 V for 1 mA 1 ns late, with no loss."""
    time = np.arange(0, 20e-9, budget.STEP)
    return time, np.where(time >= 1e-9, 0.1, 0.0)


@pytest.mark.parametrize("weight, main, tap", [(1, 1.07, 0.07), (2, 1.11, 0.11), (3, 1.18, 0.18)])
def test_tap_takes_its_share_one_ui_later(weight, main, tap):
    # main pulse full from 1100 to 1400 ps, the tap's full from 1500 to 1800 ps
    pulse, peak = budget.pulse_response(flat_params(), *flat_step(), code=0, trim=0, weight=weight)
    at = lambda ps: pulse[int(round(ps * 1e-12 / budget.STEP))]
    progress(f"TAP {weight}: {at(1250) * 1e3:.2f} mV in the bit, {at(1600) * 1e3:.2f} mV one UI later")
    assert pulse[peak] == pytest.approx(0.1 * main)
    assert at(1250) == pytest.approx(0.1 * main)
    assert at(1600) == pytest.approx(-0.1 * tap)
    assert at(1900) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("delay_ps, main_start_ps, tap_start_ps", [(40.0, 0.0, 40.0), (-40.0, 40.0, 0.0), (0.0, 0.0, 0.0)])
def test_tap_delay_places_its_ramp(delay_ps, main_start_ps, tap_start_ps):
    params = flat_params(delay_ps)
    main_start, tap_start = budget.tap_starts(params, 2)
    assert (main_start * 1e12, tap_start * 1e12) == pytest.approx((main_start_ps, tap_start_ps))
    assert budget.tap_starts(params, 0) == (0.0, 0.0)

    # The tap's ramp runs from 1400 ps + its start, and the main pulse's fall from 1400 ps + the main's start.
    pulse, peak = budget.pulse_response(params, *flat_step(), code=0, trim=0, weight=2)
    at = lambda ps: pulse[int(round(ps * 1e-12 / budget.STEP))]
    assert at(1050 + main_start_ps) == pytest.approx(0.1 * 1.11 / 2)
    middle = 1450 + max(delay_ps, 0.0)
    main_left = max(0.0, min(1.0, (1500 + main_start_ps - middle) / 100))
    assert at(middle) == pytest.approx(0.1 * 1.11 * main_left - 0.1 * 0.11 * 0.5)


def test_tap_edge_sets_its_ramp():
    # a 200 ps tap ramp (160 ps 10 to 90 %) centred on the main's middle starts 50 ps before it
    params = flat_params(0.0, tap_edge_ps=160.0)
    assert [value * 1e12 for value in budget.tap_starts(params, 1)] == pytest.approx([50.0, 0.0])


def test_bad_tap_params_fail(tmp_path):
    good = (ROOT / "model" / "typical" / "params.txt").read_text()
    for pattern, value in ((r"^tap_ratio_w2 \S+\n", ""), (r"^tap_main_ratio_w1 \S+", "tap_main_ratio_w1 0.95"),
                           (r"^tap_ratio_w3 \S+", "tap_ratio_w3 -0.18"), (r"^tap_delay_ps_w1 \S+", "tap_delay_ps_w1 410")):
        params = tmp_path / "params.txt"
        params.write_text(re.sub(pattern, value, good, flags=re.M))
        assert params.read_text() != good
        with pytest.raises(budget.BudgetError, match="tap"):
            budget.read_params(params)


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
                           "--duty-cycle-ps", "0", "--png", str(png)], capture_output=True, text=True, timeout=300)
    for line in (done.stdout + done.stderr).splitlines():
        progress("  " + line)
    assert done.returncode == 0
    width = float(done.stdout.split("eye_width_1e12_ui = ")[1].split()[0])
    assert 0.3 < width < 0.9
    assert png.exists() and png.stat().st_size < 100 * 1024


def test_command_at_a_weight(tmp_path):
    widths = {}
    for weight in (0, 2):
        done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                               "--params", str(ROOT / "model" / "typical" / "params.txt"),
                               "--channel", str(ROOT / "model" / "typical" / "channel_step.txt"), "--tap", str(weight)],
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stderr
        widths[weight] = float(done.stdout.split("eye_width_1e12_ui = ")[1].split()[0])
    progress(f"1e-12 width {widths[0]:.3f} UI with the tap off and {widths[2]:.3f} UI at TAP 2")
    assert widths[2] > widths[0]
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                           "--params", str(ROOT / "model" / "typical" / "params.txt"),
                           "--channel", str(ROOT / "model" / "typical" / "channel_step.txt"), "--tap", "4"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


def test_command_takes_the_allowance():
    widths, terms = {}, {}
    for skew in (None, 0.0):
        extra = [] if skew is None else ["--duty-cycle-ps", str(skew)]
        done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                               "--params", str(ROOT / "model" / "typical" / "params.txt"),
                               "--channel", str(ROOT / "model" / "typical" / "channel_step.txt"), *extra],
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stderr
        widths[skew] = float(done.stdout.split("eye_width_1e12_ui = ")[1].split()[0])
        terms[skew] = float(done.stdout.split("duty_cycle_ui = ")[1].split()[0])
    progress(f"1e-12 width {widths[None]:.3f} UI with the allowance and {widths[0.0]:.3f} UI without it")
    assert terms[None] == pytest.approx(budget.DUTY_CYCLE / 2 / budget.UI, abs=1e-4)
    assert terms[0.0] == 0.0
    assert widths[0.0] - widths[None] == pytest.approx(terms[None], abs=0.0015)


@pytest.mark.parametrize("value", [[], ["nan"], ["-5"]])
def test_command_fails_without_a_duty_cycle(value):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                           "--params", str(ROOT / "model" / "typical" / "params.txt"),
                           "--channel", str(ROOT / "model" / "typical" / "channel_step.txt"),
                           "--duty-cycle-ps", *value], capture_output=True, text=True, timeout=300)
    progress(f"--duty-cycle-ps {' '.join(value) or '(no value)'}: exit {done.returncode}")
    assert done.returncode != 0
    assert "eye_width_1e12_ui" not in done.stdout


def test_command_fails_on_garbled_params(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("edge_ps 120 3\n")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), "--params", str(params),
                           "--channel", str(ROOT / "model" / "typical" / "channel_step.txt")],
                          capture_output=True, text=True, timeout=60)
    progress("garbled params: " + done.stderr.strip())
    assert done.returncode != 0
    assert "eye_width_1e12_ui" not in done.stdout
