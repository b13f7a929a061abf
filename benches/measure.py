"""Far-end lane measurements"""

import re

import numpy as np


class MeasureError(Exception):
    """A waveform or bit record that can't give the figure asked for."""


def load_table(path, names):
    """Read an ngspice wrdata file into a dict of columns, time first."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} holds {data.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if not np.all(np.diff(table["time"]) > 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return table


def resample(time, value, step):
    """Put a waveform on a uniform grid of the given step."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty or holds non-finite values")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


class Lane:
    """A far-end differential waveform on a uniform grid and the bits that were sent.

    Bit n of `sent` occupies [start + n*ui, start + (n+1)*ui) once the alignment is found.
    """

    def __init__(self, time, diff, ui, sent):
        self.time, self.diff, self.ui = np.asarray(time, float), np.asarray(diff, float), float(ui)
        self.sent = np.asarray(sent, int)
        if len(self.time) < 3 or len(self.time) != len(self.diff):
            raise MeasureError("waveform is empty or its columns differ in length")
        self.step = self.time[1] - self.time[0]
        if not np.allclose(np.diff(self.time), self.step, rtol=1e-6, atol=1e-18):
            raise MeasureError("waveform is not on a uniform grid")
        if not set(np.unique(self.sent)) <= {0, 1}:
            raise MeasureError("sent bits must be 0 or 1")
        self.start = None

    def value_at(self, times):
        times = np.asarray(times, float)
        if times.min() < self.time[0] or times.max() > self.time[-1]:
            raise MeasureError("a sample falls outside the simulated time")
        return np.interp(times, self.time, self.diff)

    def lock(self, first, count, earliest, latest, phases=100):
        """Find the start time of bit 0 from bits [first, first+count) of the sent stream.

        Every start from `earliest` to `latest` is tried on a grid of ui/phases. The stream locks
        where those bits all agree with the signs sampled at mid-bit, and the middle of the longest
        run of such starts is kept. Returns the start time, or raises when none agree.
        """
        reference = self.sent[first:first + count]
        if len(reference) < count or count < 8:
            raise MeasureError("too few bits to lock on")
        starts = np.arange(earliest, latest, self.ui / phases)
        agree = np.zeros(len(starts), bool)
        for index, start in enumerate(starts):
            centres = start + (np.arange(first, first + count) + 0.5) * self.ui
            if centres[0] < self.time[0] or centres[-1] > self.time[-1]:
                continue
            agree[index] = np.array_equal(self.value_at(centres) > 0, reference == 1)
        if not np.any(agree):
            raise MeasureError(f"no start between {earliest:.3e} and {latest:.3e} s matches bits {first} to {first + count - 1}")

        # take the middle of the longest run of agreeing starts
        padded = np.concatenate(([0], agree.astype(int), [0]))
        rises, falls = np.where(np.diff(padded) == 1)[0], np.where(np.diff(padded) == -1)[0]
        longest = int(np.argmax(falls - rises))
        self.start = float(starts[(rises[longest] + falls[longest] - 1) // 2])
        return self.start

    def _need_lock(self):
        if self.start is None:
            raise MeasureError("the stream is not locked")

    def fold(self, first, count, phases=100):
        """Samples of bits [first, first+count) at `phases` points across each UI, one row a bit."""
        self._need_lock()
        bits = np.arange(first, first + count)
        offsets = np.arange(phases) / phases * self.ui
        times = self.start + bits[:, None] * self.ui + offsets[None, :]
        return self.value_at(times.ravel()).reshape(count, phases), self.sent[first:first + count]

    def compare(self, first, count, phase=0.5):
        """Bit errors over [first, first+count), sampled at `phase` of each UI."""
        self._need_lock()
        centres = self.start + (np.arange(first, first + count) + phase) * self.ui
        received = (self.value_at(centres) > 0).astype(int)
        return int(np.sum(received != self.sent[first:first + count])), count

    def eye(self, first, count, phases=100):
        """Inner eye height (V, peak to peak) at its best phase, and width (UI) at the zero threshold."""
        folded, bits = self.fold(first, count, phases)
        if not (np.any(bits == 1) and np.any(bits == 0)):
            raise MeasureError("the eye needs both ones and zeros")
        lowest_one = folded[bits == 1].min(axis=0)
        highest_zero = folded[bits == 0].max(axis=0)
        opening = lowest_one - highest_zero
        best = int(np.argmax(opening))
        height = max(float(opening[best]), 0.0)
        open_phases = (lowest_one > 0) & (highest_zero < 0)
        width = 0
        if open_phases[best]:
            # count the contiguous open run through the best phase, wrapping round the UI
            width = 1
            for direction in (1, -1):
                step = direction
                while width < phases and open_phases[(best + step) % phases]:
                    width += 1
                    step += direction
        return height, width / phases, best / phases

    def level(self, first, last):
        """Mean differential voltage over whole bits [first, last]."""
        self._need_lock()
        begin, end = self.start + first * self.ui, self.start + (last + 1) * self.ui
        if begin < self.time[0] or end > self.time[-1]:
            raise MeasureError("the settled window falls outside the simulated time")
        mask = (self.time >= begin) & (self.time < end)
        return float(np.mean(self.diff[mask]))

    def overshoot(self, edges, settled, span=8):
        """Worst overshoot (share of settled) in the `span` bits after each listed edge bit.

        An edge bit is the first bit of a new level; the peak is taken in that level's direction.
        A response that stays below the settled swing counts as no overshoot.
        """
        self._need_lock()
        if settled <= 0:
            raise MeasureError("settled swing must be positive")
        if len(edges) == 0:
            raise MeasureError("no edges to take overshoot on")
        worst = -np.inf
        for edge in edges:
            sign = 1 if self.sent[edge] == 1 else -1
            mask = (self.time >= self.start + edge * self.ui) & (self.time < self.start + (edge + span) * self.ui)
            if not np.any(mask):
                raise MeasureError(f"no samples after edge bit {edge}")
            peak = np.max(sign * self.diff[mask])
            worst = max(worst, (peak - settled) / settled)
        return max(worst, 0.0)

    def crossings(self, first, count):
        """Zero-crossing times within bits [first, first+count), by linear interpolation."""
        self._need_lock()
        mask = (self.time >= self.start + first * self.ui) & (self.time < self.start + (first + count) * self.ui)
        time, diff = self.time[mask], self.diff[mask]
        index = np.where(np.signbit(diff[:-1]) != np.signbit(diff[1:]))[0]
        return time[index] - diff[index] * (time[index + 1] - time[index]) / (diff[index + 1] - diff[index])

    def ui_mismatch(self, first, count):
        """|even UI - odd UI| from the mean crossing offset at even and at odd bit boundaries.

        A bit n starts at boundary n; even bits run from an even to an odd boundary.
        """
        crossings = self.crossings(first, count)
        boundary = np.rint((crossings - self.start) / self.ui).astype(int)
        offset = crossings - (self.start + boundary * self.ui)
        even, odd = offset[boundary % 2 == 0], offset[boundary % 2 == 1]
        if len(even) < 4 or len(odd) < 4:
            raise MeasureError("too few crossings at even or odd boundaries")
        return abs(2 * (np.mean(odd) - np.mean(even)))


def edges_after_runs(bits, run=8):
    """Indices of bits that start a new level after at least `run` equal bits."""
    bits = np.asarray(bits, int)
    edges = []
    for index in range(run, len(bits)):
        before = bits[index - run:index]
        if np.all(before == before[0]) and bits[index] != before[0]:
            edges.append(index)
    return edges


def energy_per_bit(time, current, supply, ui, start, stop):
    """Energy per bit (J) from the mean supply current drawn over [start, stop)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    mask = (time >= start) & (time < stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no current samples in the energy window")
    mean = np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0])
    if mean <= 0:
        raise MeasureError("the supply current is not drawn from the supply")
    return supply * mean * ui


def read_op(text, names):
    """Values of the named vectors from ngspice's print of an operating point."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"the operating point printed {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"{name} = {found[0]} is not finite")
    return values


def read_nodes(path):
    """Node voltages from an ngspice wrnodev file of .ic lines."""
    try:
        lines = [line.strip() for line in open(path).read().splitlines()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    nodes = {}
    for line in lines:
        if not line or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)\s]+)\)\s*=\s*(\S+)", line)
        if not found:
            raise MeasureError(f"{path} holds a line that is not a node voltage: {line}")
        try:
            nodes[found[1]] = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}: {found[2]} is not a number") from None
        if not np.isfinite(nodes[found[1]]):
            raise MeasureError(f"{path}: v({found[1]}) is not finite")
    if not nodes:
        raise MeasureError(f"{path} holds no node voltages")
    return nodes


