"""Lane measurements on signals with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UI = 400e-12
STEP = 1e-12


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(bits, amplitude=0.35, delay=1e-9, edge=50e-12, shift_odd=0.0, shift_even=0.0):
    """Linear-edged NRZ whose crossings sit on the bit boundaries (boundary n moved by its parity's shift)."""
    time = np.arange(0, delay + (len(bits) + 2) * UI, STEP)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    value = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        centre = delay + index * UI + (shift_odd if index % 2 else shift_even)
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value = np.where(time >= centre - edge / 2, levels[index - 1] + (levels[index] - levels[index - 1]) * ramp, value)
    return time, value


def locked(bits, **options):
    time, value = nrz(bits, **options)
    lane = measure.Lane(time, value, UI, bits)
    lane.lock(10, 40, 0.5e-9, 1.5e-9)
    return lane


def test_lock_finds_the_delay():
    print("lock on a PRBS7 stream delayed by 1 ns")
    bits = prbs7(200)
    lane = locked(bits)
    assert lane.start == pytest.approx(1e-9, abs=UI / 20)


def test_lock_fails_on_wrong_bits():
    print("lock must fail when the stream is not the one sent")
    bits = prbs7(200)
    time, value = nrz(1 - bits)
    lane = measure.Lane(time, value, UI, bits)
    with pytest.raises(measure.MeasureError):
        lane.lock(10, 40, 0.5e-9, 1.5e-9)


def test_compare_counts_flipped_bits():
    print("three flipped bits give three errors")
    bits = prbs7(200)
    received = bits.copy()
    received[[60, 61, 150]] ^= 1
    time, value = nrz(received)
    lane = measure.Lane(time, value, UI, bits)
    lane.lock(10, 40, 0.5e-9, 1.5e-9)
    assert lane.compare(50, 140) == (3, 140)


def test_eye_height_is_inner_opening():
    print("eye height of a clean 0.35 V NRZ is 0.7 Vppd, and falls with a weak one")
    bits = prbs7(200)
    lane = locked(bits)
    height, width, _ = lane.eye(50, 140)
    assert height == pytest.approx(0.70, abs=0.01)
    time, value = nrz(bits)
    weak = measure.Lane(time, np.where(value > 0, value * 0.5, value), UI, bits)
    weak.lock(10, 40, 0.5e-9, 1.5e-9)
    assert weak.eye(50, 140)[0] == pytest.approx(0.35 + 0.175, abs=0.01)


def test_eye_width_shrinks_with_boundary_shift():
    print("odd boundaries 80 ps late close the eye by 80 ps of 400")
    bits = prbs7(200)
    width_clean = locked(bits).eye(50, 140)[1]
    width_shifted = locked(bits, shift_odd=80e-12).eye(50, 140)[1]
    assert width_clean == pytest.approx(1.0, abs=0.03)
    assert width_shifted == pytest.approx(0.8, abs=0.03)


def test_eye_needs_both_levels():
    print("an all-ones stretch has no eye")
    bits = np.ones(100, int)
    bits[:20] = prbs7(20)
    lane = locked(bits)
    with pytest.raises(measure.MeasureError):
        lane.eye(40, 50)


def test_level_and_swing():
    print("settled levels of long runs give VOD and its sign")
    bits = np.array(list(prbs7(60)) + [1] * 40 + [0] * 40)
    lane = locked(bits, amplitude=0.33)
    high, low = lane.level(80, 90), lane.level(120, 130)
    assert high == pytest.approx(0.33, abs=1e-3)
    assert low == pytest.approx(-0.33, abs=1e-3)
    assert (high - low) / 2 == pytest.approx(0.33, abs=1e-3)


def test_overshoot_picks_worst_edge_in_both_orders():
    print("overshoot of 5 % up and 12 % down gives 12 %, in either order")
    bits = np.array(list(prbs7(60)) + [1] * 8 + [0] * 8 + [1] * 8 + [0] * 8 + [1] * 20)
    edges = measure.edges_after_runs(bits[60:]) + np.array(60)
    edges = [int(edge) for edge in edges]
    for up, down in ((0.05, 0.12), (0.12, 0.05)):
        time, value = nrz(bits, amplitude=0.3)
        lane = measure.Lane(time, value, UI, bits)
        lane.lock(10, 40, 0.5e-9, 1.5e-9)
        for edge in edges:
            peak_time = lane.start + (edge + 1) * UI
            bump = (up if bits[edge] == 1 else -down) * 0.3
            value = value + bump * np.exp(-((time - peak_time) / 100e-12) ** 2)
        lane = measure.Lane(time, value, UI, bits)
        lane.start = 1e-9
        assert lane.overshoot(edges, 0.3) == pytest.approx(max(up, down), abs=0.005)


def test_overshoot_is_zero_below_settled():
    print("a response that stays below the settled swing has no overshoot")
    bits = np.array(list(prbs7(60)) + [1] * 8 + [0] * 8 + [1] * 20)
    lane = locked(bits, amplitude=0.28)
    assert lane.overshoot(measure.edges_after_runs(bits)[-2:], 0.3) == 0.0


def test_edges_after_runs():
    print("edges after eight equal bits")
    bits = [1, 0] * 4 + [1] * 8 + [0] * 8 + [1] * 3
    assert measure.edges_after_runs(bits) == [16, 24]


def test_ui_mismatch_sign_free():
    print("odd boundaries 10 ps late make even UIs 410 ps and odd 390 ps: 20 ps, either way round")
    bits = prbs7(300)
    assert locked(bits, shift_odd=10e-12).ui_mismatch(50, 240) == pytest.approx(20e-12, abs=1e-12)
    assert locked(bits, shift_even=10e-12).ui_mismatch(50, 240) == pytest.approx(20e-12, abs=1e-12)
    assert locked(bits).ui_mismatch(50, 240) == pytest.approx(0, abs=1e-12)


def test_energy_per_bit():
    print("5 mA at 1.8 V over 400 ps is 3.6 pJ")
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 5e-3)
    assert measure.energy_per_bit(time, current, 1.8, UI, 10e-9, 90e-9) == pytest.approx(3.6e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, -current, 1.8, UI, 10e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, current, 1.8, UI, 200e-9, 300e-9)


