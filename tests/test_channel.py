"""Channel against its own S21"""

import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"

spec = importlib.util.spec_from_file_location("channel_model", ROOT / "benches" / "channel.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

spec = importlib.util.spec_from_file_location("model_channel", ROOT / "model" / "channel.py")
model_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_step)

UI = 400e-12
EDGE = 30e-12
START = 1e-9
STOP = 22e-9
DT = 1e-12
R_SOURCE = 50.0
V_COMMON = 0.9
I_STEP = 1e-3
C_OUT = 1e-12

# far-end termination matched to both modes: legs to ground at the even impedance, and across
R_TERM_GROUND = model.Z_EVEN
R_TERM_ACROSS = 2 * model.Z_ODD * model.Z_EVEN / (model.Z_EVEN - model.Z_ODD)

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


def pads_to_receiver(f, values):
    """ABCD of the odd-mode half circuit from a pad to the receiver, and the receiver's half load."""
    w = 2 * np.pi * f
    one, zero = np.ones_like(w, dtype=complex), np.zeros_like(w, dtype=complex)
    package = (one, 1j * w * model.L_PACKAGE, zero, one)
    ball = (one, zero, 1j * w * model.C_BALL, one)
    abcd = model.cascade(model.cascade(package, ball), model.line_abcd(f, values))
    return abcd, 1 / (2 / model.R_RECEIVER + 1j * w * model.C_RECEIVER)


def channel_response(f, values):
    """Far-end differential voltage over source voltage, odd-mode half circuit of the channel."""
    (a, b, c, d), load = pads_to_receiver(f, values)
    return load / (a * load + b + R_SOURCE * (c * load + d))


def current_response(f, values):
    """Far-end differential voltage over the current into each pad, odd-mode half circuit."""
    (a, b, c, d), load = pads_to_receiver(f, values)
    near_volts = a + b / load
    near_current = c + d / load
    return 2 / (near_current + 2j * np.pi * f * C_OUT * near_volts)


def fft_pulse(values):
    count = 2 ** 16
    t = np.arange(count) * DT
    spectrum = np.fft.rfft(pulse_wave(t)) * channel_response(np.fft.rfftfreq(count, DT), values)
    return t, np.fft.irfft(spectrum, count)


def run_deck(folder, name, text, outputs):
    """Run one ngspice deck and return its wrdata tables, failing on any missing or bad output."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed, see {folder / name}.log"
    for word in ("singular", "Timestep too small", "not available", "gmin stepping"):
        assert word not in log, f"ngspice printed '{word}', see {folder / name}.log"
    tables = {}
    for output in outputs:
        path = folder / output
        assert path.exists(), f"ngspice wrote no {output}"
        table = np.atleast_2d(np.loadtxt(path))
        assert np.isfinite(table).all(), f"{output} holds NaN"
        tables[output] = table
    return tables


def run_transient(folder):
    """Pulse and step of the channel, with the DC level and a common-mode check."""
    t1, t2 = START + EDGE, START + UI
    t3 = t2 + EDGE
    text = f"""channel pulse and step response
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

* 1 mA differential current step into the pads, each loaded by 1 pF like the stage's output
icurrent current_pad_n current_pad_p pwl(0 0 {START} 0 {t1} {I_STEP})
ccurrent_p current_pad_p 0 {C_OUT}
ccurrent_n current_pad_n 0 {C_OUT}
xcurrent current_pad_p current_pad_n current_rx_p current_rx_n channel

* common mode alone through 1 Mohm, which any DC path to ground would pull down
vcommon scm 0 {V_COMMON}
rcommon_p scm common_pad_p 1meg
rcommon_n scm common_pad_n 1meg
xcommon common_pad_p common_pad_n common_rx_p common_rx_n channel

.control
set num_threads=1
op
wrdata level.txt v(step_rx_p) v(step_rx_n) v(common_rx_p) v(common_rx_n)
tran {DT} {STOP} 0 {DT}
linearize
wrdata pulse.txt v(pulse_rx_p)-v(pulse_rx_n)
wrdata step.txt v(step_rx_p)-v(step_rx_n)
wrdata current.txt v(current_rx_p)-v(current_rx_n)
.endc
.end
"""
    tables = run_deck(folder, "channel_pulse", text, ["level.txt", "pulse.txt", "step.txt", "current.txt"])
    assert tables["pulse.txt"][-1, 0] > STOP * 0.99, "transient stopped early"
    return tables


def mode_impedance(folder, netlist=NETLIST):
    """ngspice .ac of the near-end impedance in both modes, far end matched to both."""
    text = f"""channel mode impedances
