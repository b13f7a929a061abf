#!/usr/bin/env python3
"""Lane bench"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise  # noqa: E402
import margin_scan  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 400e-12
CK_PERIOD = 2 * UI
WORD_PERIOD = 10 * UI
STEP = 2e-12

# first rising edge of clk_p; ck follows it through the clock buffer
CLOCK_START = 1.0e-9

# The logic launches each word this long after clk_word rises. It stands for the
# switch ASIC's clock tree and clock-to-output, inside the 3.2 ns to the load edge.
LOGIC_DELAY = 1.0e-9

# The trim is the smallest that meets overshoot at every corner.
TRIM = 0

# bits of the sent stream used to lock on
LOCK_BITS = (30, 40)

# bits after each edge that overshoot is read over
OVERSHOOT_SPAN = 8


def say(text):
    print(f"lane: {text}", flush=True)


def fail(text):
    print(f"lane: FAILED: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {done.returncode}; see {folder / log}")


def make_words(folder):
    """Run the real pattern generator and gearbox in Icarus for the lane's sequence."""
    sources = [ROOT / "tb/tb_lane_words.sv", ROOT / "rtl/pattern_gen.sv", ROOT / "rtl/gearbox.sv"]
    run(["iverilog", "-g2012", "-o", "words.vvp", *map(str, sources)], folder, "iverilog.log")
    run(["vvp", "-n", "words.vvp", "+words=words.txt", "+bits=bits.txt"], folder, "vvp.log")
    words = [line.strip() for line in (folder / "words.txt").read_text().split("\n") if line.strip()]
    if not words or any(not re.fullmatch(r"[01]{10}", word) for word in words):
        fail("the words file from the RTL is empty or garbled")
    rows = [line.split() for line in (folder / "bits.txt").read_text().split("\n") if line.strip()]
    bits = np.array([int(row[0]) for row in rows])
    segments = [row[1] for row in rows]
    stream = np.array([int(digit) for word in words for digit in reversed(word)])
    if not np.array_equal(stream, bits):
        fail("the words file and the bits file of the RTL disagree")
    return words, bits, segments


