"""Block runs for the model: parsing, failures and figure computations"""

import os
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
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
           "gm1_share_pct"] + [f"gm2_lag_ps_t{trim}" for trim in range(4)]
        + ["edge_ps", "c_out_ff"]
        + [f"{name}_w{weight}" for name in ("tap_main_ratio", "tap_ratio", "tap_edge_ps", "tap_delay_ps")
           for weight in (1, 2, 3)]
        + ["dc_code"])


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


def test_kit_cells_come_from_the_kit_root(monkeypatch):
    template = read("template.sp").replace(".end", ".include {PDK_ROOT}/sky130A/cells.spice\n.end")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = characterise.render(template, "template", "/h/tt.spice", "/n/cells.spice", "/r")
    assert ".include /kit/sky130A/cells.spice" in text and "{" not in text
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT"):
        characterise.render(template, "template", "/h/tt.spice", "/n/cells.spice", "/r")


def test_old_deck_is_not_a_template():
    with pytest.raises(CharacteriseError, match="not a block deck template"):
        characterise.render(read("old_format.sp"), "output_stage", "h", "n", "r")


def test_missing_deck_fails(tmp_path):
    (tmp_path / "benches" / "blocks").mkdir(parents=True)
    with pytest.raises(CharacteriseError, match="no block deck model_stage"):
        characterise.run_decks(["model_stage"], tmp_path / "run", "h", "n", tmp_path)