.include {netlist}
iodd_p 0 odd_p dc 0 ac 1
iodd_n 0 odd_n dc 0 ac -1
xodd odd_p odd_n odd_far_p odd_far_n channel_line
rodd_p odd_far_p 0 {R_TERM_GROUND}
rodd_n odd_far_n 0 {R_TERM_GROUND}
rodd_x odd_far_p odd_far_n {R_TERM_ACROSS}
ieven_p 0 even_p dc 0 ac 1
ieven_n 0 even_n dc 0 ac 1
xeven even_p even_n even_far_p even_far_n channel_line
reven_p even_far_p 0 {R_TERM_GROUND}
reven_n even_far_n 0 {R_TERM_GROUND}
reven_x even_far_p even_far_n {R_TERM_ACROSS}
.ac lin 41 1g 3g
.control
set num_threads=1
run
let zodd = (v(odd_p)-v(odd_n))/2
let zeven = (v(even_p)+v(even_n))/2
wrdata impedance.txt real(zodd) imag(zodd) real(zeven) imag(zeven)
.endc
.end
"""
    table = run_deck(Path(folder), "channel_impedance", text, ["impedance.txt"])["impedance.txt"]
    f = table[:, 0]
    odd = table[:, 1] + 1j * table[:, 3]
    even = table[:, 5] + 1j * table[:, 7]
    return f, odd, even


def input_impedance(f, values, mode, termination):
    a, b, c, d = model.line_abcd(f, values, mode)
    return (a * termination + b) / (c * termination + d)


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
def values():
    return model.fit()


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    report(f"channel: ngspice pulse and step run in {folder}")
    return run_transient(folder)


def test_netlist_matches_generator(tmp_path):
    report("channel: regenerating the netlist")
    fresh = tmp_path / "channel.sp"
    model.write_netlist(fresh)
    assert "generated by benches/channel.py" in NETLIST.read_text().split("\n")[0]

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


def test_ladder_elements(values):
    report("channel: ladder element values")
    sections = model.SEGMENTS * model.SECTIONS
    l_odd = values["l_self"] * (1 - values["coupling"])
    c_odd = values["c_ground"] + 2 * values["c_across"]
    cutoff = 1 / (np.pi * np.sqrt(l_odd * c_odd))
    delay = values["ladder_delay"] + model.SEGMENTS * values["t_delay"]
    report(f"channel.section_delay_ps = {values['ladder_delay'] / sections * 1e12:.2f}")
    report(f"channel.section_cutoff_ghz = {cutoff / 1e9:.2f}")
    report(f"channel.coupling = {values['coupling']:.4f}")
    report(f"channel.delay_ns = {delay * 1e9:.4f}")
    assert cutoff > 2 * 5e9, "ladder sections too long for 5 GHz"
    assert 0 < values["coupling"] < 0.3
    assert values["c_ground"] > 0 and values["c_across"] > 0
    assert abs(values["r_dc"] * sections - model.R_DC * model.LENGTH) < 1e-9
    assert abs(delay - model.DELAY) < 0.05 * model.DELAY


def test_insertion_loss(tmp_path, values):
    report("channel: ngspice .ac of the line")
    f, loss = model.ac_loss(tmp_path)
    at_rate = float(np.interp(model.F_LOSS, f, loss))
    own = model.loss_db(model.line_abcd(f, values))
    band = (f >= 1e7) & (f <= 5e9)
    target = model.loss_db(model.target_abcd(f, values["r_skin"]))
    report(f"channel.loss_1g25_db = {at_rate:.3f}")
    report(f"channel.loss_5g_db = {loss[-1]:.3f}")
    report(f"channel.ngspice_against_ladder_db = {abs(loss - own).max():.4f}")
    report(f"channel.ladder_against_rlgc_line_db = {abs(loss - target)[f <= 3e9].max():.3f}")
    assert abs(at_rate - model.LOSS_DB) <= 0.2
    assert abs(loss - own).max() <= 0.02
    assert abs(loss - target)[f <= 3e9].max() <= 0.6

    # A resonance below 5 GHz would show as a dip in the loss
    assert np.all(np.diff(loss[band]) > 0), "loss is not monotonic up to 5 GHz"


def section_impedance(values, mode):
    """Characteristic impedance of one ladder section at F_LOSS, from its element values."""
    f = np.array([model.F_LOSS])
    w = 2 * np.pi * f
    sign, ground_only = (-1, False) if mode == "odd" else (1, True)
    series = 1j * w * values["l_self"] * (1 + sign * values["coupling"]) + model.skin_impedance(f, values)
    capacitance = values["c_ground"] + (0 if ground_only else 2 * values["c_across"])
    dielectric = model.dielectric_admittance(f, values) * len(model.DIELECTRIC_NODES) / model.SECTIONS
    if ground_only:
        dielectric = dielectric * values["ground_share"]
    return abs(np.sqrt(series / (1j * w * capacitance + dielectric)))[0]


def tline_impedances(netlist=NETLIST):
    """Odd and even impedance of the netlist's lossless coupled lines, from their z0 words."""
    legs, returns = [], []
    for line in Path(netlist).read_text().split("\n"):
        words = line.split()
        if words and words[0].startswith("t"):
            z0 = [number(word) for word in words if word.startswith("z0=")]
            assert len(z0) == 1, f"T line without one z0: {line}"
            (returns if words[0].startswith("treturn") else legs).append(z0[0])
    assert len(legs) == 2 * model.SEGMENTS and len(returns) == model.SEGMENTS, "T lines missing"
    return legs, returns