def kit_buffer(folder):
    """Copy the kit's buf_2 out of its library, for the bench's data drivers."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text)
    if not found:
        fail(f"no sky130_fd_sc_hd__buf_2 in {library}")
    (folder / "buffer.spice").write_text(found[0] + "\n")


def schedule(word_count):
    """Times of clk_word's rising edges and of the load edges, from the counter's start state.

    The counter starts in state 000 (load high), so the first ck edge loads, the next raises
    clk_word, and every fifth edge after that loads again.
    """
    first_edge = CLOCK_START + 0.1e-9
    clock_word = first_edge + CK_PERIOD + np.arange(word_count + 2) * WORD_PERIOD
    loads = clock_word + 4 * CK_PERIOD
    return clock_word, loads


def data_sources(words, clock_word):
    lines = []
    for pin in range(10):
        points = ["0 0"]
        level = 0
        for index, word in enumerate(words):
            bit = int(word[9 - pin])
            if bit != level:
                launch = clock_word[index] + LOGIC_DELAY
                points += [f"{launch:.4e} {{{level}*vdd}}", f"{launch + 30e-12:.4e} {{{bit}*vdd}}"]
                level = bit
        lines.append(f"vword{pin} word{pin} 0 pwl({' '.join(points)})")
        lines.append(f"xdrive{pin} word{pin} 0 0 vlogic vlogic data{pin} sky130_fd_sc_hd__buf_2")
        lines.append(f"cwdata{pin} data{pin} 0 10f")
    return lines


MODEL_SOURCES = sorted((ROOT / "model").glob("*.sv"))
TRIMS = range(4)
WEIGHTS = range(4)

# The weight scan runs its other weights on the first words only, 130 PRBS7 bits after the
# warm-up, which read within 0.1 mV of every word at ss and cost 3.6 CPU s an eye against 5.6.
# The model's own eyes at the sign-off weight run on every word and serve the scan too.
SCAN_WORDS = 21


def model_tool(command, folder, log):
    """Run a model or logic tool and return its output; fail on a non-zero exit."""
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {done.returncode}; see {folder / log}")
    return text


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"expected one {name} in the output, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        fail(f"{name} = {found[0]} is not a number")


def train(folder, case):
    """Run the real sequencer against the model and return the code it keeps."""
    trace = folder / f"training_{case}.txt"
    command = ["python3", str(ROOT / "tb/run_logic.py"), "--params", "params.txt", "--channel", "channel_step.txt",
               "--only", case, "--trace", str(trace)]
    model_tool(command, folder, f"train_{case}.log")
    lines = trace.read_text().splitlines() if trace.exists() else []
    decisions = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    ends = [re.search(r"state (\d+), fault (\d+), ready (\d+), code (\d+)", line) for line in lines]
    ends = [found for found in ends if found]
    if not decisions or len(ends) != 1:
        fail(f"the training trace {trace} holds no decisions or no end line")
    for cycle, code, decision, state in decisions:
        say(f"training: cycle {cycle:>6} code {code:>2} cmp_out {decision} state {state}")
    state, fault, ready, code = (int(value) for value in ends[0].groups())
    say(f"training ends in state {state}, fault {fault}, ready {ready}, code {code}")
    return code, fault, ready, trace


def plot_training(trace, out, corner, case):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [line.split() for line in trace.read_text().splitlines() if line.strip() and not line.startswith("#")]
    cycle = np.array([int(row[0]) for row in rows])
    code = np.array([int(row[1]) for row in rows])
    decision = np.array([int(row[2]) for row in rows])
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    axes.step(cycle * 4e-3, code, where="post", color="tab:blue")
    axes.plot(cycle[decision == 1] * 4e-3, code[decision == 1], "^", color="tab:red", label="cmp_out 1")
    axes.plot(cycle[decision == 0] * 4e-3, code[decision == 0], "v", color="tab:green", label="cmp_out 0")
    axes.set_xlabel("time from reset release (us)")
    axes.set_ylabel("DAC code")
    axes.set_title(f"Training on the model, {corner}, case {case}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    say(f"wrote {out}")


def model_eye(folder, words_file, bits, segments, code, trim, weight, image, name):
    """Far-end eye of the model on a word file, measured as the transistors' is."""
    out = folder / f"far_{name}.txt"
    model_tool(["vvp", "-n", str(image), f"+words={words_file}", f"+out={out}", "+params=params.txt",
                "+channel=channel_step.txt", f"+code={code}", f"+trim={trim}", f"+tap={weight}"],
               folder, f"{name}.log")
    table = measure.load_table(out, ["rx_diff", "rx_common"])
    time, diff = measure.resample(table["time"], table["rx_diff"], STEP)
    lane = measure.Lane(time, diff, UI, bits)
    lane.lock(*LOCK_BITS, time[0], time[0] + 12e-9)
    prbs = [index for index, name in enumerate(segments) if name == "prbs"]
    height, width, _ = lane.eye(prbs[0], len(prbs))
    return height, width


def model_eyes(folder, words, bits, segments, code, weight, image, trims=TRIMS, with_scan=True, jobs=1):
    """The model's eyes at the sign-off weight for each trim, and at the other weights for the scan."""
    scan_file = folder / "scan_words.txt"
    scan_file.write_text("\n".join(words[:SCAN_WORDS]) + "\n")
    scan_bits = 10 * SCAN_WORDS
    runs = {("own", trim): (folder / "words.txt", bits, segments, trim, weight, f"model_eye_t{trim}")
            for trim in trims}
    if with_scan:
        runs.update({(scan, trim): (scan_file, bits[:scan_bits], segments[:scan_bits], trim, scan,
                                    f"model_scan_w{scan}_t{trim}")
                     for scan in WEIGHTS if scan != weight for trim in TRIMS})
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs = {key: pool.submit(model_eye, folder, words_file, run_bits, run_segments, code, trim, run_weight,
                                 image, name)
                for key, (words_file, run_bits, run_segments, trim, run_weight, name) in runs.items()}
        return {key: job.result() for key, job in jobs.items()}


