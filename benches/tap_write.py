#!/usr/bin/env python3
"""TAP write bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches/tap_write_sources.sp"

UI = 400e-12
DATA_EDGE = 80e-12
WORD_PERIOD = 4e-9

# Weights on the pins, the first from the operating point and one a write after it
WEIGHTS = [0, 1, 2, 3, 0, 3, 0]
FIRST_WRITE = 16e-9
WRITE_SPACING = 20e-9
STOP = FIRST_WRITE + (len(WEIGHTS) - 1) * WRITE_SPACING

# The register's tap0 flop switches first and tap1 this much later, so every write
# that moves both bits passes through a third weight for a moment.
PIN_SKEW = 40e-12
REGISTER_EDGE = 30e-12

# Each pin carries about 0.1 nF of the extracted stage's wiring, so its buf_2 takes up
# to 2 ns to reach the rail at ss_cold. The pins are checked only after this.
PIN_SETTLE = 4e-9

# cmp_clk rises every two clk_word cycles and stays high for one
CMP_PERIOD = 2 * WORD_PERIOD
CMP_HIGH = WORD_PERIOD
CMP_FIRST = 2e-9

# far-end lock and eye, on bits ahead of the first write
LOCK_BITS = (8, 24)
EYE_FIRST = 12

# bits before each write whose mean common mode is its settled level
SETTLED_BITS = 20

# the lane's common-mode band
CM_BAND = (0.840, 0.960)

# start of the settled stretch ahead of the first write, where the figures begin
SETTLED_FROM = FIRST_WRITE - SETTLED_BITS * UI

# grid that the waveforms are put on
STEP = 2e-12

FAR = ["rx_p", "rx_n"]
BIAS = ["pbias", "vbn"]
FLAGS = ["vdd", "cmp_clk", "cm_ok", "cm_bad", "tap1", "tap0", "ten"]


def say(text):
    print(f"tap_write: {text}", flush=True)


def prbs7(count):
    """PRBS7 as rtl/pattern_gen.sv sends it, from its all-ones seed, earliest bit first."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, int)


def bit_count():
    """Bits sent up to the end of the transient, the last one whole."""
    return int(STOP / UI) + 1


def writes():
    """Time and new weight of every write."""
    return [(FIRST_WRITE + index * WRITE_SPACING, weight) for index, weight in enumerate(WEIGHTS[1:])]


