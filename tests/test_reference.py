import math

import numpy as np
import pytest

from ossicle import reference
from ossicle.measure import MeasureError


def reference_table(vbn_tau=0.3e-6, vcm_tau=0.1e-6, wobble=0.0, stop=4e-6):
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    start = reference.ENABLE_AT
    since = np.clip(time - start, 0, None)
    rise = lambda tau: np.where(time >= start, 1 - np.exp(-since / tau), 0.0)
    ripple = 3e-3 * np.sin(2 * math.pi * 16e6 * time)
    vbn = 0.636 * rise(vbn_tau) + wobble * np.sin(2 * math.pi * 1.5e6 * time) + ripple
    return {
        "time": time,
        "i(vreference)": -160e-6 * rise(vbn_tau),
        "v(vbn)": vbn,
        "v(vbp)": 1.8 - 1.14 * rise(vbn_tau),
        "v(vgn)": 0.93 * rise(vbn_tau),
        "v(vgp)": 1.8 - 1.33 * rise(vbn_tau),
        "v(vcmc_nom)": 1.8 - 1.14 * rise(vbn_tau),
        "v(vcm)": 0.9 * rise(vcm_tau),
        "v(xbias.start)": 1.8 * np.exp(-since / 0.2e-6) + 0.012 + 0.3 * (time > stop - 1e-6),
    }


def test_known_settling():
    times = reference.settling_times(reference_table(), reference.ENABLE_AT, 4e-6)
    # 1 mV of 1.14 V: 7.0 tau; 2 % of the current: 3.9 tau; each read late by at most two 250 ns means
    assert 7.0 * 0.3e-6 <= times["vbp"] <= 7.0 * 0.3e-6 + 0.5e-6
    assert 3.9 * 0.3e-6 <= times["current"] <= 3.9 * 0.3e-6 + 0.5e-6
    assert 6.8 * 0.1e-6 <= times["vcm"] <= 6.8 * 0.1e-6 + 0.5e-6


def test_slowest_signal_in_either_order():
    slow_bias = reference.settling_times(reference_table(vbn_tau=0.3e-6, vcm_tau=0.1e-6), reference.ENABLE_AT, 4e-6)
    slow_vcm = reference.settling_times(reference_table(vbn_tau=0.1e-6, vcm_tau=0.3e-6), reference.ENABLE_AT, 4e-6)
    assert max(slow_bias, key=slow_bias.get) in ("vbn", "vbp", "vgn", "vgp", "vcmc_nom")
    assert max(slow_vcm, key=slow_vcm.get) == "vcm"
    assert slow_vcm["vcm"] > slow_bias["vcm"]


def test_oscillating_reference_fails():
    with pytest.raises(MeasureError, match="did not settle: vbn"):
        reference.settling_times(reference_table(wobble=0.05), reference.ENABLE_AT, 4e-6)


def test_missing_column_fails():
    table = reference_table()
    del table["v(vcm)"]
    with pytest.raises(MeasureError, match="v\\(vcm\\)"):
        reference.settling_times(table, reference.ENABLE_AT, 4e-6)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        reference.settling_times(reference_table(stop=0.8e-6), reference.ENABLE_AT, 0.8e-6)


def test_start_node_is_its_mean_over_the_final_window():
    table = reference_table()
    assert reference.start_node(table, 4e-6) == pytest.approx(0.312, abs=1e-3)
    assert reference.start_node(table, 4e-6, final=2e-6) == pytest.approx(0.012 + 0.15, abs=2e-3)


def test_start_node_without_its_column_fails():
    table = reference_table()
    del table["v(xbias.start)"]
    with pytest.raises(MeasureError, match="start"):
        reference.start_node(table, 4e-6)
