import math

import numpy as np
import pytest

from labpulse import fit
from labpulse.envelope import MeasurementError

VT = fit.thermal_voltage(27)


def pulse(tau_rise, tau_fall, low=0.01, high=0.2, start=0.3e-9, stop=0.9e-9, step=0.2e-12):
    time = np.arange(0, 1.5e-9, step)
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau_rise)
    level = np.where(time < stop, rise, (1 - math.exp(-(stop - start) / tau_rise)) * np.exp(-(time - stop) / tau_fall))
    return time, low + (high - low) * level


@pytest.mark.parametrize("tau_rise, tau_fall", [(15e-12, 10e-12), (10e-12, 15e-12)])
def test_time_constants_read_back_in_both_orders(tau_rise, tau_fall):
    rise, fall = fit.edge_time_constants(*pulse(tau_rise, tau_fall))
    assert rise == pytest.approx(tau_rise, rel=0.03)
    assert fall == pytest.approx(tau_fall, rel=0.03)


def test_time_constant_twice_as_long_is_told_apart():
    short, _ = fit.edge_time_constants(*pulse(15e-12, 10e-12))
    long, _ = fit.edge_time_constants(*pulse(30e-12, 10e-12))
    assert long / short == pytest.approx(2.0, rel=0.03)
    assert abs(long - 15e-12) > 0.5 * 15e-12


def test_no_pulse_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        fit.edge_time_constants(time, np.full_like(time, 0.1))


def test_detector_curve_reads_back():
    swing = np.array([0.02, 0.05, 0.1, 0.2, 0.4, 0.8])
    difference = fit.detector_curve(swing, 0.9, 0.35, VT)
    scale, coupling = fit.fit_detector(swing, difference, VT)
    assert scale == pytest.approx(0.9, rel=0.02)
    assert coupling == pytest.approx(0.35, rel=0.02)


def test_detector_coupling_twice_as_large_is_told_apart():
    swing = np.array([0.02, 0.05, 0.1, 0.2, 0.4, 0.8])
    _, coupling = fit.fit_detector(swing, fit.detector_curve(swing, 0.9, 0.7, VT), VT)
    assert coupling == pytest.approx(0.7, rel=0.02)


def test_detector_curve_limits():
    # x^2 / 4 below VT, x - ln(2 pi x) / 2 far above it
    assert fit.log_bessel_i0(0.01) == pytest.approx(0.01 ** 2 / 4, rel=1e-3)
    assert fit.log_bessel_i0(200.0) == pytest.approx(200 - 0.5 * math.log(2 * math.pi * 200), abs=1e-2)


@pytest.mark.parametrize("swing, difference", [
    ([0.1, 0.2], [0.01, 0.05]),
    ([0.1, 0.2, -0.3], [0.01, 0.05, 0.1]),
    ([0.1, 0.2, 0.3], [0.01, float("nan"), 0.1]),
])
def test_garbled_detector_points_fail(swing, difference):
    with pytest.raises(MeasurementError):
        fit.fit_detector(swing, difference, VT)


def test_wake_time_constant_reads_back():
    time = np.arange(0, 200e-9, 50e-12)
    value = np.where(time < 10e-9, 0, 6e-3 * (1 - np.exp(-(time - 10e-9) / 6e-9)))
    settle = fit.settling_time(time, value, 10e-9, 180e-9)
    assert settle == pytest.approx(6e-9 * math.log(50), rel=0.01)
    assert fit.wake_time_constant(settle) == pytest.approx(6e-9, rel=0.01)


def test_wake_that_never_settles_fails():
    time = np.arange(0, 200e-9, 50e-12)
    value = 6e-3 * (1 - np.exp(-time / 100e-9))
    with pytest.raises(MeasurementError):
        fit.settling_time(time, value, 0, 180e-9)


def test_trip_gain_round_trip():
    incident = 0.05625
    gain = 10 ** (4.0 / 20)
    offset = fit.detector_curve(2.0 * gain * incident, 0.9, 0.3, VT)
    assert fit.trip_gain_db(0.9, 0.3, 2.0, VT, float(offset), incident) == pytest.approx(4.0, abs=1e-3)


def test_first_fall_finds_the_release_and_refuses_a_flat_pin():
    time = np.arange(0, 20e-9, 10e-12)
    pin = np.where(time < 10e-9, 1.2, 0.0)
    assert fit.first_fall(time, pin, 0.6) == pytest.approx(10e-9, abs=11e-12)
    with pytest.raises(MeasurementError):
        fit.first_fall(time, np.full_like(time, 1.2), 0.6)
