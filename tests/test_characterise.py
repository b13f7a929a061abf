"""Block runs for the model: parsing, failures and figure computations"""

import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402

# keys of params.txt that the model reads
KEYS = (["vdd_v"] + [f"margin_mv_c{code}" for code in range(32)]
        + ["rep_settle_ns", "cmp_offset_mv", "cmp_noise_mv", "bias_ok_ns"]
        + [f"vod_mv_c{code}" for code in range(32)]
        + ["vcm_mv", "cm_settle_ns", "cm_window_low_mv", "cm_window_high_mv", "i_gm1_ua", "i_gm2_ua",
           "gm1_share_pct", "gm2_rt"] + [f"tau_d_ps_t{trim}" for trim in range(4)]
        + ["edge_ps", "c_out_ff", "dc_code"])


def read(name):
    return (CASES / name).read_text()


# parsing

def test_figures_from_a_log():
    figures = characterise.parse_figures(read("good.log"), "model_stage")
    assert figures == {"dc_code": 15, "edge_rise_ps": 136.279, "edge_fall_ps": 129.286,
                       "tau_d_ps_t0": 44.4713, "c_out_ff": 985.643, "offset_mv": 0.0,
                       "decision_ns": 0.78}


def test_measure_echo_is_not_a_figure():
    figures = characterise.parse_figures(read("good.log"), "model_stage")
    assert "t10" not in figures and "zero_level" not in figures


def test_garbled_figure_fails():
    with pytest.raises(CharacteriseError, match="unparsed figure line 3"):
        characterise.parse_figures(read("garbled.log"), "model_stage")


def test_figure_with_trailing_words_fails():
    with pytest.raises(CharacteriseError, match="unparsed figure line 2"):
        characterise.parse_figures("dc_code = 15\nvod_mv = 350 mV\n", "model_driver")


def test_ngspice_error_fails():
    with pytest.raises(CharacteriseError, match="no such vector"):
        characterise.parse_figures(read("error.log"), "model_stage")


def test_failed_measure_fails():
    with pytest.raises(CharacteriseError, match="tau_d_ps_t0 failed"):
        characterise.parse_figures(read("failed.log"), "model_stage")


def test_figure_printed_twice_fails():
    with pytest.raises(CharacteriseError, match="printed twice"):
        characterise.parse_figures("dc_code = 15\ndc_code = 16\n", "model_stage")


def test_missing_expected_figure_fails():
    figures = characterise.parse_figures(read("good.log"), "model_stage")
    with pytest.raises(CharacteriseError, match="tau_d_ps_t1"):
        characterise.check_expected(figures, "model_stage", characterise.DECKS["model_stage"])


# templates and runs

def test_template_placeholders_are_replaced():
    text = characterise.render(read("template.sp"), "template", "/h/tt.spice", "/n/cells.spice", "/r")
    assert ".include /h/tt.spice\n.include /n/cells.spice\n.include /r/benches/channel.sp" in text
    assert "{" not in text


def test_old_deck_is_not_a_template():
    with pytest.raises(CharacteriseError, match="not a block deck template"):
        characterise.render(read("old_format.sp"), "output_stage", "h", "n", "r")


def test_missing_deck_fails(tmp_path):
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    with pytest.raises(CharacteriseError, match="no block deck model_stage"):
        characterise.run_decks(["model_stage"], tmp_path / "run", "h", "n", tmp_path)