def fake_ngspice(tmp_path, monkeypatch, log, code, pause=0, deck="comparator"):
    """An ngspice on the path that prints a log and exits with the given code, and a deck template."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nsleep {pause}\ncat {CASES / log}\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    shutil.copy(CASES / "template.sp", blocks / f"{deck}.sp")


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


def tap_figures(reference=3870.0, units=(0, 3, 5, 8)):
    """Held currents of whole units at each weight: 44 + n main units one way and n tap units the other."""
    figures = {"model_tap.dc_code": 15}
    for weight, count in enumerate(units):
        figures[f"model_tap.i_main_ua_w{weight}"] = reference * (44 + count) / 44
        figures[f"model_tap.i_tap_ua_w{weight}"] = -reference * count / 44
        figures[f"model_tap.i_gm1_ua_w{weight}"] = reference * (27 + count * 5 / 8) / 44
    for weight in (1, 2, 3):
        figures[f"model_tap.tap_edge_ps_w{weight}"] = 80.0 + weight
        figures[f"model_tap.tap_delay_ps_w{weight}"] = -30.0 + 10 * weight
    return figures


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
    figures["model_gm2_lag.dc_code"] = 15
    figures.update({f"model_gm2_lag.gm2_lag_ps_t{trim}": 130.0 + 20 * trim for trim in range(4)})
    figures["output_stage.gm1_share_pct"] = 61.4
    figures.update(tap_figures())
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
    assert [params[f"gm2_lag_ps_t{trim}"] for trim in range(4)] == [130.0, 150.0, 170.0, 190.0]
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


def test_steered_share_stands_in_when_the_output_stage_did_not_run():
    print("the lane runs no output stage deck, so model_driver's share fills gm1_share_pct")
    figures = synthetic_figures()
    del figures["output_stage.gm1_share_pct"]
    figures["model_driver.gm1_share_pct"] = 64.2
    sources = {}
    assert characterise.parameters(figures, sources)["gm1_share_pct"] == 64.2
    assert sources["gm1_share_pct"] == "model_driver.gm1_share_pct"
    figures["output_stage.gm1_share_pct"] = 61.4
    assert characterise.parameters(figures, sources)["gm1_share_pct"] == 61.4
    assert sources["gm1_share_pct"] == "output_stage.gm1_share_pct"
    del figures["output_stage.gm1_share_pct"], figures["model_driver.gm1_share_pct"]
    with pytest.raises(CharacteriseError, match="no run gave output_stage.gm1_share_pct or model_driver.gm1_share_pct"):
        characterise.parameters(figures)


def test_lane_decks_give_every_parameter():
    print("the decks that the lane runs alone are enough for the parameters")
    assert "output_stage" not in characterise.PARAMETER_DECKS
    assert set(characterise.PARAMETER_DECKS) <= set(characterise.DECKS)
    figures = {name: value for name, value in synthetic_figures().items()
               if name.split(".")[0] in characterise.PARAMETER_DECKS}
    figures["model_driver.gm1_share_pct"] = 64.2
    assert list(characterise.parameters(figures)) == KEYS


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
    figures = synthetic_figures()
    figures["model_gm2_lag.dc_code"] = 14
    with pytest.raises(CharacteriseError, match="model_gm2_lag found code 14"):
        characterise.parameters(figures)


def test_parameters_carry_the_tap_terms():
    params = characterise.parameters(synthetic_figures())
    for weight, count in ((1, 3), (2, 5), (3, 8)):
        assert params[f"tap_main_ratio_w{weight}"] == pytest.approx((44 + count) / 44)
        assert params[f"tap_ratio_w{weight}"] == pytest.approx(count / 44)
        assert params[f"tap_edge_ps_w{weight}"] == 80.0 + weight
        assert params[f"tap_delay_ps_w{weight}"] == -30.0 + 10 * weight


def test_tap_ratios_are_taken_against_the_vod_tables_current():
    # the tap deck's main current at weight 0 sits 4 % low, and the ratios must not follow it
    figures = synthetic_figures()
    figures["model_tap.i_main_ua_w0"] *= 0.96
    params = characterise.parameters(figures)
    assert params["tap_ratio_w2"] == pytest.approx(5 / 44)
    assert params["tap_main_ratio_w2"] == pytest.approx(49 / 44)


@pytest.mark.parametrize("change, message", [
    ({"model_tap.i_tap_ua_w2": 3870.0 * 5 / 44}, "weight 2 the held tap current"),
    ({"model_tap.i_tap_ua_w1": -3870.0 * 5 / 44, "model_tap.i_tap_ua_w2": -3870.0 * 3 / 44}, "do not grow"),
    ({"model_tap.i_main_ua_w3": 3870.0 * 47 / 44}, "do not grow"),
    ({"model_driver.i_sum_ua": -3870.0}, "main current"),
])
def test_tap_currents_with_a_swapped_sign_or_segment_fail(change, message):
    figures = synthetic_figures()
    figures.update(change)
    with pytest.raises(CharacteriseError, match=message):
        characterise.parameters(figures)


@pytest.mark.parametrize("name", ["model_tap.i_tap_ua_w3", "model_tap.tap_delay_ps_w2", "model_driver.i_sum_ua"])
def test_missing_tap_figure_fails(name):
    figures = synthetic_figures()
    del figures[name]
    with pytest.raises(KeyError):
        characterise.parameters(figures)


def test_tap_delay_over_a_ui_fails():
    figures = synthetic_figures()
    figures["model_tap.tap_delay_ps_w3"] = -420.0
    with pytest.raises(CharacteriseError, match="tap_delay_ps_w3"):
        characterise.parameters(figures)


def test_tap_off_share():
    figures = synthetic_figures()
    figures["model_tap.i_tap_ua_w0"] = -77.4
    assert characterise.tap_off_share(figures) == pytest.approx(0.02)
    figures["model_tap.i_tap_ua_w0"] = 154.8
    assert characterise.tap_off_share(figures) == pytest.approx(0.04)
    del figures["model_tap.i_tap_ua_w0"]
    with pytest.raises(KeyError):
        characterise.tap_off_share(figures)


def test_gm1_share_of_all_output_current():
    # TAP 2: Gm1 30 units of the main pairs' 49 and the tap's 5, so 30 of 54
    figures = tap_figures(units=(0, 3, 5, 8))
    assert characterise.gm1_output_share_pct(figures, 2) == pytest.approx(100 * 30.125 / 54)
    assert characterise.gm1_output_share_pct(figures, 0) == pytest.approx(100 * 27 / 44)
    figures["model_tap.i_gm1_ua_w2"] = figures["model_tap.i_main_ua_w2"] * 1.01
    with pytest.raises(CharacteriseError, match="Gm1 delivers"):
        characterise.gm1_output_share_pct(figures, 2)


@pytest.mark.parametrize("text, weight", [
    (".param tap1_bit=1 tap0_bit=0\n", 2),
    ("* TAP 1\n.param tap0_bit=1 tap1_bit=0\n", 1),
    (".param tap1_bit = 1\n.param tap0_bit = 1\n", 3),
])
def test_signoff_weight(tmp_path, text, weight):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tap.sp").write_text(text)
    assert characterise.signoff_weight(tmp_path) == weight


@pytest.mark.parametrize("text, message", [
    (None, "no .*tap.sp"),
    (".param tap1_bit=1\n", "both"),
    (".param tap1_bit=2 tap0_bit=0\n", "not 0 or 1"),
    (".param tap1_bit=1 tap0_bit=0\n.param tap0_bit=1\n", "twice"),
    ("* tap1_bit=1 tap0_bit=0\n", "both"),
])
def test_garbled_signoff_weight_fails(tmp_path, text, message):
    (tmp_path / "benches").mkdir()
    if text is not None:
        (tmp_path / "benches" / "tap.sp").write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.signoff_weight(tmp_path)


def test_signoff_weight_of_the_project():
    assert characterise.signoff_weight() in (1, 2, 3)


def test_missing_lag_fails():
    figures = synthetic_figures()
    del figures["model_gm2_lag.gm2_lag_ps_t3"]
    with pytest.raises(KeyError, match="gm2_lag_ps_t3"):
        characterise.parameters(figures)


# Gm2 lag from the pairs' currents

def edge_pair(lags, gm2_first=False, pole=0.0, step=1e-12):
    """Currents of one edge down at 250 ps and one up at 1850 ps, each a 100 ps ramp.

    Gm2 follows each Gm1 edge by the edge's lag, or through a pole; with gm2_first the
    two pairs trade places, so Gm2 leads.
    """
    time = np.arange(0, 3.4e-9, step)

    def ramps(delays):
        level = np.full_like(time, 1.0)
        for edge, delay, sign in zip((250e-12, 1850e-12), delays, (-2.0, 2.0)):
            level += sign * np.clip((time - edge - delay) / 100e-12, 0, 1)
        return level

    first, second = ramps((0.0, 0.0)), ramps(lags)
    if pole > 0:
        decay = np.exp(-step / pole)
        filtered = np.empty_like(second)
        filtered[0] = second[0]
        for index in range(1, len(second)):
            filtered[index] = decay * filtered[index - 1] + (1 - decay) * 0.5 * (second[index] + second[index - 1])
        second = filtered
    if gm2_first:
        first, second = second, first
    return time, 2.3e-3 * first, 1.3e-3 * second


@pytest.mark.parametrize("lag_ps", [60.0, 120.0, 240.0])
def test_lag_of_a_delayed_copy(lag_ps):
    lag = characterise.gm2_lag_ps(*edge_pair((lag_ps * 1e-12, lag_ps * 1e-12)))
    print(f"Gm2 {lag_ps:g} ps behind Gm1 reads {lag:.2f} ps", flush=True)
    assert lag == pytest.approx(lag_ps, abs=1.0)


def test_lag_of_a_pole_is_its_time_constant():
    lag = characterise.gm2_lag_ps(*edge_pair((0.0, 0.0), pole=70e-12))
    print(f"Gm2 through a 70 ps pole reads {lag:.2f} ps", flush=True)
    assert lag == pytest.approx(70.0, abs=1.5)


def test_lag_is_the_mean_of_both_edges_in_either_order():
    falling_first = characterise.gm2_lag_ps(*edge_pair((100e-12, 160e-12)))
    rising_first = characterise.gm2_lag_ps(*edge_pair((160e-12, 100e-12)))
    print(f"edges 100 and 160 ps read {falling_first:.2f} and {rising_first:.2f} ps", flush=True)
    assert falling_first == pytest.approx(130.0, abs=1.0)
    assert rising_first == pytest.approx(130.0, abs=1.0)


def test_lag_reads_on_an_uneven_time_step():
    time, first, second = edge_pair((120e-12, 120e-12))
    keep = np.sort(np.unique(np.concatenate([np.arange(0, len(time), 7), np.arange(0, len(time), 3)[::5],
                                             [len(time) - 1]])))
    assert characterise.gm2_lag_ps(time[keep], first[keep], second[keep]) == pytest.approx(120.0, abs=1.5)


def test_gm2_ahead_of_gm1_fails():
    with pytest.raises(CharacteriseError, match="Gm2 leads Gm1"):
        characterise.gm2_lag_ps(*edge_pair((120e-12, 120e-12), gm2_first=True))


def test_lag_without_an_edge_fails():
    time, first, second = edge_pair((120e-12, 120e-12))
    with pytest.raises(CharacteriseError, match="no edge"):
        characterise.gm2_lag_ps(time, np.abs(first) + 1e-4, second)


def test_lag_with_a_still_gm2_fails():
    time, first, second = edge_pair((120e-12, 120e-12))
    with pytest.raises(CharacteriseError, match="Gm2 does not follow Gm1"):
        characterise.gm2_lag_ps(time, first, np.full_like(second, 1.3e-3))


def test_lag_of_an_edge_at_the_record_start_fails():
    time, first, second = edge_pair((120e-12, 120e-12))
    keep = time > 150e-12
    with pytest.raises(CharacteriseError, match="too little record"):
        characterise.gm2_lag_ps(time[keep], first[keep], second[keep])


# the tap's edge and delay

def tap_pair(start_ps, ramp_ps, tap_sign=1.0, step=1e-12):
    """Gm1 as 140 ps ramps down at 250 ps and up at 1850 ps, the tap as ramps of ramp_ps from start_ps after them."""
    time = np.arange(0, 3.4e-9, step)

    def ramps(delay, length):
        level = np.full_like(time, 1.0)
        for edge, sign in ((250e-12, -2.0), (1850e-12, 2.0)):
            level += sign * np.clip((time - edge - delay) / length, 0, 1)
        return level

    return time, 2.3e-3 * ramps(0.0, 140e-12), tap_sign * 0.4e-3 * ramps(start_ps * 1e-12, ramp_ps * 1e-12)


@pytest.mark.parametrize("start_ps, ramp_ps, edge_ps, delay_ps", [
    (30.0, 100.0, 80.0, 10.0),
    (30.0, 200.0, 160.0, 60.0),
    (-40.0, 100.0, 80.0, -60.0),
])
def test_tap_edge_and_delay_of_known_ramps(start_ps, ramp_ps, edge_ps, delay_ps):
    # A linear ramp rises 10 to 90 % in 0.8 of its length, and the delay is between the ramps' middles.
    edge, delay = characterise.tap_edge_figures(*tap_pair(start_ps, ramp_ps))
    print(f"tap ramp {ramp_ps:g} ps from {start_ps:g} ps: edge {edge:.2f} ps, delay {delay:.2f} ps", flush=True)
    assert edge == pytest.approx(edge_ps, abs=1.0)
    assert delay == pytest.approx(delay_ps, abs=1.0)


def test_tap_against_gm1_fails():
    with pytest.raises(CharacteriseError, match="the tap does not follow Gm1"):
        characterise.tap_edge_figures(*tap_pair(30.0, 100.0, tap_sign=-1.0))


def test_tap_figures_need_every_weight(tmp_path):
    for weight in (1, 2):
        write_currents(tmp_path / f"tap_w{weight}.txt", *tap_pair(20.0 * weight, 100.0, step=2e-12))
    with pytest.raises(CharacteriseError, match="weight 3: no currents file"):
        characterise.tap_figures(tmp_path)
    write_currents(tmp_path / "tap_w3.txt", *tap_pair(-10.0, 120.0, step=2e-12))
    figures = characterise.tap_figures(tmp_path)
    assert [round(figures[f"tap_delay_ps_w{weight}"]) for weight in (1, 2, 3)] == [0, 20, -20]
    assert round(figures["tap_edge_ps_w3"]) == 96
    (tmp_path / "tap_w2.txt").write_text("0 1 0 x\n")
    with pytest.raises(CharacteriseError, match="weight 2"):
        characterise.tap_figures(tmp_path)


def write_currents(path, time, first, second):
    path.write_text("".join(f" {t:.8e}  {a:.8e}  {t:.8e}  {b:.8e} \n" for t, a, b in zip(time, first, second)))


def test_currents_file_reads_back(tmp_path):
    time, first, second = edge_pair((90e-12, 90e-12), step=2e-12)
    write_currents(tmp_path / "gm2_lag_t0.txt", time, first, second)
    read_time, read_first, read_second = characterise.read_currents(tmp_path / "gm2_lag_t0.txt")
    assert np.allclose(read_time, time) and np.allclose(read_first, first) and np.allclose(read_second, second)
    assert characterise.gm2_lag_ps(read_time, read_first, read_second) == pytest.approx(90.0, abs=1.0)


def test_missing_or_garbled_currents_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no currents file"):
        characterise.read_currents(tmp_path / "absent.txt")
    time, first, second = edge_pair((90e-12, 90e-12), step=5e-12)
    path = tmp_path / "currents.txt"
    write_currents(path, time, first, second)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300] + [lines[300].replace("e-03", "e-O3", 1)] + lines[301:]) + "\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_currents(path)
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    with pytest.raises(CharacteriseError, match="not time and two currents"):
        characterise.read_currents(path)
    path.write_text("\n".join(lines[::-1]) + "\n")
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.read_currents(path)


def test_lag_figures_need_every_trim(tmp_path):
    for trim, lag in enumerate((100e-12, 120e-12, 140e-12)):
        write_currents(tmp_path / f"gm2_lag_t{trim}.txt", *edge_pair((lag, lag), step=2e-12))
    with pytest.raises(CharacteriseError, match="trim 3: no currents file"):
        characterise.gm2_lag_figures(tmp_path)
    write_currents(tmp_path / "gm2_lag_t3.txt", *edge_pair((160e-12, 160e-12), step=2e-12))
    figures = characterise.gm2_lag_figures(tmp_path)
    assert [round(figures[f"gm2_lag_ps_t{trim}"]) for trim in range(4)] == [100, 120, 140, 160]


def test_run_adds_the_lag_figures(tmp_path, monkeypatch):
    waves = tmp_path / "waves"
    waves.mkdir()
    for trim in range(4):
        write_currents(waves / f"gm2_lag_t{trim}.txt", *edge_pair((110e-12, 110e-12), step=2e-12))
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {waves}/*.txt .\necho 'dc_code = 15'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    shutil.copy(CASES / "template.sp", blocks / "model_gm2_lag.sp")
    figures = characterise.run_decks(["model_gm2_lag"], tmp_path / "run", "h", "n", tmp_path)
    assert figures["model_gm2_lag.dc_code"] == 15
    assert figures["model_gm2_lag.gm2_lag_ps_t2"] == pytest.approx(110.0, abs=1.0)
    (waves / "gm2_lag_t2.txt").unlink()
    with pytest.raises(CharacteriseError, match="trim 2: no currents file"):
        characterise.run_decks(["model_gm2_lag"], tmp_path / "again", "h", "n", tmp_path)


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


# decks outside the model's own

def fake_deck(tmp_path, monkeypatch, deck, log):
    """A block deck template and an ngspice on the path that prints the given log text."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "run.log").write_text(log)
    fake_ngspice(tmp_path, monkeypatch, tools / "run.log", 0, deck=deck)


