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


def switched_table(hd3_dbc):
    time = np.linspace(0, passband.STOP_1M, int(passband.STOP_1M / 2e-9) + 1)
    tones = np.where(time < passband.SWITCH_AT, 0.02 * np.sin(2 * math.pi * 750e3 * time), 0.0)
    hd3 = np.where(time >= passband.SWITCH_AT, 1.0, 0.0) * (
        0.1 * np.sin(2 * math.pi * 250e3 * time) + 0.1 * 10 ** (hd3_dbc / 20) * np.sin(2 * math.pi * 750e3 * time + 1.0))
    vout = tones + hd3
    return {"time": time, "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}


def test_hd3_read_after_the_switch():
    figures = passband.hd3_figures(switched_table(-60.0))
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_output_mvpp"] == pytest.approx(200.0, rel=1e-3)


def test_hd3_window_follows_the_tones():
    assert passband.TONE_START >= 0
    assert passband.SWITCH_AT - passband.TONE_START == pytest.approx(round((passband.SWITCH_AT - passband.TONE_START) * 250e3) / 250e3)
    assert passband.HD3_AT > passband.SWITCH_AT + 1e-6


def test_tone_stopped_off_a_whole_period_fails():
    from ossicle import decks
    with pytest.raises(MeasureError):
        decks.tone_sources([(250e3, 1e-3, 0.0, 5e-6)])


def test_stopped_tone_is_cancelled_by_an_opposite_source():
    from ossicle import decks
    text = decks.tone_sources([(1e6, 2e-3, 1e-6, 5e-6)])
    assert "sin({vdd/2} 0.001 1e+06 1e-06)" in text
    assert "sin(0 -0.001 1e+06 5e-06)" in text
