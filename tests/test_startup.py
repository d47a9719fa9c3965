import math

import numpy as np
import pytest

from ossicle import startup
from ossicle.measure import MeasureError, settling


def start_table(current_tau=0.5e-6, vcm_tau=0.8e-6, kick=0.0, stop=12e-6):
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    rise = lambda tau, start: np.where(time >= start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    vbn = 0.636 * rise(0.3e-6, 1e-6)
    if kick:
        vbn = vbn - kick * np.where(time >= 9e-6, np.exp(-np.clip(time - 9e-6, 0, None) / 0.2e-6), 0.0)
    ripple = 2e-3 * np.sin(2 * math.pi * 16e6 * time)
    return {
        "time": time,
        "i(vsupply)": -300e-6 * rise(current_tau, 1e-6) * (1 + 0.05 * np.sin(2 * math.pi * 64e6 * time)),
        "v(xfilter.xcore.vbn)": vbn,
        "v(xfilter.xcore.vbp)": 0.66 + 0.0 * time,
        "v(xfilter.xcore.vgn)": 0.93 + 0.0 * time,
        "v(xfilter.xcore.vgp)": 0.47 + 0.0 * time,
        "v(vcm)": 0.9 * rise(vcm_tau, 1e-6),
        "v(outp)": 0.9 * rise(vcm_tau, 1e-6) + ripple,
        "v(outn)": 0.9 * rise(vcm_tau, 1e-6) + ripple,
    }


def test_known_settling():
    times = startup.start_settling(start_table(), 1e-6, 8e-6, 9e-6)
    # 2 % of the current: 3.9 tau; 1 mV of 0.9 V: 6.8 tau; read late by at most two 250 ns means
    assert 3.9 * 0.5e-6 <= times["supply_current"] <= 3.9 * 0.5e-6 + 0.5e-6
    assert 6.8 * 0.8e-6 <= times["vcm"] <= 6.8 * 0.8e-6 + 0.5e-6
    assert max(times.values()) == times["vcm"]


def test_slowest_signal_wins_in_either_order():
    first = startup.start_settling(start_table(current_tau=1.0e-6, vcm_tau=0.4e-6), 1e-6, 8e-6, 9e-6)
    second = startup.start_settling(start_table(current_tau=0.4e-6, vcm_tau=1.0e-6), 1e-6, 8e-6, 9e-6)
    assert max(first.values()) == pytest.approx(first["supply_current"], rel=1e-6)
    assert max(second.values()) == pytest.approx(second["vcm"], rel=1e-6)
    assert max(second.values()) > max(first.values())


def test_unsettled_signal_fails():
    with pytest.raises(MeasureError):
        startup.start_settling(start_table(vcm_tau=3e-6), 1e-6, 8e-6, 9e-6)


def test_kick_decay():
    figures = startup.kick_figures(start_table(kick=0.02), 9e-6, 12e-6)
    assert figures["kick_vbn_peak_mv"] == pytest.approx(20 * (0.2 / 0.0625) * (1 - math.exp(-0.0625 / 0.2)), rel=0.05)
    # after 1 us, exp(-5) of the peak is left
    assert figures["kick_left_after_1us_pct"] < 2.0


def test_settling_of_a_flat_signal_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling(time, np.ones_like(time), 0.0, 0.5e-6, 1e-6, 1e-3) == 0.0


def test_schedule_of_each_start():
    start, release, final_to, kick_at, stop = startup.schedule(10e-6, None, False, hold=3e-6)
    assert (start, kick_at) == (0.0, None)
    assert release == pytest.approx(13e-6)
    assert final_to == pytest.approx(13e-6 + startup.RECOVERY + startup.FINAL)
    assert stop == final_to
    start, release, final_to, kick_at, stop = startup.schedule(None, 1e-6, True, hold=3e-6)
    assert (start, release) == (1e-6, pytest.approx(4e-6))
    assert kick_at == final_to == pytest.approx(4e-6 + startup.RECOVERY + startup.FINAL)
    assert stop - kick_at >= 17 * 4 / 64e6


def test_schedule_needs_exactly_one_start():
    with pytest.raises(MeasureError):
        startup.schedule(1e-6, 1e-6, False)
    with pytest.raises(MeasureError):
        startup.schedule(None, None, False)