def fake_ngspice(tmp_path, monkeypatch, log, code, pause=0):
    """An ngspice on the path that prints a case log and exits with the given code."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nsleep {pause}\ncat {CASES / log}\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    shutil.copy(CASES / "template.sp", blocks / "comparator.sp")


def test_run_collects_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "good.log", 0)
    figures = characterise.run_decks(["comparator"], tmp_path / "run", "h", "n", tmp_path)
    assert figures["comparator.offset_mv"] == 0.0
    assert (tmp_path / "run" / "comparator" / "comparator.sp").read_text().startswith("* Small template")


def test_run_with_error_string_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "error.log", 0)
    with pytest.raises(CharacteriseError, match="comparator: ngspice error"):
        characterise.run_decks(["comparator"], tmp_path / "run", "h", "n", tmp_path)


def test_run_with_nonzero_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "good.log", 1)
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.run_decks(["comparator"], tmp_path / "run", "h", "n", tmp_path)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "good.log", 0)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacteriseError, match="ngspice is not on the path"):
        characterise.run_decks(["comparator"], tmp_path / "run", "h", "n", tmp_path)


# figure computations

def test_vod_from_two_operating_points():
    assert characterise.vod_mv(377.2, -377.2) == pytest.approx(377.2)
    assert characterise.vod_mv(380.0, -370.0) == pytest.approx(375.0)
    assert characterise.vod_mv(370.0, -380.0) == pytest.approx(375.0)


def test_vod_with_swapped_polarities_fails():
    with pytest.raises(CharacteriseError, match="data polarity"):
        characterise.vod_mv(-377.2, 377.2)
    with pytest.raises(CharacteriseError, match="data polarity"):
        characterise.vod_mv(-370.0, 380.0)


def test_search_code_is_the_lowest_positive():
    margins = [-20.0, -10.0, -0.5, 0.5, 10.0]
    assert characterise.search_code(margins) == 3
    assert characterise.search_code([-5.0, 2.0, -1.0, 3.0]) == 1
    with pytest.raises(CharacteriseError, match="no DAC code"):
        characterise.search_code([-3.0, -2.0, 0.0])


def test_gm2_rt_of_a_known_slope():
    # 6.5 mS about 2500 uA, outputs held 10 mV either side of the common mode
    up, down = 2500 + 6.5e3 * 0.02, 2500 - 6.5e3 * 0.02
    assert characterise.gm2_rt(up, down) == pytest.approx(0.65)
    assert characterise.gm2_rt(down, up) == pytest.approx(-0.65)


def test_gm1_share_of_known_currents():
    # Gm1 2500 uA and Gm2 1500 uA, data with and against the held outputs
    assert characterise.gm1_share_pct(4000.0, -1000.0) == pytest.approx(62.5)
    with pytest.raises(CharacteriseError, match="steered currents"):
        characterise.gm1_share_pct(-1000.0, 4000.0)


def synthetic_figures():
    figures = {f"model_tail_dac.margin_mv_c{code}": 10.5 * (code - 14.5) for code in range(32)}
    figures.update({"model_tail_dac.rep_settle_ns": 5.2, "model_tail_dac.bias_ok_ns": 72.0})
    driver = {"vdd_v": 1.8, "dc_code": 15, "i_sum_ua": 3870.0, "i_gm1_ua": 2520.0,
              "i_spread_up_ua": 2650.0, "i_spread_down_ua": 2390.0,
              "i_aligned_ua": 3890.0, "i_opposed_ua": -1140.0}
    for code in range(32):
        driver[f"diff_one_mv_c{code}"] = 200.0 + 11 * code
        driver[f"diff_zero_mv_c{code}"] = -(200.0 + 11 * code)
        driver[f"common_one_mv_c{code}"] = 904.0
        driver[f"common_zero_mv_c{code}"] = 902.0
    figures.update({f"model_driver.{name}": value for name, value in driver.items()})
    stage = {"dc_code": 15, "edge_rise_ps": 136.0, "c_out_ff": 980.0}
    stage.update({f"tau_d_ps_t{trim}": 45.0 + 22 * trim for trim in range(4)})
    figures.update({f"model_stage.{name}": value for name, value in stage.items()})
    figures["output_stage.gm1_share_pct"] = 61.4
    figures.update({"comparator.offset_mv": 0.8, "cmfb_window.window_low_mv": -45.0,
                    "cmfb_window.window_high_mv": 47.0, "cmfb_loop.cm_settle_ns": 80.0,
                    "model_comparator.offset_mv": -0.3, "model_cmfb.window_low_mv": -49.0})
    return figures


def test_parameters_hold_every_key(tmp_path):
    params = characterise.parameters(synthetic_figures())
    assert list(params) == KEYS
    assert params["dc_code"] == 15
    assert params["vod_mv_c15"] == pytest.approx(365.0)
    assert params["vcm_mv"] == pytest.approx(903.0)
    assert params["i_gm2_ua"] == pytest.approx(1350.0)
    assert params["gm2_rt"] == pytest.approx(0.65)
    assert params["gm1_share_pct"] == 61.4
    assert params["cmp_offset_mv"] == 0.8
    assert params["cm_window_low_mv"] == -45.0
    characterise.write_params(tmp_path / "params.txt", params)
    rows = [line.split() for line in (tmp_path / "params.txt").read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == KEYS and all(len(row) == 2 for row in rows)


def test_stand_in_figures_serve_when_the_designers_decks_did_not_run():
    figures = synthetic_figures()
    for name in ["comparator.offset_mv", "cmfb_window.window_low_mv"]:
        del figures[name]
    sources = {}
    params = characterise.parameters(figures, sources)
    assert params["cmp_offset_mv"] == -0.3
    assert params["cm_window_low_mv"] == -49.0
    assert sources["cmp_offset_mv"] == "model_comparator.offset_mv"
    assert sources["cm_window_high_mv"] == "cmfb_window.window_high_mv"


def test_missing_source_figure_fails():
    figures = synthetic_figures()
    del figures["cmfb_loop.cm_settle_ns"]
    with pytest.raises(CharacteriseError, match="no run gave cmfb_loop.cm_settle_ns"):
        characterise.parameters(figures)


def test_disagreeing_search_codes_fail():
    figures = synthetic_figures()
    figures["model_stage.dc_code"] = 16
    with pytest.raises(CharacteriseError, match="model_stage found code 16"):
        characterise.parameters(figures)


# transistor probes by connection

def probe_text(line):
    return f"* probe\n.include {{HEADER}}\n.include {{NETLIST}}\nxb tn_b vbn 0 stage_drawn\n{line}\n"


def test_probe_sums_every_unit_in_either_orientation():
    text = characterise.render(probe_text("let i = {id:xb:tn1:vbn:vss}"), "probe", "h",
                               CASES / "probe_cells.spice", "r")
    expression = text.splitlines()[-1]
    assert expression == ("let i = (@m.xb.x0.msky130_fd_pr__nfet_01v8[id] + @m.xb.x1.msky130_fd_pr__nfet_01v8[id]"
                          " + @m.xb.x2.msky130_fd_pr__nfet_01v8[id])")


def test_probe_with_any_gate_takes_the_off_unit_too():
    text = characterise.render(probe_text("save {save:xb:tn1:*:vss}"), "probe", "h", CASES / "probe_cells.spice", "r")
    assert text.splitlines()[-1].split()[1:] == [f"@m.xb.x{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in (0, 1, 2, 4)]


def test_probe_of_a_schematic_array_keeps_its_name():
    text = characterise.render(probe_text("let v = {vdsat:xa:tn1:vbn:vss}").replace("xb tn_b vbn 0 stage_drawn",
                                                                                   "xa tn_a vbn 0 stage_schematic"),
                               "probe", "h", CASES / "probe_cells.spice", "r")
    assert text.splitlines()[-1] == "let v = abs(@m.xa.xtn1.msky130_fd_pr__nfet_01v8[vdsat])"


@pytest.mark.parametrize("line, message", [
    ("let i = {id:xb:tn2:vbn:vss}", "no transistor in stage_drawn from tn2 to vss"),
    ("let i = {id:xc:tn1:vbn:vss}", "no instance xc"),
])
def test_probe_that_finds_nothing_fails(line, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.render(probe_text(line), "probe", "h", CASES / "probe_cells.spice", "r")


def test_probe_of_a_missing_subcircuit_fails():
    with pytest.raises(CharacteriseError, match="no subcircuit stage_drawn"):
        characterise.render(probe_text("let i = {id:xb:tn1:vbn:vss}"), "probe", "h", CASES / "template.sp", "r")


def test_probe_without_a_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no netlist"):
        characterise.render(probe_text("let i = {id:xb:tn1:vbn:vss}"), "probe", "h", tmp_path / "none.spice", "r")


def test_probe_reads_the_current_that_the_source_delivers(tmp_path):
    """Three units drawn with one reversed read as the schematic's three, and as the source that holds them."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
    assert kit.is_dir(), f"no kit models in {kit}"
    header = tmp_path / "tt.spice"
    header.write_text("* tt\n.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
                      + "".join(f".include {kit}/{name}\n" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
        "rescap/res_typical__cap_typical.spice")))
    figures, _ = characterise.run_deck_text(characterise.render((CASES / "probe_deck.sp").read_text(), "probe",
                                                                header, CASES / "probe_cells.spice", ROOT),
                                            "probe", tmp_path)
    assert figures["source_a"] > 50e-6
    assert figures["probe_a"] == pytest.approx(figures["source_a"], rel=1e-4)
    assert figures["probe_b"] == pytest.approx(figures["source_b"], rel=1e-4)
    assert figures["probe_b"] == pytest.approx(figures["probe_a"], rel=1e-4)
    assert 0.05 < figures["vdsat_b"] < 0.4