def test_mode_impedances(tmp_path, values):
    report("channel: ngspice .ac of the mode impedances")
    f, odd, even = mode_impedance(tmp_path)
    own_odd = input_impedance(f, values, "odd", model.Z_ODD)
    own_even = input_impedance(f, values, "even", model.Z_EVEN)
    report(f"channel.z_odd_input_1g25_ohm = {np.interp(model.F_LOSS, f, abs(odd)):.2f}")
    report(f"channel.z_even_input_1g25_ohm = {np.interp(model.F_LOSS, f, abs(even)):.2f}")
    report(f"channel.z_odd_input_mean_ohm = {abs(odd).mean():.2f}")
    report(f"channel.z_even_input_mean_ohm = {abs(even).mean():.2f}")
    assert abs(odd / own_odd - 1).max() < 0.01
    assert abs(even / own_even - 1).max() < 0.01
    assert 7 < abs(even).mean() - abs(odd).mean() < 13

    # The ladders and the lossless lines each hold both modes' impedances
    z_odd, z_even = section_impedance(values, "odd"), section_impedance(values, "even")
    report(f"channel.z_odd_ladder_ohm = {z_odd:.2f}")
    report(f"channel.z_even_ladder_ohm = {z_even:.2f}")
    assert abs(z_odd / model.Z_ODD - 1) < 0.05
    assert abs(z_even / model.Z_EVEN - 1) < 0.05
    legs, returns = tline_impedances()
    for leg, back in zip(legs[::2], returns):
        assert abs(leg - model.Z_ODD) < 1e-6
        assert abs(leg + 2 * back - model.Z_EVEN) < 1e-6


def test_mode_impedances_fail_without_netlist(tmp_path):
    with pytest.raises(AssertionError):
        mode_impedance(tmp_path, tmp_path / "missing.sp")


def test_tline_impedances_fail_on_garbled_netlist(tmp_path):
    lines = NETLIST.read_text().split("\n")
    no_return = tmp_path / "no_return.sp"
    no_return.write_text("\n".join(line for line in lines if not line.startswith("treturn")))
    with pytest.raises(AssertionError):
        tline_impedances(no_return)
    no_z0 = tmp_path / "no_z0.sp"
    no_z0.write_text("\n".join(line.replace("z0=", "zz=") for line in lines))
    with pytest.raises(AssertionError):
        tline_impedances(no_z0)


def test_dc_level(transient, values):
    level = transient["level.txt"][0]
    common = 0.5 * (level[1] + level[3])
    floating = 0.5 * (level[5] + level[7])
    dc = level[1] - level[3]
    dc_target = abs(channel_response(np.array([0.0]), values)[0])
    report(f"channel.far_common_mode_v = {common:.4f}")
    report(f"channel.common_mode_through_1meg_v = {floating:.6f}")
    report(f"channel.dc_gain = {-2 * dc:.4f}")
    report(f"channel.dc_gain_target = {dc_target:.4f}")
    assert abs(dc_target - 50 / (100 + model.R_DC * model.LENGTH)) < 1e-6
    assert abs(-2 * dc / dc_target - 1) < 1e-3
    assert abs(common - V_COMMON) < 1e-4

    # No DC path to ground, so 1 Mohm per leg drops nothing
    assert abs(floating - V_COMMON) < 1e-4


