"""Held operating point decks of the lane bench"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def held(bit, control=("op",), steering=()):
    return lane.held_deck("header.spice", "cells.spice", 15, bit, list(control), list(steering))


@pytest.mark.parametrize("bit", [0, 1])
def test_held_deck_holds_data_and_clock(bit):
    print(f"data held at {bit}, ck low, static channel, one thread")
    text = held(bit)
    assert re.findall(r"^vword\d word\d 0 \{(\d)\*vdd\}$", text, re.M) == [str(bit)] * 10
    assert re.search(r"^vclkp clk_src_p 0 0$", text, re.M)
    assert re.search(r"^vclkn clk_src_n 0 \{vdd\}$", text, re.M)
    assert re.search(r"^xch txp txn rx_p rx_n channel_static$", text, re.M)
    assert "set num_threads=1" in text
    assert not re.search(r"^\.tran|^tran", text, re.M)


def test_held_deck_takes_the_trained_code_and_trim():
    print("code 15 sets dac0 to dac3 and clears dac4; the trim is the transient's")
    text = held(1)
    levels = dict(re.findall(r"^vdac(\d) dac\d 0 \{(\d)\*vdd\}$", text, re.M))
    assert levels == {"0": "1", "1": "1", "2": "1", "3": "1", "4": "0"}
    trims = dict(re.findall(r"^vtrim(\d) trim\d 0 \{(\d)\*vdd\}$", text, re.M))
    assert trims == {str(bit): str((lane.TRIM >> bit) & 1) for bit in range(2)}


@pytest.mark.parametrize("weight,levels", [(2, {"1": "1", "0": "0"}), (1, {"1": "0", "0": "1"}), (3, {"1": "1", "0": "1"})])
def test_held_deck_takes_the_sign_off_weight(monkeypatch, weight, levels):
    print(f"TAP {weight} sets tap1 and tap0 to {levels}")
    monkeypatch.setattr(lane, "sign_off_weight", lambda: weight)
    assert dict(re.findall(r"^vtap(\d) tap\d 0 \{(\d)\*vdd\}$", held(1), re.M)) == levels


@pytest.mark.parametrize("bit", [0, 1])
def test_latch_states_follow_the_bit(bit):
    print(f"register outputs at {bit}, their inner nodes inverted, the counter in state 000")
    states = lane.latch_states(bit, 1.8)
    assert states["xtx.d_even"] == states["xtx.d_odd"] == bit * 1.8
    inner = [value for node, value in states.items() if node.endswith(".sa")]
    assert len(inner) == 10 and set(inner) == {(1 - bit) * 1.8}
    assert [states[f"xtx.xser.xcount.q{index}"] for index in range(3)] == [0.0] * 3


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("weight", [2, 1, 0])
def test_tap_latches_follow_the_bit(monkeypatch, bit, weight):
    print(f"tap latches at held bit {bit} at TAP {weight}: the inverted bit, or high inputs with the tap off")
    monkeypatch.setattr(lane, "sign_off_weight", lambda: weight)
    states = lane.latch_states(bit, 1.8)
    inner = (1 - bit) * 1.8 if weight else 1.8
    assert states["xtx.xtapr.even_hold"] == states["xtx.xtapr.odd_master"] == pytest.approx(inner)
    assert states["xtx.xtapr.odd_slave"] == pytest.approx(1.8 - inner)
