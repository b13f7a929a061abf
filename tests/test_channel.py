"""Channel model against its RLGC target"""

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"

spec = importlib.util.spec_from_file_location("channel_model", ROOT / "benches" / "channel.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

UI = 400e-12
EDGE = 30e-12
START = 1e-9
STOP = 22e-9
DT = 1e-12
R_SOURCE = 50.0
V_COMMON = 0.9

capture = None


@pytest.fixture(autouse=True, scope="session")
def progress(pytestconfig):
    global capture
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")


def report(message):
    # Print past pytest's capture so that progress shows while the tests run
    if capture is not None:
        with capture.global_and_fixture_disabled():
            print(message, flush=True)
    else:
        print(message, flush=True)


def pulse_wave(t):
    """One-UI differential pulse of 1 V with linear edges, starting at START."""
    rise = np.clip((t - START) / EDGE, 0, 1)
    fall = np.clip((t - START - UI) / EDGE, 0, 1)
    return rise - fall


def channel_response(f, r_skin):
    """Far-end differential voltage over source voltage, half circuit of one leg."""
    w = 2 * np.pi * f
    one, zero = np.ones_like(w, dtype=complex), np.zeros_like(w, dtype=complex)

    def cascade(first, second):
        a1, b1, c1, d1 = first
        a2, b2, c2, d2 = second
        return a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2

    package = (one, 1j * w * model.L_PACKAGE, zero, one)
    ball = (one, zero, 1j * w * model.C_BALL, one)

    # Take the DC limit of the line by hand because its shunt admittance is zero there
    line = [one.copy(), zero + model.R_DC * model.LENGTH, zero.copy(), one.copy()]
    positive = f > 0
    for part, value in zip(line, model.line_abcd(f[positive], r_skin)):
        part[positive] = value

    a, b, c, d = cascade(cascade(package, ball), line)
    load = 1 / (2 / model.R_RECEIVER + 1j * w * model.C_RECEIVER)
    return load / (a * load + b + R_SOURCE * (c * load + d))


def fft_pulse(r_skin):
    count = 2 ** 16
    t = np.arange(count) * DT
    spectrum = np.fft.rfft(pulse_wave(t)) * channel_response(np.fft.rfftfreq(count, DT), r_skin)
    return t, np.fft.irfft(spectrum, count)


def run_ngspice(folder):
    """Pulse, step and DC level of the channel, one instance each."""
    pulse_file = folder / "pulse.txt"
    step_file = folder / "step.txt"
    level_file = folder / "level.txt"
    for old in (pulse_file, step_file, level_file):
        if old.exists():
            old.unlink()
    deck = folder / "channel_pulse.sp"
    t1, t2 = START + EDGE, START + UI
    t3 = t2 + EDGE
    deck.write_text(f"""channel pulse and step response
.include {NETLIST}

* pulse through 50 ohm per leg
vpulse_p spp 0 pwl(0 {V_COMMON} {START} {V_COMMON} {t1} {V_COMMON + 0.5} {t2} {V_COMMON + 0.5} {t3} {V_COMMON})
vpulse_n spn 0 pwl(0 {V_COMMON} {START} {V_COMMON} {t1} {V_COMMON - 0.5} {t2} {V_COMMON - 0.5} {t3} {V_COMMON})
rpulse_p spp pulse_pad_p {R_SOURCE}
rpulse_n spn pulse_pad_n {R_SOURCE}
xpulse pulse_pad_p pulse_pad_n pulse_rx_p pulse_rx_n channel

* step from -0.5 V to 0.5 V differential
vstep_p ssp 0 pwl(0 {V_COMMON - 0.25} {START} {V_COMMON - 0.25} {t1} {V_COMMON + 0.25})
vstep_n ssn 0 pwl(0 {V_COMMON + 0.25} {START} {V_COMMON + 0.25} {t1} {V_COMMON - 0.25})
rstep_p ssp step_pad_p {R_SOURCE}
rstep_n ssn step_pad_n {R_SOURCE}
xstep step_pad_p step_pad_n step_rx_p step_rx_n channel

.control
set num_threads=1
op
wrdata {level_file} v(step_rx_p) v(step_rx_n)
tran {DT} {STOP} 0 {DT}
linearize
wrdata {pulse_file} v(pulse_rx_p)-v(pulse_rx_n)
wrdata {step_file} v(step_rx_p)-v(step_rx_n)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    tables = {}
    for name, path in (("pulse", pulse_file), ("step", step_file), ("level", level_file)):
        assert path.exists(), f"ngspice wrote no {name} result"
        table = np.atleast_2d(np.loadtxt(path))
        assert np.isfinite(table).all(), f"{name} result holds NaN"
        tables[name] = table
    assert tables["pulse"][-1, 0] > STOP * 0.99, "transient stopped early"
    return tables


def number(word):
    """Return the value of a netlist word such as 1.3e-09 or td=1.3e-09, else None."""
    try:
        return float(word.split("=")[-1])
    except ValueError:
        return None


def peak(t, v):
    """Return time and value of the largest sample, refined by a parabola."""
    i = int(np.argmax(v))
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return t[i] + shift * (t[1] - t[0]), y1 - 0.25 * (y0 - y2) * shift


@pytest.fixture(scope="module")
def skin():
    return model.solve_skin()


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    report(f"channel: ngspice pulse and step run in {folder}")
    return run_ngspice(folder)


def test_netlist_matches_generator(tmp_path):
    report("channel: regenerating the netlist")
    fresh = tmp_path / "channel.sp"
    model.write_netlist(fresh)

    # Compare values loosely because the fit may end a few ulps apart on another machine
    old_words = NETLIST.read_text().split()
    new_words = fresh.read_text().split()
    assert len(old_words) == len(new_words), "benches/channel.sp is stale, rerun benches/channel.py"
    for old, new in zip(old_words, new_words):
        if old == new:
            continue
        old_value, new_value = number(old), number(new)
        assert old_value is not None and new_value is not None, f"stale netlist at {old!r}"
        assert abs(new_value - old_value) <= 1e-3 * abs(old_value), f"stale value {old} against {new}"


def test_insertion_loss(tmp_path, skin):
    report("channel: ngspice .ac of the line")
    f, loss = model.ac_loss(tmp_path)
    at_rate = float(np.interp(model.F_LOSS, f, loss))
    target = -20 * np.log10(abs(model.line_s21(f, skin)))
    error = float(abs(loss - target).max())
    report(f"channel.loss_1g25_db = {at_rate:.3f}")
    report(f"channel.fit_error_db = {error:.3f}")
    assert abs(at_rate - model.LOSS_DB) <= 0.5
    assert error <= 0.5


def test_common_mode_dc(transient):
    level = transient["level"]
    common = 0.5 * (level[0, 1] + level[0, 3])
    report(f"channel.far_common_mode_v = {common:.4f}")
    assert abs(common - V_COMMON) < 1e-3


def test_pulse_response(transient, skin):
    report("channel: pulse response against the FFT of the RLGC target")
    t_sim, v_sim = transient["pulse"][:, 0], transient["pulse"][:, 1]
    t_fft, v_fft = fft_pulse(skin)
    time_sim, peak_sim = peak(t_sim, v_sim)
    time_fft, peak_fft = peak(t_fft, v_fft)
    report(f"channel.pulse_peak_v = {peak_sim:.4f}")
    report(f"channel.pulse_peak_target_v = {peak_fft:.4f}")
    report(f"channel.pulse_time_ns = {time_sim * 1e9:.4f}")
    report(f"channel.pulse_time_target_ns = {time_fft * 1e9:.4f}")
    assert abs(peak_sim / peak_fft - 1) <= 0.10
    assert abs(time_sim - time_fft) <= 20e-12


def test_step_settling(transient, skin):
    report("channel: step settling")
    t_pulse, v_pulse = transient["pulse"][:, 0], transient["pulse"][:, 1]
    cursor, _ = peak(t_pulse, v_pulse)
    t, v = transient["step"][:, 0], transient["step"][:, 1]
    level = transient["level"]
    dc = level[0, 1] - level[0, 3]
    dc_target = abs(channel_response(np.array([0.0]), skin)[0])
    report(f"channel.dc_gain = {-2 * dc:.4f}")
    report(f"channel.dc_gain_target = {dc_target:.4f}")
    assert abs(-2 * dc / dc_target - 1) < 0.01
    share = (v - dc) / (-2 * dc)

    # Build the target step from the pulse response, bit by bit
    t_fft, v_fft = fft_pulse(skin)

    def target_share(time):
        k = np.arange(0, int((time - START) / UI) + 2)
        samples = np.interp(time - k * UI, t_fft, v_fft, left=0)
        return samples.sum() / dc_target

    for bit in range(4, 9):
        time = cursor + (bit - 1) * UI
        report(f"channel.step_bit{bit}_share = {np.interp(time, t, share):.4f}")
        report(f"channel.step_bit{bit}_share_target = {target_share(time):.4f}")
    late = 20e-9
    report(f"channel.step_20ns_share = {np.interp(late, t, share):.4f}")
    report(f"channel.step_20ns_share_target = {target_share(late):.4f}")
    assert 0.8 < np.interp(late, t, share) <= 1.02