def model_part(folder, corner, header, netlist, words, bits, segments, full=True, jobs=1):
    """Block runs, the model's parameters, training, the model's eyes and the budget at one corner.

    The lane bench (full false) runs only what its own rows read: the decks behind the
    parameters, training, and the model's eye at the lane's trim. The review decks, the
    other trims, the weight scan and the 1e-12 estimate belong to the model bench."""
    try:
        weight = characterise.signoff_weight(ROOT)
    except characterise.CharacteriseError as error:
        fail(str(error))
    say(f"sign-off weight TAP {weight}")

    decks = list(characterise.DECKS) if full else characterise.PARAMETER_DECKS
    say(f"running the block decks {', '.join(decks)}")
    try:
        result = characterise.characterise(folder, header, netlist, ROOT, decks, jobs)
    except characterise.CharacteriseError as error:
        fail(str(error))
    params = result["params"]

    # The locked row is Gm1's share of the main stage's tail, the tap's units not counted. Beside
    # it, Gm1's share of all the current delivered with data held at the sign-off weight, main
    # pairs and tap together. The lane runs no output stage deck, so it prints no tail share.
    if "output_stage.gm1_share_pct" in result["figures"]:
        print(f"gm1_share_pct = {params['gm1_share_pct']:.2f}")
    print(f"gm1_output_share_pct = {result['figures'][f'model_tap.gm1_output_share_pct_w{weight}']:.2f}")
    print(f"tap_weight = {weight}")
    for key in ("i_gm1_ua", "i_gm2_ua", "edge_ps", "c_out_ff", "vcm_mv", "cmp_offset_mv"):
        print(f"param_{key} = {params[key]:.4g}")
    for trim in TRIMS:
        print(f"param_gm2_lag_ps_t{trim} = {params[f'gm2_lag_ps_t{trim}']:.4g}")
        print(f"model_stage_tau_d_ps_t{trim} = {result['figures'][f'model_stage.tau_d_ps_t{trim}']:.4g}")
    for scan in WEIGHTS[1:]:
        for key in ("tap_main_ratio", "tap_ratio", "tap_edge_ps", "tap_delay_ps"):
            print(f"param_{key}_w{scan} = {params[f'{key}_w{scan}']:.4g}")

    say("making the channel's step response from its netlist")
    model_tool(["python3", str(ROOT / "model/channel.py"), "--params", "params.txt", "--out", "channel_step.txt",
                "--folder", str(folder / "channel")], folder, "channel.log")

    case = os.environ.get("LANE_TRAIN") or "bringup"
    say(f"training the real sequencer on the model, case {case}")
    code, fault, ready, trace = train(folder, case)
    plot_training(trace, folder / "training.png", corner, case)
    if case != "bringup":
        say(f"case {case} ends with fault code {fault} and ready {ready}")
        sys.exit(0)
    dc_code = int(params["dc_code"])
    print(f"trained_code = {code}")
    print(f"dc_code = {dc_code}")
    if fault != 0 or ready != 1:
        fail(f"training ended with fault {fault}, ready {ready}")
    if abs(code - dc_code) > 1:
        fail(f"the trained code {code} and the DC search's code {dc_code} differ by more than one LSB")

    image = folder / "model_eye.vvp"
    model_tool(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/tb_model_eye.sv"), *map(str, MODEL_SOURCES)],
               folder, "model_eye_build.log")
    trims = TRIMS if full else [TRIM]
    if full:
        say(f"running the model's eye for every trim at TAP {weight}, and the scan over every weight and trim")
    else:
        say(f"running the model's eye at trim {TRIM} and TAP {weight}")
    before = os.times()
    try:
        found = model_eyes(folder, words, bits, segments, code, weight, image, trims, with_scan=full, jobs=jobs)
    except measure.MeasureError as error:
        fail(f"model eye: {error}")
    after = os.times()
    eyes = {trim: found[("own", trim)] for trim in trims}
    for trim in trims:
        print(f"model_eye_height_mv_t{trim} = {eyes[trim][0] * 1e3:.2f}")
        print(f"model_eye_width_ui_t{trim} = {eyes[trim][1]:.3f}")
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    say(f"{len(found)} model eyes took {cpu:.1f} CPU s")

    if full:
        scan = {(scan_weight, trim): found[("own" if scan_weight == weight else scan_weight, trim)]
                for scan_weight in WEIGHTS for trim in TRIMS}
        for (scan_weight, trim), (height, width) in scan.items():
            print(f"model_eye_height_mv_w{scan_weight}_t{trim} = {height * 1e3:.2f}")
            print(f"model_eye_width_ui_w{scan_weight}_t{trim} = {width:.3f}")
        margin_scan.plot({corner: {key: (height * 1e3, width) for key, (height, width) in scan.items()}},
                         folder / "margin_scan.png", weight)
        say(f"wrote {folder / 'margin_scan.png'}")

        say(f"estimating the 1e-12 eye width from the model at TAP {weight}")
        text = model_tool(["python3", str(ROOT / "model/budget.py"), "--params", "params.txt", "--channel",
                           "channel_step.txt", "--code", str(code), "--trim", str(TRIM), "--tap", str(weight)],
                          folder, "budget.log")
        print(f"budget_duty_cycle_ui = {printed(text, 'duty_cycle_ui'):.4f}")
        print(f"eye_width_1e12_ui = {printed(text, 'eye_width_1e12_ui'):.3f}")

    # Check the tap off last, so that a failing stage still leaves every figure above.
    off = characterise.tap_off_share(result["figures"])
    print(f"tap_off_share_pct = {off * 100:.2f}")
    if off > characterise.TAP_OFF_SHARE:
        fail(f"with TAP 0 the tap delivers {result['figures']['model_tap.i_tap_ua_w0']:.0f} uA, "
             f"{off * 100:.1f} % of the main current, where the model takes it as off")
    return code, eyes


