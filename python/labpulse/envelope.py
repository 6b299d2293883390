"""Envelope of a modulated carrier, its 10 to 90% edges, and the gain of a burst at bit centre."""

import dataclasses

import numpy as np

CARRIER_HZ = 60e9
POINTS_PER_CYCLE = 64


class MeasurementError(ValueError):
    """The waveform does not hold what the measurement looks for."""


@dataclasses.dataclass
class Edge:
    kind: str  # "rise" or "fall"
    start: float  # first threshold crossed, s
    end: float  # second threshold crossed, s

    @property
    def duration(self):
        return self.end - self.start


def uniform(time, value, step):
    """The waveform on an even time grid, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def envelope(time, value, carrier_hz=CARRIER_HZ):
    """Amplitude of the carrier's fundamental against time.

    The waveform is mixed down with exp(-j w t) and averaged twice over exactly one carrier
    period. One average nulls every harmonic of the carrier but lets a ramping amplitude leak
    through the mix's 2w term (about 10% ripple at the 10% point of a 100 ps edge); the second
    average gives those frequencies a double zero. The triangle window that results spreads a
    step over two periods, so a measured edge reads slow by about 1.1 period in quadrature
    (72 ps for a 70 ps edge), on the safe side.
    """
    period = 1.0 / carrier_hz
    step = period / POINTS_PER_CYCLE
    grid, sampled = uniform(time, value, step)
    if grid[-1] - grid[0] < 3 * period:
        raise MeasurementError("the waveform is shorter than three carrier periods")
    mixed = sampled * np.exp(-2j * np.pi * carrier_hz * grid)
    window = np.ones(POINTS_PER_CYCLE) / POINTS_PER_CYCLE
    average = np.convolve(np.convolve(mixed, window, mode="valid"), window, mode="valid")
    first = POINTS_PER_CYCLE - 1
    centre = grid[first // 2: first // 2 + len(average)] + (first % 2) * step / 2
    return centre, 2.0 * np.abs(average)


def levels(value):
    """Low and high settled levels: the medians of the samples below and above the midpoint."""
    value = np.asarray(value, float)
    middle = 0.5 * (value.min() + value.max())
    low, high = value[value <= middle], value[value > middle]
    if not len(low) or not len(high):
        raise MeasurementError("the waveform has no two levels")
    return float(np.median(low)), float(np.median(high))


def _crossing(time, value, index, threshold):
    """Time at which value crosses threshold between samples index - 1 and index."""
    before, after = value[index - 1], value[index]
    if after == before:
        return float(time[index])
    return float(time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1]))


def edges(time, value, low=None, high=None, lower=0.1, upper=0.9):
    """Every full transition between the lower and upper thresholds, in the order they happen.

    A rise runs from the last lower crossing to the first upper crossing that follows it, a fall
    from the last upper crossing to the next lower one, so ripple on a level makes no extra edge.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if low is None or high is None:
        low, high = levels(value)
    if not high > low:
        raise MeasurementError("the high level is not above the low level")
    bottom, top = low + lower * (high - low), low + upper * (high - low)
    found, state, mark = [], None, None
    for index in range(1, len(value)):
        if value[index - 1] < bottom <= value[index] and state != "high":
            state, mark = "rising", _crossing(time, value, index, bottom)
        elif value[index - 1] > top >= value[index] and state != "low":
            state, mark = "falling", _crossing(time, value, index, top)
        if state == "rising" and value[index - 1] < top <= value[index]:
            found.append(Edge("rise", mark, _crossing(time, value, index, top)))
            state = "high"
        elif state == "falling" and value[index - 1] > bottom >= value[index]:
            found.append(Edge("fall", mark, _crossing(time, value, index, bottom)))
            state = "low"
        elif state is None:
            state = "high" if value[index] >= top else "low" if value[index] <= bottom else None
    return found


def pulse_edges(time, value):
    """(rise, fall) of a single pulse of carrier, in seconds. Both must be there, rise first."""
    found = edges(*envelope(time, value))
    rises = [edge for edge in found if edge.kind == "rise"]
    falls = [edge for edge in found if edge.kind == "fall"]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasurementError(f"a single pulse has one rise and one fall; found {len(rises)} and {len(falls)}")
    if falls[0].start < rises[0].end:
        raise MeasurementError("the envelope falls before it rises")
    return rises[0].duration, falls[0].duration


def bit_levels(time, output, source, data, bit_s, bits, carrier_hz=CARRIER_HZ):
    """Gain in dB of each bit at its centre, and whether the data pin held a one there.

    output is the voltage on the 50 ohm load and source the EMF of the 50 ohm source, so the
    transducer gain is 20 log(2 |output| / |source|). Bits start at the first rising crossing of
    the data pin's midpoint, and each is sampled at its centre plus the delay from that crossing
    to the output envelope's first crossing of 25% of its swing. The low threshold keeps the
    delay right when the first one is itself weak. With carrier_hz None, output and source are
    envelopes already (those of the envelope model).
    """
    time, data = np.asarray(time, float), np.asarray(data, float)
    if carrier_hz is None:
        out_time, out_envelope = time, np.abs(np.asarray(output, float))
        source_time, source_envelope = time, np.abs(np.asarray(source, float))
    else:
        out_time, out_envelope = envelope(time, output, carrier_hz)
        source_time, source_envelope = envelope(time, source, carrier_hz)
    low, high = levels(data)
    middle = 0.5 * (low + high)
    rising = np.nonzero((data[:-1] < middle) & (data[1:] >= middle))[0]
    if not len(rising):
        raise MeasurementError("the data pin never rises")
    start = _crossing(time, data, rising[0] + 1, middle)
    out_low, out_high = levels(out_envelope[out_time >= start])
    threshold = out_low + 0.25 * (out_high - out_low)
    after = np.nonzero((out_time[1:] >= start) & (out_envelope[:-1] < threshold) & (out_envelope[1:] >= threshold))[0]
    if not len(after):
        raise MeasurementError("the output envelope never rises after the data pin")
    delay = _crossing(out_time, out_envelope, after[0] + 1, threshold) - start
    if not 0 <= delay < 4 * bit_s:
        raise MeasurementError(f"the output lags the data by {delay * 1e12:.1f} ps, more than four bits")
    centres = start + (np.arange(bits) + 0.5) * bit_s
    if centres[-1] + delay > out_time[-1]:
        raise MeasurementError("the run ends before the last bit's centre")
    ones = np.interp(centres, time, data) > middle
    amplitude = np.interp(centres + delay, out_time, out_envelope)
    drive = np.interp(centres + delay, source_time, source_envelope)
    if np.any(drive <= 0):
        raise MeasurementError("the source is off at a bit centre")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(2 * amplitude / drive)
    return gain, ones


def burst_figures(gain, ones):
    """(least gain of a one, least one over the largest zero), both in dB."""
    gain, ones = np.asarray(gain, float), np.asarray(ones, bool)
    if not ones.any() or ones.all():
        raise MeasurementError("a burst needs both ones and zeros")
    worst_one = float(gain[ones].min())
    return worst_one, worst_one - float(gain[~ones].max())