def data_points(bits):
    """PWL points of a 0/1 stream of one bit a UI from time 0, each edge DATA_EDGE long."""
    points = [(0.0, int(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI
            points += [(start, int(bits[index - 1])), (start + DATA_EDGE, int(bits[index]))]
    return points


def pin_points(bit, delay):
    """PWL points of one TAP register bit, in units of vdd."""
    level = (WEIGHTS[0] >> bit) & 1
    points = [(0.0, level)]
    for time, weight in writes():
        new = (weight >> bit) & 1
        if new != level:
            points += [(time + delay, level), (time + delay + REGISTER_EDGE, new)]
            level = new
    return points


def pwl(name, node, points, supply=False):
    """A PWL source over several lines, its values as they are or in units of vdd."""
    pairs = [f"{time * 1e9:.3f}n " + (f"{{{value}*vdd}}" if supply else f"{value}") for time, value in points]
    lines = [f"{name} {node} 0 pwl({pairs[0]}"]
    for start in range(1, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines[-1] += ")"
    return lines


def sources_text():
    """The include that the deck takes its data, TAP register and comparator clock sources from."""
    bits = prbs7(bit_count())
    previous = np.concatenate(([bits[0]], bits[:-1]))
    lines = [
        "* TAP write sources, written by benches/tap_write.py from the RTL's PRBS7; do not edit",
        "",
        f"* PRBS7 from the all-ones seed, {len(bits)} bits of {UI * 1e12:.0f} ps from 0 ns, as 0 and 1",
        *pwl("vdata", "dsrc", data_points(bits)),
        "",
        "* previous bit, the first one held before the start",
        *pwl("vprev", "dprev", data_points(previous)),
        "",
        "* TAP register outputs, weights " + " ".join(str(weight) for weight in WEIGHTS)
        + f", tap1 {PIN_SKEW * 1e12:.0f} ps after tap0",
        *pwl("vreg1", "reg1", pin_points(1, PIN_SKEW), supply=True),
        *pwl("vreg0", "reg0", pin_points(0, 0.0), supply=True),
        "",
        "* comparator clock at the logic's output",
        f"vcmp cmp_src 0 pulse(0 {{vdd}} {CMP_FIRST * 1e9:.3f}n {REGISTER_EDGE * 1e12:.0f}p {REGISTER_EDGE * 1e12:.0f}p "
        f"{(CMP_HIGH - REGISTER_EDGE) * 1e9:.3f}n {CMP_PERIOD * 1e9:.3f}n)",
    ]
    return "\n".join(lines) + "\n"


# figures from the deck's waveforms

def load(path, names):
    table = measure.load_table(path, names)
    if table["time"][0] > STEP or table["time"][-1] < STOP - STEP:
        raise measure.MeasureError(f"{Path(path).name} runs from {table['time'][0] * 1e9:.2f} to "
                                   f"{table['time'][-1] * 1e9:.2f} ns, not to {STOP * 1e9:.2f} ns")
    for name in names:
        if not np.all(np.isfinite(table[name])):
            raise measure.MeasureError(f"{Path(path).name}: {name} holds non-finite values")
    return table


def check_pins(flags):
    """Fail unless tap1 and tap0 hold each weight of the schedule between the writes and ten stays high."""
    time = flags["time"]
    supply = flags["vdd"]
    bounds = [0.0] + [moment for moment, _ in writes()] + [STOP]
    for index, weight in enumerate(WEIGHTS):
        start = bounds[index] + (PIN_SETTLE if index else 0.0)
        mask = (time >= start) & (time < bounds[index + 1])
        if not np.any(mask):
            raise measure.MeasureError(f"no pin samples while TAP {weight} is held")
        expected = {"tap1": weight >> 1, "tap0": weight & 1, "ten": 1}
        for name, bit in expected.items():
            high = flags[name][mask] > supply[mask] / 2
            if not np.all(high == bool(bit)):
                raise measure.MeasureError(f"{name} leaves {bit} while TAP {weight} is held "
                                           f"({start * 1e9:.1f} to {bounds[index + 1] * 1e9:.1f} ns)")


def write_bits():
    """First bit sent at or after each write, and the number of bits sent whole."""
    firsts = [int(np.ceil(moment / UI - 1e-9)) for moment, _ in writes()]
    return firsts, bit_count() - 1


def figures(work):
    """Every figure of the TAP write deck from the waveforms that it wrote in work."""
    work = Path(work)
    far = load(work / "far.txt", FAR)
    bias = load(work / "bias.txt", BIAS)
    flags = load(work / "flags.txt", FLAGS)
    check_pins(flags)

    bits = prbs7(bit_count())
    time, diff = measure.resample(far["time"], far["rx_p"] - far["rx_n"], STEP)
    _, common = measure.resample(far["time"], (far["rx_p"] + far["rx_n"]) / 2, STEP)
    lane = measure.Lane(time, diff, UI, bits)
    lane.lock(*LOCK_BITS, 0.2e-9, 0.2e-9 + 10 * UI)
    firsts, end = write_bits()

    # best phase on the bits before the first write
    # The last bits before it are left out, because the far end lags the pins by the line.
    eye_count = firsts[0] - EYE_FIRST - 8
    height, _, phase = lane.eye(EYE_FIRST, eye_count)

    # far end at each bit centre, up to the last one that the line has delivered
    centres = lane.start + (np.arange(len(bits)) + phase) * UI
    end = min(end, int(np.sum(centres <= time[-1])))
    if end <= firsts[-1]:
        raise measure.MeasureError("the far end holds no bit after the last write")
    samples = np.interp(centres[:end], time, diff)
    levels = np.interp(centres[:end], time, common)

    result = {"lock_ns": lane.start * 1e9, "sample_phase_ui": phase, "eye_height_mv": height * 1e3}
    windows = list(zip(firsts, firsts[1:] + [end]))
    settled_first = firsts[0] - SETTLED_BITS
    result["cm_low_mv"] = levels[settled_first:end].min() * 1e3
    result["cm_high_mv"] = levels[settled_first:end].max() * 1e3
    result["cm_settled_mv"] = np.mean(levels[settled_first:firsts[0]]) * 1e3
    result["sample_low_mv_settled"] = np.min(np.abs(samples[EYE_FIRST:firsts[0]])) * 1e3
    outside = (levels < CM_BAND[0]) | (levels > CM_BAND[1])
    result["cm_out_ns"] = np.count_nonzero(outside[settled_first:end]) * UI * 1e9

    # each write, to the next one
    errors = checked = 0
    cm_worst = 0.0
    for number, (first, stop) in enumerate(windows, 1):
        excursion = measure.excursion(levels[first - SETTLED_BITS:first], levels[first:stop])
        wrong = int(np.sum((samples[first:stop] > 0) != (bits[first:stop] == 1)))
        result[f"cm_excursion_mv_w{number}"] = abs(excursion) * 1e3
        result[f"bit_errors_w{number}"] = wrong
        result[f"sample_low_mv_w{number}"] = np.min(np.abs(samples[first:stop])) * 1e3
        result[f"cm_out_ns_w{number}"] = np.count_nonzero(outside[first:stop]) * UI * 1e9
        cm_worst = max(cm_worst, abs(excursion))
        errors += wrong
        checked += stop - first
    result["cm_excursion_mv"] = cm_worst * 1e3
    result["bit_errors"] = errors
    result["bits_checked"] = checked

    # bias lines, from the pins' own time
    last = min(STOP, bias["time"][-1], flags["time"][-1])
    moments = [moment for moment, _ in writes()] + [last]
    for name in BIAS:
        grid, value = measure.resample(bias["time"], bias[name], STEP)
        worst = 0.0
        for number in range(1, len(moments)):
            before = (grid >= moments[number - 1] - SETTLED_BITS * UI) & (grid < moments[number - 1])
            after = (grid >= moments[number - 1]) & (grid < moments[number])
            excursion = measure.excursion(value[before], value[after])
            result[f"{name}_excursion_mv_w{number}"] = excursion * 1e3
            if abs(excursion) > abs(worst):
                worst = excursion
        result[f"{name}_excursion_mv"] = worst * 1e3

    # comparator samples and the window flag
    readings, moments_read = measure.latched_readings(flags["time"], flags["cmp_clk"], flags["cm_ok"], flags["vdd"])
    kept = moments_read >= SETTLED_FROM
    expected = int((last - max(SETTLED_FROM, CMP_FIRST)) / CMP_PERIOD) - 1
    if np.count_nonzero(kept) < expected:
        raise measure.MeasureError(f"cmp_clk fell {np.count_nonzero(kept)} times after settling, "
                                   f"not at least {expected}")
    result["cm_ok_samples"] = int(np.count_nonzero(kept))
    result["cm_ok_low"] = int(np.count_nonzero(kept & ~readings))
    result["cm_flag_ns"] = measure.time_high(flags["time"], flags["cm_bad"], flags["vdd"], SETTLED_FROM, last) * 1e9
    for number in range(1, len(moments)):
        inside = (moments_read >= moments[number - 1]) & (moments_read < moments[number])
        result[f"cm_ok_low_w{number}"] = int(np.count_nonzero(inside & ~readings))
        result[f"cm_flag_ns_w{number}"] = measure.time_high(flags["time"], flags["cm_bad"], flags["vdd"],
                                                            moments[number - 1], moments[number]) * 1e9
    return result


def main():
    parser = argparse.ArgumentParser(description="Write the TAP write deck's sources from the RTL's PRBS7.")
    parser.add_argument("--out", default=str(SOURCES), metavar="FILE", help=f"include to write (default: {SOURCES})")
    options = parser.parse_args()
    Path(options.out).write_text(sources_text())
    say(f"wrote {bit_count()} bits and {len(writes())} writes to {options.out}")


if __name__ == "__main__":
    main()