# Blocks of tx_slice whose supply current the lane meters, by instance
BLOCKS = {
    "xclock": "clock_buffer", "xser": "serialiser", "xmux": "mux", "xpre": "predriver",
    "xout": "output_stage", "xcm": "cmfb", "xtapr": "tap_retimer", "xtapd": "tap_predriver",
    "xtaps": "tap_stage", "xdac": "tail_dac", "xcmp": "comparator", "xpadp": "pads", "xpadn": "pads",
}
METERED = "slice_metered.sp"


def metered_slice(text):
    """tx_slice as tx_slice_metered, each block fed from vdd through its own 0 V meter.

    Every instance of the slice must take vdd as its first node and be named in BLOCKS,
    so that the meters add up to the slice's whole supply current.
    """
    body = re.search(r"(?ms)^\.subckt tx_slice\b(.*?)^\.ends", text)
    if not body:
        raise ValueError("no .subckt tx_slice")
    lines = body[1].replace("\n+", " ").split("\n")
    out, meters = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and not line.startswith("*"):
            name = words[0].lower()
            if name not in BLOCKS:
                raise ValueError(f"instance {words[0]} of tx_slice is not a metered block")
            if words[1] != "vdd":
                raise ValueError(f"instance {words[0]} of tx_slice does not take vdd first")
            words[1] = f"vdd_{name}"
            meters.append(f"vmeter_{name} vdd vdd_{name} 0")
            line = " ".join(words)
        out.append(line)
    missing = set(BLOCKS) - {meter.split()[0][len("vmeter_"):] for meter in meters}
    if missing:
        raise ValueError(f"tx_slice has no instance {', '.join(sorted(missing))}")
    return "\n".join([".subckt tx_slice_metered" + out[0], *out[1:], "* supply meters", *meters, ".ends tx_slice_metered"]) + "\n"


def block_energies(text, bits, vdd):
    """Energy per bit of each block, in J, from the meters' charges that ngspice printed."""
    energies = {}
    for instance, block in BLOCKS.items():
        found = re.findall(rf"^charge_{instance}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise ValueError(f"expected one charge_{instance} in the ngspice log, found {len(found)}")
        energies[block] = energies.get(block, 0.0) + float(found[0]) * vdd / bits
    return energies


def includes(header, netlist):
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "circuits/serialiser.sp"}"',
        f'.include "{METERED}"',
        f'.include "{ROOT / "benches/channel.sp"}"',
        '.include "buffer.spice"',
        "",
        "* supplies: the slice's own, and the bench's logic",
        "vslice vdd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        "",
        "* clock pins through 50 ohm and 100 fF",
        "rclkp clk_src_p clk_p 50",
        "rclkn clk_src_n clk_n 50",
        "cpinp clk_p 0 100f",
        "cpinn clk_n 0 100f",
    ]


