import math

import numpy as np
import pytest

from ossicle import measure
from ossicle.measure import MeasureError


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


@pytest.fixture
def time():
    # uneven steps, as a transient writes them
    steps = np.tile([1e-9, 3e-9, 2e-9, 5e-9], 6000)
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_gain_of_known_tone(time):
    vin = sine(time, 5e-3, 250e3)
    vout = sine(time, 5e-3 * 15.85, 250e3, 0.7) + 0.9
    assert measure.gain_db(time, vin, vout, 250e3, 10e-6, 2) == pytest.approx(24.0, abs=0.01)


def test_gain_is_not_symmetric(time):
    vin = sine(time, 5e-3, 250e3)
    vout = sine(time, 10e-3, 250e3)
    assert measure.gain_db(time, vin, vout, 250e3, 10e-6, 2) == pytest.approx(6.02, abs=0.01)
    assert measure.gain_db(time, vout, vin, 250e3, 10e-6, 2) == pytest.approx(-6.02, abs=0.01)


def test_tone_among_others(time):
    signal = sine(time, 1.0, 250e3) + sine(time, 0.5, 750e3) + sine(time, 0.25, 1.25e6)
    assert measure.amplitude(time, signal, 750e3, 20e-6, 3) == pytest.approx(0.5, rel=1e-3)
    assert measure.amplitude(time, signal, 1.25e6, 20e-6, 5) == pytest.approx(0.25, rel=1e-3)


def test_third_harmonic(time):
    signal = sine(time, 0.1, 250e3) + sine(time, 0.001, 750e3)
    assert measure.harmonic_dbc(time, signal, 250e3, 3, 5e-6, 2) == pytest.approx(-40.0, abs=0.05)


def test_window_outside_record_fails(time):
    with pytest.raises(MeasureError):
        measure.amplitude(time, sine(time, 1.0, 250e3), 250e3, 64e-6, 2)


def test_partial_periods_fail(time):
    with pytest.raises(MeasureError):
        measure.amplitude(time, sine(time, 1.0, 250e3), 250e3, 0.0, 1.5)


def test_bandwidth_interpolates():
    frequencies = [0.25e6, 0.5e6, 1.0e6, 2.0e6]
    pole = 1.0e6
    gains = [24 - 10 * math.log10(1 + (f / pole) ** 2) for f in frequencies]
    assert measure.bandwidth(frequencies, gains, 24.0) == pytest.approx(1.0e6, rel=0.01)


def test_bandwidth_without_crossing_fails():
    with pytest.raises(MeasureError):
        measure.bandwidth([0.25e6, 0.5e6], [24.0, 23.5], 24.0)


def test_bandwidth_needs_rising_tones():
    with pytest.raises(MeasureError):
        measure.bandwidth([1e6, 0.5e6], [20.0, 24.0], 24.0)


def test_crossing_edges():
    time = np.linspace(0, 10e-9, 101)
    value = np.where(time < 3e-9, 0.0, 1.8) * np.where(time > 7e-9, 0.0, 1.0)
    rise = measure.crossing(time, value, 0.9, rising=True)
    fall = measure.crossing(time, value, 0.9, rising=False)
    assert 2.9e-9 <= rise <= 3.1e-9
    assert 6.9e-9 <= fall <= 7.1e-9
    assert fall - rise == pytest.approx(4e-9, abs=0.2e-9)


def test_crossing_missing_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.crossing(time, np.zeros_like(time), 0.9)


def underdamped(time, step_time, size, zeta, omega):
    tau = np.clip(time - step_time, 0, None)
    envelope = np.exp(-zeta * omega * tau)
    wd = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - envelope * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    return np.where(time >= step_time, size * response, 0.0)


def test_step_overshoot_and_settling():
    time = np.linspace(0, 10e-6, 20001)
    zeta, omega = 0.5, 2 * math.pi * 1e6
    value = 0.9 + underdamped(time, 1e-6, 0.05, zeta, omega)
    overshoot, settle, final = measure.step_response(time, value, 1e-6, 10e-6, 1e-3, 0.05)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.2)
    assert final == pytest.approx(0.95, abs=1e-4)
    assert 0.5e-6 < settle < 1.5e-6


def test_step_sign_does_not_matter():
    time = np.linspace(0, 10e-6, 20001)
    up = 0.9 + underdamped(time, 1e-6, 0.05, 0.5, 2 * math.pi * 1e6)
    down = 0.9 - underdamped(time, 1e-6, 0.05, 0.5, 2 * math.pi * 1e6)
    first = measure.step_response(time, up, 1e-6, 10e-6, 1e-3, 0.05)
    second = measure.step_response(time, down, 1e-6, 10e-6, 1e-3, 0.05)
    assert first[0] == pytest.approx(second[0], abs=1e-6)
    assert first[1] == pytest.approx(second[1], abs=1e-9)


def test_step_not_settled_fails():
    time = np.linspace(0, 10e-6, 2001)
    value = 0.9 + 0.01 * np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        measure.step_response(time, value, 1e-6, 10e-6, 1e-3, 0.05)


def test_mean_power():
    time = np.linspace(0, 1e-6, 1001)
    current = -(200e-6 + 50e-6 * np.sin(2 * math.pi * 10e6 * time))
    assert measure.mean_power(time, current, 1.8, 0.0, 1e-6) == pytest.approx(0.36e-3, rel=1e-3)


@pytest.mark.parametrize("pole", [1.0e6, 2.0e6])
def test_bandwidth_first_order_recovers_the_pole(pole):
    frequencies = [0.25e6, 0.75e6, 1.0e6, 1.25e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6]
    gains = [24 - 10 * math.log10(1 + (f / pole) ** 2) for f in frequencies]
    assert measure.bandwidth_first_order(frequencies, gains) == pytest.approx(pole, rel=0.01)
