"""TAP write bench: its sources against the RTL, and its figures on known waveforms"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402
import tap_write  # noqa: E402

GRID = 5e-12
DELAY = 1.5e-9
SWING = 0.17
COMMON = 0.900
SUPPLY = 1.8


def progress(message):
    print(f"[test_tap_write] {message}", flush=True)


def rtl_stream(folder):
    """The serial stream of the lane's words from the real pattern generator and gearbox."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    sources = [ROOT / "tb/tb_lane_words.sv", ROOT / "rtl/pattern_gen.sv", ROOT / "rtl/gearbox.sv"]
    progress("running the pattern generator and gearbox in Icarus")
    built = subprocess.run(["iverilog", "-g2012", "-o", "words.vvp", *map(str, sources)], cwd=folder,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", "words.vvp", "+words=words.txt", "+bits=bits.txt"], cwd=folder,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    rows = [line.split() for line in (folder / "bits.txt").read_text().splitlines() if line.strip()]
    return [int(row[0]) for row in rows if row[1] in ("warmup", "prbs")]


def test_generator_bits_equal_the_rtl(tmp_path):
    stream = rtl_stream(tmp_path)
    count = tap_write.bit_count()
    progress(f"comparing {count} generated bits with {len(stream)} PRBS7 bits of the RTL")
    assert len(stream) >= count, "the RTL's PRBS7 stretch is shorter than the deck's"
    assert list(tap_write.prbs7(count)) == stream[:count]


def test_sources_file_is_the_generators():
    progress(f"checking {tap_write.SOURCES.name} against a fresh run of the generator")
    text = tap_write.SOURCES.read_text()
    assert text.splitlines()[0].startswith("* ") and "written by benches/tap_write.py" in text.splitlines()[0]
    assert text == tap_write.sources_text(), "the committed sources differ; run python3 benches/tap_write.py"


def pwl_points(text, name):
    """Times and values of a PWL source in the sources file, values with {k*vdd} taken at SUPPLY."""
    found = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\)$", text)
    assert found, f"no PWL source {name}"
    words = found[1].replace("\n+", " ").split()
    times = np.array([float(word[:-1]) * 1e-9 for word in words[0::2]])
    values = np.array([float(re.sub(r"\{(\d)\*vdd\}", r"\1", word)) * (SUPPLY if "vdd" in word else 1)
                       for word in words[1::2]])
    return times, values


def test_sources_carry_the_bits_the_previous_bits_and_the_weights():
    text = tap_write.SOURCES.read_text()
    bits = tap_write.prbs7(tap_write.bit_count())
    centres = (np.arange(len(bits)) + 0.5) * tap_write.UI
    progress("reading the data and previous-bit sources at every bit centre")
    data = np.interp(centres, *pwl_points(text, "vdata"))
    previous = np.interp(centres, *pwl_points(text, "vprev"))
    assert np.array_equal(np.rint(data), bits)
    assert np.array_equal(np.rint(previous[1:]), bits[:-1]) and previous[0] == bits[0]

    progress("reading the register bits between the writes and through the skew")
    moments = [0.0] + [moment for moment, _ in tap_write.writes()] + [tap_write.STOP]
    one, zero = pwl_points(text, "vreg1"), pwl_points(text, "vreg0")
    for index, weight in enumerate(tap_write.WEIGHTS):
        middle = (moments[index] + moments[index + 1]) / 2
        assert np.interp(middle, *one) == pytest.approx((weight >> 1) * SUPPLY)
        assert np.interp(middle, *zero) == pytest.approx((weight & 1) * SUPPLY)
    write = tap_write.writes()[1][0]
    assert tap_write.writes()[1][1] == 2
    inside = write + 35e-12
    assert np.interp(inside, *one) == 0.0 and np.interp(inside, *zero) == 0.0, "a 1 to 2 write must pass through 0"