def slice_lines(dac_code, channel):
    """Static controls, the slice and the channel, the same in the transient and the held decks."""
    code = [(dac_code >> bit) & 1 for bit in range(5)]
    trim = [(TRIM >> bit) & 1 for bit in range(2)]
    weight = sign_off_weight()
    tap1, tap0 = weight >> 1, weight & 1
    return [
        "* static controls and references",
        *[f"vdac{bit} dac{bit} 0 {{{code[bit]}*vdd}}" for bit in range(5)],
        *[f"vtrim{bit} trim{bit} 0 {{{trim[bit]}*vdd}}" for bit in range(2)],
        f"vtap1 tap1 0 {{{tap1}*vdd}}",
        f"vtap0 tap0 0 {{{tap0}*vdd}}",
        "ven en 0 {vdd}",
        "vcmpclk cmp_clk 0 0",
        "iref iref 0 100u",
        "rref iref 0 1meg",
        "cref iref 0 1p",
        "vcm vref_src 0 0.9",
        "rcm vref_src vref_cm 1k",
        "cwword clk_word 0 50f",
        "cflags1 cmp_out 0 5f",
        "cflags2 cm_ok 0 5f",
        "cflags3 bias_ok 0 5f",
        "",
        "* slice and channel",
        "xtx vdd 0 clk_p clk_n data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 clk_word",
        "+ dac4 dac3 dac2 dac1 dac0 trim1 trim0 tap1 tap0 en cmp_clk cmp_out cm_ok bias_ok iref vref_cm txp txn",
        "+ tx_slice_metered",
        f"xch txp txn rx_p rx_n {channel}",
    ]