def test_pulse_response(transient, values):
    report("channel: pulse response against the FFT of the ladder's S21")
    t_sim, v_sim = transient["pulse.txt"][:, 0], transient["pulse.txt"][:, 1]
    t_fft, v_fft = fft_pulse(values)
    time_sim, peak_sim = peak(t_sim, v_sim)
    time_fft, peak_fft = peak(t_fft, v_fft)
    difference = v_sim - np.interp(t_sim, t_fft, v_fft)
    report(f"channel.pulse_peak_v = {peak_sim:.4f}")
    report(f"channel.pulse_peak_fft_v = {peak_fft:.4f}")
    report(f"channel.pulse_time_ns = {time_sim * 1e9:.4f}")
    report(f"channel.pulse_time_fft_ns = {time_fft * 1e9:.4f}")
    report(f"channel.pulse_worst_difference_v = {abs(difference).max():.4f}")
    assert abs(peak_sim / peak_fft - 1) <= 0.01
    assert abs(time_sim - time_fft) <= 3e-12
    assert abs(difference).max() <= 0.01 * peak_fft

    # The T line and ladder hold the line's delay
    assert abs(time_fft - START - model.DELAY - 0.4e-9) < 0.2e-9


def test_step_settling(transient, values):
    report("channel: step settling")
    t_pulse, v_pulse = transient["pulse.txt"][:, 0], transient["pulse.txt"][:, 1]
    cursor, _ = peak(t_pulse, v_pulse)
    t, v = transient["step.txt"][:, 0], transient["step.txt"][:, 1]
    level = transient["level.txt"][0]
    dc = level[1] - level[3]
    share = (v - dc) / (-2 * dc)

    # Build the target step from the pulse response, bit by bit
    t_fft, v_fft = fft_pulse(values)
    dc_target = abs(channel_response(np.array([0.0]), values)[0])

    def target_share(time):
        k = np.arange(0, int((time - START) / UI) + 2)
        samples = np.interp(time - k * UI, t_fft, v_fft, left=0)
        return samples.sum() / dc_target

    for bit in (4, 5, 6, 7, 8, 20):
        time = cursor + (bit - 1) * UI
        report(f"channel.step_bit{bit}_share = {np.interp(time, t, share):.4f}")
        report(f"channel.step_bit{bit}_share_fft = {target_share(time):.4f}")
        assert abs(np.interp(time, t, share) - target_share(time)) < 0.01
    late = 20e-9
    report(f"channel.step_20ns_share = {np.interp(late, t, share):.4f}")
    report(f"channel.step_20ns_share_fft = {target_share(late):.4f}")
    assert 0.8 < np.interp(late, t, share) <= 1.02


def test_current_step(transient, values):
    report("channel: current step against the FFT of the ladder's S21")
    t, v = transient["current.txt"][:, 0], transient["current.txt"][:, 1]
    count = 2 ** 16
    t_fft = np.arange(count) * DT
    ramp = I_STEP * np.clip((t_fft - START) / EDGE, 0, 1)

    # Take the ramp's derivative through the channel and sum it, so the FFT window holds no step
    slope = np.diff(ramp, prepend=0)
    v_fft = np.cumsum(np.fft.irfft(np.fft.rfft(slope) * current_response(np.fft.rfftfreq(count, DT), values), count))
    difference = v - np.interp(t, t_fft, v_fft)
    dc = I_STEP * model.R_RECEIVER
    for time in (2e-9, 3e-9, 4e-9, 10e-9, 20e-9):
        report(f"channel.current_step_{time * 1e9:.0f}ns_share = {np.interp(time, t, v) / dc:.4f}")
    report(f"channel.current_step_worst_difference_mv = {abs(difference).max() * 1e3:.4f}")
    assert abs(difference).max() < 0.01 * dc
    assert abs(np.interp(20e-9, t, v) / dc - 1) < 0.01


def test_peak_refines_between_samples():
    t = np.arange(10) * 1e-12
    v = 1 - ((t - 4.3e-12) / 1e-12) ** 2
    time, value = peak(t, v)
    assert abs(time - 4.3e-12) < 1e-16
    assert abs(value - 1) < 1e-9


