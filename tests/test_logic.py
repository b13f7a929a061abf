"""Sequencer, registers and the logic bench"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL_NAMES = ("sync2.sv", "tx_regs.sv", "tx_sequencer.sv", "pattern_gen.sv", "gearbox.sv", "prbs_check.sv", "tx_logic.sv")
RTL = [ROOT / "rtl" / name for name in RTL_NAMES]
SUMMARY = ("failures", "nocal_timeouts", "bits_checked", "reset_unknown_outputs", "noisy_misses")

STATE_READY = 5
STATE_FAULT = 6
FAULT_CAL_TIMEOUT = 2
FAULT_UNSTABLE = 3
FAULT_DAC_END = 4

# A comparator that reads 1 from a fixed code up, or toggles
# noisy=N reads code N at random, first_flip=N turns the first decision taken at code N,
# lag answers each pulse with the decision of the pulse before, high_first starts
# the toggling from 1, and drop_bias=N drops bias_ok N cycles into ready and counts
# the cmp_clk pulses that rise on the edge that drops en.
STAND_IN = """
`timescale 1ns/1ps
module stand_in;
  logic clk_word = 0, rst_n = 0, reg_we = 0, cmp_out = 0, cm_ok = 0, bias_ok = 0;
  logic [2:0] reg_addr = 3'd4;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [9:0] data;
  logic [4:0] dac;
  logic [1:0] trim, tap;
  logic en, cmp_clk, word_clk;
  int threshold, toggle, decisions, cycles, noisy, first_flip, lag, seed;
  logic fresh, previous = 0, first_seen = 0, clock_before = 0, en_before = 0;
  int drop_bias, pulses_as_en_fell = 0;
  always @(negedge clk_word) begin
    if (cmp_clk && !clock_before && !en && en_before) pulses_as_en_fell++;
    clock_before = cmp_clk;
    en_before = en;
  end
  initial cmp_out = $test$plusargs("high_first");
  tx_logic dut (.clk_word(clk_word), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                .reg_we(reg_we), .reg_rdata(reg_rdata), .bias_ok(bias_ok), .cmp_out(cmp_out),
                .cm_ok(cm_ok), .check_bit(1'b0), .check_bit_en(1'b0), .tx_word(20'd0), .data(data), .dac(dac),
                .trim(trim), .tap(tap), .en(en), .cmp_clk(cmp_clk), .word_clk(word_clk));
  always #2 clk_word = ~clk_word;
  always @(posedge en) #100 bias_ok = en;
  always @(negedge en) bias_ok = 0;
  always @(posedge cmp_clk) begin
    decisions++;
    cm_ok <= #1 en;
    fresh = (dac >= threshold);
    if (dac == noisy) fresh = $random(seed) & 1;
    if (dac == first_flip && !first_seen) begin
      fresh = ~fresh;
      first_seen = 1;
    end
    if (toggle) cmp_out <= #1 ~cmp_out;
    else if (lag) cmp_out <= #1 previous;
    else cmp_out <= #1 fresh;
    previous = fresh;
  end
  initial begin
    if (!$value$plusargs("threshold=%d", threshold)) $fatal(1, "no threshold");
    if (!$value$plusargs("noisy=%d", noisy)) noisy = -1;
    if (!$value$plusargs("first_flip=%d", first_flip)) first_flip = -1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("drop_bias=%d", drop_bias)) drop_bias = -1;
    toggle = $test$plusargs("toggle");
    lag = $test$plusargs("lag");
    #10 rst_n = 1;
    #20 @(negedge clk_word);
    reg_addr = 3'd0; reg_wdata = 32'h3; reg_we = 1;
    @(negedge clk_word);
    reg_we = 0; reg_addr = 3'd4;
    decisions = 0;
    cycles = 0;
    while (reg_rdata[2:0] != 3'd5 && reg_rdata[2:0] != 3'd6 && cycles < 40000) begin
      @(negedge clk_word);
      cycles++;
    end
    if (drop_bias >= 0 && reg_rdata[2:0] == 3'd5) begin
      repeat (drop_bias) @(negedge clk_word);
      bias_ok = 0;
      repeat (20) @(negedge clk_word);
    end
    $display("EDGES pulses_as_en_fell %0d", pulses_as_en_fell);
    $display("RESULT state %0d fault %0d found %0d dac %0d en %0d decisions %0d",
             reg_rdata[2:0], reg_rdata[6:4], reg_rdata[12:8], dac, en, decisions);
    $finish;
  end
endmodule
"""


def progress(message):
    print(f"[test_logic] {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder, timeout=600):
    progress("running " + " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    for line in output.splitlines()[-12:]:
        progress("  " + line)
    return result.returncode, output


def load_bench():
    specification = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    (folder / "stand_in.sv").write_text(STAND_IN)
    image = folder / "stand_in.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "stand_in", "-o", str(image), str(folder / "stand_in.sv")]
                  + [str(path) for path in RTL], folder)
    assert code == 0, "the stand-in bench did not build"
    return folder, image


def sequence(stand_in, *plusargs):
    folder, image = stand_in
    code, output = run([tool("vvp"), "-n", str(image)] + list(plusargs), folder)
    assert code == 0
    match = re.search(r"^RESULT state (\d+) fault (\d+) found (\d+) dac (\d+) en (\d+) decisions (\d+)$",
                      output, re.MULTILINE)
    assert match, "the stand-in printed no result"
    return dict(zip(("state", "fault", "found", "dac", "en", "decisions"), map(int, match.groups())))


# Thresholds below and above the start code, so both directions of tracking are taken
@pytest.mark.parametrize("threshold", [9, 23, 15, 17, 1])
def test_sequencer_keeps_lowest_code_reading_one(stand_in, threshold):
    result = sequence(stand_in, f"+threshold={threshold}")
    progress(f"threshold {threshold}: {result}")
    assert result["state"] == STATE_READY
    assert result["fault"] == 0
    assert result["found"] == threshold
    assert result["dac"] == threshold
    assert result["en"] == 1


def test_sequencer_dac_at_end(stand_in):
    result = sequence(stand_in, "+threshold=31")
    assert (result["state"], result["fault"], result["found"], result["en"]) == (STATE_FAULT, FAULT_DAC_END, 31, 0)


def test_sequencer_beyond_top_code(stand_in):
    result = sequence(stand_in, "+threshold=32")
    assert (result["state"], result["fault"], result["found"]) == (STATE_FAULT, FAULT_DAC_END, 31)
    assert result["decisions"] == 64


def test_sequencer_time_out(stand_in):
    result = sequence(stand_in, "+threshold=0")
    assert (result["state"], result["fault"], result["found"], result["en"]) == (STATE_FAULT, FAULT_CAL_TIMEOUT, 0, 0)
    assert result["decisions"] == 64


# Toggling from either start splits both bracket codes or turns them
@pytest.mark.parametrize("start", [[], ["+high_first"]])
def test_sequencer_chatter(stand_in, start):
    result = sequence(stand_in, "+threshold=9", "+toggle", *start)
    progress(f"toggling {start}: {result}")
    assert (result["state"], result["fault"], result["en"]) == (STATE_FAULT, FAULT_UNSTABLE, 0)


# A code read at random beside settled ones ends at it or the code above, never in a fault
@pytest.mark.parametrize("code", [9, 23])
def test_sequencer_noisy_code(stand_in, code):
    found = []
    for seed in range(1, 13):
        result = sequence(stand_in, f"+threshold={code + 1}", f"+noisy={code}", f"+seed={seed}")
        assert (result["state"], result["fault"], result["en"]) == (STATE_READY, 0, 1), f"seed {seed}: {result}"
        assert result["found"] in (code, code + 1) and result["dac"] == result["found"], f"seed {seed}: {result}"
        found.append(result["found"])
    progress(f"noisy code {code}: kept {found}")
    assert set(found) == {code, code + 1}, "twelve seeds never kept one of the two codes"


# One turned decision while tracking leaves both bracket codes reading alike, and the
# code beyond them decides, from below and from above the start code
@pytest.mark.parametrize("threshold, turned", [(23, 22), (23, 23), (9, 9), (9, 8)])
def test_sequencer_bracket_codes_alike(stand_in, threshold, turned):
    result = sequence(stand_in, f"+threshold={threshold}", f"+first_flip={turned}")
    progress(f"threshold {threshold}, first decision at code {turned} turned: {result}")
    assert (result["state"], result["fault"], result["found"], result["dac"]) == (STATE_READY, 0, threshold, threshold)


# Each pulse answered with the decision of the pulse before fails every bracket
@pytest.mark.parametrize("threshold", [9, 23])
def test_sequencer_stale_decisions(stand_in, threshold):
    result = sequence(stand_in, f"+threshold={threshold}", "+lag")
    progress(f"threshold {threshold}, stale decisions: {result}")
    assert (result["state"], result["fault"], result["en"]) == (STATE_FAULT, FAULT_UNSTABLE, 0)


def pulses_as_en_fell(stand_in):
    """cmp_clk pulses that rose on the edge that dropped en, with bias_ok lost at each cycle of a watch period"""
    folder, image = stand_in
    found = 0
    for cycle in range(0, 150):
        result = subprocess.run([tool("vvp"), "-n", str(image), "+threshold=9", f"+drop_bias={cycle}"], cwd=folder,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0
        output = result.stdout + result.stderr
        match = re.search(r"^EDGES pulses_as_en_fell (\d+)$", output, re.MULTILINE)
        state = re.search(r"^RESULT state (\d+) fault (\d+) ", output, re.MULTILINE)
        assert match and state, "the stand-in printed no result"
        assert (int(state.group(1)), int(state.group(2))) == (STATE_FAULT, 6), f"bias lost at cycle {cycle}: no fault 6"
        found += int(match.group(1))
    return found


# No cmp_clk pulse starts on the cycle that drops en, wherever in a watch period the bias goes
def test_no_pulse_as_en_falls(stand_in):
    found = pulses_as_en_fell(stand_in)
    progress(f"bias lost at each of 150 cycles in ready: {found} pulses rose as en fell")
    assert found == 0


def test_pulse_rule_finds_a_pulse_as_en_falls(tmp_path):
    sources = rtl_sources(tmp_path, ("tx_sequencer.sv", "!decided && !en_falls) begin", "!decided) begin"))
    (tmp_path / "stand_in.sv").write_text(STAND_IN)
    image = tmp_path / "stand_in.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "stand_in", "-o", str(image), str(tmp_path / "stand_in.sv")]
                  + [str(path) for path in sources], tmp_path)
    assert code == 0, "the stand-in bench did not build"
    found = pulses_as_en_fell((tmp_path, image))
    progress(f"on a copy that starts a pulse as en falls: {found} pulses rose as en fell")
    assert found > 0


def test_reset_test_finds_an_unreset_flop(tmp_path):
    # Drop the trim register's reset in a copy, so trim stays unknown until written
    copy = tmp_path / "tx_regs.sv"
    text = (ROOT / "rtl" / "tx_regs.sv").read_text()
    assert "      trim         <= 2'd0;\n" in text
    copy.write_text(text.replace("      trim         <= 2'd0;\n", ""))
    sources = [copy if path.name == "tx_regs.sv" else path for path in RTL]
    image = tmp_path / "tb_reset.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "tb_reset", "-o", str(image), str(ROOT / "tb" / "tb_reset.sv")]
                  + [str(path) for path in sources], tmp_path)
    assert code == 0
    code, output = run([tool("vvp"), "-n", str(image)], tmp_path)
    match = re.search(r"reset_unknown_outputs (\d+)", output)
    assert match and int(match.group(1)) >= 1, "the reset test missed an unknown output"


def test_result_parser():
    bench = load_bench()
    good = "params x\nRESULT nocal checks 12 failures 0 nocal_timeouts 1 bits_checked 0\n"
    assert bench.parse("nocal", 0, good) == {"checks": 12, "failures": 0, "nocal_timeouts": 1, "bits_checked": 0}
    for label, code, output in [
        ("crash", 1, good),
        ("fatal", 0, "FATAL: model_params: bad key\n" + good),
        ("none", 0, "params x\n"),
        ("garbled", 0, "RESULT nocal checks twelve failures 0\n"),
        ("twice", 0, good + good),
        ("limit", 0, "FAIL: run limit of 400000 ns reached\n" + good),
        ("empty", 0, "RESULT nocal checks 0 failures 0\n"),
    ]:
        with pytest.raises(bench.BenchError):
            bench.parse(label, code, output)
        progress(f"parser refuses the {label} case")


def test_bench_fails_on_garbled_params(tmp_path):
    garbled = tmp_path / "params.txt"
    garbled.write_text("vdd_v 1.8\nmargin_mv_c0 -1\nthis is not a key value line\n")
    command = [sys.executable, str(ROOT / "tb" / "run_logic.py"), "--params", str(garbled), "--only", "bringup"]
    progress("running the logic bench on a garbled parameter file")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    code, output = result.returncode, result.stdout + result.stderr
    progress(output.strip().splitlines()[-1])
    assert code != 0
    assert not re.search(r"^failures = ", output, re.MULTILINE)


def test_logic_bench(tmp_path):
    command = [sys.executable, str(ROOT / "tb" / "run_logic.py")]
    progress("running the logic bench")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    for line in result.stdout.splitlines():
        if not line.startswith("[logic]   "):
            progress(line)
    assert result.returncode == 0, result.stderr
    figures = {}
    for name in SUMMARY:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        figures[name] = int(found[0])
    assert figures["failures"] == 0
    assert figures["nocal_timeouts"] >= 1
    assert figures["bits_checked"] >= 200000
    assert figures["reset_unknown_outputs"] == 0
    assert figures["noisy_misses"] == 0


def test_synthesis(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    code, output = run([tool("yosys"), "-p", f"read_slang {sources}; synth -top tx_logic"], tmp_path)
    assert code == 0, "yosys failed on tx_logic"
    assert not re.search(r"\$_DLATCH", output), "tx_logic has a latch"
    cells = re.findall(r"^\s+(\d+) cells$", output, re.MULTILINE)
    progress(f"tx_logic: {cells[-1] if cells else '?'} cells, no latch")


def rtl_sources(folder, replaced=None):
    """The RTL files, with one of them copied into folder and edited if asked"""
    sources = list(RTL)
    if replaced:
        name, old, new = replaced
        text = (ROOT / "rtl" / name).read_text()
        assert old in text, f"{name} no longer holds the line to edit"
        copy = folder / name
        copy.write_text(text.replace(old, new))
        sources = [copy if path.name == name else path for path in sources]
    return sources


def mission_run(folder, replaced=None):
    """Runs tb_mission, with one RTL file edited if asked, and returns its checks and failures"""
    sources = rtl_sources(folder, replaced)
    image = folder / "tb_mission.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "tb_mission", "-o", str(image), str(ROOT / "tb" / "tb_mission.sv")]
                  + [str(path) for path in sources], folder)
    assert code == 0, "tb_mission did not build"
    code, output = run([tool("vvp"), "-n", str(image)], folder)
    assert code == 0
    match = re.search(r"^RESULT mission checks (\d+) failures (\d+)$", output, re.MULTILINE)
    assert match, "tb_mission printed no result"
    return int(match.group(1)), int(match.group(2))


def test_mission_words_in_order(tmp_path):
    progress("tx_word through the gearbox, three launch delays")
    checks, failures = mission_run(tmp_path)
    assert checks > 1000 and failures == 0


@pytest.mark.parametrize("label, replaced", [
    ("high half first", ("gearbox.sv", "      data  <= word[9:0];\n      upper <= word[19:10];\n",
                         "      data  <= word[19:10];\n      upper <= word[9:0];\n")),
    ("select ignored", ("tx_logic.sv", "assign word_sent    = use_tx_word ? tx_word : word;",
                        "assign word_sent    = word;")),
    ("word taken a cycle early", ("pattern_gen.sv", "      if (phase) begin\n", "      if (!phase) begin\n")),
])
def test_mission_bench_finds_a_wrong_path(tmp_path, label, replaced):
    progress(f"tb_mission on a copy with the {label}")
    _, failures = mission_run(tmp_path, replaced)
    assert failures > 0


# Checker counts started near a byte carry and near saturation
COUNTER_BENCH = """
`timescale 1ns/1ps
module counter_bench;
  logic clk_word = 0, rst_n = 0, bit_en = 0, bit_in = 0;
  logic locked;
  logic [31:0] bits_checked, errors;
  logic [6:0] lfsr = 7'h7f;
  prbs_check line_checker (.clk_word(clk_word), .rst_n(rst_n), .bit_en(bit_en), .bit_in(bit_in), .prbs31(1'b0),
                           .locked(locked), .bits_checked(bits_checked), .errors(errors));
  always #2 clk_word = ~clk_word;
  task automatic send(input bit wrong);
    logic next_bit;
    @(negedge clk_word);
    next_bit = lfsr[6] ^ lfsr[5];
    lfsr = {lfsr[5:0], next_bit};
    bit_en = 1;
    bit_in = next_bit ^ wrong;
  endtask
  task automatic drain();
    @(negedge clk_word);
    bit_en = 0;
    repeat (3) @(negedge clk_word);
  endtask
  initial begin
    #5 rst_n = 1;
    repeat (10) send(0);
    drain();
    $display("LOCKED %0d BITS %0d", locked, bits_checked);
    line_checker.counts = {32'hffff_fffd, 32'h00ff_fffe};
    line_checker.full   = 8'b1110_0110;
    send(0);
    send(0);
    drain();
    $display("CARRY %h %h", bits_checked, errors);
    repeat (4) send(1);
    drain();
    $display("SATURATED %h %h", bits_checked, errors);
    $finish;
  end
endmodule
"""


def test_checker_counts_carry_and_saturate(tmp_path):
    (tmp_path / "counter_bench.sv").write_text(COUNTER_BENCH)
    image = tmp_path / "counter_bench.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "counter_bench", "-o", str(image), str(tmp_path / "counter_bench.sv"),
                   str(ROOT / "rtl" / "prbs_check.sv")], tmp_path)
    assert code == 0, "the counter bench did not build"
    code, output = run([tool("vvp"), "-n", str(image)], tmp_path)
    assert code == 0
    progress("counts from 00fffffe bits and fffffffd errors: two good bits, then four wrong ones")
    assert re.search(r"^LOCKED 1 BITS 3$", output, re.MULTILINE), "the checker did not lock on PRBS7"
    assert re.search(r"^CARRY 01000000 fffffffd$", output, re.MULTILINE), "the bit count did not carry into its top byte"
    assert re.search(r"^SATURATED 01000004 ffffffff$", output, re.MULTILINE), "the error count did not stop at all ones"


def tap_run(folder, case, replaced=None, plusargs=()):
    """Runs one tap case of tb_logic, with one RTL file edited if asked, and returns its checks and failures"""
    sources = rtl_sources(folder, replaced)
    model = sorted((ROOT / "model").glob("*.sv"))
    image = folder / "tb_logic.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "tb_logic", "-o", str(image), str(ROOT / "tb" / "tb_logic.sv")]
                  + [str(path) for path in sources + model], folder)
    assert code == 0, "tb_logic did not build"
    typical = ROOT / "model" / "typical"
    code, output = run([tool("vvp"), "-n", str(image), f"+case={case}", f"+params={typical / 'params.txt'}",
                        f"+channel={typical / 'channel_step.txt'}", *plusargs], folder)
    assert code == 0
    match = re.search(rf"^RESULT {case} checks (\d+) failures (\d+) ", output, re.MULTILINE)
    assert match, f"{case} printed no result"
    return int(match.group(1)), int(match.group(2))


TAP_APPLY = "    else if (tap_write && !searching)\n      tap <= reg_wdata[5:4];\n"
TAP_START = "    else if (starting)\n      tap <= tap_written;\n"


# Each wrong rule must fail the case that covers it
@pytest.mark.parametrize("label, case, replaced", [
    ("write applied during the search", "tap_search",
     ("tx_regs.sv", TAP_APPLY, "    else if (tap_write)\n      tap <= reg_wdata[5:4];\n")),
    ("held write never taken", "tap_search", ("tx_regs.sv", TAP_START, "")),
    ("held write taken a cycle after the start", "tap_search",
     ("tx_regs.sv", TAP_START, "    else if (state == 3'd1 && searching)\n      tap <= tap_written;\n")),
    ("write in ready held to the next start", "tap_ready",
     ("tx_regs.sv", TAP_APPLY, "    else if (tap_write && state == 3'd0)\n      tap <= reg_wdata[5:4];\n")),
    ("write in fault held to the next start", "tap_fault",
     ("tx_regs.sv", TAP_APPLY, "    else if (tap_write && state == 3'd0)\n      tap <= reg_wdata[5:4];\n")),
    ("applied and written weights swapped in TRIM", "tap_search",
     ("tx_regs.sv", "{22'd0, tap, 2'd0, tap_written, 2'd0, trim}", "{22'd0, tap_written, 2'd0, tap, 2'd0, trim}")),
])
def test_tap_cases_find_a_wrong_rule(tmp_path, label, case, replaced):
    progress(f"{case} on a copy with the {label}")
    plusargs = ["+no_reference=1"] if case == "tap_fault" else []
    checks, failures = tap_run(tmp_path, case, replaced, plusargs)
    progress(f"{checks} checks, {failures} failed")
    assert failures > 0


# Each broken mode-change rule must fail the case that covers it
@pytest.mark.parametrize("label, case, replaced", [
    ("override applied during the search", "override_states",
     ("tx_regs.sv", "    end else if (dac_write && !searching) begin\n", "    end else if (dac_write) begin\n")),
    ("STATUS reading the found code for the pins", "override_states",
     ("tx_regs.sv", "{3'd0, dac_next, 7'd0,", "{3'd0, found, 7'd0,")),
    ("en raised on a stale bias_ok", "enable_toggle",
     ("tx_sequencer.sv", "(state_next != STATE_FAULT) && (en || !bias_ok);", "(state_next != STATE_FAULT);")),
    ("bias loss ignored", "bias_lost",
     ("tx_sequencer.sv", "    if (!bias_ok && (decide || watching)) begin\n", "    if (1'b0) begin\n")),
    ("cm loss never faults", "cm_lost",
     ("tx_sequencer.sv", "          fault_next = FAULT_CM_LOST;\n          state_next = STATE_FAULT;\n", "")),
    ("loss flags cleared by a start", "cm_lost",
     ("tx_sequencer.sv", "    bias_lost_next     = bias_lost && !clear_lost;\n    cm_lost_next       = cm_lost && !clear_lost;\n",
      "    bias_lost_next     = bias_lost && !clear_lost && !start;\n    cm_lost_next       = cm_lost && !clear_lost && !start;\n")),
    ("start taken during the search", "enable_toggle",
     ("tx_sequencer.sv", "end else if (start && (state == STATE_IDLE || state == STATE_READY || state == STATE_FAULT)) begin",
      "end else if (start) begin")),
    ("decision read a cycle earlier", "latency",
     ("tx_sequencer.sv", "        if (pulse_step == 3'd3) begin\n", "        if (pulse_step == 3'd2) begin\n")),
])
def test_mode_cases_find_a_wrong_rule(tmp_path, label, case, replaced):
    progress(f"{case} on a copy with the {label}")
    checks, failures = tap_run(tmp_path, case, replaced)
    progress(f"{checks} checks, {failures} failed")
    assert failures > 0


SPLIT_RULE = "              if (split_lower && split_read)\n"


# Each broken confirmation rule must fail the case that covers it
def test_chatter_finds_two_split_codes_accepted(tmp_path):
    sources = rtl_sources(tmp_path, ("tx_sequencer.sv", SPLIT_RULE, "              if (1'b0)\n"))
    (tmp_path / "stand_in.sv").write_text(STAND_IN)
    image = tmp_path / "stand_in.vvp"
    code, _ = run([tool("iverilog"), "-g2012", "-s", "stand_in", "-o", str(image), str(tmp_path / "stand_in.sv")]
                  + [str(path) for path in sources], tmp_path)
    assert code == 0, "the stand-in bench did not build"
    progress("toggling from 1 on a copy that accepts a bracket with both codes split")
    result = sequence((tmp_path, image), "+threshold=9", "+toggle", "+high_first")
    progress(f"{result}")
    assert (result["state"], result["fault"]) != (STATE_FAULT, FAULT_UNSTABLE)


def test_noisy_case_finds_a_split_code_refused(tmp_path):
    bench = load_bench()
    replaced = ("tx_sequencer.sv", SPLIT_RULE, "              if (split_lower || split_read)\n")
    params = bench.crossing_params(ROOT / "model" / "typical" / "params.txt", tmp_path, 0.2)
    progress("noisy case at 0.2 mV on a copy that fails a bracket with one split code, seeds 1 to 5")
    misses = 0
    for seed in range(1, 6):
        misses += noisy_run(tmp_path, params, seed, replaced)
    progress(f"{misses} of 5 bring-ups missed")
    assert misses > 0


def noisy_run(folder, params, seed, replaced=None):
    """Runs the noisy case of tb_logic at one seed, with one RTL file edited if asked, and returns its misses"""
    sources = rtl_sources(folder, replaced)
    model = sorted((ROOT / "model").glob("*.sv"))
    image = folder / "tb_logic.vvp"
    if not image.exists():
        code, _ = run([tool("iverilog"), "-g2012", "-s", "tb_logic", "-o", str(image), str(ROOT / "tb" / "tb_logic.sv")]
                      + [str(path) for path in sources + model], folder)
        assert code == 0, "tb_logic did not build"
    channel = ROOT / "model" / "typical" / "channel_step.txt"
    code, output = run([tool("vvp"), "-n", str(image), "+case=noisy", f"+params={params}", f"+channel={channel}",
                        f"+seed={seed}"], folder)
    assert code == 0
    match = re.search(r"^RESULT noisy checks \d+ failures \d+ .*noisy_misses (\d+)$", output, re.MULTILINE)
    assert match, "the noisy case printed no result"
    return int(match.group(1))


def test_noisy_case_passes_the_sequencer(tmp_path):
    bench = load_bench()
    params = bench.crossing_params(ROOT / "model" / "typical" / "params.txt", tmp_path, 0.2)
    progress("noisy case at 0.2 mV on the sequencer as it is, seeds 1 to 5")
    misses = sum(noisy_run(tmp_path, params, seed) for seed in range(1, 6))
    assert misses == 0