def clock_log(skip=None):
    values = {"ck_duty_ps": 4.2, "ckb_duty_ps": -3.1, "skew_ps": -2.1, "delay_ps": 102.9, "rise_ps": 50.4,
              "fall_ps": 51.4, "idd_ma": 1.19}
    return "".join(f"{name} = {value}\n" for name, value in values.items() if name != skip)


def test_other_decks_stay_out_of_the_model_bench():
    print("checking that the other decks are not model decks")
    for deck in characterise.OTHER_DECKS:
        assert deck not in characterise.DECKS
        assert deck not in characterise.EXPECTED


def test_other_deck_figures_are_printed_by_their_decks():
    # The waveform step's own figures are checked by its tests, on waveforms with known answers.
    waveform_figures = {"tap_write": set(characterise.OTHER_DECKS["tap_write"]) - {"dc_code"}}
    for deck, names in characterise.OTHER_DECKS.items():
        print(f"checking the figure names of {deck}")
        text = (ROOT / "benches" / "blocks" / f"{deck}.sp").read_text()
        for name in names:
            assert name in text or name in waveform_figures.get(deck, ()), f"{deck}.sp never names {name}"


def test_other_deck_run_keeps_its_figures(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "clock_buffer", clock_log())
    figures = characterise.run_decks(["clock_buffer"], tmp_path / "run", "h", "n", tmp_path)
    assert figures["clock_buffer.ck_duty_ps"] == pytest.approx(4.2)
    assert figures["clock_buffer.ckb_duty_ps"] == pytest.approx(-3.1)


