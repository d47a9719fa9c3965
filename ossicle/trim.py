"""Production trim: measure at code 8, measure the code the law predicts, take its neighbour if closer."""

import math

TARGET_DB = 24.1
NOMINAL_CODE = 8

# gain change against code 8 in dB, from the g1 of the replica at each code at tt, 27 C, 1.8 V
# (benches/trim_law.sp); the law is a current ratio (31 + k) / (47 - k), so it moves little with corner
G1_US = [304.0, 316.3, 328.9, 341.7, 354.9, 368.3, 382.1, 396.3, 410.7, 425.6, 440.9, 456.6, 472.8, 489.5, 506.7, 524.5]
LAW_DB = [20 * math.log10(value / G1_US[NOMINAL_CODE]) for value in G1_US]


class TrimError(ValueError):
    pass


def predict(gain_at_nominal, target=TARGET_DB):
    """The code whose law puts the gain closest to target, from the gain at code 8."""
    if not math.isfinite(gain_at_nominal):
        raise TrimError("gain at code 8 is not a number")
    return min(range(len(LAW_DB)), key=lambda code: abs(gain_at_nominal + LAW_DB[code] - target))


def choose(predicted, gain_at_predicted, target=TARGET_DB):
    """The predicted code or its neighbour toward the target, whichever the law puts closer."""
    if not 0 <= predicted < len(LAW_DB):
        raise TrimError(f"code {predicted} is out of range")
    if not math.isfinite(gain_at_predicted):
        raise TrimError("gain at the predicted code is not a number")
    step = 1 if gain_at_predicted < target else -1
    neighbour = predicted + step
    if not 0 <= neighbour < len(LAW_DB):
        return predicted, gain_at_predicted
    expected = gain_at_predicted + LAW_DB[neighbour] - LAW_DB[predicted]
    if abs(expected - target) < abs(gain_at_predicted - target):
        return neighbour, expected
    return predicted, gain_at_predicted
