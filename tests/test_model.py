"""Real-number model tests"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = sorted((ROOT / "model").glob("*.sv"))
PARAMS = ROOT / "model" / "typical" / "params.txt"
STEP_FILE = ROOT / "model" / "typical" / "channel_step.txt"

SPEC = importlib.util.spec_from_file_location("model_channel", ROOT / "model" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402

# A small bench around tx_model: hold zeros, switch to ones, read the far end, or run the comparator
BENCH = r"""
`timescale 1ps/1fs
module tb_model_check;
  logic en, cmp_clk;
  logic [4:0] dac;
  logic [1:0] trim;
  logic [1:0] tap;
  logic [9:0] data;
  logic clk_word, cmp_out, cm_ok, bias_ok;
  real rx_diff, rx_common, early;
  int code, samples, weight;
  string mode;

  tx_model #(.RX_STEP_PS (20), .DC_START (1)) dut (.*);

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("code=%d", code)) code = 15;
    if (!$value$plusargs("tap=%d", weight)) weight = 0;
    tap = weight;
    en = (mode != "idle");
    dac = code;
    trim = 0;
    cmp_clk = 0;
    data = '0;
    if (mode == "held" || mode == "idle") begin
      // switch to ones after the fifth word clock and hold them
      repeat (5) @(posedge clk_word);
      #1000 data = 10'h3ff;
      @(posedge dut.serial);
      $display("switch = %.6e", $realtime * 1e-12);
      #(20 * 400.0 + dut.peak_ps);
      early = 0;
      samples = 0;
      repeat (200) begin
        #20 early += rx_diff;
        samples++;
      end
      $display("early = %.6e", early / samples);
      #700000;
      $display("held = %.6e", rx_diff);
      $display("common = %.6e", rx_common);
      $display("current_ma = %.6e", dut.current_ma);
      $display("tap_ma = %.6e", dut.tap_ma);
      $display("dc_v_per_ma = %.9e", dut.channel_dc_v_per_ma);
      $finish;
    end else if (mode == "comparator") begin
      #200000;
      repeat (4) begin
        #16000 cmp_clk = 1;
        #16000 cmp_clk = 0;
      end
      $display("cmp_out = %0d", cmp_out);
      $display("cm_ok = %0d", cm_ok);
      $finish;
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
  end
endmodule
"""


def progress(message):
    print(f"[test_model] {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder, timeout=600):
    progress("running " + " ".join(str(part) for part in command))
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    for line in output.splitlines():
        progress("  " + line)
    return done.returncode, output


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def params_value(key, path=PARAMS):
    for line in path.read_text().split("\n"):
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] == key:
            return float(words[1])
    raise KeyError(key)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "tb_model_check.sv").write_text(BENCH)
    code, _ = run([tool("iverilog"), "-g2012", "-o", "check.vvp", "tb_model_check.sv", *map(str, MODEL)], folder)
    assert code == 0, "the model does not compile"
    return folder / "check.vvp"


def simulate(image, *plusargs, params=PARAMS, step=STEP_FILE):
    return run([tool("vvp"), "-n", str(image), f"+params={params}", f"+channel={step}", *plusargs], image.parent)


def test_eye_bench_compiles(tmp_path):
    sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
    code, output = run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], tmp_path)
    assert code == 0
    assert "warning" not in output.lower()


@pytest.mark.parametrize("code", [10, 20])
def test_held_ones_give_the_vod_of_the_code(image, code):
    status, output = simulate(image, "+mode=held", f"+code={code}")
    assert status == 0
    found = figures(output)
    expected = params_value(f"vod_mv_c{code}") / 1000
    progress(f"code {code}: held {found['held'] * 1e3:.2f} mV, early {found['early'] * 1e3:.2f} mV,"
             f" expected {expected * 1e3:.2f} mV")
    assert found["held"] == pytest.approx(expected, rel=0.003)

    # Bits 20 to 30 of the run sit where the line's step puts them after a full swing (2 s - 1 of the held level).
    step = np.loadtxt(STEP_FILE, comments="#")
    level = step[-1, 1]
    arrival = step[np.argmax(step[:, 1] > level / 2), 0]
    window = (step[:, 0] > arrival + 18 * 400e-12) & (step[:, 0] < arrival + 32 * 400e-12)
    low, high = 2 * step[window, 1].min() / level - 1, 2 * step[window, 1].max() / level - 1
    progress(f"early against held {found['early'] / found['held']:.4f}, the step gives {low:.4f} to {high:.4f}")
    assert abs(high - 1) > 0.002
    assert low - 0.002 < found["early"] / found["held"] < high + 0.002
    assert found["common"] == pytest.approx(params_value("vcm_mv") / 1000, abs=1e-4)


@pytest.mark.parametrize("weight", [1, 3])
def test_held_ones_at_a_weight_give_the_net_of_main_and_tap(image, weight):
    # 44 + n main units one way and n tap units the other, so the far end keeps near the code's VOD
    status, output = simulate(image, "+mode=held", "+code=18", f"+tap={weight}")
    assert status == 0
    found = figures(output)
    main, tap = params_value(f"tap_main_ratio_w{weight}"), params_value(f"tap_ratio_w{weight}")
    expected = params_value("vod_mv_c18") / 1000 * (main - tap)
    progress(f"TAP {weight}: held {found['held'] * 1e3:.2f} mV against {expected * 1e3:.2f} mV,"
             f" main {found['current_ma']:.4f} mA and tap {found['tap_ma']:.4f} mA")
    assert found["held"] == pytest.approx(expected, rel=0.003)
    assert found["tap_ma"] / found["current_ma"] == pytest.approx(-tap / main, rel=1e-6)


def test_channel_level_is_the_files_last_value(image, tmp_path):
    # a made-up step that creeps toward 79.1 mV, unlike the real channel's level
    time = np.concatenate([np.arange(0, 16e-9, 2e-12), np.arange(16.1e-9, 100e-9, 100e-12)])
    volts = np.where(time < 1e-9, 0.0, 0.0791 * (1 - 0.2 * np.exp(-(time - 1e-9) / 12e-9)))
    last = 0.0791 * (1 - 0.2 * np.exp(-(time[-1] - 1e-9) / 12e-9))
    step = tmp_path / "step.txt"
    step.write_text("# made up for the test\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, volts)) + "\n")
    status, output = simulate(image, "+mode=held", "+code=15", step=step)
    assert status == 0
    found = figures(output)
    progress(f"dc {found['dc_v_per_ma']:.6e} V/mA against {last:.6e}")
    assert found["dc_v_per_ma"] == pytest.approx(float(f"{last:.9e}"), rel=1e-6)
    assert found["held"] == pytest.approx(found["current_ma"] * last, rel=2e-3)


def test_no_swing_while_disabled(image):
    status, output = simulate(image, "+mode=idle")
    assert status == 0
    found = figures(output)
    assert found["held"] == 0.0 and found["current_ma"] == 0.0


def edit(text, key, value):
    """The parameter file with one key's value replaced, or its line dropped for None."""
    line = re.compile(rf"^{key} \S+\n", re.M)
    assert line.search(text), f"no {key} in the parameter file"
    return line.sub("" if value is None else f"{key} {value}\n", text)


def far_edge(folder, lag_ps, weight=0, delay_ps=None, creep=0.2):
    """Far end of one rising edge through a channel that passes a step at once, Gm2 lag_ps behind Gm1.

    The step creeps up its last share creep over 12 ns after it arrives, as a skin tail does.
    """
    time = np.concatenate([np.arange(0, 16e-9, 2e-12), np.arange(16.1e-9, 100e-9, 100e-12)])
    volts = np.where(time < 1e-9, 0.0, 0.08 * (1 - creep * np.exp(-(time - 1e-9) / 12e-9)))
    step = folder / "step.txt"
    step.write_text("# made up for the test\n" + "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, volts)) + "\n")
    name = f"{lag_ps:g}_w{weight}_d{delay_ps}"
    params = folder / f"params_{name}.txt"
    text = edit(PARAMS.read_text(), "gm2_lag_ps_t0", f"{lag_ps:g}")
    if delay_ps is not None:
        text = edit(text, f"tap_delay_ps_w{weight}", f"{delay_ps:g}")
    params.write_text(text)
    (folder / "words.txt").write_text("\n".join(["0000000000"] * 12 + ["1111111111"] * 12) + "\n")
    if not (folder / "eye.vvp").exists():
        sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
        assert run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], folder)[0] == 0
    out = f"far_{name}.txt"
    status, _ = run([tool("vvp"), "-n", "eye.vvp", "+words=words.txt", f"+out={out}", f"+params={params}",
                     f"+channel={step}", "+trim=0", "+code=15", f"+tap={weight}"], folder)
    assert status == 0
    table = measure.load_table(folder / out, ["rx_diff", "rx_common"])
    return table["time"], table["rx_diff"]


def crossing(time, value, level):
    index = int(np.argmax(value >= level))
    assert index > 0, f"the far end never reaches {level}"
    return time[index - 1] + (level - value[index - 1]) / (value[index] - value[index - 1]) * (time[index] - time[index - 1])


@pytest.mark.parametrize("lag_ps", [150.0, 300.0])
def test_gm2_share_arrives_the_lag_after_gm1(tmp_path, lag_ps):
    # The far end climbs Gm1's share along the ramp, waits, then climbs Gm2's share lag_ps later.
    time, far = far_edge(tmp_path, lag_ps)
    low = far[0]
    start = crossing(time, far, low + 0.01 * (far.max() - low))
    high = np.interp(start + (lag_ps + 400) * 1e-12, time, far)
    share = params_value("i_gm1_ua") / (params_value("i_gm1_ua") + params_value("i_gm2_ua"))
    normal = (far - low) / (high - low)
    gm1_half = crossing(time, normal, share / 2)
    gm2_half = crossing(time, normal, share + (1 - share) / 2)
    plateau = np.interp((gm1_half + gm2_half) / 2, time, normal)
    progress(f"lag {lag_ps:g} ps: halves {(gm2_half - gm1_half) * 1e12:.1f} ps apart, plateau {plateau:.3f}"
             f" against a Gm1 share of {share:.3f}")
    assert (gm2_half - gm1_half) * 1e12 == pytest.approx(lag_ps, abs=6)
    assert plateau == pytest.approx(share, abs=0.02)


@pytest.mark.parametrize("delay_ps", [0.0, 60.0, -60.0])
def test_tap_takes_its_share_back_one_ui_after_the_edge(tmp_path, delay_ps):
    # After zeros, the edge to ones adds 2 m of the held current and the tap takes 2 t back one UI
    # later, its middle delay_ps behind the main ramp's middle. Gm2 follows Gm1 1 ps later, so the
    # main pairs switch as one ramp, and the step creeps only 2 %, which leaves the steps within 1.5 %.
    time, far = far_edge(tmp_path, 1.0, weight=2, delay_ps=delay_ps, creep=0.02)
    main, tap = params_value("tap_main_ratio_w2"), params_value("tap_ratio_w2")
    low = far[0]
    first_half = crossing(time, far, low + 0.3 * (far.max() - low))
    top = np.interp(first_half + 250e-12, time, far)
    main_half = crossing(time, far, low + 0.5 * (top - low))
    after = time > main_half + 250e-12
    bottom = np.interp(main_half + 800e-12, time, far)
    tap_half = crossing(time[after], -far[after], -(top + 0.5 * (bottom - top)))
    ratio = (bottom - top) / (top - low)
    progress(f"tap delay {delay_ps:g} ps: steps {ratio:.4f} of the main's against {-tap / main:.4f},"
             f" middles {(tap_half - main_half) * 1e12:.1f} ps apart")
    assert ratio == pytest.approx(-tap / main, rel=0.03)
    assert (tap_half - main_half) * 1e12 == pytest.approx(400 + delay_ps, abs=3)


@pytest.mark.parametrize("change", [
    ("edge_ps", None),
    ("tap_ratio_w2", None),
    ("tap_ratio_w1", "-0.05"),
    ("tap_main_ratio_w3", "0.9"),
    ("tap_edge_ps_w1", "0"),
    ("tap_delay_ps_w3", "450"),
    ("tap_delay_ps_w2", "1x5"),
    ("edge_ps", "1x0"),
    ("vod_mv_c3", "12 350"),
    ("gm2_lag_ps_t2", "-52"),
    ("gm2_lag_ps_t1", None),
])
def test_bad_params_fail(image, tmp_path, change):
    params = tmp_path / "params.txt"
    params.write_text(edit(PARAMS.read_text(), *change))
    status, output = simulate(image, "+mode=held", params=params)
    assert status != 0
    assert "held =" not in output


def test_garbled_channel_fails(image, tmp_path):
    step = tmp_path / "step.txt"
    lines = STEP_FILE.read_text().split("\n")
    lines[500] = "1.0e-9 volts"
    step.write_text("\n".join(lines))
    status, output = simulate(image, "+mode=held", step=step)
    assert status != 0
    assert "held =" not in output
    status, output = simulate(image, "+mode=held", step=tmp_path / "absent.txt")
    assert status != 0


# codes from the DC search's code in the typical parameters, the lowest at which the replica reads high
@pytest.mark.parametrize("step, options, expected", [
    (0, [], 1),
    (-1, [], 0),
    (0, ["+cmp_offset_mv=-20"], 0),
    (-1, ["+cmp_offset_mv=20"], 1),
    (None, ["+no_reference=1"], 1),
])
def test_comparator(image, step, options, expected):
    code = 0 if step is None else int(params_value("dc_code")) + step
    status, output = simulate(image, "+mode=comparator", f"+code={code}", *options)
    assert status == 0
    found = figures(output)
    progress(f"code {code} {options}: cmp_out {found['cmp_out']:.0f}, cm_ok {found['cm_ok']:.0f}")
    assert found["cmp_out"] == expected
    assert found["cm_ok"] == 1


def test_eye_bench_on_the_lane_words(tmp_path):
    sources = [ROOT / "tb" / "tb_lane_words.sv", ROOT / "rtl" / "pattern_gen.sv", ROOT / "rtl" / "gearbox.sv"]
    assert run([tool("iverilog"), "-g2012", "-o", "words.vvp", *map(str, sources)], tmp_path)[0] == 0
    assert run([tool("vvp"), "-n", "words.vvp", "+words=words.txt", "+bits=bits.txt"], tmp_path)[0] == 0
    sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
    assert run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], tmp_path)[0] == 0
    status, _ = run([tool("vvp"), "-n", "eye.vvp", "+words=words.txt", "+out=far.txt", f"+params={PARAMS}",
                     f"+channel={STEP_FILE}", "+trim=0", "+code=15", f"+tap={characterise.signoff_weight()}"], tmp_path)
    assert status == 0

    # the lane's measurements read the file at the sign-off weight, and the stream arrives intact
    table = measure.load_table(tmp_path / "far.txt", ["rx_diff", "rx_common"])
    assert np.allclose(np.diff(table["time"]), 4e-12, rtol=1e-3)
    bits = np.array([int(line.split()[0]) for line in (tmp_path / "bits.txt").read_text().split("\n") if line.strip()])
    lane = measure.Lane(table["time"], table["rx_diff"], 400e-12, bits)
    lane.lock(30, 40, 5.3e-9, 10.1e-9)
    height, width, phase = lane.eye(80, 340)
    errors, checked = lane.compare(80, 340, phase)
    progress(f"model eye {height * 1e3:.1f} mV, {width:.2f} UI, {errors} errors in {checked} bits")
    assert errors == 0
    assert height > 0.2 and width > 0.6


def test_eye_at_4_ps_reads_the_samples_of_2_ps(tmp_path):
    progress("the eye bench at 4 ps and a copy at 2 ps give the same eye on the first 21 lane words")
    sources = [ROOT / "tb" / "tb_lane_words.sv", ROOT / "rtl" / "pattern_gen.sv", ROOT / "rtl" / "gearbox.sv"]
    assert run([tool("iverilog"), "-g2012", "-o", "words.vvp", *map(str, sources)], tmp_path)[0] == 0
    assert run([tool("vvp"), "-n", "words.vvp", "+words=all.txt", "+bits=bits.txt"], tmp_path)[0] == 0
    words = (tmp_path / "all.txt").read_text().split()[:21]
    (tmp_path / "words.txt").write_text("\n".join(words) + "\n")
    bench = (ROOT / "tb" / "tb_model_eye.sv").read_text()
    assert ".RX_STEP_PS (4)" in bench
    (tmp_path / "eye_2ps.sv").write_text(bench.replace(".RX_STEP_PS (4)", ".RX_STEP_PS (2)"))
    eyes = {}
    for name, source in (("4ps", ROOT / "tb" / "tb_model_eye.sv"), ("2ps", tmp_path / "eye_2ps.sv")):
        assert run([tool("iverilog"), "-g2012", "-o", f"{name}.vvp", str(source), *map(str, MODEL)], tmp_path)[0] == 0
        status, _ = run([tool("vvp"), "-n", f"{name}.vvp", "+words=words.txt", f"+out={name}.txt", f"+params={PARAMS}",
                         f"+channel={STEP_FILE}", "+trim=0", "+code=15", "+tap=2"], tmp_path)
        assert status == 0
        table = measure.load_table(tmp_path / f"{name}.txt", ["rx_diff", "rx_common"])
        time, diff = measure.resample(table["time"], table["rx_diff"], 2e-12)
        bits = np.array([int(line.split()[0]) for line in (tmp_path / "bits.txt").read_text().split("\n") if line.strip()])
        lane = measure.Lane(time, diff, 400e-12, bits[:210])
        lane.lock(30, 40, time[0], time[0] + 12e-9)
        eyes[name] = (table["time"][0], lane.start, *lane.eye(80, 130))
        progress(f"{name}: first sample {eyes[name][0] * 1e12:.3f} ps, eye {eyes[name][2] * 1e3:.2f} mV, {eyes[name][3]:.2f} UI")
    first, start, height, width, phase = eyes["4ps"]
    assert (first, start, width, phase) == (eyes["2ps"][0], eyes["2ps"][1], eyes["2ps"][3], eyes["2ps"][4])
    assert height == pytest.approx(eyes["2ps"][2], abs=1e-9)


def test_eye_bench_fails_on_a_bad_weight(tmp_path):
    (tmp_path / "words.txt").write_text("0101010101\n")
    sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
    assert run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], tmp_path)[0] == 0
    status, output = run([tool("vvp"), "-n", "eye.vvp", "+words=words.txt", "+out=far.txt", f"+params={PARAMS}",
                          f"+channel={STEP_FILE}", "+code=15", "+tap=4"], tmp_path)
    assert status != 0
    assert "out of range" in output


def test_eye_bench_fails_on_garbled_words(tmp_path):
    (tmp_path / "words.txt").write_text("0101010101\n01010101x1\n")
    sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
    assert run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], tmp_path)[0] == 0
    status, output = run([tool("vvp"), "-n", "eye.vvp", "+words=words.txt", "+out=far.txt", f"+params={PARAMS}",
                          f"+channel={STEP_FILE}", "+code=15"], tmp_path)
    assert status != 0
    assert "ten-bit word" in output


def test_channel_step_from_ngspice(tmp_path):
    tool("ngspice")
    progress("ngspice step response of benches/channel.sp")
    time, volts, level = channel.step_response(350.0, folder=tmp_path)
    progress(f"dc {level * 1e3:.3f} mV, last {volts[-1] / level:.4f} of it at {time[-1] * 1e9:.0f} ns")

    # 1 mA into the 100 ohm receiver, all of it, because the line has no shunt path at DC
    assert level == pytest.approx(0.100, rel=0.005)
    assert abs(volts[-1] / level - 1) < 0.01
    assert np.all(np.diff(time) > 0)

    # nothing arrives before the line's delay of 1.33 ns, half the level soon after
    assert np.max(np.abs(volts[time < 1.2e-9])) < 1e-3 * level
    assert np.interp(1.33e-9 + 0.5e-9, time, volts) > 0.5 * level


def test_channel_fails_on_a_bad_netlist(tmp_path):
    tool("ngspice")
    netlist = tmp_path / "channel.sp"
    netlist.write_text((ROOT / "benches" / "channel.sp").read_text().replace(".subckt channel pad_p", ".subckt lane pad_p"))
    with pytest.raises(channel.ChannelError):
        channel.step_response(350.0, netlist=netlist, folder=tmp_path)
    with pytest.raises(channel.ChannelError):
        channel.step_response(350.0, netlist=tmp_path / "absent.sp", folder=tmp_path)
    with pytest.raises(channel.ChannelError):
        channel.step_response(-1.0, folder=tmp_path)


@pytest.mark.parametrize("weight", [0, 2])
def test_budget_pulse_matches_the_model(tmp_path, weight):
    # One isolated one in zeros: the far end is -VOD plus twice the pulse of the budget's equations
    words = ["0000000000"] * 12 + ["0000000001"] + ["0000000000"] * 12
    (tmp_path / "words.txt").write_text("\n".join(words) + "\n")
    sources = [ROOT / "tb" / "tb_model_eye.sv", *MODEL]
    assert run([tool("iverilog"), "-g2012", "-o", "eye.vvp", *map(str, sources)], tmp_path)[0] == 0
    status, _ = run([tool("vvp"), "-n", "eye.vvp", "+words=words.txt", "+out=far.txt", f"+params={PARAMS}",
                     f"+channel={STEP_FILE}", "+trim=2", "+code=18", f"+tap={weight}"], tmp_path)
    assert status == 0
    table = measure.load_table(tmp_path / "far.txt", ["rx_diff", "rx_common"])
    vod = params_value("vod_mv_c18") / 1000
    if weight:
        vod *= params_value(f"tap_main_ratio_w{weight}") - params_value(f"tap_ratio_w{weight}")
    model_pulse = (table["rx_diff"] + vod) / 2

    spec = importlib.util.spec_from_file_location("model_budget", ROOT / "model" / "budget.py")
    budget = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(budget)
    params = budget.read_params(PARAMS)
    step_time, step_volts = budget.read_step(STEP_FILE)
    pulse, peak = budget.pulse_response(params, step_time, step_volts, code=18, trim=2, weight=weight)

    # align on the peaks, then compare the shapes over 9.5 ns
    offset = table["time"][np.argmax(model_pulse)] - peak * budget.STEP
    grid = np.arange(peak - 1500, peak + 8000) * budget.STEP
    model_on_grid = np.interp(grid + offset, table["time"], model_pulse)
    progress(f"peaks {model_pulse.max() * 1e3:.2f} and {pulse[peak] * 1e3:.2f} mV,"
             f" worst difference {np.max(np.abs(model_on_grid - pulse[peak - 1500:peak + 8000])) * 1e3:.2f} mV")
    assert model_pulse.max() == pytest.approx(pulse[peak], rel=0.01)
    assert np.max(np.abs(model_on_grid - pulse[peak - 1500:peak + 8000])) < 0.01 * pulse[peak]


# the margin scan

SCAN_SPEC = importlib.util.spec_from_file_location("margin_scan", ROOT / "model" / "margin_scan.py")
margin_scan = importlib.util.module_from_spec(SCAN_SPEC)
SCAN_SPEC.loader.exec_module(margin_scan)


def scan_log(path, skip=None, extra=""):
    lines = ["lane: model bench", "tap_weight = 2"]
    for weight in range(4):
        for trim in range(4):
            lines.append(f"model_eye_height_mv_w{weight}_t{trim} = {150 + 40 * weight - 20 * trim:.2f}")
            lines.append(f"model_eye_width_ui_w{weight}_t{trim} = {0.6 + 0.05 * weight - 0.02 * trim:.3f}")
    lines = [line for line in lines if not (skip and line.startswith(skip + " "))]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_margin_scan_reads_every_weight_and_trim(tmp_path):
    scan, weight = margin_scan.read_scan(scan_log(tmp_path / "command.log"))
    assert weight == 2
    assert scan[(3, 1)] == (250.0, pytest.approx(0.73))
    assert scan[(1, 3)] == (130.0, pytest.approx(0.59))
    assert len(scan) == 16


@pytest.mark.parametrize("skip, extra, message", [
    ("model_eye_width_ui_w2_t3", "", "0 lines"),
    (None, "model_eye_height_mv_w0_t0 = 151.00\n", "2 lines"),
    ("model_eye_height_mv_w1_t1", "model_eye_height_mv_w1_t1 = 1x3\n", "not a number"),
    ("tap_weight", "tap_weight = 5\n", "not a weight"),
])
def test_margin_scan_fails_on_a_missing_or_garbled_line(tmp_path, skip, extra, message):
    with pytest.raises(margin_scan.ScanError, match=message):
        margin_scan.read_scan(scan_log(tmp_path / "command.log", skip, extra))
    with pytest.raises(margin_scan.ScanError, match="no model bench log"):
        margin_scan.read_scan(tmp_path / "absent.log")


def test_margin_scan_command(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        scan_log(tmp_path / corner / "command.log")
    png = tmp_path / "scan.png"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "margin_scan.py"), "--runs", str(tmp_path),
                           "--corners", "tt", "ss", "--png", str(png)], capture_output=True, text=True, timeout=120)
    progress(done.stdout + done.stderr)
    assert done.returncode == 0
    assert png.exists() and png.stat().st_size < 100 * 1024
    done = subprocess.run([sys.executable, str(ROOT / "model" / "margin_scan.py"), "--runs", str(tmp_path),
                           "--corners", "tt", "ff", "--png", str(png)], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "FAILED" in done.stderr