def deck(header, netlist, words, clock_word, loads, stop, energy_window, dac_code):
    counter = "xtx.xser.xcount"
    lines = [
        "* iseslew-tx lane",
        *includes(header, netlist),
        "",
        "* clock phases with 50 ps edges",
        f"vclkp clk_src_p 0 pulse(0 {{vdd}} {CLOCK_START - 25e-12:.4e} 50p 50p 350p {CK_PERIOD:.4e})",
        f"vclkn clk_src_n 0 pulse({{vdd}} 0 {CLOCK_START - 25e-12:.4e} 50p 50p 350p {CK_PERIOD:.4e})",
        "",
        "* words from the RTL, launched after clk_word rises, through the kit's buffers",
        *data_sources(words, clock_word),
        "",
        *slice_lines(dac_code, "channel"),
        "",
        "* Start the load counter in state 000 so that the phase of clk_word is known.",
        f".ic v({counter}.q0)=0 v({counter}.q1)=0 v({counter}.q2)=0",
        "",
        "* A 20 ps step limit costs a quarter less than 10 ps, and moved the eye by 1.0 mV and",
        "* the UI mismatch by 0.5 ps at ss, and less at ff.",
        f".tran {STEP:.1e} {stop:.4e} 0 20p",
        "",
        "* keep only what the measures read",
        ".save v(rx_p) v(rx_n) v(clk_word) v(txp) v(txn) i(vslice)",
        f".save {' '.join(f'i(v.xtx.vmeter_{instance})' for instance in BLOCKS)}",
        ".control",
        "set num_threads=1",
        "",
        "* Solve with KLU, which factors this matrix about four times faster than the default",
        "* sparse solver. It moved the eye by 0.01 mV and the UI mismatch by 0.24 ps at ss.",
        "option klu",
        "run",
        f"meas tran slice_charge integ i(vslice) from={energy_window[0]:.4e} to={energy_window[1]:.4e}",
        *[f"meas tran charge_{instance} integ i(v.xtx.vmeter_{instance}) from={energy_window[0]:.4e} "
          f"to={energy_window[1]:.4e}" for instance in BLOCKS],
        "linearize v(rx_p) v(rx_n) v(clk_word) v(txp) v(txn)",
        "wrdata far.txt v(rx_p) v(rx_n) v(clk_word)",
        "wrdata near.txt v(txp) v(txn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


HELD_VECTORS = ["v(rx_p)", "v(rx_n)", "v(txp)", "v(txn)", "v(xtx.d_even)", "v(xtx.mux_p)", "v(xtx.mux_n)"]


def sign_off_weight():
    try:
        return characterise.signoff_weight(ROOT)
    except characterise.CharacteriseError as error:
        fail(str(error))


def latch_states(bit, vdd):
    """Node voltages of the registers' slave latches and the tap's latches at the held bit, and of the
    load counter in state 000."""
    counter = "xtx.xser.xcount"
    states = {f"xtx.xser.x{side}{index}.sa": (1 - bit) * vdd for side in "eo" for index in range(5)}
    states.update({"xtx.d_even": bit * vdd, "xtx.d_odd": bit * vdd})

    # The tap retimer's inputs are NAND gates with ten, so its latches hold the inverted bit,
    # or a high input with the tap off.
    tap_in = (1 - bit) * vdd if sign_off_weight() else vdd
    retimer = "xtx.xtapr"
    states.update({f"{retimer}.even_hold": tap_in, f"{retimer}.odd_master": tap_in, f"{retimer}.odd_slave": vdd - tap_in})
    for index in range(3):
        states.update({f"{counter}.q{index}": 0.0, f"{counter}.q{index}b": vdd})
    return states


def held_deck(header, netlist, dac_code, bit, control, steering):
    """The whole slice with every data pin held at `bit` and ck held low."""
    lines = [
        f"* iseslew-tx lane held at {bit}",
        *includes(header, netlist),
        "",
        "* clock held with ck low, so the mux passes the even register's output",
        "vclkp clk_src_p 0 0",
        "vclkn clk_src_n 0 {vdd}",
        "",
        "* every data pin held through the kit's buffers",
        *[line for pin in range(10) for line in (
            f"vword{pin} word{pin} 0 {{{bit}*vdd}}",
            f"xdrive{pin} word{pin} 0 0 vlogic vlogic data{pin} sky130_fd_sc_hd__buf_2",
            f"cwdata{pin} data{pin} 0 10f")],
        "",
        *slice_lines(dac_code, "channel_static"),
        "",
        *steering,
        "",
        ".control",
        "set num_threads=1",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_session(folder, name, text):
    """Run one held deck in its own ngspice session and return its log."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / f'{name}.log'}")
    problems = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|singular matrix|Timestep too small|non-existent node", line)]
    if problems:
        fail(f"{name}: " + "; ".join(problems[:3]) + f"; see {folder / f'{name}.log'}")
    return text


def held_point(folder, header, netlist, dac_code, bit, vdd):
    """Operating point of the slice and the static channel with data held at `bit`.

    With the clock stopped every latch has two operating points, and a plain op falls back to
    gmin stepping, which drops a .nodeset on a few nodes. So a first session holds the latches
    with .ic through the transient's own operating point and writes every node, and a second
    session solves a free op from a .nodeset on all of them.

    Both sessions take channel_static, which equals the line at DC but has no coupled inductors
    or delays. The op starts from a transient's solution, and ngspice is known to carry the
    coupled inductors' state from a transient into the next analysis, so no state of the ladder
    is let into that path.
    """
    seed = folder / f"held_{bit}_seed.txt"
    seed.unlink(missing_ok=True)
    holds = [f".ic v({node})={value:.4f}" for node, value in latch_states(bit, vdd).items()]
    held_session(folder, f"held_{bit}_seed", held_deck(
        header, netlist, dac_code, bit, ["tran 1p 2p", f"wrnodev {seed.name}"], holds))
    try:
        nodes = measure.read_nodes(seed)
    except measure.MeasureError as error:
        fail(f"held operating point at {bit}: {error}")
    steering = [f".nodeset v({node})={value:.6g}" for node, value in nodes.items() if "#" not in node]
    text = held_session(folder, f"held_{bit}", held_deck(
        header, netlist, dac_code, bit, ["op", "rusage totiter", f"print {' '.join(HELD_VECTORS)}"], steering))
    try:
        values = measure.read_op(text, HELD_VECTORS)
        measure.held_rail(values["v(xtx.d_even)"], bit, vdd)
    except measure.MeasureError as error:
        fail(f"held operating point at {bit}: {error}; see {folder / f'held_{bit}.log'}")
    iterations = re.search(r"Total iterations\s*=\s*(\d+)", text)
    say(f"held at {bit}: {len(steering)} nodesets, {iterations[1] if iterations else '?'} iterations, "
        f"d_even {values['v(xtx.d_even)']:.3f} V, mux {values['v(xtx.mux_p)']:.3f}/{values['v(xtx.mux_n)']:.3f} V, "
        f"pads {values['v(txp)']:.4f}/{values['v(txn)']:.4f} V, far end {values['v(rx_p)']:.4f}/{values['v(rx_n)']:.4f} V")
    return values


def check_log(text):
    problems = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|singular matrix|failed!", line)]
    if problems:
        fail("ngspice: " + "; ".join(problems[:3]))
    found = re.search(r"slice_charge\s*=\s*(\S+)", text)
    if not found:
        fail("ngspice printed no slice_charge")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description="Lane, model and block benches, run through signoff.")
    parser.add_argument("mode", choices=("model", "lane", "blocks"))
    parser.add_argument("decks", nargs="?", help="for blocks: the decks, with commas between them")
    parser.add_argument("--jobs", type=int, default=1, metavar="N",
                        help="block decks and model eyes run at once (default 1, as signoff runs the corners side by side)")
    arguments = parser.parse_args()
    mode = arguments.mode
    if (mode == "blocks") != (arguments.decks is not None) or arguments.jobs < 1:
        fail("usage: lane.py model|lane [--jobs N], or lane.py blocks DECK[,DECK] [--jobs N]")
    corner = os.environ.get("SIGNOFF_CORNER")
    header, netlist, folder = (os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR"))
    if not (corner and header and netlist and folder):
        fail("run me through signoff (make lane CORNER=...), which sets SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR")
    folder, vdd = Path(folder), float(os.environ["SIGNOFF_VDD"])
    say(f"{mode} bench, corner {corner}, vdd {vdd} V, run folder {folder}")

    # run single block decks (make blocks, and the crossed corners)
    blocks = arguments.decks if mode == "blocks" else os.environ.get("LANE_BLOCKS")
    if blocks:
        try:
            figures = characterise.run_decks(blocks.split(","), folder, header, netlist, ROOT, arguments.jobs)
        except characterise.CharacteriseError as error:
            fail(str(error))
        for name, value in sorted(figures.items()):
            print(f"{name.replace('.', '_')} = {value:.6g}")
        say(f"blocks done: {blocks}")
        return

    say("running the pattern generator and gearbox in Icarus")
    words, bits, segments = make_words(folder)
    say(f"{len(words)} words, {len(bits)} bits")

    code, eyes = model_part(folder, corner, header, netlist, words, bits, segments, full=mode == "model",
                            jobs=arguments.jobs)
    if mode == "model":
        return

    kit_buffer(folder)
    try:
        (folder / METERED).write_text(metered_slice((ROOT / "circuits/tx_slice.sp").read_text()))
    except ValueError as error:
        fail(f"circuits/tx_slice.sp: {error}")
    say(f"solving the held operating points with the trained code {code} and trim {TRIM}")
    held = {bit: held_point(folder, header, netlist, code, bit, vdd) for bit in (1, 0)}
    try:
        vod, vcm = measure.held_swing(*[(held[bit]["v(rx_p)"], held[bit]["v(rx_n)"]) for bit in (1, 0)])
        near_vod, near_vcm = measure.held_swing(*[(held[bit]["v(txp)"], held[bit]["v(txn)"]) for bit in (1, 0)])
    except measure.MeasureError as error:
        fail(f"held operating points: {error}")
    if held[1]["v(rx_p)"] <= held[1]["v(rx_n)"]:
        fail("data held at one reads negative at the far end, against the sign that the lane locks on")
    say(f"held swing {vod * 1e3:.2f} mV about {vcm * 1e3:.2f} mV at the far end, "
        f"{near_vod * 1e3:.2f} mV about {near_vcm * 1e3:.2f} mV at the pads")

    clock_word, loads = schedule(len(words))
    stop = loads[len(words) - 1] + 10 * UI + 4e-9
    prbs = [index for index, name in enumerate(segments) if name == "prbs"]
    energy_window = (loads[prbs[0] // 10], loads[prbs[-1] // 10 + 1])
    (folder / "lane.sp").write_text(deck(header, netlist, words, clock_word, loads, stop, energy_window, code))

    say(f"running ngspice to {stop * 1e9:.1f} ns with the trained code {code} and trim {TRIM}")
    with open(folder / "ngspice.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    charge = check_log(text)

    say("measuring the far end and the pads")
    try:
        table = measure.load_table(folder / "far.txt", ["rx_p", "rx_n", "clk_word"])
        time, diff = measure.resample(table["time"], table["rx_p"] - table["rx_n"], STEP)
        _, word_clock = measure.resample(table["time"], table["clk_word"], STEP)
        pads = measure.load_table(folder / "near.txt", ["txp", "txn"])
        _, pad = measure.resample(pads["time"], pads["txp"] - pads["txn"], STEP)

        # check that clk_word rose where the words were launched from
        rising = time[1:][(word_clock[:-1] < vdd / 2) & (word_clock[1:] >= vdd / 2)]
        expected = clock_word[:len(words)]
        if len(rising) < len(expected) or np.max(np.abs(rising[:len(expected)] - expected)) > 0.4e-9:
            fail(f"clk_word rose at {rising[:4] * 1e9} ns, not near {expected[:4] * 1e9} ns as the words assumed")

        lane = measure.Lane(time, diff, UI, bits)
        lane.lock(*LOCK_BITS, loads[0] + 0.2e-9, loads[0] + 5e-9)
        first, count = prbs[0], len(prbs)
        height, width, phase = lane.eye(first, count)
        errors, checked = lane.compare(first, count, phase=phase)

        # take overshoot on every edge after eight equal bits that has a whole span after it
        square = [index for index, name in enumerate(segments) if name == "square"]
        edges = [edge for edge in measure.edges_after_runs(bits)
                 if edge >= square[0] and edge + OVERSHOOT_SPAN <= len(bits)]
        if len({int(bits[edge]) for edge in edges}) != 2:
            fail(f"overshoot needs rising and falling edges after eight equal bits, found bits {edges}")
        overshoot = lane.overshoot(edges, vod, OVERSHOOT_SPAN)
        mismatch = lane.ui_mismatch(first, count)

        # the same at the pads, locked on their own because the line delays the far end
        near = measure.Lane(time, pad, UI, bits)
        near.lock(*LOCK_BITS, loads[0] - 1.5e-9, loads[0] + 3.5e-9)
        near_overshoot = near.overshoot(edges, near_vod, OVERSHOOT_SPAN)
    except measure.MeasureError as error:
        fail(str(error))

    window_bits = (energy_window[1] - energy_window[0]) / UI
    energy = -charge * vdd / window_bits
    try:
        by_block = block_energies(text, window_bits, vdd)
    except ValueError as error:
        fail(str(error))
    if abs(sum(by_block.values()) - energy) > 0.01 * energy:
        fail(f"the blocks' meters add up to {sum(by_block.values()) * 1e12:.3f} pJ/bit against "
             f"{energy * 1e12:.3f} pJ/bit from the slice's supply")
    say(f"locked with bit 0 at {lane.start * 1e9:.3f} ns; {len(edges)} edges after eight equal bits")
    (folder / "lock.txt").write_text(f"{lane.start:.6e} {first} {count} {code} {TRIM}\n")
    model_height, model_width = eyes[TRIM]
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"overshoot_pct = {overshoot * 100:.2f}")
    print(f"near_overshoot_pct = {near_overshoot * 100:.2f}")
    print(f"vod_mv = {vod * 1e3:.2f}")
    print(f"vcm_mv = {vcm * 1e3:.2f}")
    print(f"ui_mismatch_ps = {mismatch * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    for block, value in by_block.items():
        print(f"energy_pj_per_bit_{block} = {value * 1e12:.3f}")
    print(f"model_eye_height_error_pct = {abs(model_height - height) / height * 100:.2f}")
    print(f"model_eye_width_error_pct = {abs(model_width - width) / width * 100:.2f}")


if __name__ == "__main__":
    main()