def held_swing(ones, zeros, balance=0.02):
    """Settled VOD and common mode from the legs of two operating points, data held at one and at zero.

    Each argument is (positive leg, negative leg) in volts. The two differences must have opposite
    signs, and their sizes may differ by at most `balance` of the VOD; anything else means a latch
    settled in the wrong state or an operating point went wrong.
    """
    high, low = ones[0] - ones[1], zeros[0] - zeros[1]
    if not np.all(np.isfinite([*ones, *zeros])):
        raise MeasureError("a held leg voltage is not finite")
    if high * low >= 0:
        raise MeasureError(f"data held at one gives {high * 1e3:.1f} mV and at zero {low * 1e3:.1f} mV, "
                           "not opposite signs")
    vod = abs(high - low) / 2
    if abs(abs(high) - abs(low)) > balance * vod:
        raise MeasureError(f"data held at one gives {high * 1e3:.1f} mV and at zero {low * 1e3:.1f} mV, "
                           f"more than {balance:.0%} apart in size")
    return vod, (sum(ones) + sum(zeros)) / 4


def held_rail(voltage, bit, supply, margin=0.1):
    """Fail unless a logic node sits within `margin` of the supply at the rail of `bit`."""
    target = bit * supply
    if not abs(voltage - target) <= margin * supply:
        raise MeasureError(f"a node held at {bit} reads {voltage:.3f} V, not within {margin * supply:.2f} V of {target:.2f} V")


