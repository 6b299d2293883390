"""Parameters of the envelope model from block runs: time constants, wake-up, detector curve, trip gain."""

import math

import numpy as np
from scipy import optimize, special

from .envelope import MeasurementError, edges, levels

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def log_bessel_i0(x):
    """ln I0(x) without overflow (i0e is I0 scaled by exp(-|x|))."""
    x = np.asarray(x, float)
    return np.log(special.i0e(x)) + np.abs(x)


def detector_curve(swing, scale, coupling, vt):
    """Detector minus replica, less its quiescent value, for a collector swing amplitude."""
    return scale * vt * log_bessel_i0(coupling * np.asarray(swing, float) / vt)


def fit_detector(swing, difference, vt):
    """(scale, coupling) of detector_curve through the points, fitted on relative error.

    A single point or points all far below VT fix only scale * coupling^2, so at least three
    points with some reaching past VT are needed.
    """
    swing, difference = np.asarray(swing, float), np.asarray(difference, float)
    if swing.shape != difference.shape or swing.ndim != 1 or len(swing) < 3:
        raise MeasurementError("the detector curve needs three points or more, each a swing and a difference")
    if not (np.all(np.isfinite(swing)) and np.all(np.isfinite(difference))):
        raise MeasurementError("the detector curve holds a value that is not a number")
    if np.any(swing <= 0) or np.any(difference <= 0):
        raise MeasurementError("every swing and every detector difference must be positive")

    # start from the large-signal slope, where ln I0(x) runs as x
    order = np.argsort(swing)
    slope = (difference[order[-1]] - difference[order[-2]]) / (swing[order[-1]] - swing[order[-2]])
    start = [1.0, max(slope, 1e-3)]

    def residual(parameters):
        return (detector_curve(swing, parameters[0], parameters[1], vt) - difference) / difference

    result = optimize.least_squares(residual, start, bounds=([1e-3, 1e-4], [10.0, 10.0]), x_scale=start)
    if not result.success:
        raise MeasurementError(f"the detector fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


def _exponential_rate(time, value):
    """Slope of a straight line through (time, value), least squares."""
    if len(time) < 3:
        raise MeasurementError("an edge needs three samples or more between its thresholds")
    slope, _ = np.polyfit(time, value, 1)
    return slope


def edge_time_constants(time, amplitude, lower=0.1, upper=0.9):
    """(rise, fall) time constants of a single pulse of envelope, in seconds.

    Each edge is taken as a single pole: between its 10 and 90% points the log of the remaining
    distance to the final level is a straight line whose slope is -1/tau.
    """
    time, amplitude = np.asarray(time, float), np.asarray(amplitude, float)
    low, high = levels(amplitude)
    found = edges(time, amplitude, low, high, lower, upper)
    rises = [edge for edge in found if edge.kind == "rise"]
    falls = [edge for edge in found if edge.kind == "fall"]
    if len(rises) != 1 or len(falls) != 1 or falls[0].start < rises[0].end:
        raise MeasurementError("a single pulse has one rise and then one fall")
    share = (amplitude - low) / (high - low)

    inside = (time >= rises[0].start) & (time <= rises[0].end)
    rise = -1.0 / _exponential_rate(time[inside], np.log(np.clip(1 - share[inside], 1e-9, None)))
    inside = (time >= falls[0].start) & (time <= falls[0].end)
    fall = -1.0 / _exponential_rate(time[inside], np.log(np.clip(share[inside], 1e-9, None)))
    if not (rise > 0 and fall > 0):
        raise MeasurementError("an edge runs the wrong way for a single pole")
    return float(rise), float(fall)


def settling_time(time, value, start, final_from, fraction=0.02):
    """Time from start until value stays within fraction of its final level.

    The final level is the mean of the samples from final_from on, which must themselves lie
    within the band.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    tail = value[time >= final_from]
    if not len(tail) or final_from <= start:
        raise MeasurementError("the run holds no settled tail after the start")
    final = float(np.mean(tail))
    if final == 0:
        raise MeasurementError("the final level is zero")
    if np.ptp(tail) > fraction * abs(final):
        raise MeasurementError("the tail still moves by more than the band, so it is not the final level")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > fraction * abs(final)))[0]
    if not len(outside):
        raise MeasurementError("the value is within its band from the start; nothing settles")
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= final_from:
        raise MeasurementError("the value does not settle before the tail")
    return float(time[last + 1] - start)


def first_fall(time, value, threshold):
    """Time of the first sample under threshold after one at or above it."""
    value = np.asarray(value, float)
    falling = np.nonzero((value[:-1] >= threshold) & (value[1:] < threshold))[0]
    if not len(falling):
        raise MeasurementError("the waveform never falls through its threshold")
    return float(np.asarray(time, float)[falling[0] + 1])


def wake_time_constant(settle, fraction=0.02):
    """The single pole that settles to fraction in the same time."""
    return settle / math.log(1 / fraction)


def trip_gain_db(scale, coupling, coll_per_out, vt, offset, incident):
    """S21 in dB at which the detector difference equals the comparator offset.

    incident is the amplitude of the wave into the 50 ohm input (half the source EMF).
    """
    if not offset > 0:
        raise MeasurementError("the comparator offset must be positive to set a trip point")

    def excess(gain):
        return detector_curve(coll_per_out * gain * incident, scale, coupling, vt) - offset

    high = 1.0
    while excess(high) < 0:
        high *= 2
        if high > 1e4:
            raise MeasurementError("the detector never reaches the comparator offset")
    return 20 * math.log10(optimize.brentq(excess, 1e-6, high, xtol=1e-9))