def test_static_copy_has_the_same_settled_levels(tmp_path):
    """The copy with shorted delays must give the channel's own DC levels, in both legs."""
    report("channel: operating points of channel and channel_static")
    text = f"""channel against its static copy
.include {NETLIST}
ip_a 0 pad_a_p dc 1.3m
in_a pad_a_n 0 dc 0.7m
rcm_a_p pad_a_p vcm 10k
rcm_a_n pad_a_n vcm 10k
xa pad_a_p pad_a_n rx_a_p rx_a_n channel
ip_b 0 pad_b_p dc 1.3m
in_b pad_b_n 0 dc 0.7m
rcm_b_p pad_b_p vcm 10k
rcm_b_n pad_b_n vcm 10k
xb pad_b_p pad_b_n rx_b_p rx_b_n channel_static
vcm vcm 0 0.9
.control
set num_threads=1
op
wrdata static.txt v(rx_a_p) v(rx_a_n) v(rx_b_p) v(rx_b_n)
.endc
.end
"""
    table = run_deck(tmp_path, "static", text, ["static.txt"])["static.txt"][0]
    delayed_p, delayed_n, static_p, static_n = table[1], table[3], table[5], table[7]
    report(f"channel.static_against_delayed_uv = {1e6 * max(abs(static_p - delayed_p), abs(static_n - delayed_n)):.3f}")
    assert delayed_p - delayed_n > 0.05
    assert abs(static_p - delayed_p) < 1e-5 and abs(static_n - delayed_n) < 1e-5