def excursion(reference, window):
    """Largest departure of `window` from the mean of `reference`, with its sign."""
    reference, window = np.asarray(reference, float), np.asarray(window, float)
    if len(reference) == 0 or len(window) == 0:
        raise MeasureError("an excursion needs samples before and after the event")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(window))):
        raise MeasureError("an excursion window holds non-finite values")
    departure = window - np.mean(reference)
    return float(departure[np.argmax(np.abs(departure))])


def falling_edges(time, clock, supply):
    """Times at which a logic clock falls through half its supply, by linear interpolation."""
    time, level = np.asarray(time, float), np.asarray(clock, float) - np.asarray(supply, float) / 2
    index = np.where((level[:-1] >= 0) & (level[1:] < 0))[0]
    return time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def latched_readings(time, clock, flag, supply):
    """A latched flag read as each clock pulse ends: whether it was high, and when it was read.

    The flag is read at the falling edge, as the sequencer takes its reading. A clock that
    never falls, or a flag between the rails there, fails.
    """
    time, flag, supply = np.asarray(time, float), np.asarray(flag, float), np.asarray(supply, float)
    edges = falling_edges(time, clock, supply)
    if len(edges) == 0:
        raise MeasureError("the clock never falls")
    values = np.interp(edges, time, flag)
    rails = np.interp(edges, time, supply)
    if np.any(np.abs(values - rails / 2) < 0.3 * rails):
        bad = edges[np.abs(values - rails / 2) < 0.3 * rails][0]
        raise MeasureError(f"the latched flag sits between the rails at {bad * 1e9:.2f} ns")
    return values > rails / 2, edges


def time_high(time, flag, supply, start, stop):
    """Time that a logic flag spends above half its supply within [start, stop)."""
    time, level = np.asarray(time, float), np.asarray(flag, float) - np.asarray(supply, float) / 2
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns falls outside the record")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / 1e-12)) + 1)
    high = np.interp(grid, time, level) > 0
    return float(np.count_nonzero(high[:-1]) * (grid[1] - grid[0]))
