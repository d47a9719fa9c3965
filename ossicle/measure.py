import math

import numpy as np


class MeasureError(ValueError):
    pass


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the record {time[0]:.4g}..{time[-1]:.4g} s")


def uniform(time, value, start, stop, points):
    _window(time, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, start, periods, points_per_period=512):
    """Complex peak amplitude of one frequency over whole periods from start."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the window must hold whole periods")
    stop = start + periods / frequency
    grid, samples = uniform(time, value, start, stop, int(periods * points_per_period))
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def amplitude(time, value, frequency, start, periods):
    return abs(phasor(time, value, frequency, start, periods))


def gain_db(time, vin, vout, frequency, start, periods):
    vin_amplitude = amplitude(time, vin, frequency, start, periods)
    if vin_amplitude <= 0:
        raise MeasureError("no input tone")
    return 20 * math.log10(amplitude(time, vout, frequency, start, periods) / vin_amplitude)


def harmonic_dbc(time, value, frequency, harmonic, start, periods):
    fundamental = amplitude(time, value, frequency, start, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    overtone = amplitude(time, value, harmonic * frequency, start, harmonic * periods)
    return 20 * math.log10(overtone / fundamental)


def bandwidth(frequencies, gains, reference):
    """First -3 dB crossing below reference, interpolated on a log frequency axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("need two or more tones")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("tones must rise in frequency")
    drop = reference - gains
    for index in range(1, len(drop)):
        if drop[index - 1] < 3.0 <= drop[index]:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (3.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return math.exp(low + share * (high - low))
    raise MeasureError("the response does not cross -3 dB among the tones")


def crossing(time, value, level, rising=True, after=0.0):
    """First time after `after` at which value crosses level in the given direction."""
    above = value >= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            pass
        elif not rising and above[index - 1] and not above[index]:
            pass
        else:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = value[index - 1], value[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


def step_response(time, value, step_time, stop, tolerance, step_size):
    """Overshoot past the final value in percent of step_size, and settling time to tolerance."""
    _window(time, step_time, stop)
    if step_size == 0:
        raise MeasureError("step size is zero")
    inside = (time >= step_time) & (time <= stop)
    t = time[inside]
    v = value[inside]
    tail = t >= stop - 0.1 * (stop - step_time)
    final = float(np.mean(v[tail]))
    start_value = float(np.interp(step_time, time, value))
    direction = math.copysign(1.0, final - start_value) if final != start_value else 1.0
    past = max(0.0, float(np.max(direction * (v - final))))
    overshoot = 100.0 * past / abs(step_size)
    outside = np.abs(v - final) > tolerance
    if outside[tail].any():
        raise MeasureError("not settled by the end of the record")
    settle = float(t[np.nonzero(outside)[0][-1] + 1] - step_time) if outside.any() else 0.0
    return overshoot, settle, final


def mean_power(time, current, voltage, start, stop):
    _window(time, start, stop)
    grid, samples = uniform(time, current, start, stop, 20000)
    return abs(float(np.mean(samples))) * voltage


def settling(time, value, start, final_from, final_to, tolerance):
    """Time after start from which value stays within tolerance of its mean over final_from..final_to."""
    if not start < final_from < final_to:
        raise MeasureError("the final window must follow the start")
    _window(time, final_from, final_to)
    grid, samples = uniform(time, value, final_from, final_to, 2000)
    final = float(np.mean(samples))
    inside = (time >= start) & (time <= final_to)
    t = time[inside]
    outside = np.abs(value[inside] - final) > tolerance
    if outside[t >= final_from].any():
        raise MeasureError("not settled within the final window")
    if not outside.any():
        return 0.0
    return float(t[np.nonzero(outside)[0][-1] + 1] - start)


def bandwidth_first_order(frequencies, gains):
    """-3 dB bandwidth against the low-frequency gain, which is taken from the lowest tone
    by a first-order correction with the bandwidth found."""
    estimate = bandwidth(frequencies, gains, gains[0])
    for _ in range(20):
        reference = gains[0] + 10 * math.log10(1 + (frequencies[0] / estimate) ** 2)
        updated = bandwidth(frequencies, gains, reference)
        if abs(updated - estimate) < 1e-6 * estimate:
            break
        estimate = updated
    return estimate