@pytest.mark.parametrize("name", ["ck_duty_ps", "ckb_duty_ps", "idd_ma"])
def test_other_deck_without_a_figure_fails(tmp_path, monkeypatch, name):
    fake_deck(tmp_path, monkeypatch, "clock_buffer", clock_log(skip=name))
    with pytest.raises(CharacteriseError, match=f"clock_buffer: no figure {name}"):
        characterise.run_decks(["clock_buffer"], tmp_path / "run", "h", "n", tmp_path)


def test_other_deck_with_a_failed_figure_fails(tmp_path, monkeypatch):
    log = "wrong_words = 0\nsetup_ps = failed\nsetup_margin_ps = failed\n"
    fake_deck(tmp_path, monkeypatch, "serialiser", log)
    with pytest.raises(CharacteriseError, match="serialiser: setup_ps failed"):
        characterise.run_decks(["serialiser"], tmp_path / "run", "h", "n", tmp_path)


def test_serialiser_needs_its_margin_and_words(tmp_path, monkeypatch):
    log = "wrong_words = 0\nsetup_ps = 150\ntcq_ps = 159\n"
    fake_deck(tmp_path, monkeypatch, "serialiser", log)
    with pytest.raises(CharacteriseError, match="serialiser: no figure setup_margin_ps"):
        characterise.run_decks(["serialiser"], tmp_path / "run", "h", "n", tmp_path)


def test_deck_on_no_list_is_judged_by_its_own_lines(tmp_path, monkeypatch):
    fake_deck(tmp_path, monkeypatch, "pad_esd", "c_pad_ff = 201.5\n")
    figures = characterise.run_decks(["pad_esd"], tmp_path / "run", "h", "n", tmp_path)
    assert figures == {"pad_esd.c_pad_ff": pytest.approx(201.5)}
