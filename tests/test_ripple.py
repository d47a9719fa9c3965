import math

import numpy as np
import pytest

from ossicle import ripple
from ossicle.measure import MeasureError
from ossicle.waveform import WaveformError, read_table


def sine(time, amplitude, frequency, phase=0.0, start=0.0, stop=math.inf):
    on = (time >= start) & (time < stop)
    return np.where(on, amplitude * np.sin(2 * math.pi * frequency * (time - start) + phase), 0.0)


def record(cm_low=3e-3, cm_high=0.8e-3, supply_peak=ripple.RIPPLE_PEAK, tone_peak=0.05):
    """Outputs, vcm, vdd and vcmc with known parts at each ripple frequency, on uneven time steps."""
    steps = np.tile([1e-9, 3e-9, 2e-9, 1.5e-9], int(ripple.STOP / 7.5e-9) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= ripple.STOP + 10e-9]
    low = dict(start=ripple.LOW_AT, stop=ripple.HIGH_AT)
    high = dict(start=ripple.HIGH_AT, stop=ripple.HIGH_STOP)
    quadrature = dict(start=ripple.QUADRATURE_AT)

    vdd = (1.8 + sine(time, supply_peak, 1e6, **low) + sine(time, supply_peak, 16e6, **high)
           + sine(time, supply_peak, 16e6, **quadrature))
    vcm = 0.9 + sine(time, 1.8e-3, 1e6, 0.2, **low) + sine(time, 0.1e-3, 16e6, 0.3, **high)

    # the tone and parts locked to it or to the clock are there with or without ripple
    tone = sine(time, tone_peak, 250e3, start=ripple.RELEASE_AT)
    common = (0.9 + 2e-3 * np.sin(2 * math.pi * 250e3 * time) + 1e-3 * np.sin(2 * math.pi * 1e6 * time + 0.7)
              + 1.5e-3 * np.sin(2 * math.pi * 16e6 * time + 0.4))
    common += sine(time, cm_low, 1e6, 1.1, **low) + sine(time, cm_high, 16e6, -0.5, **high)
    common += sine(time, 1.2e-3, 16e6, 0.6, **quadrature)
    common += np.where((time >= ripple.HIGH_AT) & (time < ripple.HIGH_STOP), 2e-3, 0.0)
    common += np.where(time >= ripple.QUADRATURE_AT, -1.5e-3, 0.0)
    differential = tone + sine(time, 7e-6, 1e6, **low) + sine(time, 20e-6, 16e6, **high)

    vcmc = vdd - 0.8 - sine(time, 1.25e-3, 1e6, 2.0, **low) - sine(time, 0.6e-3, 16e6, **high)
    return {"time": time, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
            "v(vcm)": vcm, "v(vdd)": vdd, ripple.VCMC: vcmc}


