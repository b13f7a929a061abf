#!/usr/bin/env python3
"""Eye width budget at 1e-12 from the model's pulse response"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

UI = 400e-12
STEP = 1e-12
TARGET_BER = 1e-12
CLOCK_JITTER = 3e-12      # s rms, assumed
FAR_NOISE = 5e-3          # V rms at the far end, assumed
REQUIRED_UI = 0.45        # the specification's eye width at 1e-12
DUTY_CYCLE = 80e-12       # s, high/low skew allowance, held at 3 sigma by the dcd bench's own row
PHASES = 200              # sampling phases across one UI
BIN = 0.2e-3              # V, histogram bin of the ISI distribution
PRE_CURSORS = 2

PARAM_SCALARS = ("i_gm1_ua", "i_gm2_ua", "edge_ps", "dc_code")
TAP_KEYS = ("tap_main_ratio", "tap_ratio", "tap_edge_ps", "tap_delay_ps")
WEIGHTS = range(1, 4)


class BudgetError(Exception):
    """An input that can't give the budget."""


def say(text):
    print(f"budget: {text}", flush=True)


def read_params(path):
    """Model parameters as a dict; every line must be a key and one number."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"can't read {path}: {error}") from None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BudgetError(f"{path} line {number} is not a key and a number: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise BudgetError(f"{path} line {number} is not a key and a number: {line!r}") from None
    missing = [key for key in PARAM_SCALARS if key not in values]
    missing += [f"vod_mv_c{code}" for code in range(32) if f"vod_mv_c{code}" not in values]
    missing += [f"gm2_lag_ps_t{trim}" for trim in range(4) if f"gm2_lag_ps_t{trim}" not in values]
    missing += [f"{key}_w{weight}" for key in TAP_KEYS for weight in WEIGHTS if f"{key}_w{weight}" not in values]
    if missing:
        raise BudgetError(f"{path} lacks {', '.join(missing[:4])}")
    if any(values[f"gm2_lag_ps_t{trim}"] <= 0 for trim in range(4)):
        raise BudgetError("every gm2_lag_ps must be positive")
    if values["edge_ps"] <= 0 or values["i_gm1_ua"] <= 0 or values["i_gm2_ua"] < 0:
        raise BudgetError("edge_ps and the Gm1 current must be positive")
    for weight in WEIGHTS:
        main, tap = values[f"tap_main_ratio_w{weight}"], values[f"tap_ratio_w{weight}"]
        if not (1 < main < 2 and 0 < tap < main - 0.5):
            raise BudgetError(f"tap_main_ratio_w{weight} {main:g} and tap_ratio_w{weight} {tap:g} are out of range")
        if values[f"tap_edge_ps_w{weight}"] <= 0 or abs(values[f"tap_delay_ps_w{weight}"]) >= UI * 1e12:
            raise BudgetError(f"tap_edge_ps_w{weight} must be positive and tap_delay_ps_w{weight} under a UI")
    return values


def read_step(path):
    """Channel step response: time (s) and far-end volts for a 1 mA step."""
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"can't read {path}: {error}") from None
    if table.shape[0] < 100 or table.shape[1] != 2:
        raise BudgetError(f"{path} is not two columns of at least 100 rows")
    time, volts = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(time) > 0)):
        raise BudgetError(f"{path} has non-finite values or a time column that does not rise")
    if volts[-1] <= 0:
        raise BudgetError(f"{path} does not settle above 0 V")
    return time, volts


def delivered_current(ramp, fraction, lag, length, start=0.0):
    """Share of a current change delivered after each STEP: Gm1's ramp from start, then Gm2's the lag later."""
    time = np.arange(int(round(length / STEP))) * STEP - round(start / STEP) * STEP
    edge = np.clip(time / ramp, 0, 1)
    delayed = np.clip((time - round(lag / STEP) * STEP) / ramp, 0, 1)
    return fraction * edge + (1 - fraction) * delayed


def tap_starts(params, weight):
    """Starts (s) of the main pairs' and the tap's ramps after the bit edge, as the model places them.

    The tap's ramp is centred tap_delay_ps behind the middle of Gm1's. A tap that would start
    before the bit edge starts on it, and the main ramp starts late by as much.
    """
    if weight == 0:
        return 0.0, 0.0
    start = (params[f"tap_delay_ps_w{weight}"] + params["edge_ps"] / 0.8 / 2
             - params[f"tap_edge_ps_w{weight}"] / 0.8 / 2)
    start = round(start) * 1e-12
    return max(-start, 0.0), max(start, 0.0)


def step_through(step, shape):
    """The step response convolved with the derivative of a delivered-current shape."""
    derivative = np.diff(np.concatenate(([0.0], shape)))
    size = 1 << int(math.ceil(math.log2(len(step) + len(derivative))))
    return np.fft.irfft(np.fft.rfft(step, size) * np.fft.rfft(derivative, size), size)[:len(step)]


def pulse_response(params, step_time, step_volts, code=None, trim=0, weight=0):
    """Far-end one-UI pulse (V) on the STEP grid for the code's held swing, and its peak index.

    With a weight the main pairs carry tap_main_ratio of the current and the tap, driven by the
    bit before, takes tap_ratio of it the other way one UI later.
    """
    code = int(params["dc_code"] if code is None else code)
    fraction = params["i_gm1_ua"] / (params["i_gm1_ua"] + params["i_gm2_ua"])
    lag = params[f"gm2_lag_ps_t{trim}"] * 1e-12
    ramp = params["edge_ps"] * 1e-12 / 0.8
    main_start, tap_start = tap_starts(params, weight)

    # step on a uniform grid, then convolved with the delivered current's derivative
    grid = np.arange(0, step_time[-1], STEP)
    step = np.interp(grid, step_time, step_volts, left=0.0)
    response = step_through(step, delivered_current(ramp, fraction, lag, 2 * (ramp + lag) + main_start, main_start))

    # held current gives the code's VOD at DC with the tap off
    current_ma = params[f"vod_mv_c{code}"] * 1e-3 / step_volts[-1]
    shift = int(round(UI / STEP))

    def one_ui(wave):
        return wave - np.concatenate((np.zeros(shift), wave[:-shift]))

    pulse = current_ma * one_ui(response)
    if weight:
        tap_ramp = params[f"tap_edge_ps_w{weight}"] * 1e-12 / 0.8
        tap = step_through(step, delivered_current(tap_ramp, 1.0, 0.0, 2 * tap_ramp + tap_start, tap_start))
        pulse = (params[f"tap_main_ratio_w{weight}"] * pulse
                 - params[f"tap_ratio_w{weight}"] * current_ma * np.concatenate((np.zeros(shift), one_ui(tap)[:-shift])))
    return pulse, int(np.argmax(pulse))


def isi_error(pulse, peak, noise):
    """Error probability of the ISI and noise alone at each phase across one UI.

    The phases run from half a UI before the pulse's peak to half a UI after it. Each cursor is
    +-h with equal odds; cursors smaller than a bin are lumped into a Gaussian with the noise.
    """
    shift = int(round(UI / STEP))
    offsets = np.arange(PHASES) * shift // PHASES - shift // 2
    errors = np.zeros(PHASES)
    for column, offset in enumerate(offsets):
        index = peak + offset + shift * np.arange(-PRE_CURSORS, (len(pulse) - peak - offset) // shift)
        index = index[(index >= 0) & (index < len(pulse))]
        cursors = pulse[index]
        main = pulse[peak + offset]
        others = cursors[index != peak + offset]
        large = others[np.abs(others) >= BIN / 2]
        spread = math.sqrt(noise ** 2 + float(np.sum(others[np.abs(others) < BIN / 2] ** 2)))

        # distribution of the large cursors on a grid of bins
        moves = np.rint(large / BIN).astype(int)
        reach = int(np.sum(np.abs(moves))) + 1
        density = np.zeros(2 * reach + 1)
        density[reach] = 1.0
        for move in moves:
            density = 0.5 * (np.roll(density, move) + np.roll(density, -move))
        levels = (np.arange(2 * reach + 1) - reach) * BIN

        # a one is wrong where main + ISI + noise < 0, and a zero mirrors it
        margin = main + levels
        if spread > 0:
            tail = 0.5 * np.array([math.erfc(value / (spread * math.sqrt(2))) for value in margin])
        else:
            tail = (margin <= 0).astype(float)
        errors[column] = float(np.sum(density * tail))
    return offsets * STEP / UI, errors


def open_width(phases, errors, ber=TARGET_BER):
    """Width (UI) of the run of phases through the best one with errors below ber, edges interpolated."""
    best = int(np.argmin(errors))
    if errors[best] >= ber:
        return 0.0, best, best
    log = np.log10(np.maximum(errors, 1e-300))
    target = math.log10(ber)
    step = phases[1] - phases[0]
    edges = []
    for direction in (-1, 1):
        index = best
        while 0 <= index + direction < len(phases) and errors[index + direction] < ber:
            index += direction
        if not 0 <= index + direction < len(phases):
            edges.append(phases[index] + direction * step / 2)
            continue
        inside, outside = log[index], log[index + direction]
        share = (target - inside) / (outside - inside) if outside != inside else 0.5
        edges.append(phases[index] + direction * step * share)
    return min(edges[1] - edges[0], 1.0), edges[0], edges[1]


def q_inverse(ber):
    """x with 0.5 erfc(x / sqrt 2) = ber, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def budget(pulse, peak, jitter=CLOCK_JITTER, noise=FAR_NOISE, mismatch=0.0, duty_cycle=0.0):
    """Eye width at 1e-12 and its closures, all in UI.

    ISI and far-end noise are taken statistically at each phase. Random jitter, the even/odd
    mismatch and the duty-cycle skew are then taken off as in the dual-Dirac model: 2 Q(1e-12)
    sigma for the jitter, counted on every bit boundary, half the mismatch for the shorter UI,
    and half the skew for the shorter of a high and a low bit.
    """
    terms = {"jitter": jitter, "noise": noise, "mismatch": mismatch, "duty cycle": duty_cycle}
    for name, value in terms.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise BudgetError(f"{name} must be a number and not negative, not {value}")
    phases, clean = isi_error(pulse, peak, 0.0)
    _, noisy = isi_error(pulse, peak, noise)
    isi_width, _, _ = open_width(phases, clean)
    noise_width, left, right = open_width(phases, noisy)
    random = 2 * q_inverse(TARGET_BER) * jitter / UI
    even_odd = mismatch / 2 / UI
    high_low = duty_cycle / 2 / UI
    width = max(noise_width - random - even_odd - high_low, 0.0)
    deterministic = even_odd + high_low
    return {
        "isi_ui": 1 - isi_width,
        "noise_ui": isi_width - noise_width,
        "random_jitter_ui": random,
        "even_odd_ui": even_odd,
        "duty_cycle_ui": high_low,
        "eye_width_1e12_ui": width,
        "margin_ui": width - REQUIRED_UI,
        "edges": (left + deterministic / 2, right - deterministic / 2),
        "phases": phases,
        "noisy": noisy,
    }


