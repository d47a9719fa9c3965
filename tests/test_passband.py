import math

import numpy as np
import pytest

from ossicle import passband
from ossicle.measure import MeasureError


def tone_table(gains_db, vcm_step=0.0):
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for frequency, gain in gains_db.items():
        vin += 1.5e-3 * np.sin(2 * math.pi * frequency * time)
        vout += 1.5e-3 * 10 ** (gain / 20) * np.sin(2 * math.pi * frequency * time + 0.3)
    vcm = 0.9 + np.where(time < passband.RELEASE_AT, vcm_step, 0.0)
    return {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
            "v(outp)": vcm + vout / 2, "v(outn)": vcm - vout / 2, "v(vcm)": vcm}


def test_tone_gains_of_a_multitone_record():
    pole = 1.0e6
    gains = {f: 24 - 10 * math.log10(1 + (f / pole) ** 2) for f in passband.TONES_1M}
    table = tone_table(gains)
    for frequency, gain in gains.items():
        assert passband.tone_gain(table, frequency) == pytest.approx(gain, abs=0.02)


def test_vcm_step_at_release_is_a_magnitude():
    assert passband.vcm_at_release(tone_table({250e3: 24.0}, vcm_step=0.004)) == pytest.approx(0.004, abs=1e-4)
    assert passband.vcm_at_release(tone_table({250e3: 24.0}, vcm_step=-0.006)) == pytest.approx(0.006, abs=1e-4)


def test_tone_gain_without_input_fails():
    table = tone_table({250e3: 24.0})
    table["v(inp)"] = np.full_like(table["time"], 0.9)
    table["v(inn)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError):
        passband.tone_gain(table, 250e3)