def test_known_parts_at_each_ripple_frequency_beside_the_tone():
    figures = ripple.figures(record())
    assert figures["output_mvpp"] == pytest.approx(100.0, rel=0.01)
    assert figures["supply_1mhz_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["supply_16mhz_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["cm_1mhz_mv"] == pytest.approx(3.0, rel=0.02)
    assert figures["cm_16mhz_mv"] == pytest.approx(0.8, rel=0.03)
    assert figures["cm_1mhz_baseline_mv"] == pytest.approx(1.0, rel=0.02)
    assert figures["cm_16mhz_baseline_mv"] == pytest.approx(1.5, rel=0.02)
    assert figures["differential_1mhz_mv"] == pytest.approx(0.007, rel=0.05)
    assert figures["differential_16mhz_mv"] == pytest.approx(0.020, rel=0.05)
    assert figures["vcm_1mhz_mv"] == pytest.approx(1.8, rel=0.02)
    from_vcm = abs(3e-3 * np.exp(1j * 1.1) - 1.8e-3 * np.exp(0.2j)) * 1e3
    assert figures["cm_from_vcm_1mhz_mv"] == pytest.approx(from_vcm, rel=0.02)
    assert figures["vcm_16mhz_mv"] == pytest.approx(0.1, rel=0.05)
    assert figures["vcmc_gate_source_1mhz_mv"] == pytest.approx(1.25, rel=0.02)
    assert figures["vcmc_gate_source_16mhz_mv"] == pytest.approx(0.6, rel=0.03)
    assert figures["cm_shift_1mhz_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["cm_shift_16mhz_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["cm_16mhz_quadrature_mv"] == pytest.approx(1.2, rel=0.03)
    assert figures["cm_shift_16mhz_quadrature_mv"] == pytest.approx(1.5, rel=0.02)
    assert figures["cm_shift_16mhz_worst_phase_mv"] == pytest.approx(2.5, rel=0.02)


def test_twice_the_part_reads_twice():
    single = ripple.figures(record(cm_low=2e-3, cm_high=0.5e-3))
    double = ripple.figures(record(cm_low=4e-3, cm_high=1e-3))
    assert single["cm_1mhz_mv"] == pytest.approx(2.0, rel=0.02)
    assert double["cm_1mhz_mv"] == pytest.approx(4.0, rel=0.02)
    assert double["cm_16mhz_mv"] / single["cm_16mhz_mv"] == pytest.approx(2.0, rel=0.02)


def test_common_and_differential_parts_are_not_swapped():
    # a ripple part of opposite sign on the outputs is differential, and none of it is common mode
    table = record(cm_low=0.0, cm_high=0.0)
    time = table["time"]
    part = sine(time, 3e-3, 1e6, 0.0, start=ripple.LOW_AT, stop=ripple.HIGH_AT)
    table["v(outp)"] = table["v(outp)"] + part / 2
    table["v(outn)"] = table["v(outn)"] - part / 2
    figures = ripple.figures(table)
    assert figures["differential_1mhz_mv"] == pytest.approx(3.0, rel=0.02)
    assert figures["cm_1mhz_mv"] < 0.01


def test_baseline_is_taken_away_not_added():
    table = record(cm_low=0.0)
    assert ripple.figures(table)["cm_1mhz_mv"] < 0.01


def test_supply_ripple_of_half_the_size_fails():
    with pytest.raises(MeasureError):
        ripple.figures(record(supply_peak=ripple.RIPPLE_PEAK / 2))


def test_no_tone_fails():
    with pytest.raises(MeasureError):
        ripple.figures(record(tone_peak=0.0))


def test_missing_column_fails():
    table = record()
    del table[ripple.VCMC]
    with pytest.raises(MeasureError):
        ripple.figures(table)


def test_short_record_fails():
    table = {name: values[: len(values) // 2] for name, values in record().items()}
    with pytest.raises(MeasureError):
        ripple.figures(table)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("time v(outp) v(outn)\n0 0.9 0.9\n1e-9 0.9 garbled\n2e-9 0.9 0.9\n")
    with pytest.raises(WaveformError):
        read_table(path, required=ripple.SAVES)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "missing.txt", required=ripple.SAVES)


def test_window_needs_whole_periods():
    time = np.linspace(0, ripple.STOP, 1000)
    with pytest.raises(MeasureError):
        ripple.window_phasor(time, np.zeros_like(time), 1.1e6, ripple.LOW_READ_AT)


def test_parts_follow_each_other():
    assert ripple.BASELINE_AT + ripple.WINDOW <= ripple.LOW_AT
    assert ripple.LOW_READ_AT + ripple.WINDOW <= ripple.HIGH_AT
    assert ripple.HIGH_READ_AT + ripple.WINDOW <= ripple.HIGH_STOP
    assert ripple.QUADRATURE_READ_AT + ripple.WINDOW <= ripple.STOP
    # the second 16 MHz part lags the first by a quarter period against the clock
    lag = (ripple.QUADRATURE_AT - ripple.HIGH_AT) * 16e6
    assert lag - math.floor(lag) == pytest.approx(0.25, abs=1e-6)
    assert ((ripple.HIGH_AT - ripple.LOW_AT) * 1e6) == pytest.approx(round((ripple.HIGH_AT - ripple.LOW_AT) * 1e6))


def test_supply_goes_through_ripple_sources_and_one_ohm():
    text = ripple.with_ripple("title\nvsupply vdd 0 {vdd}\n.end\n")
    assert "vsupply supply_source ripple_4 {vdd}" in text
    assert "rsupply supply_source vdd 1" in text
    assert text.count("sin(") == 5
    with pytest.raises(MeasureError):
        ripple.with_ripple("title\nvsupply vdd 0 1.8\n.end\n")