def spice_seconds(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", word.lower())
    assert match, f"not a time: {word}"
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def channel_decks():
    """Every deck that drives the channel: the benches' own and the model's step deck."""
    decks = [(path.name, path.read_text()) for path in sorted((ROOT / "benches").rglob("*.sp"))]
    decks.append(("model/channel.py", model_step.deck(NETLIST, 1000.0, model_step.FIRST_STOP)))
    return [(name, text) for name, text in decks if re.search(r"^x\w+\s.*\schannel\s*$", text, re.M | re.I)]


def test_transients_through_the_line_step_under_its_shortest_delay():
    """Steps longer than a T line's delay let ngspice pump energy into the line (a 19 mV limit cycle)."""
    delays = [spice_seconds(word.split("=")[1]) for word in NETLIST.read_text().split() if word.startswith("td=")]
    assert delays, "no T line in the channel"
    shortest = min(delays)
    decks = channel_decks()
    assert decks, "no bench drives the channel"
    for name, text in decks:
        for line in text.splitlines():
            fields = line.split()
            if not fields or fields[0].lower() not in ("tran", ".tran"):
                continue
            assert len(fields) >= 5, f"{name}: '{line.strip()}' has no maximum step"
            report(f"channel: {name} steps at most {fields[4]} against {shortest * 1e12:.0f} ps")
            assert spice_seconds(fields[4]) <= shortest, f"{name}: '{line.strip()}' steps past the line's delay"


ANALYSES = ("op", "dc", "ac", "tran", "noise", "pz", "tf", "sens", "disto", "run")
LOOPS = ("while", "repeat", "dowhile", "foreach")


def control_block(text):
    """Commands of a deck's control block, one list of words each."""
    lines = [line.split() for line in text.splitlines()]
    starts = [k for k, words in enumerate(lines) if words and words[0].lower() == ".control"]
    ends = [k for k, words in enumerate(lines) if words and words[0].lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], "no single .control to .endc block"
    return [[word.lower() for word in words] for words in lines[starts[0] + 1:ends[0]]
            if words and words[0][0] not in "*#"]


def late_analyses(text):
    """Analyses that a control block starts after a tran with no reset between.

    ngspice starts such an analysis from the coupled inductors' state at the end of the
    tran. A loop body is walked twice, so that its first analysis also follows its last
    tran, and an if leaves the state of whichever arm is worse.
    """
    commands = control_block(text)

    # Nest the loops and ifs by their end lines
    def block(start, nested):
        body, k = [], start
        while k < len(commands):
            words = commands[k]
            if words[0] == "end":
                assert nested, "an 'end' with no loop or if before it"
                return body, k + 1
            if words[0] in LOOPS or words[0] == "if":
                inner, k = block(k + 1, True)
                body.append((words[0], inner))
                continue
            body.append(" ".join(words))
            k += 1
        assert not nested, "a loop or if with no 'end'"
        return body, k

    body, _ = block(0, False)
    late = []

    def walk(items, dirty):
        for item in items:
            if isinstance(item, tuple):
                kind, inner = item
                if kind == "if":
                    split = inner.index("else") if "else" in inner else len(inner)
                    dirty = walk(inner[:split], dirty) | walk(inner[split + 1:], dirty)
                else:
                    dirty = walk(inner, walk(inner, dirty))
                continue
            command = item.split()[0]
            if command == "reset":
                dirty = False
            elif command in ANALYSES:
                if dirty and item not in late:
                    late.append(item)
                dirty = dirty or command in ("tran", "run")
        return dirty

    walk(body, False)
    return late


def test_late_analyses_are_found():
    def deck(*commands):
        return "\n".join(["title", ".control", *commands, ".endc", ".end"])

    assert late_analyses(deck("op", "tran 1p 1n 0 5p", "reset", "op")) == []
    assert late_analyses(deck("op", "tran 1p 1n 0 5p", "op")) == ["op"]
    assert late_analyses(deck("tran 1p 1n 0 5p", "* op", "alter v1 dc = 1", "dc v1 0 1 0.1")) == ["dc v1 0 1 0.1"]
    assert late_analyses(deck("while k < 3", "op", "tran 1p 1n", "end")) == ["op", "tran 1p 1n"]
    assert late_analyses(deck("foreach k 1 2", "reset", "tran 1p 1n", "end", "reset", "op")) == []
    assert late_analyses(deck("if a > 0", "tran 1p 1n", "else", "reset", "end", "op")) == ["op"]
    assert late_analyses(deck("if a > 0", "op", "else", "tran 1p 1n", "reset", "end", "op")) == []
    assert late_analyses(deck("tran 1p 1n", "if a > 0", "reset", "else", "end", "op")) == ["op"]
    for garbled in (deck("while k < 3", "op"), deck("op", "end"), "title\nop\n.end"):
        with pytest.raises(AssertionError):
            late_analyses(garbled)


def test_no_analysis_through_the_line_follows_a_tran_unreset():
    """A deck on the channel must reset between a tran and any later analysis, or take channel_static."""
    decks = channel_decks()
    assert decks, "no bench drives the channel"
    for name, text in decks:
        late = late_analyses(text)
        report(f"channel: {name} starts {len(late)} analyses from a tran's state")
        assert not late, f"{name}: {', '.join(late)} follow a tran with no reset between"


def test_reset_clears_the_ladder_state(tmp_path):
    """An op after a tran reads the channel's DC level only after a reset, or on channel_static."""
    report("channel: operating points before and after a tran, on both copies")
    text = f"""channel state after a tran
.include {NETLIST}
iline_a pad_a_n pad_a_p dc 1m pulse(1m -1m 0.5n 30p 30p 10n 20n)
rcm_a_p pad_a_p vcm 10k
rcm_a_n pad_a_n vcm 10k
xa pad_a_p pad_a_n rx_a_p rx_a_n channel
iline_b pad_b_n pad_b_p dc 1m pulse(1m -1m 0.5n 30p 30p 10n 20n)
rcm_b_p pad_b_p vcm 10k
rcm_b_n pad_b_n vcm 10k
xb pad_b_p pad_b_n rx_b_p rx_b_n channel_static
vcm vcm 0 0.9
.control
set num_threads=1
op
wrdata first.txt v(rx_a_p)-v(rx_a_n) v(rx_b_p)-v(rx_b_n)
destroy all
tran 1p 2n 0 5p
destroy all
op
wrdata after_tran.txt v(rx_a_p)-v(rx_a_n) v(rx_b_p)-v(rx_b_n)
destroy all
reset
op
wrdata after_reset.txt v(rx_a_p)-v(rx_a_n) v(rx_b_p)-v(rx_b_n)
.endc
.end
"""
    tables = run_deck(tmp_path, "state", text, ["first.txt", "after_tran.txt", "after_reset.txt"])
    first, after_tran, after_reset = (tables[name][0] for name in ("first.txt", "after_tran.txt", "after_reset.txt"))
    report(f"channel.op_after_tran_error_mv = {1e3 * (after_tran[1] - first[1]):+.3f}")
    report(f"channel.op_after_reset_error_uv = {1e6 * (after_reset[1] - first[1]):+.3f}")
    report(f"channel.static_op_after_tran_error_uv = {1e6 * (after_tran[3] - first[3]):+.3f}")
    assert abs(first[1] - 0.1) < 0.002 and abs(first[3] - first[1]) < 1e-5
    assert abs(after_reset[1] - first[1]) < 1e-6
    assert abs(after_tran[3] - first[3]) < 1e-6
