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
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    tones = np.where(time < passband.HD3_RELEASE_AT, 0.02 * np.sin(2 * math.pi * 750e3 * time), 0.0)
    hd3 = np.where(time >= passband.HD3_RELEASE_AT, 1.0, 0.0) * (
        0.1 * np.sin(2 * math.pi * 250e3 * time) + 0.1 * 10 ** (hd3_dbc / 20) * np.sin(2 * math.pi * 750e3 * time + 1.0))
    vout = tones + hd3
    return {"time": time, "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}


def test_hd3_read_after_the_switch():
    figures = passband.hd3_figures(switched_table(-60.0))
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_output_mvpp"] == pytest.approx(200.0, rel=1e-3)


def test_parts_follow_each_other_with_a_hold_between():
    releases = [time for time, level in passband.HOLDS if level == 0]
    holds = [time for time, level in passband.HOLDS[1:] if level == 1]
    assert len(releases) == len(passband.WINDOWS) == 3
    for release, (begin, end) in zip(releases, passband.WINDOWS):
        assert begin - release == pytest.approx(1e-6)
        assert end - begin == pytest.approx(4e-6)
    for (_, end), hold, release in zip(passband.WINDOWS, holds, releases[1:]):
        assert hold == pytest.approx(end)
        assert release - hold == pytest.approx(0.5e-6)
    assert passband.RANGE_AT == pytest.approx(holds[1])
    assert passband.STOP > passband.WINDOWS[-1][1]


def test_gain_of_the_2m_part_is_read_in_its_own_window():
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    vin = 1.5e-3 * np.sin(2 * math.pi * 250e3 * time)
    gain = np.where(time < passband.RANGE_AT, 10 ** (24.5 / 20), 10 ** (23.5 / 20))
    vout = gain * vin
    table = {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
             "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}
    assert passband.tone_gain(table, 250e3, passband.READY_AT) == pytest.approx(24.5, abs=0.01)
    assert passband.tone_gain(table, 250e3, passband.TONES_2M_AT) == pytest.approx(23.5, abs=0.01)


def source_sum(text, side, time):
    """Value of one side's chain of sources, as ngspice evaluates SIN(VO VA FREQ TD THETA PHASE) and PWL."""
    total = np.zeros_like(time)
    for line in text.splitlines():
        if not line.startswith(f"vtone_{side}"):
            continue
        kind = line.split()[3][:3]
        fields = line[line.index("(") + 1:line.index(")")].split()
        if kind == "pwl":
            points = [float(field) for field in fields]
            total += np.interp(time, points[0::2], points[1::2])
            continue
        offset = 0.9 if fields[0] == "{vdd/2}" else float(fields[0])
        amplitude, frequency, delay = (float(field) for field in fields[1:4])
        phase = math.radians(float(fields[5])) if len(fields) > 5 else 0.0
        argument = np.where(time < delay, 0.0, 2 * math.pi * frequency * (time - delay))
        total += offset + amplitude * np.sin(argument + phase)
    return total


def test_stopped_tone_is_cancelled_by_an_opposite_source():
    from ossicle import decks
    text = decks.tone_sources([(1e6, 2e-3, 1e-6, 5e-6)])
    assert "sin({vdd/2} 0.001 1e+06 1e-06)" in text
    assert "sin(0 -0.001 1e+06 5e-06)" in text


def test_tone_stopped_off_a_whole_period_cancels_from_its_stop():
    from ossicle import decks
    text = decks.tone_sources([(250e3, 2e-3, 1e-6, 6e-6), (1e6, 1e-3, 2e-6, None)])
    time = np.linspace(0, 10e-6, 5001)
    positive = source_sum(text, "p", time)
    expected = 0.9 + np.where((time >= 1e-6) & (time < 6e-6), 1e-3 * np.sin(2 * math.pi * 250e3 * (time - 1e-6)), 0.0)
    expected += np.where(time >= 2e-6, 0.5e-3 * np.sin(2 * math.pi * 1e6 * (time - 2e-6)), 0.0)
    edge = (time >= 6e-6) & (time < 6e-6 + 1e-9)
    assert np.max(np.abs(positive - expected)[~edge]) < 1e-9
    assert np.max(np.abs(source_sum(text, "n", time) - (1.8 - expected))[~edge]) < 1e-9


def test_tone_stopped_before_its_start_fails():
    from ossicle import decks
    with pytest.raises(MeasureError):
        decks.tone_sources([(250e3, 1e-3, 5e-6, 5e-6)])