def write_table(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.9e")


def pins(time):
    """tap1 and tap0 as the schedule sets them and ten held high, rail to rail."""
    weight = np.full_like(time, tap_write.WEIGHTS[0], dtype=int)
    for moment, new in tap_write.writes():
        weight[time >= moment + 0.1e-9] = new
    return SUPPLY * (weight >> 1), SUPPLY * (weight & 1), np.full_like(time, SUPPLY)


def synthetic(folder, dips=None, flipped=(), lows=(), flag=(), bias_step=None, stop=tap_write.STOP):
    """The three waveform files of a run with known answers.

    dips maps a write number to the common-mode step (V) that follows it for 3 ns, flipped
    lists bits received wrong, lows lists comparator pulses that read low, flag lists
    (start, stop) spans of the window flag, and bias_step is (write, volts) on pbias.
    """
    time = np.arange(0, stop + GRID / 2, GRID)
    bits = tap_write.prbs7(tap_write.bit_count() + 40)
    received = bits.copy()
    received[list(flipped)] ^= 1
    index = np.clip(np.floor((time - DELAY) / tap_write.UI).astype(int), 0, len(bits) - 1)
    diff = np.where(received[index] == 1, SWING, -SWING)

    common = np.full_like(time, COMMON)
    pbias = np.full_like(time, 0.625)
    for number, step in (dips or {}).items():
        moment = tap_write.writes()[number - 1][0] + DELAY
        common[(time >= moment + 1e-9) & (time < moment + 4e-9)] += step
    if bias_step:
        number, step = bias_step
        moment = tap_write.writes()[number - 1][0]
        pbias[(time >= moment + 0.5e-9) & (time < moment + 2e-9)] += step
    write_table(folder / "far.txt", time, [common + diff / 2, common - diff / 2])
    write_table(folder / "bias.txt", time, [pbias, np.full_like(time, 0.891)])

    clock = np.zeros_like(time)
    cm_ok = np.full_like(time, SUPPLY)
    pulse = 0
    while tap_write.CMP_FIRST + pulse * tap_write.CMP_PERIOD < stop:
        rise = tap_write.CMP_FIRST + pulse * tap_write.CMP_PERIOD
        clock[(time >= rise) & (time < rise + tap_write.CMP_HIGH)] = SUPPLY
        if pulse in lows:
            cm_ok[(time >= rise + 0.2e-9) & (time < rise + tap_write.CMP_PERIOD + 0.2e-9)] = 0.0
        pulse += 1
    cm_bad = np.zeros_like(time)
    for start, end in flag:
        cm_bad[(time >= start) & (time < end)] = SUPPLY
    write_table(folder / "flags.txt", time, [np.full_like(time, SUPPLY), clock, cm_ok, cm_bad, *pins(time)])


def test_quiet_run_reads_its_settled_levels(tmp_path):
    synthetic(tmp_path)
    result = tap_write.figures(tmp_path)
    progress(f"quiet run: lock {result['lock_ns']:.3f} ns, {result['bits_checked']} bits checked")
    firsts, _ = tap_write.write_bits()
    assert result["lock_ns"] == pytest.approx(DELAY * 1e9, abs=0.05)
    delivered = int((tap_write.STOP - DELAY) / tap_write.UI - result["sample_phase_ui"]) + 1
    assert result["bits_checked"] == delivered - firsts[0] >= 254
    assert result["bit_errors"] == 0
    assert result["cm_low_mv"] == pytest.approx(900.0) and result["cm_high_mv"] == pytest.approx(900.0)
    assert result["cm_excursion_mv"] == pytest.approx(0.0)
    assert result["eye_height_mv"] == pytest.approx(2 * SWING * 1e3)
    assert result["cm_ok_low"] == 0 and result["cm_flag_ns"] == pytest.approx(0.0)
    assert result["cm_ok_samples"] >= 15
    assert result["pbias_excursion_mv"] == pytest.approx(0.0)


def test_every_expected_figure_comes_from_the_waveforms_or_the_deck(tmp_path):
    synthetic(tmp_path)
    result = tap_write.figures(tmp_path)
    deck = (ROOT / "benches/blocks/tap_write.sp").read_text()
    missing = [name for name in characterise.OTHER_DECKS["tap_write"]
               if name not in result and f"echo {name} = " not in deck]
    progress(f"{len(characterise.OTHER_DECKS['tap_write'])} expected figures, {len(missing)} missing")
    assert not missing


def test_excursions_are_read_per_write_and_the_worst_kept_in_either_order(tmp_path):
    for dips, worst in (({2: -0.060, 5: 0.030}, 2), ({2: 0.030, 5: -0.060}, 5)):
        synthetic(tmp_path, dips=dips)
        result = tap_write.figures(tmp_path)
        other = 7 - worst
        progress(f"dips {dips}: w{worst} {result[f'cm_excursion_mv_w{worst}']:.1f} mV, "
                 f"w{other} {result[f'cm_excursion_mv_w{other}']:.1f} mV")
        assert result[f"cm_excursion_mv_w{worst}"] == pytest.approx(60.0)
        assert result[f"cm_excursion_mv_w{other}"] == pytest.approx(30.0)
        assert result["cm_excursion_mv"] == pytest.approx(60.0)
        assert result["cm_excursion_mv_w1"] == pytest.approx(0.0)
        assert result["cm_low_mv"] == pytest.approx(840.0) and result["cm_high_mv"] == pytest.approx(930.0)
        assert result["cm_out_ns"] == 0.0


def test_time_outside_the_band_counts_the_bits_out(tmp_path):
    synthetic(tmp_path, dips={3: -0.065, 6: 0.070})
    result = tap_write.figures(tmp_path)
    progress(f"3 ns at 835 mV after write 3 and at 970 mV after write 6: "
             f"{result['cm_out_ns_w3']:.1f} and {result['cm_out_ns_w6']:.1f} ns")
    assert result["cm_out_ns_w3"] == pytest.approx(3.0, abs=0.4)
    assert result["cm_out_ns_w6"] == pytest.approx(3.0, abs=0.4)
    assert result["cm_out_ns_w1"] == 0.0
    assert result["cm_out_ns"] == pytest.approx(result["cm_out_ns_w3"] + result["cm_out_ns_w6"])


def test_bit_errors_land_in_their_write(tmp_path):
    firsts, _ = tap_write.write_bits()
    synthetic(tmp_path, flipped=(firsts[1] + 3, firsts[1] + 9, firsts[4] + 1))
    result = tap_write.figures(tmp_path)
    progress(f"three flipped bits: {[result[f'bit_errors_w{n}'] for n in range(1, 7)]}")
    assert [result[f"bit_errors_w{n}"] for n in range(1, 7)] == [0, 2, 0, 0, 1, 0]
    assert result["bit_errors"] == 3


def test_comparator_samples_and_flag_time(tmp_path):
    moment = tap_write.writes()[2][0]
    pulse = int((moment - tap_write.CMP_FIRST) // tap_write.CMP_PERIOD) + 1
    synthetic(tmp_path, lows=(pulse,), flag=((moment + 1e-9, moment + 3.5e-9),))
    result = tap_write.figures(tmp_path)
    progress(f"one low sample and a 2.5 ns flag after write 3: {result['cm_ok_low']}, {result['cm_flag_ns']:.2f} ns")
    assert result["cm_ok_low"] == 1 and result["cm_ok_low_w3"] == 1
    assert result["cm_flag_ns"] == pytest.approx(2.5, abs=0.01)
    assert result["cm_flag_ns_w3"] == pytest.approx(2.5, abs=0.01) and result["cm_flag_ns_w2"] == 0


def test_bias_excursion_keeps_its_sign(tmp_path):
    synthetic(tmp_path, bias_step=(3, 0.111))
    result = tap_write.figures(tmp_path)
    progress(f"pbias up 111 mV after write 3: {result['pbias_excursion_mv']:.1f} mV")
    assert result["pbias_excursion_mv"] == pytest.approx(111.0)
    assert result["pbias_excursion_mv_w3"] == pytest.approx(111.0)
    synthetic(tmp_path, bias_step=(3, -0.060))
    assert tap_write.figures(tmp_path)["pbias_excursion_mv"] == pytest.approx(-60.0)


def test_missing_short_or_garbled_waveforms_fail(tmp_path):
    progress("a missing, short, garbled or off-schedule record must fail")
    synthetic(tmp_path)
    (tmp_path / "bias.txt").unlink()
    with pytest.raises(measure.MeasureError):
        tap_write.figures(tmp_path)

    synthetic(tmp_path, stop=tap_write.STOP - 10e-9)
    with pytest.raises(measure.MeasureError):
        tap_write.figures(tmp_path)

    synthetic(tmp_path)
    table = np.loadtxt(tmp_path / "far.txt")
    np.savetxt(tmp_path / "far.txt", table[:, :2])
    with pytest.raises(measure.MeasureError):
        tap_write.figures(tmp_path)

    # spoil one flag column at a time, each of which must fail
    def tap1_stuck(table):
        table[:, 9] = 0.0

    def ten_low_at_tap0(table):
        table[table[:, 12] < tap_write.writes()[0][0], 13] = 0.0

    def clock_stuck(table):
        table[:, 3] = 0.0

    for spoil, message in ((tap1_stuck, "tap1"), (ten_low_at_tap0, "ten leaves 1 while TAP 0"), (clock_stuck, "never falls")):
        synthetic(tmp_path)
        table = np.loadtxt(tmp_path / "flags.txt")
        spoil(table)
        np.savetxt(tmp_path / "flags.txt", table)
        with pytest.raises(measure.MeasureError, match=message):
            tap_write.figures(tmp_path)


def test_wrong_stream_fails_to_lock(tmp_path):
    progress("a far end that carries the bits inverted must fail to lock")
    synthetic(tmp_path)
    table = np.loadtxt(tmp_path / "far.txt")
    table[:, [1, 3]] = table[:, [3, 1]]
    np.savetxt(tmp_path / "far.txt", table)
    with pytest.raises(measure.MeasureError):
        tap_write.figures(tmp_path)