def bathtub(figures, jitter, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # dual-Dirac bathtub on the ISI and noise edges
    phase = np.linspace(-0.5, 0.5, 401)
    left, right = figures["edges"]
    sigma = jitter / UI
    if sigma > 0:
        total = np.array([0.5 * math.erfc((x - left) / sigma / math.sqrt(2))
                          + 0.5 * math.erfc((right - x) / sigma / math.sqrt(2)) for x in phase])
    else:
        total = np.where((phase > left) & (phase < right), 0.0, 0.5)
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    axes.semilogy(figures["phases"], np.maximum(figures["noisy"], 1e-18), "--", label="ISI and noise")
    axes.semilogy(phase, np.maximum(total, 1e-18), label="with random jitter")
    axes.axhline(TARGET_BER, color="gray", linewidth=0.6)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase from the pulse peak (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"model estimate: {figures['eye_width_1e12_ui']:.3f} UI at 1e-12", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--channel", required=True, help="channel step response from model/channel.py")
    parser.add_argument("--code", type=int, help="DAC code (the file's dc_code if not given)")
    parser.add_argument("--trim", type=int, default=0, choices=range(4))
    parser.add_argument("--tap", type=int, default=0, choices=range(4), help="TAP weight (default: 0, the tap off)")
    parser.add_argument("--jitter-ps", type=float, default=CLOCK_JITTER * 1e12, help="clock jitter, ps rms")
    parser.add_argument("--noise-mv", type=float, default=FAR_NOISE * 1e3, help="far-end noise, mV rms")
    parser.add_argument("--mismatch-ps", type=float, default=20.0,
                        help="even/odd UI mismatch, ps (the model has none of its own, so the specification's limit)")
    parser.add_argument("--duty-cycle-ps", type=float, default=DUTY_CYCLE * 1e12,
                        help="high/low skew of the data edges, ps (default: the allowance that the dcd bench's row holds)")
    parser.add_argument("--png", help="bathtub plot to write")
    args = parser.parse_args()
    try:
        params = read_params(args.params)
        step_time, step_volts = read_step(args.channel)
        code = int(params["dc_code"]) if args.code is None else args.code
        if not 0 <= code <= 31:
            raise BudgetError(f"code {code} out of range")
        say(f"pulse response at code {code}, trim {args.trim}, tap {args.tap}")
        pulse, peak = pulse_response(params, step_time, step_volts, code, args.trim, args.tap)
        jitter, noise = args.jitter_ps * 1e-12, args.noise_mv * 1e-3
        figures = budget(pulse, peak, jitter, noise, args.mismatch_ps * 1e-12, args.duty_cycle_ps * 1e-12)
    except BudgetError as error:
        print(f"budget: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    say(f"estimate from the model, assuming {args.jitter_ps:g} ps rms clock jitter, {args.noise_mv:g} mV rms"
        f" far-end noise, {args.mismatch_ps:g} ps even/odd mismatch and {args.duty_cycle_ps:g} ps high/low skew")
    say(f"  pulse peak {pulse[peak] * 1e3:.1f} mV")
    for name, key in (("ISI", "isi_ui"), ("noise", "noise_ui"), ("random jitter", "random_jitter_ui"),
                      ("even/odd mismatch", "even_odd_ui"), ("duty cycle", "duty_cycle_ui")):
        say(f"  {name:18s} {figures[key]:6.3f} UI")
    say(f"  {'width at 1e-12':18s} {figures['eye_width_1e12_ui']:6.3f} UI")
    say(f"  {'margin over 0.45':18s} {figures['margin_ui']:6.3f} UI")
    print(f"duty_cycle_ui = {figures['duty_cycle_ui']:.4f}")
    print(f"eye_width_1e12_ui = {figures['eye_width_1e12_ui']:.3f}")
    if args.png:
        bathtub(figures, jitter, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