def test_missing_and_garbled_tables(tmp_path):
    print("a missing, garbled or short wrdata file must fail")
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(short, ["a", "b", "c"])
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    table = measure.load_table(good, ["a", "b"])
    assert list(table["b"]) == [0.2, 0.4]


def test_samples_outside_the_run_fail():
    print("a window past the end of the run must fail")
    bits = prbs7(100)
    lane = locked(bits)
    with pytest.raises(measure.MeasureError):
        lane.level(95, 120)


OP_PRINT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(rx_p) = 1.083778e+00
v(rx_n) = 7.170575e-01
v(xtx.d_even) = 1.800000e+00
ngspice-45 done
"""


def test_held_swing_known_answer():
    print("legs 1.075/0.725 V and 0.725/1.075 V give 350 mV about 900 mV")
    vod, vcm = measure.held_swing((1.075, 0.725), (0.725, 1.075))
    assert vod == pytest.approx(0.350, abs=1e-9)
    assert vcm == pytest.approx(0.900, abs=1e-9)
    print("a common mode 40 mV low in one polarity moves VCM by 20 mV and not VOD")
    vod, vcm = measure.held_swing((1.075, 0.725), (0.685, 1.035))
    assert vod == pytest.approx(0.350, abs=1e-9)
    assert vcm == pytest.approx(0.880, abs=1e-9)


def test_held_swing_either_polarity():
    print("swapping the polarities gives the same swing and common mode")
    ones, zeros = (1.0838, 0.7171), (0.7165, 1.0830)
    assert measure.held_swing(ones, zeros) == pytest.approx(measure.held_swing(zeros, ones), abs=1e-12)
    assert measure.held_swing(ones, zeros)[0] == pytest.approx(0.36660, abs=1e-6)


def test_held_swing_factor_of_two():
    print("twice the legs' difference gives twice the VOD, and one polarity twice the other fails")
    vod = measure.held_swing((1.075, 0.725), (0.725, 1.075))[0]
    assert measure.held_swing((1.25, 0.55), (0.55, 1.25))[0] == pytest.approx(2 * vod, abs=1e-9)
    for ones, zeros in (((1.25, 0.55), (0.725, 1.075)), ((1.075, 0.725), (0.55, 1.25))):
        with pytest.raises(measure.MeasureError):
            measure.held_swing(ones, zeros)


def test_held_swing_needs_opposite_signs():
    print("a latch left in the same state in both polarities must fail")
    with pytest.raises(measure.MeasureError):
        measure.held_swing((1.075, 0.725), (1.075, 0.725))
    with pytest.raises(measure.MeasureError):
        measure.held_swing((0.9, 0.9), (0.725, 1.075))
    with pytest.raises(measure.MeasureError):
        measure.held_swing((float("nan"), 0.725), (0.725, 1.075))


def test_read_op():
    print("the printed operating point is read by name")
    values = measure.read_op(OP_PRINT, ["v(rx_p)", "v(rx_n)", "v(xtx.d_even)"])
    assert values == {"v(rx_p)": 1.083778, "v(rx_n)": 0.7170575, "v(xtx.d_even)": 1.8}


def test_read_op_missing_or_garbled():
    print("a missing, doubled or garbled value in the op output must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_op(OP_PRINT, ["v(txp)"])
    with pytest.raises(measure.MeasureError):
        measure.read_op(OP_PRINT.replace("7.170575e-01", "nan"), ["v(rx_n)"])
    with pytest.raises(measure.MeasureError):
        measure.read_op(OP_PRINT.replace("7.170575e-01", "7.17x"), ["v(rx_n)"])
    with pytest.raises(measure.MeasureError):
        measure.read_op(OP_PRINT + "v(rx_p) = 1.0\n", ["v(rx_p)"])
    with pytest.raises(measure.MeasureError):
        measure.read_op("", ["v(rx_p)"])


def test_read_nodes(tmp_path):
    print("wrnodev's .ic lines give the node voltages, and a missing or garbled file fails")
    seed = tmp_path / "seed.txt"
    seed.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 2e-12\n"
                    ".ic v(xtx.d_even) = 1.8\n.ic v(rx_p) = 1.08378\n")
    assert measure.read_nodes(seed) == {"xtx.d_even": 1.8, "rx_p": 1.08378}
    with pytest.raises(measure.MeasureError):
        measure.read_nodes(tmp_path / "none.txt")
    for text in ("* header only\n", ".ic v(rx_p) = 1.0\n.ic v(rx_n) = high\n", ".ic v(rx_p) = 1.0\nrx_n 0.7\n"):
        seed.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_nodes(seed)


def test_held_rail():
    print("a register output held at one must sit near the supply, and at zero near ground")
    measure.held_rail(1.79, 1, 1.8)
    measure.held_rail(0.01, 0, 1.8)
    for voltage, bit in ((1.79, 0), (0.01, 1), (0.9, 1), (0.9, 0)):
        with pytest.raises(measure.MeasureError):
            measure.held_rail(voltage, bit, 1.8)


def test_excursion_known_answer_and_sign():
    print("a 900 mV level that dips 60 mV and peaks 25 mV gives -60 mV, and +60 mV mirrored")
    reference = np.full(20, 0.900)
    window = np.concatenate((np.full(5, 0.900), [0.870, 0.840, 0.880, 0.925, 0.910]))
    assert measure.excursion(reference, window) == pytest.approx(-0.060)
    assert measure.excursion(1.8 - reference, 1.8 - window) == pytest.approx(0.060)


def test_excursion_picks_the_larger_departure_in_either_order():
    print("departures of +30 and -45 mV give -45 mV whichever comes first")
    reference = np.full(10, 0.5)
    assert measure.excursion(reference, [0.53, 0.5, 0.455]) == pytest.approx(-0.045)
    assert measure.excursion(reference, [0.455, 0.5, 0.53]) == pytest.approx(-0.045)
    assert measure.excursion(reference, [0.545, 0.5, 0.47]) == pytest.approx(0.045)


def test_excursion_is_taken_from_the_reference_mean():
    print("a reference alternating 890 and 910 mV settles at 900 mV, so 960 mV is 60 mV out")
    reference = np.tile([0.890, 0.910], 10)
    assert measure.excursion(reference, [0.960]) == pytest.approx(0.060)


def test_excursion_without_samples_fails():
    print("an empty or non-finite window must fail")
    for reference, window in (([], [0.9]), ([0.9], []), ([0.9], [np.nan]), ([np.inf], [0.9])):
        with pytest.raises(measure.MeasureError):
            measure.excursion(reference, window)


def clock_and_flag(period=8e-9, high=4e-9, first=2e-9, stop=60e-9, lows=(), supply=1.8, edge=30e-12):
    """A clock of `period` and a flag that is low in the pulses listed in `lows`, both rail to rail."""
    time = np.arange(0, stop, 5e-12)
    clock = np.zeros_like(time)
    flag = np.full_like(time, supply)
    pulse = 0
    while first + pulse * period + high < stop:
        rise = first + pulse * period
        clock += supply * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - high) / edge, 0, 1))
        if pulse in lows:
            flag[(time >= rise + 0.2e-9) & (time < rise + period + 0.2e-9)] = 0.0
        pulse += 1
    return time, clock, flag, np.full_like(time, supply)


def test_latched_readings_count_the_low_samples():
    print("a flag low through pulses 2 and 5 reads low at exactly those two falling edges")
    time, clock, flag, supply = clock_and_flag(lows=(2, 5))
    readings, moments = measure.latched_readings(time, clock, flag, supply)
    assert len(readings) == 7
    assert moments[0] == pytest.approx(6e-9 + 15e-12, abs=2e-12)
    assert np.all(np.diff(moments) == pytest.approx(8e-9, abs=2e-12))
    assert list(np.where(~readings)[0]) == [2, 5]


def test_latched_readings_fail_on_a_dead_clock_or_a_floating_flag():
    print("a clock that never falls, or a flag at half the supply, must fail")
    time, clock, flag, supply = clock_and_flag()
    with pytest.raises(measure.MeasureError):
        measure.latched_readings(time, np.zeros_like(time), flag, supply)
    with pytest.raises(measure.MeasureError):
        measure.latched_readings(time, clock, np.full_like(time, 0.9), supply)


def test_time_high_of_known_pulses():
    print("two pulses of 1.5 and 0.5 ns above half the supply give 2.0 ns, and 0.5 ns in a window round one")
    time = np.arange(0, 20e-9, 10e-12)
    supply = np.full_like(time, 1.8)
    flag = np.where(((time >= 3e-9) & (time < 4.5e-9)) | ((time >= 10e-9) & (time < 10.5e-9)), 1.8, 0.0)
    assert measure.time_high(time, flag, supply, 0.0, 19e-9) == pytest.approx(2.0e-9, abs=30e-12)
    assert measure.time_high(time, flag, supply, 8e-9, 12e-9) == pytest.approx(0.5e-9, abs=30e-12)
    assert measure.time_high(time, 1.8 - flag, supply, 0.0, 19e-9) == pytest.approx(17.0e-9, abs=30e-12)
    with pytest.raises(measure.MeasureError):
        measure.time_high(time, flag, supply, 0.0, 25e-9)
